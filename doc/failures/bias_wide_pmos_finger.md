# vbn buffer starved by a wide PMOS finger

The first cut of the vbn buffer had a tail of one PMOS finger W 56u L 1u,
mirrored from a W 2u L 1u diode at 2.55 uA, which should have given about
70 uA. The operating point at tt gave 2.2 uA, so the buffer's gm was 29 uS
instead of about 0.7 mS and vbn sat 3.7 mV below the reference. The kit's
PMOS model, swept alone at the same bias (Vsg 0.51 V, Vsd 0.5 V, tt), gives
a single finger of W 56u less current than one of W 2u, and W 20u only 1.6
times W 10u. Split into fingers of 5 to 7 um (ng), the same width gives the
expected current.

Fix: every PMOS of the bias buffers is drawn in fingers of at most 7 um (the
tails W 48u in eight, the vbn pair W 160u in 32). The pair's wells are tied
to their common source as well, which lowered its Vsg. The tail now carries
58 uA at tt, and vbn follows the reference within 0.1 to 0.6 mV at every
locked corner and crossing (operating points of the bias with the
schematic core, run by hand). The mirror devices of tdc_sources (W 110u
single fingers) are matched pairs of the same shape and were left alone.
