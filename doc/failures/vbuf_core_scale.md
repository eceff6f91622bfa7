# Vchg buffer unstable on the scaled core

The first-cut tdc_vbuf (Cc 0.49 pF, Rz 7.8 kohm, 27 uA in the output stage)
was compensated for 1 pF of Cf and Cst on vchg. The scaled core puts 2.5 pF
of Cf and Cst on vchg during precharge, and tdc_switches adds 5 pF of gate
decoupling that stays on vchg in every state. The output pole then fell to
about 9 MHz, below the 25 MHz unity-gain frequency, and the vbuf bench with
the whole core as load gave 33 degrees of phase margin at tt with precharge
on, 39 degrees with it off and 23 degrees with the front window open.

The output stage now carries 49 uA (eight copies of the load device at 6 uA)
for gm near 0.6 mS, Cc is 0.87 pF and Rz 23 kohm, which puts the Miller zero
near 8 MHz, just below the output pole with precharge on (13 MHz) and further
below it with precharge off. The sink carries 47 uA, so the output stage keeps
30 uA while the front window returns the idle up current into vchg. The phase
margin is 66 to 78 degrees over the four states of the vbuf bench and the
three corners, and a 0.31 V step on Cf and Cst settles within 0.5 mV in 57 to
88 ns. The buffer draws 64 uA at tt.

The zero below the output pole leaves a slow doublet, so the step response
overshoots by about 15 mV and settles with a time constant near 20 ns. A
larger Rz raised the margin and lengthened the settling, a smaller one did
the reverse.

The loop depends on the decoupling in tdc_switches. Without it the loop
oscillates with precharge off, and with 2.5 pF of it the margin at ss_cold
with the back window open is 52 degrees.
