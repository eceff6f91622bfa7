* vbuf.sp   Vchg buffer loop gain with precharge on and off
* ----------------------------------------------------------------------------
* vbuf.sp   Vchg buffer loop gain with precharge on and off
* ----------------------------------------------------------------------------
* The loop is broken by a probe between the amplifier output and its inverting
* input, which tdc_vbuf joins inside. The probe needs both sides, so the bench
* builds the buffer from its two parts as tdc_vbuf does. The load is the whole
* core. The loop is measured with precharge on and the windows idle, and with
* precharge off in three states: windows idle, front window open (the buffer
* sinks the idle up current) and back window open (it sources the idle down
* and stretch currents).

* ---- supplies and reference ----------------------------------------------------
vdda    vdda 0 {vdd}
vssa    vssa 0 0
iref    vdda iref 10u
* the buffer's own supply current
vbufsup vdda vddbuf 0

* ---- window and precharge levels through kit drivers ------------------------------
vdn     dns  0 0
vup     ups  0 0
vst     sts  0 0
vpre    pres 0 {vdd}
vclk    clk  0 {vdd}
xbdn    dn_en  dns  vdda vssa sg13g2_buf_4
xbup    up_en  ups  vdda vssa sg13g2_buf_4
xbst    st_en  sts  vdda vssa sg13g2_buf_1
xbpre   pre_en pres vdda vssa sg13g2_buf_1
* az_en stays asserted in every state. With precharge off the comparator has
* no path to vchg, and the asserted state keeps its latch and storage nodes
* defined for the operating point.
vaz     az_en 0 {vdd}

* ---- blocks ----------------------------------------------------------------------
xbias   vdda vssa iref vbn vcn vcd vbp vcp tdc_bias
xcore   vdda vssa vbn vcn vcd vbp vcp vchg up_en dn_en st_en pre_en az_en clk cmp
+ tdc_core
.include analog/tdc_core.spice

* ---- buffer with the loop probe -----------------------------------------------
xref    vddbuf vssa ref tdc_vbuf_ref
xamp    vddbuf vssa vbn vcn ref fb vchg tdc_vbuf_amp
vprobe  vchg fb dc 0 ac 1
iprobe  0 fb dc 0 ac 0

* ---- hold of cf and cst --------------------------------------------------------------
* With precharge off, cf and cst float and the operating point has no
* solution to converge to. The inductors hold them at the DC level of vchg
* and are open at every frequency of the sweep. The hold source, not the
* buffer, takes the window currents.
ehold   hold 0 vchg 0 1
lhf     hold xcore.cf  1e6
lhs     hold xcore.cst 1e6

* ---- start of the operating point ---------------------------------------------------
.nodeset v(vchg)={0.7*vdd} v(fb)={0.7*vdd} v(hold)={0.7*vdd}

.control
set num_threads=1
set wr_singlescale
option method=gear reltol=1e-4

* ---- precharge on, windows idle -----------------------------------------------------
op
let isup = i(vbufsup)*1e6
echo "supply_ua = $&isup"
let vhigh = v(vdda)
set vhigh = "$&vhigh"
ac dec 40 1k 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g
let tv = -ac1.v(vchg)/ac1.v(fb)
let ti = -ac2.i(vprobe)/(1+ac2.i(vprobe))
let gain = (tv*ti-1)/(tv+ti+2)
wrdata vbuf_on.dat gain

* ---- precharge off, windows idle -------------------------------------------------------
alter vpre dc=0
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1k 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g
let tv = -ac3.v(vchg)/ac3.v(fb)
let ti = -ac4.i(vprobe)/(1+ac4.i(vprobe))
let gain = (tv*ti-1)/(tv+ti+2)
wrdata vbuf_off.dat gain

* ---- precharge off, front window open ---------------------------------------------------
alter vdn dc=$vhigh
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1k 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g
let tv = -ac5.v(vchg)/ac5.v(fb)
let ti = -ac6.i(vprobe)/(1+ac6.i(vprobe))
let gain = (tv*ti-1)/(tv+ti+2)
wrdata vbuf_front.dat gain

* ---- precharge off, back window open -----------------------------------------------------
alter vdn dc=0
alter vup dc=$vhigh
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1k 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g
let tv = -ac7.v(vchg)/ac7.v(fb)
let ti = -ac8.i(vprobe)/(1+ac8.i(vprobe))
let gain = (tv*ti-1)/(tv+ti+2)
wrdata vbuf_back.dat gain
.endc
.end
