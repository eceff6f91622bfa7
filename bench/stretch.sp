* stretch.sp   stretch factor from the preamplifier's decision times
* ----------------------------------------------------------------------------
* stretch.sp   stretch factor from the preamplifier's decision times
* ----------------------------------------------------------------------------
* Six conversions, 400 ns apart. Conversion k opens the front window Tff
* before clock edge e(k), and closes the back window Tfb at e(k) + 8 ns,
* where the ramp starts. The stretch factor is the slope of a least-squares
* line through the first five, whose residuals run from 0.5 to 7.5 ns.
* Conversions 5 and 6 reach 3.5 ns with Tff near 4 and near 8 ns.

.param per  = 4n
.param slot = 400n
.param tr   = 50p

* ---- windows: Tff and Tfb of each conversion ---------------------------------
.param tff1 = 4.5n   tfb1 = 4.0n
.param tff2 = 5.0n   tfb2 = 2.5n
.param tff3 = 6.0n   tfb3 = 1.0n
.param tff4 = 8.0n   tfb4 = 0.5n
.param tff5 = 4.25n  tfb5 = 0.75n
.param tff6 = 7.5n   tfb6 = 4.0n

* front window ends on edge e(k) = 40 ns + (k - 1) slot, the ramp starts 8 ns later
.param e1 = 40n
.param e2 = {e1 + slot}
.param e3 = {e1 + 2*slot}
.param e4 = {e1 + 3*slot}
.param e5 = {e1 + 4*slot}
.param e6 = {e1 + 5*slot}
* The stretch window stays open 300 ns, past the latest decision (about
* 252 ns of ramp plus the preamplifier's lag), as the logic holds it open
* until the comparator decides, up to 80 counts. A window of 250 ns closed
* before the 7.5 ns residual's decision, whose time then followed the end
* of the window and the next precharge instead of the ramp.
.param ramp = 300n
.param tend = {e6 + slot - 10n}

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
+ {e5-tff5} 0 {e5-tff5+tr} {v1} {e5} {v1} {e5+tr} 0
+ {e6-tff6} 0 {e6-tff6+tr} {v1} {e6} {v1} {e6+tr} 0)
vup     ups 0 pwl(0 0
+ {e1+2*per-tfb1} 0 {e1+2*per-tfb1+tr} {v1} {e1+2*per} {v1} {e1+2*per+tr} 0
+ {e2+2*per-tfb2} 0 {e2+2*per-tfb2+tr} {v1} {e2+2*per} {v1} {e2+2*per+tr} 0
+ {e3+2*per-tfb3} 0 {e3+2*per-tfb3+tr} {v1} {e3+2*per} {v1} {e3+2*per+tr} 0
+ {e4+2*per-tfb4} 0 {e4+2*per-tfb4+tr} {v1} {e4+2*per} {v1} {e4+2*per+tr} 0
+ {e5+2*per-tfb5} 0 {e5+2*per-tfb5+tr} {v1} {e5+2*per} {v1} {e5+2*per+tr} 0
+ {e6+2*per-tfb6} 0 {e6+2*per-tfb6+tr} {v1} {e6+2*per} {v1} {e6+2*per+tr} 0)
vst     sts 0 pwl(0 0
+ {e1+2*per} 0 {e1+2*per+tr} {v1} {e1+2*per+ramp} {v1} {e1+2*per+ramp+tr} 0
+ {e2+2*per} 0 {e2+2*per+tr} {v1} {e2+2*per+ramp} {v1} {e2+2*per+ramp+tr} 0
+ {e3+2*per} 0 {e3+2*per+tr} {v1} {e3+2*per+ramp} {v1} {e3+2*per+ramp+tr} 0
+ {e4+2*per} 0 {e4+2*per+tr} {v1} {e4+2*per+ramp} {v1} {e4+2*per+ramp+tr} 0
+ {e5+2*per} 0 {e5+2*per+tr} {v1} {e5+2*per+ramp} {v1} {e5+2*per+ramp+tr} 0
+ {e6+2*per} 0 {e6+2*per+tr} {v1} {e6+2*per+ramp} {v1} {e6+2*per+ramp+tr} 0)
* precharge and offset storage open at the start edge and close after the ramp
vpre    pres 0 pwl(0 {v1}
+ {e1-tff1} {v1} {e1-tff1+tr} 0 {e1+2*per+ramp+per} 0 {e1+2*per+ramp+per+tr} {v1}
+ {e2-tff2} {v1} {e2-tff2+tr} 0 {e2+2*per+ramp+per} 0 {e2+2*per+ramp+per+tr} {v1}
+ {e3-tff3} {v1} {e3-tff3+tr} 0 {e3+2*per+ramp+per} 0 {e3+2*per+ramp+per+tr} {v1}
+ {e4-tff4} {v1} {e4-tff4+tr} 0 {e4+2*per+ramp+per} 0 {e4+2*per+ramp+per+tr} {v1}
+ {e5-tff5} {v1} {e5-tff5+tr} 0 {e5+2*per+ramp+per} 0 {e5+2*per+ramp+per+tr} {v1}
+ {e6-tff6} {v1} {e6-tff6+tr} 0 {e6+2*per+ramp+per} 0 {e6+2*per+ramp+per+tr} {v1})
xbdn    dn_en dns  vdda vssa sg13g2_buf_4
xbup    up_en ups  vdda vssa sg13g2_buf_4
xbst    st_en sts  vdda vssa sg13g2_buf_1
xbpre   pre_en pres vdda vssa sg13g2_buf_1
xbaz    az_en pres vdda vssa sg13g2_buf_1

