* updown.sp   up/down source currents into held nodes
* ----------------------------------------------------------------------------
* updown.sp   up/down source currents into held nodes
* ----------------------------------------------------------------------------
* Both windows are open into cf, which is held at the middle of its range, so
* the source that holds it carries the difference of the two currents. A
* second point with the up window shut gives the down current alone.

.param vmid = {0.7*vdd-0.15}
.param upon = 1

* ---- supplies and reference -------------------------------------------------
vdda    vdda 0 {vdd}
vssa    vssa 0 0
iref    vdda iref 10u

* ---- blocks -------------------------------------------------------------------
xbias   vdda vssa iref vbn vcn vcd vbp vcp tdc_bias
xsrc    vdda vssa vbn vcn vbp vcp iup idn ist npd tdc_sources
xsw     vdda vssa vcn vcd vcp iup idn ist vchg cf cst up_en dn_en st_en pre_en
+ npd tdc_switches
.include analog/tdc_switches.spice
.include analog/tdc_sources.spice

* ---- windows and held nodes -----------------------------------------------------
* 0.7 vdd less 150 mV, the middle of a 300 mV swing below Vchg
vup     up_en  0 {upon*vdd}
vdn     dn_en  0 {vdd}
vst     st_en  0 {vdd}
vpre    pre_en 0 0
vchg    vchg   0 {0.7*vdd}
vcf     cf     0 {vmid}
vcst    cst    0 {vmid}

.control
set num_threads=1
op
let idiff = i(vcf)
alterparam upon = 0
reset
op
let idn = -i(vcf)
let ist = -i(vcst)
let mm = 100*op1.idiff/idn
let ratio = idn/ist
let idnua = idn*1e6
echo "down_ua = $&idnua"
echo "dn_to_st = $&ratio"
echo "mismatch_pct = $&mm"
.endc
.end
