# Loop probe cannot reach the feedback joint

A unity-gain buffer closes its loop inside its own subcircuit, and a deck can
connect elements to inner nodes (xbuf.node) but cannot cut a net into two.
The probe for the loop gain therefore had nowhere to go in a flat tdc_vbuf.

tdc_vbuf and tdc_follower are each split into subcircuits in the same file
(tdc_vbuf_ref, tdc_vbuf_amp and tdc_follower_amp), and the blocks join the
feedback inside. The loop-gain benches wire the parts as the block does and
insert the probe at that joint.

signoff copies only the subcircuits a deck instantiates. When a bench uses a
part directly, the configuration needs a [[cell]] row for it with
schematic = "analog/tdc_vbuf.spice" (or tdc_follower.spice). A bench that
instantiates tdc_vbuf or tdc_follower gets the parts without such rows.
