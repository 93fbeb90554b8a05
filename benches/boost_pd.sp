Mikstak: boost leg turned on with mid charged, by a 1 us PD pulse in transmit under 18 dBm
* Review finding V1 (doc/design_review.rst). The switch settles in transmit
* under 18 dBm; PD rises at 9 us for 1 us, which turns the divider, the boost
* and the arms off; on PD's release the divider and the boost leg turn on at
* the next clock with mid still near VDDH/2. Prints the worst junction forward
* bias over the settled tone before the pulse (vj_before_v) and from the pulse
* on (vj_fwd_v), and mid's dip in the microsecond after the boost turns on
* (mid_dip_v, benches/include/boost_events.ngs).
.include ip/mikstak.spice
.include benches/include/boost_events.spice
.param t_event=9u pd_up={t_event} pd_down={t_event+1u} pd_level={vlogic}

.control
set wr_singlescale

* BOUND
* sized on the stand-in (bounds_boost_pd_*): 115918 points at ss_cold,
* 1.1157 us reached in 11591 at ff_cold
set bound_bench = boost_pd
set bound_points = 115918
set bound_reached = 1.1157e-6
set bound_tran = ( 0.1n 10.8u )
source benches/include/bound.ngs

let t_event_v = 9e-6
source benches/include/boost_events.ngs
wrdata boost_pd.txt v(xdut.mid) envelope v(boost) v(bias_en) v(pgood)
.endc
.end
