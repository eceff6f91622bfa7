* ----------------------------------------------------------------------------
* tdc_comp.spice   offset-stored preamplifier and clocked latch
* ----------------------------------------------------------------------------

.subckt tdc_comp vdda vssa vbn vcn inp inn clk az_en out

* ---- preamplifier --------------------------------------------------------
* 2 um2 pair near weak inversion at 4 uA a side
xm1p    dn1   inp  tail1 vssa sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm1n    dp1   inn  tail1 vssa sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cascodes on vdda hold the pair drains still over the input range, so the
* output resistance and time constant do not move with common mode
xm1cp   outn1 vdda dn1  vssa sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1cn   outp1 vdda dp1  vssa sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tail 8 uA from vbn, long L for output resistance, no cascode for headroom
xmt1    tail1 vbn  vssa  vssa sg13_lv_nmos w=32u l=10u as=10.88p ad=10.88p ps=64.68u pd=64.68u
* 50 kOhm loads keep the gain near 6 with a time constant that the drawn
* wiring on outp1 and pap (about 40 and 60 fF) holds near 4 ns. With
* 200 kOhm at 1 uA the extracted preamplifier lagged the ramp by 23 to 31 ns
* at ss_cold, by an amount that changed with the residual.
xrl1p   vdda outp1 vssa rhigh w=0.5u l=17u
xrl1n   vdda outn1 vssa rhigh w=0.5u l=17u

* ---- offset storage ---------------------------------------------------------
* 100 fF, ten times the second-stage input, top plate on the floating side
xccp    pap  outp1 cap_cmim w=8.11u l=8.11u
xccn    pan  outn1 cap_cmim w=8.11u l=8.11u
* Transmission gates, because mid sits at vdda/2 where an NMOS alone had
* no drive left at ss_cold. Injection is common to both sides.
xazb    azb  az_en vdda vssa sg13g2_inv_1
xmsp    pap  az_en mid vssa sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn    pan  az_en mid vssa sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmspp   pap  azb   mid vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsnp   pan  azb   mid vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* reset level at half supply, 2 uA
xrm1    vdda mid vssa rhigh w=0.5u l=100u
xrm2    mid  vssa vssa rhigh w=0.5u l=100u
xcm     mid  vssa cap_cmim w=5.8u l=5.8u

* ---- second stage -----------------------------------------------------------
* cascodes with gates on vdda keep the latch kick off pap and pan
xm2p    dn2   pap  tail2 vssa sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2n    dp2   pan  tail2 vssa sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2cp   outn2 vdda dn2  vssa sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2cn   outp2 vdda dp2  vssa sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt2    tail2 vbn  vssa  vssa sg13_lv_nmos w=32u l=10u as=10.88p ad=10.88p ps=64.68u pd=64.68u
xrl2p   vdda outp2 vssa rhigh w=0.5u l=17u
xrl2n   vdda outn2 vssa rhigh w=0.5u l=17u

* ---- latch, regenerates while clk is low ------------------------------------
* held in reset during offset storage, where its inputs are balanced and it
* would only toggle at random
xclkb   clkb clk  az_en vdda vssa sg13g2_nor2_1
xmlt    foot clkb vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlip   xp   outp2 foot vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlin   xn   outn2 foot vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlnp   lp   ln   xp   vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlnn   ln   lp   xn   vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlpp   lp   ln   vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlpn   ln   lp   vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrlp   lp   clkb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrln   ln   clkb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrxp   xp   clkb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrxn   xn   clkb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- set-reset latch and output -----------------------------------------------
* inverters give lp and ln equal loads whatever the latch holds, because a
* gate input on the latch itself would favour the stored state
xinvp   sp   lp   vdda vssa sg13g2_inv_1
xinvn   sn   ln   vdda vssa sg13g2_inv_1
* az_en sets out high, the state in which every stretch begins
xsrp    q    sn   qb   vdda vssa sg13g2_nor2_1
xsrn    qb   sp   q    az_en vdda vssa sg13g2_nor3_1
xbuf    out  q    vdda vssa sg13g2_buf_1

.ends tdc_comp
