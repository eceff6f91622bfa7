# Balance copies leaked at ff_hot

The off copies of the down and up cascodes on cst first had their sources
on vssa and vdda. At ff_hot (85 C) the NMOS copies, with 0.77 V across them
and no reverse gate drive, leaked about 0.1 uA from cst, which the ramp
counted as stretch current. The updown bench gave a down to stretch ratio
of 7.67 at ff_hot against 8.00 at tt.

The copies now have their sources on the mirror drains, idn and iup, as the
real cascodes have between windows, so they sit with 0.2 V of reverse gate
drive and the ratio is 8.00 at tt, ss_cold and ff_hot (`signoff sim
signoff/tdc.toml updown --corner C --samples 0`).
