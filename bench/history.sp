* history.sp   stretch factor after long and short precharge
* ----------------------------------------------------------------------------
* history.sp   stretch factor after long and short precharge
* ----------------------------------------------------------------------------
* Clocked idle costs minutes per microsecond on the extracted core, so a long
* precharge is not simulated. The operating point stands for an unbounded
* precharge, and the clock then runs 400 ns, several time constants of the
* bias buffers, before the first front window, so that the clock's own ripple
* on vcn and vcp has reached its steady state. Run 1 converts A (7.5 ns)
* after that long precharge, then B (0.5 ns) and C (7.5 ns) after exactly
* 112 ns each, the least that the logic gives. Run 2 starts again from the
* operating point and converts D, with the windows of B, after the long
* precharge. The mismatch sample is kept across alterparam and reset.

.param per  = 4n
.param tr   = 50p
.param pad  = 2n

* ---- windows: Tff and Tfb of each conversion ---------------------------------
* Run 2 gives conversion 1 the windows of conversion 2. As in the logic, each
* window is its fine time padded by pad, half a period, and closes on a
* falling edge e(k) or e(k) + 8 ns, where the ramp starts. Every Tff is a
* whole number of periods and precharge starts half a period after a falling
* edge, so a front window opening exactly 112 ns after the precharge starts
* keeps its edge e(k) on the clock's grid.
.param tff1 = 8.0n   tfb1 = 0.5n
.param tff2 = 4.0n   tfb2 = 3.5n
.param tff3 = 8.0n   tfb3 = 0.5n

* ---- stretch window of each conversion ---------------------------------------
* Each window stays open 64 ns past its nominal decision, 32 times its
* residual, to cover the preamplifier's lag as in stretch.sp.
.param marg = 64n
.param w1 = {32*(tff1-tfb1) + marg}
.param w2 = {32*(tff2-tfb2) + marg}
.param w3 = {32*(tff3-tfb3) + marg}

* ---- clock edges e(k) ------------------------------------------------------------
* Precharge runs from one and a half periods after a stretch window closes to
* the opening of the next front window.
.param idle  = 400n
.param hold  = 112n
.param e1    = {idle + per/2 + tff1 + pad}
.param e2    = {e1 + 3*per + per/2 + w1 + hold + tff2 + pad}
.param e3    = {e2 + 3*per + per/2 + w2 + hold + tff3 + pad}
.param tend1 = {e1 + 2*per + w1 + 2*per}
.param tend  = {e3 + 2*per + w3 + 2*per}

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
+ {e1-tff1-pad} 0 {e1-tff1-pad+tr} {v1} {e1} {v1} {e1+tr} 0
+ {e2-tff2-pad} 0 {e2-tff2-pad+tr} {v1} {e2} {v1} {e2+tr} 0
+ {e3-tff3-pad} 0 {e3-tff3-pad+tr} {v1} {e3} {v1} {e3+tr} 0)
vup     ups 0 pwl(0 0
+ {e1+2*per-tfb1-pad} 0 {e1+2*per-tfb1-pad+tr} {v1} {e1+2*per} {v1} {e1+2*per+tr} 0
+ {e2+2*per-tfb2-pad} 0 {e2+2*per-tfb2-pad+tr} {v1} {e2+2*per} {v1} {e2+2*per+tr} 0
+ {e3+2*per-tfb3-pad} 0 {e3+2*per-tfb3-pad+tr} {v1} {e3+2*per} {v1} {e3+2*per+tr} 0)
vst     sts 0 pwl(0 0
+ {e1+2*per} 0 {e1+2*per+tr} {v1} {e1+2*per+w1} {v1} {e1+2*per+w1+tr} 0
+ {e2+2*per} 0 {e2+2*per+tr} {v1} {e2+2*per+w2} {v1} {e2+2*per+w2+tr} 0
+ {e3+2*per} 0 {e3+2*per+tr} {v1} {e3+2*per+w3} {v1} {e3+2*per+w3+tr} 0)
vpre    pres 0 pwl(0 {v1}
+ {e1-tff1-pad} {v1} {e1-tff1-pad+tr} 0 {e1+2*per+w1+3*per/2} 0 {e1+2*per+w1+3*per/2+tr} {v1}
+ {e2-tff2-pad} {v1} {e2-tff2-pad+tr} 0 {e2+2*per+w2+3*per/2} 0 {e2+2*per+w2+3*per/2+tr} {v1}
+ {e3-tff3-pad} {v1} {e3-tff3-pad+tr} 0 {e3+2*per+w3+3*per/2} 0 {e3+2*per+w3+3*per/2+tr} {v1})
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
.csparam tend  = {tend}
.csparam tend1 = {tend1}
.csparam per   = {per}
.csparam tff2  = {tff2}
.csparam tfb2  = {tfb2}
.csparam z1 = {e1 + 2*per}
.csparam z2 = {e2 + 2*per}
.csparam z3 = {e3 + 2*per}
.csparam w1 = {w1}
.csparam w2 = {w2}
.csparam w3 = {w3}
.csparam r1 = {tff1-tfb1}
.csparam r2 = {tff2-tfb2}
.csparam r3 = {tff3-tfb3}

.control
set num_threads=1

* ---- run 1 (A, B, C) and run 2 (D) -------------------------------------------------
* reset drops the options and the save list, so both are given in each run.
foreach run 1 2
  if $run eq 2
    alterparam tff1 = $&tff2
    alterparam tfb1 = $&tfb2
    reset
  end
  option method=gear reltol=1e-4
  save v(xcore.xcmp.pap) v(xcore.xcmp.pan)
  if $run eq 1
    set count = 3
    tran 20p $&tend 0 0.5n
  else
    set count = 1
    tran 20p $&tend1 0 0.5n
  end
  let vdec = v(xcore.xcmp.pap) - v(xcore.xcmp.pan)

* ---- decision time after each ramp start ----------------------------------------
* The decision time is vdec at the falling clock edges, where the latch
* samples it, interpolated linearly between the last positive and the first
* negative sample. A ramp that has not decided one period before its window
* closes voids the run.
  linearize vdec
  let tstep = time[1] - time[0]
  compose zk values $&z1 $&z2 $&z3
  compose wk values $&w1 $&w2 $&w3
  compose rk values $&r1 $&r2 $&r3
  let dk = vector(3)
  let c = 0
  while c lt $count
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
  let sk = dk - zk
  set run{$run} = $curplot
end

* ---- stretch factor after long and short precharge ------------------------------
let s_run1 = {$run1}.sk
let r_run1 = {$run1}.rk
let s_run2 = {$run2}.sk
let r_run2 = {$run2}.rk
let s_a = s_run1[0]
let s_b = s_run1[1]
let s_c = s_run1[2]
let s_d = s_run2[0]
let sf_long   = (s_a - s_d)/(r_run1[0] - r_run2[0])
let sf_short  = (s_c - s_b)/(r_run1[2] - r_run1[1])
let sf_change = sf_short - sf_long
echo "s_a = $&s_a"
echo "s_b = $&s_b"
echo "s_c = $&s_c"
echo "s_d = $&s_d"
echo "sf_long = $&sf_long"
echo "sf_short = $&sf_short"
echo "sf_change = $&sf_change"
.endc
.end
