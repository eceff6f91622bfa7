* comp.sp   comparator delay and offset against common mode
* ----------------------------------------------------------------------------
* comp.sp   comparator delay and offset against common mode
* ----------------------------------------------------------------------------
* The offset is stored with both inputs at Vchg, as in the core. cf is then
* taken to the common mode at the front-window slope and left floating on Cf,
* while cst moves to 100 mV above it and runs down across it. Each common mode
* gets two conversions, one at the Cst slope of 1.17 mV/ns and one that slows
* to a twentieth of it 4 mV before the crossing.
*
* The delay is the preamplifier's decision less the crossing of cst and cf on
* the fast ramp, so it holds the offset over the slope as well. The offset is
* cst - cf at the decision on the slow ramp, less the slow slope times that
* delay. The preamplifier's lag is not quite the same on both ramps, which
* leaves the offset within about 0.1 mV.

.param per   = 4n
.param tr    = 50p
.param vchg  = {0.7*vdd}
.param slope = 1.17e6
.param slow  = {slope/20}
.param front = 37.5e6

* ---- one conversion ------------------------------------------------------------
* The ramp starts 100 mV above cf rather than at Vchg, to keep the run short.
* That is 85 ns, a dozen preamplifier lags or more, before the crossing.
.param pre  = 112n
.param back = 40n
.param lead = 100m
.param tail = 30m
.param near = 4m
.param past = 6m
.param fast  = {(lead + tail)/slope}
.param lean  = {(lead - near)/slope}
.param creep = {(near + past)/slow}

* ---- common modes -----------------------------------------------------------------
.param cm1   = 0.456
.param cm2   = 0.600
.param cm3   = 0.756
.param drop1 = {(vchg - cm1)/front + 0.5n}
.param drop2 = {(vchg - cm2)/front + 0.5n}
.param drop3 = {(vchg - cm3)/front + 0.5n}

* ---- slot starts -------------------------------------------------------------------
* A first conversion at 0.6 V is not measured. The preamplifier keeps some
* of each conversion through the next precharge, so every measured one must
* follow another, and every one ends 30 mV past its crossing.
.param slowslot = {pre + back + lean + creep + (tail - past)/slope + 10n}
.param fastslot = {pre + back + fast + 10n}
.param t0   = 0
.param t1   = {t0 + fastslot}
.param t2   = {t1 + fastslot}
.param t3   = {t2 + slowslot}
.param t4   = {t3 + fastslot}
.param t5   = {t4 + slowslot}
.param t6   = {t5 + fastslot}
.param tend = {t6 + slowslot}

* ---- supplies, reference and bias -------------------------------------------------
vdda    vdda 0 {vdd}
vssa    vssa 0 0
iref    vdda iref 10u
xbias   vdda vssa iref vbn vcn vcd vbp vcp tdc_bias

* ---- clock, 250 MHz through the core's clock buffer --------------------------------
* The clock runs from 40 ns before each crossing to the end of its slot and is
* held high elsewhere, which keeps the latch in reset. Clock edges take most of
* the simulation time, and the latch does not act on the preamplifier then.
.param near40 = {lead/slope - 40n}
.param lean40 = {lean - 40n}
vclkr   clkr 0 pulse(0 {vdd} {per/2} {tr} {tr} {per/2-tr} {per})
vclken  clken 0 pwl(0 0
+ {t0+pre+back+near40} 0 {t0+pre+back+near40+tr} 1 {t1} 1 {t1+tr} 0
+ {t1+pre+back+near40} 0 {t1+pre+back+near40+tr} 1 {t2} 1 {t2+tr} 0
+ {t2+pre+back+lean40} 0 {t2+pre+back+lean40+tr} 1 {t3} 1 {t3+tr} 0
+ {t3+pre+back+near40} 0 {t3+pre+back+near40+tr} 1 {t4} 1 {t4+tr} 0
+ {t4+pre+back+lean40} 0 {t4+pre+back+lean40+tr} 1 {t5} 1 {t5+tr} 0
+ {t5+pre+back+near40} 0 {t5+pre+back+near40+tr} 1 {t6} 1 {t6+tr} 0
+ {t6+pre+back+lean40} 0 {t6+pre+back+lean40+tr} 1)
bclk    clks 0 v = {vdd} + (v(clkr) - {vdd})*v(clken)
rclk    clks clkp 50
xbclk   clk clkp vdda vssa sg13g2_buf_4
xwclk   clk vssa cparasitic c=30f

* ---- offset storage, high during each precharge --------------------------------------
vaz     azs 0 pwl(0 {vdd}
+ {t0+pre} {vdd} {t0+pre+tr} 0 {t1} 0 {t1+tr} {vdd}
+ {t1+pre} {vdd} {t1+pre+tr} 0 {t2} 0 {t2+tr} {vdd}
+ {t2+pre} {vdd} {t2+pre+tr} 0 {t3} 0 {t3+tr} {vdd}
+ {t3+pre} {vdd} {t3+pre+tr} 0 {t4} 0 {t4+tr} {vdd}
+ {t4+pre} {vdd} {t4+pre+tr} 0 {t5} 0 {t5+tr} {vdd}
+ {t5+pre} {vdd} {t5+pre+tr} 0 {t6} 0 {t6+tr} {vdd}
+ {t6+pre} {vdd} {t6+pre+tr} 0)
xbaz    az_en azs vdda vssa sg13g2_buf_1

