# vbn kicked by the late rise of vcn

With the first vbn buffer in place, the power-up bench (settle, schematic
core, tt) put vbn within 0.1 mV 2.17 us after the supplies, against 1.5 us.
vbn came within 25 mV by 1.5 us and then rose 21 mV past its final value
while vcn climbed from 0.15 V to 0.8 V between 1.5 and 2.1 us. Until vcn
is up, the source units sit in triode with half of their 600 um2 of gate on
their drains, so the rise of their bottom drains pushes charge into vbn.
vcn was late because its generator hung on vbn: the PMOS reference vbp was
fed from vbn, and its own gates (about 5 pF at L 6u) were pulled down by
the 1.9 uA feeder alone, about 1.3 us for 0.5 V. The vcn buffer's tail hung
on vbn too.

Fix: the generators of vbp and vcp and the vcn buffer's tail hang on the
reference node, which the 10 uA settles first, and the PMOS reference and
its four copies are W 4u L 2u (W/L 2 as before, a ninth of the gate). vcn
and vcp then settle with vbn, and vbn settles within 0.1 mV 0.96, 0.73 and
1.22 us after the supplies at tt, ss_cold and ff_hot on the extracted core
(settle bench, signoff sim by hand before the commit, runs settle_split).
