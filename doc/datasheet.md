# Mikstak datasheet

Mikstak is a single-pole double-throw transmit/receive switch IP for 915 MHz (the 902 to 928 MHz band) in SKY130, built for the radio of a wearable patient monitor. It connects a power amplifier at TX or a low-noise amplifier at RX to one antenna port, ANT, and handles 18 dBm at the TX port. Every switch device is an nfet_g5v0d10v5 in its own deep n-well with its gate, body and well floated through res_high_po resistors, the TX series arm and the RX shunt are one device each, the TX shunt is a stack of three devices and the RX series arm a stack of two, each stack with compensation capacitors, so the off devices share the RF swing. The IP contains its DC blocks, a mid-supply divider with a wake boost, level shifters from the logic supply to the switch supply, a supply-good detector and a break-before-make sequencer in sky130_fd_sc_hd. No external component is needed.

## Pins

| pin | direction | level | description |
|---|---|---|---|
| TX | RF | 50 ohm, 0 V DC | from the power amplifier; outer plate of an on-die 36 pF DC block |
| ANT | RF | 50 ohm, 0 V DC | to the antenna; outer plate of an on-die 36 pF DC block |
| RX | RF | 50 ohm, 0 V DC | to the low-noise amplifier; outer plate of an on-die 36 pF DC block |
| TXEN | input | VDDL CMOS, asynchronous | 1 = transmit (TX to ANT), 0 = receive (ANT to RX) |
| PD | input | VDDL CMOS, asynchronous | 1 = power-down: both series arms off, divider off, sequencer reset |
| CLK | input | VDDL CMOS | 32 MHz sequencer clock |
| VDDH | supply | 3.0 to 3.6 V | switch supply: divider, wells, level shifters, gate drive |
| VDDL | supply | 1.62 to 1.98 V | sequencer and level shifter inputs |
| VSS | ground | 0 V | substrate, bodies' DC return |

The logic inputs drive sky130_fd_sc_hd inputs on VDDL. The supplies may come up in either order with PD low; the switch holds both series arms off until both supplies are good and the divider has settled.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDH | 3.0 | 3.3 | 3.6 | V |
| VDDL | 1.62 | 1.8 | 1.98 | V |
| junction temperature | -20 | 27 | 85 | C |
| frequency | 902 | 915 | 928 | MHz |
| available power into TX, transmit | | | 18 | dBm |
| CLK frequency | | 32 | | MHz |
| source and load impedance at TX, RX, ANT | | 50 | | ohm |

VDDH must stay within its range while RF power is applied at TX. In a brown-out to 1.8 V under 18 dBm, supply-good resets the sequencer, both series arms turn off and the TX shunt, with only 1.8 V on its gate, cannot hold the TX port: the TX series body's junction is then forward-biased by 0.52 to 0.77 V over the corners (`boost_brownout` on the stand-in, 2026-12-23 15:18 to 15:24 UTC). The radio must remove the drive at TX before VDDH leaves its range.

The figures below are taken at the five corners of the specification: tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C), ff_hot (3.0 V, 85 C) and ff_cold (3.6 V, -20 C), with VDDL at 1.8 V, 1.62 V at the ss corners and 1.98 V at the ff corners, and the kit's resistors and capacitors at their high values at the ss corners and their low values at the ff corners.

## States

| PD | TXEN | path | TX series | TX shunt | RX series | RX shunt |
|---|---|---|---|---|---|---|
| 0 | 1 | TX to ANT | on | off | off | on |
| 0 | 0 | ANT to RX | off | on | on | off |
| 1 | x | none | off | on | off | on |

On each TXEN edge the sequencer first turns the on series arm off, waits 4 clocks (125 ns) with both series arms off, then turns the other on. Leaving power-down it enables the divider and waits for mid before turning on the arm that TXEN asks for.

## Electrical characteristics

`signoff` is the project's sign-off, and only a `signoff run` whose last line is SIGNOFF PASS is signed off. The sign-off configuration (`signoff/mikstak.toml`) simulates the kit's combined models; where its figure is missing or differs from the stand-in's, the row is pending with a 'tool:' reason (`signoff/pending`). Each figure comes from one of four views, named by the table's column groups (sign-off, stand-in) and its Source column:

