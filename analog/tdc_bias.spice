* ----------------------------------------------------------------------------
* tdc_bias.spice   reference mirror and cascode biases
* ----------------------------------------------------------------------------
* iref is the bench's 10 uA, sunk into the NMOS diode. Device densities follow
* the source unit (W 20u L 30u at 2.34 uA, gm/Id near 12 /V). Drain areas
* use a 0.34 um diffusion, the kit's single-finger default.

.subckt tdc_bias vdda vssa iref vbn vcn vbp vcp

* ---- NMOS reference --------------------------------------------------------
* 4.27 source units take the 10 uA, so a unit carries 2.34 uA
xmref1   iref iref vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmref2   iref iref vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmref3   iref iref vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmref4   iref iref vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmref5   iref iref vssa vssa sg13_lv_nmos w=5.33u l=30u as=1.81p ad=1.81p ps=11.34u pd=11.34u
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
* A diode at the steering cascodes' density plus 0.26 V across rhigh puts the
* bottom drains of the sources at 0.21 to 0.25 V. Below about 0.2 V at ff_hot
* the cascodes' own offsets moved the bottom drains enough to double the
* up/down mismatch. The steering gates draw their charge from this line, so
* it runs at 7.6 uA, four times the first cut.
xmpcn1  vcn vbp vdda vdda sg13_lv_pmos w=12u l=6u
+ as=4.1p ad=4.1p ps=24.7u pd=24.7u
xmpcn2  vcn vbp vdda vdda sg13_lv_pmos w=12u l=6u
+ as=4.1p ad=4.1p ps=24.7u pd=24.7u
xmpcn3  vcn vbp vdda vdda sg13_lv_pmos w=12u l=6u
+ as=4.1p ad=4.1p ps=24.7u pd=24.7u
xmpcn4  vcn vbp vdda vdda sg13_lv_pmos w=12u l=6u
+ as=4.1p ad=4.1p ps=24.7u pd=24.7u
xrcn    vcn ncn vssa rhigh w=2u l=130u
xmcn    ncn ncn vssa vssa sg13_lv_nmos w=2u l=0.25u
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- PMOS cascode bias -------------------------------------------------------
* the same for the PMOS cascodes, 0.19 to 0.26 V across the mirror
xmfcp1  nfcp vbn vssa vssa sg13_lv_nmos w=5u l=10u
+ as=1.7p ad=1.7p ps=10.7u pd=10.7u
xmfcp2  nfcp vbn vssa vssa sg13_lv_nmos w=5u l=10u
+ as=1.7p ad=1.7p ps=10.7u pd=10.7u
xmfcp3  nfcp vbn vssa vssa sg13_lv_nmos w=5u l=10u
+ as=1.7p ad=1.7p ps=10.7u pd=10.7u
xmfcp4  nfcp vbn vssa vssa sg13_lv_nmos w=5u l=10u
+ as=1.7p ad=1.7p ps=10.7u pd=10.7u
xmfcpc  vcp vcn nfcp vssa sg13_lv_nmos w=4u l=0.5u
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrcp    ncp vcp vssa rhigh w=2u l=150u
xmcp    ncp ncp vdda vdda sg13_lv_pmos w=2u l=0.25u
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- estimated wire loads ---------------------------------------------------
xwvbn   vbn vssa cparasitic c=40f
xwvcn   vcn vssa cparasitic c=40f
xwvbp   vbp vssa cparasitic c=10f
xwvcp   vcp vssa cparasitic c=40f

.ends tdc_bias
