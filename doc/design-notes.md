# Mikstak design notes

These notes keep each design failure met on the way to the first cut, with its cause and its fix, and the device figures that the sizing rests on.

## On-resistance of the switch device

The TX series device (nfet_g5v0d10v5, 1.5 mm, L 0.5 um, gate at VDDH, source and drain at mid-supply, body floated to VSS through 30 kohm) was measured by the `ron` bench, a 915 MHz AC run of the `tx_series_arm` cell (`signoff sim signoff/mikstak.toml ron --corner CORNER`, 2026-12-23):

| corner | Ron (ohm) | Ron (ohm.mm) |
|---|---|---|
| tt, 3.3 V, 27 C | 4.38 | 6.57 |
| ss_hot, 3.0 V, 85 C | 7.62 | 11.42 |
| ss_cold, 3.0 V, -20 C | 6.24 | 9.35 |

The slow-hot figure sets the TX loss, as planned. The plan's 8.7, 9.6 and 11.8 ohm.mm were taken at Vgs = Vsb = 1.5 V; here the body sits near 0 V and the gate at VDDH, so the typical device is better than planned and the slow ones are close to it.

## Failures and fixes

- **Drain and source resistance 6 times too high.** The first netlists gave nrd and nrs per finger (0.29/Wf), which the model reads against the total width: 39 ohm.mm at tt. We now give nrd = nrs = 0.29/W with W the total width.
- **One compensation capacitor unbalanced the middle device.** With Ccomp across the signal-side device only, the share moved from the top device to the middle one: 1.40 to 1.74 on the TX shunt stack and 1.39 to 1.47 on the RX stack, whatever its size. Two graded capacitors, across the first and the second device, fix it (9 and 5 um squares on the TX shunt, 16 and 9 um on the RX stack): shares 1.02 and 1.03 in the prototype at tt. This departs from the plan's single capacitor.
- **Substrate network left floating nodes.** The first network's inner nodes sat between two capacitors with no DC path, so the operating point failed. `.option rshunt=1e15` gave them one. The network was later rebuilt between the tubs' own substrate pins (below), every pin has a DC path, and the option is gone.
- **Operating point in the wrong state.** A failed operating point silently becomes a transient one, and the sequencer's latches then settle anywhere. Every steady bench now checks the arms, shunts and mid after `op` (`benches/include/state.ngs`) and stops with an error otherwise; the sequencer's transistor netlist gets nodesets from a gate-level Icarus snapshot (`scripts/nodeset_seq.py`).
- **Long channels outside the sign-off's models.** The level shifter's VDDL sense used a 30 um pfet and supply-good 40 and 60 um devices. The kit's combined models, which the sign-off simulates, stop at 20.2 um. Each is now a series stack of 15 or 20 um devices with one gate.
- **Supply-good hold spread of 6 to 1.** A starved 60 um pfet charged the delay capacitor, and its current follows (VDDL - |Vtp|) squared across corners: 1.5 to 9.4 us. An RC delay of 0.52 Mohm of res_high_po and 1.8 pF holds 0.66 to 2.85 us.
- **Supply-good sense stuck half on.** A diode in the sense device's source set the VDDH threshold, but the sensed node could not fall below that diode, so the clear devices stayed half on. The threshold shift moved to the gate side, a diode stack mirrored four times.
- **Divider enable switch too small.** At W 2 um the enable pfet put mid 1.4 % low. At W 10 um it is 0.3 % low.
- **Wake boost unbalanced.** The boost leg's nfet had 580 ohm against its pfets' 330 ohm, and mid ended 4.3 % off after the wake. Two 4 um nfets, two 12 um pfets and 3.5 kohm halves leave it 0.1 % off at tt and 0.5 % at ss_cold.
- **Co-simulated clock edges corrupted the flops.** Between its thresholds an XSPICE input bridge reports unknown, so each clock edge reached Icarus as 0, x, 1, and the kit's flop primitives load x wherever D differs from Q. The co-simulation wrapper holds the last clean level through x, as a Schmitt input would.
- **A dead time of zero clocks is 256.** DEAD_CLOCKS - 1 wraps in the 8-bit counter, so the planted fault skips the DEAD state instead of setting its length to zero.

