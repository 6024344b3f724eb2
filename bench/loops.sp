LNA loops: CMFB and follower phase margins, load-node conductance

.include bench/env/lna_env.spice

.include bench/env/lna_tb.spice
xsource 0 0 port_p port_n rf_source

.param tian=0 tcm=0 tfp=0 tfn=0 rcon=1m ydrive=0 ymode=-1

* resonator on links that the conductance runs open
rcon_p x_p xb_p {rcon}
rcon_n x_n xb_n {rcon}
xbaw xb_p xb_n baw_module

xcore g_p g_n s_p s_n x_p x_n out_p out_n b0 b1 b2 b3 b4
+ vg vcas vref vbp vgf vsink cmc_o cmc_i fb_o_p fb_i_p fb_o_n fb_i_n vdd 0 lna_core
xbias ibias en cmc_i vg vcas vref vbp vgf vsink vdd 0 lna_bias

* Tian probes, one loop broken at a time (tcm, tfp, tfn select it)
vt_cm cmc_o cmc_i dc 0 ac {tcm*(1-tian)}
it_cm 0 cmc_i dc 0 ac {tcm*tian}
vt_fp fb_o_p fb_i_p dc 0 ac {tfp*(1-tian)}
it_fp 0 fb_i_p dc 0 ac {tfp*tian}
vt_fn fb_o_n fb_i_n dc 0 ac {tfn*(1-tian)}
it_fn 0 fb_i_n dc 0 ac {tfn*tian}

* load-node drive for the conductance runs
ix_p 0 x_p dc 0 ac {ydrive}
ix_n 0 x_n dc 0 ac {ydrive*ymode}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save cmc_o cmc_i fb_o_p fb_i_p fb_o_n fb_i_n x_p x_n vt_cm#branch vt_fp#branch vt_fn#branch vdd

* operating point, CMFB output clear of the rails
op
let cmc_headroom_v = min(v(cmc_o), v(vdd)-v(cmc_o))
echo "cmc_headroom_v = $&cmc_headroom_v"
destroy all

* Tian double injection on each loop in turn, read by loops_post.py
alterparam tian=0
reset
alterparam tcm=1
reset
ac dec 40 1e5 100e9
wrdata tian_cm_v.txt v(cmc_o) v(cmc_i) vt_cm#branch
alterparam tian=1
reset
ac dec 40 1e5 100e9
wrdata tian_cm_i.txt v(cmc_o) v(cmc_i) vt_cm#branch
destroy all
alterparam tcm=0
alterparam tian=0
alterparam tfp=1
reset
ac dec 40 1e5 100e9
wrdata tian_fp_v.txt v(fb_o_p) v(fb_i_p) vt_fp#branch
alterparam tian=1
reset
ac dec 40 1e5 100e9
wrdata tian_fp_i.txt v(fb_o_p) v(fb_i_p) vt_fp#branch
destroy all
alterparam tfp=0
alterparam tian=0
alterparam tfn=1
reset
ac dec 40 1e5 100e9
wrdata tian_fn_v.txt v(fb_o_n) v(fb_i_n) vt_fn#branch
alterparam tian=1
reset
ac dec 40 1e5 100e9
wrdata tian_fn_i.txt v(fb_o_n) v(fb_i_n) vt_fn#branch
destroy all

* load-node admittance without the resonator, both modes, codes 0 and 31
* A 1 A drive on x_p (and -1 or +1 A on x_n) reads Y = 1/v per side.
alterparam tfn=0
alterparam tian=0
alterparam rcon=1e12
alterparam ydrive=1
foreach c 0 31
  alterparam code=$c
  alterparam ymode=-1
  reset
  ac dec 40 1e8 10e9
  wrdata yload_dm_{$c}.txt v(x_p) v(x_n)
  destroy all
  alterparam ymode=1
  reset
  ac dec 40 1e8 10e9
  wrdata yload_cm_{$c}.txt v(x_p) v(x_n)
  destroy all
end
.endc
.end
