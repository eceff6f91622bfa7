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

## Bias lines driven

The bias lines are now driven by single-stage buffers, and a history bench
compares the stretch factor of a conversion pair (residuals 0.5 and 7.5 ns)
after exactly 112 ns of precharge with the same pair after the operating
point and 400 ns of clock, which stands for a precharge of any length. The
three attempts, each on the extracted core (history bench, signoff sim by
hand):

| Attempt | Bias | sf_change tt | ss_cold | ff_hot |
|---------|------|--------------|---------|--------|
| 1 | vcn, vcp and vbn buffers, vcn shared with the gate drivers | +0.0005 | -0.0060 | +0.0074 |
| 2 | as 1, vcn and vcp buffers at twice the tail current | | | +0.0135 |
| 3 | as 1, the down twins' gate drivers on a line of their own (vcd) | +0.0110 | +0.0160 | +0.0173 |

Attempt 1 met the row, but its vcn recovered from the gate drivers' kicks
during every stretch ramp and took the stretch factor below the
specification at ss_cold (doc/failures/stretch_ramp_vcn_recovery.md), so
attempt 3 is the design. In attempt 1 both short-precharge conversions
decided about 70 ps early against their long-precharge twins, so the
change nearly cancelled. In attempt 3 the 0.5 ns conversion that follows a
7.5 ns one still decides 70 ps (0.02 LSB) early, while the 7.5 ns
conversion that follows a 0.5 ns one moves by 10 ps, and the two-point
factor moves by 0.011 to 0.017. The bias lines are no longer the cause,
because vcn carries no window edge and vcd recovers with about 60 ns. The
row stands in signoff/pending with its best figure.

## Node that keeps the memory

Node voltages saved through the history bench at tt (extracted core, run
probe2 by hand) point to the stretch cascode's source ist. During
the 7.5 ns conversion's 304 ns ramp, cst falls by 310 mV and ist follows it
by 13.5 mV, 4 % as the cascode's gain allows. After the ramp ist recovers
with a time constant of about 38 ns, which fits the 1/gm of the one-finger
cascode against the junction copies that balance ist with idn and iup
(about 1.5 pF in all, estimated from the device sizes). 112 ns later,
when the 0.5 ns conversion's front window opens, ist is still 0.6 mV below
its value after a long precharge. While ist recovers, the cascode carries
the stretch source's current plus the charge that ist takes, drawn from cst
once the ramp starts. Recovering by a third of 0.6 mV on about 1.5 pF moves
0.3 fC, while 70 ps of the 2.34 uA stretch current is 0.16 fC, so this
estimate has the size and sign of the early decision but was not checked
by a run. The other nodes differ far less at the same instant (vbn 14 uV,
vcn, vcd and vcp under 4 uV, vchg, cf and cst 77 uV in common, the
comparator's reset level 0.23 mV in common to both sides).

A cure has to make ist settle within 112 ns after a full ramp, for example
a cascode of more gm on ist and on idn and iup alike, or a smaller balance
load, and the capacitor ledger and the stretch factor must be taken again
after it. Neither was tried here.

With the windows padded and the up cascode mended (window_charge_up_cascode.md)
the history bench reads +0.0092 (tt), +0.0116 (ss_cold) and +0.0088 (ff_hot)
on the extracted core (runs h8 by hand), so only ss_cold still misses. The
up path's iup no longer carries a corner-dependent share of each window into
the stretch, which was part of the difference; ist was not changed.
