# Drawn core: short back window lost on the extracted core

On the first extracted core the stretch bench decided the 7.5 ns residual
256 ns after the ramp started at tt, where the schematic decides at 239 ns.
Its back window is the shortest of the bench (Tfb 0.5 ns), and 256 ns is what
a conversion gets whose back window adds no charge at all. The up steering
gate lines carried 21 fF (guc, guv) and their driver inputs 33 to 36 fF (upt,
upb), none of which the schematic has. The extracted netlist with that wiring
removed gave a stretch factor of 31.57 at tt, against 34.06 with it.

Most of that wiring was not track length but Metal2 risers. Every net of the
steering row and of the comparator row met in one channel of 53 tracks, each
between vssa shields, so a gate line climbed up to 40 um past its
neighbours, and upt and upb coupled 8 fF to each other along their risers.
Moving the drivers beside their cascodes changed nothing.

The comparator row now sends only dn1 and dp1 down, which halves that
channel, and the gate lines take its lowest tracks. The gate lines came
down to 10 to 17 fF and the stretch factor to 32.97 at tt. Adding 600 fF to
ist in that netlist moved it by 0.01 and adding 80 fF to iup raised it by
0.07, which pointed at iup. Its track ran from the mirror, two rows up, and
from the cst copies at the far end of the steering row, 163 fF in all. With
the mirror and those copies moved into the steering row beside the up
cascodes, iup carries 69 fF and the stretch factor on the extracted core is
32.39 (tt) and 32.09 (ff_hot). At ss_cold it is 34.51, which the next note
explains.
