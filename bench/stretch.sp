* stretch.sp   stretch factor from the preamplifier's decision times
* ----------------------------------------------------------------------------
* stretch.sp   stretch factor from the preamplifier's decision times
* ----------------------------------------------------------------------------
* Six conversions. Conversion k has the front fine time Tff before clock edge
* e(k) and the back fine time Tfb before e(k) + 8 ns, where the ramp starts.
* As in the logic, each window is padded by pad, half a period, so the front
* window opens Tff + pad before e(k) and closes on it, and the back window
* opens Tfb + pad before e(k) + 8 ns and closes there.
* The stretch factor is the slope of a least-squares line through the first
* five, whose residuals are 0.5, 2.5, 5, 7.5 and 3.5 ns. Conversions 5 and 6
* reach 3.5 ns with Tff near 4 and near 8 ns. The decision times bend off a
* line by up to 1.6 ns, so leaving out any of the five moves the factor by
* 0.06 to 0.1, and all five are kept.

.param per  = 4n
.param tr   = 50p
.param pad  = 2n

* ---- windows: Tff and Tfb of each conversion ---------------------------------
.param tff1 = 4.5n   tfb1 = 4.0n
.param tff2 = 5.0n   tfb2 = 2.5n
.param tff3 = 6.0n   tfb3 = 1.0n
.param tff4 = 8.0n   tfb4 = 0.5n
.param tff5 = 4.25n  tfb5 = 0.75n
.param tff6 = 7.5n   tfb6 = 4.0n

* ---- stretch window of each conversion ---------------------------------------
* The logic holds the stretch window open until the comparator decides, so
* each window here stays open marg past its nominal decision, 32 times its
* residual. The decision comes later than that by the preamplifier's lag
* (about 11 ns on the extracted core) and, with a stretch factor 3 % off, by
* up to 7.2 ns more at the 7.5 ns residual; the search below stops one period
* before the window closes. 11 + 7.2 + 4 = 22.2 ns, and marg = 24 ns keeps
* the edges on the clock's grid. A window of 250 ns for every conversion
* once closed before the 7.5 ns residual's decision, whose time then
* followed the end of the window and the next precharge instead of the ramp.
.param marg = 24n
.param w1 = {32*(tff1-tfb1) + marg}
.param w2 = {32*(tff2-tfb2) + marg}
.param w3 = {32*(tff3-tfb3) + marg}
.param w4 = {32*(tff4-tfb4) + marg}
.param w5 = {32*(tff5-tfb5) + marg}
.param w6 = {32*(tff6-tfb6) + marg}

* ---- clock edges e(k) ------------------------------------------------------------
* The front window of the first conversion ends on edge e1 = 40 ns. Precharge
* and offset storage restart one period after a window closes and run at
* least pch = 112 ns, the 28 periods that the logic gives at least, until
* the next front window opens, Tff + pad before its edge. Each edge is the first
* on the clock's grid that allows this.
.param pch = 112n
.param e1 = 40n
.param e2 = {e1 + per*ceil((3*per + w1 + pch + tff2 + pad)/per)}
.param e3 = {e2 + per*ceil((3*per + w2 + pch + tff3 + pad)/per)}
.param e4 = {e3 + per*ceil((3*per + w3 + pch + tff4 + pad)/per)}
.param e5 = {e4 + per*ceil((3*per + w4 + pch + tff5 + pad)/per)}
.param e6 = {e5 + per*ceil((3*per + w5 + pch + tff6 + pad)/per)}
.param tend = {e6 + 2*per + w6 + 2*per}

* ---- supplies and reference ----------------------------------------------------
vdda    vdda 0 {vdd}
vssa    vssa 0 0
iref    vdda iref 10u

* ---- clock, 250 MHz with real edges ----------------------------------------------
* It rises at per/2 and falls at every multiple of per, where the decision
* search below samples the preamplifier; the buffer's delay after those
* instants is the same for every conversion and drops out of the slope.
vclk    clks 0 pulse(0 {vdd} {per/2} {tr} {tr} {per/2-tr} {per})
rclk    clks clkp 50
xbclk   clk clkp vdda vssa sg13g2_buf_4

