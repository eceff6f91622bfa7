* ----------------------------------------------------------------------------
* tdc_caps.spice   Cf and Cst array of MIM units
* ----------------------------------------------------------------------------
* Unit cap_cmim 8.11 x 8.11 um, 100 fF with its perimeter term. The array is
* 2 x 5 with Cf in the centre column, inside a ring of 18 dummy units whose
* plates are both on vssa.

.subckt tdc_caps cf cst vssa

* ---- Cf, 2 units -------------------------------------------------------------
xcf1   cf   vssa cap_cmim w=8.11u l=8.11u
xcf2   cf   vssa cap_cmim w=8.11u l=8.11u

* ---- Cst, 8 units ------------------------------------------------------------
xcst1  cst  vssa cap_cmim w=8.11u l=8.11u
xcst2  cst  vssa cap_cmim w=8.11u l=8.11u
xcst3  cst  vssa cap_cmim w=8.11u l=8.11u
xcst4  cst  vssa cap_cmim w=8.11u l=8.11u
xcst5  cst  vssa cap_cmim w=8.11u l=8.11u
xcst6  cst  vssa cap_cmim w=8.11u l=8.11u
xcst7  cst  vssa cap_cmim w=8.11u l=8.11u
xcst8  cst  vssa cap_cmim w=8.11u l=8.11u

* ---- dummy ring ---------------------------------------------------------------
xcd1   vssa vssa cap_cmim w=8.11u l=8.11u
xcd2   vssa vssa cap_cmim w=8.11u l=8.11u
xcd3   vssa vssa cap_cmim w=8.11u l=8.11u
xcd4   vssa vssa cap_cmim w=8.11u l=8.11u
xcd5   vssa vssa cap_cmim w=8.11u l=8.11u
xcd6   vssa vssa cap_cmim w=8.11u l=8.11u
xcd7   vssa vssa cap_cmim w=8.11u l=8.11u
xcd8   vssa vssa cap_cmim w=8.11u l=8.11u
xcd9   vssa vssa cap_cmim w=8.11u l=8.11u
xcd10  vssa vssa cap_cmim w=8.11u l=8.11u
xcd11  vssa vssa cap_cmim w=8.11u l=8.11u
xcd12  vssa vssa cap_cmim w=8.11u l=8.11u
xcd13  vssa vssa cap_cmim w=8.11u l=8.11u
xcd14  vssa vssa cap_cmim w=8.11u l=8.11u
xcd15  vssa vssa cap_cmim w=8.11u l=8.11u
xcd16  vssa vssa cap_cmim w=8.11u l=8.11u
xcd17  vssa vssa cap_cmim w=8.11u l=8.11u
xcd18  vssa vssa cap_cmim w=8.11u l=8.11u

.ends tdc_caps
