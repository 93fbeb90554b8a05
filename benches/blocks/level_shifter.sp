* level_shifter: edges, static current, default without VDDL

* SWITCHING
* driven as in the IP, from a buf_2 on VDDL, and loaded with the TX arms' own gate networks
* (q the series gate, qb the shunt's three), their RF nodes held at mid
xswitch in q qb vddh vddl 0 level_shifter
vvddh vddh 0 {vdd}
vvddl vddl 0 {vlogic}
vin in_drive 0 pwl(0 0 500n 0 500.5n {vlogic} 1500n {vlogic} 1500.5n 0)
xdrive in_drive 0 0 vddl vddl in sky130_fd_sc_hd__buf_2
vmid mid 0 {vdd/2}
xseries_load mid mid q vddh 0 0 tx_series_arm
xshunt_load mid shunt_ret qb mid vddh 0 0 0 0 tx_shunt_arm

* VDDL at 0, VDDH ramp
xramp 0 ramp_q ramp_qb ramp_vddh 0 0 level_shifter
vramp ramp_vddh 0 pwl(0 0 10u 3.6)
cramp_q ramp_q 0 0.5p
cramp_qb ramp_qb 0 0.5p

* VDDL and in floating low
xfloat float_in float_q float_qb float_vddh float_vddl 0 level_shifter
vfloat float_vddh 0 pwl(0 0 10u 3.6)
rfloat_vddl float_vddl 0 10meg
cfloat_vddl float_vddl 0 10p
rfloat_in float_in 0 10meg
cfloat_in float_in 0 1p
cfloat_q float_q 0 0.5p
cfloat_qb float_qb 0 0.5p

* VDDH first, then VDDL
xlate 0 late_q late_qb late_vddh late_vddl 0 level_shifter
vlate_vddh late_vddh 0 pwl(0 0 1u {vdd})
vlate_vddl late_vddl 0 pwl(0 0 3u 0 5u {vlogic})
clate_q late_q 0 0.5p
clate_qb late_qb 0 0.5p

* VDDL collapses with in high
xdrop drop_vddl drop_q drop_qb drop_vddh drop_vddl 0 level_shifter
vdrop_vddh drop_vddh 0 {vdd}
vdrop drop_vddl 0 pwl(0 {vlogic} 5u {vlogic} 6u 0)
cdrop_q drop_q 0 0.5p
cdrop_qb drop_qb 0 0.5p

.control
set num_threads=1
save in q qb vddh vddl ramp_q ramp_qb ramp_vddh float_q float_qb float_vddh late_q late_qb drop_q drop_qb
+ i(vvddh) i(vvddl) i(vlate_vddh) i(vlate_vddl)
* BOUND
* sized on the six crossings (benches/blocks/crossings.toml, 2026-12-24 08:03 UTC):
* 2086 points at ss_cold_vddh_high, 1.517 us reached in 209 at ss_cold
set bound_bench = level_shifter
set bound_points = 2086
set bound_reached = 1.5171e-6
set bound_tran = ( 0.1n 20u 0 10n )
source benches/include/bound.ngs
let vh = v(vddh)[0]
let vl = v(vddl)[0]
let half_h = vh / 2
let half_l = vl / 2
let low_h = 0.1 * vh
let high_h = 0.9 * vh
* A failed meas keeps the old value, so each starts at a sentinel.
let d_q_rise = -1
let d_q_fall = -1
let d_qb_rise = -1
let d_qb_fall = -1
let t_q_rise = -1
let t_q_fall = -1
let t_qb_rise = -1
let t_qb_fall = -1
let ih_low = -1
let il_low = -1
let ih_high = -1
let il_high = -1
let ih_late = -1
let il_late = -1
let ramp_q_max = -1
let ramp_qb_end = -1
let float_q_max = -1
let float_qb_end = -1
let late_q_max = -1
let late_qb_end = -1
let drop_q_end = -1
let drop_qb_end = -1
let drop_q_start = -1
meas tran d_q_rise trig v(in) val=$&half_l rise=1 targ v(q) val=$&half_h rise=1
meas tran d_qb_fall trig v(in) val=$&half_l rise=1 targ v(qb) val=$&half_h fall=1
meas tran d_q_fall trig v(in) val=$&half_l fall=1 targ v(q) val=$&half_h fall=1
meas tran d_qb_rise trig v(in) val=$&half_l fall=1 targ v(qb) val=$&half_h rise=1
meas tran t_q_rise trig v(q) val=$&low_h rise=1 targ v(q) val=$&high_h rise=1
meas tran t_q_fall trig v(q) val=$&high_h fall=1 targ v(q) val=$&low_h fall=1
meas tran t_qb_rise trig v(qb) val=$&low_h rise=1 targ v(qb) val=$&high_h rise=1
meas tran t_qb_fall trig v(qb) val=$&high_h fall=1 targ v(qb) val=$&low_h fall=1
* settled supply currents
meas tran ih_low avg i(vvddh) from=2.3u to=2.5u
meas tran il_low avg i(vvddl) from=2.3u to=2.5u
meas tran ih_high avg i(vvddh) from=1.3u to=1.5u
meas tran il_high avg i(vvddl) from=1.3u to=1.5u
meas tran ih_late avg i(vlate_vddh) from=19u to=20u
meas tran il_late avg i(vlate_vddl) from=19u to=20u
* default without VDDL
meas tran ramp_q_max max v(ramp_q)
meas tran ramp_qb_end find v(ramp_qb) at=20u
meas tran float_q_max max v(float_q)
meas tran float_qb_end find v(float_qb) at=20u
meas tran late_q_max max v(late_q)
meas tran late_qb_end find v(late_qb) at=20u
meas tran drop_q_start find v(drop_q) at=4u
meas tran drop_q_end find v(drop_q) at=20u
meas tran drop_qb_end find v(drop_qb) at=20u

let failed = 0
* every measure ran
foreach name d_q_rise d_q_fall d_qb_rise d_qb_fall t_q_rise t_q_fall t_qb_rise t_qb_fall ramp_q_max ramp_qb_end float_q_max float_qb_end late_q_max late_qb_end drop_q_start drop_q_end drop_qb_end
  let value = $name
  if value < 0
    echo "measure $name failed"
    let failed = failed + 1
  end
end
foreach name ih_low il_low ih_high il_high ih_late il_late
  let value = $name
  if value = -1
    echo "measure $name failed"
    let failed = failed + 1
  end
end

* qb's fall is held back on purpose (Cdelay), and has a window of its own
let delay_ns = 1e9 * max(max(d_q_rise, d_q_fall), d_qb_rise)
let edge_ns = 1e9 * max(max(t_q_rise, t_q_fall), t_qb_rise)
* Source currents are negative when the cell draws, so take magnitudes.
let static_ua = 1e6 * max(max(max(abs(ih_low), abs(il_low)), max(abs(ih_high), abs(il_high))), max(abs(ih_late), abs(il_late)))
let default_q_v = max(max(ramp_q_max, float_q_max), max(late_q_max, drop_q_end))
let default_qb_drop_v = max(max(3.6 - ramp_qb_end, 3.6 - float_qb_end), max(vh - late_qb_end, vh - drop_qb_end))
let d_q_rise_ns = 1e9 * d_q_rise
let d_q_fall_ns = 1e9 * d_q_fall
let d_qb_rise_ns = 1e9 * d_qb_rise
let d_qb_fall_ns = 1e9 * d_qb_fall
let t_q_rise_ns = 1e9 * t_q_rise
let t_q_fall_ns = 1e9 * t_q_fall
let t_qb_rise_ns = 1e9 * t_qb_rise
let t_qb_fall_ns = 1e9 * t_qb_fall
let ih_low_ua = -1e6 * ih_low
let il_low_ua = -1e6 * il_low
let ih_high_ua = -1e6 * ih_high
let il_high_ua = -1e6 * il_high
let ih_late_ua = -1e6 * ih_late
let il_late_ua = -1e6 * il_late
foreach name d_q_rise_ns d_q_fall_ns d_qb_rise_ns d_qb_fall_ns t_q_rise_ns t_q_fall_ns t_qb_rise_ns t_qb_fall_ns ih_low_ua il_low_ua ih_high_ua il_high_ua ih_late_ua il_late_ua ramp_q_max ramp_qb_end float_q_max float_qb_end late_q_max late_qb_end drop_q_start drop_q_end drop_qb_end delay_ns edge_ns static_ua default_q_v default_qb_drop_v
  let value = $name
  echo "$name = $&value"
end

* limits
if delay_ns > 20
  echo "delay over 20 ns"
  let failed = failed + 1
end
if edge_ns > 20
  echo "edge over 20 ns"
  let failed = failed + 1
end
* after the series arm is on, and well inside the receive settling budget
if d_qb_fall_ns < 40
  echo "qb falls under 40 ns after in"
  let failed = failed + 1
end
if d_qb_fall_ns > 250
  echo "qb falls over 250 ns after in"
  let failed = failed + 1
end
* its input ramps on Cdelay; the shunt's gate resistors are slower still
if t_qb_fall_ns > 60
  echo "qb's fall edge over 60 ns"
  let failed = failed + 1
end
if default_q_v > 0.1
  echo "q not held low without VDDL"
  let failed = failed + 1
end
if default_qb_drop_v > 0.1
  echo "qb not held at VDDH without VDDL"
  let failed = failed + 1
end
if static_ua > 1
  echo "static current over 1 uA"
  let failed = failed + 1
end
if drop_q_start < vh - 0.1
  echo "q not high before VDDL collapses"
  let failed = failed + 1
end
echo "failed = $&failed"
if failed > 0
  quit 1
end
quit 0
.endc
.end
