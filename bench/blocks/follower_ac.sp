Follower bias, gain, input admittance and noise

vdd vdd 0 {vdd}
vss vss 0 0
vgfb vgf 0 0.9
vsinkb vsink 0 0.6
vxp x_p 0 dc 0.5 ac 1
vxn x_n 0 dc 0.5 ac -1

x1 x_p x_n out_p out_n vgf vsink fb_p fb_p fb_n fb_n vdd vss lna_follower
xload out_p out_n mixer_load

.include bench/env/lna_env.spice
.include cells/lna_follower.spice

.control
set num_threads=1
save vdd out_p x_p x1.xp.drain vdd#branch vxp#branch onoise_spectrum

* sink gate for 0.6 mA, follower gate for 0.35 V out
let vs = 0.6
let vg = 0.9
repeat 10
  alter vsinkb dc = $&vs
  alter vgfb dc = $&vg
  op
  let ids = -i(vdd)/2
  let gms = @n.x1.xp.xms.nsg13_lv_nmos[gm]
  let vs = vs + (0.6m - ids)/gms
  let vg = vg + (0.35 - v(out_p))
end
alter vsinkb dc = $&vs
alter vgfb dc = $&vg
op
let bias_ma = -1000*i(vdd)/2
let out_dc_v = v(out_p)
let drain_v = v(x1.xp.drain)
let vdsat_follower_v = @n.x1.xp.xmf.nsg13_lv_nmos[vdss]
let vdsat_sink_v = @n.x1.xp.xms.nsg13_lv_nmos[vdss]
let vds_follower_v = @n.x1.xp.xmf.nsg13_lv_nmos[vds]
let gm_follower_ms = 1000*@n.x1.xp.xmf.nsg13_lv_nmos[gm]
let gm_sink_ms = 1000*@n.x1.xp.xms.nsg13_lv_nmos[gm]
let r3_ohm = (vdd - drain_v)/(bias_ma/1000)
let headroom_amplitude_mv = 1000*(drain_v - vdsat_follower_v - vdsat_sink_v)/3.2
echo bias_ma = $&bias_ma
echo out_dc_v = $&out_dc_v
echo vgf_v = $&vg
echo vsink_v = $&vs
echo drain_v = $&drain_v
echo r3_ohm = $&r3_ohm
echo vds_follower_v = $&vds_follower_v
echo vdsat_follower_v = $&vdsat_follower_v
echo vdsat_sink_v = $&vdsat_sink_v
echo gm_follower_ms = $&gm_follower_ms
echo gm_sink_ms = $&gm_sink_ms
echo headroom_amplitude_mv = $&headroom_amplitude_mv

* gain and admittance seen at x, 0.1 to 10 GHz
ac dec 50 0.1g 10g
let gain = db(v(out_p)/v(x_p))
let yin = -i(vxp)
let gin_ms = 1000*real(yin)
let cin_ff = 1e15*imag(yin)/(2*pi*frequency)
let f_ghz = real(frequency)/1e9
let gain_peak_db = vecmax(gain)
let gain_peak_ghz = vecmax((gain ge gain_peak_db)*f_ghz)
let re_yin_min_ms = vecmin(gin_ms)
let re_yin_min_ghz = vecmax((gin_ms le re_yin_min_ms)*f_ghz)
echo gain_peak_db = $&gain_peak_db
echo gain_peak_ghz = $&gain_peak_ghz
echo re_yin_min_ms = $&re_yin_min_ms
echo re_yin_min_ghz = $&re_yin_min_ghz

ac lin 1 2.45g 2.45g
let gain_db = db(v(out_p)/v(x_p))
let yin = -i(vxp)
let re_yin_245_ms = 1000*real(yin)
let cin_245_ff = 1e15*imag(yin)/(2*pi*2.45g)
echo gain_db = $&gain_db
echo re_yin_245_ms = $&re_yin_245_ms
echo cin_245_ff = $&cin_245_ff

* output noise of one side at 2.45 GHz, x held by the source
noise v(out_p) vxp lin 1 2.45g 2.45g
let noise_out_nv = 1e9*onoise_spectrum
echo noise_out_nv = $&noise_out_nv
.endc
.end