- **The substrate network changed nothing.** Its resistors sat in parallel with each tub's ps2dn junction, whose anode stayed on VSS (isolation 49.109 against 49.082 dB). Each arm now brings the ps2dn anode of every tub out as a pin (one a tub, because each stacked tub's return sets that stack's share), and the bench's network joins the pins to their tap rings and to each other.
- **The substrate ties had to live with the switch.** Six decks include `benches/include/switch.spice` without the network's include, and ngspice stops on a repeated element name. Each pin's tie to its tap ring therefore sits in `switch.spice` (1 mohm while the network is off), and `substrate.spice` adds only the paths between tubs. Note that `pi` is not defined in ngspice `.param` expressions; the deck uses 3.1416.
- **Mid drifted under RF.** The large-signal benches showed mid falling from 1.650 to 1.602 V within 1 us at 18 dBm, bodies at +0.17 V, tubs 0.2 V under VDDH and the TX gate 60 mV above its driver. The cause was `reltol=5e-3`: applied to tens of mA of RF current, it leaves microamps of false DC current on every floated gate, body and tub. With mid forced at 1.65 V the current it had to supply fell from 12.0 uA at 5e-3 to 2.6, 0.96 and 0.26 uA at 1e-3, 1e-4 and 1e-5. At 1e-5 mid holds its operating point within 0.01 mV over 1.5 us, so the large-signal benches run at 1e-5 from the operating point. The residual DC is physical: the gate and body ripple modulate the TX series device's resistance, which rectifies about 17 mV across it, and about 2 uA circulates from mid through the two port resistors with no net current into mid.
- **P1dB was the sweep's last step.** The post script now reads each step's available power from the deck, interpolates the first 1 dB drop, and prints the sweep's top as a bound, with a note, when the gain never drops 1 dB.
- **The P1dB sweep stops above 26 dBm.** Near 27 dBm the TX series tub swings from -0.62 to 8.1 V (it follows the floated body), its junction to the substrate conducts on the negative peaks, and ngspice's step collapses ("timestep too small") with gear integration, smaller steps or reltol 1e-4 alike. The gain has dropped 0.05 to 0.19 dB at 26 dBm at the five corners, so the sweep is capped there and 26 dBm is reported as a bound.
- **Dead time read both arms on during the VDDH-first ramp.** With the supplies or mid down, the gates sit up to 20 mV above their channels, so a 0 V rule counts both arms as on. Edges are timed at 0 V, but an excursion counts only where it reaches 0.1 V, at which the 1.5 mm device still has about 1 Mohm of channel at ff, 85 C.
- **An off gate's RF ripple read as on.** Under 18 dBm an off series gate rides +-0.17 V around its channel. The power-up bench averages gate-to-channel over one period of the tone.
- **The settling reference moved 0.28 dB at ff_cold.** With 0.5 ns steps there were four points a period of the tone. At 0.1 ns the reference holds within 0.001 dB.
- **The power-up bench could not start the tone with VDDH at 0.** ngspice's step collapses at the first forward bias of a tub junction, whatever the options. The tone now follows the supply ramps.
- **The large-signal benches cannot finish under the sign-off's models.** At reltol 1e-5 harm and one mismatch sample each ran 30 minutes at tt without a figure. They carry a 4 minute limit, and their rows stay pending with a 'tool:' reason.

