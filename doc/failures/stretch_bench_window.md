# Stretch bench: ramp window shorter than the latest decision

With the stretch path steered at its cascode drain, 8 mismatch samples of
the extracted core at tt still spread by 0.40 (sigma), and the samples fell
into two groups about 0.8 apart. The decision times of single conversions
moved in steps of about 2 and 4 ns from sample to sample, not smoothly.

The bench held the stretch window open 250 ns. The 7.5 ns residual ramps for
about 240 ns, and the preamplifier's zero crossing trails the crossing of
cst and cf by about 11 ns on the extracted core at tt, so that decision fell
after the window had closed. Its time then followed the end of the ramp and
the next precharge and offset-storage edge, not the ramp itself, and a
sample's offset decided on which edge it landed. The logic holds the window
open until the comparator decides, up to 80 counts (320 ns), so the converter
never sees this.

The window is now 300 ns and the conversions 400 ns apart. On the same
extracted core (Cf wiring balance 26 um) the stretch factor went from 31.94,
31.64 and 31.76 to 31.76, 31.69 and 31.75 at tt, ss_cold and ff_hot
(`signoff sim signoff/tdc_core.toml stretch`), so the spread over corners
that the earlier notes on the drawn core chased was, at least in part, this
window. The Cf wiring balance was then set for the new figures.

Later, to shorten the run, each window closes 64 ns after its own nominal
decision (32 times its residual) and the next conversion follows after at
least 128 ns of precharge; that change moved the factor through the
precharge time, not the window (doc/failures/stretch_precharge_history.md).
