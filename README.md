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

Every figure below comes from CI's run of `make test` on a clean clone of 2026-12-23, started 07:38 UTC on this 8-core machine (36 minutes): the stand-in's `signoff run signoff/standin.toml` (13 minutes, SIGNOFF OPEN: 16 of 20 rows met, the four others not built) and the sign-off's `signoff run signoff/mikstak.toml` (23 minutes, SIGNOFF OPEN). Every figure is from the schematic view: the RX core is drawn (`layout/`) but its extracted netlist is not in the benches yet. "No figure" means the bench could not finish under the kit's tub junctions.

| row | limit | sign-off, tt | stand-in, tt | stand-in, worst corner | status |
|---|---|---|---|---|---|
| tx_il, TX to ANT loss | <= 1.3 dB | 0.660 dB | 0.718 dB | 0.972 dB, ss_hot | pending (tool): figures differ |
| rx_il, ANT to RX loss | <= 2.0 dB | 0.979 dB | 1.198 dB | 1.673 dB, ss_hot | pending (tool): figures differ |
| tx_rx_iso, TX to RX isolation | >= 25 dB (stretch 35) | 49.12 dB | 49.11 dB | 45.99 dB, ss_hot | met, stretch met |
| tx_rx_iso_substrate | reported | 48.47 dB | 48.62 dB | 45.22 dB, ss_hot | reported |
| ip1db, TX input P1dB | >= 18 dBm (stretch 21) | no figure | >= 26 dBm (bound) | >= 26 dBm (bound), every corner | pending (tool) |
| ip1db_tt | >= 18 dBm | no figure | >= 26 dBm (bound) | tt only | pending (tool) |
| ip1db_substrate | reported | no figure | >= 26 dBm (bound) | >= 26 dBm (bound) | reported |
| h2 at 14 dBm | <= -40 dBc | no figure | -54.5 dBc | -44.7 dBc, ss_cold | pending (tool) |
| h3 at 14 dBm | <= -40 dBc | no figure | -68.2 dBc | -61.2 dBc, ss_cold | pending (tool) |
| rx_settle | <= 1000 ns | no figure | 580 ns | 796 ns, ss_hot | pending (tool) |
| power_tx, power_rx | <= 130 uW at tt | no figure (operating point not in state) | 48.1 uW, 48.1 uW | tt only | pending (tool) |
| dead_time | >= 10 ns | no figure | 48.0 ns | 36.0 ns, ss_hot | pending (tool) |
| stack_share at 18 dBm | <= 1.4 | no figure | 1.069 | 1.091, ff_cold | pending (tool) |
| junction_fwd at 18 dBm | <= 0.3 V | no figure | -0.771 V (reverse) | -0.559 V, ss_hot | pending (tool) |
| startup_overlap | <= 0 ns | no figure | 0 ns | 0 ns, every corner | pending (tool) |
| startup_junction | <= 0.3 V | no figure | 0.145 V | 0.269 V, ss_cold | pending (tool) |
| rx_stack_vdg_spread (mismatch, 10 samples) | reported, <= 1.4 | no figure | 1.129 (3 sigma) | tt only | reported |
| seq_failures | 0 | 0 | 0 | no corners | met |
| model_rx_il, seq_setup_slack, seq_hold_slack, seq_violations | | not built | not built | | pending |

P1dB is the sweep's top: at 26 dBm the gain has dropped only 0.05 to 0.19 dB, and above it the TX series tub's junction to the substrate conducts and ngspice's step collapses (`doc/design-notes.md`). The stand-in meets every binding row at all five corners. The design notes and the review table (`doc/review.md`) give the runs behind each finding.

## Use

Two commands do all the set-up on a fresh machine with the tools below:

```
make        # Python environment, netlists, the RX core's layout and extraction, the sequencer,
            # then each bench at tt on the stand-in
make test   # the post-script tests, the RX core's own run (DRC, LVS, extraction), the stand-in's
            # run, then the whole sign-off (what CI runs)
```

Both build their own Python environment in `build/venv` from `requirements.txt` (scikit-rf, NumPy, SciPy, Matplotlib, pytest), with its caches in `build/`, so an empty HOME serves. `.ci/run` calls `make test` and prints `signoff/pending`.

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
