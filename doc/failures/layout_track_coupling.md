# Drawn core: coupling between neighbouring tracks

The first drawn core ran every net on a Metal3 track of 0.8 um pitch in the
channel above its row and joined the channels by a Metal4 spine. Neighbouring
tracks ran side by side for hundreds of micrometres, and the extraction showed
40 fF between pap and pan, 15 fF from pan to outp2, 60 fF between ist and idn
and about 12 fF between the cascode gate lines. The stretch bench on that
netlist gave a stretch factor of 36.2 at tt, with decision times that did not
lie on a line (tff_shift_lsb -3.3).

Every track and every spine line now has a vssa shield beside it, so the
coupling goes to ground. The coupling between cf and cst, 8 fF at first, fell
below 0.4 fF once a Cf wire no longer ran beside a Cst plate in the array and
the two tracks lay between shields on top of their channel.
