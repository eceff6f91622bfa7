# Vchg divider mismatch

The first divider used ten rhigh units of 0.5 x 20 um. A 20-sample mismatch
run at tt gave a tap error sigma of 3.6 mV, more than the amplifier's own
offset (2.3 mV). The units are now 2 x 80 um at the same resistance per unit,
which brings the tap sigma to 0.8 mV for 1600 um2 of resistor.