- **Junctions forward-biased before WAKE at power-up.** The divider and its boost leg waited for supply-good's hold, the synchroniser and WAKE, so mid and the port nodes sat at 0 V under 18 dBm: 0.50 to 0.68 V forward on the TX series device. bias_en and boost now come from a flop cleared only by PD, on from the first clock with PD low, while the arms still wait for WAKE. The boost leg went from 3.5 to 0.9 kohm a side (1.8 mA while on) and the TX shunt's return resistor from 4.3 to 0.55 kohm, so ret_tx follows mid within 40 ns.
- **A gate on PD broke the co-simulation.** A sequencer output that moved in the same step as its input gave "time reversal in Icarus Shim VPI" at each PD edge. It is driven from a flop.
- **The TX port was unterminated as the TX arm turned on.** One shifter's q and qb moved together, and the shunt's short gate RC turned it off about 30 ns before the series device was on, so tx_i saw nearly the 50 ohm source's open-circuit swing (9 V peak to peak) and the series body rose 0.7 V. qb's fall is now held back about 90 ns (0.8 pF on latch_set, keeper L 2 um), so each shunt holds its port until its series arm is on; qb still rises at once, which keeps the break before make.
- **The series gate's edge lifts its body.** With the delay alone, ss_cold still gave 0.33 V: the rising gate lifts the floated body by about 0.25 V while tx_i swings about +-3 V. A slower series gate (62 kohm) did not help, and 124 kohm unterminated the port again. The TX shunt devices went from 400 to 600 um (Ccomp 11 and 6 um squares), which holds the port better; TX loss at ss_hot moved from 0.960 to 0.972 dB.

- **The boost leg pulled a charged mid down (review V1).** The bias and boost shifters were the arms' cell, whose qb falls about 90 ns late, so the boost nfets (on q) turned on 90 to 160 ns ahead of the pfets (on qb). `boost_pd` (stand-in, ss_hot, 2026-12-23 12:45 UTC, the design before the fix) gave mid 1.43 to 0.88 V after a 1 us PD pulse (mid_dip_v 0.554 V; 0.577 V at tt), and `boost_brownout` (12:49 UTC) mid 0.255 V below VDDH/2 after supply-good's reset. The bias and boost shifters are now `level_shifter_bias`, the same cell without Cdelay and with both keepers at L 1 (qb falls 2.6 ns after its input at tt, `level_shifter_bias` block bench), and inside `mid_divider` the boost nfets take their gate from boost_hb through a skewed inverter on VDDH (W 0.42/L 1 pfet, W 2/L 0.5 nfet: threshold near 1 V, below the pfets' VDDH - abs(Vtp)), so they turn on after the pfets and off before them. After: mid_dip_v 0.008 V at ss_hot (12:42 UTC) and 0.009 V at tt; in the brown-out mid stays 0.096 V above VDDH/2. `level_shifter`, drawn in the RX core, is unchanged.
- **The boost had no bound outside WAKE (review V2).** With VDDH held at 2.2 V (below supply-good's 2.41 V trip at tt) the boost leg drew 772 uA for as long as it lasted (`boost_hold`, tt, 11:58 UTC, design before the fix), and with CLK held low after power-up bias_q had no clear (seq_sim: bias and boost unknown, 20 failures a view). supply-good now gives present, a NOR on VDDL of two early senses (VDDL above about 0.95 V, the level shifter's sense; VDDH above about 0.73 V, an nfet on VDDH against two L 15 pfets), which clears bias_q and the boost's bound; and in reset the boost stops after 128 clocks (4 us: supply-good's longest hold, 3 us, and the synchroniser). After: `boost_hold` 8.7 uA at tt, 7.6 to 10.1 uA at the five corners; seq_sim 0 failures.
- **present at supply-good's trip starved the power-up.** The first form of present was the NOR of supply-good's own down signals, so bias and boost waited for VDDH 2.41 V (tt) and VDDL 1.40 V, 200 to 450 ns later than before, and the tone met an uncharged mid: startup_junction 0.524 V at ss_cold and 0.492 V at tt (`powerup`, 12:16 to 12:25 UTC). With the early senses and the time bound it is back to 0.269 V at ss_cold and 0.145 V at tt, overlap 0 (12:33 to 12:41 UTC).
- **The brown-out deck at 2.2 V did not trip supply-good at ss_hot.** Its trip there is 2.17 V (`supply_good` block bench, ss_hot), and from 1.8 V it still takes 3.5 us to trip (weak hold current so near the threshold). `boost_brownout` dips VDDH to 1.8 V for 4 us.
- **The brown-out forward-biases the TX series junction whatever the boost does.** At VDDH 1.8 V under 18 dBm, once supply-good resets the sequencer the TX arm turns off and its shunt's gate, at 1.8 V, cannot hold the port: tx_i swings -2.7 to 6.7 V and the series body's junction to tx_i reaches 0.556 V at ss_hot (0.547 V before the fix; 0.562 V in a trial where present, at the trip, kept the boost off throughout). Open: outside the supply range, and not the boost's doing.
- **The RTL bench saw no clear at t = 0.** An edge-triggered clear does not fire for an input that starts low, so with supply-good's outputs low from t = 0 the RTL flops stayed unknown while the gate netlist's cleared. The bench now starts supply-good's outputs unknown and drives them low 1 ns later, as a supply-good that is still powering up would.
- **An unreset counter gave the gate netlist an unknown boost at the first clock.** The boost bound's flops, cleared only by a clock, met bias_q's rise on the same edge; present now clears them asynchronously (dfrtp, which the nodeset script also maps).
- **The boost goals were never measured.** The goals named the benches' figures (boost_pd.mid_dip_v and the rest), but signoff runs no bench that no row names: CI's run of 2026-12-23 14:27 UTC printed "not run, as no row uses them: ron, boost_pd, boost_brownout, boost_hold", the stand-in's goals ended in ERROR with no figure, and the Makefile let the stand-in's exit 1 through, so CI was green. The sign-off's pending reasons spoke of time-outs that no CI run had met. Each figure is now a stretch row of the project's own (five corners on the stand-in, tt on the sign-off, where none finishes), the goals bound the rows' figures (spec.boost_pd_mid_dip and the rest), and `make test` stops on a stand-in miss that is not on the pending list.
- **Two runs of one bench share a folder.** `signoff sim` refused the second powerup corner ("another run is using build/signoff/standin.sim.powerup"); a second corner takes `--out`. A post script run outside make failed for scipy: signoff sim needs `build/venv/bin` on PATH, as the Makefile sets it.
- **Power rose 5.4 uW.** The bound's nine flops are clocked at 32 MHz throughout and supply-good has two more sense paths: 53.5 uW in each state at tt (`power`, 12:56 UTC), against 48.1 uW before and 130 uW allowed. supply-good's static current went from 0.33 to 0.56 uA at tt (limit 1.5).

