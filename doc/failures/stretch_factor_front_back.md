# Stretch factor: the front and back fine times apart

The stretch bench fitted one line through five conversions whose front and
back fine times changed together, and read 31.936 (tt), 31.889 (ss_cold)
and 32.019 (ff_hot). Each fine time has its own factor, because the front
window discharges Cf through the down path and the back window recharges it
through the up path. With the bench sweeping each fine time while the other
is held (front 4.5, 6 and 7.5 ns at a back fine time of 2 ns, back 0.5, 2
and 3.5 ns at a front fine time of 6 ns), the extracted core reads:

| Corner  | Front fine time | Back fine time |
|---------|-----------------|----------------|
| tt      | 31.377          | 32.921         |
| ss_cold | 31.464          | 32.833         |
| ff_hot  | 31.309          | 33.005         |

(runs st0_tt, st0_ss_cold and st0_ff_hot by hand, limits 31.68 to 32.32).
The two factors lie 4.9 %, 4.4 % and 5.4 % apart, so no centring can put
both within the ±1 % band. The old fit averaged them.

## Cause

It is the window gain already listed in signoff/pending. A DC sweep of cf
on the extracted core at tt (run cx_tt by hand, dn_en or up_en held
high) gives the node under each steering cascode:

| Node | Capacitance at 2 GHz | Follows cf (V/V), cf 0.45 / 0.55 / 0.70 V |
|------|----------------------|-------------------------------------------|
| idn  | 369 fF               | 0.077 / 0.059 / 0.050                     |
| iup  | 149 fF               | 0.015 / 0.017 / 0.025                     |

While a window is open, idn gives up about 22 fF times the swing of cf and
iup about 3 fF, so the front window sees Cf about 4 % larger than the back
window does. Of idn's 369 fF, 223 fF is wiring (the shielded tracks from
the spine across the source row) and the rest the drains of the eight down
units (about 136 fF), the cascodes and the cst copies. The schematic sweeps
at the other corners give idn 0.051 to 0.062 V/V and iup 0.012 to 0.024 V/V
at cf 0.55 V. The kit's NMOS cascode at 19 uA has gm/gds near 14 at L
0.25u and cf 0.55 V, and the best size tried (W 40u, L 1u) reached only 21,
while its gate capacitance then loads idn.

## Attempts

Each on the extracted core at tt with the two-sweep stretch bench:
1. The down twins, the stretch cascode and its held-off copy, the feeder
   cascode, the cst copies and the vcn bias diode at L 0.5u, on Magic's
   netlist with those lengths changed (run a1_tt): 31.383 and 32.656, 4.1 %
   apart. idn then follows cf at 0.046 V/V at 0.55 V (schematic), but the
   stretch cascode changes cst's share as well, and the front factor did
   not move.
2. The NMOS cst copies' sources moved from idn to the feeder's bottom drain
   nfd, which sits at idn's level and never moves, drawn and extracted (run
   att2b_tt): 31.486 and 32.930, 4.6 % apart.
3. Both, drawn and extracted (run att3_tt): 31.385 and 32.578, 3.8 % apart.

As a bound for a compact floorplan, idn's 189 fF of wiring to vssa was cut
to a quarter on the extracted netlist: 31.783 and 32.940 alone (run w25_tt),
31.689 and 32.664 with the first attempt (run a1w25_tt), still 3.6 % and 3.1 %
apart. Even with no wiring on idn, its device capacitance near 150 fF at
0.06 V/V would leave the two factors about 1.2 % apart by the same
estimate as above, too close to the band's 2 % for the corners.

## State

Not mended. None of the attempts is built into the design, which reads as
in the first table. A cure needs idn to follow cf several times less than
any cascode size gives, for example a cascode whose gate is boosted by a
local amplifier. That amplifier must act within the idn node's own time
constant, near 1.2 ns, while each twin that turns on takes about 10 fC
from the gate supply, which the present 10 pF on vcd absorbs. Neither was tried. The row
stands in signoff/pending with the figures above.
