# Drawn core: preamplifier lag that moved with the residual

With the window drivers strengthened, the extracted core still gave a
stretch factor of 33.24 at ss_cold. The preamplifier's zero crossing trailed
the crossing of cst and cf by 23 to 31 ns there, against 5 to 6 ns on the
schematic, and the lag differed from one conversion to the next by up to
8 ns, which is two LSB at the decision. The drawn wiring put about 40 fF on
outp1 and outn1 and 60 fF on pap and pan, behind 200 kOhm loads, so the
first stage's time constant grew about fourfold and the lag had not
settled when the early decisions fell.

Both stages now run 4 uA a side into 50 kOhm loads (rhigh 17 um, tails
W32u L10u), which keeps the gain and the output levels and divides the time
constants by four. In a copy of the extracted netlist the lag came down to
7 to 10 ns and the stretch factor at ss_cold to 31.78. On the redrawn core
the stretch bench gave 32.07 (tt), 31.95 (ss_cold) and 32.25 (ff_hot). The
preamplifier's outputs and storage nodes also take the lowest tracks above
the comparator row now.
