* ledger.sp   end-state capacitance of cf and cst, element by element
* ----------------------------------------------------------------------------
* ledger.sp   end-state capacitance of cf and cst, element by element
* ----------------------------------------------------------------------------
* Each node runs a triangle from Vchg down 300 mV and back, with every device
* in the state it holds at the two ends of a conversion: windows and
* precharge off, the stretch path on for cst, the comparator balanced. The
* charge of the down leg less that of the up leg, over twice the swing, is
* the end-state capacitance, and any steady current cancels between the legs.
* The real blocks give the totals, and the element copies below them give the
* split. A total that differs from its elements' sum shows an element missing
* from the list.

.param vch   = {0.7*vdd}
.param swing = 0.3
.param tleg  = 200n
.param t0    = 40n

* ---- supplies and bias ------------------------------------------------------
vdda    vdda 0 {vdd}
vssa    vssa 0 0
iref    vdda iref 10u
xbias   vdda vssa iref vbn vcn vcd vbp vcp tdc_bias
vchg    vchg 0 {vch}

* ---- window levels at the end states ------------------------------------------
vup     up_en  0 0
vdn     dn_en  0 0
vst     st_en  0 {vdd}
vpre    pre_en 0 0
vaz     az_en  0 0
vclk    clk    0 {vdd}

* ---- triangle ----------------------------------------------------------------------
vcf     cf    0 pwl(0 {vch} {t0} {vch} {t0+tleg} {vch-swing} {t0+2*tleg} {vch})
vcst    cst   0 pwl(0 {vch} {t0} {vch} {t0+tleg} {vch-swing} {t0+2*tleg} {vch})

* ---- real blocks on cf and cst ---------------------------------------------------------
xsrc    vdda vssa vbn vcn vbp vcp iup idn ist npd tdc_sources
xsw     vdda vssa vcn vcd vcp iup idn ist vchg cf cst up_en dn_en st_en pre_en
+ npd tdc_switches
.include analog/tdc_switches.spice
.include analog/tdc_sources.spice
.include analog/tdc_caps.spice
.include analog/tdc_comp.spice
xcap    cf cst vssa tdc_caps
xcmp    vdda vssa vbn vcn cst cf clk az_en cmp tdc_comp

* ---- cf with a window open ------------------------------------------------------------
* Copies of the sources and switches with the down or the up window open into
* a node of their own. A mirror drain moves with the node under its cascode
* and takes part of the current, which the node sees as capacitance.
vcfd    cfd   0 pwl(0 {vch} {t0} {vch} {t0+tleg} {vch-swing} {t0+2*tleg} {vch})
vcfu    cfu   0 pwl(0 {vch} {t0} {vch} {t0+tleg} {vch-swing} {t0+2*tleg} {vch})
vcsh    csth  0 {vch}
vwon    won   0 {vdd}
xsrcd   vdda vssa vbn vcn vbp vcp iupd idnd istd npdd tdc_sources
xswd    vdda vssa vcn vcd vcp iupd idnd istd vchg cfd csth vssa won vssa vssa
+ npdd tdc_switches
xsrcu   vdda vssa vbn vcn vbp vcp iupu idnu istu npdu tdc_sources
xswu    vdda vssa vcn vcd vcp iupu idnu istu vchg cfu csth won vssa vssa vssa
+ npdu tdc_switches

