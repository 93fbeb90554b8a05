Mikstak drain-to-gate swing across the RX stack at 18 dBm, one mismatch sample
* Settled by a doubled run: the spread from 300 to 400 ns moves less than 0.02 against
* 700 to 800 ns; mid starts and stays at its operating point.
.include ip/mikstak.spice
.include benches/include/switch.spice
.include benches/include/held.spice

* 18 DBM TONE INTO TX
vsource tx_drive 0 dc 0 sin(0 5.024 915e6)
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
save xdut.ant_i xdut.xrx_core.xseries_n1 xdut.xrx_core.xseries_gate1 xdut.xrx_core.xseries_gate2

* BOUND
* sized on the stand-in (bounds_mismatch_*, 10 samples a corner): 23094 points at
* ss_hot (sample 4), 39.73 ns reached in 2309 at ss_hot (sample 5)
set bound_bench = mismatch
set bound_points = 23094
set bound_reached = 3.973e-8
set bound_tran = ( 20p 400n 0 20p )
source benches/include/bound.ngs

let dg_1 = v(xdut.ant_i) - v(xdut.xrx_core.xseries_gate1)
let dg_2 = v(xdut.xrx_core.xseries_n1) - v(xdut.xrx_core.xseries_gate2)
wrdata mismatch.txt dg_1 dg_2
.endc
.end
