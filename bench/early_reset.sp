* early_reset.sp   whole TDC with reset released before the bias settles
* ----------------------------------------------------------------------------
* early_reset.sp   whole TDC with reset released before the bias settles
* ----------------------------------------------------------------------------
* Supplies and reference ramp from zero over 1 us, as in the main bench, but
* reset is released 2 us after the start of the ramp, while the sources are
* still settling, so the calibration conversion runs at once. Starts then
* come every 500 ns from 600 ns after the release, alternating 8.5 and
* 63.625 ns. A start that finds the converter busy is ignored.
*
* The clock starts 100 ns before the release, enough for the synchronous
* reset, because every clocked microsecond of the whole circuit costs minutes.

.param per  = 4n
.param tr   = 100p
.param trst = 2u
.param tclk = {trst - 100n}
.param slot = 500n
.param b1   = {trst + 600n}
.param b2   = {b1 + slot}
.param b3   = {b1 + 2*slot}
.param b4   = {b1 + 3*slot}
.param tend = {b1 + 4*slot}

* ---- intervals ----------------------------------------------------------------
* residuals of 4.5 and 7.625 ns, ideal codes 68 and 509
.param ph1 = 0.25n    d1 = 8.5n
.param ph2 = 0.125n   d2 = 63.625n
.param ph3 = 0.25n    d3 = 8.5n
.param ph4 = 0.125n   d4 = 63.625n

* ---- supplies and reference ----------------------------------------------------
vdda    vdda 0 pwl(0 0 1u {vdd})
vddd    vddd 0 pwl(0 0 1u {vddd})
vssa    vssa 0 0
iref    vdda iref pwl(0 0 1u 10u)

* ---- pins through 50 Ohm -------------------------------------------------------
vclk    clks 0 pulse(0 {vddd} {tclk} {tr} {tr} {per/2-tr} {per})
rclk    clks clk 50
vrst    rsts 0 pwl(0 0 {trst} 0 {trst+tr} {vddd})
rrst    rsts rst_n 50
vcal    cals 0 0
rcal    cals cal 50
vstart  starts 0 pwl(0 0
+ {b1+ph1} 0 {b1+ph1+tr} {vddd} {b1+ph1+2n} {vddd} {b1+ph1+2n+tr} 0
+ {b2+ph2} 0 {b2+ph2+tr} {vddd} {b2+ph2+2n} {vddd} {b2+ph2+2n+tr} 0
+ {b3+ph3} 0 {b3+ph3+tr} {vddd} {b3+ph3+2n} {vddd} {b3+ph3+2n+tr} 0
+ {b4+ph4} 0 {b4+ph4+tr} {vddd} {b4+ph4+2n} {vddd} {b4+ph4+2n+tr} 0)
rstart  starts start 50
vstop   stops 0 pwl(0 0
+ {b1+ph1+d1} 0 {b1+ph1+d1+tr} {vddd} {b1+ph1+d1+2n} {vddd} {b1+ph1+d1+2n+tr} 0
+ {b2+ph2+d2} 0 {b2+ph2+d2+tr} {vddd} {b2+ph2+d2+2n} {vddd} {b2+ph2+d2+2n+tr} 0
+ {b3+ph3+d3} 0 {b3+ph3+d3+tr} {vddd} {b3+ph3+d3+2n} {vddd} {b3+ph3+d3+2n+tr} 0
+ {b4+ph4+d4} 0 {b4+ph4+d4+tr} {vddd} {b4+ph4+d4+2n} {vddd} {b4+ph4+d4+2n+tr} 0)
rstop   stops stop 50

* ---- TDC ------------------------------------------------------------------------
xtdc    vdda vssa vddd iref clk start stop rst_n cal
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 valid discard overrange ready
+ k0 k1 k2 k3 k4 k5 k6 k7 tdc
.include analog/tdc.spice

