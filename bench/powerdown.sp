LNA powered down: supply current with en at 0 V

.include bench/env/lna_env.spice
.include cells/lna_top.spice
.include bench/env/lna_tb.spice
.include bench/env/lna_source.spice
xbaw x_p x_n baw_module

xdut g_p g_n s_p s_n x_p x_n out_p out_n b0 b1 b2 b3 b4 en ibias vdd 0 lna_top

.control
set num_threads=1
save vdd#branch ibias

* codes 0 and 31, the reference off and then left on
* The bench's reference is drawn from vdd, so its 50 uA is taken off the supply
* current to leave the IP's own.
* Each worst starts far below any reading, so a current of the wrong sign prints as
* negative and fails its row rather than leaving a zero.
let off_ua = -1e9
let off_ibias_on_ua = -1e9
let clamp_mv = -1e9
foreach code 0 31
  alterparam en = 0
  alterparam code = $code
  reset
  alter ibias dc = 0
  let iavg = -1
  tran 100p 20n
  meas tran iavg avg vdd#branch from=10n to=20n
  let i_ua = -iavg*1e6
  if i_ua > off_ua
    let off_ua = i_ua
  end
  destroy all

  reset
  alter ibias dc = 50u
  let iavg = -1
  let vclamp = -1
  tran 100p 20n
  meas tran iavg avg vdd#branch from=10n to=20n
  meas tran vclamp avg v(ibias) from=10n to=20n
  let i_ua = -iavg*1e6 - 50
  if i_ua > off_ibias_on_ua
    let off_ibias_on_ua = i_ua
  end
  if vclamp*1e3 > clamp_mv
    let clamp_mv = vclamp*1e3
  end
  destroy all
end
echo "off_current_ua = $&off_ua"
echo "off_current_ibias_on_ua = $&off_ibias_on_ua"
echo "ibias_clamp_mv = $&clamp_mv"
.endc
.end
