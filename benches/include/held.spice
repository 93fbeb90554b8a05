* sequencer outputs held in the steady state that txen names
* No logic acts in a steady run, so its outputs are kit buffers on VDDL at the
* state's levels; the sequencer's own outputs are cells of the same drive.
vheld_tx held_tx 0 {txen*vlogic}
vheld_rx held_rx 0 {(1-txen)*vlogic}
vheld_bias held_bias 0 {vlogic}
vheld_boost held_boost 0 0
xheld_tx held_tx 0 0 vddl vddl tx_on sky130_fd_sc_hd__buf_2
xheld_rx held_rx 0 0 vddl vddl rx_on sky130_fd_sc_hd__buf_2
xheld_bias held_bias 0 0 vddl vddl bias_en sky130_fd_sc_hd__buf_2
xheld_boost held_boost 0 0 vddl vddl boost sky130_fd_sc_hd__buf_2
