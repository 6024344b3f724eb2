* lna_top, extracted by Magic, cut down to a few nets
.subckt lna_top x_p x_n out_p cmc vdd vss
X0 x_p cmc vdd vdd sg13_lv_pmos w=5u l=0.13u
X1 x_p x_n cap_cmim l=4.6u w=4.6u
Cw0 x_p x_n 2.5e-15
Cw1 vss x_p 1.0e-14
Cw2 x_p vdd
+ 500a
Cw3 cmc x_n 0.75fF
Cw4 vdd cmc 3.25f
Cw5 out_p vss 1e-15
.ends lna_top
