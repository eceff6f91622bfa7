* ----------------------------------------------------------------------------
* tdc_bias.spice   reference mirror, cascode biases and their line drivers
* ----------------------------------------------------------------------------
* The bias is split into its generators and its line buffers so that the
* loop-gain bench can break each buffer's feedback joint, which tdc_bias
* makes inside. Only tdc_bias is instantiated in the converter.

* ============================================================================
* Generators
* ============================================================================
* iref is the bench's 10 uA, sunk into the NMOS diode. Device densities follow
* the source unit (W 20u L 30u at 2.34 uA, gm/Id near 12 /V). Drain areas
* use a 0.34 um diffusion, the kit's single-finger default. gcn and gcp are
* the cascode bias levels before their buffers. ntp biases the tails of the
* vbn and vcp buffers.
.subckt tdc_bias_ref vdda vssa iref gcn vbp gcp ntp

* ---- NMOS reference --------------------------------------------------------
* 4.27 source units take the 10 uA, so a unit carries 2.34 uA
xmref1   iref iref vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmref2   iref iref vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmref3   iref iref vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmref4   iref iref vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmref5   iref iref vssa vssa sg13_lv_nmos w=5.33u l=30u as=1.81p ad=1.81p ps=11.34u pd=11.34u

* ---- tail bias of the PMOS-input buffers -------------------------------------
* Fed from the reference node, not from vbn, so the vbn buffer has no
* zero-current state at power-up. The generators below hang on the
* reference node too, so that vcn and vcp are up before vbn settles: the
* sources leave triode as vcn rises, and a late vcn kicked vbn by 20 mV.
xmtbn   ntp  iref vssa vssa sg13_lv_nmos w=20u l=30u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmtbp   ntp  ntp  vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- PMOS reference, fed by two units ---------------------------------------
* no cascode on this feeder: one taken from vcn, which needs vbp to exist,
* left a stable zero state at power-up
xmfp    vbp iref vssa vssa sg13_lv_nmos w=5u l=10u
+ as=1.7p ad=1.7p ps=10.7u pd=10.7u
* W/L 2 holds the PMOS near gm/Id 12 at 1.9 uA. L 2u keeps vbp's gates small,
* because the feeder's 1.9 uA alone pulls vbp down at power-up.
xmpref  vbp vbp vdda vdda sg13_lv_pmos w=4u l=2u
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- NMOS cascode bias -------------------------------------------------------
* A diode at the steering cascodes' density plus 0.26 V across rhigh puts the
* bottom drains of the sources at 0.21 to 0.25 V. Below about 0.2 V at ff_hot
* the cascodes' own offsets moved the bottom drains enough to double the
* up/down mismatch.
xmpcn1  gcn vbp vdda vdda sg13_lv_pmos w=4u l=2u
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpcn2  gcn vbp vdda vdda sg13_lv_pmos w=4u l=2u
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpcn3  gcn vbp vdda vdda sg13_lv_pmos w=4u l=2u
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpcn4  gcn vbp vdda vdda sg13_lv_pmos w=4u l=2u
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrcn    gcn ncn vssa rhigh w=2u l=130u
xmcn    ncn ncn vssa vssa sg13_lv_nmos w=2u l=0.25u
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- PMOS cascode bias -------------------------------------------------------
* The same for the PMOS cascodes. The diode is at the density of the up
* cascodes (W 20u in tdc_switches), and 120 um of rhigh puts 0.19 to 0.24 V
* across the mirror, leaving the up cascode 0.10 to 0.21 V at cf = vchg (DC
* sweeps of the up path at the locked corners, schematic). 100 um left the
* mirror 0.16 V at ff_hot, in its knee, where iup's edges moved the current
* (window bench, schematic).
xmfcp1  nfcp iref vssa vssa sg13_lv_nmos w=5u l=10u
+ as=1.7p ad=1.7p ps=10.7u pd=10.7u
xmfcp2  nfcp iref vssa vssa sg13_lv_nmos w=5u l=10u
+ as=1.7p ad=1.7p ps=10.7u pd=10.7u
xmfcp3  nfcp iref vssa vssa sg13_lv_nmos w=5u l=10u
+ as=1.7p ad=1.7p ps=10.7u pd=10.7u
xmfcp4  nfcp iref vssa vssa sg13_lv_nmos w=5u l=10u
+ as=1.7p ad=1.7p ps=10.7u pd=10.7u
xmfcpc  gcp gcn nfcp vssa sg13_lv_nmos w=4u l=0.5u
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrcp    ncp gcp vssa rhigh w=2u l=120u
xmcp    ncp ncp vdda vdda sg13_lv_pmos w=8u l=0.25u
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ---- estimated wire loads ---------------------------------------------------
xwiref  iref vssa cparasitic c=10f
xwvbp   vbp  vssa cparasitic c=10f
xwgcn   gcn  vssa cparasitic c=10f
xwgcp   gcp  vssa cparasitic c=10f
xwntp   ntp  vssa cparasitic c=10f

