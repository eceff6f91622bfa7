# Vchg buffer gain margin with precharge off

The input pair of tdc_vbuf was widened from W 4u to W 8u to lower its offset
sigma from 2.3 mV to 1.7 mV. The higher gm of the pair moved the unity-gain
frequency up to 30 MHz, and with the precharge switches open the gain margin
fell to 9.0 dB at ss_cold (Rz 10.3 kohm, Cc 0.39 pF).

Rz was lowered to 7.8 kohm and Cc raised to 0.49 pF. The gain margin is now at
least 12.4 dB and the phase margin at least 67 degrees at every corner.