- **extracted**: the whole IP in ngspice with the RX core (RX series stack, RX shunt, RX DC block and its shifter) as Magic's capacitance-only extraction of its layout and every other block from its schematic, under the kit's models (`signoff/mikstak.toml`).
- **stand-in**: the same netlist with the tub junctions' series resistance at the kit's ngspice-library value (`signoff/standin.toml`). Under the kit's combined models ngspice cannot keep current balance on the floated tubs and bodies, so the large-signal and switching benches finish only on the stand-in. TX loss and isolation differ between the two by more than the 0.05 dB that they are held to, so the sign-off keeps those rows pending with the stand-in's figure.
- **model**: the closed-form model of `model/`, fitted at each corner from its own device and arm simulations.
- **logic**: the sequencer's RTL and gate netlist in Icarus, and its routed layout in OpenROAD.

Min, typ and max are over the five corners; typ is tt. A ">=" figure is a bound: the stepped-power sweep ends at 25 dBm without 1 dB of compression. "No figure" means the bench cannot finish under the kit's combined models, or, for the sp3 rows, that the third throw is not built yet. Each row's status in each configuration is in the README's table of results. The tables below are written by `scripts/datasheet_table.py` (`make datasheet`) from the runs of one `make test`, named in their first line by the records that the runs left in their folders.

<!-- BEGIN tables generated by scripts/datasheet_table.py: do not edit by hand -->

Sign-off: `signoff run signoff/mikstak.toml`, commit 4a087cc, 2026-12-24 10:23 to 10:34 UTC, SIGNOFF OPEN. Stand-in: `signoff run signoff/standin.toml`, commit 4a087cc, 2026-12-24 10:23 to 10:40 UTC, SIGNOFF OPEN. RX core: `signoff run signoff/rx_core.toml -j 2`, commit 4a087cc, 2026-12-24 10:21 to 10:25 UTC, SIGNOFF PASS.

