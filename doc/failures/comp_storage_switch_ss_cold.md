# Comparator offset storage left open at ss_cold

The offset-storage switches of tdc_comp (xmsp and xmsn) are NMOS devices of
W 0.5u L 0.13u with their gates on az_en and their other ends on mid, which
sits at vdda/2. At ss_cold that gives 0.54 V of gate drive with the source
0.54 V above the body, which is at or below the threshold. The switches then
barely conduct, pap and pan are not reset within the 112 ns of precharge, and
every conversion leaves part of its preamplifier swing on the next one.

The comp bench shows it. At the end of precharge pap - pan was still 6 to
13 mV at ss_cold against 0.2 mV at tt. In two runs of the bench deck with the
clock held high, the delay at 0.456 V was 5.10 ns for the first conversion
after the operating point and 6.84 ns when one conversion at 0.6 V came before
it. With a conversion ahead of each measured one, as in the core,
`signoff sim signoff/tdc.toml comp --corner ss_cold --samples 0` gave delays
of 6.84, 8.66 and 7.63 ns and offsets of -3.57, -3.14 and -1.48 mV at 0.456,
0.6 and 0.756 V. The spreads of 1.82 ns and 2.09 mV are far above the 0.25 ns
and 0.3 mV that the stretch-factor budget allows the comparator.

A copy of tdc_comp with CMOS transmission gates in place of the two switches
(NMOS and PMOS each W 2u L 0.13u, the PMOS gates driven by an inverter from
az_en) was run through the same bench deck. The residual on pap - pan at the
end of precharge fell to 0.3 to 1.0 mV at ss_cold, and the bench gave delays
of 6.65, 6.94 and 6.57 ns and offsets of -1.31, -0.93 and -0.39 mV (spreads
0.38 ns and 0.92 mV). At tt it gave 4.40, 4.43 and 4.35 ns and -0.30, -0.24
and -0.14 mV, so the delay rose by about 0.4 ns with the added capacitance on
pap and pan. The spread at ss_cold is still above the 0.25 ns and 0.3 mV of the plan's
budget, but the transmission gates remove the memory from one conversion to
the next, and tdc_comp now uses them. With them the stretch bench gave
sf = 32.00 at ss_cold against 32.37 before (`signoff sim signoff/tdc.toml
stretch --corner ss_cold --samples 0`), and the main bench met every row at
ss_cold.
