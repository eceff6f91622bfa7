# Stretch factor moves with the precharge time before a conversion

The stretch bench was shortened so that each stretch window closes 64 ns
after its nominal decision, with at least 128 ns of precharge before the
next conversion (the logic gives at least 28 periods, 112 ns). The old bench
held every window 300 ns and precharged for only 80 to 88 ns. On the
extracted core the stretch factor moved from 32.04, 31.97 and 32.08 to
32.08, 31.92 and 32.12 at tt, ss_cold and ff_hot (signoff sim
signoff/tdc_core.toml stretch, runs cst2, before the commit that adopts
it).

The same bench with other gaps at tt (runs gap96, gap240) separates the
two: a precharge of at least 84 ns gives 32.042, 128 ns gives 32.081 and
228 ns gives 32.117. The window's length does not matter; the precharge
time does, and it has not converged at 228 ns.

Cause, from node voltages saved through one run at tt (extracted core,
228 ns of precharge): the steering gate drivers draw their charge from the
cascode bias lines at every window edge. vcn and vcp step by about 2.5 mV
and recover over a few hundred ns through their rhigh feeders, and the
cascode sources idn, ist and iup follow them by 0.3 to 1 mV between 128 and
228 ns into the precharge. The state of those nodes when the next windows
open depends on how long ago the last conversion ended, and part of their
charge reaches cf and cst.

Tried: 10 pF of MIM on each of vcn and vcp (runs dec96, dec240) cut the
change from 84 to 228 ns of precharge from 0.075 to 0.045 and moved the
factor up by about 0.08; not adopted.

Fix: none yet. The stretch bench keeps at least 128 ns of precharge, near
the shortest that the logic allows, and the dependence stands in
signoff/pending (precharge_history). A lower-impedance cascode bias, or
gate drivers that draw their charge from a line of their own, is the next
thing to try.
