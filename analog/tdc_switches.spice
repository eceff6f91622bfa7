* ----------------------------------------------------------------------------
* tdc_switches.spice   steering cascodes, precharge switches, balance
* ----------------------------------------------------------------------------
* The down and up sources are steered at their cascode gates: one cascode has
* its drain on cf, its twin on vchg, and the window moves the bias between
* them. The stretch source keeps one cascode that never switches and is
* steered at its drain, because the Vt offset of twins moved ist and its
* 0.8 pF at every ramp start. The mirror drains never jump, so a window that
* opens carries only switch charge, the same in every conversion. Every
* device on cf has four copies on cst in the same state.

.subckt tdc_switches vdda vssa vcn vcd vcp iup idn ist vchg cf cst up_en dn_en
+ st_en pre_en

* ---- logic-level drivers ------------------------------------------------------
* Window drivers are fourfold, because a back window can be a few hundred
* picoseconds long and a single-size pair lost it whole at ss_cold on the
* extracted core. Down and up stay alike so that their delays cancel.
xdvdn1  dnb   dn_en vdda vssa sg13g2_inv_4
xdvdn2  dnt   dnb   vdda vssa sg13g2_inv_4
xdvup1  upb   up_en vdda vssa sg13g2_inv_4
xdvup2  upt   upb   vdda vssa sg13g2_inv_4
xdvst1  stb   st_en vdda vssa sg13g2_inv_1
xdvst2  stt   stb   vdda vssa sg13g2_inv_1
* precharge gates carry 31 um of PMOS
xdvpr1  preb  pre_en vdda vssa sg13g2_inv_4

* ---- cascode gate drivers, NMOS cascodes --------------------------------------
* Each gate goes up to vcd, the drivers' own copy of vcn, through a strong
* PMOS, its well on vcd to keep the threshold low, and down to vssa through a
* weak NMOS. The twin that turns on is then always ahead of the one that turns
* off, so the mirror drain never loses its path.
xmgdcp  gdc   dnb  vcd  vcd  sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmgdcn  gdc   dnb  vssa vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgdvp  gdv   dnt  vcd  vcd  sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmgdvn  gdv   dnt  vssa vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- cascode gate drivers, PMOS cascodes ----------------------------------------
* The same for the up pair: strong NMOS down to vcp, weak PMOS up to vdda.
xmgucp  guc   upt  vdda vdda sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgucn  guc   upt  vcp  vssa sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmguvp  guv   upb  vdda vdda sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmguvn  guv   upb  vcp  vssa sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ---- bias decoupling ------------------------------------------------------------
* Every gate that turns on takes about 10 fC from its bias line. 10 pF of
* gate holds the step to a few mV, and the bias recovers between conversions.
xmcvcn  vssa  vcd  vssa vssa sg13_lv_nmos w=26u l=26u as=8.84p ad=8.84p ps=52.68u pd=52.68u
xmcvcp  vdda  vcp  vdda vdda sg13_lv_pmos w=26u l=26u as=8.84p ad=8.84p ps=52.68u pd=52.68u
* The dumps swing the current into vchg by 19 uA when a window opens. The
* precharge buffer's loop also needs at least 3 pF here with precharge off.
xmcvch  vssa  vchg vssa vssa sg13_lv_nmos w=20u l=20u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ---- down steering cascodes ---------------------------------------------------
* eight fingers of the stretch cascode, so both bottom drains sit alike; L
* 0.25u keeps the charge that each turn-on takes from vcn near 10 fC
xmsdc   cf    gdc  idn  vssa sg13_lv_nmos w=5u l=0.25u ng=8 as=1.1375p ad=0.95p ps=9.89u pd=8.04u
xmsdv   vchg  gdv  idn  vssa sg13_lv_nmos w=5u l=0.25u ng=8 as=1.1375p ad=0.95p ps=9.89u pd=8.04u

* ---- stretch steering at the cascode drain ------------------------------------------
* One finger of the down cascode, its gate always on vcn, so ist never moves.
xmss    nsd   vcn  ist  vssa sg13_lv_nmos w=0.625u l=0.25u as=0.2125p ad=0.2125p ps=1.93u pd=1.93u
* held-off copy: keeps the drain junction on cst that the stretch cascode
* had when it sat on cst, which the balance counts as one down finger
xmssd   cst   vssa ist  vssa sg13_lv_nmos w=0.625u l=0.25u as=0.2125p ad=0.2125p ps=1.93u pd=1.93u
* nsd to cst during the ramp. cst equals vchg when the ramp starts, so nsd
* does not jump. W 4u in two fingers holds the drop below 20 mV near
* cst = 0.6 V at ss_cold, where W 1u dropped 130 mV and took the cascode
* near triode; the PMOS well on nsd removes its body effect. The shared
* middle diffusion is on cst, and its junction to the well on nsd sits
* across the closed gate.
xmstsn  cst   stt  nsd  vssa sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmstsp  cst   stb  nsd  nsd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* nsd to vchg between ramps, where the current has no accuracy to keep
xmstvn  vchg  stb  nsd  vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmstvp  vchg  stt  nsd  vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
* cascodes and of a fourth less the held-off stretch copy xmssd (six of its
* eight fingers, whose drain matches the remaining seven's), and of four up
* cascodes. The transmission gates and nsd, which join cst only during the
* ramp, are made up by the wiring balance of the drawn core.
xmbn1   cst   vssa idn  vssa sg13_lv_nmos w=5u l=0.25u ng=8 as=1.1375p ad=0.95p ps=9.89u pd=8.04u
xmbn2   cst   vssa idn  vssa sg13_lv_nmos w=5u l=0.25u ng=8 as=1.1375p ad=0.95p ps=9.89u pd=8.04u
xmbn3   cst   vssa idn  vssa sg13_lv_nmos w=5u l=0.25u ng=8 as=1.1375p ad=0.95p ps=9.89u pd=8.04u
xmbn4   cst   vssa idn  vssa sg13_lv_nmos w=3.75u l=0.25u ng=6 as=0.9125p ad=0.7125p ps=7.39u pd=6.03u
xmbp1   cst   vdda iup  vdda sg13_lv_pmos w=5u l=0.25u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmbp2   cst   vdda iup  vdda sg13_lv_pmos w=5u l=0.25u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmbp3   cst   vdda iup  vdda sg13_lv_pmos w=5u l=0.25u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmbp4   cst   vdda iup  vdda sg13_lv_pmos w=5u l=0.25u as=1.7p ad=1.7p ps=10.68u pd=10.68u

.ends tdc_switches
