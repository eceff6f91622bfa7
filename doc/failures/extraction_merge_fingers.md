# Merged extraction moved the stretch factor

The first version of layout/merge_fingers.py wrote each group of parallel
fingers as one device with the summed width and PSP's finger count (ng).
On it the stretch bench read 31.819 at tt against 32.027 on Magic's netlist
(runs st3_tt and st2_tt by hand, on a variant of the stretch bench with five
conversions and no clock buffer). An AC test of two 2 um fingers showed the
cause: with ng, PSP gives the device 13 % less gate capacitance than the same
fingers as two devices, while m gives exactly twice one finger.

The second version used m, and read 31.935 (run st4_tt). Merging only the
devices of one gate length at a time, then one group (runs eq_B_L13,
eq_E_ist), traced the rest to the 30 junction copies on ist. Magic gives
those fingers as=0, because their drain and source are one net,
and the kit's MOS subcircuit then computes both junctions from its own
formulas, while the merged device carried the mean of Magic's areas.

Fix: fingers are merged with m, and a finger with as=0 first takes the
junctions that the kit would compute for it. The stretch factor on the
merged netlist is 32.045, 31.805 and 32.262 against 32.046, 31.804 and
32.261 on Magic's (runs st7). Which junction area the layout really has is
an open question in signoff/pending (pex_zero_source_area).
