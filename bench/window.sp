* window.sp   charge of the front and back windows against their fine times
* ----------------------------------------------------------------------------
* window.sp   charge of the front and back windows against their fine times
* ----------------------------------------------------------------------------
* Each case precharges cf, opens the front window tf before a rising clock
* edge r, and the back window tb before the rising edge b = r + k periods.
* Both windows close pad after the rising edge that ends their fine time, on
* the following falling edge, as the logic closes them, and the stretch
* window opens on that falling edge. The enables come through the same kit
* buffers as in the converter. cf is read rd after the back window closes,
* averaged over one period, and printed for each case with its tf, tb and k.
*
* The cases are those that a conversion can make, in three kinds. Cases 1
* to 15 keep the windows apart (k = 2) over tf of 4, 6 and 8 ns and tb from
* 0 to 4 ns. Cases 16 to 21 put the stop inside the front window's padding
* (k = 1, tb of 3 and 4 ns), and cases 22 to 27 inside the front fine time
* (k = 0, tb at most tf less one period), where both windows close on one
* edge, as in the calibration (tf 6 ns, tb 2 ns).
* Precharge runs at least pch between cases, the least that the logic gives.

.param per  = 4n
.param tr   = 50p
.param pad  = 2n
.param pch  = 112n
.param rd   = 8n

* ---- cases: front fine time tf, back fine time tb, back edge k periods on ------
.param tf1  = 4n   tb1  = 0n   k1  = 2
.param tf2  = 4n   tb2  = 1n   k2  = 2
.param tf3  = 4n   tb3  = 2n   k3  = 2
.param tf4  = 4n   tb4  = 3n   k4  = 2
.param tf5  = 4n   tb5  = 4n   k5  = 2
.param tf6  = 6n   tb6  = 0n   k6  = 2
.param tf7  = 6n   tb7  = 1n   k7  = 2
.param tf8  = 6n   tb8  = 2n   k8  = 2
.param tf9  = 6n   tb9  = 3n   k9  = 2
.param tf10 = 6n   tb10 = 4n   k10 = 2
.param tf11 = 8n   tb11 = 0n   k11 = 2
.param tf12 = 8n   tb12 = 1n   k12 = 2
.param tf13 = 8n   tb13 = 2n   k13 = 2
.param tf14 = 8n   tb14 = 3n   k14 = 2
.param tf15 = 8n   tb15 = 4n   k15 = 2
.param tf16 = 4n   tb16 = 3n   k16 = 1
.param tf17 = 4n   tb17 = 4n   k17 = 1
.param tf18 = 6n   tb18 = 3n   k18 = 1
.param tf19 = 6n   tb19 = 4n   k19 = 1
.param tf20 = 8n   tb20 = 3n   k20 = 1
.param tf21 = 8n   tb21 = 4n   k21 = 1
.param tf22 = 4n   tb22 = 0n   k22 = 0
.param tf23 = 6n   tb23 = 0n   k23 = 0
.param tf24 = 6n   tb24 = 2n   k24 = 0
.param tf25 = 8n   tb25 = 0n   k25 = 0
.param tf26 = 8n   tb26 = 2n   k26 = 0
.param tf27 = 8n   tb27 = 4n   k27 = 0

