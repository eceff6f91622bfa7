* main.sp   whole TDC from power-up through eight conversions
* ----------------------------------------------------------------------------
* main.sp   whole TDC from power-up through eight conversions
* ----------------------------------------------------------------------------
* Supplies and reference ramp from zero over 1 us, and reset is released when
* they reach their final values, before the bias settles. The logic holds
* ready low for 384 periods after reset, then calibrates, so the first
* conversion comes 2.2 us after the release. Conversion k starts at phase
* ph(k) after clock edge b(k) and lasts d(k). Its slot s(k) ends 20 ns after
* the code is read, which comes at least 16 ns after ready at the slowest
* corner (ff_hot). The clock starts 25 periods before the release: each clock
* edge costs the simulator about 60 steps, and the logic needs only a few
* edges in reset.

.param per  = 4n
.param tr   = 100p
.param tclk = {trst - 100n}
.param trst = 1u
.param s1   = 320n
.param s2   = 320n
.param s3   = 480n
.param s4   = 400n
.param s5   = 320n
.param s6   = 320n
.param s7   = 560n
.param s8   = 320n
.param b1   = {trst + 2.2u}
.param b2   = {b1 + s1}
.param b3   = {b2 + s2}
.param b4   = {b3 + s3}
.param b5   = {b4 + s4}
.param b6   = {b5 + s5}
.param b7   = {b6 + s6}
.param b8   = {b7 + s7}
.param tend = {b8 + s8}

* ---- intervals ----------------------------------------------------------------
* The clock rises on every multiple of the period, each b(k) among them. The
* logic closes each window on the falling edge after the rising edge that
* ends its fine time, half a period of padding. The intervals: one period
* plus one LSB (offset); 8.5 ns, whose stop falls inside the front window's
* padding, 0.75 ns after the rising edge that ends its fine time; 63.625 ns
* with a residual of 7.625 ns; 2.5 ns inside a period; 3.875 ns across an
* edge; 7.75 ns, whose stop comes 0.75 ns after the front window closes;
* 252.125 ns, whose stop comes 0.1 ns before a rising edge, so that its back
* fine time is 0.1 ns; and 3.9375 ns, half an LSB short of a period, which
* lies in the lower part of the bin that the calibration gives code 32.
.param ph1 = 1.0n     d1 = 4.125n
.param ph2 = 0.25n    d2 = 8.5n
.param ph3 = 0.125n   d3 = 63.625n
.param ph4 = 0.5n     d4 = 2.5n
.param ph5 = 2.0n     d5 = 3.875n
.param ph6 = 3.0n     d6 = 7.75n
.param ph7 = 3.775n   d7 = 252.125n
.param ph8 = 1.0n     d8 = 3.9375n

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
+ {b4+ph4} 0 {b4+ph4+tr} {vddd} {b4+ph4+1n} {vddd} {b4+ph4+1n+tr} 0
+ {b5+ph5} 0 {b5+ph5+tr} {vddd} {b5+ph5+2n} {vddd} {b5+ph5+2n+tr} 0
+ {b6+ph6} 0 {b6+ph6+tr} {vddd} {b6+ph6+2n} {vddd} {b6+ph6+2n+tr} 0
+ {b7+ph7} 0 {b7+ph7+tr} {vddd} {b7+ph7+2n} {vddd} {b7+ph7+2n+tr} 0
+ {b8+ph8} 0 {b8+ph8+tr} {vddd} {b8+ph8+1n} {vddd} {b8+ph8+1n+tr} 0)
rstart  starts start 50
vstop   stops 0 pwl(0 0
+ {b1+ph1+d1} 0 {b1+ph1+d1+tr} {vddd} {b1+ph1+d1+2n} {vddd} {b1+ph1+d1+2n+tr} 0
+ {b2+ph2+d2} 0 {b2+ph2+d2+tr} {vddd} {b2+ph2+d2+2n} {vddd} {b2+ph2+d2+2n+tr} 0
+ {b3+ph3+d3} 0 {b3+ph3+d3+tr} {vddd} {b3+ph3+d3+2n} {vddd} {b3+ph3+d3+2n+tr} 0
+ {b4+ph4+d4} 0 {b4+ph4+d4+tr} {vddd} {b4+ph4+d4+1n} {vddd} {b4+ph4+d4+1n+tr} 0
+ {b5+ph5+d5} 0 {b5+ph5+d5+tr} {vddd} {b5+ph5+d5+2n} {vddd} {b5+ph5+d5+2n+tr} 0
+ {b6+ph6+d6} 0 {b6+ph6+d6+tr} {vddd} {b6+ph6+d6+2n} {vddd} {b6+ph6+d6+2n+tr} 0
+ {b7+ph7+d7} 0 {b7+ph7+d7+tr} {vddd} {b7+ph7+d7+2n} {vddd} {b7+ph7+d7+2n+tr} 0
+ {b8+ph8+d8} 0 {b8+ph8+d8+tr} {vddd} {b8+ph8+d8+1n} {vddd} {b8+ph8+d8+1n+tr} 0)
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

