Mikstak drain-to-gate swing across the RX stack at 18 dBm, one mismatch sample
.include ip/mikstak.spice
.include benches/include/switch.spice
.include benches/include/held.spice

* 18 DBM TONE INTO TX
vsource tx_drive 0 dc 0 sin(0 5.024 915e6)
rsource tx_drive tx 50
rant ant 0 50
rrx rx 0 50

* ratios of swings and gains above 1 %: 0.5 % tolerance serves
.option reltol=5e-3

.control
set wr_singlescale
set wr_vecnames
op
source benches/include/state.ngs
tran 10p 60n 0 10p
let dg_1 = v(xdut.ant_i) - v(xdut.xrx_series.gate1)
let dg_2 = v(xdut.xrx_series.n1) - v(xdut.xrx_series.gate2)
let dg_3 = v(xdut.xrx_series.n2) - v(xdut.xrx_series.gate3)
wrdata mismatch.txt dg_1 dg_2 dg_3
.endc
.end
