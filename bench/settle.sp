* settle.sp   bias settling after power-up, no clock
* ----------------------------------------------------------------------------
* settle.sp   bias settling after power-up, no clock
* ----------------------------------------------------------------------------
* Supplies and reference ramp from zero over 1 us, as in the main bench, with
* the windows idle, precharge on and the clock held low. Each figure is the
* time after the supplies reach their final values from which the node stays
* within 0.1 mV of its value at the end of the run.

.param tramp = 1u
.param tend  = 8u

* ---- supplies and reference ----------------------------------------------------
vdda    vdda 0 pwl(0 0 {tramp} {vdd})
vssa    vssa 0 0
iref    vdda iref pwl(0 0 {tramp} 10u)

* ---- logic levels through kit drivers -----------------------------------------------
vdn     dns  0 0
vup     ups  0 0
vst     sts  0 0
vpre    pres 0 pwl(0 0 {tramp} {vdd})
vclk    clks 0 0
xbdn    dn_en  dns  vdda vssa sg13g2_buf_4
xbup    up_en  ups  vdda vssa sg13g2_buf_4
xbst    st_en  sts  vdda vssa sg13g2_buf_1
xbpre   pre_en pres vdda vssa sg13g2_buf_1
xbaz    az_en  pres vdda vssa sg13g2_buf_1
xbclk   clk    clks vdda vssa sg13g2_buf_4

* ---- blocks ------------------------------------------------------------------------
xbias   vdda vssa iref vbn vcn vcd vbp vcp tdc_bias
xvbuf   vdda vssa vbn vcn vchg tdc_vbuf
xcore   vdda vssa vbn vcn vcd vbp vcp vchg up_en dn_en st_en pre_en az_en clk cmp
+ tdc_core
.include analog/tdc_core.spice

.csparam tramp = {tramp}
.csparam tend  = {tend}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vbn) v(iref) v(vcn) v(vcp)
tran 1n $&tend 0 5n
linearize v(vbn) v(iref) v(vcn) v(vcp)

* ---- last excursion beyond 0.1 mV -------------------------------------------------
* Walks back from the end. The reference is each node's value at the end of
* the run, 7 us after the supplies settle.
let last = vector(4)
let k = 0
while k lt 4
  if k eq 0
    let wave = v(vbn)
  end
  if k eq 1
    let wave = v(iref)
  end
  if k eq 2
    let wave = v(vcn)
  end
  if k eq 3
    let wave = v(vcp)
  end
  let n = length(wave) - 1
  let final = wave[n]
  let i = n
  while abs(wave[i] - final) le 1e-4
    let i = i - 1
    if i lt 0
      break
    end
  end
  if i lt 0
    let i = 0
  end
  let last[k] = (time[i] - tramp)*1e6
  let k = k + 1
end
let tvbn  = last[0]
let tref  = last[1]
let tvcn  = last[2]
let tvcp  = last[3]
echo "vbn_us = $&tvbn"
echo "ref_us = $&tref"
echo "vcn_us = $&tvcn"
echo "vcp_us = $&tvcp"
.endc
.end