* ---- element copies on nodes of their own ---------------------------------------------
* Sizes as in the blocks. The comparator copy is driven on both inputs, so it
* stays balanced as it is at both end states.
vef1    ef1 0 pwl(0 {vch} {t0} {vch} {t0+tleg} {vch-swing} {t0+2*tleg} {vch})
vef2    ef2 0 pwl(0 {vch} {t0} {vch} {t0+tleg} {vch-swing} {t0+2*tleg} {vch})
vef3    ef3 0 pwl(0 {vch} {t0} {vch} {t0+tleg} {vch-swing} {t0+2*tleg} {vch})
vef4    ef4 0 pwl(0 {vch} {t0} {vch} {t0+tleg} {vch-swing} {t0+2*tleg} {vch})
vef5    ef5 0 pwl(0 {vch} {t0} {vch} {t0+tleg} {vch-swing} {t0+2*tleg} {vch})
ves1    es1 0 pwl(0 {vch} {t0} {vch} {t0+tleg} {vch-swing} {t0+2*tleg} {vch})
ves2    es2 0 pwl(0 {vch} {t0} {vch} {t0+tleg} {vch-swing} {t0+2*tleg} {vch})
ves3    es3 0 pwl(0 {vch} {t0} {vch} {t0+tleg} {vch-swing} {t0+2*tleg} {vch})
ves4    es4 0 pwl(0 {vch} {t0} {vch} {t0+tleg} {vch-swing} {t0+2*tleg} {vch})
ves5    es5 0 pwl(0 {vch} {t0} {vch} {t0+tleg} {vch-swing} {t0+2*tleg} {vch})
ves6    es6 0 pwl(0 {vch} {t0} {vch} {t0+tleg} {vch-swing} {t0+2*tleg} {vch})

* cf: Cf units, down cascode, up cascode, precharge switch, comparator
xef1a   ef1  vssa cap_cmim w=12.86u l=12.86u
xef1b   ef1  vssa cap_cmim w=12.86u l=12.86u
xef2    ef2  vssa dnsrc vssa sg13_lv_nmos w=5u l=0.25u ng=8 as=1.1375p ad=0.95p ps=9.89u pd=8.04u
xef3    ef3  vdda upsrc vdda sg13_lv_pmos w=5u l=0.25u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xef4    ef4  vdda vchg  vdda sg13_lv_pmos w=3.1u l=0.13u as=1.05p ad=1.05p ps=6.88u pd=6.88u
xef5    vdda vssa vbn vcn ef5p ef5 clk az_en cmpx tdc_comp
vef5p   ef5p 0 pwl(0 {vch} {t0} {vch} {t0+tleg} {vch-swing} {t0+2*tleg} {vch})
* mirror drains under the cascodes, at their idle levels
vdnsrc  dnsrc 0 0.22
vupsrc  upsrc 0 {vdd-0.17}

* cst: Cst units, stretch path on (cascode drain node joined to cst by its
* gate, idle gate off, held-off copy), precharge switches, copies, comparator
xes1a   es1  vssa cap_cmim w=12.86u l=12.86u
xes1b   es1  vssa cap_cmim w=12.86u l=12.86u
xes1c   es1  vssa cap_cmim w=12.86u l=12.86u
xes1d   es1  vssa cap_cmim w=12.86u l=12.86u
xes1e   es1  vssa cap_cmim w=12.86u l=12.86u
xes1f   es1  vssa cap_cmim w=12.86u l=12.86u
xes1g   es1  vssa cap_cmim w=12.86u l=12.86u
xes1h   es1  vssa cap_cmim w=12.86u l=12.86u
xes2    es2  vcn  stsrc vssa sg13_lv_nmos w=0.625u l=0.25u as=0.2125p ad=0.2125p ps=1.93u pd=1.93u
xes2d   es2  vssa stsrc vssa sg13_lv_nmos w=0.625u l=0.25u as=0.2125p ad=0.2125p ps=1.93u pd=1.93u
xes2n   es2  vdda es2   vssa sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xes2p   es2  vssa es2   es2  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xes2vn  vchg vssa es2   vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xes2vp  vchg vdda es2   vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xes2s   stsrc vbn vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xes3a   es3  vdda vchg  vdda sg13_lv_pmos w=3.1u l=0.13u as=1.05p ad=1.05p ps=6.88u pd=6.88u
xes3b   es3  vdda vchg  vdda sg13_lv_pmos w=3.1u l=0.13u as=1.05p ad=1.05p ps=6.88u pd=6.88u
xes3c   es3  vdda vchg  vdda sg13_lv_pmos w=3.1u l=0.13u as=1.05p ad=1.05p ps=6.88u pd=6.88u
xes3d   es3  vdda vchg  vdda sg13_lv_pmos w=3.1u l=0.13u as=1.05p ad=1.05p ps=6.88u pd=6.88u
xes4a   es4  vssa dnsrc vssa sg13_lv_nmos w=5u l=0.25u ng=8 as=1.1375p ad=0.95p ps=9.89u pd=8.04u
xes4b   es4  vssa dnsrc vssa sg13_lv_nmos w=5u l=0.25u ng=8 as=1.1375p ad=0.95p ps=9.89u pd=8.04u
xes4c   es4  vssa dnsrc vssa sg13_lv_nmos w=5u l=0.25u ng=8 as=1.1375p ad=0.95p ps=9.89u pd=8.04u
xes4d   es4  vssa dnsrc vssa sg13_lv_nmos w=3.75u l=0.25u ng=6 as=0.9125p ad=0.7125p ps=7.39u pd=6.03u
xes5a   es5  vdda upsrc vdda sg13_lv_pmos w=5u l=0.25u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xes5b   es5  vdda upsrc vdda sg13_lv_pmos w=5u l=0.25u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xes5c   es5  vdda upsrc vdda sg13_lv_pmos w=5u l=0.25u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xes5d   es5  vdda upsrc vdda sg13_lv_pmos w=5u l=0.25u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xes6    vdda vssa vbn vcn es6 es6n clk az_en cmpy tdc_comp
ves6n   es6n 0 pwl(0 {vch} {t0} {vch} {t0+tleg} {vch-swing} {t0+2*tleg} {vch})

