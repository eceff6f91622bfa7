# Vchg buffer currents short of their sizing

The first tail (W 12u L 4u) and output sink (W 15u L 2u) of tdc_vbuf were
sized by the unit density of the sources, 3.56 uA per square at vbn. At tt
they carried 6.5 uA and 13.8 uA instead of 10.7 uA and 26.7 uA. Short NMOS
devices at vbn have a higher threshold than the 40 um unit. A cascoded test
device with W/L 1 carried the currents below (uA) at vbn.

| L     | ss_cold | tt   | ff_hot |
|-------|---------|------|--------|
| 2 um  | 0.43    | 0.94 | 1.57   |
| 4 um  | 0.94    | 1.51 | 2.10   |
| 10 um | 2.20    | 2.67 | 3.08   |
| 20 um | 3.72    | 3.92 | 4.05   |
| 40 um | 3.49    | 3.57 | 3.64   |

Current devices of the buffer and the follower now use L of 10 um or 20 um and
are sized from simulation. The buffer's tail moves by less than 7 % over the
five corners.
