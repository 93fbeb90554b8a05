# Review table

Each finding of the reviews, where the project tests it, and its figure. Unless a row names another run, figures come from CI's run of `make test` on a clean clone of 2026-12-23, started 07:38 UTC: the stand-in's `signoff run signoff/standin.toml` (report in `build/signoff/standin/report.json`) and the sign-off's `signoff run signoff/mikstak.toml`. The review record itself is `doc/design_review.rst`.

| finding | where it is tested | figure (stand-in unless said) | status |
|---|---|---|---|
| R1 tub junctions unbalance the stacks | `stress`: share per device, pw2dn and ps2dn in every unit | share_max 1.069 at tt, 1.091 at ff_cold (worst) | met |
| R2 floats load the path and ripple the on device | `sp_rx`, `harm`, `stress` ripple figures | rx_il 1.198 dB at tt; H2 -54.5 dBc at tt, -44.7 at ss_cold; TX series Vgs ripple 4.0 to 9.2 %, Vbs ripple 17.4 to 24.5 % of the swing | rows met; the plan's 2 % ripple target is not met: the body follows the swing only through its own junctions and is pulled toward ground through the tub's junctions in series, and H2 tracks the ripple with 4.7 dB left at ss_cold |
| R3 divider switch gated the wrong way | operating-point check of mid in every steady bench (`benches/include/state.ngs`); `stress` prints mean mid | mid 1.645 V at 3.3 V | met |
| R4 RX shunt too narrow | `sp_tx`: iso_db | 49.1 dB at tt, 46.0 at ss_hot | met, stretch met |
| R5 on-resistance optimistic | `sp_tx`, `sp_rx` at ss_hot | tx_il 0.718 dB (0.972 at ss_hot); rx_il 1.198 dB (1.673 at ss_hot) | met |
| R6 settling and wake | `settle`; `mid_divider` block bench; `stress` mean mid at 18 dBm | rx_settle 580 ns at tt, 796 ns at ss_hot (worst) | met |
| R7 power-up without VDDL | `level_shifter` block bench; `seq_sim`; `deadtime` (VDDH-first ramp with PD high); `powerup` | startup_overlap 0 ns at every corner; seq_sim 0 failures | met |
| R8 RF on the series shifter's output | `stress`: pp_q_txs_v at 18 and 21 dBm | 0.21 to 0.28 V at 18 dBm, 0.30 to 0.39 V at 21 dBm | the plan's 0.2 V at 21 dBm is not met; about 2 pF from g_txs to VDDH is the proposed fix, not tried yet |
| R9 sequencer power | `power` (sequencer as kit transistors) | 48.1 uW in each state at tt | met |
| F1 the sign-off's tub junctions | `make rs-check`; both configurations in CI | TX loss 0.70669 / 0.70689 dB and RX loss 1.1992 / 1.1996 dB at rs = 0 / 900 (`make rs-check`, 04:58 UTC, before the TX shunt was widened); sign-off 0.660 and 0.979 dB against the stand-in's 0.718 and 1.198 dB at tt | stand-in in place; the sign-off's rows that differ or cannot finish are 'tool:' pending |
| F2 the substrate network could not act | `sp_tx` iso_sub_db; `p1db` ip1db_sub_dbm; one run of each at ten times every substrate resistance (`signoff sim signoff/standin.toml BENCH --corner tt --at subscale=10`, 08:17 UTC) | isolation 49.11 dB without the network, 48.62 dB with it, 45.86 dB at ten times its resistance (tt); TX loss with the network 0.835 and 0.826 dB; P1dB with the network at least 26 dBm at both, its gain drop at 26 dBm 0.12 and 0.08 dB | met; compression responds only within the bound, because no corner compresses by 26 dBm |
| F3 records ended before the floated nodes settled | `stress`, `harm`, `p1db`, `mismatch` at reltol 1e-5, records read from 300 ns; each checked by a run twice as long at tt | share_max 1.03863 in both records, H2 and H3 equal within 0.0001 dB, each P1dB step's gain within 0.005 dB; mean mid 1.6452 V at 18 dBm | met; P1dB is a bound (26 dBm, the sweep's top) |
| F4 dead time taken at the logic | `deadtime` at the series devices' gate-to-channel voltage, 11 arm changes over TXEN and PD edges, sequencer acting | 48.0 ns at tt, 36.0 ns at ss_hot (worst) | met |
| F5 make failed on a fresh machine | `make` and `make test` build `build/venv` | CI on a clean clone with an empty HOME | met |
| V1 boost leg turns on ahead of the divider | `boost_pd` (1 us PD pulse in transmit, 18 dBm), `boost_brownout` (VDDH to 1.8 V for 4 us), stretch rows boost_pd_mid_dip, boost_pd_junction and boost_brownout_mid_dip with their goals, in both configurations; `level_shifter_bias` block bench | runs of 2026-12-23 at ss_hot: mid's dip after the boost turns on 0.554 V before the fix, 0.008 V after (0.577 and 0.009 V at tt); junction -0.015 V across the PD pulse; in the brown-out mid stays 0.096 V above VDDH/2 (0.255 V below it before) | fixed: every bound met at the five corners with the extracted core (`signoff sim` on the stand-in, 15:18 to 15:24 UTC; `doc/design-notes.md`); in the sign-off the goals are 'tool:' pending, as the benches cannot finish at tt; the brown-out's junction figure, 0.52 to 0.77 V, from the arms turning off at VDDH 1.8 V under 18 dBm, is outside the supply range and stated as a restriction in the datasheet's operating conditions (`doc/datasheet.md`) |
| V2 boost current unbounded outside WAKE | `seq_sim` (CLK held low after power-up; held brown-out), `boost_hold` (VDDH at 2.2 V), stretch row boost_hold_current with its goal (30 uA); `powerup` | seq_sim 0 failures (40 before the fix on the power-up case); VDDH current 772 uA at tt before, 8.7 uA after, 7.6 to 10.1 uA over the corners (the same with the extracted core, 15:18 to 15:24 UTC); startup_junction 0.269 V at ss_cold, 0.145 V at tt | fixed; the sign-off's goal is 'tool:' pending |
| L1 drawn shifter out of date with its schematic | `signoff run signoff/rx_core.toml` (LVS) | the missing Cdelay and the keeper's L 1 um found; after the fix, LVS matches | met |
| L2 Magic's well capacitances beside the level above's junctions | `scripts/rx_core_extraction.py` in `make extract` | 8 capacitors, 2.52 pF, removed; 8.62 of 11.15 pF kept | met |
| L3 LVS blind to a tub's contact | `scripts/rx_core_extraction.py` stops on nets that only capacitors touch | with the tub contact left out (scratch copy, about 13:00 UTC) LVS matched and the script stopped on the four cut-off wells | met |
| L4 extracted core against its schematic | `sp_rx`, `sp_tx`, `stress`, `mismatch`, `deadtime`, schematic and extracted at tt (`doc/design-notes.md`) | RX loss 1.125 to 1.364 dB (1.827 at ss_hot, limit 2.0); isolation 48.15 to 42.56 dB; dead time 48.0 to 33.1 ns (16.6 at ss_hot, limit 10) | rows met; the RX loss and dead time margins are smaller |
| L5 stack matching | layout: three identical units in one orientation, each Ccomp above its own device, tap strips on both sides of every tub; unit 3 has no capacitor above it (the schematic has two) and the blocking capacitor 18 um from its tub, to its right | extracted RX stack shares 0.979, 1.004, 1.017 at tt | met |
| L6 planted layout fault | `tests/faults/rwell_via_left_out.patch`, a [[fault]] of `signoff/rx_core.toml` | LVS fails with Rwell's lower end cut from VDDH | caught |
| G1 narrow RF metal hidden by capacitance-only extraction | `make extract-rc` (each branch's resistance, sp_rx and sp_tx with both extractions at tt and ss_hot); row rx_path_r in `signoff/rx_core.toml`, extracted with wire resistance | before the redraw, with resistance: RX loss 1.364 to 1.963 dB at tt, isolation 42.56 to 28.58 dB; after: RX loss 1.092 to 1.130 dB at tt and 1.412 to 1.451 dB at ss_hot, isolation 34.31 to 33.70 dB and 30.70 to 30.34 dB; series path wiring 0.48 ohm (runs of 2026-12-24 03:39 to 03:48 UTC, `doc/design-notes.md`); rx_path_r 9.47 ohm at ss_hot (limit 14.5, `signoff run signoff/rx_core.toml`, 03:45 UTC) | met; the stack's row buses (about 0.075 ohm a device) miss the plan's 0.05 ohm |
| G2 the model's C_ds is zero | model bench beside sp_tx | model isolation 3 dB above the bench's (before the model's rework) | open: closed with the model's rework |
| G3 the shunt arms' equations cancel out | a test that a shunt term moves the model's isolation | not written yet | open: closed with the model's rework |
| G4 the model's compression names the wrong device | model bench: shares beside stress's | not run yet | open: closed with the model's rework |
| G5 the sequencer's power read low | power bench beside the routed design's report_power | not run yet | open: closed with the model's rework |
| G6 schematic wire loads missing on the TX side | sp_tx, deadtime on the schematic TX side | not run yet; the sizing study's `_loaded` rows show what they cost the SP3T (`doc/design-notes.md`) | open: closed with the model's rework, then by the drawn TX core |
| G7 bench limits in minutes | every transient bench bounded by counts (`benches/include/bound.ngs`); the sign-off's 'tool:' reasons | under the kit's junctions every large-signal and switching bench stops at a progress check, powerup and settle at 5000 points within about a minute (`doc/design-notes.md`, "Benches bounded by count"); `.ci/run` on a clean clone of 146726c with an empty HOME took 23 min 43 s, 2026-12-24 06:27 to 06:51 UTC | met |
| G8 the documents quote different runs | this table's G and S rows, the design notes | each figure names its run | in part: the datasheet and the README's table of results follow with the model's rework |
| G9 the RX path poorly matched | sp_rx return losses | 10.26 dB at ANT and 10.20 dB at RX at tt, 10.32 and 10.24 dB at ss_hot, with the redrawn core (`make extract-rc`, 03:45 UTC) | reported; the receive core's sizing used it |
| S1 a second copy of the RX core misses rx_il | `make sizing` (join of block AC runs into the SPDT and the SP3T) | SP3T with the drawn core extracted with resistance: TX 1.125 dB, RX 1.818 dB, AUX 1.837 dB at ss_hot (budgets 1.15 and 1.85 dB; 03:52 to 03:54 UTC) | met in the join; the sp3 rows run when the third throw is built |
| S2 the RF-metal budgets never checked in CI | row rx_path_r in `signoff/rx_core.toml` with `parasitics = "rc"` | 5.59 ohm at tt, 9.47 ohm at ss_hot (limit 14.5) | met |
| S3 the SP3T's benches left out power-up | sp3_powerup | not built | open: closed with the third throw |
| S4 the new benches take CI to about 63 minutes | CI on a clean clone | the SPDT's `.ci/run`: 36 min 32 s with the runs on four cores each (clean clone of f23adcd, 05:18 UTC), 29 min 06 s with each run on every core (e131bee, 05:55 UTC), 23 min 43 s with the early check (146726c, 06:27 UTC; 163 core-minutes) | open until the third throw's benches are built; the SPDT's run is measured |