* ---- times: front end edge r, back end edge b ------------------------------------
* The clock's steady ripple on the bias lines needs a few hundred ns after
* the operating point, so the first case comes after idle. Each case takes
* one slot, a whole number of periods, so every r is a rising edge.
.param idle = 400n
.param t0   = {idle + per/2 + 8n}
.param slot = {pch + 36n}
.param r1  = {t0 +  0*slot}   b1  = {r1 + k1*per}
.param r2  = {t0 +  1*slot}   b2  = {r2 + k2*per}
.param r3  = {t0 +  2*slot}   b3  = {r3 + k3*per}
.param r4  = {t0 +  3*slot}   b4  = {r4 + k4*per}
.param r5  = {t0 +  4*slot}   b5  = {r5 + k5*per}
.param r6  = {t0 +  5*slot}   b6  = {r6 + k6*per}
.param r7  = {t0 +  6*slot}   b7  = {r7 + k7*per}
.param r8  = {t0 +  7*slot}   b8  = {r8 + k8*per}
.param r9  = {t0 +  8*slot}   b9  = {r9 + k9*per}
.param r10 = {t0 +  9*slot}   b10 = {r10 + k10*per}
.param r11 = {t0 + 10*slot}   b11 = {r11 + k11*per}
.param r12 = {t0 + 11*slot}   b12 = {r12 + k12*per}
.param r13 = {t0 + 12*slot}   b13 = {r13 + k13*per}
.param r14 = {t0 + 13*slot}   b14 = {r14 + k14*per}
.param r15 = {t0 + 14*slot}   b15 = {r15 + k15*per}
.param r16 = {t0 + 15*slot}   b16 = {r16 + k16*per}
.param r17 = {t0 + 16*slot}   b17 = {r17 + k17*per}
.param r18 = {t0 + 17*slot}   b18 = {r18 + k18*per}
.param r19 = {t0 + 18*slot}   b19 = {r19 + k19*per}
.param r20 = {t0 + 19*slot}   b20 = {r20 + k20*per}
.param r21 = {t0 + 20*slot}   b21 = {r21 + k21*per}
.param r22 = {t0 + 21*slot}   b22 = {r22 + k22*per}
.param r23 = {t0 + 22*slot}   b23 = {r23 + k23*per}
.param r24 = {t0 + 23*slot}   b24 = {r24 + k24*per}
.param r25 = {t0 + 24*slot}   b25 = {r25 + k25*per}
.param r26 = {t0 + 25*slot}   b26 = {r26 + k26*per}
.param r27 = {t0 + 26*slot}   b27 = {r27 + k27*per}
.param tend = {r27 + 3*per + pad + rd + 2*per}

* ---- supplies and reference ----------------------------------------------------
vdda    vdda 0 {vdd}
vssa    vssa 0 0
iref    vdda iref 10u

* ---- clock, 250 MHz with real edges ----------------------------------------------
vclk    clks 0 pulse(0 {vdd} {per/2} {tr} {tr} {per/2-tr} {per})
rclk    clks clkp 50
xbclk   clk clkp vdda vssa sg13g2_buf_4

