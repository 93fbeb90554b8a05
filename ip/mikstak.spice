* Mikstak: 915 MHz SPDT transmit/receive switch, SKY130

* THE IP: ANALOG SWITCH AND ITS SEQUENCER
.subckt mikstak TX RX ANT TXEN PD CLK VDDH VDDL VSS
* the tubs' substrate pins on VSS
xswitch TX RX ANT tx_on rx_on bias_en boost pgood present VDDH VDDL VSS VSS VSS VSS VSS VSS VSS VSS
+ mikstak_switch
xseq CLK TXEN PD pgood present tx_on rx_on bias_en boost VDDL VSS seq_bbm
.ends

* THE ANALOG SWITCH
* Everything but the logic: arms, DC blocks, bias, gate drive and supply-good.
* SUB_*: the substrate under each tub (the anode of its junction to the
* substrate), one pin a tub, for a substrate network in the level above
.subckt mikstak_switch TX RX ANT TX_ON RX_ON BIAS_EN BOOST PGOOD PRESENT VDDH VDDL VSS
+ SUB_TX_SERIES SUB_TX_SHUNT1 SUB_TX_SHUNT2 SUB_TX_SHUNT3 SUB_RX_SERIES1 SUB_RX_SERIES2 SUB_RX_SHUNT

* RF PORTS
* bottom plates face the pads; each block carries its port's 4 kohm R_SD (the RX port's is
* in the RX core)
xblock_tx TX tx_i mid VSS dc_block
xblock_ant ANT ant_i mid VSS dc_block

* ARMS
xtx_series tx_i ant_i g_txs VDDH VSS SUB_TX_SERIES tx_series_arm
xtx_shunt tx_i ret_tx g_txsh mid VDDH VSS SUB_TX_SHUNT1 SUB_TX_SHUNT2 SUB_TX_SHUNT3 tx_shunt_arm

* THE RX CORE, DRAWN (layout/rx_core.tcl): RX series stack, RX shunt, the RX port's blocking
* capacitor and the RX gate shifter; ant_i is its a, rx_i its b. Its tubs and bodies are ports,
* and their junctions to the bodies and to the substrate pins sit here at the drawn areas.
xrx_core ant_i rx_i RX g_rxs g_rxsh mid VDDH VDDL VSS RX_ON
+ rx_tub1 rx_tub2 rx_tub_shunt rx_body1 rx_body2 rx_body_shunt rx_core
xrx_tubs rx_tub1 rx_tub2 rx_tub_shunt rx_body1 rx_body2 rx_body_shunt
+ SUB_RX_SERIES1 SUB_RX_SERIES2 SUB_RX_SHUNT rx_core_tubs

* MID-SUPPLY BIAS
* the boost leg's nfets follow its pfets inside the divider (boost_hb only)
xdivider VDDH en_hb boost_hb mid VSS mid_divider

* GATE DRIVE
* each series gate and its own shunt's gate come from one shifter as q and qb (the RX one is
* in the RX core)
xshift_tx TX_ON g_txs g_txsh VDDH VDDL VSS level_shifter
* the bias and boost shifters without the held-back qb: the divider's enable
* and the boost leg turn on at once (q unused)
xshift_bias BIAS_EN bias_h en_hb VDDH VDDL VSS level_shifter_bias
xshift_boost BOOST boost_h boost_hb VDDH VDDL VSS level_shifter_bias

* SUPPLY-GOOD, THE SEQUENCER'S RESET
* PGOOD after the hold; PRESENT at once, which clears the bias and boost
xsupply VDDH VDDL VSS PGOOD PRESENT supply_good

* ESTIMATED WIRE LOADS
* Routing estimates for the schematic view: about 0.1 fF/um of metal 3 to
* substrate. The RF nodes' lengths follow the block floor plan; a drawn block
* loses its lines here: rx_i and the RX gates are inside the drawn RX core, while
* ant_i and mid keep theirs for the routes between the blocks.
* the TX and ANT blocks' met3 plates face their pads: 0.29 pF each to the substrate, as
* the drawn RX core's block of the same 20 x 30 x 30 um MIMs shows at RX
cw_tx_plate TX VSS 290f
cw_ant_plate ANT VSS 290f
cw_tx_i tx_i VSS 60f
cw_ant_i ant_i VSS 80f
cw_g_txs g_txs VSS 40f
cw_g_txsh g_txsh VSS 30f
cw_en_hb en_hb VSS 20f
cw_mid mid VSS 150f
.ends
