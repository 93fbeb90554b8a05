* the analog switch under test with its supplies; the deck adds the logic
* (held.spice, or logic.spice with the sequencer)
* Defaults give steady transmit with both supplies up; a deck sets its own
* values by .param lines after this include. txen: state at t = 0;
* hstart, lstart: supplies at t = 0 as a share of their value, rising over
* 2 us from hrise, lrise.
.param txen=1 hstart=1 hrise=1 lstart=1 lrise=1
xdut tx rx ant tx_on rx_on bias_en boost pgood vddh vddl 0 mikstak_switch

* SUPPLIES
vvddh vddh 0 pwl(0 {hstart*vdd} {hrise} {hstart*vdd} {hrise+2u} {vdd})
vvddl vddl 0 pwl(0 {lstart*vlogic} {lrise} {lstart*vlogic} {lrise+2u} {vlogic})
