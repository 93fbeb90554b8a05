* the analog switch under test with its supplies; the deck adds the logic
* (held.spice, or logic.spice with the sequencer)
* Defaults give steady transmit with both supplies up; a deck sets its own
* values by .param lines after this include. txen: state at t = 0;
* hstart, lstart: supplies at t = 0 as a share of their value, rising over
* 2 us from hrise, lrise.
.param txen=1 hstart=1 hrise=1 lstart=1 lrise=1
xdut tx rx ant tx_on rx_on bias_en boost pgood present vddh vddl 0
+ sub_tx_series sub_tx_shunt1 sub_tx_shunt2 sub_tx_shunt3 sub_rx_series1 sub_rx_series2
+ sub_rx_shunt mikstak_switch

* SUBSTRATE PINS
* Each tub's substrate pin meets VSS at the tap ring around that tub: 1 mohm
* while subnet = 0; with subnet = 1 the ring's estimated resistance below, and
* benches/include/substrate.spice adds the paths between tubs. subscale
* multiplies every substrate resistance.
* The substrate as a sheet of rsq: the seed design's 29.5 kohm between two tubs
* 200 um apart, their facing edges taken as 50 um (its 512 um device), is four
* squares. Each ring 3 um outside its deep n-well (the tub's n-well ring and
* tap spacing). Tub of side a: the bottom junction's current spreads to the
* tub's edge, rsq/(8 pi) as for a uniformly fed disc, then crosses the 3 um to
* the ring on four sides, rsq*3/(4 a).
.param subnet=0 subscale=1 rsq={29.5k*50/200} spread={rsq/(8*3.1416)} dring=3
* TX tubs, not drawn: sides the square roots of their junction areas, rings 3 um out.
* RX tubs, drawn (layout/rx_core.tcl): the mean of each deep n-well's sides, read from the GDS
* (side_rx_series, side_rx_shunt), and their tap strips 4 um out, in the middle of the gap
.param side_tx_series=70.0 side_tx_shunt=42.0 dring_rx=4
.include ../../build/netlist/rx_core_sides.spice
.param ring_tx_series={subscale*(spread + rsq*dring/(4*side_tx_series))}
.param ring_tx_shunt={subscale*(spread + rsq*dring/(4*side_tx_shunt))}
.param ring_rx_series={subscale*(spread + rsq*dring_rx/(4*side_rx_series))}
.param ring_rx_shunt={subscale*(spread + rsq*dring_rx/(4*side_rx_shunt))}
rring_tx_series sub_tx_series 0 {1m + subnet*ring_tx_series}
rring_tx_shunt1 sub_tx_shunt1 0 {1m + subnet*ring_tx_shunt}
rring_tx_shunt2 sub_tx_shunt2 0 {1m + subnet*ring_tx_shunt}
rring_tx_shunt3 sub_tx_shunt3 0 {1m + subnet*ring_tx_shunt}
rring_rx_series1 sub_rx_series1 0 {1m + subnet*ring_rx_series}
rring_rx_series2 sub_rx_series2 0 {1m + subnet*ring_rx_series}
rring_rx_shunt sub_rx_shunt 0 {1m + subnet*ring_rx_shunt}

* SUPPLIES
vvddh vddh 0 pwl(0 {hstart*vdd} {hrise} {hstart*vdd} {hrise+2u} {vdd})
vvddl vddl 0 pwl(0 {lstart*vlogic} {lrise} {lstart*vlogic} {lrise+2u} {vlogic})
