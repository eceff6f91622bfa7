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
+ st_en pre_en npd

* ---- logic-level drivers ------------------------------------------------------
* The logic pads every window to at least half a period, so no runt reaches
* these cells. Each window enable and a copy delayed by one buffer (dnd, upd)
* make the twins make-before-break on both edges with a fixed skew: the
* cascode that turns on follows the enable at once, the one that turns off
* waits for both. The twin that carries the current is then never cut off,
* and the iup and idn nodes never float, on the opening edge and on the
* closing edge alike.
xdvdnd  dnd   dn_en vdda vssa sg13g2_buf_1
* dnb low: cf twin on, while dn_en or dnd is high
xdvdn1  dnb   dn_en dnd vdda vssa sg13g2_nor2_1
* dnt high: vchg twin off, only while dn_en and dnd are both high
xdvdn2  dnt   dn_en dnd vdda vssa sg13g2_and2_1
xdvupd  upd   up_en vdda vssa sg13g2_buf_1
* upt high: cf twin on, while up_en or upd is high
xdvupn  upn   up_en upd vdda vssa sg13g2_nor2_1
xdvup1  upt   upn   vdda vssa sg13g2_inv_1
* upb low: vchg twin off, only while up_en and upd are both high
xdvup2  upb   up_en upd vdda vssa sg13g2_nand2_1
xdvst1  stb   st_en vdda vssa sg13g2_inv_1
xdvst2  stt   stb   vdda vssa sg13g2_inv_1
* precharge gates carry 31 um of PMOS
xdvpr1  preb  pre_en vdda vssa sg13g2_inv_4

* ---- cascode gate drivers, NMOS cascodes --------------------------------------
* Each gate goes up to vcd, the drivers' own copy of vcn, through a strong
* PMOS, its well on vcd to keep the threshold low, and down to vssa through
* an NMOS of L 0.13u, so that the skew logic, not a weak driver, sets the
* order of the twins. Weak turn-off devices of L 0.5u kept the outgoing twin
* of an 8-finger up cascode conducting for 2 to 3 ns, as long as the
* shortest window (doc/failures, window_charge_up_cascode).
xmgdcp  gdc   dnb  vcd  vcd  sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmgdcn  gdc   dnb  vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgdvp  gdv   dnt  vcd  vcd  sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmgdvn  gdv   dnt  vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- cascode gate drivers, PMOS cascodes ----------------------------------------
* The same for the up pair: strong NMOS down to vcp, and a PMOS of W 1u L
* 0.13u up to vdda, sized for the 4-finger twins' gates as the NMOS above.
xmgucp  guc   upt  vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgucn  guc   upt  vcp  vssa sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmguvp  guv   upb  vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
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
* Four fingers of W 5u: near cf = vchg the up cascode has only 0.1 to 0.2 V
* across it, and one finger sat in the knee there, so iup followed cf by up
* to 0.3 V/V and the charge that iup's 0.2 pF trades at each edge bent the
* back window's charge with cf. W 20u lowers the saturation voltage; with the
* vcp bias moved to match (tdc_bias), iup follows cf by 0.02 to 0.05 V/V
* (DC sweeps of the up path, schematic).
xmsuc   cf    guc  iup  vdda sg13_lv_pmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmsuv   vchg  guv  iup  vdda sg13_lv_pmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* ---- precharge ---------------------------------------------------------------------
* PMOS only: vchg sits 0.3 vdda below the rail, too little gate drive for NMOS.
* Cst's switch is four copies of Cf's, so the release step is equal on both.
xmpcf   cf    preb vchg vdda sg13_lv_pmos w=3.1u l=0.13u as=1.05p ad=1.05p ps=6.88u pd=6.88u
xmpcs1  cst   preb vchg vdda sg13_lv_pmos w=3.1u l=0.13u as=1.05p ad=1.05p ps=6.88u pd=6.88u
xmpcs2  cst   preb vchg vdda sg13_lv_pmos w=3.1u l=0.13u as=1.05p ad=1.05p ps=6.88u pd=6.88u
xmpcs3  cst   preb vchg vdda sg13_lv_pmos w=3.1u l=0.13u as=1.05p ad=1.05p ps=6.88u pd=6.88u
xmpcs4  cst   preb vchg vdda sg13_lv_pmos w=3.1u l=0.13u as=1.05p ad=1.05p ps=6.88u pd=6.88u

* ---- cst copies of the cf cascodes --------------------------------------------------
* Off, drains on cst. The NMOS copies have their sources on idn, as the cf
* cascodes sit between windows, so that their leakage at ff_hot is as small.
* The PMOS copies have theirs on npd, the mirror's input drain, which sits
* at iup's level without carrying iup's edges: on iup their junctions would
* add a third to the charge that iup trades at each window edge. They add
* the junction and overlap of three down
* cascodes and of a fourth less the held-off stretch copy xmssd (six of its
* eight fingers, whose drain matches the remaining seven's), and of four up
* cascodes. The transmission gates and nsd, which join cst only during the
* ramp, are made up by the wiring balance of the drawn core.
xmbn1   cst   vssa idn  vssa sg13_lv_nmos w=5u l=0.25u ng=8 as=1.1375p ad=0.95p ps=9.89u pd=8.04u
xmbn2   cst   vssa idn  vssa sg13_lv_nmos w=5u l=0.25u ng=8 as=1.1375p ad=0.95p ps=9.89u pd=8.04u
xmbn3   cst   vssa idn  vssa sg13_lv_nmos w=5u l=0.25u ng=8 as=1.1375p ad=0.95p ps=9.89u pd=8.04u
xmbn4   cst   vssa idn  vssa sg13_lv_nmos w=3.75u l=0.25u ng=6 as=0.9125p ad=0.7125p ps=7.39u pd=6.03u
xmbp1   cst   vdda npd  vdda sg13_lv_pmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmbp2   cst   vdda npd  vdda sg13_lv_pmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmbp3   cst   vdda npd  vdda sg13_lv_pmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmbp4   cst   vdda npd  vdda sg13_lv_pmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

.ends tdc_switches
