* One switch with its co-simulated sequencer, settled in transmit under 18 dBm,
* for the benches of the boost leg's turn-on with mid charged (boost_pd.sp,
* boost_brownout.sp). PD is released at 50 ns from the operating point and
* WAKE ends near 8.3 us in transmit; the tone rises over 20 ns from t_tone.
* The deck sets the event by .param lines after this include:
* pd_up, pd_down: a PD pulse (pd_level = vlogic) or none (pd_level = 0);
* dip_start, dip_end: VDDH ramps in 100 ns to dip_level and back.
.param t_tone=8.4u pd_up=9u pd_down=10u pd_level=0
.param dip_start=9u dip_end=10u dip_level={vdd}

xdut tx rx ant tx_on rx_on bias_en boost pgood present vddh vddl 0
+ 0 0 0 0 0 0 0
+ mikstak_switch

* SUPPLIES
vvddh vddh 0 pwl(0 {vdd} {dip_start} {vdd} {dip_start+100n} {dip_level}
+ {dip_end} {dip_level} {dip_end+100n} {vdd})
vvddl vddl 0 {vlogic}

* SEQUENCER, CLOCK AND CONTROL; TXEN high
.include benches/include/seq_cosim.spice
xseq clk txen pd pgood present tx_on rx_on bias_en boost vddl 0 seq_bbm_cosim
vclk clk_drive 0 pulse(0 {vlogic} 7n 1n 1n 14.625n 31.25n)
rclk clk_drive clk 50
vtxen txen_drive 0 {vlogic}
rtxen txen_drive txen 50
vpd pd_drive 0 pwl(0 {vlogic} 50n {vlogic} 51n 0 {pd_up} 0 {pd_up+1n} {pd_level}
+ {pd_down} {pd_level} {pd_down+1n} 0)
rpd pd_drive pd 50

* 18 DBM TONE INTO TX, ANT AND RX INTO 50 OHM
vramp ramp 0 pwl(0 0 {t_tone} 0 {t_tone+20n} 1)
btone tone 0 v = 5.024*v(ramp)*sin(2*pi*915e6*time)
rsource tone tx 50
rant ant 0 50
rrx rx 0 50

* As powerup.sp: 0.5 % tolerance, which overstates a floated body's DC by up
* to 0.17 V at 18 dBm (stress at tt); the same for every design compared.
.option reltol=5e-3

.save v(vddh) v(pgood) v(boost) v(bias_en) v(tx_on) v(xdut.mid) v(xdut.g_txs) v(xdut.en_hb)
+ v(xdut.boost_h) v(xdut.boost_hb) i(vvddh)
+ v(xdut.tx_i) v(xdut.ant_i) v(xdut.rx_i) v(xdut.ret_tx) v(xdut.xrx_core.ret)
+ v(xdut.xrx_core.xseries_n1) v(xdut.xtx_shunt.n1) v(xdut.xtx_shunt.n2)
+ v(xdut.xtx_series.body1) v(xdut.xtx_shunt.body1) v(xdut.xtx_shunt.body2)
+ v(xdut.xtx_shunt.body3) v(xdut.rx_body1) v(xdut.rx_body2)
+ v(xdut.rx_body_shunt)
