* the sequencer, co-simulated, with its 32 MHz clock and control
* txen: TXEN at t = 0, turned over at t_edge; pdstart: PD at t = 0, falling
* at pdfall. Edges are 1 ns, through 50 ohm.
.param t_edge=1 pdstart=0 pdfall=1
.include benches/include/seq_cosim.spice
xseq clk txen pd pgood present tx_on rx_on bias_en boost vddl 0 seq_bbm_cosim
vclk clk_drive 0 pulse(0 {vlogic} 7n 1n 1n 14.625n 31.25n)
rclk clk_drive clk 50
vtxen txen_drive 0 pwl(0 {txen*vlogic} {t_edge} {txen*vlogic} {t_edge+1n} {(1-txen)*vlogic})
rtxen txen_drive txen 50
vpd pd_drive 0 pwl(0 {pdstart*vlogic} {pdfall} {pdstart*vlogic} {pdfall+1n} 0)
rpd pd_drive pd 50