## The sign-off's tub junctions and the stand-in

The kit's combined models, which the sign-off simulates, give the pw2dn and ps2dn tub junctions `rs = {900*1e-12}`, and ngspice applies it per um^2 of the instance area: a 2500 um^2 tub gets 3.6e-13 ohm. At that conductance ngspice cannot keep current balance on a floated tub or body. In the first cut this showed as tubs averaging 4.1 to 4.3 V under a 3.3 V supply, gates at 4.4 V behind 30 kohm, bodies pumped to 2 to 3 V, a junction forward bias of 0.71 V at 18 dBm, and runs 15 to 57 times slower. The junction forward bias was listed as an open design fault at the first landing. It was this simulator fault, not the circuit.

We kept the kit's models in the sign-off and added `signoff/standin.toml`, which differs only in the two junctions: `scripts/standin_junctions.py` copies the kit's own subcircuits under the names `standin_diode_pw2dn` and `standin_diode_ps2dn` with rs at the kit's ngspice-library value (900 ohm.um^2), and the Makefile renames the junctions in copies of the cell netlists. The copies are listed as cells of their own, because signoff looks every subcircuit up among the cells and the kit, and a second definition of a kit name would be ignored.

`make rs-check` shows that the series resistance is the only difference that matters (2026-12-23, tt):

