* estimated tub-to-substrate network, in while subnet = 1
* each tub: tub capacitance, R_sub, tub capacitance, to one substrate node;
* values after the seed design's substrate model (29.5 kohm, 7.69 fF)
.param subnet=0 csub={subnet*7.69f}
* the network's inner nodes have no DC path of their own
.option rshunt=1e15
csub_tx_series_1_a xdut.xtx_series.tub1 sub_tx_series_1_a {csub}
rsub_tx_series_1 sub_tx_series_1_a sub_tx_series_1_b 29.5k
csub_tx_series_1_b sub_tx_series_1_b substrate {csub}
csub_tx_shunt_1_a xdut.xtx_shunt.tub1 sub_tx_shunt_1_a {csub}
rsub_tx_shunt_1 sub_tx_shunt_1_a sub_tx_shunt_1_b 29.5k
csub_tx_shunt_1_b sub_tx_shunt_1_b substrate {csub}
csub_tx_shunt_2_a xdut.xtx_shunt.tub2 sub_tx_shunt_2_a {csub}
rsub_tx_shunt_2 sub_tx_shunt_2_a sub_tx_shunt_2_b 29.5k
csub_tx_shunt_2_b sub_tx_shunt_2_b substrate {csub}
csub_tx_shunt_3_a xdut.xtx_shunt.tub3 sub_tx_shunt_3_a {csub}
rsub_tx_shunt_3 sub_tx_shunt_3_a sub_tx_shunt_3_b 29.5k
csub_tx_shunt_3_b sub_tx_shunt_3_b substrate {csub}
csub_rx_series_1_a xdut.xrx_series.tub1 sub_rx_series_1_a {csub}
rsub_rx_series_1 sub_rx_series_1_a sub_rx_series_1_b 29.5k
csub_rx_series_1_b sub_rx_series_1_b substrate {csub}
csub_rx_series_2_a xdut.xrx_series.tub2 sub_rx_series_2_a {csub}
rsub_rx_series_2 sub_rx_series_2_a sub_rx_series_2_b 29.5k
csub_rx_series_2_b sub_rx_series_2_b substrate {csub}
csub_rx_series_3_a xdut.xrx_series.tub3 sub_rx_series_3_a {csub}
rsub_rx_series_3 sub_rx_series_3_a sub_rx_series_3_b 29.5k
csub_rx_series_3_b sub_rx_series_3_b substrate {csub}
csub_rx_shunt_1_a xdut.xrx_shunt.tub1 sub_rx_shunt_1_a {csub}
rsub_rx_shunt_1 sub_rx_shunt_1_a sub_rx_shunt_1_b 29.5k
csub_rx_shunt_1_b sub_rx_shunt_1_b substrate {csub}
rsub_contact substrate 0 29.5k
