Follower loop gain through a Tian probe at fb_o_p and fb_i_p

.param tian=0 rx=1m

vdd vdd 0 {vdd}
vss vss 0 0
vgfb vgf 0 0.9
vsinkb vsink 0 0.6
vxp xs_p 0 dc 0.5
vxn xs_n 0 dc 0.5
rxp xs_p x_p {rx}
rxn xs_n x_n {rx}

x1 x_p x_n out_p out_n vgf vsink fb_o_p fb_i_p fb_n fb_n vdd vss lna_follower
xload out_p out_n mixer_load

vtian fb_o_p fb_i_p dc 0 ac {1-tian}
itian 0 fb_i_p dc 0 ac {tian}

.include bench/env/lna_env.spice
.include cells/lna_follower.spice

.control
set num_threads=1
save out_p fb_o_p fb_i_p vdd#branch vtian#branch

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

* x held by the source, then through 400 ohm (the load node at the peak)
foreach case 0 1
  if $case eq 0
    alterparam rx = 1m
  else
    alterparam rx = 400
  end
  alterparam tian = 0
  reset
  alter vsinkb dc = $&vs
  alter vgfb dc = $&vg
  ac dec 50 1meg 30g
  let tv = -v(fb_o_p)/v(fb_i_p)
  set voltage_run = $curplot

  alterparam tian = 1
  reset
  alter vsinkb dc = $&vs
  alter vgfb dc = $&vg
  ac dec 50 1meg 30g
  let ti = -i(vtian)/(i(vtian) + 1)
  let tv = {$voltage_run}.tv

  * Middlebrook's combination of the two injections
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let mag_db = db(loop)
  let phase_deg = 180/pi*cph(loop)
  let f_ghz = real(frequency)/1e9
  let sens = db(1/(1 + loop))

  * phase margin at every unity crossing, the least one kept
  let n = length(mag_db)
  let pm = 360
  let unity = 0
  let gm_db = 0
  let phase_cross = 0
  let at245 = 0
  let k = 1
  while k < n
    if (mag_db[k-1] ge 0) ne (mag_db[k] ge 0)
      let x = mag_db[k-1]/(mag_db[k-1] - mag_db[k])
      let ph = phase_deg[k-1] + x*(phase_deg[k] - phase_deg[k-1])
      let margin = 180 - abs(ph)
      if margin < pm
        let pm = margin
      end
      let unity = f_ghz[k-1] + x*(f_ghz[k] - f_ghz[k-1])
    end
    if phase_cross eq 0
      if (phase_deg[k-1] gt -180) and (phase_deg[k] le -180)
        let phase_cross = f_ghz[k]
        let gm_db = -mag_db[k]
      end
    end
    if (f_ghz[k-1] lt 2.45) and (f_ghz[k] ge 2.45)
      let at245 = mag_db[k-1] + (mag_db[k] - mag_db[k-1])*(2.45 - f_ghz[k-1])/(f_ghz[k] - f_ghz[k-1])
    end
    let k = k + 1
  end

  let mid_db = mag_db[100]
  let sens_peak_db = vecmax(sens)
  let sens_peak_ghz = vecmax((sens ge sens_peak_db)*f_ghz)
  let phase_min_deg = vecmin(phase_deg)
  if $case eq 0
    echo loop_100m_db = $&mid_db
    echo loop_245_db = $&at245
    echo unity_ghz = $&unity
    echo pm_deg = $&pm
    echo phase_min_deg = $&phase_min_deg
    if phase_cross gt 0
      echo phase_cross_ghz = $&phase_cross
      echo gain_margin_db = $&gm_db
    end
    echo closed_peak_db = $&sens_peak_db
    echo closed_peak_ghz = $&sens_peak_ghz
  else
    echo loop_100m_db_x400 = $&mid_db
    echo loop_245_db_x400 = $&at245
    echo unity_ghz_x400 = $&unity
    echo pm_deg_x400 = $&pm
    echo phase_min_deg_x400 = $&phase_min_deg
    if phase_cross gt 0
      echo phase_cross_ghz_x400 = $&phase_cross
      echo gain_margin_db_x400 = $&gm_db
    end
    echo closed_peak_db_x400 = $&sens_peak_db
    echo closed_peak_ghz_x400 = $&sens_peak_ghz
  end
end
.endc
.end
