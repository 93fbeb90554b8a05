Mikstak held in a brown-out: VDDH at 2.2 V, VDDL up, PD low, clock running
* Review finding V2 (doc/design_review.rst). VDDH stays at 2.2 V, above the
* level shifters' working level, for 13 us with VDDL up, PD low and the 32 MHz
* clock running; no tone. Where 2.2 V is below supply-good's trip (2.17 V at
* ss_hot, higher elsewhere) the sequencer stays in reset; where it is above,
* the switch wakes into transmit within supply-good's hold (at most 3 us) and
* WAKE (8 us). Either way the boost leg must be off by 12 us: prints the mean
* VDDH current from 12 to 13 us (vddh_ua: the boost leg's while it is on,
* otherwise the divider's, shifters' and supply-good's) and the boost, divider
* enable and supply-good levels at the end.
.include ip/mikstak.spice
.include benches/include/switch.spice
.include benches/include/logic.spice
.param hstart={2.2/vdd} hrise=1 pdstart=0
rtx tx 0 50
rant ant 0 50
rrx rx 0 50

.save v(vddh) v(vddl) v(pgood) v(boost) v(bias_en) v(xdut.mid) v(xdut.en_hb) i(vvddh)

.control

* BOUND
* sized on the stand-in (bounds_boost_hold_*, sizing_boost_hold_*): 18417 points
* at ss_cold and ff_cold, 1.2592 us reached in 1841 at ss_cold
set bound_bench = boost_hold
set bound_points = 18417
set bound_reached = 1.2592e-6
set bound_tran = ( 1n 13u )
source benches/include/bound.ngs

let ivddh = 1
meas tran ivddh avg i(vvddh) from=12u to=13u
if ivddh eq 1
  echo "error: boost_hold: no mean VDDH current"
  quit 1
end
let vddh_ua = -1e6*ivddh
echo "vddh_ua = $&vddh_ua"
let n = length(time) - 1
let boost_end = v(boost)[n]
let en_hb_end = v(xdut.en_hb)[n]
let pgood_end = v(pgood)[n]
let mid_end = v(xdut.mid)[n]
echo "at 13 us: boost $&boost_end V, en_hb $&en_hb_end V, pgood $&pgood_end V, mid $&mid_end V"
.endc
.end
