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
* The load on vchg is 5 pF of gate decoupling in tdc_switches, and 7.6 pF with
* Cf and Cst on it during precharge. The output pole sits near 13 MHz, and the
* Miller zero is placed below it. With precharge off the phase margin falls
* under 55 degrees if that decoupling drops below about 3 pF, and the loop
* oscillates without it.
.subckt tdc_vbuf_amp vdda vssa vbn vcn inp inn out

* ---- tail --------------------------------------------------------------------
* 12 uA, and at L 20u it moves by less than 3 % over the corners
xmt     ntc  vbn  vssa vssa sg13_lv_nmos w=52u l=20u as=17.7p ad=17.7p ps=104.7u pd=104.7u
* wide cascode, so the bottom drain stays near 0.44 V
xmtc    ntl  vcn  ntc  vssa sg13_lv_nmos w=52u l=1u as=17.7p ad=17.7p ps=104.7u pd=104.7u

* ---- input pair --------------------------------------------------------------
* 16 um2 each for 1.7 mV offset sigma, gm 97 uS at 6 uA
xm1     nm   inn  ntl  vssa sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2     o1   inp  ntl  vssa sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ---- mirror load -------------------------------------------------------------
* L 0.5u keeps the gate load on o1 small, which sets the third pole
xm3     nm   nm   vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4     o1   nm   vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- output source -----------------------------------------------------------
* Eight copies of the load device carry 49 uA, eight times the branch current,
* so o1 sits at the mirror's gate voltage and the systematic offset stays
* below 0.3 mV. One wide device has another threshold and gave 5 mV.
* gm 0.6 mS puts the output pole near 13 MHz with precharge on.
xm5a    out  o1   vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5b    out  o1   vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5c    out  o1   vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5d    out  o1   vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5e    out  o1   vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5f    out  o1   vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5g    out  o1   vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5h    out  o1   vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- output sink -------------------------------------------------------------
* 47 uA, so the source still carries 30 uA while the front window is open and
* vchg returns 16.4 uA of idle up current
xm6     n6   vbn  vssa vssa sg13_lv_nmos w=100u l=10u as=34p ad=34p ps=200.7u pd=200.7u
xm6c    out  vcn  n6   vssa sg13_lv_nmos w=100u l=1u as=34p ad=34p ps=200.7u pd=200.7u

* ---- compensation ------------------------------------------------------------
* 23 kohm, far above 1/gm of the output stage (1.7 kohm)
xrz     o1   nz   vssa rppd w=1u l=90u
* 0.87 pF: 15 MHz of unity gain with precharge on, and a zero near 8 MHz,
* below the output pole in every state
xcc     nz   out  cap_cmim w=24u l=24u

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
