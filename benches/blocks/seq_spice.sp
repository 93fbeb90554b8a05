* seq_bbm in kit transistors: steady TX and RX from .op, clocked power, wake after power-down
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/seq/seq_bbm.spice

* txen: TXEN level and steady state; wake: PD held from t = 0, released at 40 ns
.param vlogic=1.8 txen=1 wake=0
.temp 27
* no initial-solution dump
.option noinit

* nodesets of the state TXEN asks for
.include build/seq/nodeset.spice

.subckt mikstak clk txen pd pgood present tx_on rx_on bias_en boost vddl vss
xseq clk txen pd pgood present tx_on rx_on bias_en boost vddl vss seq_bbm
* shifter and driver inputs
ctx tx_on vss 20f
crx rx_on vss 20f
cbias bias_en vss 20f
cboost boost vss 20f
.ends

xdut clk txen pd pgood present tx_on rx_on bias_en boost vddl 0 mikstak
vvddl vddl 0 {vlogic}
* 32 MHz, starts low as the nodesets assume
vclock clock 0 pulse(0 {vlogic} 0 1n 1n 14.625n 31.25n)
rclock clock clk 50
vtxen txen 0 {vlogic*txen}
vpd pd 0 pwl(0 {vlogic*wake} 40n {vlogic*wake} 41n 0)
vpgood pgood 0 {vlogic}
vpresent present 0 {vlogic}

.save v(vddl) v(clk) v(pd) v(tx_on) v(rx_on) v(bias_en) v(boost) i(vvddl)
.save v(xdut.xseq.gclk) v(xdut.xseq.cg_en)
.save v(xdut.xseq.cnt_0) v(xdut.xseq.cnt_1) v(xdut.xseq.cnt_2) v(xdut.xseq.cnt_3)
.save v(xdut.xseq.cnt_4) v(xdut.xseq.cnt_5) v(xdut.xseq.cnt_6) v(xdut.xseq.cnt_7)

.control
set num_threads=1
let fails = 0
let missing = -1e30
* rail tolerance, power budget (uW), clock period
let tolerance = 0.05
let budget = 15
let period = 31.25n
let level = 0

* ---- steady TX: op from the nodesets, then 1 us clocked ----
op
let level = v(vddl)
let tx_op_tx_on_v = v(tx_on)
let tx_op_rx_on_v = v(rx_on)
let tx_op_bias_en_v = v(bias_en)
let tx_op_boost_v = v(boost)
let tx_op_error_v = abs(v(tx_on)-level) + abs(v(rx_on)) + abs(v(bias_en)-level) + abs(v(boost))
let tx_op_count_v = v(xdut.xseq.cnt_0) + v(xdut.xseq.cnt_1) + v(xdut.xseq.cnt_2) + v(xdut.xseq.cnt_3) + v(xdut.xseq.cnt_4) + v(xdut.xseq.cnt_5) + v(xdut.xseq.cnt_6) + v(xdut.xseq.cnt_7)
let tx_op_gate_v = v(xdut.xseq.cg_en) + v(xdut.xseq.gclk)
echo "tx_op_tx_on_v = $&tx_op_tx_on_v"
echo "tx_op_rx_on_v = $&tx_op_rx_on_v"
echo "tx_op_bias_en_v = $&tx_op_bias_en_v"
echo "tx_op_boost_v = $&tx_op_boost_v"
echo "tx_op_count_v = $&tx_op_count_v"
echo "tx_op_gate_v = $&tx_op_gate_v"
if tx_op_error_v > tolerance*level
  echo "FAIL tx: op does not decode to TX"
  let fails = fails + 1
end
if tx_op_count_v > tolerance*level
  echo "FAIL tx: counter not zero at op"
  let fails = fails + 1
end
if tx_op_gate_v > tolerance*level
  echo "FAIL tx: clock gate open at op"
  let fails = fails + 1
end

tran 0.1n 1u
let level = v(vddl)[0]
let tx_hold_error_v = vecmax(abs(v(tx_on)-level) + abs(v(rx_on)) + abs(v(bias_en)-level) + abs(v(boost)))
let tx_gclk_max_v = vecmax(v(xdut.xseq.gclk))
let tx_current = missing
meas tran tx_current avg i(vvddl) from=$&period to=$&period*31
let tx_power_uw = -tx_current*level*1e6
echo "tx_hold_error_v = $&tx_hold_error_v"
echo "tx_gclk_max_v = $&tx_gclk_max_v"
echo "tx_power_uw = $&tx_power_uw"
if tx_hold_error_v > tolerance*level
  echo "FAIL tx: outputs moved while clocked"
  let fails = fails + 1
end
if tx_gclk_max_v > tolerance*level
  echo "FAIL tx: gated clock pulsed"
  let fails = fails + 1
end
if tx_current = missing
  echo "FAIL tx: power measure did not run"
  let fails = fails + 1
else
  if tx_power_uw > budget
    echo "FAIL tx: VDDL power over budget"
    let fails = fails + 1
  end
end

