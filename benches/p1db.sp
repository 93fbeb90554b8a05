Mikstak TX input 1 dB compression, stepped power 13 to 24 dBm
.param f0=915e6 pstart=13 periods=8
.include ip/mikstak.spice
.include benches/include/switch.spice
.include benches/include/held.spice
.include benches/include/substrate.spice

* STEPPED TONE INTO TX
* 1 dB a step of 8 periods; steps change at zero crossings
bsource tx_drive 0 v = sqrt(0.4*10^((pstart + floor(time*f0/periods))/10)) * sin(2*pi*f0*time)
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
tran 12p 106n 0 12p
wrdata p1db.txt v(ant)

* with the tub-to-substrate network
alterparam subnet=1
reset
tran 12p 106n 0 12p
wrdata p1db_sub.txt v(ant)
.endc
.end
