* updown.sp   up/down source currents into held nodes
* ----------------------------------------------------------------------------
* updown.sp   up/down source currents into held nodes
* ----------------------------------------------------------------------------

* ---- supplies and reference -------------------------------------------------
vdda    vdda 0 {vdd}
vssa    vssa 0 0
iref    vdda iref 10u

* ---- blocks -------------------------------------------------------------------
xbias   vdda vssa iref vbn vcn vbp vcp tdc_bias
xsrc    vdda vssa vbn vcn vbp vcp iup idn ist tdc_sources

* ---- outputs held at the middle of the Cf range ---------------------------------
* 0.7 vdd less 150 mV, the middle of a 300 mV swing below Vchg
vup     iup 0 {0.7*vdd-0.15}
vdn     idn 0 {0.7*vdd-0.15}
vst     ist 0 {0.7*vdd-0.15}

.control
set num_threads=1
op
let iu = i(vup)
let id = -i(vdn)
let mm = 100*(iu-id)/id
echo "mismatch_pct = $&mm"
.endc
.end
