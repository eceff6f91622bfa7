* ----------------------------------------------------------------------------
* tdc_follower.spice   up-idle node follower of the cf voltage
* ----------------------------------------------------------------------------
* The follower is split into an amplifier and its feedback joint so that the
* loop-gain bench can break the joint. Only tdc_follower is instantiated in
* the core.

* ============================================================================
* Two-stage Miller amplifier
* ============================================================================
.subckt tdc_follower_amp vdda vssa vbn vcn inp inn out

* ---- tail --------------------------------------------------------------------
* 3.3 uA. No cascode, because the pair must work from an input of 0.456 V.
xmt     ntl  vbn  vssa vssa sg13_lv_nmos w=17u l=20u as=5.78p ad=5.78p ps=34.68u pd=34.68u

* ---- input pair --------------------------------------------------------------
* 2 um2 of gate on cf, 5 fF of input capacitance, W/L 8 for a low gate voltage
xm1     nm   inn  ntl  vssa sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2     o1   inp  ntl  vssa sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- mirror load -------------------------------------------------------------
xm3     nm   nm   vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4     o1   nm   vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- output source -----------------------------------------------------------
* four copies of the load device, 8.7 uA while the up current flows in
xm5a    out  o1   vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm5b    out  o1   vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm5c    out  o1   vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm5d    out  o1   vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- output sink -------------------------------------------------------------
* 15.9 uA takes the 7.1 uA up current and leaves 8.7 uA in the source, which
* brings o1 within 35 mV of the mirror's gate and the offset below 2 mV
xm6     n6   vbn  vssa vssa sg13_lv_nmos w=59u l=20u as=20.06p ad=20.06p ps=118.68u pd=118.68u
xm6c    out  vcn  n6   vssa sg13_lv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ---- compensation ------------------------------------------------------------
* 13 kohm, above 1/gm of the output (10 kohm), keeps the zero above 100 MHz
xrz     o1   nz   vssa rppd w=1u l=50u
* 0.26 pF for 20 MHz of unity gain
xcc     nz   out  cap_cmim w=13u l=13u

.ends tdc_follower_amp

* ============================================================================
* Follower
* ============================================================================
.subckt tdc_follower vdda vssa vbn vcn inp out

xamp    vdda vssa vbn vcn inp out out tdc_follower_amp

.ends tdc_follower
