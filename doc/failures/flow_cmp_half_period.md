# The logic missed 250 MHz on the comparator's half period

The first run of the OpenROAD flow on tdc_logic, with the slow and fast
corners and a 5 % derate, routed without violation and met hold, but its
setup slack was -0.162 ns at the slow corner. All eleven failing paths began
at cmp and ended in the control's flops (the F counter, the overrange flag
and the sequencer's state). The comparator's latch decides after each
falling edge, so cmp had half a period, less the 1.0 ns given to the latch,
to pass about eight levels of logic. The stretch window's enable, which a
falling-edge flop makes, fed the same cone at -0.02 ns. Placement density,
a setup margin, another ABC target and a repair sequence without buffering
left the slack between -0.19 and -0.17 ns.

The control now takes cmp and the stretch window into rising-edge flops
before the counter and the sequencer use them. Each stretch loses its first
count and gains one at its end, so every code is unchanged, and the stretch
window closes one period later, which adds 4 ns to the ready time. The flow
then meets setup with +0.144 ns and hold with +0.062 ns and routes with no
violation (`sh flow/run.sh`, run by hand on the fixed logic). The unit test,
the reset test and the logic bench pass on it unchanged.
