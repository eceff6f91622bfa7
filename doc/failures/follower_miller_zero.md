# Follower compensation zero

In the second follower the Miller resistor was 10.3 kohm of rppd, below 1/gm
of the output stage (19 kohm at 4.9 uA). The zero lay in the right half-plane
near 90 MHz, and the phase margin was 42 to 53 degrees. A 47 kohm rhigh
resistor moved the zero down to about 23 MHz, and at ss_cold the loop gain
then held a shelf near 0 dB up to 100 MHz, with a phase margin of 23 degrees.

The output stage now carries 8.7 uA (four copies of the load), so gm is 97 uS,
and the resistor is 13 kohm of rppd. The zero stays above 100 MHz, and the
phase margin is 68 to 84 degrees with a gain margin of at least 17 dB.
