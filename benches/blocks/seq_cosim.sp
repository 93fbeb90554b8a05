* seq_bbm_cosim against the RTL's intent: wake, break-before-make both ways, power-down
.include benches/include/seq_cosim.spice

* run by signoff sim, which supplies the kit models and buf_2 and puts the
* project root for $ROOT in the include; 10 us at 32 MHz
.param vlogic=1.8

xdut clk txen pd pgood present tx_on rx_on bias_en boost vddl 0 seq_bbm_cosim
* shifter and driver inputs
ctx tx_on 0 20f
crx rx_on 0 20f
cbias bias_en 0 20f
cboost boost 0 20f

vvddl vddl 0 {vlogic}
vpgood pgood 0 {vlogic}
vpresent present 0 {vlogic}
* 32 MHz, 1 ns edges through 50 ohm
vclock clock 0 pulse(0 {vlogic} 0 1n 1n 14.625n 31.25n)
rclock clock clk 50
* TXEN at odd phases: up at 8.3003 us, down at 8.8007 us, up at 9.3002 us
vtxen txen_drive 0 pwl(0 0 8.3003u 0 8.3013u {vlogic} 8.8007u {vlogic} 8.8017u 0
+ 9.3002u 0 9.3012u {vlogic})
rtxen txen_drive txen 50
* PD: held to 100 ns, then up again at 9.7009 us, in TX
vpd pd_drive 0 pwl(0 {vlogic} 100n {vlogic} 101n 0 9.7009u 0 9.7019u {vlogic})
rpd pd_drive pd 50

.save v(vddl) v(clk) v(txen) v(pd) v(tx_on) v(rx_on) v(bias_en) v(boost)

.control
set num_threads=1
let fails = 0
let missing = -1e30
let period = 31.25n
let wake_clocks_rtl = 256
let dead_clocks_rtl = 4
* timing slack: model delays and bridges, in ns
let slack_ns = 3

tran 0.5n 10u
let level = v(vddl)[0]
let half = level/2
let low = 0.1*level

* ---- wake: PD released, WAKE from the second clock edge for 256 clocks ----
* release and TXEN go through a posedge and a negedge flop, then the next
* posedge moves the state: 1 to 2 clocks, by the phase
let pd_release = missing
let boost_rise = missing
let boost_fall = missing
let bias_rise = missing
let rx_first = missing
meas tran pd_release when v(pd)=$&half fall=1
meas tran boost_rise when v(boost)=$&half rise=1
meas tran boost_fall when v(boost)=$&half fall=1
meas tran bias_rise when v(bias_en)=$&half rise=1
meas tran rx_first when v(rx_on)=$&half rise=1
if pd_release = missing | boost_rise = missing | boost_fall = missing | bias_rise = missing | rx_first = missing
  echo "FAIL wake: a measure did not run"
  let fails = fails + 1
else
  let wake_delay_clocks = (boost_rise - pd_release)/period
  let wake_clocks = (boost_fall - boost_rise)/period
  let wake_to_rx_clocks = (rx_first - boost_rise)/period
  let wake_bias_skew_ns = (bias_rise - boost_rise)*1e9
  echo "wake_delay_clocks = $&wake_delay_clocks"
  echo "wake_clocks = $&wake_clocks"
  echo "wake_to_rx_clocks = $&wake_to_rx_clocks"
  echo "wake_bias_skew_ns = $&wake_bias_skew_ns"
  if wake_delay_clocks < 1 | wake_delay_clocks > 2 + slack_ns/(period*1e9)
    echo "FAIL wake: boost not on the second clock edge after release"
    let fails = fails + 1
  end
  if abs(wake_clocks - wake_clocks_rtl)*period*1e9 > slack_ns
    echo "FAIL wake: WAKE not 256 clocks long"
    let fails = fails + 1
  end
  if abs(wake_to_rx_clocks - wake_clocks_rtl)*period*1e9 > slack_ns
    echo "FAIL wake: RX not at the end of WAKE"
    let fails = fails + 1
  end
  if abs(wake_bias_skew_ns) > 1
    echo "FAIL wake: bias_en and boost apart"
    let fails = fails + 1
  end
end

* ---- RX to TX: two-flop synchroniser, then 4 clocks with both arms off ----
let txen_rise = missing
let rx_fall = missing
let tx_rise = missing
meas tran txen_rise when v(txen)=$&half rise=1
meas tran rx_fall when v(rx_on)=$&half fall=1
meas tran tx_rise when v(tx_on)=$&half rise=1
if txen_rise = missing | rx_fall = missing | tx_rise = missing
  echo "FAIL rx_tx: a measure did not run"
  let fails = fails + 1
