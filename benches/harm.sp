Mikstak harmonics at ANT, 14 dBm available into TX
.include ip/mikstak.spice
.include benches/include/switch.spice
.include benches/include/held.spice

* 14 DBM TONE INTO TX
vsource tx_drive 0 dc 0 sin(0 3.17 915e6)
rsource tx_drive tx 50
rant ant 0 50
rrx rx 0 50

.control
set wr_singlescale
set wr_vecnames
op
source benches/include/state.ngs
tran 10p 100n 0 10p
wrdata harm.txt v(ant)
.endc
.end