| row | limit | unit | source | sign-off min | typ | max | stand-in min | typ | max |
|---|---|---|---|---|---|---|---|---|---|
| tx_il | <= 1.3 | dB | extracted RX core, rest schematic | 0.7737 | 0.8442 | 1.004 | 0.834 | 0.9005 | 1.061 |
| rx_il | <= 2 | dB | extracted RX core, rest schematic | 1.336 | 1.509 | 1.856 | 1.341 | 1.512 | 1.859 |
| tx_rx_iso | >= 25 | dB | extracted RX core, rest schematic | 30.82 | 34.42 | 37.39 | 30.88 | 34.47 | 37.45 |
| ip1db | >= 18 | dBm | extracted RX core, rest schematic | no figure | no figure | no figure | >= 25 | >= 25 | >= 25 |
| h2 | <= -40 | dBc | extracted RX core, rest schematic | no figure | no figure | no figure | -65.69 | -63.22 | -52.27 |
| h3 | <= -40 | dBc | extracted RX core, rest schematic | no figure | no figure | no figure | -79.12 | -74.48 | -68.32 |
| rx_settle | <= 1000 | ns | extracted RX core, rest schematic | no figure | no figure | no figure | 440.9 | 542 | 716.9 |
| power_tx | <= 130 | uW | extracted RX core, rest schematic | 53.78 | 53.78 | 53.78 | 53.78 | 53.78 | 53.78 |
| power_rx | <= 130 | uW | extracted RX core, rest schematic | 53.78 | 53.78 | 53.78 | 53.78 | 53.78 | 53.78 |
| ip1db_tt | >= 18 | dBm | extracted RX core, rest schematic | no figure | no figure | no figure | >= 25 | >= 25 | >= 25 |
| dead_time | >= 10 | ns | extracted RX core, rest schematic | no figure | no figure | no figure | 70.04 | 79.99 | 87.64 |
| stack_share | <= 1.4 |  | extracted RX core, rest schematic | no figure | no figure | no figure | 1.046 | 1.054 | 1.065 |
| junction_fwd | <= 0.3 | V | extracted RX core, rest schematic | no figure | no figure | no figure | -1.052 | -0.839 | -0.6377 |
| startup_overlap | <= 0 | ns | extracted RX core, rest schematic | no figure | no figure | no figure | 0 | 0 | 0 |
| startup_junction | <= 0.3 | V | extracted RX core, rest schematic | no figure | no figure | no figure | 0.0983 | 0.1361 | 0.1884 |
| model_rx_il | <= 0.25 | dB | model against extracted | 0.0112 | 0.02355 | 0.0421 | 0.01959 | 0.03073 | 0.04795 |
| seq_failures | <= 0 |  | logic | 0 | 0 | 0 | 0 | 0 | 0 |
| seq_setup_slack | >= 0 | ns | logic | 3.524 | 3.524 | 3.524 | 3.524 | 3.524 | 3.524 |
| seq_hold_slack | >= 0 | ns | logic | 0.2289 | 0.2289 | 0.2289 | 0.2289 | 0.2289 | 0.2289 |
| seq_violations | <= 0 |  | logic | 0 | 0 | 0 | 0 | 0 | 0 |
| sp3_tx_il | <= 1.3 | dB | extracted RX core, rest schematic | no figure | no figure | no figure | no figure | no figure | no figure |
| sp3_rx_il | <= 2 | dB | extracted RX core, rest schematic | no figure | no figure | no figure | no figure | no figure | no figure |
| sp3_aux_il | <= 2 | dB | extracted RX core, rest schematic | no figure | no figure | no figure | no figure | no figure | no figure |
| sp3_tx_rx_iso | >= 25 | dB | extracted RX core, rest schematic | no figure | no figure | no figure | no figure | no figure | no figure |
| sp3_tx_aux_iso | >= 25 | dB | extracted RX core, rest schematic | no figure | no figure | no figure | no figure | no figure | no figure |
| sp3_ip1db | >= 18 | dBm | extracted RX core, rest schematic | no figure | no figure | no figure | no figure | no figure | no figure |
| sp3_h2 | <= -40 | dBc | extracted RX core, rest schematic | no figure | no figure | no figure | no figure | no figure | no figure |
| sp3_h3 | <= -40 | dBc | extracted RX core, rest schematic | no figure | no figure | no figure | no figure | no figure | no figure |
| sp3_stack_share | <= 1.4 |  | extracted RX core, rest schematic | no figure | no figure | no figure | no figure | no figure | no figure |
| sp3_junction_fwd | <= 0.3 | V | extracted RX core, rest schematic | no figure | no figure | no figure | no figure | no figure | no figure |
| sp3_dead_time | >= 10 | ns | extracted RX core, rest schematic | no figure | no figure | no figure | no figure | no figure | no figure |
| sp3_aux_settle | <= 1000 | ns | extracted RX core, rest schematic | no figure | no figure | no figure | no figure | no figure | no figure |
| sp3_startup_overlap | <= 0 | ns | extracted RX core, rest schematic | no figure | no figure | no figure | no figure | no figure | no figure |
| sp3_startup_junction | <= 0.3 | V | extracted RX core, rest schematic | no figure | no figure | no figure | no figure | no figure | no figure |
| ip1db_stretch | >= 21 (stretch) | dBm | extracted RX core, rest schematic | no figure | no figure | no figure | >= 25 | >= 25 | >= 25 |
| tx_rx_iso_stretch | >= 35 (stretch) | dB | extracted RX core, rest schematic | 30.82 | 34.42 | 37.39 | 30.88 | 34.47 | 37.45 |
| ip1db_substrate | >= 18 (stretch) | dBm | extracted RX core, rest schematic | no figure | no figure | no figure | >= 25 | >= 25 | >= 25 |
| tx_rx_iso_substrate | >= 25 (stretch) | dB | extracted RX core, rest schematic | 30.85 | 34.45 | 37.42 | 30.87 | 34.48 | 37.47 |
| rx_stack_vdg_spread | <= 1.4 (stretch) |  | extracted RX core, rest schematic | no figure | no figure | no figure | 1.052 | 1.053 | 1.053 |

