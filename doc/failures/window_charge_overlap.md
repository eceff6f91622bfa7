# Window charge: windows that overlap, and the front window's aftermath

After the up path was mended (window_charge_up_cascode.md), the window bench
on the extracted core (runs w3_tt, w3_ss_cold and w3_ff_hot by hand) read
-0.18 to +0.36 LSB for separate windows, but -0.54 to -0.74 LSB for the
calibration's case (front fine time 6 ns, back fine time 2 ns, the back
window opening 4 ns inside the front one) and -0.86 to -1.15 LSB for a 4.5 ns
interval whose back window opens 5.5 ns inside the front one. The deficit
grows with the overlap, by about 0.18 LSB a nanosecond at tt. After an 8 ns
front window the back window's charge also rises 0.25 to 0.36 LSB faster over
its fine time than after a 4 ns one. The main bench at tt read -2 LSB for
its 8.5 ns interval, whose stop falls 1.25 ns inside the front window's
padding (run m8_tt by hand).

Trials on the schematic with the extraction's wire loads lumped to ground
(tt, ve120 the mended up path as the reference, -0.94 to +0.36 LSB):
- the comparator's cf input moved to a second comparator with both inputs
  on cf, so that its pair is balanced whatever cf does (run wx_vg): -0.90
  to +0.34, no change;
- the down cascodes, the stretch cascode, the feeder cascode and their cst
  copies at L 0.5u (W doubled) and at L 1u (W four times), with the vcn bias
  diode at the same density (runs wx_vh, wx_vi): -0.88 to +0.34 and -0.94
  to +0.38, no change;
- the same family four times as wide (W 20u in 8 fingers, L 0.25u) with its
  bias diode at the same density (run wx_vl): -1.33 to +0.48, worse, as
  their junctions and gates add to idn;
- idn's 220 fF of wiring taken out (run wx_vk): -0.47 to +0.22, and with
  iup's 69 fF taken out as well (run wx_vj): -0.47 to +0.22.
- 400 fF on iup in place of its 69 fF, to see whether the up path's share
  would offset the down path's in an overlap (run wx_vm): -1.09 to +0.47,
  no help.

So half of the overlap deficit and of the slope after a long front window is
the wiring capacitance of idn, the drain bus of the eight interdigitated
down units, which runs shielded across the source row and down to the
steering row. During a front window idn drops about 17 mV as cf falls 0.3 V
(probe run on the schematic), and what that wiring gives up or takes back
depends on how far cf moved while the down window was open, which an
overlapping back window changes. Neither longer nor wider down cascodes
reduced the deficit, so idn's movement is not the cascode's output
resistance or its knee alone; its cause was not found.

Not mended. The cure to try is in the drawn core: shorten idn (the down
units' drains joined beside the source row and one track to the cascodes,
or the down cascodes placed at the source row with cf brought to them), and
find what else moves idn with cf.
