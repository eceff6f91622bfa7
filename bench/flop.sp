* flop.sp   setup band of the window-ending flop
* ----------------------------------------------------------------------------
* flop.sp   setup band of the window-ending flop
* ----------------------------------------------------------------------------
* The flop that ends the back window samples the asynchronous stop flag. Case
* j raises D one step earlier before a rising clock edge than case j - 1, and
* lowers it half a period later, so that Q starts every case low. The lead
* is taken between the flop's own D and CLK pins. A
* case is taken when Q has crossed half the supply by the falling edge after,
* where the padding flop samples it. The setup band is the least lead that
* is taken, and its clock-to-Q delay shows how far the flop is from its
* metastable point there.

.param per  = 4n
.param tr   = 50p
.param lead = -80p
.param step = 6p
.param t0   = {4*per}

* ---- supplies, clock and data through kit buffers ---------------------------------
vdd     vdd 0 {vdd}
vclk    clkv 0 pulse(0 {vdd} {per/2} {tr} {tr} {per/2-tr} {per})
rclk    clkv clks 50
xbclk   clk clks vdd 0 sg13g2_buf_4
* D of case j rises near e(j) - lead + j step, e(j) = t0 + 2 j per + per/2
vd      dv 0 pulse(0 {vdd} {t0 + per/2 - lead - tr/2} {tr} {tr} {per/2} {2*per - step})
rd      dv ds 50
xbd     d ds vdd 0 sg13g2_buf_1

* ---- flop with its fan-out ---------------------------------------------------------
xff     q qn clk d vdd vdd 0 sg13g2_dfrbp_1
* the padding flop that samples q on the falling edge
xnext   qs qsn clk q vdd vdd 0 sg13g2_dfrbp_1

.csparam per  = {per}
.csparam t0   = {t0}
.csparam vh   = {vdd/2}
.param tend = {t0 + 2*61*per}
.csparam tend = {tend}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(q) v(clk) v(d)
tran 5p $&tend 0 20p

* ---- each case: taken or not, its lead and its delay ----------------------------------
let setup = 1
let delay = -1
let c = 0
while c lt 60
  let te = t0 + 2*c*per + per/2
  let ta = te - per/2
  let tb = te + per/4
  let tn = te + per/2 - 50p
  let tc = -1
  let td = -1
  let qv = -1
  meas tran tc when v(clk)=$&vh rise=1 from=$&ta to=$&tb
  meas tran td when v(d)=$&vh rise=1 from=$&ta to=$&tb
  meas tran qv find v(q) at=$&tn
  if tc lt 0 or td lt 0 or qv lt -0.5
    echo "case $&c was not read"
    quit 1
  end
  if qv gt vh
    let tq = -1
    meas tran tq when v(q)=$&vh rise=1 from=$&tc to=$&tn
    if tq lt 0
      echo "Q of case $&c was not read"
      quit 1
    end
    if tc - td lt setup
      let setup = tc - td
      let delay = tq - tc
    end
  end
  let c = c + 1
end
if delay lt 0 or setup ge 1
  echo "the setup band was not found within the cases"
  quit 1
end
let setup_ps = setup*1e12
let delay_ps = delay*1e12
echo "setup_ps = $&setup_ps"
echo "edge_delay_ps = $&delay_ps"
.endc
.end