* ---- output loads ---------------------------------------------------------------
cl0  c0  0 5f
cl1  c1  0 5f
cl2  c2  0 5f
cl3  c3  0 5f
cl4  c4  0 5f
cl5  c5  0 5f
cl6  c6  0 5f
cl7  c7  0 5f
cl8  c8  0 5f
cl9  c9  0 5f
cl10 c10 0 5f
cl11 c11 0 5f
cl12 c12 0 5f
clv  valid 0 5f
cld  discard 0 5f
clr  ready 0 5f
clk0 k0  0 5f
clk1 k1  0 5f
clk2 k2  0 5f
clk3 k3  0 5f
clk4 k4  0 5f
clk5 k5  0 5f
clk6 k6  0 5f
clk7 k7  0 5f

* ---- times for the measurements ----------------------------------------------
.csparam trst = {trst}
.csparam b1 = {b1}
.csparam b2 = {b2}
.csparam b3 = {b3}
.csparam b4 = {b4}
.csparam slot = {slot}
.csparam tend = {tend}
.csparam vh = {0.5*vddd}

.control
set num_threads=1
save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11)
+ v(c12) v(valid) v(ready) v(vddd) v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6)
+ v(k7)
tran 50p $&tend 0 500p

* ---- output code and offset as numbers ----------------------------------------
let half = 0.5*v(vddd)
let code = (v(c0) gt half) + 2*(v(c1) gt half) + 4*(v(c2) gt half)
+ + 8*(v(c3) gt half) + 16*(v(c4) gt half) + 32*(v(c5) gt half)
+ + 64*(v(c6) gt half) + 128*(v(c7) gt half) + 256*(v(c8) gt half)
+ + 512*(v(c9) gt half) + 1024*(v(c10) gt half) + 2048*(v(c11) gt half)
+ + 4096*(v(c12) gt half)
let koff = (v(k0) gt half) + 2*(v(k1) gt half) + 4*(v(k2) gt half)
+ + 8*(v(k3) gt half) + 16*(v(k4) gt half) + 32*(v(k5) gt half)
+ + 64*(v(k6) gt half) - 128*(v(k7) gt half)
let ok = v(valid) gt half

* ---- first ready after the release ---------------------------------------------
meas tran r0 when v(ready)=$&vh rise=1 from=$&trst

* ---- results, read 20 ns before the next slot -----------------------------------
let t = b1 + slot - 20n
meas tran code1 find code at=$&t
meas tran valid1 find ok at=$&t
let t = b2 + slot - 20n
meas tran code2 find code at=$&t
meas tran valid2 find ok at=$&t
let t = b3 + slot - 20n
meas tran code3 find code at=$&t
meas tran valid3 find ok at=$&t
let t = b4 + slot - 20n
meas tran code4 find code at=$&t
meas tran valid4 find ok at=$&t
meas tran kend find koff at=$&t

* ---- figures --------------------------------------------------------------------
* The error is the code less the ideal, with the offset K of the calibration
* after reset already taken out by the logic. A conversion that gave no valid
* code reports 9999 LSB.
let err1 = (code1 - 68)*valid1 + 9999*(1 - valid1)
let err2 = (code2 - 509)*valid2 + 9999*(1 - valid2)
let err3 = (code3 - 68)*valid3 + 9999*(1 - valid3)
let err4 = (code4 - 509)*valid4 + 9999*(1 - valid4)
let first = 9999
if valid4 > 0.5
  let first = err4
end
if valid3 > 0.5
  let first = err3
end
if valid2 > 0.5
  let first = err2
end
if valid1 > 0.5
  let first = err1
end
let rd = (r0 - trst)*1e9
echo "ready_ns = $&rd"
echo "first_valid_error_lsb = $&first"
echo "error_lsb = $&err1"
echo "error_lsb = $&err2"
echo "error_lsb = $&err3"
echo "error_lsb = $&err4"
echo "offset_k_lsb = $&kend"
.endc
.end
