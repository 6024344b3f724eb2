* LNA top level: core and bias, loop pin pairs joined

.subckt lna_top g_p g_n s_p s_n x_p x_n out_p out_n b0 b1 b2 b3 b4 en ibias vdd vss
xcore g_p g_n s_p s_n x_p x_n out_p out_n b0 b1 b2 b3 b4
+ vg vcas vref vbp vgf vsink cmc cmc fb_p fb_p fb_n fb_n vdd vss lna_core
xbias ibias en cmc vg vcas vref vbp vgf vsink vdd vss lna_bias
.ends lna_top
