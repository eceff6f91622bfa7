# Follower input pair in triode at ff_hot

The first tdc_follower drove an NMOS sink on its output straight from the
first-stage output, with a PMOS bias source mirrored from the load. The
first-stage output then sat at the gate voltage of the sink, 0.45 V at ff_hot,
while the pair's common source was 0.43 V, so the inp device had 20 mV across
it. The follower was 97 mV off at mid-range and up to 231 mV off over the cf
range at ff_hot.

The output stage is now a PMOS common source made of copies of the load
device, with a cascoded NMOS sink from vbn that takes the up current. The
first-stage output follows the mirror's gate, and the follower is within
2 mV of cf over the whole range at every corner while it sinks 7.1 uA.
