* mid_divider: bias, Cmid, wake with and without boost

* The mid network outside the cell is 270 pF: the switch's port caps
* behind 4 kohm bias resistors, return caps behind 10 kohm and gate-line
* caps behind 20 kohm.
.subckt mid_network mid vss
rport mid port 4k
cport port vss 150p
rreturn mid return 10k
creturn return vss 100p
rgate mid gate 20k
cgate gate vss 20p
.ends

* steady bias, boost off
xsteady steady_vddh 0 steady_vddh mid 0 mid_divider
vsteady steady_vddh 0 {vdd}
vvddh vddh 0 {vdd}

* all off
xoff off_vddh off_vddh off_vddh off_mid 0 mid_divider
voff off_vddh 0 {vdd}

* wake with boost for 8 us
xwake vddh wake_en_hb wake_boost_hb wake_mid 0 mid_divider
xwake_load wake_mid 0 mid_network
vwake_en wake_en_hb 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vwake_hb wake_boost_hb 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 9u 0 9.001u {vdd})

* wake without boost
xslow vddh slow_en_hb vddh slow_mid 0 mid_divider
xslow_load slow_mid 0 mid_network
vslow_en slow_en_hb 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* Cmid at 1 MHz
xcap 0 cap_vddh 0 cap_mid 0 mid_divider
vcap_vddh cap_vddh 0 0
vcap cap_mid 0 dc 0 ac 1

.control
set num_threads=1
set cmid_text = -1
ac lin 1 1meg 1meg
let cmid_pf = 1e12 * abs(imag(i(vcap))) / (2 * pi * 1e6)
* The AC plot's vectors do not reach the transient's: carry it as a variable.
set cmid_text = "$&cmid_pf"

save vddh mid off_mid wake_mid slow_mid i(vsteady) i(voff)
* BOUND
* sized on the crossings' five corners (benches/blocks/crossings.toml, 2026-12-24):
* 1556 points at tt, 9.923 us reached in 155 at tt
set bound_bench = mid_divider
set bound_points = 1556
set bound_reached = 9.923e-6
set bound_tran = ( 10n 150u 0 100n )
source benches/include/bound.ngs
let cmid_pf = $cmid_text
let vh = v(vddh)[0]
let target = vh / 2
let mid_v = -1
let steady_a = -1
let off_a = -1
let off_mid_v = -1
meas tran mid_v find v(mid) at=150u
meas tran steady_a find i(vsteady) at=150u
meas tran off_a find i(voff) at=150u
meas tran off_mid_v find v(off_mid) at=150u
let mid_error_pct = 100 * (mid_v - target) / target
let divider_ua = -1e6 * steady_a
let off_ua = -1e6 * off_a
let band_low = 0.98 * target
let settle5 = (1 - exp(-5)) * mid_v
let wake_boost_us = -1
let wake_at_8us = -1
let wake_plain_us = -1
let wake_5tau_us = -1
meas tran wake_boost_us when v(wake_mid)=$&band_low rise=1
meas tran wake_at_8us find v(wake_mid) at=8u
meas tran wake_plain_us when v(slow_mid)=$&band_low rise=1
meas tran wake_5tau_us when v(slow_mid)=$&settle5 rise=1

let failed = 0
foreach name mid_v wake_boost_us wake_at_8us wake_plain_us wake_5tau_us
  let value = $name
  if value < 0
    echo "measure $name failed"
    let failed = failed + 1
  end
end
foreach name steady_a off_a off_mid_v
  let value = $name
  if value = -1
    echo "measure $name failed"
    let failed = failed + 1
  end
end
* times from switch-on
let wake_boost_us = 1e6 * (wake_boost_us - 1u)
let wake_plain_us = 1e6 * (wake_plain_us - 1u)
let wake_5tau_us = 1e6 * (wake_5tau_us - 1u)
* error 7 us after switch-on
let wake_error_pct = 100 * (wake_at_8us - target) / target
foreach name mid_v mid_error_pct divider_ua off_ua off_mid_v cmid_pf wake_boost_us wake_error_pct wake_plain_us wake_5tau_us
  let value = $name
  echo "$name = $&value"
end

if abs(mid_error_pct) > 2
  echo "mid off VDDH/2 by more than 2 %"
  let failed = failed + 1
end
if cmid_pf < 20
  echo "Cmid under 20 pF"
  let failed = failed + 1
end
if wake_boost_us > 7
  echo "boosted wake over 7 us"
  let failed = failed + 1
end
if abs(wake_error_pct) > 2
  echo "mid outside 2 % at 7 us"
  let failed = failed + 1
end
if off_ua > 1
  echo "off current over 1 uA"
  let failed = failed + 1
end
echo "failed = $&failed"
if failed > 0
  quit 1
end
quit 0
.endc
.end
