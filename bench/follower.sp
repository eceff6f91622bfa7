* follower.sp   up-idle follower loop gain with the up source load
* ----------------------------------------------------------------------------
* follower.sp   up-idle follower loop gain with the up source load
* ----------------------------------------------------------------------------
* The probe sits between the amplifier output and its inverting input, which
* tdc_follower joins inside, so the bench wires tdc_follower_amp as the block
* does and breaks that joint.

* ---- supplies and reference ----------------------------------------------------
vdda    vdda 0 {vdd}
vssa    vssa 0 0
iref    vdda iref 10u

* ---- bias and sources ---------------------------------------------------------------
xbias   vdda vssa iref vbn vcn vbp vcp tdc_bias
xsrc    vdda vssa vbn vcn vbp vcp iup idn ist tdc_sources
vdn     idn 0 {0.7*vdd}
vst     ist 0 {0.7*vdd}

* ---- Cf held at mid-range -----------------------------------------------------------
* 0.15 V below Vchg, the middle of the cf swing
xcaps   cf cst vssa tdc_caps
vcf     hold 0 {0.7*vdd-0.15}
rcf     hold cf 1g
vcst    cst 0 {0.7*vdd}

* ---- up steering, idle ----------------------------------------------------------------
* the dump switch on and the cf switch off, as between conversions
xmsud   out  vssa iup vdda sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsuc   cf   vdda iup vdda sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwout   out  vssa cparasitic c=4f

* ---- follower with the loop probe --------------------------------------------------
xamp    vdda vssa vbn vcn cf fb out tdc_follower_amp
vprobe  out fb dc 0 ac 1
iprobe  0 fb dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
ac dec 40 1k 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g
* loop gain from the voltage and current injections
let tv = -ac1.v(out)/ac1.v(fb)
let ti = -ac2.i(vprobe)/(1+ac2.i(vprobe))
let gain = (tv*ti-1)/(tv+ti+2)
wrdata follower.dat gain
.endc
.end
