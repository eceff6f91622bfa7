# Stretch line bent by the vcn buffer's recovery

The first cut of the low-impedance bias drove vcn from one buffer with a
unity-gain frequency near 2.7 MHz. The down twins' gate drivers take their
charge from vcn at both edges of the front window, so vcn fell by about
5 mV by the end of the front window and recovered with about 55 ns through
the following stretch ramp (node voltages saved through one history run at
tt, extracted core). The stretch cascode's gate is on vcn, so ist and its
0.8 pF of balance junctions followed that recovery, and the ramp lost part
of its current early in the ramp but not late in it. The stretch factor fell
from 32.09 to 31.87 at tt and from 31.91 to 31.62 at ss_cold, below the
specification's 31.68 (stretch bench with its five-point fit, extracted
core, runs old_tt_a and old_ss_cold_b of the bench shortening). The old
bias had the same kick, but its 0.9 us recovery left vcn nearly still
through a ramp.

Tried: 150 pF of MOS decoupling on vcn and vcp with start-up followers.
The kick fell to about 0.16 mV, but the buffers then needed about 6 us to
slew the lines at power-up, and vbn, kicked as the sources left triode,
settled 3.4 us after the supplies (settle bench, tt).

Fix: the down twins' gate drivers and the core's 10 pF decoupling moved to a
line of their own, vcd, driven by a second copy of the vcn buffer from the
same generator. vcn keeps the stretch and feeder cascodes, the comparator
and the precharge buffer, with 10 pF of decoupling in the bias, and sees no
window edge. The drawn core has vcd as a new pin, and DRC and LVS pass.
