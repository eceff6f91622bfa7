* ----------------------------------------------------------------------------
* tdc_bias.spice   reference mirror and cascode biases
* ----------------------------------------------------------------------------
* iref is the bench's 10 uA, sunk into the NMOS diode. Device densities follow
* the source unit (W 10u L 40u at 0.9375 uA, gm/Id near 12 /V). Drain areas
* use a 0.34 um diffusion, the kit's single-finger default.

.subckt tdc_bias vdda vssa iref vbn vcn vbp vcp

* ---- NMOS reference --------------------------------------------------------
* 11 source units in parallel, 0.909 uA a unit, so the ratio is exact by copy
xmref1   iref iref vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmref2   iref iref vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmref3   iref iref vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmref4   iref iref vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmref5   iref iref vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmref6   iref iref vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmref7   iref iref vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmref8   iref iref vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmref9   iref iref vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmref10  iref iref vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmref11  iref iref vssa vssa sg13_lv_nmos w=10u l=40u as=3.4p ad=3.4p ps=20.7u pd=20.7u
* bias-line filter, also keeps the reference node apart from the long vbn line
xrvbn   iref vbn vssa rppd w=1u l=4u

* ---- PMOS reference, fed by two units ---------------------------------------
* no cascode on this feeder: one taken from vcn, which needs vbp to exist,
* left a stable zero state at power-up
xmfp    vbp vbn vssa vssa sg13_lv_nmos w=5u l=10u
+ as=1.7p ad=1.7p ps=10.7u pd=10.7u
* W/L 2 holds the PMOS near gm/Id 12 at 1.9 uA
xmpref  vbp vbp vdda vdda sg13_lv_pmos w=12u l=6u
+ as=4.1p ad=4.1p ps=24.7u pd=24.7u

* ---- NMOS cascode bias -------------------------------------------------------
* A diode at the stretch cascode's density plus 0.26 V across rhigh puts the
* bottom drains of the sources at 0.21 to 0.25 V. Below about 0.2 V at ff_hot
* the tiny cascodes' own offsets moved the bottom drains enough to double the
* up/down mismatch.
xmpcn   vcn vbp vdda vdda sg13_lv_pmos w=12u l=6u
+ as=4.1p ad=4.1p ps=24.7u pd=24.7u
xrcn    vcn ncn vssa rhigh w=0.5u l=72u
xmcn    ncn ncn vssa vssa sg13_lv_nmos w=1u l=0.5u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- PMOS cascode bias -------------------------------------------------------
* the same for the PMOS output cascode, 0.19 to 0.26 V across the mirror
xmfcp   nfcp vbn vssa vssa sg13_lv_nmos w=5u l=10u
+ as=1.7p ad=1.7p ps=10.7u pd=10.7u
xmfcpc  vcp vcn nfcp vssa sg13_lv_nmos w=1u l=0.5u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrcp    ncp vcp vssa rhigh w=0.5u l=96u
xmcp    ncp ncp vdda vdda sg13_lv_pmos w=1u l=0.5u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- estimated wire loads ---------------------------------------------------
xwvbn   vbn vssa cparasitic c=40f
xwvcn   vcn vssa cparasitic c=40f
xwvbp   vbp vssa cparasitic c=10f
xwvcp   vcp vssa cparasitic c=40f

.ends tdc_bias