| figure | rs = 0 | rs = 900 (stand-in) | sign-off (900e-12) |
|---|---|---|---|
| TX loss (dB) | 0.70669 | 0.70689 | 0.64808 |
| isolation (dB) | 49.097 | 49.098 | 49.109 |
| RX loss (dB) | 1.1992 | 1.1996 | 0.98149 |

Any physical series resistance gives the same small-signal figures within 0.001 dB. The sign-off's figures differ through rounding in the solve, not through the junction's physics.

## The RX core, drawn and extracted

`layout/rx_core.tcl` draws the RX core (cell `rx_core`, `xschem/rx_core.sch`: the RX series stack, the RX shunt, the RX port's blocking capacitor with its R_SD, and the RX gate shifter) with Magic's own SKY130 generators: 690 x 216 um. `signoff/rx_core.toml` runs Magic's and KLayout's DRC, netgen's LVS and the extraction on it, with one row of its own (the stack's on-resistance at 915 MHz, the architecture's 14 ohm budget): 7.72 ohm at tt and 13.58 ohm at ss_hot (`signoff sim signoff/rx_core.toml core_ron`, 2026-12-23 12:1x UTC). Every binding row of both switch configurations simulates the extracted core; its tubs and bodies are ports, and their junctions sit in `ip/rx_core_tubs.spice` at the drawn areas (stack tubs 48.32 x 59.29 um of deep n-well, 2864.9 um^2 and 215.2 um; p-well 2647.5 um^2 and 207.0 um; shunt tub 46.74 x 39.11 um, 1828.0 um^2 and 171.7 um; p-well 1655.4 um^2 and 163.5 um). The drawn tubs are 30 to 37 % smaller than the schematic's earlier estimates (4585 and 2920 um^2), because the devices are drawn as two halves of close rows. The substrate network's RX resistances now follow the drawn floor plan: the stack's tubs face over 59.29 um 8 um apart (1.0 kohm), the shunt's 39.11 um side lies 200 um from the stack (38 kohm), and the tap strips are 4 um from each deep n-well.

### Failures and fixes

- **The drawn shifter was out of date.** The layout still had the keeper at L 1 um and no Cdelay after both were changed in the schematic. LVS reported the missing capacitor and the unmatched latch_set net; the keeper is now L 2 um and a 20 um Cdelay sits right of the shifter, its top plate on latch_set.
- **xschem stopped with exit code 10 on the shifter.** With symbols beside the schematics (`xschem/xschemrc` adds the folder to the kit's search path), the shifter's symbol gave its pins as inout while the schematic has in and out pins. The symbol's pins now carry the schematic's directions. The Makefile also stops when a netlist says a symbol's schematic is missing.
- **The well capacitances were counted twice.** Magic gives each tub's deep n-well to the substrate (367 fF a stack tub, 239 fF the shunt's) and each body's p-well to its tub (326 and 206 fF) as linear capacitors, 2.52 pF in all, while the level above places the junctions that carry them. `scripts/rx_core_extraction.py` removes exactly those eight capacitors, and stops if any is not found once; the rest, 8.62 pF of the extraction's 11.15 pF, stays as extracted. Their tub-to-substrate part would also have sat on VSS instead of the substrate pins.
- **The extracted core made the transient benches time out.** Magic gives each finger as a transistor (1,150 in the core). stress and deadtime did not finish within their 3 minutes at tt. The script merges parallel fingers into one device each (widths, areas and perimeters summed, nf the finger count), as ext2spice's own merge does: 18 devices, and both benches finish (stress 1.070 share, deadtime 33.1 ns at tt). Merged and unmerged give RX loss 1.3642 and 1.3559 dB at tt.
- **Probes of the stack's inner nodes changed names.** The extracted netlist is flat (xseries/n1 becomes xseries_n1), and signoff does not translate schematic-style probes, so the benches probe `xrx_core.xseries_n1` and the like, and the bodies at the level above (`rx_body1`). The schematic view's figures below come from the same decks with those probes written hierarchically for the run.
- **LVS cannot see a tub's own contact.** Magic extracts no device on a tub. With the tub ring's contact left out of the script (in a scratch copy, about 13:00 UTC), LVS still matched, and the first cut of the extraction script went on too, because small wiring capacitors between the tub port and vss remained. The script now also stops on any net that only capacitors touch: there it named the four cut-off deep n-wells (`well_n24_16_n29_645_dw` and three more).

### Extracted against schematic

Stand-in configuration at tt, 2026-12-23 (12:15 to 12:52 UTC): `signoff sim signoff/standin.toml BENCH --corner tt` on the extraction, and the same with `--schematic`.

| figure | schematic | extracted | why they differ |
|---|---|---|---|
| RX loss (dB) | 1.125 | 1.364 | about 0.67 pF more on the RX path: b to the shunt's return (241 fF, the shunt's finger wiring) and to its gate (84 fF), b to the substrate (58 fF) and the blocking capacitor's bottom plate, on the RX pad, to the substrate (289 fF). The RX return loss falls from 12.6 to 9.7 dB. |
| RX loss at ss_hot (dB) | 1.586 | 1.827 | as above; 0.17 dB below the 2.0 dB limit |
| isolation (dB) | 48.15 | 42.56 | each off stack device has about 0.4 pF more across it (a to n1 423 fF, n1 to n2 407 fF, n2 to b 399 fF): the interleaved finger metal and the source and drain buses over the fingers, which the device model does not carry. The off stack's coupling roughly doubles. |
| TX loss (dB) | 0.707 | 0.760 | the off RX stack loads ANT through the same capacitance |
| RX stack share, devices 1 to 3 | 0.932, 1.008, 1.061 | 0.979, 1.004, 1.017 | the added capacitance is equal across the three devices and dilutes the tubs' unbalance |
| stack_share (worst device of any stack) | 1.069 | 1.070 | set by the TX shunt stack, which is not drawn |
| junction margin, vj_fwd_v (V) | -0.770 | -0.775 | reverse in both; the RX core is not the worst junction |
| mismatch, vdg share 3 sigma of 10 samples | 1.029 | 1.063 | the extracted core's equal inter-device capacitance moves the mean; the spread is 0.0001 to 0.0002 in both |

