========================================
Heasly TDC: split of the conversion error
========================================

1. Method
=========

Each test conversion of the main bench is compared with the offset
conversion (one period plus one LSB), whose code sets the offset. Probes on
cf, cst, the window enables, the stretch enable, the preamplifier outputs,
the buffered clock and the pins split the error into four parts, in LSB:

- stretch factor: (sf / 32 - 1) times the difference of the two ideal
  residuals, with sf from the stretch bench at the same corner;
- window-path skew: the difference between the measured window lengths
  (front enable less back enable) and the ideal residual, against the
  offset conversion;
- charge on cf: the ramp time from the stretch enable to the crossing of cst
  and cf, plus the preamplifier's delay, less what sf and the measured
  windows predict, against the offset conversion;
- quantisation: the rest, which is what the two counts' rounding leaves.

bench/error_split.py computes the table from the probes that the main bench
deck writes when a wrdata line is added (tests/test_error_split.py checks it
on synthetic waveforms with known answers).

2. Split at tt
==============

The table below is from the main bench at tt with those probes, run with
ngspice on the deck that signoff wrote for `signoff sim signoff/tdc.toml main
--corner tt` at commit 28681d4 (core with its estimated wire loads, reset
released at 10 us), and `python3 bench/error_split.py probes.dat 10.6e-6 32.04
33,67,509,140,1999`. The stretch factor 32.04 is the stretch bench's at tt on
the same sources. Later commits removed the core's estimated wire loads and
moved the reset release; the split was not run again on them.

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 12 12 12

   * - Conversion
     - Error
     - Stretch factor
     - Window skew
     - Charge on cf
     - Quantisation
   * - 8.5 ns, stop 0.75 ns after the front window
     - -1
     - +0.00
     - +0.09
     - -0.69
     - -0.40
   * - 63.625 ns, residual 7.625 ns
     - 0
     - +0.03
     - +0.19
     - +0.26
     - -0.48
   * - 17.5 ns, residual 1.5 ns
     - 0
     - -0.03
     - +0.08
     - +0.14
     - -0.20
   * - 249.875 ns, residual 1.875 ns
     - 0
     - -0.02
     - -0.00
     - +0.04
     - -0.02

The one count of error at 8.5 ns is mostly charge on cf: its back window
opens 0.75 ns after the front window closes, while the down cascode's
mirror drain and the cascode biases are still recovering from the turn-off,
and the stretch bench of that time read a Tff shift of the same sign
(-0.7 LSB at tt). The intervals whose windows are far apart agree with the
offset conversion within 0.3 LSB of charge.