* ---- cf: Vchg, then the common mode, left on Cf by a switch that opens ------------
vcf     cfs 0 pwl(0 {vchg}
+ {t0+pre+1n} {vchg} {t0+pre+1n+drop2} {cm2} {t1} {cm2} {t1+2n} {vchg}
+ {t1+pre+1n} {vchg} {t1+pre+1n+drop1} {cm1} {t2} {cm1} {t2+2n} {vchg}
+ {t2+pre+1n} {vchg} {t2+pre+1n+drop1} {cm1} {t3} {cm1} {t3+2n} {vchg}
+ {t3+pre+1n} {vchg} {t3+pre+1n+drop2} {cm2} {t4} {cm2} {t4+2n} {vchg}
+ {t4+pre+1n} {vchg} {t4+pre+1n+drop2} {cm2} {t5} {cm2} {t5+2n} {vchg}
+ {t5+pre+1n} {vchg} {t5+pre+1n+drop3} {cm3} {t6} {cm3} {t6+2n} {vchg}
+ {t6+pre+1n} {vchg} {t6+pre+1n+drop3} {cm3})
rcf     cfs cfd 1k

* The gates fall over 10 ns, so most of the channel charge drains to the
* source side. cf still lands a few millivolts off the common mode.
.param open = 14n
.param slew = 10n
vholdn  holdns 0 pwl(0 {vdd}
+ {t0+pre+drop2+open} {vdd} {t0+pre+drop2+open+slew} 0 {t1} 0 {t1+tr} {vdd}
+ {t1+pre+drop1+open} {vdd} {t1+pre+drop1+open+slew} 0 {t2} 0 {t2+tr} {vdd}
+ {t2+pre+drop1+open} {vdd} {t2+pre+drop1+open+slew} 0 {t3} 0 {t3+tr} {vdd}
+ {t3+pre+drop2+open} {vdd} {t3+pre+drop2+open+slew} 0 {t4} 0 {t4+tr} {vdd}
+ {t4+pre+drop2+open} {vdd} {t4+pre+drop2+open+slew} 0 {t5} 0 {t5+tr} {vdd}
+ {t5+pre+drop3+open} {vdd} {t5+pre+drop3+open+slew} 0 {t6} 0 {t6+tr} {vdd}
+ {t6+pre+drop3+open} {vdd} {t6+pre+drop3+open+slew} 0)
vholdp  holdps 0 pwl(0 0
+ {t0+pre+drop2+open} 0 {t0+pre+drop2+open+slew} {vdd} {t1} {vdd} {t1+tr} 0
+ {t1+pre+drop1+open} 0 {t1+pre+drop1+open+slew} {vdd} {t2} {vdd} {t2+tr} 0
+ {t2+pre+drop1+open} 0 {t2+pre+drop1+open+slew} {vdd} {t3} {vdd} {t3+tr} 0
+ {t3+pre+drop2+open} 0 {t3+pre+drop2+open+slew} {vdd} {t4} {vdd} {t4+tr} 0
+ {t4+pre+drop2+open} 0 {t4+pre+drop2+open+slew} {vdd} {t5} {vdd} {t5+tr} 0
+ {t5+pre+drop3+open} 0 {t5+pre+drop3+open+slew} {vdd} {t6} {vdd} {t6+tr} 0
+ {t6+pre+drop3+open} 0 {t6+pre+drop3+open+slew} {vdd})
rholdn  holdns holdn 1k
rholdp  holdps holdp 1k
* transmission gate, wide enough to settle cf within the hold at ss_cold
xmhn    cf holdn cfd vssa sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmhp    cf holdp cfd vdda sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ---- cst: cf plus the ramp ---------------------------------------------------------
* The ramp is taken from cf as it lands, so the slow part stays centred on the
* crossing. The source sees cf and does not load it.
vramp   ramp 0 pwl(0 0
+ {t0+pre+1n} 0 {t0+pre+1n+drop2} {lead} {t0+pre+back} {lead}
+ {t0+pre+back+fast} {-tail} {t1} {-tail} {t1+2n} 0
+ {t1+pre+1n} 0 {t1+pre+1n+drop1} {lead} {t1+pre+back} {lead}
+ {t1+pre+back+fast} {-tail} {t2} {-tail} {t2+2n} 0
+ {t2+pre+1n} 0 {t2+pre+1n+drop1} {lead} {t2+pre+back} {lead}
+ {t2+pre+back+lean} {near} {t2+pre+back+lean+creep} {-past}
+ {t2+slowslot-10n} {-tail} {t3} {-tail} {t3+2n} 0
+ {t3+pre+1n} 0 {t3+pre+1n+drop2} {lead} {t3+pre+back} {lead}
+ {t3+pre+back+fast} {-tail} {t4} {-tail} {t4+2n} 0
+ {t4+pre+1n} 0 {t4+pre+1n+drop2} {lead} {t4+pre+back} {lead}
+ {t4+pre+back+lean} {near} {t4+pre+back+lean+creep} {-past}
+ {t4+slowslot-10n} {-tail} {t5} {-tail} {t5+2n} 0
+ {t5+pre+1n} 0 {t5+pre+1n+drop3} {lead} {t5+pre+back} {lead}
+ {t5+pre+back+fast} {-tail} {t6} {-tail} {t6+2n} 0
+ {t6+pre+1n} 0 {t6+pre+1n+drop3} {lead} {t6+pre+back} {lead}
+ {t6+pre+back+lean} {near} {t6+pre+back+lean+creep} {-past}
+ {t6+slowslot-10n} {-tail})
bcst    csts 0 v = v(cf) + v(ramp)
rcst    csts cst 1k

