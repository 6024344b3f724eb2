* two-device cell in the form of a Magic extraction
.subckt pair in_p in_n out vdd
+ vss
X0 out in_p mid vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u
X1 mid in_n out vss sg13_lv_nmos ad=0.475p pd=2.88u
+ as=0.475p ps=2.88u w=2.5u l=0.13u
X2 out vdd cap_cmim l=4.6u w=4.6u
Cw0 out vss 1.2e-16
.ends

.subckt other a b
X0 a b vss vss sg13_lv_pmos w=1u l=0.13u
.ends other
