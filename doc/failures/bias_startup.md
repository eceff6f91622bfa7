# Bias stalled at power-up

The first tdc_bias took the feeder of its PMOS reference through an NMOS
cascode whose gate was vcn. vcn is made from a PMOS mirror of vbp, so with
vcn at zero the feeder carried no current, vbp stayed at vdda and vcn stayed
at zero. The operating point found the biased solution, but a transient from
zero supplies (power-up bench at ss_cold, supplies and reference ramped over
1 us) stopped with vcn at 95 mV and 27 nA in the down source.

The feeder of the PMOS reference now has no cascode, so vbp rises as soon as
vbn does and vcn follows. The same power-up transient then settles to 0.1 %
of the final down current 3.0 us after the start of the ramp at ss_cold, and
the up current 6.1 us after it (7.2 us at tt).