* ---- window sources through kit drivers ------------------------------------------
* A window whose fine time and padding are both zero is a runt of tr.
.param v1 = {vdd}
vdn     dns 0 pwl(0 0
+ {r1-tf1} 0 {r1-tf1+tr} {v1} {r1+pad} {v1} {r1+pad+tr} 0
+ {r2-tf2} 0 {r2-tf2+tr} {v1} {r2+pad} {v1} {r2+pad+tr} 0
+ {r3-tf3} 0 {r3-tf3+tr} {v1} {r3+pad} {v1} {r3+pad+tr} 0
+ {r4-tf4} 0 {r4-tf4+tr} {v1} {r4+pad} {v1} {r4+pad+tr} 0
+ {r5-tf5} 0 {r5-tf5+tr} {v1} {r5+pad} {v1} {r5+pad+tr} 0
+ {r6-tf6} 0 {r6-tf6+tr} {v1} {r6+pad} {v1} {r6+pad+tr} 0
+ {r7-tf7} 0 {r7-tf7+tr} {v1} {r7+pad} {v1} {r7+pad+tr} 0
+ {r8-tf8} 0 {r8-tf8+tr} {v1} {r8+pad} {v1} {r8+pad+tr} 0
+ {r9-tf9} 0 {r9-tf9+tr} {v1} {r9+pad} {v1} {r9+pad+tr} 0
+ {r10-tf10} 0 {r10-tf10+tr} {v1} {r10+pad} {v1} {r10+pad+tr} 0
+ {r11-tf11} 0 {r11-tf11+tr} {v1} {r11+pad} {v1} {r11+pad+tr} 0
+ {r12-tf12} 0 {r12-tf12+tr} {v1} {r12+pad} {v1} {r12+pad+tr} 0
+ {r13-tf13} 0 {r13-tf13+tr} {v1} {r13+pad} {v1} {r13+pad+tr} 0
+ {r14-tf14} 0 {r14-tf14+tr} {v1} {r14+pad} {v1} {r14+pad+tr} 0
+ {r15-tf15} 0 {r15-tf15+tr} {v1} {r15+pad} {v1} {r15+pad+tr} 0
+ {r16-tf16} 0 {r16-tf16+tr} {v1} {r16+pad} {v1} {r16+pad+tr} 0
+ {r17-tf17} 0 {r17-tf17+tr} {v1} {r17+pad} {v1} {r17+pad+tr} 0
+ {r18-tf18} 0 {r18-tf18+tr} {v1} {r18+pad} {v1} {r18+pad+tr} 0
+ {r19-tf19} 0 {r19-tf19+tr} {v1} {r19+pad} {v1} {r19+pad+tr} 0
+ {r20-tf20} 0 {r20-tf20+tr} {v1} {r20+pad} {v1} {r20+pad+tr} 0
+ {r21-tf21} 0 {r21-tf21+tr} {v1} {r21+pad} {v1} {r21+pad+tr} 0
+ {r22-tf22} 0 {r22-tf22+tr} {v1} {r22+pad} {v1} {r22+pad+tr} 0
+ {r23-tf23} 0 {r23-tf23+tr} {v1} {r23+pad} {v1} {r23+pad+tr} 0
+ {r24-tf24} 0 {r24-tf24+tr} {v1} {r24+pad} {v1} {r24+pad+tr} 0
+ {r25-tf25} 0 {r25-tf25+tr} {v1} {r25+pad} {v1} {r25+pad+tr} 0
+ {r26-tf26} 0 {r26-tf26+tr} {v1} {r26+pad} {v1} {r26+pad+tr} 0
+ {r27-tf27} 0 {r27-tf27+tr} {v1} {r27+pad} {v1} {r27+pad+tr} 0)
vup     ups 0 pwl(0 0
+ {b1-tb1} 0 {b1-tb1+tr} {v1} {max(b1+pad, b1-tb1+tr)} {v1} {max(b1+pad, b1-tb1+tr)+tr} 0
+ {b2-tb2} 0 {b2-tb2+tr} {v1} {max(b2+pad, b2-tb2+tr)} {v1} {max(b2+pad, b2-tb2+tr)+tr} 0
+ {b3-tb3} 0 {b3-tb3+tr} {v1} {max(b3+pad, b3-tb3+tr)} {v1} {max(b3+pad, b3-tb3+tr)+tr} 0
+ {b4-tb4} 0 {b4-tb4+tr} {v1} {max(b4+pad, b4-tb4+tr)} {v1} {max(b4+pad, b4-tb4+tr)+tr} 0
+ {b5-tb5} 0 {b5-tb5+tr} {v1} {max(b5+pad, b5-tb5+tr)} {v1} {max(b5+pad, b5-tb5+tr)+tr} 0
+ {b6-tb6} 0 {b6-tb6+tr} {v1} {max(b6+pad, b6-tb6+tr)} {v1} {max(b6+pad, b6-tb6+tr)+tr} 0
+ {b7-tb7} 0 {b7-tb7+tr} {v1} {max(b7+pad, b7-tb7+tr)} {v1} {max(b7+pad, b7-tb7+tr)+tr} 0
+ {b8-tb8} 0 {b8-tb8+tr} {v1} {max(b8+pad, b8-tb8+tr)} {v1} {max(b8+pad, b8-tb8+tr)+tr} 0
+ {b9-tb9} 0 {b9-tb9+tr} {v1} {max(b9+pad, b9-tb9+tr)} {v1} {max(b9+pad, b9-tb9+tr)+tr} 0
+ {b10-tb10} 0 {b10-tb10+tr} {v1} {max(b10+pad, b10-tb10+tr)} {v1} {max(b10+pad, b10-tb10+tr)+tr} 0
+ {b11-tb11} 0 {b11-tb11+tr} {v1} {max(b11+pad, b11-tb11+tr)} {v1} {max(b11+pad, b11-tb11+tr)+tr} 0
+ {b12-tb12} 0 {b12-tb12+tr} {v1} {max(b12+pad, b12-tb12+tr)} {v1} {max(b12+pad, b12-tb12+tr)+tr} 0
+ {b13-tb13} 0 {b13-tb13+tr} {v1} {max(b13+pad, b13-tb13+tr)} {v1} {max(b13+pad, b13-tb13+tr)+tr} 0
+ {b14-tb14} 0 {b14-tb14+tr} {v1} {max(b14+pad, b14-tb14+tr)} {v1} {max(b14+pad, b14-tb14+tr)+tr} 0
+ {b15-tb15} 0 {b15-tb15+tr} {v1} {max(b15+pad, b15-tb15+tr)} {v1} {max(b15+pad, b15-tb15+tr)+tr} 0
+ {b16-tb16} 0 {b16-tb16+tr} {v1} {max(b16+pad, b16-tb16+tr)} {v1} {max(b16+pad, b16-tb16+tr)+tr} 0
+ {b17-tb17} 0 {b17-tb17+tr} {v1} {max(b17+pad, b17-tb17+tr)} {v1} {max(b17+pad, b17-tb17+tr)+tr} 0
+ {b18-tb18} 0 {b18-tb18+tr} {v1} {max(b18+pad, b18-tb18+tr)} {v1} {max(b18+pad, b18-tb18+tr)+tr} 0
+ {b19-tb19} 0 {b19-tb19+tr} {v1} {max(b19+pad, b19-tb19+tr)} {v1} {max(b19+pad, b19-tb19+tr)+tr} 0
+ {b20-tb20} 0 {b20-tb20+tr} {v1} {max(b20+pad, b20-tb20+tr)} {v1} {max(b20+pad, b20-tb20+tr)+tr} 0
+ {b21-tb21} 0 {b21-tb21+tr} {v1} {max(b21+pad, b21-tb21+tr)} {v1} {max(b21+pad, b21-tb21+tr)+tr} 0
+ {b22-tb22} 0 {b22-tb22+tr} {v1} {max(b22+pad, b22-tb22+tr)} {v1} {max(b22+pad, b22-tb22+tr)+tr} 0
+ {b23-tb23} 0 {b23-tb23+tr} {v1} {max(b23+pad, b23-tb23+tr)} {v1} {max(b23+pad, b23-tb23+tr)+tr} 0
+ {b24-tb24} 0 {b24-tb24+tr} {v1} {max(b24+pad, b24-tb24+tr)} {v1} {max(b24+pad, b24-tb24+tr)+tr} 0
+ {b25-tb25} 0 {b25-tb25+tr} {v1} {max(b25+pad, b25-tb25+tr)} {v1} {max(b25+pad, b25-tb25+tr)+tr} 0
+ {b26-tb26} 0 {b26-tb26+tr} {v1} {max(b26+pad, b26-tb26+tr)} {v1} {max(b26+pad, b26-tb26+tr)+tr} 0
+ {b27-tb27} 0 {b27-tb27+tr} {v1} {max(b27+pad, b27-tb27+tr)} {v1} {max(b27+pad, b27-tb27+tr)+tr} 0)
vst     sts 0 pwl(0 0
+ {b1+pad} 0 {b1+pad+tr} {v1} {b1+pad+rd+per} {v1} {b1+pad+rd+per+tr} 0
+ {b2+pad} 0 {b2+pad+tr} {v1} {b2+pad+rd+per} {v1} {b2+pad+rd+per+tr} 0
+ {b3+pad} 0 {b3+pad+tr} {v1} {b3+pad+rd+per} {v1} {b3+pad+rd+per+tr} 0
+ {b4+pad} 0 {b4+pad+tr} {v1} {b4+pad+rd+per} {v1} {b4+pad+rd+per+tr} 0
+ {b5+pad} 0 {b5+pad+tr} {v1} {b5+pad+rd+per} {v1} {b5+pad+rd+per+tr} 0
+ {b6+pad} 0 {b6+pad+tr} {v1} {b6+pad+rd+per} {v1} {b6+pad+rd+per+tr} 0
+ {b7+pad} 0 {b7+pad+tr} {v1} {b7+pad+rd+per} {v1} {b7+pad+rd+per+tr} 0
+ {b8+pad} 0 {b8+pad+tr} {v1} {b8+pad+rd+per} {v1} {b8+pad+rd+per+tr} 0
+ {b9+pad} 0 {b9+pad+tr} {v1} {b9+pad+rd+per} {v1} {b9+pad+rd+per+tr} 0
+ {b10+pad} 0 {b10+pad+tr} {v1} {b10+pad+rd+per} {v1} {b10+pad+rd+per+tr} 0
+ {b11+pad} 0 {b11+pad+tr} {v1} {b11+pad+rd+per} {v1} {b11+pad+rd+per+tr} 0
+ {b12+pad} 0 {b12+pad+tr} {v1} {b12+pad+rd+per} {v1} {b12+pad+rd+per+tr} 0
+ {b13+pad} 0 {b13+pad+tr} {v1} {b13+pad+rd+per} {v1} {b13+pad+rd+per+tr} 0
+ {b14+pad} 0 {b14+pad+tr} {v1} {b14+pad+rd+per} {v1} {b14+pad+rd+per+tr} 0
+ {b15+pad} 0 {b15+pad+tr} {v1} {b15+pad+rd+per} {v1} {b15+pad+rd+per+tr} 0
+ {b16+pad} 0 {b16+pad+tr} {v1} {b16+pad+rd+per} {v1} {b16+pad+rd+per+tr} 0
+ {b17+pad} 0 {b17+pad+tr} {v1} {b17+pad+rd+per} {v1} {b17+pad+rd+per+tr} 0
+ {b18+pad} 0 {b18+pad+tr} {v1} {b18+pad+rd+per} {v1} {b18+pad+rd+per+tr} 0
+ {b19+pad} 0 {b19+pad+tr} {v1} {b19+pad+rd+per} {v1} {b19+pad+rd+per+tr} 0
+ {b20+pad} 0 {b20+pad+tr} {v1} {b20+pad+rd+per} {v1} {b20+pad+rd+per+tr} 0
+ {b21+pad} 0 {b21+pad+tr} {v1} {b21+pad+rd+per} {v1} {b21+pad+rd+per+tr} 0
+ {b22+pad} 0 {b22+pad+tr} {v1} {b22+pad+rd+per} {v1} {b22+pad+rd+per+tr} 0
+ {b23+pad} 0 {b23+pad+tr} {v1} {b23+pad+rd+per} {v1} {b23+pad+rd+per+tr} 0
+ {b24+pad} 0 {b24+pad+tr} {v1} {b24+pad+rd+per} {v1} {b24+pad+rd+per+tr} 0
+ {b25+pad} 0 {b25+pad+tr} {v1} {b25+pad+rd+per} {v1} {b25+pad+rd+per+tr} 0
+ {b26+pad} 0 {b26+pad+tr} {v1} {b26+pad+rd+per} {v1} {b26+pad+rd+per+tr} 0
+ {b27+pad} 0 {b27+pad+tr} {v1} {b27+pad+rd+per} {v1} {b27+pad+rd+per+tr} 0)
* precharge and offset storage open at the front window and close after the read
vpre    pres 0 pwl(0 {v1}
+ {r1-tf1} {v1} {r1-tf1+tr} 0 {b1+pad+rd+per} 0 {b1+pad+rd+per+tr} {v1}
+ {r2-tf2} {v1} {r2-tf2+tr} 0 {b2+pad+rd+per} 0 {b2+pad+rd+per+tr} {v1}
+ {r3-tf3} {v1} {r3-tf3+tr} 0 {b3+pad+rd+per} 0 {b3+pad+rd+per+tr} {v1}
+ {r4-tf4} {v1} {r4-tf4+tr} 0 {b4+pad+rd+per} 0 {b4+pad+rd+per+tr} {v1}
+ {r5-tf5} {v1} {r5-tf5+tr} 0 {b5+pad+rd+per} 0 {b5+pad+rd+per+tr} {v1}
+ {r6-tf6} {v1} {r6-tf6+tr} 0 {b6+pad+rd+per} 0 {b6+pad+rd+per+tr} {v1}
+ {r7-tf7} {v1} {r7-tf7+tr} 0 {b7+pad+rd+per} 0 {b7+pad+rd+per+tr} {v1}
+ {r8-tf8} {v1} {r8-tf8+tr} 0 {b8+pad+rd+per} 0 {b8+pad+rd+per+tr} {v1}
+ {r9-tf9} {v1} {r9-tf9+tr} 0 {b9+pad+rd+per} 0 {b9+pad+rd+per+tr} {v1}
+ {r10-tf10} {v1} {r10-tf10+tr} 0 {b10+pad+rd+per} 0 {b10+pad+rd+per+tr} {v1}
+ {r11-tf11} {v1} {r11-tf11+tr} 0 {b11+pad+rd+per} 0 {b11+pad+rd+per+tr} {v1}
+ {r12-tf12} {v1} {r12-tf12+tr} 0 {b12+pad+rd+per} 0 {b12+pad+rd+per+tr} {v1}
+ {r13-tf13} {v1} {r13-tf13+tr} 0 {b13+pad+rd+per} 0 {b13+pad+rd+per+tr} {v1}
+ {r14-tf14} {v1} {r14-tf14+tr} 0 {b14+pad+rd+per} 0 {b14+pad+rd+per+tr} {v1}
+ {r15-tf15} {v1} {r15-tf15+tr} 0 {b15+pad+rd+per} 0 {b15+pad+rd+per+tr} {v1}
+ {r16-tf16} {v1} {r16-tf16+tr} 0 {b16+pad+rd+per} 0 {b16+pad+rd+per+tr} {v1}
+ {r17-tf17} {v1} {r17-tf17+tr} 0 {b17+pad+rd+per} 0 {b17+pad+rd+per+tr} {v1}
+ {r18-tf18} {v1} {r18-tf18+tr} 0 {b18+pad+rd+per} 0 {b18+pad+rd+per+tr} {v1}
+ {r19-tf19} {v1} {r19-tf19+tr} 0 {b19+pad+rd+per} 0 {b19+pad+rd+per+tr} {v1}
+ {r20-tf20} {v1} {r20-tf20+tr} 0 {b20+pad+rd+per} 0 {b20+pad+rd+per+tr} {v1}
+ {r21-tf21} {v1} {r21-tf21+tr} 0 {b21+pad+rd+per} 0 {b21+pad+rd+per+tr} {v1}
+ {r22-tf22} {v1} {r22-tf22+tr} 0 {b22+pad+rd+per} 0 {b22+pad+rd+per+tr} {v1}
+ {r23-tf23} {v1} {r23-tf23+tr} 0 {b23+pad+rd+per} 0 {b23+pad+rd+per+tr} {v1}
+ {r24-tf24} {v1} {r24-tf24+tr} 0 {b24+pad+rd+per} 0 {b24+pad+rd+per+tr} {v1}
+ {r25-tf25} {v1} {r25-tf25+tr} 0 {b25+pad+rd+per} 0 {b25+pad+rd+per+tr} {v1}
+ {r26-tf26} {v1} {r26-tf26+tr} 0 {b26+pad+rd+per} 0 {b26+pad+rd+per+tr} {v1}
+ {r27-tf27} {v1} {r27-tf27+tr} 0 {b27+pad+rd+per} 0 {b27+pad+rd+per+tr} {v1})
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

