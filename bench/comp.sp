* comp.sp   comparator delay, offset and input load over the Cf range
* ----------------------------------------------------------------------------
* comp.sp   comparator delay, offset and input load over the Cf range
* ----------------------------------------------------------------------------
* Comparators x1 to x3 hold inn at the bottom, middle and top of the Cf range
* (0.7 vdd less 0.3, 0.15 and 0 V). After offset storage inp falls on each
* three times: from Vchg at 1.1 mV/ns, then twice from 40 mV above inn, at
* 1.1 and at 0.55 mV/ns. The last two ramps give delay and offset apart.
* x3 cannot start above inn from Vchg, so it runs the last two ramps only.
* x1 then goes back to Vchg and falls once more, 1.28 us after release, to
* show how well the stored offset holds. x4 takes both inputs down together
* to weigh its input charge.

.param vchg    = {0.7*vdd}
.param slope   = 1.1e6
.param lead    = 0.04
.param over    = 0.03
.param trel    = 200.5n
.param tstart  = 204n
.param thold   = 1000n

* ---- supplies, reference and bias ---------------------------------------------
vdda    vdda  0 {vdd}
vddc    vddc  0 {vdd}
vddd    vddd  0 {vddd}
vssa    vssa  0 0
iref    vdda  iref 10u
xbias   vdda vssa iref vbn vcn vbp vcp tdc_bias

* ---- clock and offset-storage enable ---------------------------------------------
* falling clock edges at 2 ns + k 4 ns; az_en falls at trel, while clk is high
vclks   clks  0 pwl(0 {vddd} 0.025n {vddd} 1.975n {vddd} 2.025n 0 3.975n 0 4.025n {vddd}) r=0.025n
rclk    clks  clkd 50
xclk    clk   clkd vddd vssa sg13g2_buf_2
vazs    azs   0 pwl(0 {vddd} {trel-25p} {vddd} {trel+25p} 0)
raz     azs   azd 50
xaz     az_en azd vddd vssa sg13g2_buf_2

* ---- input sequences ---------------------------------------------------------
* inn is Cf behind 10 kOhm, inp is Cst behind 1 kOhm; every crossing is
* timed at the comparator pins
.param cm1 = {vchg-0.3}
.param cm2 = {vchg-0.15}
.param cm3 = {vchg}

.param t1a = {tstart+(vchg-cm1+over)/slope}
.param t1b = {t1a+5n}
.param t1c = {t1b+(lead+over)/slope}
.param t1d = {t1c+5n}
.param t1e = {t1d+2*(lead+over)/slope}
.param t2a = {tstart+(vchg-cm2+over)/slope}
.param t2b = {t2a+5n}
.param t2c = {t2b+(lead+over)/slope}
.param t2d = {t2c+5n}
.param t2e = {t2d+2*(lead+over)/slope}
.param t3a = {tstart+(vchg-cm3+over)/slope}
.param t3b = {t3a+5n}
.param t3c = {t3b+(lead+over)/slope}
.param t3d = {t3c+5n}
.param t3e = {t3d+2*(lead+over)/slope}
.param t1f = {t1e+10n}
.param t1g = {tstart+thold}
.param t1h = {t1g+(vchg-cm1+over)/slope}

vn1     inns1 0 pwl(0 {vchg} {tstart} {vchg} {tstart+5n} {cm1})
rn1     inns1 inn1 10k
cf1     inn1  0 200f
vp1     inps1 0 pwl(0 {vchg} {tstart} {vchg} {t1a} {cm1-over} {t1b} {cm1+lead}
+                   {t1c} {cm1-over} {t1d} {cm1+lead} {t1e} {cm1-over}
+                   {t1f} {vchg} {t1g} {vchg} {t1h} {cm1-over})
rp1     inps1 inp1 1k
cst1    inp1  0 800f

