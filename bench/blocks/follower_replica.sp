Follower biased from a candidate replica pair instead of ideal sources

vdd vdd 0 {vdd}
vss vss 0 0
vxp x_p 0 0.5
vxn x_n 0 0.5

* 50 uA reference into a PMOS mirror, weak inversion at L 0.5 for the 0.15 V left above vgf
iref pref 0 50u
xpref pref pref vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=15.3p ad=15.3p ps=96.12u pd=96.12u
xpgf gf_feed pref vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=15.3p ad=15.3p ps=96.12u pd=96.12u
xpsk vsink pref vdd vdd sg13_lv_pmos w=120u l=0.5u ng=12 as=22.1p ad=22.1p ps=137.5u pd=137.5u
vgf_meter gf_feed vgf 0

* vgf from one follower finger, diode-connected with its body on the substrate, on 7 kohm
xrep_f vgf vgf rep_out vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=11.36u pd=11.36u
xrep_r rep_out vss vss rppd w=1u l=26.6u

* vsink from one sink finger, diode-connected at 75 uA
xrep_s vsink vsink vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=9.36u pd=9.36u

x1 x_p x_n out_p out_n vgf vsink fb_p fb_p fb_n fb_n vdd vss lna_follower
xload out_p out_n mixer_load

.include bench/env/lna_env.spice
.include cells/lna_follower.spice

.control
set num_threads=1
save vdd vgf vsink rep_out out_p vgf_meter#branch
op
let bias_ma = 1000*@n.x1.xp.xms.nsg13_lv_nmos[ids]
let replica_ua = 1e6*i(vgf_meter)
let feed_vsd_v = vdd - v(vgf)
let out_dc_v = v(out_p)
let vgf_v = v(vgf)
let vsink_v = v(vsink)
let replica_out_v = v(rep_out)
echo bias_ma = $&bias_ma
echo out_dc_v = $&out_dc_v
echo vgf_v = $&vgf_v
echo vsink_v = $&vsink_v
echo replica_out_v = $&replica_out_v
echo replica_ua = $&replica_ua
echo feed_vsd_v = $&feed_vsd_v
.endc
.end
