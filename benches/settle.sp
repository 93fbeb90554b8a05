Mikstak receive-path settling after TXEN falls
* The final loss is a second switch's, held in receive from the operating
* point and fed the same bursts; the post script refuses it if its bursts
* move by more than 0.05 dB over the record. The record ends 1.6 us after
* TXEN falls, and the switch must be within 0.5 dB in its last burst.
.include ip/mikstak.spice
.include benches/include/switch.spice
.include benches/include/logic.spice

* PD RELEASED AT 50 NS, WAKE INTO TRANSMIT, TXEN FALLS AT 9 US
.param pdstart=1 pdfall=50n t_edge=9u f0=915e6

* -10 DBM TONE BURSTS INTO ANT
* 8 periods every 37, from the TXEN edge on; each starts at a zero crossing
vburst burst 0 pulse(0 1 {t_edge} 1p 1p {8/f0-2p} {37/f0})
bsource ant_drive 0 v = 0.2*v(burst)*sin(2*pi*f0*time)
rsource ant_drive ant 50
rtx tx 0 50
rrx rx 0 50

* FINAL VALUE: A SECOND SWITCH SETTLED IN RECEIVE FROM THE START
* its logic inputs held at the receive levels
xref ref_tx ref_rx ref_ant ref_tx_on ref_rx_on ref_bias_en ref_boost ref_pgood ref_present vddh vddl 0
+ 0 0 0 0 0 0 0
+ mikstak_switch
vref_rx ref_rx_level 0 {vlogic}
xref_tx 0 0 0 vddl vddl ref_tx_on sky130_fd_sc_hd__buf_2
xref_rx ref_rx_level 0 0 vddl vddl ref_rx_on sky130_fd_sc_hd__buf_2
xref_bias ref_rx_level 0 0 vddl vddl ref_bias_en sky130_fd_sc_hd__buf_2
xref_boost 0 0 0 vddl vddl ref_boost sky130_fd_sc_hd__buf_2
bref_source ref_ant_drive 0 v = 0.2*v(burst)*sin(2*pi*f0*time)
rref_source ref_ant_drive ref_ant 50
rref_tx ref_tx 0 50
rref_rx ref_rx 0 50

* The record starts at 0, as the bound counts points only from tstart: keep
* only the two outputs.
.save v(rx) v(ref_rx)

* a 0.5 dB window on burst amplitudes: 0.5 % tolerance serves; steps of
* 0.1 ns or less, ten a period of the tone, keep the reference within 0.05 dB
.option reltol=5e-3

.control
set wr_singlescale
set wr_vecnames

* BOUND
* sized on the stand-in (sizing_settle_*, this deck with counts out of reach): 110954
* points at ff_hot, 1.0678 us reached in 11095 at ff_cold
set bound_bench = settle
* early check from the stand-in's records of the redrawn core (2026-12-24 04:51 UTC run):
* 0.4796 us reached in 5000 points at ff_cold
set bound_early = 5000
set bound_early_reached = 4.796e-7
set bound_points = 110954
set bound_reached = 1.0678e-6
set bound_tran = ( 0.1n 10.6u )
source benches/include/bound.ngs

let v_rx = v(rx)
let v_ref = v(ref_rx)
wrdata settle.txt v_rx v_ref
.endc
.end
