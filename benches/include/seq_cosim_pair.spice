* two seq_bbm co-simulated in one Icarus image, for two switches in one deck
* Needs build/seq/cosim/seq_bbm_pair.vvp (make seq); bridges and drivers as in
* seq_cosim.spice. Clock, TXEN and PD are shared; each has its own supply-good
* (pgood and present) and VDDL.

.model seq_cosim_pair_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/seq/cosim/seq_bbm_pair.vvp"] delay=0.1n

.subckt seq_bbm_cosim_pair clk txen pd pgood_first pgood_second present_first present_second
+ tx_on_first rx_on_first bias_en_first boost_first
+ tx_on_second rx_on_second bias_en_second boost_second vddl_first vddl_second vss

* INPUTS
.model seq_cosim_adc adc_bridge(in_low={0.35*vlogic} in_high={0.65*vlogic}
+ rise_delay=0.1n fall_delay=0.1n)
ainputs [clk txen pd pgood_first pgood_second present_first present_second]
+ [clk_d txen_d pd_d pgood_first_d pgood_second_d present_first_d present_second_d] seq_cosim_adc

* LOGIC
alogic [clk_d txen_d pd_d pgood_first_d present_first_d clk_d txen_d pd_d pgood_second_d present_second_d]
+ [tx_on_first_d rx_on_first_d bias_en_first_d boost_first_d
+ tx_on_second_d rx_on_second_d bias_en_second_d boost_second_d] seq_cosim_pair_logic

* OUTPUTS
.model seq_cosim_dac dac_bridge(out_low=0 out_high={vlogic} out_undef=0
+ t_rise=0.1n t_fall=0.1n)
aoutputs [tx_on_first_d rx_on_first_d bias_en_first_d boost_first_d
+ tx_on_second_d rx_on_second_d bias_en_second_d boost_second_d]
+ [tx_on_first_a rx_on_first_a bias_en_first_a boost_first_a
+ tx_on_second_a rx_on_second_a bias_en_second_a boost_second_a] seq_cosim_dac

* port drivers, each on its own switch's VDDL
xtx_on_first tx_on_first_a vss vss vddl_first vddl_first tx_on_first sky130_fd_sc_hd__buf_2
xrx_on_first rx_on_first_a vss vss vddl_first vddl_first rx_on_first sky130_fd_sc_hd__buf_2
xbias_en_first bias_en_first_a vss vss vddl_first vddl_first bias_en_first sky130_fd_sc_hd__buf_2
xboost_first boost_first_a vss vss vddl_first vddl_first boost_first sky130_fd_sc_hd__buf_2
xtx_on_second tx_on_second_a vss vss vddl_second vddl_second tx_on_second sky130_fd_sc_hd__buf_2
xrx_on_second rx_on_second_a vss vss vddl_second vddl_second rx_on_second sky130_fd_sc_hd__buf_2
xbias_en_second bias_en_second_a vss vss vddl_second vddl_second bias_en_second sky130_fd_sc_hd__buf_2
xboost_second boost_second_a vss vss vddl_second vddl_second boost_second sky130_fd_sc_hd__buf_2

.ends
