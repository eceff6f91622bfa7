# Cascode bias droop from the steering gates

The first steering cascodes were W 10u L 0.5u, and their gate drivers were
inverters whose PMOS had its well on vdda and its source on vcn. With about
0.55 V of gate drive and 0.66 V of reverse body bias that PMOS barely turned
on, so the cascode gate never reached vcn within a window and idn fell to
0.15 V, with the bottom devices near triode. Each turn-on also took about
45 fC from vcn, which the first cut's 1.9 uA generator behind about 200 kOhm
could not return between conversions. In a run of ten 8 ns windows 100 ns
apart (held cf, tt) vcn fell by 37 mV and the charge of the last window was
1.8 % below the first. The stretch bench read sf = 31.0.

The cascodes are now eight fingers of W 0.625u L 0.25u, so a turn-on takes
about 10 fC. The pull-up PMOS of each NMOS cascode driver has its well on
vcn, the turn-on driver is strong and the turn-off driver weak, so the twin
that turns on always leads. The vcn and vcp generators run at 7.6 uA with a
quarter of the first cut's resistance per unit length, and each line has
10 pF of MOS decoupling in the core. Over the six conversions of the stretch
bench vcn now moves by 4 mV (tt).