vn2     inns2 0 pwl(0 {vchg} {tstart} {vchg} {tstart+5n} {cm2})
rn2     inns2 inn2 10k
cf2     inn2  0 200f
vp2     inps2 0 pwl(0 {vchg} {tstart} {vchg} {t2a} {cm2-over} {t2b} {cm2+lead}
+                   {t2c} {cm2-over} {t2d} {cm2+lead} {t2e} {cm2-over})
rp2     inps2 inp2 1k
cst2    inp2  0 800f

vn3     inns3 0 pwl(0 {vchg} {tstart} {vchg} {tstart+5n} {cm3})
rn3     inns3 inn3 10k
cf3     inn3  0 200f
vp3     inps3 0 pwl(0 {vchg} {tstart} {vchg} {t3a} {cm3-over} {t3b} {cm3+lead}
+                   {t3c} {cm3-over} {t3d} {cm3+lead} {t3e} {cm3-over})
rp3     inps3 inp3 1k
cst3    inp3  0 800f

* both inputs of x4 fall 0.3 V together in 300 ns, so the charge drawn is
* that between two balanced states, as in a conversion
vloadp  inp4  0 pwl(0 {vchg} {tstart} {vchg} {tstart+300n} {vchg-0.3})
vloadn  inn4  0 pwl(0 {vchg} {tstart} {vchg} {tstart+300n} {vchg-0.3})

* ---- comparators -------------------------------------------------------------
* x1 has its own supply for the current figure
x1      vddc vssa vbn vcn inp1 inn1 clk az_en out1 tdc_comp
x2      vdda vssa vbn vcn inp2 inn2 clk az_en out2 tdc_comp
x3      vdda vssa vbn vcn inp3 inn3 clk az_en out3 tdc_comp
* x4 is not clocked: with its inputs balanced its latch would sit metastable
x4      vdda vssa vbn vcn inp4 inn4 vddd az_en out4 tdc_comp

.option method=gear
.tran 0.2n 1.5u

.control
set num_threads=1
save v(vdda) v(clk) i(vddc) i(vloadp) i(vloadn)
+ v(inp1) v(inn1) v(x1.pap) v(x1.pan) v(out1)
+ v(inp2) v(inn2) v(x2.pap) v(x2.pan) v(out2)
+ v(inp3) v(inn3) v(x3.pap) v(x3.pan) v(out3)
run

* ---- sequence times, as in the sources above --------------------------------
let vd     = v(vdda)[0]
let vchg   = 0.7*vd
let s      = 1.1e6
let lead   = 0.04
let over   = 0.03
let tstart = 204e-9
let half   = vd/2
let vin1   = v(inp1)-v(inn1)
let vin2   = v(inp2)-v(inn2)
let vin3   = v(inp3)-v(inn3)
let vout1  = v(x1.pap)-v(x1.pan)
let vout2  = v(x2.pap)-v(x2.pan)
let vout3  = v(x3.pap)-v(x3.pan)

* ---- crossings, delay and offset at each common mode ------------------------
* For a ramp of slope s the output crosses zero after tau - vth/s, where vth
* is the input at which pap - pan is zero. Slopes s and s/2 give both.
let dly     = vector(3)
let vth     = vector(3)
let rec     = vector(2)
let latency = 0
let latch_ok = 1
let j = 0
foreach k 1 2 3
  let cm  = vchg-0.15*(3-$k)
  let ta  = tstart+(vchg-cm+over)/s
  let tb  = ta+5e-9
  let tc  = tb+(lead+over)/s
  let td  = tc+5e-9
  let win = vector(3)
  let wout = vector(3)
  let wlat = vector(3)
  let exp0 = tstart+(vchg-cm)/s-5e-9
  let exp1 = tb+lead/s-5e-9
  let exp2 = td+2*lead/s-5e-9
  set phases = ( 0 1 2 )
  if $k = 3
    set phases = ( 1 2 )
  end
  foreach p $phases
    let e = exp$p
    meas tran tin when vin$k=0 fall=1 td=$&e > /dev/null
    let e = tin-10e-9-10e-9*($p eq 2)
    meas tran tout when vout$k=0 fall=1 td=$&e > /dev/null
    let e = tin-10e-9
    meas tran tlat when v(out$k)=$&half fall=1 td=$&e > /dev/null
    let e0 = tin-20e-9
    let e1 = tin-0.5e-9
    meas tran ohigh min v(out$k) from=$&e0 to=$&e1 > /dev/null
    let e0 = tlat+0.5e-9
    let e1 = tin+20e-9
    meas tran olow max v(out$k) from=$&e0 to=$&e1 > /dev/null
    let win[$p]  = tin
    let wout[$p] = tout
    let latency  = latency*(latency gt tlat-tin)+(tlat-tin)*(latency le tlat-tin)
    let latch_ok = latch_ok*(ohigh gt 0.9*vd)*(olow lt 0.1*vd)
  end
  let d1 = wout[1]-win[1]
  let d2 = wout[2]-win[2]
  let vth[$&j] = -(d2-d1)*s
  let dly[$&j] = d1-(d2-d1)
  if $k < 3
    let d0 = wout[0]-win[0]
    let rec[$&j] = d0-d1
  end
  if $k = 1
    let d0_bottom = wout[0]-win[0]
  end
  let j = j+1
