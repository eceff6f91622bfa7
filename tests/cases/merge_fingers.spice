* merge_fingers.spice   parallel fingers for the merge test
.subckt cell a b g vdd vss
X0 a g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=1u l=0.13u pre_layout=0
X3 b vss b vss sg13_lv_nmos ad=6.8p pd=40.68u as=0 ps=0 w=20u l=0.13u pre_layout=0
X4 b vss b vss sg13_lv_nmos ad=6.8p pd=40.68u as=0.2p ps=1u w=20u l=0.13u pre_layout=0
X5 vdd vdd vdd vdd sg13_lv_pmos ad=2.09p pd=11.38u as=0 ps=0 w=11u l=5u pre_layout=0
C0 a vss 1.5e-15
X6 a b cap_cmim w=7u l=7u
.ends cell
