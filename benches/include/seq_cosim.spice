* seq_bbm as a digital co-simulation: the synthesised gate netlist in Icarus
* (XSPICE d_cosim), kit buffers on the outputs; same ports as the transistor
* subckt seq_bbm, for long transients that need the real logic and not its
* ~1000 transistors. Needs `make cosim` (build/seq/cosim/seq_bbm.vvp), the
* deck parameter vlogic, and signoff to put the project root for $ROOT.
* Without the file, Icarus only prints an error and the outputs stay 0.
* One instance a deck: a second one crashes ngspice (one Icarus a process).
* Bridges and d_cosim: 0.1 ns delays, not XSPICE's 1 ns defaults. The kit's
* unit-delay flop models add 1 ns clock to output: clock edge to port is
* 1.6 ns here, 0.7 ns in transistors (tt); PD to port 2.6 ns, 0.8 ns.

.model seq_cosim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/cosim/seq_bbm.vvp"] delay=0.1n

.subckt seq_bbm_cosim clk txen pd pgood tx_on rx_on bias_en boost vddl vss

* INPUTS
* thresholds at 35% and 65% of VDDL; x between them holds (seq_cosim_wrap.v)
.model seq_cosim_adc adc_bridge(in_low={0.35*vlogic} in_high={0.65*vlogic}
+ rise_delay=0.1n fall_delay=0.1n)
ainputs [clk txen pd pgood] [clk_d txen_d pd_d pgood_d] seq_cosim_adc

* LOGIC
* vector order is seq_cosim_wrap's {clk, txen, pd, pgood}, {tx_on, rx_on, bias_en, boost}
alogic [clk_d txen_d pd_d pgood_d] [tx_on_d rx_on_d bias_en_d boost_d] seq_cosim_logic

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
