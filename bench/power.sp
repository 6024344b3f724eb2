LNA supply power, idle current from a transient

.include bench/env/lna_env.spice
.include cells/lna_top.spice
.include bench/env/lna_tb.spice
.include bench/env/lna_source.spice
xbaw x_p x_n baw_module

xdut g_p g_n s_p s_n x_p x_n out_p out_n b0 b1 b2 b3 b4 en ibias vdd 0 lna_top

* No tone is applied, so the step is not held to 1/150 of the RF period.
.option method=trap
.control
set num_threads=1
save vdd vdd#branch
tran 20p 100n 0 20p
let supply = -v(vdd)*vdd#branch
meas tran pavg avg supply from=50n to=100n
let power_mw = pavg*1e3
echo "power_mw = $&power_mw"
.endc
.end
