* ----------------------------------------------------------------------------
* tdc.spice   whole TDC with the logic in co-simulation
* ----------------------------------------------------------------------------

.subckt tdc vdda vssa vddd iref clk start stop rst_n cal
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 valid discard overrange ready offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7

* ---- bias and precharge buffer ------------------------------------------------
xbias   vdda vssa iref vbn vcn vcd vbp vcp tdc_bias
xvbuf   vdda vssa vbn vcn vchg tdc_vbuf

* ---- input buffers -------------------------------------------------------------
* clock buffer drives the comparator latch and the logic, about 40 fF in all
xbclk   clkb   clk   vddd vssa sg13g2_buf_4
xbstart startb start vddd vssa sg13g2_buf_1
xbstop  stopb  stop  vddd vssa sg13g2_buf_1
xbrst   rstb   rst_n vddd vssa sg13g2_buf_1
xbcal   calb   cal   vddd vssa sg13g2_buf_1
xwclk   clkb   vssa  cparasitic c=30f

* ---- stretcher core --------------------------------------------------------------
xcore   vdda vssa vbn vcn vcd vbp vcp vchg up_en dn_en st_en pre_en az_en clkb cmp
+ tdc_core

* ---- logic ----------------------------------------------------------------------
* The logic runs in Verilator through d_cosim. Every bridge and the model carry
* an explicit 1 ps delay, the least they take, because XSPICE's default of 1 ns
* would shift edges. d_cosim takes each vector most significant bit first, so
* both node lists run from the top bit down.
aadc    [clkb rstb startb stopb calb cmp] [d_clk d_rst d_start d_stop d_cal d_cmp]
+ logic_in
acosim  [d_cmp d_cal d_stop d_start d_rst d_clk]
+ [d_offset7 d_offset6 d_offset5 d_offset4 d_offset3 d_offset2 d_offset1 d_offset0 d_code12 d_code11 d_code10 d_code9 d_code8 d_code7 d_code6
+  d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_overrange d_discard d_valid d_ready d_st_l d_up_l d_dn_l d_az_l d_pre_l] logic
adac    [d_pre_l d_az_l d_dn_l d_up_l d_st_l d_ready d_valid d_discard d_overrange d_code0 d_code1 d_code2 d_code3 d_code4 d_code5
+  d_code6 d_code7 d_code8 d_code9 d_code10 d_code11 d_code12 d_offset0 d_offset1 d_offset2 d_offset3 d_offset4 d_offset5 d_offset6 d_offset7]
+ [pre_l az_l dn_l up_l st_l ready valid discard overrange code0 code1 code2 code3 code4 code5
+  code6 code7 code8 code9 code10 code11 code12 offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7] logic_out
.model logic_in  adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1e-12 fall_delay=1e-12
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=20e-12 t_fall=20e-12
.model logic     d_cosim simulation="$ROOT/build/cosim/tdc_cosim.so" delay=1e-12

* ---- logic output cells into the core ----------------------------------------------
xbpre   pre_en pre_l vddd vssa sg13g2_buf_1
xbaz    az_en  az_l  vddd vssa sg13g2_buf_1
* the window enables carry the core's wiring and fourfold inverters
xbdn    dn_en  dn_l  vddd vssa sg13g2_buf_4
xbup    up_en  up_l  vddd vssa sg13g2_buf_4
xbst    st_en  st_l  vddd vssa sg13g2_buf_1

.ends tdc

.include tdc_core.spice
