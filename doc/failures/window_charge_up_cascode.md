# Window charge: the up cascode in its knee

With both windows padded in the logic by half a period, the window bench
(extracted core, runs w2_tt, w2_ss_cold and w2_ff_hot by hand) no longer lost
the short back windows: back fine times of 0 to 1 ns read within 0.1 LSB of
the plane through all cases. The deviation was still -0.93 to +0.52 LSB at
tt, -0.73 to +0.51 at ss_cold and -1.14 to +0.44 at ff_hot. Three parts
remained: after a front fine time of 8 ns the back window's charge rose 0.6
to 0.8 LSB faster with its fine time than after 4 ns; a back window that
closed with cf back near vchg fell 0.3 to 0.4 LSB short; and a back window
opening 0.25 to 1.5 ns after the front window closed delivered 0.3 to 0.5 LSB
more than one opening 4 ns after it.

Cause: near cf = vchg the up steering cascode (one PMOS finger, W 5u L
0.25u) had only 0.08 V (ss_cold) to 0.11 V (tt) between iup and cf, in its
knee, so iup followed cf by 0.05 V/V at cf = 0.6 V and by 0.3 V/V at cf =
vchg (DC sweep of the up path on the schematic). iup carries about 0.2 pF, so
each window edge traded with cf a charge that depended on cf and on vchg, and
vchg itself sits 15 mV high for some nanoseconds after a front window, which
pushes the up current into it.

Attempt 1 (schematic with the extraction's wire loads, runs wx_vc and wx_vd):
a cascode of 8 fingers (W 40u) with its bias diode at the same density and
100 um of rhigh in place of 150 um under vcp. iup then followed cf by 0.02
V/V, but the weak gate drivers (W 0.5u L 0.5u) took 2 to 3 ns to turn the
outgoing twin off, and back windows below 1 ns fell 0.3 to 0.6 LSB short
(deviation -1.00 to +0.51 at tt).

Attempt 2 (runs wx_ve, wx_ve120 and w3 on the extraction): a cascode of 4
fingers (W 20u), the PMOS balance copies' sources moved from iup to npd, the
vcp bias diode W 8u with 120 um of rhigh (100 um left the mirror 0.16 V at
ff_hot, where iup's edges moved its current: -1.18 to +0.55 LSB), the gate
drivers' turn-off devices at L 0.13u, and the skew logic of the twins (each
enable and a copy one buffer later, the incoming cascode following the
enable, the outgoing one waiting for both). On the extraction the separate
windows then read -0.18 to +0.36 LSB at the three locked corners; what is
left there is the back window's slope after an 8 ns front window, +0.25 to
+0.36 LSB at a 4 ns back fine time.

The cases whose back window opens inside the front window still read -0.54
to -1.15 LSB, in every one of these variants. That part is the down path's:
see window_charge_overlap.md.