* ---- window sources through kit drivers ------------------------------------------
.param v1 = {vdd}
vdn     dns 0 pwl(0 0
+ {e1-tff1-pad} 0 {e1-tff1-pad+tr} {v1} {e1} {v1} {e1+tr} 0
+ {e2-tff2-pad} 0 {e2-tff2-pad+tr} {v1} {e2} {v1} {e2+tr} 0
+ {e3-tff3-pad} 0 {e3-tff3-pad+tr} {v1} {e3} {v1} {e3+tr} 0
+ {e4-tff4-pad} 0 {e4-tff4-pad+tr} {v1} {e4} {v1} {e4+tr} 0
+ {e5-tff5-pad} 0 {e5-tff5-pad+tr} {v1} {e5} {v1} {e5+tr} 0
+ {e6-tff6-pad} 0 {e6-tff6-pad+tr} {v1} {e6} {v1} {e6+tr} 0)
vup     ups 0 pwl(0 0
+ {e1+2*per-tfb1-pad} 0 {e1+2*per-tfb1-pad+tr} {v1} {e1+2*per} {v1} {e1+2*per+tr} 0
+ {e2+2*per-tfb2-pad} 0 {e2+2*per-tfb2-pad+tr} {v1} {e2+2*per} {v1} {e2+2*per+tr} 0
+ {e3+2*per-tfb3-pad} 0 {e3+2*per-tfb3-pad+tr} {v1} {e3+2*per} {v1} {e3+2*per+tr} 0
+ {e4+2*per-tfb4-pad} 0 {e4+2*per-tfb4-pad+tr} {v1} {e4+2*per} {v1} {e4+2*per+tr} 0
+ {e5+2*per-tfb5-pad} 0 {e5+2*per-tfb5-pad+tr} {v1} {e5+2*per} {v1} {e5+2*per+tr} 0
+ {e6+2*per-tfb6-pad} 0 {e6+2*per-tfb6-pad+tr} {v1} {e6+2*per} {v1} {e6+2*per+tr} 0)
vst     sts 0 pwl(0 0
+ {e1+2*per} 0 {e1+2*per+tr} {v1} {e1+2*per+w1} {v1} {e1+2*per+w1+tr} 0
+ {e2+2*per} 0 {e2+2*per+tr} {v1} {e2+2*per+w2} {v1} {e2+2*per+w2+tr} 0
+ {e3+2*per} 0 {e3+2*per+tr} {v1} {e3+2*per+w3} {v1} {e3+2*per+w3+tr} 0
+ {e4+2*per} 0 {e4+2*per+tr} {v1} {e4+2*per+w4} {v1} {e4+2*per+w4+tr} 0
+ {e5+2*per} 0 {e5+2*per+tr} {v1} {e5+2*per+w5} {v1} {e5+2*per+w5+tr} 0
+ {e6+2*per} 0 {e6+2*per+tr} {v1} {e6+2*per+w6} {v1} {e6+2*per+w6+tr} 0)
* precharge and offset storage open at the start edge and close after the ramp
vpre    pres 0 pwl(0 {v1}
+ {e1-tff1-pad} {v1} {e1-tff1-pad+tr} 0 {e1+2*per+w1+per} 0 {e1+2*per+w1+per+tr} {v1}
+ {e2-tff2-pad} {v1} {e2-tff2-pad+tr} 0 {e2+2*per+w2+per} 0 {e2+2*per+w2+per+tr} {v1}
+ {e3-tff3-pad} {v1} {e3-tff3-pad+tr} 0 {e3+2*per+w3+per} 0 {e3+2*per+w3+per+tr} {v1}
+ {e4-tff4-pad} {v1} {e4-tff4-pad+tr} 0 {e4+2*per+w4+per} 0 {e4+2*per+w4+per+tr} {v1}
+ {e5-tff5-pad} {v1} {e5-tff5-pad+tr} 0 {e5+2*per+w5+per} 0 {e5+2*per+w5+per+tr} {v1}
+ {e6-tff6-pad} {v1} {e6-tff6-pad+tr} 0 {e6+2*per+w6+per} 0 {e6+2*per+w6+per+tr} {v1})
xbdn    dn_en dns  vdda vssa sg13g2_buf_4
xbup    up_en ups  vdda vssa sg13g2_buf_4
xbst    st_en sts  vdda vssa sg13g2_buf_1
xbpre   pre_en pres vdda vssa sg13g2_buf_1
xbaz    az_en pres vdda vssa sg13g2_buf_1

