# Drawn core: short back window lost on the extracted core

On the extracted core the stretch bench decides the 7.5 ns residual 256 ns
after the ramp starts at tt, where the schematic decides at 239 ns. Its back
window is the shortest of the bench (Tfb 0.5 ns), and 256 ns is what a
conversion gets whose back window adds no charge at all. At ss_cold the
0.75 ns back window of the fifth conversion is lost as well. The up steering
gate lines carry 21 fF (guc, guv) and their driver inputs 33 to 36 fF (upt,
upb), none of which the schematic has, so the up cascodes do not switch
fully within a window that short.

The extracted netlist with the wiring of guc, guv, upt and upb removed gave
a stretch factor of 31.57 at tt, against 34.06 with it. With the wiring of
dp1, dn1 and tail1 removed instead it gave 34.18, so the preamplifier is not
the cause. Not fixed yet. The up gate drivers and their lines need either
less wiring or stronger drivers.
