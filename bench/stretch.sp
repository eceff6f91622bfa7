* stretch.sp   stretch factor from the preamplifier's decision times
* ----------------------------------------------------------------------------
* stretch.sp   stretch factor from the preamplifier's decision times
* ----------------------------------------------------------------------------
* Five conversions, 440 ns apart. Conversion k opens the front window Tff
* before clock edge e(k), and closes the back window Tfb at e(k) + 8 ns,
* where the ramp starts. Residuals are 0.5, 4 and 7.5 ns, then 3.5 ns twice,
* once with Tff near 4 ns and once near 8 ns.

.param per = 4n
.param slot = 440n
.param tr = 50p

* ---- windows: Tff and Tfb of each conversion ---------------------------------
.param tff1 = 4.5n   tfb1 = 4.0n
.param tff2 = 6.0n   tfb2 = 2.0n
.param tff3 = 8.0n   tfb3 = 0.5n
.param tff4 = 4.25n  tfb4 = 0.75n
.param tff5 = 7.5n   tfb5 = 4.0n

* front window ends on edge e(k) = 40 ns + (k - 1) slot, the ramp starts 8 ns later
.param e1 = 40n
.param e2 = {e1 + slot}
.param e3 = {e1 + 2*slot}
.param e4 = {e1 + 3*slot}
.param e5 = {e1 + 4*slot}
.param ramp = 290n

* ---- supplies and reference ----------------------------------------------------
vdda    vdda 0 {vdd}
vssa    vssa 0 0
iref    vdda iref 10u

* ---- clock, 250 MHz with real edges ----------------------------------------------
vclk    clks 0 pulse(0 {vdd} {per/2} {tr} {tr} {per/2-tr} {per})
rclk    clks clkp 50
xbclk   clk clkp vdda vssa sg13g2_buf_4

* ---- window sources through kit drivers ------------------------------------------
.param v1 = {vdd}
vdn     dns 0 pwl(0 0
+ {e1-tff1} 0 {e1-tff1+tr} {v1} {e1} {v1} {e1+tr} 0
+ {e2-tff2} 0 {e2-tff2+tr} {v1} {e2} {v1} {e2+tr} 0
+ {e3-tff3} 0 {e3-tff3+tr} {v1} {e3} {v1} {e3+tr} 0
+ {e4-tff4} 0 {e4-tff4+tr} {v1} {e4} {v1} {e4+tr} 0
+ {e5-tff5} 0 {e5-tff5+tr} {v1} {e5} {v1} {e5+tr} 0)
vup     ups 0 pwl(0 0
+ {e1+2*per-tfb1} 0 {e1+2*per-tfb1+tr} {v1} {e1+2*per} {v1} {e1+2*per+tr} 0
+ {e2+2*per-tfb2} 0 {e2+2*per-tfb2+tr} {v1} {e2+2*per} {v1} {e2+2*per+tr} 0
+ {e3+2*per-tfb3} 0 {e3+2*per-tfb3+tr} {v1} {e3+2*per} {v1} {e3+2*per+tr} 0
+ {e4+2*per-tfb4} 0 {e4+2*per-tfb4+tr} {v1} {e4+2*per} {v1} {e4+2*per+tr} 0
+ {e5+2*per-tfb5} 0 {e5+2*per-tfb5+tr} {v1} {e5+2*per} {v1} {e5+2*per+tr} 0)
vst     sts 0 pwl(0 0
+ {e1+2*per} 0 {e1+2*per+tr} {v1} {e1+2*per+ramp} {v1} {e1+2*per+ramp+tr} 0
+ {e2+2*per} 0 {e2+2*per+tr} {v1} {e2+2*per+ramp} {v1} {e2+2*per+ramp+tr} 0
+ {e3+2*per} 0 {e3+2*per+tr} {v1} {e3+2*per+ramp} {v1} {e3+2*per+ramp+tr} 0
+ {e4+2*per} 0 {e4+2*per+tr} {v1} {e4+2*per+ramp} {v1} {e4+2*per+ramp+tr} 0
+ {e5+2*per} 0 {e5+2*per+tr} {v1} {e5+2*per+ramp} {v1} {e5+2*per+ramp+tr} 0)
* precharge and offset storage open at the start edge and close after the ramp
vpre    pres 0 pwl(0 {v1}
+ {e1-tff1} {v1} {e1-tff1+tr} 0 {e1+2*per+ramp+per} 0 {e1+2*per+ramp+per+tr} {v1}
+ {e2-tff2} {v1} {e2-tff2+tr} 0 {e2+2*per+ramp+per} 0 {e2+2*per+ramp+per+tr} {v1}
+ {e3-tff3} {v1} {e3-tff3+tr} 0 {e3+2*per+ramp+per} 0 {e3+2*per+ramp+per+tr} {v1}
+ {e4-tff4} {v1} {e4-tff4+tr} 0 {e4+2*per+ramp+per} 0 {e4+2*per+ramp+per+tr} {v1}
+ {e5-tff5} {v1} {e5-tff5+tr} 0 {e5+2*per+ramp+per} 0 {e5+2*per+ramp+per+tr} {v1})
xbdn    dn_en dns  vdda vssa sg13g2_buf_1
xbup    up_en ups  vdda vssa sg13g2_buf_1
xbst    st_en sts  vdda vssa sg13g2_buf_1
xbpre   pre_en pres vdda vssa sg13g2_buf_1
xbaz    az_en pres vdda vssa sg13g2_buf_1

* ---- blocks ------------------------------------------------------------------------
xbias   vdda vssa iref vbn vcn vbp vcp tdc_bias
xvbuf   vdda vssa vbn vcn vchg tdc_vbuf
xcore   vdda vssa vbn vcn vbp vcp vchg up_en dn_en st_en pre_en az_en clk cmp
+ tdc_core
.include analog/tdc_core.spice

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xcore.xcmp.pap) v(xcore.xcmp.pan) v(xcore.cf) v(xcore.cst)
tran 20p 2.25u 0 1n
let vdec = v(xcore.xcmp.pap) - v(xcore.xcmp.pan)

* ---- decision times after each ramp start ----------------------------------------
let t0 = 40n + 8n
let t1 = t0 + 290n
meas tran d1 when vdec=0 fall=1 from=$&t0 to=$&t1
let t0 = 480n + 8n
let t1 = t0 + 290n
meas tran d2 when vdec=0 fall=1 from=$&t0 to=$&t1
let t0 = 920n + 8n
let t1 = t0 + 290n
meas tran d3 when vdec=0 fall=1 from=$&t0 to=$&t1
let t0 = 1360n + 8n
let t1 = t0 + 290n
meas tran d4 when vdec=0 fall=1 from=$&t0 to=$&t1
let t0 = 1800n + 8n
let t1 = t0 + 290n
meas tran d5 when vdec=0 fall=1 from=$&t0 to=$&t1

let s1 = d1 - 48n
let s2 = d2 - 488n
let s3 = d3 - 928n
let s4 = d4 - 1368n
let s5 = d5 - 1808n
let sflo = (s2 - s1)/3.5n
let sfhi = (s3 - s2)/3.5n
let shift = (s5 - s4)/4n
echo "sf = $&sflo"
echo "sf = $&sfhi"
echo "tff_shift_lsb = $&shift"
.endc
.end