* ---- steady RX: the same from the RX nodesets ----
alterparam txen=0
reset
op
let level = v(vddl)
let rx_op_tx_on_v = v(tx_on)
let rx_op_rx_on_v = v(rx_on)
let rx_op_bias_en_v = v(bias_en)
let rx_op_boost_v = v(boost)
let rx_op_error_v = abs(v(tx_on)) + abs(v(rx_on)-level) + abs(v(bias_en)-level) + abs(v(boost))
let rx_op_count_v = v(xdut.xseq.cnt_0) + v(xdut.xseq.cnt_1) + v(xdut.xseq.cnt_2) + v(xdut.xseq.cnt_3) + v(xdut.xseq.cnt_4) + v(xdut.xseq.cnt_5) + v(xdut.xseq.cnt_6) + v(xdut.xseq.cnt_7)
let rx_op_gate_v = v(xdut.xseq.cg_en) + v(xdut.xseq.gclk)
echo "rx_op_tx_on_v = $&rx_op_tx_on_v"
echo "rx_op_rx_on_v = $&rx_op_rx_on_v"
echo "rx_op_bias_en_v = $&rx_op_bias_en_v"
echo "rx_op_boost_v = $&rx_op_boost_v"
echo "rx_op_count_v = $&rx_op_count_v"
echo "rx_op_gate_v = $&rx_op_gate_v"
if rx_op_error_v > tolerance*level
  echo "FAIL rx: op does not decode to RX"
  let fails = fails + 1
end
if rx_op_count_v > tolerance*level
  echo "FAIL rx: counter not zero at op"
  let fails = fails + 1
end
if rx_op_gate_v > tolerance*level
  echo "FAIL rx: clock gate open at op"
  let fails = fails + 1
end

tran 0.1n 1u
let level = v(vddl)[0]
let rx_hold_error_v = vecmax(abs(v(tx_on)) + abs(v(rx_on)-level) + abs(v(bias_en)-level) + abs(v(boost)))
let rx_gclk_max_v = vecmax(v(xdut.xseq.gclk))
let rx_current = missing
meas tran rx_current avg i(vvddl) from=$&period to=$&period*31
let rx_power_uw = -rx_current*level*1e6
echo "rx_hold_error_v = $&rx_hold_error_v"
echo "rx_gclk_max_v = $&rx_gclk_max_v"
echo "rx_power_uw = $&rx_power_uw"
if rx_hold_error_v > tolerance*level
  echo "FAIL rx: outputs moved while clocked"
  let fails = fails + 1
end
if rx_gclk_max_v > tolerance*level
  echo "FAIL rx: gated clock pulsed"
  let fails = fails + 1
end
if rx_current = missing
  echo "FAIL rx: power measure did not run"
  let fails = fails + 1
else
  if rx_power_uw > budget
    echo "FAIL rx: VDDL power over budget"
    let fails = fails + 1
  end
end

* ---- wake: PD released at 40 ns, WAKE on the second clock edge after ----
alterparam txen=1
alterparam wake=1
reset
op
let level = v(vddl)
let wake_op_error_v = abs(v(tx_on)) + abs(v(rx_on)) + abs(v(bias_en)) + abs(v(boost))
echo "wake_op_error_v = $&wake_op_error_v"
if wake_op_error_v > tolerance*level
  echo "FAIL wake: outputs on in power-down"
  let fails = fails + 1
end

tran 0.1n 200n
let level = v(vddl)[0]
let half = level/2
let wake_release = missing
let wake_edge = missing
let wake_boost = missing
let wake_bias = missing
meas tran wake_release when v(pd)=$&half fall=1
meas tran wake_edge when v(clk)=$&half rise=2 td=$&wake_release
meas tran wake_boost when v(boost)=$&half rise=1
meas tran wake_bias when v(bias_en)=$&half rise=1
let wake_arm_max_v = vecmax(v(tx_on) + v(rx_on))
let wake_boost_ns = (wake_boost - wake_release)*1e9
let wake_edge_delay_ns = (wake_boost - wake_edge)*1e9
let wake_bias_skew_ns = (wake_bias - wake_boost)*1e9
echo "wake_boost_ns = $&wake_boost_ns"
echo "wake_edge_delay_ns = $&wake_edge_delay_ns"
echo "wake_bias_skew_ns = $&wake_bias_skew_ns"
echo "wake_arm_max_v = $&wake_arm_max_v"
if wake_release = missing | wake_edge = missing | wake_boost = missing | wake_bias = missing
  echo "FAIL wake: a measure did not run"
  let fails = fails + 1
else
  if wake_edge_delay_ns < 0 | wake_edge_delay_ns > 5
    echo "FAIL wake: boost not on the second clock edge after release"
    let fails = fails + 1
  end
  if abs(wake_bias_skew_ns) > 2
    echo "FAIL wake: bias_en and boost apart"
    let fails = fails + 1
  end
end
if wake_arm_max_v > tolerance*level
  echo "FAIL wake: an arm on during WAKE"
  let fails = fails + 1
end

echo "failures = $&fails"
if fails > 0
  quit 1
end
quit 0
.endc
.end