.ends tdc_bias_ref

* ============================================================================
* vbn buffer
* ============================================================================
* Single stage in unity gain, so the mirror gates on vbn (about 130 pF) set
* its dominant pole. vbn sits at 0.23 to 0.31 V, so the input pair is PMOS,
* each device in its own well. gm 0.6 to 0.8 mS gives a unity-gain frequency
* near 1.2 MHz and settles vbn within 0.1 mV 1.2 us after the supplies.
.subckt tdc_bias_bufn vdda vssa ntp inp inn out

* ---- tail --------------------------------------------------------------------
* 58 uA, 24 times the bias diode. PMOS fingers stay at 6 um, because the
* kit's model gave a single 56 um finger less current than a 2 um one.
xmt     nt   ntp  vdda vdda sg13_lv_pmos w=48u l=1u ng=8 as=9.18p ad=8.16p ps=57.24u pd=48.96u

* ---- input pair --------------------------------------------------------------
* weak inversion, gm/Id near 24; 80 um2 each for 0.4 mV of offset sigma
xm1     nm   inp  nt   nt   sg13_lv_pmos w=160u l=0.5u ng=32 as=28.9p ad=27.2p ps=177.8u pd=170.2u
xm2     out  inn  nt   nt   sg13_lv_pmos w=160u l=0.5u ng=32 as=28.9p ad=27.2p ps=177.8u pd=170.2u

* ---- mirror load -------------------------------------------------------------
* W/L 24 puts nm within a few mV of vbn, so both pair drains sit alike and
* the systematic offset stays below 1 mV at every corner
xm3     nm   nm   vssa vssa sg13_lv_nmos w=48u l=2u ng=6 as=9.52p ad=8.16p ps=59.36u pd=50.72u
xm4     out  nm   vssa vssa sg13_lv_nmos w=48u l=2u ng=6 as=9.52p ad=8.16p ps=59.36u pd=50.72u

.ends tdc_bias_bufn

* ============================================================================
* vcn buffer
* ============================================================================
* Drives vcn and, as a second copy, vcd. Both sit at 0.58 to 0.82 V, so the
* input pair is NMOS. 10 pF of gate decoupling on each line sets the dominant
* pole, near 2.7 MHz of unity gain, so a steering gate's kick on vcd decays
* with about 60 ns. The tail hangs on the reference node, which is up before
* vbn at power-up.
.subckt tdc_bias_bufc vdda vssa iref inp inn out

* ---- tail --------------------------------------------------------------------
* 12 uA at tt
xmt     nt   iref vssa vssa sg13_lv_nmos w=20u l=4u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ---- input pair --------------------------------------------------------------
* weak inversion, gm 0.17 mS at tt
xm1     nm   inp  nt   vssa sg13_lv_nmos w=40u l=1u ng=4 as=7.48p ad=6.8p ps=47.36u pd=41.36u
xm2     out  inn  nt   vssa sg13_lv_nmos w=40u l=1u ng=4 as=7.48p ad=6.8p ps=47.36u pd=41.36u