* ---- read times and fine times ------------------------------------------------------
.csparam tend = {tend}
.csparam per  = {per}
.csparam m1  = {b1+pad+rd}
.csparam xf1  = {tf1}
.csparam xb1  = {tb1}
.csparam xk1  = {k1}
.csparam m2  = {b2+pad+rd}
.csparam xf2  = {tf2}
.csparam xb2  = {tb2}
.csparam xk2  = {k2}
.csparam m3  = {b3+pad+rd}
.csparam xf3  = {tf3}
.csparam xb3  = {tb3}
.csparam xk3  = {k3}
.csparam m4  = {b4+pad+rd}
.csparam xf4  = {tf4}
.csparam xb4  = {tb4}
.csparam xk4  = {k4}
.csparam m5  = {b5+pad+rd}
.csparam xf5  = {tf5}
.csparam xb5  = {tb5}
.csparam xk5  = {k5}
.csparam m6  = {b6+pad+rd}
.csparam xf6  = {tf6}
.csparam xb6  = {tb6}
.csparam xk6  = {k6}
.csparam m7  = {b7+pad+rd}
.csparam xf7  = {tf7}
.csparam xb7  = {tb7}
.csparam xk7  = {k7}
.csparam m8  = {b8+pad+rd}
.csparam xf8  = {tf8}
.csparam xb8  = {tb8}
.csparam xk8  = {k8}
.csparam m9  = {b9+pad+rd}
.csparam xf9  = {tf9}
.csparam xb9  = {tb9}
.csparam xk9  = {k9}
.csparam m10 = {b10+pad+rd}
.csparam xf10 = {tf10}
.csparam xb10 = {tb10}
.csparam xk10 = {k10}
.csparam m11 = {b11+pad+rd}
.csparam xf11 = {tf11}
.csparam xb11 = {tb11}
.csparam xk11 = {k11}
.csparam m12 = {b12+pad+rd}
.csparam xf12 = {tf12}
.csparam xb12 = {tb12}
.csparam xk12 = {k12}
.csparam m13 = {b13+pad+rd}
.csparam xf13 = {tf13}
.csparam xb13 = {tb13}
.csparam xk13 = {k13}
.csparam m14 = {b14+pad+rd}
.csparam xf14 = {tf14}
.csparam xb14 = {tb14}
.csparam xk14 = {k14}
.csparam m15 = {b15+pad+rd}
.csparam xf15 = {tf15}
.csparam xb15 = {tb15}
.csparam xk15 = {k15}
.csparam m16 = {b16+pad+rd}
.csparam xf16 = {tf16}
.csparam xb16 = {tb16}
.csparam xk16 = {k16}
.csparam m17 = {b17+pad+rd}
.csparam xf17 = {tf17}
.csparam xb17 = {tb17}
.csparam xk17 = {k17}
.csparam m18 = {b18+pad+rd}
.csparam xf18 = {tf18}
.csparam xb18 = {tb18}
.csparam xk18 = {k18}
.csparam m19 = {b19+pad+rd}
.csparam xf19 = {tf19}
.csparam xb19 = {tb19}
.csparam xk19 = {k19}
.csparam m20 = {b20+pad+rd}
.csparam xf20 = {tf20}
.csparam xb20 = {tb20}
.csparam xk20 = {k20}
.csparam m21 = {b21+pad+rd}
.csparam xf21 = {tf21}
.csparam xb21 = {tb21}
.csparam xk21 = {k21}
.csparam m22 = {b22+pad+rd}
.csparam xf22 = {tf22}
.csparam xb22 = {tb22}
.csparam xk22 = {k22}
.csparam m23 = {b23+pad+rd}
.csparam xf23 = {tf23}
.csparam xb23 = {tb23}
.csparam xk23 = {k23}
.csparam m24 = {b24+pad+rd}
.csparam xf24 = {tf24}
.csparam xb24 = {tb24}
.csparam xk24 = {k24}
.csparam m25 = {b25+pad+rd}
.csparam xf25 = {tf25}
.csparam xb25 = {tb25}
.csparam xk25 = {k25}
.csparam m26 = {b26+pad+rd}
.csparam xf26 = {tf26}
.csparam xb26 = {tb26}
.csparam xk26 = {k26}
.csparam m27 = {b27+pad+rd}
.csparam xf27 = {tf27}
.csparam xb27 = {tb27}
.csparam xk27 = {k27}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xcore.cf)
tran 20p $&tend 0 0.5n

* ---- cf of each case ----------------------------------------------------------------
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
  let ta = m$j
  let tz = ta + per
  let res = -1
  meas tran res avg v(xcore.cf) from=$&ta to=$&tz
  if res lt 0
    echo "cf of case $j was not read"
    quit 1
  end
  let f = xf$j*1e9
  let b = xb$j*1e9
  let k = xk$j
  echo "case $j: tf $&f ns, tb $&b ns, k $&k, cf $&res V"
end
.endc
.end
