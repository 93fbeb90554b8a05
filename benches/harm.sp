Mikstak harmonics at ANT, 14 dBm available into TX
* Settled by a doubled run: H2 and H3 from 300 to 400 ns move less than 1 dB against
* 700 to 800 ns; mid starts and stays at its operating point.
.include ip/mikstak.spice
.include benches/include/switch.spice
.include benches/include/held.spice

* 14 DBM TONE INTO TX
vsource tx_drive 0 dc 0 sin(0 3.17 915e6)
rsource tx_drive tx 50
rant ant 0 50
rrx rx 0 50

* A looser reltol leaves charge error on the floated gates, bodies and tubs.
.option reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
op
source benches/include/state.ngs
save ant

* BOUND
* sized on the stand-in (bounds_harm_*): 40015 points at every corner,
* 39.86 ns reached in 4001 at ss_cold
set bound_bench = harm
set bound_points = 40015
set bound_reached = 3.986e-8
set bound_tran = ( 10p 400n 0 10p )
source benches/include/bound.ngs
wrdata harm.txt v(ant)
.endc
.end
