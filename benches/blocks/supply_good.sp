* supply_good: power-up orders, brown-out, thresholds, static current

* flop clear inputs
.subckt clear_load pgood vss
c1 pgood vss 50f
.ends

* VDDL first, slow
xslow_a slow_a_vddh slow_a_vddl 0 slow_a_pgood slow_a_present supply_good
xslow_a_load slow_a_pgood 0 clear_load
vslow_a_vddl slow_a_vddl 0 pwl(0 0 0.5u 0 2.5u {vlogic})
vslow_a_vddh slow_a_vddh 0 pwl(0 0 5u 0 15u {vdd})

* VDDH first, slow
xslow_b slow_b_vddh slow_b_vddl 0 slow_b_pgood slow_b_present supply_good
xslow_b_load slow_b_pgood 0 clear_load
vslow_b_vddh slow_b_vddh 0 pwl(0 0 0.5u 0 10.5u {vdd})
vslow_b_vddl slow_b_vddl 0 pwl(0 0 15u 0 17u {vlogic})

* both orders, 10 ns ramps
xfast_a fast_a_vddh fast_a_vddl 0 fast_a_pgood fast_a_present supply_good
xfast_a_load fast_a_pgood 0 clear_load
vfast_a_vddl fast_a_vddl 0 pwl(0 0 0.5u 0 0.51u {vlogic})
vfast_a_vddh fast_a_vddh 0 pwl(0 0 3u 0 3.01u {vdd})
xfast_b fast_b_vddh fast_b_vddl 0 fast_b_pgood fast_b_present supply_good
xfast_b_load fast_b_pgood 0 clear_load
vfast_b_vddh fast_b_vddh 0 pwl(0 0 0.5u 0 0.51u {vdd})
vfast_b_vddl fast_b_vddl 0 pwl(0 0 3u 0 3.01u {vlogic})

* brown-out at 10 us
xbrown brown_vddh brown_vddl 0 brown_pgood brown_present supply_good
xbrown_load brown_pgood 0 clear_load
vbrown_vddh brown_vddh 0 pwl(0 {vdd} 10u {vdd} 10.1u 0)
vbrown_vddl brown_vddl 0 {vlogic}

* thresholds by DC sweep
xsweep sweep_vddh sweep_vddl 0 sweep_pgood sweep_present supply_good
vsweep_vddh sweep_vddh 0 {vdd}
vsweep_vddl sweep_vddl 0 {vlogic}

.control
set num_threads=1
* supply levels
op
let vh0 = v(sweep_vddh)
let vl0 = v(sweep_vddl)
set vh_text = "$&vh0"
set vl_text = "$&vl0"

save sweep_pgood sweep_present sweep_vddl
dc vsweep_vddh 0 3.6 0.005
let half = $vl_text / 2
let vddh_trip_up = -1
meas dc vddh_trip_up when v(sweep_pgood)=$&half rise=1
set vddh_up_text = "$&vddh_trip_up"
* present, supply-good's output without the hold, trips with pgood
let present_trip_up = -1
meas dc present_trip_up when v(sweep_present)=$&half rise=1
set present_up_text = "$&present_trip_up"
dc vsweep_vddh 3.6 0 -0.005
let half = $vl_text / 2
let vddh_trip_down = -1
meas dc vddh_trip_down when v(sweep_pgood)=$&half fall=1
set vddh_down_text = "$&vddh_trip_down"
dc vsweep_vddl 0 2 0.002
let half = v(sweep_vddl) / 2
let edge = v(sweep_pgood) - half
let vddl_trip_up = -1
meas dc vddl_trip_up when edge=0 rise=1
set vddl_up_text = "$&vddl_trip_up"

save slow_a_vddh slow_a_vddl slow_a_pgood slow_b_vddh slow_b_vddl slow_b_pgood
+ fast_a_vddh fast_a_vddl fast_a_pgood fast_b_vddh fast_b_vddl fast_b_pgood
+ brown_vddh brown_pgood i(vbrown_vddh) i(vbrown_vddl)
* BOUND
* sized on the crossings' five corners (benches/blocks/crossings.toml, 2026-12-24):
* 2607 points at ff_hot, 3.761 us reached in 260 at ff_hot
set bound_bench = supply_good
set bound_points = 2607
set bound_reached = 3.7609e-6
set bound_tran = ( 1n 50u 0 20n )
source benches/include/bound.ngs
let vh = $vh_text
let vl = $vl_text
let vddh_trip_up = $vddh_up_text
let vddh_trip_down = $vddh_down_text
let vddl_trip_up = $vddl_up_text
let present_trip_up = $present_up_text
let half = vl / 2

