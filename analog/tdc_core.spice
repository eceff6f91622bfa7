* ----------------------------------------------------------------------------
* tdc_core.spice   stretcher core, the drawn block
* ----------------------------------------------------------------------------

.subckt tdc_core vdda vssa vbn vcn vcd vbp vcp vchg up_en dn_en st_en pre_en
+ az_en clk cmp

xsrc    vdda vssa vbn vcn vbp vcp iup idn ist npd tdc_sources
xsw     vdda vssa vcn vcd vcp iup idn ist vchg cf cst up_en dn_en st_en pre_en
+ npd tdc_switches
xcap    cf cst vssa tdc_caps
xcmp    vdda vssa vbn vcn cst cf clk az_en cmp tdc_comp

.ends tdc_core

.include tdc_switches.spice
