* seq_bbm co-simulated: the synthesised gate netlist in Icarus (d_cosim)
* Needs build/seq/cosim/seq_bbm.vvp (make seq). Without it Icarus only prints
* an error and every output stays 0, so a bench must check that its arm turned on.
* One instance a deck and one run a deck: a second start of Icarus in one
* ngspice process fails.
* Bridges and d_cosim take 0.1 ns, not XSPICE's 1 ns. The kit's unit-delay flop
* models add 1 ns, so a clock edge reaches a port 1.6 ns later (0.7 ns in
* transistors, tt).

.model seq_cosim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/cosim/seq_bbm.vvp"] delay=0.1n

.subckt seq_bbm_cosim clk txen pd pgood present tx_on rx_on bias_en boost vddl vss

* INPUTS
* thresholds at 35% and 65% of VDDL; x between them holds (seq_cosim_wrap.v)
.model seq_cosim_adc adc_bridge(in_low={0.35*vlogic} in_high={0.65*vlogic}
+ rise_delay=0.1n fall_delay=0.1n)
ainputs [clk txen pd pgood present] [clk_d txen_d pd_d pgood_d present_d] seq_cosim_adc

* LOGIC
* vector order is seq_cosim_wrap's {clk, txen, pd, pgood, present}, {tx_on, rx_on, bias_en, boost}
alogic [clk_d txen_d pd_d pgood_d present_d] [tx_on_d rx_on_d bias_en_d boost_d] seq_cosim_logic

* OUTPUTS
* x (flops not yet cleared) reads 0: both arms off
.model seq_cosim_dac dac_bridge(out_low=0 out_high={vlogic} out_undef=0
+ t_rise=0.1n t_fall=0.1n)
aoutputs [tx_on_d rx_on_d bias_en_d boost_d] [tx_on_a rx_on_a bias_en_a boost_a] seq_cosim_dac

* port drivers as the netlist's: real edges, 0 while VDDL is down
xtx_on tx_on_a vss vss vddl vddl tx_on sky130_fd_sc_hd__buf_2
xrx_on rx_on_a vss vss vddl vddl rx_on sky130_fd_sc_hd__buf_2
xbias_en bias_en_a vss vss vddl vddl bias_en sky130_fd_sc_hd__buf_2
xboost boost_a vss vss vddl vddl boost sky130_fd_sc_hd__buf_2

.ends
