* estimated paths through the substrate between tubs, in while subnet = 1
* subnet, subscale, the sheet rsq and each tub's ring to VSS are in
* benches/include/switch.spice. A path of length d between tub edges facing
* over a width w: rsq*d/w, w the narrower tub's side.
* Floor plan: the tubs of a stack in a row 8 um apart (deep n-well spacing
* 6.3 um, a tap strip between); the arms 200 um apart, the seed's reserved
* spacing, in a row tx_shunt, tx_series, rx_series, rx_shunt, with the stacks'
* port-side tubs facing the series arm. The RX core is drawn so (layout/rx_core.tcl:
* its stack tubs face over their 59.29 um sides, 8 um apart, and its RX-side tub
* faces the shunt's side 200 um away; the shunt's tub is now 34.1 x 30.5 um); the TX arms are not drawn yet.

* WITHIN THE STACKS
* 8 um over 42.0 um: 1.4 kohm
rpath_tx_shunt12 sub_tx_shunt1 sub_tx_shunt2 {subscale*rsq*8/side_tx_shunt}
rpath_tx_shunt23 sub_tx_shunt2 sub_tx_shunt3 {subscale*rsq*8/side_tx_shunt}
* 8 um over 59.29 um: 1.0 kohm
rpath_rx_series12 sub_rx_series1 sub_rx_series2 {subscale*rsq*8/59.29}

* BETWEEN ARMS
* 200 um over 42.0 um: 35 kohm
rpath_tx_shunt_series sub_tx_shunt1 sub_tx_series {subscale*rsq*200/side_tx_shunt}
* 200 um over 70 um: 21 kohm (the seed's 27 kohm for a like pair of 54 um)
rpath_tx_rx_series sub_tx_series sub_rx_series1 {subscale*rsq*200/side_tx_series}
* 200 um over the 0.77 mm shunt's 30.5 um side: 48 kohm
rpath_rx_series_shunt sub_rx_series2 sub_rx_shunt {subscale*rsq*200/30.5}
