# Drawn core: latch that never set its output at ss_cold

With the extracted core in the whole converter, the main bench at ss_cold
never raised ready: every calibration ran to the 80-count limit and was
retried. At tt the 63.625 ns conversion also ran to the limit and came too
late to be read. The stretch bench, which times the preamplifier and not
the latch, gave its stretch factor at every corner. A copy of the stretch
bench that also saved cmp showed it held at vdda through every ramp at
ss_cold, and toggling at random at tt.

The comparator row is as tall as its 100 um rhigh dividers, and its
standard cells and latch devices sat at the bottom of the row, so the Metal2
risers of their nets climbed the whole row to the channel above. The pins of
a cell lie 0.4 um apart, so q and qb of the set-reset latch ran side by side
twice over that height: 48 to 57 fF between them, 18 to 20 fF from each
latch node to its inverter's output, and about 100 fF on each latch node.
The Miller coupling across the cross-coupled pairs kept the set-reset latch
from flipping within the half period in which the clocked latch holds its
decision.

The second stage, the latch and the standard cells of the comparator now sit
against the top of the row (groups marked '^' in the layout script). The
extraction gives 6.9 fF between q and qb, 29 and 34 fF on lp and ln, and
41 fF on clkb (was 109 fF); cf and cst did not change.