.csparam t0 = {t0}
.csparam tleg = {tleg}
.csparam swing = {swing}

.control
set num_threads=1
option method=gear reltol=1e-4
* A 1 TOhm shunt on every node lets the operating point converge; its
* current is steady, so the triangle cancels it.
option rshunt=1e12
tran 0.2n 500n

* ---- end-state capacitance of each source's node, in fF ----------------------------
let ta = t0
let tb = t0 + tleg
let tc = t0 + 2*tleg
let k = 1e15/(2*swing)
foreach src vcf vcst vcfd vcfu vef1 vef2 vef3 vef4 vef5 ves1 ves2 ves3 ves4 ves5 ves6
  let ii = i($src)
  meas tran qdown integ ii from=$&ta to=$&tb
  meas tran qup integ ii from=$&tb to=$&tc
  let c_$src = (qdown - qup)*k
end

* ---- table ---------------------------------------------------------------------------
let cf_sum = c_vef1 + c_vef2 + c_vef3 + c_vef4 + c_vef5
let cst_sum = c_ves1 + c_ves2 + c_ves3 + c_ves4 + c_ves5 + c_ves6
let cf_par = c_vcf - c_vef1
let cst_par = c_vcst - c_ves1
let untracked = cst_par - 4*cf_par
let ratio = c_vcst/c_vcf
let cfsw = c_vef2 + c_vef3 + c_vef4
let ftdn = c_vcfd - cfsw
let ftup = c_vcfu - cfsw
let ftmean = (ftdn + ftup)/2
let window = cst_par - 4*(cf_par + ftmean)
let ftst = c_vcst - cst_sum
echo "cf_mim_ff = $&c_vef1"
echo "cf_down_cascode_ff = $&c_vef2"
echo "cf_up_cascode_ff = $&c_vef3"
echo "cf_precharge_ff = $&c_vef4"
echo "cf_comparator_ff = $&c_vef5"
echo "cst_mim_ff = $&c_ves1"
echo "cst_stretch_path_ff = $&c_ves2"
echo "cst_precharge_ff = $&c_ves3"
echo "cst_down_copies_ff = $&c_ves4"
echo "cst_up_copies_ff = $&c_ves5"
echo "cst_comparator_ff = $&c_ves6"
echo "cf_total_ff = $&c_vcf"
echo "cf_elements_ff = $&cf_sum"
echo "cst_total_ff = $&c_vcst"
echo "cst_elements_ff = $&cst_sum"
echo "cf_parasitic_ff = $&cf_par"
echo "cst_parasitic_ff = $&cst_par"
echo "untracked_ff = $&untracked"
echo "cap_ratio = $&ratio"
echo "cf_down_feedthrough_ff = $&ftdn"
echo "cf_up_feedthrough_ff = $&ftup"
echo "cst_stretch_node_ff = $&ftst"
echo "untracked_window_ff = $&window"
.endc
.end