* supplies up: VDDH 2.4 V, VDDL 1.6 V
* sentinels
let slow_a_up = -1
let slow_a_good = -1
let slow_b_up = -1
let slow_b_good = -1
let fast_a_up = -1
let fast_a_good = -1
let fast_b_up = -1
let fast_b_good = -1
let brown_fall = -1
let ih = -1
let il = -1
meas tran slow_a_up when v(slow_a_vddh)=2.4 rise=1
meas tran slow_a_good when v(slow_a_pgood)=$&half rise=1
meas tran slow_b_up when v(slow_b_vddl)=1.6 rise=1
meas tran slow_b_good when v(slow_b_pgood)=$&half rise=1
meas tran fast_a_up when v(fast_a_vddh)=2.4 rise=1
meas tran fast_a_good when v(fast_a_pgood)=$&half rise=1
meas tran fast_b_up when v(fast_b_vddl)=1.6 rise=1
meas tran fast_b_good when v(fast_b_pgood)=$&half rise=1
meas tran brown_fall when v(brown_pgood)=$&half fall=1
meas tran ih avg i(vbrown_vddh) from=5u to=9.9u
meas tran il avg i(vbrown_vddl) from=5u to=9.9u

* pgood against 0.3 VDDL until the later supply is up, with 50 mV for
* coupling from the VDDH ramp while VDDL is still near 0
let slow_a_over = v(slow_a_pgood) - 0.3 * v(slow_a_vddl) - 0.05
let slow_b_over = v(slow_b_pgood) - 0.3 * v(slow_b_vddl) - 0.05
let fast_a_over = v(fast_a_pgood) - 0.3 * v(fast_a_vddl) - 0.05
let fast_b_over = v(fast_b_pgood) - 0.3 * v(fast_b_vddl) - 0.05
let slow_a_low = -1
let slow_b_low = -1
let fast_a_low = -1
let fast_b_low = -1
meas tran slow_a_low max slow_a_over from=0 to=$&slow_a_up
meas tran slow_b_low max slow_b_over from=0 to=$&slow_b_up
meas tran fast_a_low max fast_a_over from=0 to=$&fast_a_up
meas tran fast_b_low max fast_b_over from=0 to=$&fast_b_up

let failed = 0
foreach name vddh_trip_up vddh_trip_down vddl_trip_up present_trip_up slow_a_up slow_a_good slow_b_up slow_b_good fast_a_up fast_a_good fast_b_up fast_b_good brown_fall
  let value = $name
  if value < 0
    echo "measure $name failed"
    let failed = failed + 1
  end
end
foreach name ih il slow_a_low slow_b_low fast_a_low fast_b_low
  let value = $name
  if value = -1
    echo "measure $name failed"
    let failed = failed + 1
  end
end

* hold after the later supply
let slow_a_hold_us = 1e6 * (slow_a_good - slow_a_up)
let slow_b_hold_us = 1e6 * (slow_b_good - slow_b_up)
let fast_a_hold_us = 1e6 * (fast_a_good - fast_a_up)
let fast_b_hold_us = 1e6 * (fast_b_good - fast_b_up)
let brown_fall_us = 1e6 * (brown_fall - 10u)
let vddh_ua = -1e6 * ih
let vddl_ua = -1e6 * il
let static_ua = vddh_ua + vddl_ua
let low_margin_v = -1 * max(max(slow_a_low, slow_b_low), max(fast_a_low, fast_b_low))
foreach name vddh_trip_up vddh_trip_down vddl_trip_up present_trip_up slow_a_hold_us slow_b_hold_us fast_a_hold_us fast_b_hold_us brown_fall_us vddh_ua vddl_ua static_ua low_margin_v
  let value = $name
  echo "$name = $&value"
end

let hold_us = min(min(slow_a_hold_us, slow_b_hold_us), min(fast_a_hold_us, fast_b_hold_us))
let hold_max_us = max(max(slow_a_hold_us, slow_b_hold_us), max(fast_a_hold_us, fast_b_hold_us))
echo "hold_us = $&hold_us"
echo "hold_max_us = $&hold_max_us"
if hold_us < 0.5
  echo "pgood released less than 0.5 us after the supplies"
  let failed = failed + 1
end
* Each power-up of the whole switch waits this long.
if hold_max_us > 3
  echo "pgood held more than 3 us after the supplies"
  let failed = failed + 1
end
if low_margin_v < 0
  echo "pgood above 0.3 VDDL before the supplies are up"
  let failed = failed + 1
end
if brown_fall_us > 2
  echo "pgood slower than 2 us after VDDH falls"
  let failed = failed + 1
end
if static_ua > 1.5
  echo "static current over 1.5 uA"
  let failed = failed + 1
end
echo "failed = $&failed"
if failed > 0
  quit 1
end
quit 0
.endc
.end
