Mikstak power-up in both supply orders with PD low and 18 dBm into TX
* Two switches, each with its own sequencer, ramp VDDH and VDDL in opposite
* orders (1 us ramps, 0.5 us apart) with TXEN high and PD low; the tone is on
* once both supplies are up, from the end of VDDL's ramp in one order and of
* VDDH's in the other. The record runs through supply-good's hold and WAKE
* until the TX arm is on; the post script checks that it came on in both. A
* device is on while its gate, averaged over a period of the tone, is above
* its channel (the mean of its drain and source), counted only where it
* reaches 0.1 V (deadtime.sp gives the reason); overlap_ns is the longest time
* both series arms are on together. vj_fwd_v is the largest body minus drain
* or source voltage of any switch device over both records.
.include ip/mikstak.spice
.include benches/include/seq_cosim_pair.spice

xhigh_first tx_high_first rx_high_first ant_high_first tx_on_high_first rx_on_high_first
+ bias_en_high_first boost_high_first pgood_high_first present_high_first vddh_high_first vddl_high_first 0
+ 0 0 0 0 0 0 0
+ mikstak_switch
xlow_first tx_low_first rx_low_first ant_low_first tx_on_low_first rx_on_low_first
+ bias_en_low_first boost_low_first pgood_low_first present_low_first vddh_low_first vddl_low_first 0
+ 0 0 0 0 0 0 0
+ mikstak_switch
xseq clk txen pd pgood_high_first pgood_low_first present_high_first present_low_first
+ tx_on_high_first rx_on_high_first bias_en_high_first boost_high_first
+ tx_on_low_first rx_on_low_first bias_en_low_first boost_low_first
+ vddl_high_first vddl_low_first 0 seq_bbm_cosim_pair

* SUPPLIES
vvddh_high_first vddh_high_first 0 pwl(0 0 0.1u 0 1.1u {vdd})
vvddl_high_first vddl_high_first 0 pwl(0 0 1.6u 0 2.6u {vlogic})
vvddl_low_first vddl_low_first 0 pwl(0 0 0.1u 0 1.1u {vlogic})
vvddh_low_first vddh_low_first 0 pwl(0 0 1.6u 0 2.6u {vdd})

* CONTROL
vclk clk_drive 0 pulse(0 {vlogic} 7n 1n 1n 14.625n 31.25n)
rclk clk_drive clk 50
vtxen txen_drive 0 {vlogic}
rtxen txen_drive txen 50
rpd pd 0 50

* 18 DBM TONE INTO TX, ANT AND RX INTO 50 OHM
* Each tone rises over 20 ns once both of its switch's supplies are up: the
* PA does not transmit before the radio's supplies are, and with VDDL absent
* no pin can be read.
vramp_high_first ramp_high_first 0 pwl(0 0 2.6u 0 2.62u 1)
btone_high_first tone_high_first 0 v = 5.024*v(ramp_high_first)*sin(2*pi*915e6*time)
rsource_high_first tone_high_first tx_high_first 50
rant_high_first ant_high_first 0 50
rrx_high_first rx_high_first 0 50
vramp_low_first ramp_low_first 0 pwl(0 0 2.6u 0 2.62u 1)
btone_low_first tone_low_first 0 v = 5.024*v(ramp_low_first)*sin(2*pi*915e6*time)
rsource_low_first tone_low_first tx_low_first 50
rant_low_first ant_low_first 0 50
rrx_low_first rx_low_first 0 50

* At 0.5 % tolerance the floated bodies carry false DC charge, up to +0.17 V at
* 18 dBm (stress at tt), which overstates forward bias; at 1e-4 this record did
* not finish in 30 minutes.
.option reltol=5e-3

.save v(xhigh_first.xtx_series.gate1) v(xhigh_first.xrx_core.xseries_gate1)
+ v(xhigh_first.xrx_core.xseries_gate2)
+ v(xhigh_first.tx_i) v(xhigh_first.ant_i) v(xhigh_first.rx_i)
+ v(xhigh_first.xrx_core.xseries_n1)
+ v(xhigh_first.xtx_shunt.n1) v(xhigh_first.xtx_shunt.n2) v(xhigh_first.ret_tx) v(xhigh_first.xrx_core.ret)
+ v(xhigh_first.xtx_series.body1) v(xhigh_first.xtx_shunt.body1) v(xhigh_first.xtx_shunt.body2)
+ v(xhigh_first.xtx_shunt.body3) v(xhigh_first.rx_body1) v(xhigh_first.rx_body2)
+ v(xhigh_first.rx_body_shunt)
.save v(xlow_first.xtx_series.gate1) v(xlow_first.xrx_core.xseries_gate1)
+ v(xlow_first.xrx_core.xseries_gate2)
+ v(xlow_first.tx_i) v(xlow_first.ant_i) v(xlow_first.rx_i)
+ v(xlow_first.xrx_core.xseries_n1)
+ v(xlow_first.xtx_shunt.n1) v(xlow_first.xtx_shunt.n2) v(xlow_first.ret_tx) v(xlow_first.xrx_core.ret)
+ v(xlow_first.xtx_series.body1) v(xlow_first.xtx_shunt.body1) v(xlow_first.xtx_shunt.body2)
+ v(xlow_first.xtx_shunt.body3) v(xlow_first.rx_body1) v(xlow_first.rx_body2)
+ v(xlow_first.rx_body_shunt)

