# Mirror-drain loss under the steering cascodes

With every device balanced 4 to 1 and the ledger at a ratio of 4.00, the
stretch bench read sf = 31.26 at tt. A cascode's source moves by about 4 %
of its drain's swing (a DC sweep of cf gave 0.048 V/V with L 0.25u and still
0.038 V/V with L 1u), so while a window is open the mirror drain under it
gives up charge and the window delivers less than I times its length. On a
floating cf the down windows gave 36.18 mV/ns against 36.94 from the DC
current and the ledger's cf, and 100 fF more on idn lowered that by a
further 0.76 %. cf sees the loss as about 10 fF (down) and 16 fF (up) of
load, while the stretch node, one unit with little junction, gave cst almost
none.

The stretch cascode is a finger of the down cascode, so it moves its source
by the same fraction. Junction copies with drain and source both on ist (30
of W 20u L 0.13u, one of W 13u, and 40 fF of wire load) give cst four times
the mean loss of cf. The stretch bench then read 32.07 (tt).

At ff_hot the same loss measured 47 fF (down) and 28 fF (up), and the
stretch factor 31.0, because the res_bcs corner shrank the rhigh drops that
set the cascode biases and the bottom drains sat near 0.19 V, where the loss
grows. The vcn and vcp resistors were lengthened by a quarter (130 and
150 um), which brought the loss back to 12 and 14 fF and the stretch factor
at ff_hot to 32.04.
