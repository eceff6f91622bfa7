* vbuf.sp   Vchg buffer loop gain with precharge on and off
* ----------------------------------------------------------------------------
* vbuf.sp   Vchg buffer loop gain with precharge on and off
* ----------------------------------------------------------------------------
* The loop is broken by a probe between the amplifier output and its inverting
* input, which tdc_vbuf joins inside. The probe needs both sides, so the bench
* builds the buffer from its two parts as tdc_vbuf does.

.param precharge = 1

* ---- supplies and reference ----------------------------------------------------
vdda    vdda 0 {vdd}
vssa    vssa 0 0
iref    vdda iref 10u

* ---- bias and idle sinks ----------------------------------------------------------
* idn and ist are steered into vchg while idle, so they sink 8 uA from it
xbias   vdda vssa iref vbn vcn vbp vcp tdc_bias
xsrc    vdda vssa vbn vcn vbp vcp iup vchg vchg tdc_sources
vup     iup 0 {0.7*vdd-0.15}

* ---- buffer with the loop probe -----------------------------------------------
xref    vdda vssa ref tdc_vbuf_ref
xamp    vdda vssa vbn vcn ref fb vchg tdc_vbuf_amp
vprobe  vchg fb dc 0 ac 1
iprobe  0 fb dc 0 ac 0

* ---- precharge switches and capacitors ------------------------------------------
* PMOS switches as in the core, Cst's four copies of Cf's, gates driven from vdda
vgate   gate 0 {(1-precharge)*vdd}
xmpcf   cf   gate vchg vdda sg13_lv_pmos w=1.25u l=0.13u as=0.43p ad=0.43p ps=3.18u pd=3.18u
xmpcs1  cst  gate vchg vdda sg13_lv_pmos w=1.25u l=0.13u as=0.43p ad=0.43p ps=3.18u pd=3.18u
xmpcs2  cst  gate vchg vdda sg13_lv_pmos w=1.25u l=0.13u as=0.43p ad=0.43p ps=3.18u pd=3.18u
xmpcs3  cst  gate vchg vdda sg13_lv_pmos w=1.25u l=0.13u as=0.43p ad=0.43p ps=3.18u pd=3.18u
xmpcs4  cst  gate vchg vdda sg13_lv_pmos w=1.25u l=0.13u as=0.43p ad=0.43p ps=3.18u pd=3.18u
xcaps   cf   cst  vssa tdc_caps

.control
set num_threads=1
set wr_singlescale

* ---- precharge on ----------------------------------------------------------------
ac dec 40 1k 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g
* loop gain from the voltage and current injections
let tv = -ac1.v(vchg)/ac1.v(fb)
let ti = -ac2.i(vprobe)/(1+ac2.i(vprobe))
let gain = (tv*ti-1)/(tv+ti+2)
wrdata vbuf_on.dat gain

* ---- precharge off -----------------------------------------------------------------
alterparam precharge = 0
reset
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1k 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g
* loop gain from the voltage and current injections
let tv = -ac3.v(vchg)/ac3.v(fb)
let ti = -ac4.i(vprobe)/(1+ac4.i(vprobe))
let gain = (tv*ti-1)/(tv+ti+2)
wrdata vbuf_off.dat gain
.endc
.end
