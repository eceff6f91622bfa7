* stretch.sp   stretch factor of each fine time from the decision times
* ----------------------------------------------------------------------------
* Five conversions. Conversion k has the front fine time Tff before clock edge
* e(k) and the back fine time Tfb before e(k) + 8 ns, where the ramp starts.
* As in the logic, each window is padded by pad, half a period, so the front
* window opens Tff + pad before e(k) and closes on it, and the back window
* opens Tfb + pad before e(k) + 8 ns and closes there.
* The front and back windows deliver different charge per ns into a moving
* cf, so each fine time has its own stretch factor, and a line through
* conversions that change both at once averages the two. The front factor is
* the slope of the decision time against Tff in conversions 1 to 3 (Tfb
* 2 ns), the back factor its slope against -Tfb in conversions 4, 2 and 5
* (Tff 6 ns). Both are printed as sf, front first.

.param per  = 4n
.param tr   = 50p
.param pad  = 2n

* ---- windows: Tff and Tfb of each conversion ---------------------------------
.param tff1 = 4.5n   tfb1 = 2.0n
.param tff2 = 6.0n   tfb2 = 2.0n
.param tff3 = 7.5n   tfb3 = 2.0n
.param tff4 = 6.0n   tfb4 = 0.5n
.param tff5 = 6.0n   tfb5 = 3.5n

* ---- stretch window of each conversion ---------------------------------------
* The logic holds the stretch window open until the comparator decides, so
* each window here stays open marg past its nominal decision, 32 times its
* residual. The decision comes later than that by the preamplifier's lag
* (about 11 ns on the extracted core) and, with a stretch factor 3 % off, by
* up to 5.3 ns more at the 5.5 ns residual; the search below stops one period
* before the window closes, and marg = 24 ns keeps the edges on the clock's
* grid.
.param marg = 24n
.param w1 = {32*(tff1-tfb1) + marg}
.param w2 = {32*(tff2-tfb2) + marg}
.param w3 = {32*(tff3-tfb3) + marg}
.param w4 = {32*(tff4-tfb4) + marg}
.param w5 = {32*(tff5-tfb5) + marg}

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
.param tend = {e5 + 2*per + w5 + 2*per}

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
vup     ups 0 pwl(0 0
+ {e1+2*per-tfb1-pad} 0 {e1+2*per-tfb1-pad+tr} {v1} {e1+2*per} {v1} {e1+2*per+tr} 0
+ {e2+2*per-tfb2-pad} 0 {e2+2*per-tfb2-pad+tr} {v1} {e2+2*per} {v1} {e2+2*per+tr} 0
+ {e3+2*per-tfb3-pad} 0 {e3+2*per-tfb3-pad+tr} {v1} {e3+2*per} {v1} {e3+2*per+tr} 0
+ {e4+2*per-tfb4-pad} 0 {e4+2*per-tfb4-pad+tr} {v1} {e4+2*per} {v1} {e4+2*per+tr} 0
+ {e5+2*per-tfb5-pad} 0 {e5+2*per-tfb5-pad+tr} {v1} {e5+2*per} {v1} {e5+2*per+tr} 0
vst     sts 0 pwl(0 0
+ {e1+2*per} 0 {e1+2*per+tr} {v1} {e1+2*per+w1} {v1} {e1+2*per+w1+tr} 0
+ {e2+2*per} 0 {e2+2*per+tr} {v1} {e2+2*per+w2} {v1} {e2+2*per+w2+tr} 0
+ {e3+2*per} 0 {e3+2*per+tr} {v1} {e3+2*per+w3} {v1} {e3+2*per+w3+tr} 0
+ {e4+2*per} 0 {e4+2*per+tr} {v1} {e4+2*per+w4} {v1} {e4+2*per+w4+tr} 0
+ {e5+2*per} 0 {e5+2*per+tr} {v1} {e5+2*per+w5} {v1} {e5+2*per+w5+tr} 0
* precharge and offset storage open at the start edge and close after the ramp
vpre    pres 0 pwl(0 {v1}
+ {e1-tff1-pad} {v1} {e1-tff1-pad+tr} 0 {e1+2*per+w1+per} 0 {e1+2*per+w1+per+tr} {v1}
+ {e2-tff2-pad} {v1} {e2-tff2-pad+tr} 0 {e2+2*per+w2+per} 0 {e2+2*per+w2+per+tr} {v1}
+ {e3-tff3-pad} {v1} {e3-tff3-pad+tr} 0 {e3+2*per+w3+per} 0 {e3+2*per+w3+per+tr} {v1}
+ {e4-tff4-pad} {v1} {e4-tff4-pad+tr} 0 {e4+2*per+w4+per} 0 {e4+2*per+w4+per+tr} {v1}
+ {e5-tff5-pad} {v1} {e5-tff5-pad+tr} 0 {e5+2*per+w5+per} 0 {e5+2*per+w5+per+tr} {v1}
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
.csparam w1 = {w1}
.csparam w2 = {w2}
.csparam w3 = {w3}
.csparam w4 = {w4}
.csparam w5 = {w5}
.csparam f1 = {tff1}
.csparam f2 = {tff2}
.csparam f3 = {tff3}
.csparam b2 = {tfb2}
.csparam b4 = {tfb4}
.csparam b5 = {tfb5}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xcore.xcmp.pap) v(xcore.xcmp.pan) v(xcore.cst)
* A 0.5 ns step limit carries the latch through its reset edges, where
* 1 ns stopped with a step too small at tt.
tran 20p $&tend 0 0.5n
let vdec = v(xcore.xcmp.pap) - v(xcore.xcmp.pan)

* ---- Cst ramp of the longest conversion -------------------------------------------
* The line through cst 40 and 160 ns into the 5.5 ns residual's ramp of
* conversion 3, taken back to its start z3, for the real-number model.
let ta = z3 + 40n
let tz = z3 + 160n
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
let ramp_v0 = ca + ramp*(ta - z3)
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
compose zk values $&z1 $&z2 $&z3 $&z4 $&z5
compose wk values $&w1 $&w2 $&w3 $&w4 $&w5
let dk = vector(5)
let c = 0
while c lt 5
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
echo "d1 = $&d1"
echo "d2 = $&d2"
echo "d3 = $&d3"
echo "d4 = $&d4"
echo "d5 = $&d5"

* ---- stretch factor of each fine time ------------------------------------------------
let s1 = d1 - z1
let s2 = d2 - z2
let s3 = d3 - z3
let s4 = d4 - z4
let s5 = d5 - z5
compose xf values $&f1 $&f2 $&f3
compose sf_ values $&s1 $&s2 $&s3
let xm = mean(xf)
let sm = mean(sf_)
let sf_front = mean((xf - xm)*(sf_ - sm))/mean((xf - xm)*(xf - xm))
compose xb values $&b4 $&b2 $&b5
compose sb_ values $&s4 $&s2 $&s5
let xm = mean(xb)
let sm = mean(sb_)
let sf_back = -mean((xb - xm)*(sb_ - sm))/mean((xb - xm)*(xb - xm))
echo "sf = $&sf_front"
echo "sf = $&sf_back"
echo "sf_front = $&sf_front"
echo "sf_back = $&sf_back"
.endc
.end
