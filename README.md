# Mikstak

Mikstak is a 915 MHz single-pole double-throw transmit/receive switch for the radio of a wearable patient monitor, in SKY130. TX (the power amplifier) and RX (the low-noise amplifier) share the antenna port ANT. The switch is a stacked, body-floated bulk-CMOS design: every switch device is an nfet_g5v0d10v5 in its own deep n-well, with its gate, body and well floated through res_high_po resistors and its source and drain held at mid-supply, so that the off devices divide the RF swing. A mid-supply divider with a wake boost, four level shifters from the 1.8 V logic supply to the 3.0 to 3.6 V switch supply (two for the arms, with the shunt's turn-off held back, and two for the divider and the boost), a supply-good detector and a break-before-make sequencer in sky130_fd_sc_hd complete it. It is built for 18 dBm at 1 dB compression.

## Block diagram

```
 TX o--||--tx_i--[tx_series_arm: 1 device]--ant_i--||--o ANT
     36 pF   |                                |      36 pF
     [tx_shunt_arm: 3 devices, graded Ccomp]  [rx_series_arm: 2 devices, Ccomp]
             |                                |
       ret_tx (72 pF to VSS)                rx_i--||--o RX
                                              |    36 pF
                                      [rx_shunt_arm: 1 device]
                                              |
                                        ret_rx (72 pF to VSS)

 VDDH --[mid_divider: enable pfet, res_high_po legs, wake boost, 24 pF]-- mid --> every R_SD
 VDDH, VDDL --[supply_good]-- pgood (after the hold), present (early, no hold)
 CLK, TXEN, PD, pgood, present --[seq_bbm, VDDL]-- tx_on, rx_on, bias_en, boost
      --> 2 x [level_shifter VDDL to VDDH] --> series and shunt gates
      --> 2 x [level_shifter_bias VDDL to VDDH] --> en_hb, boost_hb
```

| port | direction | level | use |
|---|---|---|---|
| TX, RX, ANT | RF | 50 ohm | outer plates of the on-die DC blocks |
| TXEN | input | VDDL logic | 1 = transmit |
| PD | input | VDDL logic | 1 = power-down: both series arms and the divider off |
| CLK | input | VDDL logic | 32 MHz |
| VDDH | supply | 3.0 to 3.6 V | switch supply |
| VDDL | supply | 1.62 to 1.98 V | sequencer and shifter inputs |
| VSS | supply | 0 V | substrate |

## Results

The receive core was resized for both this SPDT and the SP3T to come (two 2.5 mm stack devices, a 0.765 mm shunt, with a 2.52 mm TX series device and 750 um TX shunt devices) and redrawn in wide RF metal (`doc/design-notes.md`). Figures below are from `signoff run` of both configurations at commit ac30ad4, 2026-12-24 04:51 to 05:16 UTC, and `signoff run signoff/rx_core.toml` at 03:45 UTC; worst corner in brackets.

| row | limit | stand-in | sign-off |
|---|---|---|---|
| tx_il | <= 1.3 dB | 0.833 dB (ss_hot) | 0.773 dB, pending 'tool:' (0.06 dB off the stand-in) |
| rx_il | <= 2.0 dB | 1.408 dB (ss_hot) | 1.407 dB, met |
| tx_rx_iso | >= 25 dB (stretch 35) | 30.71 dB (ss_hot) | 30.65 dB, pending 'tool:' (0.06 dB off) |
| ip1db, ip1db_tt | >= 18 dBm | at least 25 dBm, the sweep's top | cannot finish, pending 'tool:' |
| h2, h3 | <= -40 dBc | -50.98, -67.79 dBc (ss_cold) | cannot finish, pending 'tool:' |
| rx_settle | <= 1000 ns | 714.7 ns (ss_hot) | cannot finish, pending 'tool:' |
| power_tx, power_rx | <= 130 uW | 53.49 uW (tt) | 53.48 uW, met |
| dead_time | >= 10 ns | 61.1 ns (ss_hot) | cannot finish, pending 'tool:' |
| stack_share | <= 1.4 | 1.106 (ff_cold) | cannot finish, pending 'tool:' |
| junction_fwd | <= 0.3 V | -0.612 V (ss_hot) | cannot finish, pending 'tool:' |
| startup_overlap | <= 0 ns | 0 ns | cannot finish, pending 'tool:' |
| startup_junction | <= 0.3 V | 0.169 V (ss_hot) | cannot finish, pending 'tool:' |
| model_rx_il | <= 0.25 dB | 0.031 dB (ss_hot) | 0.016 dB, met |
| seq_failures, setup and hold slack, violations | 0, >= 0, >= 0, 0 | 0, 3.499 ns, 0.224 ns, 0 | the same, met |
| rx_path_r (the RX core's own configuration) | <= 14.5 ohm | | 9.47 ohm (ss_hot), met; SIGNOFF PASS with DRC, LVS and its layout fault |

The stand-in meets every binding row at the five corners and ends SIGNOFF OPEN only on the third throw's rows, which are not built; it is not a sign-off. The sign-off ends SIGNOFF OPEN: its large-signal and switching benches stop at their progress checks under the kit's tub junctions, and every failed item is on `signoff/pending` with the stand-in's figure. The three planted circuit and logic faults are caught.

Views: every switch row simulates the whole IP with the RX core as its capacitance-only extraction (its tubs' junctions in the level above) and every other block from its schematic; rx_path_r is the RX core alone, extracted with wire resistance; model_rx_il sets the model against the whole-switch simulation; the sequencer rows are its RTL and gate netlist in Icarus and its routed layout in OpenROAD. P1dB is the sweep's top: at 25 dBm the gain has dropped 0.11 dB at ss_cold, and at 26 dBm the TX series tub's junction to the substrate conducts and ngspice's step collapses. The datasheet, `doc/datasheet.md`, gives every row's least, typical and greatest figure over the five corners in both configurations from `make test` on a clean clone of commit e131bee (2026-12-24 05:55 to 06:24 UTC), which repeats the figures above, and its curves from the stand-in at tt. The design notes and the review table (`doc/review.md`) give the runs behind each finding.

## Use

Two commands do all the set-up on a fresh machine with the tools below:

```
make        # Python environment, netlists, the RX core's layout and extraction, the sequencer,
            # then each bench at tt on the stand-in
make test   # the post-script tests, the RX core's own run (DRC, LVS, extraction with wire
            # resistance), the stand-in's run and the whole sign-off, side by side (what CI runs)
```

Both build their own Python environment in `build/venv` from `requirements.txt` (scikit-rf, NumPy, SciPy, Matplotlib, pytest), with its caches in `build/`, so an empty HOME serves. `.ci/run` calls `make test` and prints `signoff/pending`; `make test` runs the tests and the three configurations side by side and fails when any of them ends in SIGNOFF FAIL, the stand-in's included.

The project needs these tools on the machine: `signoff`, the project's sign-off command, ngspice 45 with XSPICE, xschem, Yosys with read_slang, Icarus Verilog, Magic, netgen and KLayout (the RX core's layout, DRC, LVS and extraction), a Python with the klayout module named by `$PYTHON_EXE` (the tub junctions read from the RX core's GDS), OpenROAD-flow-scripts under `$FLOW_HOME` (the sequencer's flow) and the SKY130 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every item that failed is on the pending list, `signoff/pending`, with its reason.

Other targets, outside CI:

| target | what it runs |
|---|---|
| `make rs-check` | sp_tx and sp_rx at tt with the stand-in's junctions at rs = 0 and at the library's value |
| `make crossings` | block benches and S-parameters at the crossings of the specification's ranges |
| `make layout`, `make extract`, `make layout-png` | the RX core in Magic; its capacitance-only extraction as the benches simulate it; its picture |
| `make extract-rc` | the RX core's wiring: each RF branch's resistance with and without the wire resistance, and sp_rx and sp_tx at tt and ss_hot with both extractions |
| `make sizing` | the receive core's sizing study: block AC runs joined into the SPDT and the SP3T at ss_hot, ss_cold and tt (`model/sizing.py`) |
| `make flow` | the sequencer through the stock OpenROAD flow into `build/flow` (also a prerequisite of `make test`) |
| `make plots` | the stand-in's benches at tt and the datasheet's curves in `doc/` |

## Two configurations

The sign-off, `signoff/mikstak.toml`, simulates the kit's combined models. Those give the deep n-well tub junctions (pw2dn, ps2dn) a series resistance of 3.6e-13 ohm on a 2500 um^2 tub, and ngspice then cannot keep current balance on the floated tubs and bodies. Its large-signal benches cannot finish, and its small-signal figures are rounded. `signoff/standin.toml` is not a sign-off: it runs the same cells, benches and locked rows with only those two junctions replaced by copies of the kit's own subcircuits at the kit's ngspice-library resistance (`doc/design-notes.md`). The sign-off's verdict is the only verdict; its rows that differ from the stand-in's, or that cannot finish, are pending with a 'tool:' reason that gives the stand-in's figure.

## Layout of the project

| path | contents |
|---|---|
| `xschem/` | leaf cells, the sources of the netlists (`make netlist`) |
| `ip/mikstak.spice` | the top: `mikstak` (the IP) and `mikstak_switch` (everything but the logic) |
| `scripts/rx_core_tubs.py` | the drawn RX core's tub junctions (rx_core_tubs, the level above the core) and tub sides, read from its GDS |
| `rtl/seq_bbm.sv`, `logic/` | the sequencer, its synthesis (`make seq`) and its OpenROAD flow and timing bench (`make flow`, `seq_flow`) |
| `model/` | the closed-form model of loss, isolation, compression and noise, and its bench (`python3 -m model`) |
| `layout/` | the RX core drawn in Magic Tcl (`make layout`), its picture's script |
| `benches/` | whole-switch benches, block benches, post scripts |
| `scripts/` | the sequencer's transistor netlist and nodesets, the stand-in's junction copies, the RX core's extraction as simulated, the datasheet's curves and tables |
| `signoff/` | the two configurations, their shared benches, the RX core's analog configuration, the locked limits, the pending list |
| `doc/` | the datasheet and its curves, design notes, the review table, the design review record, the layout picture |
