# Calibration stored a wrong offset after an early reset

The whole circuit was run with reset released 2 us after the supplies and
the reference start to rise, while the sources were still charging the gates
on vbn. The calibration after reset then ended with N = 1 and no overrange,
so the logic accepted it, and it stored K = -28. The four conversions that
followed read -8, -33, +27 and other errors of tens of LSB (the whole-circuit
early-reset deck at tt, before this fix). The calibration's own checks
cannot see a wrong K, because a slow stretch current only shortens the ramp.

The logic now holds ready low and the core in precharge for 2048 clock
periods (8.2 us) after every reset before the first precharge and
calibration. The main bench releases reset 2 us after the start of the
supply ramp, so every CI run of it at every corner shows that the first
valid code after an early reset is right, and the Icarus test of the logic
checks that ready stays low through the wait.
