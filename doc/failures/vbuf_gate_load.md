# Vchg buffer phase margin with precharge on

With the output source made of eight L 1u copies of the load, the gate load
on the first-stage output was about 32 um2 of oxide. Together with the 1 pF of
Cf and Cst on vchg it lowered the second pole, and the phase margin was 51.8
degrees at tt with the precharge switches on (74.8 degrees with them off).

The load and its copies now have L 0.5u, which halves that gate load and
raises gm of the output stage. The margin with precharge on rose to 67
degrees at tt.
