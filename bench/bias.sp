* bias.sp   loop gain of the four bias line buffers
* ----------------------------------------------------------------------------
* bias.sp   loop gain of the four bias line buffers
* ----------------------------------------------------------------------------
* Each buffer's loop is broken by a probe between its output and its
* inverting input, which tdc_bias joins inside, so the bench builds the bias
* from its parts as tdc_bias does. All four probes stay in place, and each
* pair of analyses drives one of them while the others are shorts and opens. The load is the whole core and the precharge buffer, with precharge on
* and the windows idle.

* ---- supplies and reference ----------------------------------------------------
* Each block draws from its own ammeter, for the split of the idle power.
vdda    vdda 0 {vdd}
vssa    vssa 0 0
iref    vdda iref 10u
vsref   vdda sref 0
vsbufn  vdda sbufn 0
vsbufc  vdda sbufc 0
vsbufd  vdda sbufd 0
vsbufp  vdda sbufp 0
vsvbuf  vdda svbuf 0
vscore  vdda score 0

* ---- window and precharge levels through kit drivers ------------------------------
vdn     dns  0 0
vup     ups  0 0
vst     sts  0 0
vpre    pres 0 {vdd}
vclk    clks 0 0
xbdn    dn_en  dns  vdda vssa sg13g2_buf_4
xbup    up_en  ups  vdda vssa sg13g2_buf_4
xbst    st_en  sts  vdda vssa sg13g2_buf_1
xbpre   pre_en pres vdda vssa sg13g2_buf_1
xbaz    az_en  pres vdda vssa sg13g2_buf_1
xbclk   clk    clks vdda vssa sg13g2_buf_4

* ---- bias with the loop probes ---------------------------------------------------
xref    sref  vssa iref gcn vbp gcp ntp tdc_bias_ref
xbufn   sbufn vssa ntp iref fbn vbn tdc_bias_bufn
xbufc   sbufc vssa iref gcn fbc vcn tdc_bias_bufc
xbufd   sbufd vssa iref gcn fbd vcd tdc_bias_bufc
xbufp   sbufp vssa ntp gcp fbp vcp tdc_bias_bufp
xwvbn   vbn vssa cparasitic c=40f
xwvcn   vcn vssa cparasitic c=40f
xwvcd   vcd vssa cparasitic c=40f
xmdcn   vssa vcn  vssa vssa sg13_lv_nmos w=26u l=26u as=8.84p ad=8.84p ps=52.68u pd=52.68u
xwvcp   vcp vssa cparasitic c=40f
vpn     vbn fbn dc 0 ac 0
ipn     0   fbn dc 0 ac 0
vpc     vcn fbc dc 0 ac 0
ipc     0   fbc dc 0 ac 0
vpd     vcd fbd dc 0 ac 0
ipd     0   fbd dc 0 ac 0
vpp     vcp fbp dc 0 ac 0
ipp     0   fbp dc 0 ac 0

* ---- loads -------------------------------------------------------------------------
xvbuf   svbuf vssa vbn vcn vchg tdc_vbuf
xcore   score vssa vbn vcn vcd vbp vcp vchg up_en dn_en st_en pre_en az_en clk cmp
+ tdc_core
.include analog/tdc_core.spice

.control
set num_threads=1
set wr_singlescale
option method=gear reltol=1e-4
op

* ---- idle supply power of each block, for the record ------------------------------
* iref's own 12 uW comes from the bench and is not counted.
let pref  = v(vdda)*i(vsref)*1e6
let pbufn = v(vdda)*i(vsbufn)*1e6
let pbufc = v(vdda)*i(vsbufc)*1e6
let pbufd = v(vdda)*i(vsbufd)*1e6
let pbufp = v(vdda)*i(vsbufp)*1e6
let pvbuf = v(vdda)*i(vsvbuf)*1e6
let pcore = v(vdda)*i(vscore)*1e6
echo "generators_uw = $&pref"
echo "vbn_buffer_uw = $&pbufn"
echo "vcn_buffer_uw = $&pbufc"
echo "vcd_buffer_uw = $&pbufd"
echo "vcp_buffer_uw = $&pbufp"
echo "vbuf_uw = $&pvbuf"
echo "core_uw = $&pcore"

* ---- vbn buffer -------------------------------------------------------------------
alter vpn acmag=1
ac dec 40 1k 1g
alter vpn acmag=0
alter ipn acmag=1
ac dec 40 1k 1g
alter ipn acmag=0
let tv = -ac1.v(vbn)/ac1.v(fbn)
let ti = -ac2.i(vpn)/(1+ac2.i(vpn))
let gain = (tv*ti-1)/(tv+ti+2)
wrdata bias_vbn.dat gain

* ---- vcn buffer -------------------------------------------------------------------
alter vpc acmag=1
ac dec 40 1k 1g
alter vpc acmag=0
alter ipc acmag=1
ac dec 40 1k 1g
alter ipc acmag=0
let tv = -ac3.v(vcn)/ac3.v(fbc)
let ti = -ac4.i(vpc)/(1+ac4.i(vpc))
let gain = (tv*ti-1)/(tv+ti+2)
wrdata bias_vcn.dat gain

* ---- vcd buffer -------------------------------------------------------------------
alter vpd acmag=1
ac dec 40 1k 1g
alter vpd acmag=0
alter ipd acmag=1
ac dec 40 1k 1g
alter ipd acmag=0
let tv = -ac5.v(vcd)/ac5.v(fbd)
let ti = -ac6.i(vpd)/(1+ac6.i(vpd))
let gain = (tv*ti-1)/(tv+ti+2)
wrdata bias_vcd.dat gain

* ---- vcp buffer -------------------------------------------------------------------
alter vpp acmag=1
ac dec 40 1k 1g
alter vpp acmag=0
alter ipp acmag=1
ac dec 40 1k 1g
alter ipp acmag=0
let tv = -ac7.v(vcp)/ac7.v(fbp)
let ti = -ac8.i(vpp)/(1+ac8.i(vpp))
let gain = (tv*ti-1)/(tv+ti+2)
wrdata bias_vcp.dat gain
.endc
.end
