Mikstak stack share and junction bias at 18 and 21 dBm into TX
* Settled by a doubled run: figures from 300 to 400 ns move less than their tolerances
* (0.02 on a share, 0.05 V) against 700 to 800 ns; mid starts and stays at its operating point.
.include ip/mikstak.spice
.include benches/include/switch.spice
.include benches/include/held.spice

* 18 DBM TONE INTO TX
vsource tx_drive 0 dc 0 sin(0 5.024 915e6)
rsource tx_drive tx 50
rant ant 0 50
rrx rx 0 50

* A looser reltol leaves microamps of charge error on every floated gate, body and
* tub under the tone, which pull mid tens of millivolts a microsecond.
.option reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
op
source benches/include/state.ngs
let amplitude = 5.024
foreach dbm 18 21
  alter @vsource[sin] = [ 0 $&amplitude 915e6 ]
  * saved again each run, as the bound's delete all drops every save
  save xdut.tx_i xdut.ant_i xdut.rx_i xdut.ret_tx xdut.xrx_core.ret xdut.mid xdut.g_txs xdut.xtx_shunt.n1 xdut.xtx_shunt.n2 xdut.xrx_core.xseries_n1 xdut.xtx_series.gate1 xdut.xtx_series.body1 xdut.xtx_shunt.body1 xdut.xtx_shunt.body2 xdut.xtx_shunt.body3 xdut.rx_body1 xdut.rx_body2 xdut.rx_body_shunt
  * sized on the stand-in (bounds_stress_*): 23293 points at ss_hot (21 dBm),
  * 39.94 ns reached in 2329 at ss_hot (21 dBm)
  set bound_bench = stress
  set bound_points = 23293
  set bound_reached = 3.994e-8
  set bound_tran = ( 20p 400n 0 20p )
  source benches/include/bound.ngs
  source benches/include/stress_probes.ngs
  let ds_txsh_1 = v(xdut.tx_i) - v(xdut.xtx_shunt.n1)
  let ds_txsh_2 = v(xdut.xtx_shunt.n1) - v(xdut.xtx_shunt.n2)
  let ds_txsh_3 = v(xdut.xtx_shunt.n2) - v(xdut.ret_tx)
  let ds_rxs_1 = v(xdut.ant_i) - v(xdut.xrx_core.xseries_n1)
  let ds_rxs_2 = v(xdut.xrx_core.xseries_n1) - v(xdut.rx_i)
  let swing = v(xdut.tx_i)
  let rip_txs_vgs = v(xdut.xtx_series.gate1) - v(xdut.tx_i)
  let rip_txs_vbs = v(xdut.xtx_series.body1) - v(xdut.tx_i)
  let pp_q_txs = v(xdut.g_txs)
  let pp_mid = v(xdut.mid)
  let mean_mid = v(xdut.mid)
  wrdata stress_{$dbm}.txt ds_txsh_1 ds_txsh_2 ds_txsh_3 ds_rxs_1 ds_rxs_2 swing rip_txs_vgs rip_txs_vbs pp_q_txs pp_mid mean_mid j_txs_a j_txs_b j_txsh1_d j_txsh1_s j_txsh2_d j_txsh2_s j_txsh3_d j_txsh3_s j_rxs1_d j_rxs1_s j_rxs2_d j_rxs2_s j_rxsh_d j_rxsh_s
  let amplitude = 7.096
end
.endc
.end