The model beside the whole switch at each corner (losses and isolation in dB). Simulated: the model bench's own AC run of the whole switch; sp_tx: the bench of the same run.

| corner (stand-in) | TX loss: model | simulated | sp_tx | RX loss: model | simulated | error | isolation: model | simulated | sp_tx | first limit (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.903 | 0.901 | 0.9005 | 1.543 | 1.512 | 0.0307 | 34.25 | 34.47 | 34.47 | 28.6 |
| ss_hot | 1.068 | 1.061 | 1.061 | 1.907 | 1.859 | 0.0480 | 30.52 | 30.88 | 30.88 | 28.1 |
| ss_cold | 0.999 | 0.992 | 0.9916 | 1.756 | 1.711 | 0.0456 | 31.84 | 32.20 | 32.2 | 27.9 |
| ff_hot | 0.982 | 0.978 | 0.9785 | 1.690 | 1.660 | 0.0299 | 32.70 | 32.91 | 32.91 | 28.0 |
| ff_cold | 0.835 | 0.834 | 0.834 | 1.360 | 1.341 | 0.0196 | 37.37 | 37.45 | 37.45 | 29.2 |

| corner (sign-off) | TX loss: model | simulated | sp_tx | RX loss: model | simulated | error | isolation: model | simulated | sp_tx | first limit (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.843 | 0.840 | 0.8442 | 1.532 | 1.509 | 0.0235 | 34.20 | 34.42 | 34.42 | 28.5 |
| ss_hot | 1.011 | 1.000 | 1.004 | 1.898 | 1.856 | 0.0421 | 30.47 | 30.82 | 30.82 | 28.0 |
| ss_cold | 0.941 | 0.932 | 0.9381 | 1.748 | 1.708 | 0.0394 | 31.79 | 32.14 | 32.15 | 27.9 |
| ff_hot | 0.917 | 0.911 | 0.9154 | 1.677 | 1.655 | 0.0226 | 32.64 | 32.85 | 32.85 | 27.9 |
| ff_cold | 0.770 | 0.767 | 0.7737 | 1.347 | 1.336 | 0.0112 | 37.31 | 37.38 | 37.39 | 29.1 |

Each off stack's per-device share of its swing on the stand-in: the model, the whole switch's small-signal run and stress at 18 dBm (the sign-off's stress does not finish).

| corner | device | model | whole switch, AC | stress, 18 dBm |
|---|---|---|---|---|
| tt | TX shunt 1 | 0.934 | 0.932 | 0.934 |
| tt | TX shunt 2 | 1.017 | 1.018 | 1.018 |
| tt | TX shunt 3 | 1.051 | 1.053 | 1.054 |
| tt | RX series 1 | 1.011 | 1.012 | 1.012 |
| tt | RX series 2 | 0.989 | 0.988 | 0.988 |
| ss_hot | TX shunt 1 | 0.941 | 0.939 | 0.939 |
| ss_hot | TX shunt 2 | 1.016 | 1.016 | 1.016 |
| ss_hot | TX shunt 3 | 1.045 | 1.046 | 1.046 |
| ss_hot | RX series 1 | 1.015 | 1.015 | 1.016 |
| ss_hot | RX series 2 | 0.985 | 0.985 | 0.985 |
| ss_cold | TX shunt 1 | 0.940 | 0.938 | 0.938 |
| ss_cold | TX shunt 2 | 1.016 | 1.016 | 1.016 |
| ss_cold | TX shunt 3 | 1.046 | 1.048 | 1.048 |
| ss_cold | RX series 1 | 1.015 | 1.015 | 1.015 |
| ss_cold | RX series 2 | 0.985 | 0.985 | 0.985 |
| ff_hot | TX shunt 1 | 0.931 | 0.929 | 0.929 |
| ff_hot | TX shunt 2 | 1.019 | 1.019 | 1.019 |
| ff_hot | TX shunt 3 | 1.054 | 1.055 | 1.055 |
| ff_hot | RX series 1 | 1.009 | 1.009 | 1.009 |
| ff_hot | RX series 2 | 0.991 | 0.991 | 0.991 |
| ff_cold | TX shunt 1 | 0.921 | 0.919 | 0.919 |
| ff_cold | TX shunt 2 | 1.020 | 1.020 | 1.020 |
| ff_cold | TX shunt 3 | 1.063 | 1.065 | 1.065 |
| ff_cold | RX series 1 | 1.007 | 1.007 | 1.007 |
| ff_cold | RX series 2 | 0.994 | 0.993 | 0.993 |

The third throw as the model joins it (a second receive core at ANT, losses and isolation in dB, stand-in):

| corner (stand-in) | TX loss | RX loss | AUX loss | TX to RX isolation | TX to AUX isolation |
|---|---|---|---|---|---|
| tt | 1.256 | 1.945 | 1.965 | 34.61 | 34.61 |
| ss_hot | 1.448 | 2.339 | 2.359 | 30.90 | 30.90 |
| ss_cold | 1.373 | 2.182 | 2.202 | 32.22 | 32.22 |
| ff_hot | 1.330 | 2.085 | 2.106 | 33.05 | 33.05 |
| ff_cold | 1.167 | 1.740 | 1.761 | 37.70 | 37.70 |

<!-- END tables -->

## Sequencer

The sequencer is placed and routed by the kit's stock OpenROAD flow (`make flow`, platform sky130hd) and timed on its routed database with the flow's parasitics at the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, one at a time, with a 5 % derate on every delay (`seq_flow`). The fast Liberty is the kit's highest supply, 30 mV below the 1.98 V end of VDDL. The asynchronous inputs (TXEN, PD and supply-good's outputs) are synchronised or clear the registers, so they carry a 5 ns bound of their own and no hold check; that bound gives the worst setup slack, and the register-to-register paths have about 14.5 ns. The table above gives the slack and the violations (routed DRC, antenna, maximum slew, capacitance and fanout) of the run it names.

The sequencer's power at 32 MHz in held transmit or receive is <!-- figure signoff seq_flow.sta_power_tx_uw tt -->32.94 uW at tt<!-- /figure --> by OpenSTA's `report_power` on the routed design (`seq_flow`, the kit's tt_025C_1v80 Liberty, the flow's parasitics, the clock toggling every period and every register and input held at its steady level), of which <!-- figure signoff seq_flow.sta_clock_tree_tx_uw tt -->16.09 uW at tt<!-- /figure --> is the clock tree. The power rows read the sequencer from its transistor netlist: the whole IP's VDDL draws <!-- figure signoff power.p_tx_vddl_uw tt -->9.203 uW at tt<!-- /figure --> in the `power` bench, about 0.5 uW of it static. That netlist carries the kit's junction areas on every transistor but has no clock tree, no routed wiring and none of the wiring inside each cell's layout, which the Liberty includes (41 fJ a flop a clock against 19 fJ in the netlist), so it reads the sequencer about 24 uW low. With the routed figure in its place the IP draws about 78 uW in either state, under the 130 uW limit.

The sequencer's transistor netlist, the `seq_bbm` of the `mikstak` top (`ip/mikstak.spice`), is the synthesised gates as the kit's cell netlists. It serves the power rows, which are at tt, and it is not a timing view: with CLK from a `sky130_fd_sc_hd__buf_2` it fails at ff_hot and ff_cold, where the WAKE count does not complete and the switch does not reach the state asked for. Switching at every corner is therefore simulated with the gate netlist co-simulated in Icarus (`deadtime`, `powerup`, `settle` and the boost benches), and the sequencer's timing is STA's on the routed design (`seq_flow`).

## Curves

The curves are drawn from the stand-in at tt with the extracted RX core by `scripts/datasheet_plots.py` (`make plots`), runs of 2026-12-24 09:13 to 09:16 UTC on commit fdcdb81. Each PNG names its runs in its metadata.

![S-parameters](plot_sparams.png)

Transmit-mode insertion loss (S21, TX to ANT) and isolation (S31, TX to RX) against frequency, and the receive-mode insertion loss (ANT to RX). At 915 MHz: 0.901 dB, 34.47 dB and 1.512 dB.

![Compression](plot_compression.png)

Output power at ANT and gain against available power at TX, per settled step of the `p1db` bench. The gain falls 0.04 dB from 8 to 25 dBm, so the input 1 dB compression point lies above 25 dBm, the sweep's top. At 26 dBm and ss_cold the TX series tub's junction to the substrate conducts on the negative peaks and ngspice's step collapses (`doc/design-notes.md`).

![Harmonics](plot_harmonics.png)

Second and third harmonics at ANT against available power at TX, from the same steps. The `harm` bench gives -63.22 dBc and -74.48 dBc at 14 dBm.

![Stack share](plot_stack_share.png)

Drain-source swing of each off stacked device over an even share of its stack's swing, transmit mode, at 18 and 21 dBm (`stress`). The worst is the TX shunt device nearest the return, 1.054 at 18 dBm; the two RX series devices share 1.012 and 0.988.

![RX settling](plot_rx_settle.png)

ANT-to-RX loss of a small tone against time after TXEN falls (`settle`): within 0.5 dB of its final value after 542.0 ns.

![RX core layout](rx_core_layout.png)

The RX core as drawn in Magic (`layout/rx_core.tcl`, `make layout-png`): two RX series devices in their own deep n-wells with their compensation capacitor, the RX shunt device, the RX port's DC block and return capacitors, and the gate shifter, every RF node on metal4 and metal5 sheets, 1.57e5 um^2.

## The model

The model (`model/`) holds each switch device as the seed design's RF-floated device ("A 900-MHz 30-dBm bulk CMOS transmit/receive switch using stacking architecture, high substrate isolation and RF floated body", section 2, equations 2 to 4): the on impedance is R_on beside C_G and C_B, the off impedance C_G and C_ds beside C_B, where C_G is the series of the gate overlaps and C_B the series of the drain and source junctions. At each corner the model bench fits:

- R_on, C_G and C_B of every switch device from an op of that device alone at its bias in the switch (source and drain at mid, body at VSS, gate at VDDH or VSS), and the compensation, return and blocking capacitors from an op of each capacitor,
- C_ds from the layout: the capacitance that the netlist places between each device's drain and source (the extraction's on the drawn RX core, 0.45 pF across each stack device and 0.16 pF across the shunt; the estimate stated beside each schematic TX device, 0.18 to 0.20 fF per um of width), with the netlist's gate and body wiring added to the seed's overlaps and junctions in the same way,
- each node's physical load to ground (tub junctions through the floated bodies, the float and R_SD resistors, wiring) from an AC run of each block with every node a port, taken as the current into the node with every node of the block at one voltage, so that no element between two nodes lands in it.

Every device, compensation, return and blocking capacitor enters the network in its closed form, so a change of any arm's term moves the figures. The bench prints, at each node, what the block's AC run holds beyond the model (the residual), and it simulates the whole switch once in each state to print its own TX loss, RX loss, isolation and small-signal stack shares beside the model's. The first limit is the available power at which the first of three limits is met: an off device of the RX series stack or of the TX shunt stack swings 2 (VDDH/2 + 0.3 V), which forward-biases a junction by 0.3 V, or 2 (V_th + VDDH/2), which turns its floated gate on; or the on TX series device swings 2 (VDDH/2 - V_th), at which its channel pinches off at the drain end. It is not a 1 dB point, so it is named first_limit_dbm. The noise figure of the passive switch equals its loss. A second receive core joined at ANT behind its route (0.25 ohm, 50 fF) with its own 50 ohm pad gives the third throw's figures.

The model agrees with the simulated ANT-to-RX loss of the whole switch with the extracted core within <!-- figure standin model_rx_il -->0.04795 dB at ss_hot<!-- /figure --> on the stand-in and <!-- figure signoff model_rx_il -->0.0421 dB at ss_hot<!-- /figure --> on the sign-off (model_rx_il, the worst corner). Its isolation is a few tenths of a dB below the bench's, because its off devices hold 20 to 70 fF more than the block runs show (the printed residuals).