else
  let sync_rx_tx_clocks = (rx_fall - txen_rise)/period
  let dead_rx_tx_ns = (tx_rise - rx_fall)*1e9
  echo "sync_rx_tx_clocks = $&sync_rx_tx_clocks"
  echo "dead_rx_tx_ns = $&dead_rx_tx_ns"
  if sync_rx_tx_clocks < 1 | sync_rx_tx_clocks > 2 + slack_ns/(period*1e9)
    echo "FAIL rx_tx: rx_on not off one synchroniser after TXEN"
    let fails = fails + 1
  end
  if abs(dead_rx_tx_ns - dead_clocks_rtl*period*1e9) > slack_ns
    echo "FAIL rx_tx: dead time not 4 clocks"
    let fails = fails + 1
  end
end

* ---- TX to RX: the same back ----
let txen_fall = missing
let tx_fall = missing
let rx_back = missing
meas tran txen_fall when v(txen)=$&half fall=1
meas tran tx_fall when v(tx_on)=$&half fall=1
meas tran rx_back when v(rx_on)=$&half rise=2
if txen_fall = missing | tx_fall = missing | rx_back = missing
  echo "FAIL tx_rx: a measure did not run"
  let fails = fails + 1
else
  let sync_tx_rx_clocks = (tx_fall - txen_fall)/period
  let dead_tx_rx_ns = (rx_back - tx_fall)*1e9
  echo "sync_tx_rx_clocks = $&sync_tx_rx_clocks"
  echo "dead_tx_rx_ns = $&dead_tx_rx_ns"
  if sync_tx_rx_clocks < 1 | sync_tx_rx_clocks > 2 + slack_ns/(period*1e9)
    echo "FAIL tx_rx: tx_on not off one synchroniser after TXEN"
    let fails = fails + 1
  end
  if abs(dead_tx_rx_ns - dead_clocks_rtl*period*1e9) > slack_ns
    echo "FAIL tx_rx: dead time not 4 clocks"
    let fails = fails + 1
  end
end

* ---- power-down: PD up in TX, every output off at once ----
let pd_rise = missing
let tx_off = missing
let bias_off = missing
meas tran pd_rise when v(pd)=$&half rise=1
meas tran tx_off when v(tx_on)=$&half fall=2
meas tran bias_off when v(bias_en)=$&half fall=1
if pd_rise = missing | tx_off = missing | bias_off = missing
  echo "FAIL pd: a measure did not run"
  let fails = fails + 1
else
  let pd_tx_off_ns = (tx_off - pd_rise)*1e9
  let pd_bias_off_ns = (bias_off - pd_rise)*1e9
  let pd_off_skew_ns = abs(bias_off - tx_off)*1e9
  echo "pd_tx_off_ns = $&pd_tx_off_ns"
  echo "pd_bias_off_ns = $&pd_bias_off_ns"
  echo "pd_off_skew_ns = $&pd_off_skew_ns"
  if pd_tx_off_ns < 0 | pd_tx_off_ns > slack_ns | pd_bias_off_ns < 0 | pd_bias_off_ns > slack_ns
    echo "FAIL pd: outputs not off within a gate delay of PD"
    let fails = fails + 1
  end
  if pd_off_skew_ns > 1
    echo "FAIL pd: tx_on and bias_en off apart"
    let fails = fails + 1
  end
end

* ---- levels over the whole run ----
* both arms together above 10% of VDDL is make-before-break
let overlap_v = vecmax(v(tx_on) + v(rx_on) - abs(v(tx_on) - v(rx_on)))/2
let last = length(time) - 1
let end_error_v = v(tx_on)[last] + v(rx_on)[last] + v(bias_en)[last] + v(boost)[last]
* arms before RX is due: reset and WAKE
let wake_arm_max_v = 0
if rx_first > missing
  let before_rx = time lt (rx_first - slack_ns*1e-9)
  let wake_arm_max_v = vecmax((v(tx_on) + v(rx_on))*before_rx)
end
echo "overlap_v = $&overlap_v"
echo "wake_arm_max_v = $&wake_arm_max_v"
echo "end_error_v = $&end_error_v"
if overlap_v > low
  echo "FAIL bbm: tx_on and rx_on on together"
  let fails = fails + 1
end
if wake_arm_max_v > low
  echo "FAIL wake: an arm on before WAKE ended"
  let fails = fails + 1
end
if end_error_v > low
  echo "FAIL pd: an output still on in power-down"
  let fails = fails + 1
end

echo "failures = $&fails"
if fails > 0
  quit 1
end
quit 0
.endc
.end