* ---- blocks ------------------------------------------------------------------------
xbias   vdda vssa iref vbn vcn vbp vcp tdc_bias
xvbuf   vdda vssa vbn vcn vchg tdc_vbuf
xcore   vdda vssa vbn vcn vbp vcp vchg up_en dn_en st_en pre_en az_en clk cmp
+ tdc_core
.include analog/tdc_core.spice

* ---- times for the measurements ----------------------------------------------
.csparam slot = {slot}
.csparam tend = {tend}
.csparam t0   = {e1 + 2*per}
.csparam per  = {per}
.csparam r1 = {tff1-tfb1}
.csparam r2 = {tff2-tfb2}
.csparam r3 = {tff3-tfb3}
.csparam r4 = {tff4-tfb4}
.csparam r5 = {tff5-tfb5}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xcore.xcmp.pap) v(xcore.xcmp.pan)
* A 0.5 ns step limit carries the latch through its reset edges, where
* 1 ns stopped with a step too small at tt.
tran 20p $&tend 0 0.5n
let vdec = v(xcore.xcmp.pap) - v(xcore.xcmp.pan)

* ---- decision time after each ramp start ----------------------------------------
* The latch compares the preamplifier's outputs at each falling clock edge,
* and its reset edge kicks them by a few mV once a period, which bent the
* continuous zero crossing by up to 2 ns depending on its phase. The
* decision time is taken as the latch sees it: vdec at the falling edges,
* interpolated linearly between the last positive and the first negative
* sample, on a copy of the run linearized to its 20 ps step. A ramp that has
* not decided by the end of its slot voids the run.
linearize vdec
let tstep = time[1] - time[0]
let dk = vector(6)
let c = 0
while c lt 6
  let tz = t0 + c*slot
  let ts = (floor(tz/per) + 2)*per
  let lim = tz + slot - 2*per
  let ia = floor(ts/tstep + 0.5)
  let va = vdec[ia]
  if va le 0
    echo "vdec was not positive after a ramp start"
    quit 1
  end
  let found = 0
  while found eq 0
    let tn = ts + per
    let ib = floor(tn/tstep + 0.5)
    let vb = vdec[ib]
    if vb lt 0
      let dk[c] = ts + per*va/(va - vb)
      let found = 1
    else
      let ts = tn
      let va = vb
      if ts gt lim
        echo "a decision fell outside its slot"
        quit 1
      end
    end
  end
  let c = c + 1
end
let d1 = dk[0]
let d2 = dk[1]
let d3 = dk[2]
let d4 = dk[3]
let d5 = dk[4]
let d6 = dk[5]
echo "d1 = $&d1"
echo "d2 = $&d2"
echo "d3 = $&d3"
echo "d4 = $&d4"
echo "d5 = $&d5"
echo "d6 = $&d6"

* ---- least-squares line through five residuals ------------------------------------
let s1 = d1 - t0
let s2 = d2 - t0 - slot
let s3 = d3 - t0 - 2*slot
let s4 = d4 - t0 - 3*slot
let s5 = d5 - t0 - 4*slot
let s6 = d6 - t0 - 5*slot
compose r values $&r1 $&r2 $&r3 $&r4 $&r5
compose s values $&s1 $&s2 $&s3 $&s4 $&s5
let rm = mean(r)
let sm = mean(s)
let sf = mean((r - rm)*(s - sm))/mean((r - rm)*(r - rm))

* ---- Tff shift at one residual, in LSB of 125 ps ------------------------------------
let shift = (s6 - s5)/4n
echo "sf = $&sf"
echo "tff_shift_lsb = $&shift"
.endc
.end
