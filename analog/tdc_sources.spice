* ----------------------------------------------------------------------------
* tdc_sources.spice   cascoded up, down and stretch current sources
* ----------------------------------------------------------------------------
* One NMOS unit is W 10u L 40u (400 um2) at 0.89 uA, gm/Id 12.6 /V at tt.
* The area buys 0.25 % sigma for one stretch unit against eight down units.
* The outputs ride with cf or cst while their window is open, so each source
* has one short cascode with a small drain, at equal current density.

.subckt tdc_sources vdda vssa vbn vcn vbp vcp iup idn ist

* ---- down source, 8 units ------------------------------------------------
xmdn1   ndn  vbn vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmdn2   ndn  vbn vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmdn3   ndn  vbn vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmdn4   ndn  vbn vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmdn5   ndn  vbn vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmdn6   ndn  vbn vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmdn7   ndn  vbn vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmdn8   ndn  vbn vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
* eight copies of the stretch cascode, so both bottom drains sit alike
xmdnc1  idn  vcn ndn  vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdnc2  idn  vcn ndn  vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdnc3  idn  vcn ndn  vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdnc4  idn  vcn ndn  vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdnc5  idn  vcn ndn  vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdnc6  idn  vcn ndn  vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdnc7  idn  vcn ndn  vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdnc8  idn  vcn ndn  vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- stretch source, 1 unit ----------------------------------------------
xmst     nst  vbn vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmstc    ist  vcn nst  vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- up feeder, 8 units into the PMOS mirror ------------------------------
xmfd1   nfd  vbn vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmfd2   nfd  vbn vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmfd3   nfd  vbn vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmfd4   nfd  vbn vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmfd5   nfd  vbn vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmfd6   nfd  vbn vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmfd7   nfd  vbn vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmfd8   nfd  vbn vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmfdc1  pgate vcn nfd vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfdc2  pgate vcn nfd vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfdc3  pgate vcn nfd vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfdc4  pgate vcn nfd vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfdc5  pgate vcn nfd vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfdc6  pgate vcn nfd vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfdc7  pgate vcn nfd vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfdc8  pgate vcn nfd vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- PMOS mirror, low-voltage cascode -------------------------------------
* 600 um2 a side for matching, W/L held for gm/Id near 11 /V at 7.1 uA
xmpd     npd  pgate vdda vdda sg13_lv_pmos w=71u l=8.5u as=24.1p ad=24.1p ps=142.7u pd=142.7u
xmpo     npo  pgate vdda vdda sg13_lv_pmos w=71u l=8.5u as=24.1p ad=24.1p ps=142.7u pd=142.7u
* the output cascode is short and narrow, because its drain rides with cf
xmpdc    pgate vcp  npd  vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpoc    iup  vcp  npo  vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- mirror end dummies ----------------------------------------------------
* gates on vbp so the outer fingers see a biased neighbour, no current
xmpx1    vdda vbp  vdda vdda sg13_lv_pmos w=71u l=8.5u as=24.1p ad=24.1p ps=142.7u pd=142.7u
xmpx2    vdda vbp  vdda vdda sg13_lv_pmos w=71u l=8.5u as=24.1p ad=24.1p ps=142.7u pd=142.7u

* ---- estimated wire loads ---------------------------------------------------
xwndn    ndn  vssa cparasitic c=5f
xwnfd    nfd  vssa cparasitic c=5f
xwpg     pgate vssa cparasitic c=5f

.ends tdc_sources
