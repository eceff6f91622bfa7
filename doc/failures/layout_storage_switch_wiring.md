# Drawn core: storage switch PMOS beside the latch

The transmission-gate storage switches first had their PMOS halves (xmspp,
xmsnp) in the latch's PMOS group, at the far end of the comparator row from
the storage capacitors. The extraction then gave 43 fF of wiring on pap and
on pan, against 24 fF before the change, because both nets ran the width of
the comparator channel.

The PMOS halves now have their own well beside the NMOS switches, the storage
capacitors stand next to the first-stage cascodes, and the second-stage loads
next to their cascodes. The extraction gives 27 fF on pap, 20 fF on outp1 and
20 fF on outp2. The stretch bench on the extracted core moved from 33.86 to
34.06 at tt and from 34.92 to 34.82 at ss_cold, so this wiring is not what
delays the longest residual.
