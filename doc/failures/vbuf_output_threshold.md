# Vchg buffer offset from a wide output device

The output PMOS of tdc_vbuf was first one device (W 28u L 1u) scaled seven
times from the mirror load (W 4u L 1u). At tt its threshold was 0.439 V
against 0.353 V for the load, so its gate sat 91 mV below the mirror's gate at
nearly the same current density. The first stage absorbed that difference
with its finite gain, and Vchg was 4.7 mV below 0.70 VDDA.

The output source is now eight copies of the load device. The systematic
error of Vchg is 0.13 mV to 0.24 mV at the five corners.
