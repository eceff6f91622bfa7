* ----------------------------------------------------------------------------
* tdc_caps.spice   Cf and Cst array of MIM units
* ----------------------------------------------------------------------------
* Unit cap_cmim 12.86 x 12.86 um, 250 fF with its perimeter term. The array is
* 2 x 5 with Cf in the centre column, inside a ring of 18 dummy units whose
* plates are both on vssa.

.subckt tdc_caps cf cst vssa

* ---- Cf, 2 units -------------------------------------------------------------
xcf1   cf   vssa cap_cmim w=12.86u l=12.86u
xcf2   cf   vssa cap_cmim w=12.86u l=12.86u

* ---- Cst, 8 units ------------------------------------------------------------
xcst1  cst  vssa cap_cmim w=12.86u l=12.86u
xcst2  cst  vssa cap_cmim w=12.86u l=12.86u
xcst3  cst  vssa cap_cmim w=12.86u l=12.86u
xcst4  cst  vssa cap_cmim w=12.86u l=12.86u
xcst5  cst  vssa cap_cmim w=12.86u l=12.86u
xcst6  cst  vssa cap_cmim w=12.86u l=12.86u
xcst7  cst  vssa cap_cmim w=12.86u l=12.86u
xcst8  cst  vssa cap_cmim w=12.86u l=12.86u

* ---- dummy ring ---------------------------------------------------------------
xcd1   vssa vssa cap_cmim w=12.86u l=12.86u
xcd2   vssa vssa cap_cmim w=12.86u l=12.86u
xcd3   vssa vssa cap_cmim w=12.86u l=12.86u
xcd4   vssa vssa cap_cmim w=12.86u l=12.86u
xcd5   vssa vssa cap_cmim w=12.86u l=12.86u
xcd6   vssa vssa cap_cmim w=12.86u l=12.86u
xcd7   vssa vssa cap_cmim w=12.86u l=12.86u
xcd8   vssa vssa cap_cmim w=12.86u l=12.86u
xcd9   vssa vssa cap_cmim w=12.86u l=12.86u
xcd10  vssa vssa cap_cmim w=12.86u l=12.86u
xcd11  vssa vssa cap_cmim w=12.86u l=12.86u
xcd12  vssa vssa cap_cmim w=12.86u l=12.86u
xcd13  vssa vssa cap_cmim w=12.86u l=12.86u
xcd14  vssa vssa cap_cmim w=12.86u l=12.86u
xcd15  vssa vssa cap_cmim w=12.86u l=12.86u
xcd16  vssa vssa cap_cmim w=12.86u l=12.86u
xcd17  vssa vssa cap_cmim w=12.86u l=12.86u
xcd18  vssa vssa cap_cmim w=12.86u l=12.86u

.ends tdc_caps