The dead time fell with the extracted core from 48.0 to 33.1 ns at tt and to 16.6 ns at ss_hot (20.96 ns at ss_cold; limit 10 ns). The tight edges are RX to TX: the last RX device's gate-to-channel falls through 0 V 21 to 25 ns before the TX device's rises at ss_cold, while the TX to RX edges keep about 150 ns. Each RX gate carries about 0.33 pF more in the extraction (to a or its drain 143 fF, to its source 132 fF, to the body 55 fF) behind its 31 kohm gate resistor, about 10 ns more on each turn-off.

## The boost leg's runs

The three benches of review findings V1 and V2 on the stand-in with the extracted RX core (`signoff sim signoff/standin.toml boost_pd boost_brownout boost_hold -j 5`, 2026-12-23, 15:18 to 15:24 UTC; 27 core-minutes). mid_dip_v is mid's dip in the microsecond after the boost turns on, below its level there or below VDDH/2 where VDDH has fallen (negative: mid stays above). Each figure is a stretch row of the project's own in each configuration (boost_pd_mid_dip, boost_pd_junction, boost_brownout_mid_dip, boost_hold_current), and the goals in `signoff/benches.toml` bound them: 0.1 V on each mid_dip_v, 0.3 V on boost_pd's vj_fwd_v and 30 uA on vddh_ua.

| corner | boost_pd mid_dip_v | boost_pd vj_fwd_v | boost_brownout mid_dip_v | boost_brownout vj_fwd_v (open) | boost_hold vddh_ua |
|---|---|---|---|---|---|
| tt | 0.009 V | -0.276 V | 0.012 V | 0.669 V | 8.7 |
| ss_hot | 0.008 V | -0.049 V | -0.100 V | 0.556 V | 7.6 |
| ss_cold | 0.008 V | -0.106 V | 0.022 V | 0.767 V | 8.2 |
| ff_hot | 0.012 V | -0.179 V | -0.008 V | 0.518 V | 9.5 |
| ff_cold | 0.009 V | -0.435 V | 0.057 V | 0.751 V | 10.1 |

