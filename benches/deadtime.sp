Mikstak dead time between the series arms at the switch: power-up, TXEN and PD edges
* A device is on while its gate is above its channel (the mean of its drain
* and source), timed where it crosses 0 V, about 1.1 V below threshold. An
* excursion that never reaches 0.1 V is not counted: with the supplies or mid
* down the gates sit within 20 mV of their channels, and at 0.1 V the 1.5 mm
* device still has 1 Mohm of channel (ff, 85 C). An arm is on while any of
* its devices is. The gap runs from one arm leaving on to the other arriving,
* over every change of arm: eight TXEN edges at spread clock phases, PD across
* receive and across a dead interval, and PD in transmit. The post script
* checks that all 11 changes happened.
.include ip/mikstak.spice
.include benches/include/switch.spice
.include benches/include/seq_cosim.spice
xseq clk txen pd pgood present tx_on rx_on bias_en boost vddl 0 seq_bbm_cosim
vclk clk_drive 0 pulse(0 {vlogic} 7n 1n 1n 14.625n 31.25n)
rclk clk_drive clk 50
rtxen txen_drive txen 50
rpd pd_drive pd 50

* VDDH FIRST WITH PD HIGH, THEN VDDL, THEN PD RELEASED
* the first WAKE ends near 14.5 us, into receive
.param hstart=0 hrise=0.1u lstart=0 lrise=2.5u

* TXEN EDGES
* 24 1/8 clocks apart, so each lands 1/8 clock later in phase than the one before
.param t0=15.0031u spacing={24.125*31.25n}
.param t1={t0+spacing} t2={t0+2*spacing} t3={t0+3*spacing} t4={t0+4*spacing}
.param t5={t0+5*spacing} t6={t0+6*spacing} t7={t0+7*spacing}

* PD EDGES
* up in receive while TXEN turns over, so WAKE ends in transmit; up again
* 110 ns after TXEN falls, inside DEAD; up last in transmit
.param pd1_up=21.2u txen_in_pd=21.4u pd1_down=21.6u
.param txen_fall=30.4031u pd2_up={txen_fall+110n} pd2_down=30.8u
.param txen_rise=39.6017u pd3_up=40.4u

vpd pd_drive 0 pwl(0 {vlogic} 5u {vlogic} 5.001u 0
+ {pd1_up} 0 {pd1_up+1n} {vlogic} {pd1_down} {vlogic} {pd1_down+1n} 0
+ {pd2_up} 0 {pd2_up+1n} {vlogic} {pd2_down} {vlogic} {pd2_down+1n} 0
+ {pd3_up} 0 {pd3_up+1n} {vlogic})
vtxen txen_drive 0 pwl(0 0 {t0} 0 {t0+1n} {vlogic} {t1} {vlogic} {t1+1n} 0
+ {t2} 0 {t2+1n} {vlogic} {t3} {vlogic} {t3+1n} 0 {t4} 0 {t4+1n} {vlogic}
+ {t5} {vlogic} {t5+1n} 0 {t6} 0 {t6+1n} {vlogic} {t7} {vlogic} {t7+1n} 0
+ {txen_in_pd} 0 {txen_in_pd+1n} {vlogic} {txen_fall} {vlogic} {txen_fall+1n} 0
+ {txen_rise} 0 {txen_rise+1n} {vlogic})

rtx tx 0 50
rant ant 0 50
rrx rx 0 50

.save v(xdut.xtx_series.gate1) v(xdut.xrx_core.xseries_gate1) v(xdut.xrx_core.xseries_gate2)
+ v(xdut.tx_i) v(xdut.ant_i) v(xdut.xrx_core.xseries_n1) v(xdut.rx_i)

.control
set wr_singlescale
set wr_vecnames

* BOUND
* sized on the stand-in (bounds_deadtime_*): 98315 points at ff_cold,
* 4.13975 us reached in 9831 at ff_hot
set bound_bench = deadtime
set bound_points = 98315
set bound_reached = 4.13975e-6
set bound_tran = ( 0.5n 41u )
source benches/include/bound.ngs

let tx_1 = v(xdut.xtx_series.gate1) - (v(xdut.tx_i) + v(xdut.ant_i))/2
let rx_1 = v(xdut.xrx_core.xseries_gate1) - (v(xdut.ant_i) + v(xdut.xrx_core.xseries_n1))/2
let rx_2 = v(xdut.xrx_core.xseries_gate2) - (v(xdut.xrx_core.xseries_n1) + v(xdut.rx_i))/2
wrdata deadtime.txt tx_1 rx_1 rx_2
.endc
.end
