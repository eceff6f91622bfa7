# Up/down mismatch doubled at ff_hot

With the bottom drains of the NMOS sources at 0.17 V and the PMOS mirror at
0.12 V of source-drain voltage, the 30-sample updown run gave a sigma of
0.30 % at tt and 0.65 % at ff_hot, so the 3-sigma figure was 1.04 % at tt and
2.08 % at ff_hot. At 85 C those devices sit at the edge of saturation, and
the offsets of the small W 0.5u L 0.5u cascodes move their drains enough to
change the current.

The cascode biases now put 0.21 to 0.25 V on the NMOS bottom drains and 0.19
to 0.26 V across the PMOS mirror, and the mirror devices were doubled to
600 um2 at the same W/L. The same run (`signoff sim signoff/tdc.toml updown
--samples 30`) then gave sigmas of 0.19 % (tt), 0.21 % (ss_cold) and 0.21 %
(ff_hot). The down source keeps its cascode saturated at the bottom of the
cf range at ss_cold, with its bottom drain 6 mV lower than at mid-range.