* ---- comparator on the core's capacitors ----------------------------------------------
xcaps   cf cst vssa tdc_caps
xcmp    vdda vssa vbn vcn cst cf clk az_en out tdc_comp
.include analog/tdc_caps.spice
.include analog/tdc_comp.spice
cout    out 0 5f

* ---- times for the measurements --------------------------------------------------------
.csparam tend = {tend}
.csparam cslope = {slope}
.csparam r1 = {t1+pre+back}
.csparam r2 = {t2+pre+back}
.csparam r3 = {t3+pre+back}
.csparam r4 = {t4+pre+back}
.csparam r5 = {t5+pre+back}
.csparam r6 = {t6+pre+back}
.csparam e1 = {t2}
.csparam e2 = {t3}
.csparam e3 = {t4}
.csparam e4 = {t5}
.csparam e5 = {t6}
.csparam e6 = {tend}
.csparam g2 = {t2+pre+back+lean+20n}
.csparam g4 = {t4+pre+back+lean+20n}
.csparam g6 = {t6+pre+back+lean+20n}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(cst) v(cf) v(xcmp.pap) v(xcmp.pan)
tran 20p $&tend 0 1n
let vx   = v(cst) - v(cf)
let vdec = v(xcmp.pap) - v(xcmp.pan)

* ---- crossing and decision of each conversion -------------------------------------
* Each search ends with its own slot, so a missing decision fails the run.
meas tran x1 when vx=0 fall=1 from=$&r1 to=$&e1
meas tran d1 when vdec=0 fall=1 from=$&r1 to=$&e1
meas tran x2 when vx=0 fall=1 from=$&r2 to=$&e2
meas tran d2 when vdec=0 fall=1 from=$&r2 to=$&e2
meas tran x3 when vx=0 fall=1 from=$&r3 to=$&e3
meas tran d3 when vdec=0 fall=1 from=$&r3 to=$&e3
meas tran x4 when vx=0 fall=1 from=$&r4 to=$&e4
meas tran d4 when vdec=0 fall=1 from=$&r4 to=$&e4
meas tran x5 when vx=0 fall=1 from=$&r5 to=$&e5
meas tran d5 when vdec=0 fall=1 from=$&r5 to=$&e5
meas tran x6 when vx=0 fall=1 from=$&r6 to=$&e6
meas tran d6 when vdec=0 fall=1 from=$&r6 to=$&e6

* ---- slow ramps: decision level and slope ---------------------------------------------
* An offset beyond the 4 mV of the slow approach would be decided on the fast
* part, so such a decision fails the run.
if (d2 lt g2) | (d4 lt g4) | (d6 lt g6)
  echo "a slow-ramp decision came before the slow part"
  quit 1
end
let t = d2
meas tran dv2 find vx at=$&t
let t = d4
meas tran dv4 find vx at=$&t
let t = d6
meas tran dv6 find vx at=$&t
let t = x2 - 10n
meas tran a2 find vx at=$&t
let t = x4 - 10n
meas tran a4 find vx at=$&t
let t = x6 - 10n
meas tran a6 find vx at=$&t

* ---- figures ----------------------------------------------------------------------------
let delay456 = d1 - x1
let delay600 = d3 - x3
let delay756 = d5 - x5
let vos456 = dv2 + a2/10n*delay456
let vos600 = dv4 + a4/10n*delay600
let vos756 = dv6 + a6/10n*delay756
compose delays values delay456 delay600 delay756
compose offsets values vos456 vos600 vos756
let dspan = (vecmax(delays) - vecmin(delays))*1e9
let ospan = (vecmax(offsets) - vecmin(offsets))*1e3
let delay456 = delay456*1e9
let delay600 = delay600*1e9
let delay756 = delay756*1e9
let vos456 = vos456*1e3
let vos600 = vos600*1e3
let vos756 = vos756*1e3
let slope_mv_ns = cslope*1e-6
echo "slope_mv_ns = $&slope_mv_ns"
echo "delay_ns_456 = $&delay456"
echo "delay_ns_600 = $&delay600"
echo "delay_ns_756 = $&delay756"
echo "offset_mv_456 = $&vos456"
echo "offset_mv_600 = $&vos600"
echo "offset_mv_756 = $&vos756"
echo "delay_span_ns = $&dspan"
echo "offset_span_mv = $&ospan"
.endc
.end
