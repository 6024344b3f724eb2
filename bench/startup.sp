LNA start-up from a supply ramp

.include bench/env/lna_env.spice
.include cells/lna_top.spice

.param code=16 tramp=10n

* supply and bias current ramp up together
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ibias vdd ibias pwl(0 0 {tramp} 50u)

xsource 0 0 port_p port_n rf_source
xenv port_p port_n g_p g_n s_p s_n lna_input_env
xbaw x_p x_n baw_module
xmixer out_p out_n mixer_load

* code bits and the enable follow the supply
vcode4 c4 0 pwl(0 0 {tramp} {vdd})
ven en_drive 0 pwl(0 0 {tramp} {vdd})
xen en_drive en code_bit
xbit0 0 b0 code_bit
xbit1 0 b1 code_bit
xbit2 0 b2 code_bit
xbit3 0 b3 code_bit
xbit4 c4 b4 code_bit

xdut g_p g_n s_p s_n x_p x_n out_p out_n b0 b1 b2 b3 b4 en ibias vdd 0 lna_top

* No tone is applied, so neither the 1/150 step nor the trapezoidal rule is needed here.
* Gear and the default reltol were needed to get through the first nanoseconds of the
* ramp at slow_hot while the follower sat in an isolated well, and are kept. The step may
* grow to 100 ps, because the settling is read only to 2 %; against a 20 ps limit the
* settling time moved by 0.01 ns at tt and slow_cold at a fifth of the cost.
.option method=gear
.option reltol=1e-3
.control
set num_threads=1
save x_p x_n out_p out_n xdut.vg xdut.vcas xdut.vref xdut.vbp xdut.vgf xdut.vsink xdut.cmc
tran 20p 1.2u 0 100p uic
let xcm = (v(x_p)+v(x_n))/2
let ocm = (v(out_p)+v(out_n))/2
let last = length(xcm)-1
* worst relative error of each bias and common-mode level against its final value
let err = abs(xcm/xcm[last]-1)
foreach node xdut.vg xdut.vcas xdut.vref xdut.vbp xdut.vgf xdut.vsink xdut.cmc
  let e = abs(v($node)/v($node)[last]-1)
  let err = (err + e + abs(err - e))/2
end
let e = abs(ocm/ocm[last]-1)
let err = (err + e + abs(err - e))/2
meas tran tsettle when err=0.02 fall=last
let settle_ns = tsettle*1e9
echo "settle_ns = $&settle_ns"
let final = xcm[last]
echo "xcm_final_v = $&final"
let final = v(xdut.cmc)[last]
echo "cmc_final_v = $&final"
.endc
.end