* ---- mirror load -------------------------------------------------------------
* W/L 8 keeps the output device saturated with vcn 0.27 V below vdda at
* ss_cold. The offset left is about 10 mV at the extreme corners, which moves
* every bottom drain alike.
xm3     nm   nm   vdda vdda sg13_lv_pmos w=32u l=4u ng=4 as=6.12p ad=5.44p ps=38.12u pd=33.36u
xm4     out  nm   vdda vdda sg13_lv_pmos w=32u l=4u ng=4 as=6.12p ad=5.44p ps=38.12u pd=33.36u

.ends tdc_bias_bufc

* ============================================================================
* vcp buffer
* ============================================================================
* vcp sits at 0.17 to 0.61 V, so the input pair is PMOS. The 10 pF of gate
* decoupling on vcp in the core sets the dominant pole, near 3.5 MHz of unity
* gain.
.subckt tdc_bias_bufp vdda vssa ntp inp inn out

* ---- tail --------------------------------------------------------------------
* 24 uA, 10 times the bias diode
xmt     nt   ntp  vdda vdda sg13_lv_pmos w=20u l=1u ng=4 as=4.08p ad=3.4p ps=25.44u pd=21.36u

* ---- input pair --------------------------------------------------------------
* weak inversion, gm 0.2 mS at tt
xm1     nm   inp  nt   nt   sg13_lv_pmos w=40u l=1u ng=8 as=7.82p ad=6.8p ps=48.96u pd=41.36u
xm2     out  inn  nt   nt   sg13_lv_pmos w=40u l=1u ng=8 as=7.82p ad=6.8p ps=48.96u pd=41.36u

* ---- mirror load -------------------------------------------------------------
* W/L 4 keeps the output device saturated at vcp = 0.17 V (ss_cold)
xm3     nm   nm   vssa vssa sg13_lv_nmos w=16u l=4u ng=2 as=3.06p ad=2.72p ps=19.06u pd=16.68u
xm4     out  nm   vssa vssa sg13_lv_nmos w=16u l=4u ng=2 as=3.06p ad=2.72p ps=19.06u pd=16.68u

.ends tdc_bias_bufp

* ============================================================================
* Whole bias
* ============================================================================
* vcd is the supply of the down twins' gate drivers, which take their charge
* from it at every window edge. vcn, which holds the stretch and feeder
* cascodes, the comparator and the precharge buffer, is a line of its own
* from the same generator, so that no kick reaches the stretch cascode while
* its buffer recovers during a ramp.
.subckt tdc_bias vdda vssa iref vbn vcn vcd vbp vcp

xref    vdda vssa iref gcn vbp gcp ntp tdc_bias_ref
xbufn   vdda vssa ntp iref vbn vbn tdc_bias_bufn
xbufc   vdda vssa iref gcn vcn vcn tdc_bias_bufc
xbufd   vdda vssa iref gcn vcd vcd tdc_bias_bufc
xbufp   vdda vssa ntp gcp vcp vcp tdc_bias_bufp

* ---- vcn decoupling ------------------------------------------------------------
* 10 pF keeps the dominant pole of the vcn buffer on its output, as the core's
* own 10 pF does on vcd
xmdcn   vssa vcn  vssa vssa sg13_lv_nmos w=26u l=26u as=8.84p ad=8.84p ps=52.68u pd=52.68u

* ---- estimated wire loads ---------------------------------------------------
xwvbn   vbn vssa cparasitic c=40f
xwvcn   vcn vssa cparasitic c=40f
xwvcd   vcd vssa cparasitic c=40f
xwvcp   vcp vssa cparasitic c=40f

.ends tdc_bias