.control
set wr_singlescale
set wr_vecnames

* BOUND
* sized on the stand-in (bounds_powerup_*): 172280 points at ss_cold,
* 1.659375 us reached in 17228 at ff_hot
set bound_bench = powerup
* early check from the stand-in's records of the redrawn core (2026-12-24 04:51 UTC run):
* 0.4805 us reached in 5000 points at all five corners alike
set bound_early = 5000
set bound_early_reached = 4.805e-7
set bound_points = 172280
set bound_reached = 1.659375e-6
set bound_tran = ( 0.1n 14.5u )
source benches/include/bound.ngs

foreach order high_first low_first
  * GATE TO CHANNEL
  let {$order}_tx_1 = v(x{$order}.xtx_series.gate1) - (v(x{$order}.tx_i) + v(x{$order}.ant_i))/2
  let {$order}_rx_1 = v(x{$order}.xrx_core.xseries_gate1) - (v(x{$order}.ant_i) + v(x{$order}.xrx_core.xseries_n1))/2
  let {$order}_rx_2 = v(x{$order}.xrx_core.xseries_gate2) - (v(x{$order}.xrx_core.xseries_n1) + v(x{$order}.rx_i))/2

  * JUNCTIONS: BODY MINUS DRAIN OR SOURCE, NAMED AS IN stress_probes.ngs
  let j_txs_a = v(x{$order}.xtx_series.body1) - v(x{$order}.tx_i)
  let j_txs_b = v(x{$order}.xtx_series.body1) - v(x{$order}.ant_i)
  let j_txsh1_d = v(x{$order}.xtx_shunt.body1) - v(x{$order}.tx_i)
  let j_txsh1_s = v(x{$order}.xtx_shunt.body1) - v(x{$order}.xtx_shunt.n1)
  let j_txsh2_d = v(x{$order}.xtx_shunt.body2) - v(x{$order}.xtx_shunt.n1)
  let j_txsh2_s = v(x{$order}.xtx_shunt.body2) - v(x{$order}.xtx_shunt.n2)
  let j_txsh3_d = v(x{$order}.xtx_shunt.body3) - v(x{$order}.xtx_shunt.n2)
  let j_txsh3_s = v(x{$order}.xtx_shunt.body3) - v(x{$order}.ret_tx)
  let j_rxs1_d = v(x{$order}.rx_body1) - v(x{$order}.ant_i)
  let j_rxs1_s = v(x{$order}.rx_body1) - v(x{$order}.xrx_core.xseries_n1)
  let j_rxs2_d = v(x{$order}.rx_body2) - v(x{$order}.xrx_core.xseries_n1)
  let j_rxs2_s = v(x{$order}.rx_body2) - v(x{$order}.rx_i)
  let j_rxsh_d = v(x{$order}.rx_body_shunt) - v(x{$order}.rx_i)
  let j_rxsh_s = v(x{$order}.rx_body_shunt) - v(x{$order}.xrx_core.ret)
  let envelope = j_txs_a
  foreach junction txs_a txs_b txsh1_d txsh1_s txsh2_d txsh2_s txsh3_d txsh3_s
+ rxs1_d rxs1_s rxs2_d rxs2_s rxsh_d rxsh_s
    let peak = vecmax(j_{$junction})
    echo "junction peak, $order, $junction: $&peak V"
    let envelope = (j_{$junction} gt envelope)*j_{$junction} + (j_{$junction} le envelope)*envelope
  end
  let {$order}_j = envelope
end

wrdata powerup.txt high_first_tx_1 high_first_rx_1 high_first_rx_2 high_first_j
+ low_first_tx_1 low_first_rx_1 low_first_rx_2 low_first_j
.endc
.end