* ---- blocks ------------------------------------------------------------------------
xbias   vdda vssa iref vbn vcn vcd vbp vcp tdc_bias
xvbuf   vdda vssa vbn vcn vchg tdc_vbuf
xcore   vdda vssa vbn vcn vcd vbp vcp vchg up_en dn_en st_en pre_en az_en clk cmp
+ tdc_core
.include analog/tdc_core.spice

* ---- times for the measurements ----------------------------------------------
.csparam tend = {tend}
.csparam per  = {per}
.csparam z1 = {e1 + 2*per}
.csparam z2 = {e2 + 2*per}
.csparam z3 = {e3 + 2*per}
.csparam z4 = {e4 + 2*per}
.csparam z5 = {e5 + 2*per}
.csparam z6 = {e6 + 2*per}
.csparam w1 = {w1}
.csparam w2 = {w2}
.csparam w3 = {w3}
.csparam w4 = {w4}
.csparam w5 = {w5}
.csparam w6 = {w6}
.csparam r1 = {tff1-tfb1}
.csparam r2 = {tff2-tfb2}
.csparam r3 = {tff3-tfb3}
.csparam r4 = {tff4-tfb4}
.csparam r5 = {tff5-tfb5}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xcore.xcmp.pap) v(xcore.xcmp.pan) v(xcore.cst)
* A 0.5 ns step limit carries the latch through its reset edges, where
* 1 ns stopped with a step too small at tt.
tran 20p $&tend 0 0.5n
let vdec = v(xcore.xcmp.pap) - v(xcore.xcmp.pan)

* ---- Cst ramp of the longest conversion -------------------------------------------
* The line through cst 40 and 200 ns into the 7.5 ns residual's ramp, taken
* back to its start z4, for the real-number model.
let ta = z4 + 40n
let tz = z4 + 200n
let ca = -1
let cz = -1
meas tran ca find v(xcore.cst) at=$&ta
meas tran cz find v(xcore.cst) at=$&tz
if ca le 0 or cz le 0
  echo "cst was not read on the ramp"
  quit 1
end
let ramp = (ca - cz)/(tz - ta)
let ramp_mv_ns = ramp*1e-6
let ramp_v0 = ca + ramp*(ta - z4)
echo "ramp_mv_ns = $&ramp_mv_ns"
echo "ramp_v0 = $&ramp_v0"

* ---- decision time after each ramp start ----------------------------------------
* The latch compares the preamplifier's outputs at each falling clock edge,
* and its reset edge kicks them by a few mV once a period, which bent the
* continuous zero crossing by up to 2 ns depending on its phase. The
* decision time is taken as the latch sees it: vdec at the falling edges,
* interpolated linearly between the last positive and the first negative
* sample, on a copy of the run linearized to its 20 ps step. A ramp that has
* not decided one period before its window closes voids the run.
linearize vdec
let tstep = time[1] - time[0]
compose zk values $&z1 $&z2 $&z3 $&z4 $&z5 $&z6
compose wk values $&w1 $&w2 $&w3 $&w4 $&w5 $&w6
let dk = vector(6)
let c = 0
while c lt 6
  let tz = zk[c]
  let ts = (floor(tz/per) + 2)*per
  let lim = tz + wk[c] - per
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
        echo "a decision fell outside its window"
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
let s1 = d1 - z1
let s2 = d2 - z2
let s3 = d3 - z3
let s4 = d4 - z4
let s5 = d5 - z5
let s6 = d6 - z6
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