With the schematic RX core (runs of 12:42 to 13:13 UTC) the figures were within 0.04 V of these (ss_hot's boost_pd vj_fwd_v -0.015 V, ff_cold's boost_brownout mid_dip_v 0.061 V). Before the fix (design of commit 4e57500, same benches): boost_pd mid_dip_v 0.554 V at ss_hot and 0.577 V at tt, vj_fwd_v +0.065 V at ss_hot; boost_brownout mid_dip_v 0.255 V and vj_fwd_v 0.547 V at ss_hot; boost_hold 772 uA at tt (at ss_hot, 2.2 V is above the 2.17 V trip and the switch woke normally: 7.7 uA). The other rows after the change, at tt unless said: startup_junction 0.145 V (0.269 V at ss_cold), overlap 0; dead_time 48.6 ns; rx_settle 586 ns; power 53.5 uW a state; seq_sim 0 failures; the `level_shifter_bias`, `level_shifter`, `mid_divider` and `supply_good` block benches pass (crossings configuration, tt). Under the sign-off's tub junctions none of the three finishes in its limit at tt (`signoff run` on a scratch configuration of the four stretch rows, tt, 2026-12-23 15:14 to 15:18 UTC), so the sign-off runs them at tt alone and its goals are pending (`signoff/pending`).

## Crossings

