# Operating points from the transient fallback

The vbuf and noise benches reached their operating points only after
ngspice's gmin and source stepping had failed, through its transient
fallback. With precharge off, cf and cst are held only by off switches, and
in the noise bench the released storage nodes of the comparator float as
well while its set-reset latch has two stable states. The noise bench's
fallback at tt then failed outright with a time step too small.

Both benches now hold the floating nodes through 1 MH inductors, which fix
the DC level and are open at every analysed frequency. In the vbuf bench the
hold follows vchg through a controlled source, so the window currents return
to the bench and not to the buffer, and in the noise bench the storage nodes
are held at the comparator's reset level. A nodeset puts the latch in the
state in which every stretch begins. Every operating point of both benches
now converges in dynamic gmin stepping, with no source stepping and no
transient fallback, at tt, ss_cold and ff_hot. bench/loopgain.py gives no
figure from a run whose log shows the transient fallback.
