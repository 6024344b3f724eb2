Tuning bank on the BAW module: impedance peak per code
.include bench/env/lna_env.spice
.include cells/lna_bank.spice

* Supply and code bits
vsup vdd 0 {vdd}
vcode0 d0 0 dc 0
vcode1 d1 0 dc 0
vcode2 d2 0 dc 0
vcode3 d3 0 dc 0
vcode4 d4 0 dc 0
xbit0 d0 b0 code_bit
xbit1 d1 b1 code_bit
xbit2 d2 b2 code_bit
xbit3 d3 b3 code_bit
xbit4 d4 b4 code_bit

* Load nodes
xmodule x_p x_n baw_module
xbank x_p x_n b0 b1 b2 b3 b4 vdd 0 lna_bank
rshunt x_p x_n 1.6k
cfixed_p x_p 0 150f
cfixed_n x_n 0 150f
cextra_p x_p 0 1a
cextra_n x_n 0 1a
vcm cm 0 0.6
rcm_p cm x_p 1meg
rcm_n cm x_n 1meg
idrive x_n x_p dc 0 ac 1

* Second bank on voltage sources, so its own admittance per side is read
xprobe y_p y_n b0 b1 b2 b3 b4 vdd 0 lna_bank
vy_p y_p 0 dc 0.6 ac 0.5
vy_n y_n 0 dc 0.6 ac -0.5

.control
set num_threads=1
save x_p x_n vy_p#branch
let supply = @vsup[dc]
let fpeak = 0 * vector(33)
let gbank = 0 * vector(33)
let cbank = 0 * vector(33)
let centre = 0
let edges = 0

* Codes 0 to 31, then the centre code again with 10 fF more per node
let run = 0
while run < 33
  let code = run
  if run eq 32
    let code = centre
    alter cextra_p = 10f
    alter cextra_n = 10f
  end
  let rest = code
  let weight = 16
  let bit = 4
  while bit >= 0
    let level = 0
    if rest >= weight
      let level = supply
      let rest = rest - weight
    end
    alter vcode$&bit dc = level
    let weight = weight / 2
    let bit = bit - 1
  end

  ac lin 1601 2400meg 2480meg
  let z = mag(v(x_p) - v(x_n))
  let freq = real(frequency)
  let yside = -2 * i(vy_p)
  let index = vector(length(z))
  let top = vecmax(z)
  let at = vecmax((z ge top) * index)
  if at < 1 or at > length(z) - 2
    let edges = edges + 1
    let at = 1
  end

* Parabola through the three points at the peak
  let left = z[at - 1]
  let right = z[at + 1]
  let shift = 0.5 * (left - right) / (left - 2 * top + right)
  let fpeak[run] = freq[at] + shift * (freq[1] - freq[0])
  let near = at + 1
  if shift < 0
    let near = at - 1
  end
  let part = abs(shift)
  let gbank[run] = real(yside[at]) + part * (real(yside[near]) - real(yside[at]))
  let cbank[run] = (imag(yside[at]) + part * (imag(yside[near]) - imag(yside[at]))) / (2 * pi * fpeak[run])

  if run eq 31
    let distance = abs(fpeak - 2450e6) + 1e12 * (vector(33) ge 32)
    let nearest = vecmin(distance)
    let centre = vecmax((distance le nearest) * vector(33))
  end

* Every ac run opens a new plot, and the results are kept in const.
  setplot const
  let run = run + 1
end

if edges > 0
  echo error: $&edges impedance peaks at the sweep edge
  quit 1
end

* Per code
let code = 0
while code < 32
  let fmhz = fpeak[code] / 1e6
  let gus = gbank[code] * 1e6
  echo fpeak_mhz_$&code = $&fmhz
  echo gbank_us_$&code = $&gus
  let code = code + 1
end

* Span, step and linearity
let steps = 0 * vector(31)
let code = 0
while code < 31
  let steps[code] = (fpeak[code] - fpeak[code + 1]) / 1e6
  let code = code + 1
end
let span = (fpeak[0] - fpeak[31]) / 1e6
let lsb = span / 31
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let dnl = step_max / lsb - 1
if 1 - step_min / lsb > dnl
  let dnl = 1 - step_min / lsb
end
let top_mhz = fpeak[0] / 1e6
let bottom_mhz = fpeak[31] / 1e6
echo span_mhz = $&span
echo top_mhz = $&top_mhz
echo bottom_mhz = $&bottom_mhz
echo lsb_mhz = $&lsb
echo step_min_mhz = $&step_min
echo step_max_mhz = $&step_max
echo dnl_max_lsb = $&dnl

* Bank admittance per side at codes 0 and 31 and at the centre code
let g0 = gbank[0] * 1e6
let g31 = gbank[31] * 1e6
let gc = gbank[centre] * 1e6
let c0 = cbank[0] * 1e15
let c31 = cbank[31] * 1e15
echo g_code0_us = $&g0
echo g_code31_us = $&g31
echo centre_code = $&centre
echo g_centre_us = $&gc
echo c_code0_ff = $&c0
echo c_code31_ff = $&c31

* Slope against fixed capacitance per node at the centre code
let dfdc = (fpeak[32] - fpeak[centre]) / 1e6 / 10
echo dfdc_mhz_per_ff = $&dfdc
.endc
.end
