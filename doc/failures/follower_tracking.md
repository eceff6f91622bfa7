# Up-idle follower too slow for the front ramp

The up-idle follower is a two-stage Miller amplifier with a 3.3 uA tail and
slews at about 13 V/us, while cf falls at 37.5 V/us during the front window.
When the back window opens during the front ramp or within a few
nanoseconds of its end, the dump node is still up to about 100 mV above cf,
and the up source's drain node (about 10 fF) brings that charge onto cf.
The stretch bench shows it as a shift of -1.6 LSB between two conversions of
equal residual with Tff near 4 and 8 ns (tt), and the main bench as an
offset conversion that reads low, so the 63.625 ns interval read +1 to +2
LSB at tt and +3 LSB at ss_cold after the offset was removed.

Doubling the tail to 6.6 uA (25 V/us, phase margin 57 to 80 degrees) left
the main bench at tt unchanged (offset -1 LSB, +2 LSB at 63.625 ns), so the
follower is not the whole cause, and the change was taken back. The next
step is a faster follower: a single-stage NMOS-input amplifier whose
output is the dump node itself, with a static sink near the up current, for
a slew rate above 40 V/us within the 15 uA budget. It is not built yet, and
the error stands in the pending list.
