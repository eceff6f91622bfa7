* ----------------------------------------------------------------------------
* tdc_vbuf.spice   Vchg reference buffer at 0.70 VDDA
* ----------------------------------------------------------------------------
* The buffer is split into its divider and its amplifier so that the loop-gain
* bench can break the feedback joint, which tdc_vbuf makes inside. Only
* tdc_vbuf is instantiated in the core.

* ============================================================================
* Reference divider
* ============================================================================
.subckt tdc_vbuf_ref vdda vssa ref

* ten equal rhigh units, 3 above the tap and 7 below, 2.2 uA at 1.2 V
* 2 x 80 um units give 0.8 mV of mismatch sigma at the tap
xrt1   vdda nt1  vssa rhigh w=2u l=80u
xrt2   nt1  nt2  vssa rhigh w=2u l=80u
xrt3   nt2  ref  vssa rhigh w=2u l=80u
xrb1   ref  nb1  vssa rhigh w=2u l=80u
xrb2   nb1  nb2  vssa rhigh w=2u l=80u
xrb3   nb2  nb3  vssa rhigh w=2u l=80u
xrb4   nb3  nb4  vssa rhigh w=2u l=80u
xrb5   nb4  nb5  vssa rhigh w=2u l=80u
xrb6   nb5  nb6  vssa rhigh w=2u l=80u
xrb7   nb6  vssa vssa rhigh w=2u l=80u

.ends tdc_vbuf_ref

* ============================================================================
* Two-stage Miller amplifier
* ============================================================================
.subckt tdc_vbuf_amp vdda vssa vbn vcn inp inn out

* ---- tail --------------------------------------------------------------------
* 10 uA, and at L 20u it moves by less than 7 % over the corners
xmt     ntc  vbn  vssa vssa sg13_lv_nmos w=40u l=20u as=13.6p ad=13.6p ps=80.68u pd=80.68u
* wide cascode, so the bottom drain stays above 0.25 V
xmtc    ntl  vcn  ntc  vssa sg13_lv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u

* ---- input pair --------------------------------------------------------------
* 16 um2 each for 1.7 mV offset sigma, gm 86 uS at 5 uA
xm1     nm   inn  ntl  vssa sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2     o1   inp  ntl  vssa sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ---- mirror load -------------------------------------------------------------
* L 0.5u keeps the gate load on o1 small, which sets the second pole
xm3     nm   nm   vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4     o1   nm   vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- output source -----------------------------------------------------------
* Eight copies of the load device carry 37 uA, eight times the branch current,
* so o1 sits at the mirror's gate voltage and the systematic offset stays
* below 0.3 mV. One wide device has another threshold and gave 5 mV.
xm5a    out  o1   vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5b    out  o1   vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5c    out  o1   vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5d    out  o1   vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5e    out  o1   vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5f    out  o1   vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5g    out  o1   vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5h    out  o1   vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- output sink -------------------------------------------------------------
* 29 uA, so the source still carries 29 uA when the idle sinks leave vchg
xm6     n6   vbn  vssa vssa sg13_lv_nmos w=60u l=10u as=20.4p ad=20.4p ps=120.68u pd=120.68u
xm6c    out  vcn  n6   vssa sg13_lv_nmos w=60u l=1u as=20.4p ad=20.4p ps=120.68u pd=120.68u

* ---- compensation ------------------------------------------------------------
* 7.8 kohm, above 1/gm of the output (2 kohm), puts the zero near 55 MHz
xrz     o1   nz   vssa rppd w=1u l=30u
* 0.49 pF: 20 MHz of unity gain and 20 V/us from the 10 uA tail
xcc     nz   out  cap_cmim w=18u l=18u

* ---- wire to the core --------------------------------------------------------
xwout   out  vssa cparasitic c=50f

.ends tdc_vbuf_amp

* ============================================================================
* Buffer
* ============================================================================
.subckt tdc_vbuf vdda vssa vbn vcn vchg

xref    vdda vssa ref tdc_vbuf_ref
xamp    vdda vssa vbn vcn ref vchg vchg tdc_vbuf_amp

.ends tdc_vbuf
