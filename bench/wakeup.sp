LNA wake-up: centre gain after en rises with the supply on

.include bench/env/lna_env.spice
.include cells/lna_top.spice
.include bench/env/lna_source.spice

.param code=16 ten=2n

vdd vdd 0 {vdd}
ibias vdd ibias 50u
xenv port_p port_n g_p g_n s_p s_n lna_input_env
xbaw x_p x_n baw_module
xmixer out_p out_n mixer_load

* code bits through 10 kohm
vcode0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
xbit0 c0 b0 code_bit
xbit1 c1 b1 code_bit
xbit2 c2 b2 code_bit
xbit3 c3 b3 code_bit
xbit4 c4 b4 code_bit

* en through 10 kohm, at VDD in the centre search and rising at ten in the transient,
* whose operating point is therefore the powered-down state
ven en_drive 0 dc {vdd} pwl(0 0 {ten} 0 {ten+100p} {vdd})
xen en_drive en code_bit

xdut g_p g_n s_p s_n x_p x_n out_p out_n b0 b1 b2 b3 b4 en ibias vdd 0 lna_top

* The trapezoidal rule at a fixed step h answers a tone at f as the circuit would at
* f*tan(pi*f*h)/(pi*f*h). The tone is set below the peak by that factor, so at 10 steps a
* period the circuit still sees it at the peak. This holds only while every step is h,
* and a large trtol keeps the step control from shortening about a tenth of them.
.option method=trap trtol=1000
.control
set num_threads=1
set wr_singlescale

* centre search, enabled: the code whose peak lies nearest 2450 MHz
* Each peak is refined by a parabola in dB through the grid's top three points.
let best_df = 1e12
let best_code = -1
let best_f = 0
let ac_gain_db = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $c
  reset
  ac lin 281 2.38e9 2.52e9
  let g = db((v(out_p)-v(out_n))/(v(port_p)-v(port_n)))
  let top = g ge vecmax(g)
  let i = mean(vector(length(g))*top)/mean(top)
  if i gt 0 and i lt length(g)-1
    let curvature = g[i-1] - 2*g[i] + g[i+1]
    let shift = 0
    let level = g[i]
    if curvature lt 0
      let shift = 0.5*(g[i-1] - g[i+1])/curvature
      let level = g[i] - (g[i+1] - g[i-1])^2/(8*curvature)
    end
    let f_peak = real(frequency[i]) + shift*0.5e6
    let df = abs(f_peak-2450e6)
    if df < best_df
      let best_df = df
      let best_code = $c
      let best_f = f_peak
      let ac_gain_db = level
    end
  end
  destroy all
end
echo "centre_code = $&best_code"
let centre_mhz = best_f/1e6
echo "centre_mhz = $&centre_mhz"

* tone at centre, -50 dBm available
let steps = 10
let f_tone = best_f*(pi/steps)/tan(pi/steps)
let tstep = 1/(steps*f_tone)
* The run covers 500 ns after en, twice the slowest wake-up, and 100 ns more for the settled
* gain. A wake-up too slow for it leaves the settled gain still moving or away from the AC
* gain, and wakeup_drift_db and wakeup_ac_error_db fail their rows.
let ten = 2e-9
let tstop = 602e-9
alterparam ten = $&ten
alterparam code = $&best_code
alterparam tone = 2.83e-3
alterparam ftone = $&f_tone
reset
save out_p out_n port_p port_n
tran $&tstep $&tstop 0 $&tstep
let vout = v(out_p)-v(out_n)
let vport = v(port_p)-v(port_n)
linearize vout vport

* gain over windows of 10 periods, each against the last 24 windows (about 100 ns)
let per_window = 10*steps
let n = length(vout)
let k_end = n-1
let k_settled = n - 24*per_window
let k_half = n - 12*per_window
let g_settled = db(sqrt(mean(vout[k_settled,k_end]^2)/mean(vport[k_settled,k_end]^2)))
let g_early = db(sqrt(mean(vout[k_settled,k_half-1]^2)/mean(vport[k_settled,k_half-1]^2)))
let g_late = db(sqrt(mean(vout[k_half,k_end]^2)/mean(vport[k_half,k_end]^2)))
* t_out stays at -1 when no window is out of the band, so a circuit that never wakes
* prints a negative time, which fails its row
let k = ceil(ten/tstep)
let t_out = -1
while k + per_window <= k_end
  let k2 = k + per_window - 1
  let g = db(sqrt(mean(vout[k,k2]^2)/mean(vport[k,k2]^2)))
  if abs(g - g_settled) > 0.5
    let t_out = (k2+1)*tstep
  end
  let k = k + per_window
end
let wakeup_ns = (t_out - ten)*1e9
echo "wakeup_ns = $&wakeup_ns"
echo "wakeup_gain_db = $&g_settled"
let drift = abs(g_late - g_early)
echo "wakeup_drift_db = $&drift"
let err = abs(g_settled - ac_gain_db)
echo "wakeup_ac_error_db = $&err"
.endc
.end
