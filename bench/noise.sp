* noise.sp   comparator noise referred through the Cst slope
* ----------------------------------------------------------------------------
* noise.sp   comparator noise referred through the Cst slope
* ----------------------------------------------------------------------------
* The figure is an estimate: ngspice has no periodic noise analysis, so the
* preamplifier's .noise stands in for the noise of the clocked comparator.
* The core is built from its four blocks as tdc_core does, so that the
* comparator's storage nodes can be reached. The stretch window is open and
* the comparator is released, as near the crossing.

.param vmid = {0.7*vdd-0.15}

* ---- supplies, reference and bias -------------------------------------------
vdda    vdda 0 {vdd}
vssa    vssa 0 0
iref    vdda iref 10u
xbias   vdda vssa iref vbn vcn vcd vbp vcp tdc_bias
xvbuf   vdda vssa vbn vcn vchg tdc_vbuf

* ---- window levels through kit drivers ---------------------------------------------
vdn     dns  0 0
vup     ups  0 0
vst     sts  0 {vdd}
vpre    pres 0 0
xbdn    dn_en  dns  vdda vssa sg13g2_buf_4
xbup    up_en  ups  vdda vssa sg13g2_buf_4
xbst    st_en  sts  vdda vssa sg13g2_buf_1
xbpre   pre_en pres vdda vssa sg13g2_buf_1

* ---- core, comparator after release with its latch in reset -------------------------
vaz     az_en 0 0
vclk    clk 0 {vdd}
xsrc    vdda vssa vbn vcn vbp vcp iup idn ist npd tdc_sources
xsw     vdda vssa vcn vcd vcp iup idn ist vchg cf cst up_en dn_en st_en pre_en
+ npd tdc_switches
xcap    cf cst vssa tdc_caps
xcmp    vdda vssa vbn vcn cst cf clk az_en cmp tdc_comp
.include analog/tdc_switches.spice
.include analog/tdc_sources.spice
.include analog/tdc_caps.spice
.include analog/tdc_comp.spice

* ---- holds for the operating point ------------------------------------------------
* cf, cst and the released storage nodes float. The inductors hold them at
* their DC levels and are open at every frequency of the analysis, and the
* cst hold returns the stretch current.
vhold   hold 0 {vmid}
lhf     hold cf  1e6
lhs     hold cst 1e6
lhp     xcmp.mid xcmp.pap 1e6
lhn     xcmp.mid xcmp.pan 1e6
.nodeset v(xcmp.q)={vdd} v(xcmp.qb)=0

* ---- test currents into cst and cf ---------------------------------------------------
iin     0 cst dc 0 ac 1
icf     0 cf  dc 0 ac 0

* ---- temperature for kT/C -----------------------------------------------------------
btemp   tdeg 0 v=temper

.control
set num_threads=1
option method=gear reltol=1e-4
op
let ist = i(lhs)
set istv = "$&ist"
let tkel = v(tdeg) + 273.15
set tkel = "$&tkel"

* ---- capacitance of cst and cf, preamplifier gain -------------------------------------
* At 10 MHz both nodes are capacitive and the preamplifier is in its flat
* band. The gain is taken against the difference of its inputs.
ac lin 1 10meg 10meg
let cst_f = -1/(2*pi*10e6*imag(v(cst)))
let gainv = abs(v(xcmp.pap) - v(xcmp.pan))/abs(v(cst) - v(cf))
set cstv = "$&cst_f"
set gainv = "$&gainv"
alter iin acmag=0
alter icf acmag=1
ac lin 1 10meg 10meg
let cf_f = -1/(2*pi*10e6*imag(v(cf)))
set cfv = "$&cf_f"
echo "cf $cfv F, cst $cstv F, stretch current $istv A"
alter icf acmag=0
alter iin acmag=1

* ---- output noise ---------------------------------------------------------------------
* From 500 kHz, because the offset is stored at most about 300 ns before the
* decision and slower noise is removed with it, to 10 GHz, far above the
* preamplifier's bandwidth. The output noise is referred back through the
* flat-band gain.
* The integrated noise is the current plot after the analysis.
noise v(xcmp.pap, xcmp.pan) iin dec 20 500k 10g
let vpre = onoise_total/$gainv


* ---- kT/C at release ---------------------------------------------------------------------
* Cf and Cst keep the kT/C of their precharge switches, and each 100 fF storage
* capacitor of the comparator keeps its own, referred to the input through
* the gain.
let kt = 1.380649e-23*$tkel
let vktc = sqrt(kt/$cfv + kt/$cstv + 2*kt/100e-15/($gainv*$gainv))
let vn = sqrt(vpre*vpre + vktc*vktc)

* ---- precision -----------------------------------------------------------------------------
* One LSB of the interval is 4 ns of the Cst ramp.
let slope = $istv/$cstv
let prec = vn/(slope*4e-9)
echo "preamp noise $&vpre V, kT/C $&vktc V, slope $&slope V/s"
echo "precision_lsb = $&prec"

* ---- noise on vbn, for the record ----------------------------------------------------
* The analysis above holds every device of the bias, so the noise of the vbn
* buffer reaches the estimate through the source currents and the comparator
* tails. Its level on vbn over the same band is printed alone.
noise v(vbn) iin dec 20 500k 10g
let vbnn = onoise_total*1e6
echo "vbn_noise_uv = $&vbnn"
.endc
.end
