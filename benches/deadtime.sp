Mikstak dead time between the series arms: power-up, wake, TXEN and PD edges
.include ip/mikstak.spice
.include benches/include/switch.spice
.include benches/include/seq_cosim.spice
xseq clk txen pd pgood tx_on rx_on bias_en boost vddl 0 seq_bbm_cosim
vclk clk_drive 0 pulse(0 {vlogic} 7n 1n 1n 14.625n 31.25n)
rclk clk_drive clk 50
rtxen txen_drive txen 50
rpd pd_drive pd 50

* VDDH FIRST WITH PD HIGH, THEN VDDL, THEN PD RELEASED
.param hstart=0 hrise=0.1u lstart=0 lrise=2.5u

* TXEN EDGES AT SPREAD CLOCK PHASES, PD DURING A DEAD INTERVAL
* WAKE ends near 14.5 us; the edges follow in receive
vpd pd_drive 0 pwl(0 {vlogic} 5u {vlogic} 5.001u 0 16.87u 0 16.871u {vlogic} 16.97u {vlogic} 16.971u 0)
vtxen txen_drive 0 pwl(0 0 15.0031u 0 15.0041u {vlogic} 15.7119u {vlogic} 15.7129u 0
+ 16.4194u 0 16.4204u {vlogic} 16.8u {vlogic} 16.801u 0)

rtx tx 0 50
rant ant 0 50
rrx rx 0 50

.control
set wr_singlescale
set wr_vecnames
tran 0.2n 17.5u
let tx_1 = v(xdut.xtx_series.gate1) - v(xdut.mid)
let rx_1 = v(xdut.xrx_series.gate1) - v(xdut.mid)
let rx_2 = v(xdut.xrx_series.gate2) - v(xdut.mid)
let rx_3 = v(xdut.xrx_series.gate3) - v(xdut.mid)
wrdata deadtime.txt tx_1 rx_1 rx_2 rx_3
.endc
.end
