# A sub-period interval was accepted with code 32

The main bench converted 3.9375 ns, half an LSB short of a period, started
1 ns after a rising clock edge. At ss_cold the logic raised valid with code
32 and left discard low (run main8_ss_cold by hand, extracted core). The
combination dropped a result only when N was 0 or the offset-corrected code
was below 32, while the calibration gives its own interval of exactly one
period code 32. The bin of code 32 therefore reached down to as much as one
LSB below the period, and where it started depended on the comparator's lag
and the windows' charge at the corner. The main bench's sub-period intervals
(2.5 and 3.875 ns) lay below that bin, so no run saw it. The logic bench
against the model with its design values, given intervals of one half and
one eighth of an LSB below the period at 16 start phases, failed on every
one of them (run lb_old by hand).

Code 32 is now discarded with every code below it, so the least code that
the converter emits is 33. The calibration, its offset K and the offset
interval at one period plus one LSB are unchanged, and no code of a valid
conversion moves. The main bench at ss_cold then discards the 3.9375 ns
interval and reads every other conversion as before (run main8f_ss_cold by
hand), and the logic bench passes every check (run lb_new by hand). In the
model with each corner's parameters from the
model bench (noise on, 64 start phases, intervals from 3.5 to 4.5 ns in
steps of 1/128 ns, runs near_tt, near_ss_cold and near_ff_hot by hand), no
interval shorter than a period gave a code. With the noise off (runs
near_quiet_tt, near_quiet_ss_cold and near_quiet_ff_hot), the highest
decision of such an interval came 0.29 LSB (tt), 0.49 LSB (ss_cold) and
0.49 LSB (ff_hot) below the edge of code 33, against 0.10 to 0.12 LSB rms
of noise, and the offset interval started 1.03 ns after an edge came 0.65,
0.45 and 0.23 LSB above it. The window deck has no case of a stop inside
the front fine time with the back fine time longer than the front less one
period, which is what a sub-period interval makes, so these runs extended
that table linearly across its diagonal, by 0.5 ns of back fine time at
most and by one LSB for the intervals inside the last LSB.

The price is that intervals just above a period are discarded as well. The
runs with noise discarded some up to 4.125 ns outside the window-ending
flop's setup band, and up to 4.281 ns with a stop inside it. Section 3 of
the README lists them for each corner.

The first clean-clone check of the fix showed one more consequence. The
planted fault with a down source of seven units (stretch factor near 28)
reads the 4.125 ns offset interval as code 32 at the model bench's tied start
phase, and the model bench stopped because that interval gave no code. The
fault then gave no figure at tt and ss_cold either, where it had moved the
model's DNL to +0.90 and +0.71 LSB. The model bench now takes the tied
sweep's offset at its shortest interval that gave a code, as its random sweep
already took it from the phases that did. The fault's deck logs of that check,
evaluated again by hand (runs fault_tt and fault_ss_cold), give +0.90 and
+0.71 once more, and the design's own figures are unchanged, because its tied
offset interval still gives code 33 at the three corners.
