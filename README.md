# Mikstak

Mikstak is a 915 MHz single-pole double-throw transmit/receive switch for the radio of a wearable patient monitor, in SKY130. TX (the power amplifier) and RX (the low-noise amplifier) share the antenna port ANT. The switch is a stacked, body-floated bulk-CMOS design: every switch device is an nfet_g5v0d10v5 in its own deep n-well, with its gate, body and well floated through res_high_po resistors and its source and drain held at mid-supply, so that the off devices divide the RF swing. A mid-supply divider with a wake boost, four level shifters from the 1.8 V logic supply to the 3.0 to 3.6 V switch supply (two for the arms, with the shunt's turn-off held back, and two for the divider and the boost), a supply-good detector and a break-before-make sequencer in sky130_fd_sc_hd complete it. It is built for 18 dBm at 1 dB compression.

## Block diagram

```
 TX o--||--tx_i--[tx_series_arm: 1 device]--ant_i--||--o ANT
     36 pF   |                                |      36 pF
     [tx_shunt_arm: 3 devices, graded Ccomp]  [rx_series_arm: 3 devices, graded Ccomp]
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

Every spec figure below comes from CI's run of `make test` on a clean clone of 2026-12-23 (commit ddff308), started 14:27 UTC on this 8-core machine (38 minutes): the RX core's `signoff run signoff/rx_core.toml` (under 2 minutes, SIGNOFF PASS: DRC, LVS, extraction, its row and its planted fault), the stand-in's `signoff run signoff/standin.toml` (11 minutes; 16 of 20 rows met, the four others not built) and the sign-off's `signoff run signoff/mikstak.toml` (25 minutes, SIGNOFF OPEN). The boost rows come from `signoff sim signoff/standin.toml boost_pd boost_brownout boost_hold` (15:18 to 15:24 UTC), since that CI run did not yet run those benches (`doc/design-notes.md`). "No figure" means the bench could not finish under the kit's tub junctions.

Views: every switch row simulates the whole IP with the RX core as its extraction (Magic's netlist, capacitance only, its tubs' junctions in the level above) and every other block from its schematic; rx_stack_ron is the RX core alone, extracted; seq_failures is the sequencer's RTL and its synthesised netlist in Icarus.

| row | limit | view | sign-off, tt | stand-in, tt | stand-in, worst corner | status |
|---|---|---|---|---|---|---|
| tx_il, TX to ANT loss | <= 1.3 dB | extracted RX core | 0.777 dB | 0.764 dB | 1.019 dB, ss_hot (sign-off 1.033) | met in both; pending (tool): figures differ |
| rx_il, ANT to RX loss | <= 2.0 dB | extracted RX core | 1.380 dB | 1.364 dB | 1.835 dB, ss_hot (sign-off 1.853) | met in both; pending (tool): figures differ |
| tx_rx_iso, TX to RX isolation | >= 25 dB (stretch 35) | extracted RX core | 42.575 dB | 42.561 dB | 39.219 dB, ss_hot (sign-off 39.235) | met in both, stretch met; pending (tool): figures differ |
| tx_rx_iso_substrate | reported | extracted RX core | 42.50 dB | 42.47 dB | 39.06 dB, ss_hot | reported |
| ip1db, TX input P1dB | >= 18 dBm (stretch 21) | extracted RX core | no figure | >= 26 dBm (bound) | >= 26 dBm (bound), every corner | pending (tool) |
| ip1db_tt | >= 18 dBm | extracted RX core | no figure | >= 26 dBm (bound) | tt only | pending (tool) |
| ip1db_substrate | reported | extracted RX core | no figure | >= 26 dBm (bound) | >= 26 dBm (bound) | reported |
| h2 at 14 dBm | <= -40 dBc | extracted RX core | no figure | -54.9 dBc | -44.7 dBc, ss_cold | pending (tool) |
| h3 at 14 dBm | <= -40 dBc | extracted RX core | no figure | -68.5 dBc | -61.5 dBc, ss_cold | pending (tool) |
| rx_settle | <= 1000 ns | extracted RX core | no figure | 636 ns | 902 ns, ss_hot | pending (tool) |
| power_tx, power_rx | <= 130 uW at tt | extracted RX core | 53.23 uW, 53.33 uW | 53.49 uW, 53.48 uW | tt only | met in both; pending (tool): figures differ |
| dead_time | >= 10 ns | extracted RX core | no figure | 33.8 ns | 17.5 ns, ss_hot | pending (tool) |
| stack_share at 18 dBm | <= 1.4 | extracted RX core | no figure | 1.070 | 1.091, ff_cold | pending (tool) |
| junction_fwd at 18 dBm | <= 0.3 V | extracted RX core | no figure | -0.775 V (reverse) | -0.564 V, ss_hot | pending (tool) |
| startup_overlap | <= 0 ns | extracted RX core | no figure | 0 ns | 0 ns, every corner | pending (tool) |
| startup_junction | <= 0.3 V | extracted RX core | no figure | 0.123 V | 0.266 V, ss_cold | pending (tool) |
| rx_stack_vdg_spread (mismatch, 10 samples) | reported, <= 1.4 | extracted RX core | no figure | 1.063 (3 sigma) | tt only | reported |
| seq_failures | 0 | logic | 0 | 0 | no corners | met |
| rx_stack_ron (`signoff/rx_core.toml`) | <= 14 ohm | RX core alone, extracted | 7.72 ohm | not needed: the bench holds no tub junction (they sit in the level above) | sign-off 13.58 ohm, ss_hot | met (SIGNOFF PASS) |
| boost_pd_mid_dip, boost_pd_junction, boost_brownout_mid_dip, boost_hold_current (the project's own goals: 0.1 V, 0.3 V, 0.1 V, 30 uA) | | extracted RX core | no figure | 0.009 V, -0.276 V, 0.012 V, 8.7 uA | 0.012 V ff_hot, -0.049 V ss_hot, 0.057 V ff_cold, 10.1 uA ff_cold | met on the stand-in; pending (tool) in the sign-off |
| model_rx_il, seq_setup_slack, seq_hold_slack, seq_violations | | | not built | not built | | pending |

P1dB is the sweep's top: at 26 dBm the gain has dropped only 0.05 to 0.19 dB, and above it the TX series tub's junction to the substrate conducts and ngspice's step collapses (`doc/design-notes.md`). The stand-in meets every binding row at all five corners. The design notes set the extracted RX core against its schematic at tt, and they and the review table (`doc/review.md`) give the runs behind each finding.

## Use

Two commands do all the set-up on a fresh machine with the tools below:

```
make        # Python environment, netlists, the RX core's layout and extraction, the sequencer,
            # then each bench at tt on the stand-in
make test   # the post-script tests, the RX core's own run (DRC, LVS, extraction), the stand-in's
            # run, then the whole sign-off (what CI runs)
```

Both build their own Python environment in `build/venv` from `requirements.txt` (scikit-rf, NumPy, SciPy, Matplotlib, pytest), with its caches in `build/`, so an empty HOME serves. `.ci/run` calls `make test` and prints `signoff/pending`; `make test` stops on any run of the three that ends in SIGNOFF FAIL, the stand-in's included.

The project needs these tools on the machine: `signoff`, the project's sign-off command, ngspice 45 with XSPICE, xschem, Yosys with read_slang, Icarus Verilog, Magic, netgen and KLayout (the RX core's layout, DRC, LVS and extraction) and the SKY130 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every item that failed is on the pending list, `signoff/pending`, with its reason.

Other targets, outside CI:

| target | what it runs |
|---|---|
| `make rs-check` | sp_tx and sp_rx at tt with the stand-in's junctions at rs = 0 and at the library's value |
| `make crossings` | block benches and S-parameters at the crossings of the specification's ranges |
| `make layout`, `make extract`, `make layout-png` | the RX core in Magic; its extraction as the benches simulate it; its picture |

## Two configurations

The sign-off, `signoff/mikstak.toml`, simulates the kit's combined models. Those give the deep n-well tub junctions (pw2dn, ps2dn) a series resistance of 3.6e-13 ohm on a 2500 um^2 tub, and ngspice then cannot keep current balance on the floated tubs and bodies. Its large-signal benches cannot finish, and its small-signal figures are rounded. `signoff/standin.toml` is not a sign-off: it runs the same cells, benches and locked rows with only those two junctions replaced by copies of the kit's own subcircuits at the kit's ngspice-library resistance (`doc/design-notes.md`). The sign-off's verdict is the only verdict; its rows that differ from the stand-in's, or that cannot finish, are pending with a 'tool:' reason that gives the stand-in's figure.

## Layout of the project

| path | contents |
|---|---|
| `xschem/` | leaf cells, the sources of the netlists (`make netlist`) |
| `ip/mikstak.spice` | the top: `mikstak` (the IP) and `mikstak_switch` (everything but the logic) |
| `ip/rx_core_tubs.spice` | the drawn RX core's tub junctions, in the level above the core |
| `rtl/seq_bbm.sv`, `logic/` | the sequencer and its synthesis (`make seq`) |
| `layout/` | the RX core drawn in Magic Tcl (`make layout`), its picture's script |
| `benches/` | whole-switch benches, block benches, post scripts |
| `scripts/` | the sequencer's transistor netlist and nodesets, the stand-in's junction copies, the RX core's extraction as simulated |
| `signoff/` | the two configurations, their shared benches, the RX core's analog configuration, the locked limits, the pending list |
| `doc/` | design notes, the review table, the design review record, the layout picture |