end

* ---- offset held to 1.28 us ---------------------------------------------------
let e = tstart+1000e-9+0.3/s-5e-9
meas tran tin when vin1=0 fall=1 td=$&e > /dev/null
let e = tin-10e-9
meas tran tout when vout1=0 fall=1 td=$&e > /dev/null
let hold_drift = -(tout-tin-d0_bottom)*s

* ---- decision timing ----------------------------------------------------------
* clock edge before the last recorded latch decision (x3, slow ramp)
let e = tlat-4e-9
meas tran tedge when v(clk)=$&half fall=1 td=$&e > /dev/null

* ---- supply and input load ----------------------------------------------------
meas tran isup avg i(vddc) from=300e-9 to=500e-9 > /dev/null
meas tran qp integ i(vloadp) from=200e-9 to=508e-9 > /dev/null
meas tran qn integ i(vloadn) from=200e-9 to=508e-9 > /dev/null

* ---- figures -------------------------------------------------------------------
let delay_low_ns      = dly[0]*1e9
let delay_mid_ns      = dly[1]*1e9
let delay_top_ns      = dly[2]*1e9
let delay_ns          = vecmax(dly)*1e9
let delay_change_ns   = (vecmax(dly)-vecmin(dly))*1e9
let offset_low_mv     = vth[0]*1e3
let offset_mid_mv     = vth[1]*1e3
let offset_top_mv     = vth[2]*1e3
let offset_change_mv  = (vecmax(vth)-vecmin(vth))*1e3
let recovery_ns       = vecmax(abs(rec))*1e9
let hold_drift_mv     = hold_drift*1e3
let latch_ns          = latency*1e9
let clk_to_out_ns     = (tlat-tedge)*1e9
let supply_ua         = -isup*1e6
let cin_inn_ff        = qn/0.3*1e15
let cin_inp_ff        = qp/0.3*1e15
let balance_pct       = 100*(qp/0.3/800e-15-qn/0.3/200e-15)
echo "delay_low_ns = $&delay_low_ns"
echo "delay_mid_ns = $&delay_mid_ns"
echo "delay_top_ns = $&delay_top_ns"
echo "delay_ns = $&delay_ns"
echo "delay_change_ns = $&delay_change_ns"
echo "offset_low_mv = $&offset_low_mv"
echo "offset_mid_mv = $&offset_mid_mv"
echo "offset_top_mv = $&offset_top_mv"
echo "offset_change_mv = $&offset_change_mv"
echo "recovery_ns = $&recovery_ns"
echo "hold_drift_mv = $&hold_drift_mv"
echo "latch_ok = $&latch_ok"
echo "latch_ns = $&latch_ns"
echo "clk_to_out_ns = $&clk_to_out_ns"
echo "supply_ua = $&supply_ua"
echo "cin_inn_ff = $&cin_inn_ff"
echo "cin_inp_ff = $&cin_inp_ff"
echo "balance_pct = $&balance_pct"
.endc
.end
