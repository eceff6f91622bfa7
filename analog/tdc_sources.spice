* ----------------------------------------------------------------------------
* tdc_sources.spice   up, down and stretch mirror devices
* ----------------------------------------------------------------------------
* One NMOS unit is W 20u L 30u (600 um2) at 2.34 uA, gm/Id near 12 /V at tt.
* idn, ist and iup are the drains under the steering cascodes in
* tdc_switches, which hold them still whichever way the current goes.

.subckt tdc_sources vdda vssa vbn vcn vbp vcp iup idn ist npd

* ---- down source, 8 units ------------------------------------------------
xmdn1   idn  vbn vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmdn2   idn  vbn vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmdn3   idn  vbn vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmdn4   idn  vbn vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmdn5   idn  vbn vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmdn6   idn  vbn vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmdn7   idn  vbn vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmdn8   idn  vbn vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ---- stretch source, 1 unit ----------------------------------------------
xmst    ist  vbn vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ---- stretch node balance --------------------------------------------------
* A cascode's source moves by about 4 % of its drain's swing, so while a
* window is open the charge of idn or iup costs cf part of its current, about
* 10 fF of apparent load on cf (ledger bench). The stretch cascode is a finger
* of the down cascode, so junction copies on ist that hold four times the
* mean of the idn and iup loads give cst the same loss in proportion. Drain
* and source are both on ist, so the copies do not leak.
xmjs1   ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs2   ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs3   ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs4   ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs5   ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs6   ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs7   ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs8   ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs9   ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs10  ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs11  ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs12  ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs13  ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs14  ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs15  ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs16  ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs17  ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs18  ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs19  ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs20  ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs21  ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs22  ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs23  ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs24  ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs25  ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs26  ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs27  ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs28  ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs29  ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjs30  ist  vssa ist  vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmjsc   ist  vssa ist  vssa sg13_lv_nmos w=13u l=0.13u as=4.42p ad=4.42p ps=26.68u pd=26.68u

* ---- source end dummies --------------------------------------------------
xmxn1   vssa vssa vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmxn2   vssa vssa vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ---- up feeder, 8 units into the PMOS mirror ------------------------------
xmfd1   nfd  vbn vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmfd2   nfd  vbn vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmfd3   nfd  vbn vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmfd4   nfd  vbn vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmfd5   nfd  vbn vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmfd6   nfd  vbn vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmfd7   nfd  vbn vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmfd8   nfd  vbn vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* the steering cascodes' density, so the feeder's bottom drain sits as idn
xmfdc   pgate vcn nfd vssa sg13_lv_nmos w=5u l=0.25u ng=8 as=1.1375p ad=0.95p ps=9.89u pd=8.04u

* ---- PMOS mirror, low-voltage cascode -------------------------------------
* 550 um2 a side for matching, W/L for gm/Id near 11 /V at 18.75 uA
xmpd    npd  pgate vdda vdda sg13_lv_pmos w=110u l=5u as=37.4p ad=37.4p ps=220.68u pd=220.68u
xmpo    iup  pgate vdda vdda sg13_lv_pmos w=110u l=5u as=37.4p ad=37.4p ps=220.68u pd=220.68u
* input-side copy of the up steering cascode
xmpdc   pgate vcp npd  vdda sg13_lv_pmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* ---- mirror end dummies ----------------------------------------------------
xmpx1   vdda vdda vdda vdda sg13_lv_pmos w=110u l=5u as=37.4p ad=37.4p ps=220.68u pd=220.68u
xmpx2   vdda vdda vdda vdda sg13_lv_pmos w=110u l=5u as=37.4p ad=37.4p ps=220.68u pd=220.68u

.ends tdc_sources
