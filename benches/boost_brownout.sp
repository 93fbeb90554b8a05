Mikstak: boost leg turned on with mid charged, by a VDDH dip below supply-good's trip, in transmit under 18 dBm
* Review finding V1 (doc/design_review.rst). The switch settles in transmit
* under 18 dBm; at 9 us VDDH falls in 100 ns to 1.8 V, below supply-good's
* trip (2.17 V at ss_hot, 2.41 V at tt), stays 4 us and returns; supply-good
* takes over 1 us to trip from so near its threshold. supply-good clears the
* sequencer's state with PD low; the boost turns on there, or once VDDH is
* back. Prints the worst junction forward bias over the settled tone before
* the dip (vj_before_v) and from the dip on (vj_fwd_v), mid's dip in the
* microsecond after the boost turns on, below VDDH/2 where that is lower
* (mid_dip_v, benches/include/boost_events.ngs), and the mean VDDH current
* over the last microsecond at 1.8 V (vddh_low_ua).
.include ip/mikstak.spice
.include benches/include/boost_events.spice
.param t_event=9u dip_start={t_event} dip_end={t_event+4u} dip_level=1.8

.control
set wr_singlescale

* BOUND
* sized on the stand-in (bounds_boost_brownout_*): 176894 points at ss_cold,
* 1.70365 us reached in 17689 at ff_cold
set bound_bench = boost_brownout
set bound_points = 176894
set bound_reached = 1.70365e-6
set bound_tran = ( 0.1n 14u )
source benches/include/bound.ngs

let t_event_v = 9e-6
source benches/include/boost_events.ngs
let ivddh_low = 1
meas tran ivddh_low avg i(vvddh) from=12u to=13u
if ivddh_low eq 1
  echo "error: boost_brownout: no mean VDDH current"
  quit 1
end
let vddh_low_ua = -1e6*ivddh_low
echo "vddh_low_ua = $&vddh_low_ua"
wrdata boost_brownout.txt v(xdut.mid) envelope v(boost) v(bias_en) v(pgood) v(vddh)
+ v(xdut.en_hb) v(xdut.g_txs) v(xdut.tx_i) v(xdut.ant_i) v(xdut.xtx_series.body1)
.endc
.end
