* ----------------------------------------------------------------------------
* tdc_switches.spice   steering cascodes, precharge switches, balance
* ----------------------------------------------------------------------------
* Each source is steered at its cascode gates: one cascode has its drain on
* cf or cst, its twin on vchg, and the window moves the bias between them.
* The mirror drains never jump, so a window that opens carries only the
* cascode's overlap charge, the same in every conversion. Every device on cf
* has four copies on cst in the same state.

.subckt tdc_switches vdda vssa vcn vcp iup idn ist vchg cf cst up_en dn_en
+ st_en pre_en

* ---- logic-level drivers ------------------------------------------------------
xdvdn1  dnb   dn_en vdda vssa sg13g2_inv_1
xdvdn2  dnt   dnb   vdda vssa sg13g2_inv_1
xdvup1  upb   up_en vdda vssa sg13g2_inv_1
xdvup2  upt   upb   vdda vssa sg13g2_inv_1
xdvst1  stb   st_en vdda vssa sg13g2_inv_1
xdvst2  stt   stb   vdda vssa sg13g2_inv_1
* precharge gates carry 31 um of PMOS
xdvpr1  preb  pre_en vdda vssa sg13g2_inv_4

* ---- cascode gate drivers, NMOS cascodes --------------------------------------
* Each gate goes up to vcn through a strong PMOS, its well on vcn to keep the
* threshold low, and down to vssa through a weak NMOS. The twin that turns on
* is then always ahead of the one that turns off, so the mirror drain never
* loses its path.
xmgdcp  gdc   dnb  vcn  vcn  sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmgdcn  gdc   dnb  vssa vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgdvp  gdv   dnt  vcn  vcn  sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmgdvn  gdv   dnt  vssa vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the stretch cascodes are an eighth of the size
xmgscp  gsc   stb  vcn  vcn  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgscn  gsc   stb  vssa vssa sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgsvp  gsv   stt  vcn  vcn  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgsvn  gsv   stt  vssa vssa sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- cascode gate drivers, PMOS cascodes ----------------------------------------
* The same for the up pair: strong NMOS down to vcp, weak PMOS up to vdda.
xmgucp  guc   upt  vdda vdda sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgucn  guc   upt  vcp  vssa sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmguvp  guv   upb  vdda vdda sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmguvn  guv   upb  vcp  vssa sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ---- bias decoupling ------------------------------------------------------------
* Every gate that turns on takes about 10 fC from its bias line. 10 pF of
* gate holds the step to 1 mV, and the bias recovers between conversions.
xmcvcn  vssa  vcn  vssa vssa sg13_lv_nmos w=26u l=26u as=8.84p ad=8.84p ps=52.68u pd=52.68u
xmcvcp  vdda  vcp  vdda vdda sg13_lv_pmos w=26u l=26u as=8.84p ad=8.84p ps=52.68u pd=52.68u
* The dumps swing the current into vchg by 19 uA when a window opens. The
* precharge buffer's loop also needs at least 3 pF here with precharge off.
xmcvch  vssa  vchg vssa vssa sg13_lv_nmos w=20u l=20u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ---- down steering cascodes ---------------------------------------------------
* eight fingers of the stretch cascode, so both bottom drains sit alike; L
* 0.25u keeps the charge that each turn-on takes from vcn near 10 fC
xmsdc   cf    gdc  idn  vssa sg13_lv_nmos w=5u l=0.25u ng=8 as=1.1375p ad=0.95p ps=9.89u pd=8.04u
xmsdv   vchg  gdv  idn  vssa sg13_lv_nmos w=5u l=0.25u ng=8 as=1.1375p ad=0.95p ps=9.89u pd=8.04u

* ---- stretch steering cascodes ---------------------------------------------------
xmssc   cst   gsc  ist  vssa sg13_lv_nmos w=0.625u l=0.25u as=0.2125p ad=0.2125p ps=1.93u pd=1.93u
xmssv   vchg  gsv  ist  vssa sg13_lv_nmos w=0.625u l=0.25u as=0.2125p ad=0.2125p ps=1.93u pd=1.93u

* ---- up steering cascodes --------------------------------------------------------
xmsuc   cf    guc  iup  vdda sg13_lv_pmos w=5u l=0.25u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmsuv   vchg  guv  iup  vdda sg13_lv_pmos w=5u l=0.25u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ---- precharge ---------------------------------------------------------------------
* PMOS only: vchg sits 0.3 vdda below the rail, too little gate drive for NMOS.
* Cst's switch is four copies of Cf's, so the release step is equal on both.
xmpcf   cf    preb vchg vdda sg13_lv_pmos w=3.1u l=0.13u as=1.05p ad=1.05p ps=6.88u pd=6.88u
xmpcs1  cst   preb vchg vdda sg13_lv_pmos w=3.1u l=0.13u as=1.05p ad=1.05p ps=6.88u pd=6.88u
xmpcs2  cst   preb vchg vdda sg13_lv_pmos w=3.1u l=0.13u as=1.05p ad=1.05p ps=6.88u pd=6.88u
xmpcs3  cst   preb vchg vdda sg13_lv_pmos w=3.1u l=0.13u as=1.05p ad=1.05p ps=6.88u pd=6.88u
xmpcs4  cst   preb vchg vdda sg13_lv_pmos w=3.1u l=0.13u as=1.05p ad=1.05p ps=6.88u pd=6.88u

* ---- cst copies of the cf cascodes --------------------------------------------------
* Off, drains on cst and sources on the mirror drains, as the cf cascodes
* sit between windows, so that their leakage at ff_hot is as small. They add
* the junction and overlap of three down
* cascodes and of a fourth less the stretch cascode (six of its eight
* fingers, whose drain matches the remaining seven's), and of four up
* cascodes.
xmbn1   cst   vssa idn  vssa sg13_lv_nmos w=5u l=0.25u ng=8 as=1.1375p ad=0.95p ps=9.89u pd=8.04u
xmbn2   cst   vssa idn  vssa sg13_lv_nmos w=5u l=0.25u ng=8 as=1.1375p ad=0.95p ps=9.89u pd=8.04u
xmbn3   cst   vssa idn  vssa sg13_lv_nmos w=5u l=0.25u ng=8 as=1.1375p ad=0.95p ps=9.89u pd=8.04u
xmbn4   cst   vssa idn  vssa sg13_lv_nmos w=3.75u l=0.25u ng=6 as=0.9125p ad=0.7125p ps=7.39u pd=6.03u
xmbp1   cst   vdda iup  vdda sg13_lv_pmos w=5u l=0.25u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmbp2   cst   vdda iup  vdda sg13_lv_pmos w=5u l=0.25u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmbp3   cst   vdda iup  vdda sg13_lv_pmos w=5u l=0.25u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmbp4   cst   vdda iup  vdda sg13_lv_pmos w=5u l=0.25u as=1.7p ad=1.7p ps=10.68u pd=10.68u

.ends tdc_switches