`make crossings` (outside CI) runs the block benches and the two S-parameter benches at the crossings that the five sign-off corners leave out, slow transistors with low passives (ss_cold_rc_low) and fast transistors with high passives (ff_hot_rc_high), and again at ss_cold, ff_hot and tt. Every block bench passed its own limits there (run of 2026-12-23, 08:17 UTC, on the design of CI's run, tub junctions as in the stand-in):

| corner | shifter q rise / held-back qb fall (ns) | divider current (uA) | mid error (%) | boosted wake (us) | supply-good hold (us) | TX loss (dB) | RX loss (dB) | isolation (dB) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_rc_low | 2.09 / 92.9 | 14.5 | -0.35 | 2.58 | 0.81 to 2.23 | 0.933 | 1.575 | 47.88 |
| ff_hot_rc_high | 1.89 / 107.4 | 9.7 | -0.28 | 2.05 | 1.14 to 2.14 | 0.759 | 1.275 | 47.01 |
| ss_cold | 2.09 / 116.6 | 10.9 | -0.26 | 2.72 | 1.45 to 2.85 | 0.863 | 1.479 | 47.35 |
| ff_hot | 1.89 / 85.7 | 12.9 | -0.37 | 1.72 | 0.66 to 1.66 | 0.827 | 1.367 | 47.39 |
| tt | 1.80 / 87.1 | 12.9 | -0.28 | 2.07 | 1.02 to 2.08 | 0.718 | 1.198 | 49.11 |

The divider's 14.5 uA at ss_cold_rc_low is its highest; the architecture allows 15 uA at tt.

## Open

- **R2 ripple on the TX series device.** Its Vgs ripple is 4.0 to 9.2 % and its Vbs ripple 17.4 to 24.5 % of the swing at 18 dBm, against the plan's 2 %. The body follows the swing only through the device's own junction and depletion capacitance and is pulled toward ground through its tub junction in series with the tub's junction to the substrate; the gate ripple comes through its capacitance to this lagging body. H2 tracks the ripple, from -61.3 dBc at ff_cold to -44.7 dBc at ss_cold. A bootstrap capacitor large enough for 2 % (about 10 pF from body to source and drain) would load ANT in receive, so it was not tried.
- **R8 ripple on the TX shifter's output.** 0.21 to 0.28 V at 18 dBm and 0.30 to 0.39 V at 21 dBm, against 0.2 V at 21 dBm. About 2 pF from g_txs to VDDH (87 ohm at 915 MHz, about 3 ns more on the gate edge) should fix it; not tried yet.
- **Brown-out junction.** A VDDH dip to 1.8 V under 18 dBm forward-biases the TX series body's junction to tx_i by 0.52 to 0.77 V over the corners (0.766 V at ss_cold, `boost_brownout`): the arms turn off and the shunt's gate at 1.8 V cannot hold the port. It is outside the supply range and is not the boost's doing (V1 is fixed); the datasheet states it as a restriction of the operating conditions (RF power off before VDDH leaves its range), since keeping a shunt on hard enough at low VDDH would need a gate drive the switch supply cannot give there.
- **The boost leg's runs under the sign-off's tub junctions.** `boost_pd`, `boost_brownout` (4 minutes each) and `boost_hold` (2 minutes) do not finish at tt under the kit's models (15:14 to 15:18 UTC); the sign-off runs their stretch rows at tt alone, and its goals are pending with 'tool:' reasons.
- **P1dB is a bound.** No corner compresses by 26 dBm, and the transient stops above it (see above).

## Sequencer flow

`make flow` takes `rtl/seq_bbm.sv` through the stock OpenROAD flow (`logic/flow.sh`, `logic/config.mk`, `logic/seq_bbm.sdc`) into `build/flow`, and the `seq_flow` bench (`logic/seq_flow.sh`) times the routed database at the flow's slow and fast Liberty corners, one at a time. Two things failed while the bench was written:

| failed | cause | fix |
|---|---|---|
| openroad stopped on signal 11 in `sta::max_fanout_violation_count` | in OpenROAD 26Q2 the count crashes unless a fanout report has run in the session first (seen, not traced further) | `logic/seq_flow.tcl` runs `report_check_types -max_slew -max_capacitance -max_fanout` first, which also shows that each limit exists |
| the parasitics check found one unannotated driver, `clkload0/X` | the clock tree's dummy loads have an output with no net, so `6_final.spef` holds nothing for it | an unannotated driver passes only when it drives no net |
| ORFS stopped with "No rule to make target 2_1_floorplan.sdc" in CI | `make test` ran the flow beside the tests and the RX core's run with -j3, and the jobserver reached ORFS's own make through MAKEFLAGS | `logic/flow.sh` unsets MAKEFLAGS before it calls ORFS; `make -j3 flow` on a clean clone then finished in 87 s |

## The model

The model bench (`python3 -m model`) fits the seed design's RF-floated device at each corner from an op of each switch device alone, and each node's remaining load to ground from an AC run of each arm alone, then joins the arms between three 50 ohm ports (`doc/datasheet.md` gives the equations and the figures at every corner). Its ANT-to-RX loss is within 0.025 dB of the whole switch's with the extracted core at the five corners on the stand-in (`signoff sim signoff/standin.toml model`, 2026-12-23 20:27 to 20:31 UTC: 0.0130 dB at tt, worst 0.0233 dB at ss_hot) and 0.0136 dB at tt on the sign-off. What failed on the way:

- **The model's P1dB was 21.5 dBm at tt** against the stand-in's sweep, which does not compress by 26 dBm. The first limit for the on TX series device was its saturation current at Vgs = VDDH/2 (73 mA at tt). Its gate is floated, so it rides the mean of drain and source, and the channel pinches off at the drain end only when half the swing takes the gate-drain voltage below threshold. The limit is now 2 (VDDH/2 - V_th) of drain-source swing, 32.1 dBm at tt, and the first limit met at tt is the RX series stack's junction swing, 29.0 dBm.
- **The model's isolation is 3 dB optimistic** (45.7 against 42.6 dB at tt). The seed's off device has no gate-to-body capacitance and no load on the stack's inner nodes, and the node loads fitted from AC sit only at the arms' ends. Isolation is not a row the model answers for; we report it beside the bench's.
