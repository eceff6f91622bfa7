# Stretch factor spread from the stretch cascode twins

A 20-sample mismatch run of the stretch bench at tt gave a stretch factor
spread near 1.5 % (samples 1 to 8: 31.51 to 32.97 against 31.99 nominal).
Switching the kit's mismatch off device by device on samples 1 and 7 put
80 to 120 % of each sample's deviation on the stretch twins xmssc and
xmssv (W 0.625u L 0.25u, about 14 mV of Vt sigma between them). Everything
else together, with the comparator under 0.01, stayed below 0.2.

The ist node carries about 0.8 pF of balance junctions, and the stretch
cascode's gm at 2.34 uA charges it with a time constant near 30 ns. When the
ramp starts, ist moves from the Vgs of xmssv to that of xmssc, and the cst
ramp lacks or gains that charge (about 0.8 fC per mV) until ist has
settled. The earliest decisions, 19 ns into the ramp, saw half of it and
the later ones nearly all, so the offset of the twins tilted the fitted
slope. In sample 7 the cst ramp started 17 % slow and recovered over
100 ns.

The fix keeps one stretch cascode that never switches and steers the source
at its drain by two transmission gates, one to cst and one to vchg. cst
equals vchg when the ramp starts, so neither ist nor the cascode's drain
moves. In copies of the schematic, on the same draws, samples 1, 7 and 8
moved from -0.48, +0.62 and +0.98 to +0.06, +0.21 and +0.18 about the
nominal, and the spread of samples 1 to 8 fell from 0.49 to 0.08. What
remains is the stretch unit itself and the cascode's Vt, which sets the
unit's drain voltage (the unit's output conductance is about 0.2 %/10 mV).

Gates of W 1u dropped up to 130 mV near cst = 0.6 V at ss_cold, where
neither half has much gate drive at 1.08 V. The cascode came near triode
and the stretch factor rose by 0.44 at that corner. The cst gate is W 4u in
two fingers with its PMOS well on the cascode's drain (nsd), which removes
the body effect; the idle gate to vchg is W 1u with its well on vdda,
because vchg in a well on nsd would be forward biased once the ramp has
taken cst down.

The fix is built into the schematic and the drawn core. Its gates, their
channel and the wiring of nsd added about 60 fF to cst during the ramp and
raised the extracted stretch factor at tt from 32.07 to 33.15. The Cst
wiring balance (224 um of track) and the 14 fF MIM make-up were removed,
and a Cf wiring balance of a few um sets the figure; the ledger counts the
new devices as the stretch path.
