Mikstak stack share and junction bias at 18 dBm into TX
.include ip/mikstak.spice
.include benches/include/switch.spice
.include benches/include/held.spice

* 18 DBM TONE INTO TX
vsource tx_drive 0 dc 0 sin(0 5.024 915e6)
rsource tx_drive tx 50
rant ant 0 50
rrx rx 0 50

* ratios of swings and a 0.3 V junction limit: 0.5 % tolerance serves
.option reltol=5e-3

.control
set wr_singlescale
set wr_vecnames
op
source benches/include/state.ngs
tran 10p 100n 0 10p
source benches/include/stress_probes.ngs
let ds_txsh_1 = v(xdut.tx_i) - v(xdut.xtx_shunt.n1)
let ds_txsh_2 = v(xdut.xtx_shunt.n1) - v(xdut.xtx_shunt.n2)
let ds_txsh_3 = v(xdut.xtx_shunt.n2) - v(xdut.ret_tx)
let ds_rxs_1 = v(xdut.ant_i) - v(xdut.xrx_series.n1)
let ds_rxs_2 = v(xdut.xrx_series.n1) - v(xdut.xrx_series.n2)
let ds_rxs_3 = v(xdut.xrx_series.n2) - v(xdut.rx_i)
let swing = v(xdut.tx_i)
let rip_txs_vgs = v(xdut.xtx_series.gate1) - v(xdut.tx_i)
let rip_txs_vbs = v(xdut.xtx_series.body1) - v(xdut.tx_i)
let pp_q_txs = v(xdut.g_txs)
let pp_mid = v(xdut.mid)
wrdata stress.txt ds_txsh_1 ds_txsh_2 ds_txsh_3 ds_rxs_1 ds_rxs_2 ds_rxs_3 swing rip_txs_vgs rip_txs_vbs pp_q_txs pp_mid j_txs_a j_txs_b j_txsh1_d j_txsh1_s j_txsh2_d j_txsh2_s j_txsh3_d j_txsh3_s j_rxs1_d j_rxs1_s j_rxs2_d j_rxs2_s j_rxs3_d j_rxs3_s j_rxsh_d j_rxsh_s
.endc
.end
