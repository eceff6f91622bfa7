* noise.sp   comparator noise referred through the Cst slope
* ----------------------------------------------------------------------------
* noise.sp   comparator noise referred through the Cst slope
* ----------------------------------------------------------------------------
* The figure is an estimate: ngspice has no periodic noise analysis, so the
* preamplifier's .noise stands in for the noise of the clocked comparator.

.param vmid = {0.7*vdd-0.15}

* ---- supplies, reference and bias -------------------------------------------
vdda    vdda 0 {vdd}
vssa    vssa 0 0
iref    vdda iref 10u
xbias   vdda vssa iref vbn vcn vbp vcp tdc_bias

* ---- stretch source, for the ramp slope ----------------------------------------
xsrc    vdda vssa vbn vcn vbp vcp iup idn ist tdc_sources
vup     iup 0 {vmid}
vdn     idn 0 {vmid}
vst     ist 0 {vmid}

* ---- inputs floating on Cf and Cst ------------------------------------------------
* The inductors hold the operating point and leave both inputs on their
* capacitors at every frequency of the analysis. vin is the input source.
xcaps   cf cst vssa tdc_caps
vhold   hold 0 {vmid}
lhf     hold cf 1e4
lhs     hold cst 1e4
vin     cst inp dc 0 ac 1

* ---- temperature for kT/C ----------------------------------------------------------
btemp   tdeg 0 v=temper

* ---- comparator after release, latch in reset ---------------------------------------
vaz     az_en 0 0
vclk    clk 0 {vdd}
xcmp    vdda vssa vbn vcn inp cf clk az_en out tdc_comp

.control
set num_threads=1
option method=gear reltol=1e-4
op
let ist = -i(vst)
set istv = "$&ist"
let tkel = v(tdeg) + 273.15
set tkel = "$&tkel"

* ---- preamplifier gain in its flat band ----------------------------------------------
ac lin 1 10meg 10meg
let gainv = real(abs(v(xcmp.pap) - v(xcmp.pan)))
set gainv = "$&gainv"

* ---- output noise --------------------------------------------------------------------
* From 500 kHz, because the offset is stored at most about 300 ns before the
* decision and slower noise is removed with it, to 10 GHz, far above the
* preamplifier's bandwidth. The output noise is referred back through the
* flat-band gain.
noise v(xcmp.pap, xcmp.pan) vin dec 20 500k 10g
setplot noise2
let vpre = onoise_total/$gainv

* ---- kT/C at release ---------------------------------------------------------------------
* Cf and Cst keep the kT/C of their precharge switches, and each storage
* capacitor keeps its own, referred to the input through the gain.
let kt = 1.380649e-23*$tkel
let vktc = sqrt(kt/200e-15 + kt/800e-15 + 2*kt/100e-15/($gainv*$gainv))
let vn = sqrt(vpre*vpre + vktc*vktc)

* ---- precision -----------------------------------------------------------------------------
* One LSB of the interval is 4 ns of the Cst ramp.
let slope = $istv/800e-15
let prec = vn/(slope*4e-9)
echo "preamp noise $&vpre V, kT/C $&vktc V, slope $&slope V/s"
echo "precision_lsb = $&prec"
.endc
.end
