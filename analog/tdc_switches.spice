* ----------------------------------------------------------------------------
* tdc_switches.spice   steering, precharge switches and their drivers
* ----------------------------------------------------------------------------
* The idle down and stretch currents are steered into vchg and the idle up
* current into a node that the follower holds at the cf voltage, so no node
* jumps when a window opens. Every switch on cst is a copy of one on cf or four
* times its width, to keep the parasitic ratio of cst to cf at 4.

.subckt tdc_switches vdda vssa vbn vcn iup idn ist vchg cf cst up_en dn_en
+ st_en pre_en

* ---- drivers ---------------------------------------------------------------
* each window goes through two kit inverters, one gate per switch of the pair
xdvdn1  dnb   dn_en vdda vssa sg13g2_inv_1
xdvdn2  dnt   dnb   vdda vssa sg13g2_inv_1
xdvup1  upb   up_en vdda vssa sg13g2_inv_1
xdvup2  upt   upb   vdda vssa sg13g2_inv_1
xdvst1  stb   st_en vdda vssa sg13g2_inv_1
xdvst2  stt   stb   vdda vssa sg13g2_inv_1
* precharge gates carry 5 um of PMOS, so a size-2 inverter
xdvpr1  preb  pre_en vdda vssa sg13g2_inv_2

* ---- down steering ---------------------------------------------------------
* 1 um NMOS: 7 uA drops under 10 mV at the bottom of the cf range
xmsdc   cf    dnt  idn  vssa sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsdv   vchg  dnb  idn  vssa sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- stretch steering ------------------------------------------------------
xmssc   cst   stt  ist  vssa sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmssv   vchg  stb  ist  vssa sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- up steering -------------------------------------------------------------
* PMOS, because the top of the cf range is where the up source is short of
* headroom and a PMOS switch is strongest there
xmsuc   cf    upb  iup  vdda sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsud   dump  upt  iup  vdda sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- up-idle follower -------------------------------------------------------
xfol    vdda  vssa vbn vcn cf dump tdc_follower

* ---- precharge -----------------------------------------------------------------
* PMOS only: vchg sits 0.3 vdda below the rail, too little gate drive for NMOS.
* Cst's switch is four copies of Cf's, so the release step is equal on both.
xmpcf   cf    preb vchg vdda sg13_lv_pmos w=1.25u l=0.13u as=0.43p ad=0.43p ps=3.18u pd=3.18u
xmpcs1  cst   preb vchg vdda sg13_lv_pmos w=1.25u l=0.13u as=0.43p ad=0.43p ps=3.18u pd=3.18u
xmpcs2  cst   preb vchg vdda sg13_lv_pmos w=1.25u l=0.13u as=0.43p ad=0.43p ps=3.18u pd=3.18u
xmpcs3  cst   preb vchg vdda sg13_lv_pmos w=1.25u l=0.13u as=0.43p ad=0.43p ps=3.18u pd=3.18u
xmpcs4  cst   preb vchg vdda sg13_lv_pmos w=1.25u l=0.13u as=0.43p ad=0.43p ps=3.18u pd=3.18u

* ---- cst replicas of the cf switch junctions ------------------------------------
* cf carries a down and an up switch junction, cst one stretch junction; seven
* more off copies on cst restore the ratio of 4
xmrn1   cst   vssa vssa vssa sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrn2   cst   vssa vssa vssa sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrn3   cst   vssa vssa vssa sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrp1   cst   vdda vdda vdda sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrp2   cst   vdda vdda vdda sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrp3   cst   vdda vdda vdda sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrp4   cst   vdda vdda vdda sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- estimated wire loads ---------------------------------------------------
xwcf    cf    vssa cparasitic c=3f
xwcst   cst   vssa cparasitic c=12f
xwdump  dump  vssa cparasitic c=2f
xwvchg  vchg  vssa cparasitic c=20f

.ends tdc_switches
