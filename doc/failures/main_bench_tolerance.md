# Main bench: looser tolerances did not shorten it safely

With the drawn core listed in signoff/tdc.toml, the main bench simulates the
extracted core, and a corner took about 50 minutes on one thread against
about 30 on the schematic. The search for a faster run, by hand, on copies of
the main and stretch run folders at tt:

- ngspice's own count, power-up to 3 us on the schematic: 80,634 time
  points, 92 % of the time in loading the devices. The same run without a
  clock took 3,247 points for 1.6 us. Each clock edge costs about 60 points
  at steps of about 5 ps, in the clock buffer and the comparator's clock
  gate. A point of the extracted core costs about 1.7 times as much; its
  extraction splits each multi-finger device into its fingers.
- No gain from trtol = 20, itl4 = 40, 10 ps bridge delays, 100 ps bridge
  edges, 200 ps clock edges or a sine clock (the last two were slower).
- The charge tolerance chgtol sets the step at the edges: 1e-13 ran 1.6 and
  1e-12 2.6 times as fast. reltol = 1e-3 ran 1.9 times as fast.
- Their cost in the stretch factor, on the schematic stretch bench of
  ca773ce at tt: 31.868 at the configuration's reltol = 1e-4, 31.857 at
  5e-5 (so 1e-4 is converged to about 0.01), 31.840 at 3e-4, 31.829 at 1e-3,
  31.822 with chgtol = 1e-13 and 31.685 with 1e-12. On the extracted core,
  32.046 against 31.875 with 1e-12. chgtol = 1e-11 stopped with a step too
  small during power-up.
- The extracted main bench with chgtol = 1e-12 gave the same codes and ready
  times at tt as at the default in 18 minutes, but the schematic main bench
  with chgtol = 1e-13 stopped with a step too small at 12.80 us, at the start
  of a conversion.

Cause: the steps at each clock edge are what the integration's accuracy
needs, and every tolerance that lengthens them moves the stretch factor by
0.03 to 0.18 or loses robustness.

Fix: none of these is used. Every bench keeps the configuration's
tolerances. The main bench starts its clock 100 ns before reset is released
instead of 1 us, which saves 225 of about 3,400 clock periods, and the
stretch bench closes each stretch window 64 ns after its nominal decision.
What remains is the settle wait after reset (2048 periods, 60 % of the main
bench), which the bias's settling sets: vbn comes within 1 mV of its final
value 6.5 us and within 0.1 mV 8.5 us after the supplies start at tt, with a
time constant of about 0.9 us from about 100 pF of source gates on the
10 uA reference diode (power-up run at tt without a clock, by hand).
