Follower output compression at 2.45 GHz

vdd vdd 0 {vdd}
vss vss 0 0
vgfb vgf 0 0.9
vsinkb vsink 0 0.6

* tone on the load nodes through 10 ohm
vxp xs_p 0 dc 0.5 sin(0.5 0.01 2.45g)
vxn xs_n 0 dc 0.5 sin(0.5 -0.01 2.45g)
rxp xs_p x_p 10
rxn xs_n x_n 10

x1 x_p x_n out_p out_n vgf vsink fb_p fb_p fb_n fb_n vdd vss lna_follower
xload out_p out_n mixer_load

.include bench/env/lna_env.spice
.include cells/lna_follower.spice

.control
set num_threads=1
save out_p x_p vdd#branch @n.x1.xp.xmf.nsg13_lv_nmos[vds] @n.x1.xp.xmf.nsg13_lv_nmos[vdss] @n.x1.xp.xms.nsg13_lv_nmos[vds] @n.x1.xp.xms.nsg13_lv_nmos[vdss]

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

* 150 steps per RF period, fundamental over the last four of 15 periods
setplot new
set results = $curplot
let period = 1/2.45g
let tstep = period/150
let tstop = 15*period
let amplitudes = vector(26)*0.02
let amplitudes[0] = 0.01
let count = length(amplitudes)
let gains = vector(count)
let outs = vector(count)
let margin_f = vector(count)
let margin_s = vector(count)
let k = 0
while k < count
  let a = amplitudes[k]
  let an = -a
  alter @vxp[sin] = [ 0.5 $&a 2.45g ]
  alter @vxn[sin] = [ 0.5 $&an 2.45g ]
  tran $&tstep $&tstop 0 $&tstep
  let mf = @n.x1.xp.xmf.nsg13_lv_nmos[vds] - @n.x1.xp.xmf.nsg13_lv_nmos[vdss]
  let ms = @n.x1.xp.xms.nsg13_lv_nmos[vds] - @n.x1.xp.xms.nsg13_lv_nmos[vdss]
  linearize out_p x_p mf ms
  let w = 2*pi*2.45g*time[1650,2249]
  let vout = out_p[1650,2249]
  let vin = x_p[1650,2249]
  let vo = 2*sqrt(mean(vout*cos(w))^2 + mean(vout*sin(w))^2)
  let vi = 2*sqrt(mean(vin*cos(w))^2 + mean(vin*sin(w))^2)
  let mfmin = vecmin(mf[1650,2249])
  let msmin = vecmin(ms[1650,2249])
  set run = $curplot
  setplot $results
  let gains[k] = 20*log10({$run}.vo/{$run}.vi)
  let outs[k] = {$run}.vo
  let margin_f[k] = {$run}.mfmin
  let margin_s[k] = {$run}.msmin
  let k = k + 1
end

* 1 dB compression and the first instant of triode, interpolated between amplitudes
let p1db = -1
let first_f = -1
let first_s = -1
let k = 1
while k < count
  if p1db < 0
    if gains[k] < gains[0] - 1
      let above = gains[k-1] - gains[0] + 1
      let below = gains[k] - gains[0] + 1
      let p1db = outs[k-1] + (outs[k] - outs[k-1])*above/(above - below)
    end
  end
  if first_f < 0
    if margin_f[k] < 0
      let first_f = outs[k-1] + (outs[k] - outs[k-1])*margin_f[k-1]/(margin_f[k-1] - margin_f[k])
    end
  end
  if first_s < 0
    if margin_s[k] < 0
      let first_s = outs[k-1] + (outs[k] - outs[k-1])*margin_s[k-1]/(margin_s[k-1] - margin_s[k])
    end
  end
  let k = k + 1
end
print amplitudes outs gains margin_f margin_s > p1db_sweep.txt
let gain_small = gains[0]
echo gain_small_db = $&gain_small
if p1db > 0
  let p1db_mv = 1000*p1db
  echo p1db_out_mv = $&p1db_mv
else
  echo no 1 dB compression up to 0.5 V at x
end
if first_f > 0
  let follower_triode_mv = 1000*first_f
  echo follower_triode_out_mv = $&follower_triode_mv
else
  echo follower stays saturated up to 0.5 V at x
end
if first_s > 0
  let sink_triode_mv = 1000*first_s
  echo sink_triode_out_mv = $&sink_triode_mv
else
  echo sink stays saturated up to 0.5 V at x
end
.endc
.end
