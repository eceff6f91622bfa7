# Down and stretch cascodes of unequal finger width

With the down cascode as one W 5u finger and the stretch cascode as one
W 0.625u finger, both L 0.25u at the same W/L, the narrow finger needed more
gate voltage, so the two bottom drains differed and the updown bench gave a
down to stretch ratio of 8.12 (tt). The down cascode is now eight fingers of
the stretch cascode's width (ng = 8), and the ratio is 8.00.

The shorter cascodes also left the bottom drains at 0.15 V and the PMOS
mirror at 0.156 V, near triode, and the up/down mismatch rose to -1.2 % (tt).
The vcn and vcp resistors were lengthened to 104 um and 120 um, which puts
the bottom drains near 0.24 V and the mirror near 0.21 V, and the mismatch
is -0.31 % (tt), -0.49 % (ss_cold) and -0.32 % (ff_hot).