* ---- times for the measurements ----------------------------------------------
.csparam b1 = {b1}
.csparam b2 = {b2}
.csparam b3 = {b3}
.csparam b4 = {b4}
.csparam b5 = {b5}
.csparam b6 = {b6}
.csparam b7 = {b7}
.csparam b8 = {b8}
.csparam tend = {tend}
.csparam vh = {0.5*vddd}
.csparam p1 = {b1+ph1+d1}
.csparam p2 = {b2+ph2+d2}
.csparam p3 = {b3+ph3+d3}
.csparam p4 = {b4+ph4+d4}
.csparam p5 = {b5+ph5+d5}
.csparam p6 = {b6+ph6+d6}
.csparam p7 = {b7+ph7+d7}
.csparam p8 = {b8+ph8+d8}

.control
set num_threads=1
save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11)
+ v(c12) v(valid) v(discard) v(ready) v(vddd) v(vdda) i(vdda)
tran 50p $&tend 0 500p

* ---- output code as a number --------------------------------------------------
let half = 0.5*v(vddd)
let code = (v(c0) gt half) + 2*(v(c1) gt half) + 4*(v(c2) gt half)
+ + 8*(v(c3) gt half) + 16*(v(c4) gt half) + 32*(v(c5) gt half)
+ + 64*(v(c6) gt half) + 128*(v(c7) gt half) + 256*(v(c8) gt half)
+ + 512*(v(c9) gt half) + 1024*(v(c10) gt half) + 2048*(v(c11) gt half)
+ + 4096*(v(c12) gt half)
let ok = v(valid) gt half
let dis = v(discard) gt half

* ---- results, read 20 ns before the next slot -----------------------------------
let t = b2 - 20n
meas tran code1 find code at=$&t
meas tran valid1 find ok at=$&t
let t = b3 - 20n
meas tran code2 find code at=$&t
meas tran valid2 find ok at=$&t
let t = b4 - 20n
meas tran code3 find code at=$&t
meas tran valid3 find ok at=$&t
let t = b5 - 20n
meas tran valid4 find ok at=$&t
meas tran discard4 find dis at=$&t
let t = b6 - 20n
meas tran valid5 find ok at=$&t
meas tran discard5 find dis at=$&t
let t = b7 - 20n
meas tran code6 find code at=$&t
meas tran valid6 find ok at=$&t
let t = b8 - 20n
meas tran code7 find code at=$&t
meas tran valid7 find ok at=$&t
let t = tend - 20n
meas tran code8 find code at=$&t
meas tran valid8 find ok at=$&t
meas tran discard8 find dis at=$&t

* ---- ready after each stop ----------------------------------------------------------
meas tran r1 when v(ready)=$&vh rise=1 from=$&p1
meas tran r2 when v(ready)=$&vh rise=1 from=$&p2
meas tran r3 when v(ready)=$&vh rise=1 from=$&p3
meas tran r4 when v(ready)=$&vh rise=1 from=$&p4
meas tran r5 when v(ready)=$&vh rise=1 from=$&p5
meas tran r6 when v(ready)=$&vh rise=1 from=$&p6
meas tran r7 when v(ready)=$&vh rise=1 from=$&p7
meas tran r8 when v(ready)=$&vh rise=1 from=$&p8

* ---- analog supply power over the conversions -----------------------------------------
let pa = -v(vdda)*i(vdda)
meas tran pavg avg pa from=$&b1 to=$&tend

* ---- figures --------------------------------------------------------------------------
* Codes are whole numbers. The offset is the excess at one period plus one LSB
* (ideal 33), and the error of each test interval is taken after removing it.
* A conversion that gave no valid code reports an error of 9999 LSB.
let offset = (code1 - 33)*valid1 + 9999*(1 - valid1)
let err2 = (code2 - 68 - offset)*valid2 + 9999*(1 - valid2)
let err3 = (code3 - 509 - offset)*valid3 + 9999*(1 - valid3)
let err6 = (code6 - 62 - offset)*valid6 + 9999*(1 - valid6)
let err7 = (code7 - 2017 - offset)*valid7 + 9999*(1 - valid7)
let dok4 = discard4*(1 - valid4)
let dok5 = discard5*(1 - valid5)
let dok8 = discard8*(1 - valid8)
let rd1 = (r1 - p1)*1e9
let rd2 = (r2 - p2)*1e9
let rd3 = (r3 - p3)*1e9
let rd4 = (r4 - p4)*1e9
let rd5 = (r5 - p5)*1e9
let rd6 = (r6 - p6)*1e9
let rd7 = (r7 - p7)*1e9
let rd8 = (r8 - p8)*1e9
let pmw = pavg*1e3
echo "offset_lsb = $&offset"
echo "error_lsb = $&err2"
echo "error_lsb = $&err3"
echo "error_lsb = $&err6"
echo "error_lsb = $&err7"
echo "discard_ok = $&dok4"
echo "discard_ok = $&dok5"
echo "discard_ok = $&dok8"
echo "ready_ns = $&rd1"
echo "ready_ns = $&rd2"
echo "ready_ns = $&rd3"
echo "ready_ns = $&rd4"
echo "ready_ns = $&rd5"
echo "ready_ns = $&rd6"
echo "ready_ns = $&rd7"
echo "ready_ns = $&rd8"
echo "power_mw = $&pmw"
echo "conversion 8: code $&code8, valid $&valid8, discard $&discard8"
.endc
.end
