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

`layout/rx_core.tcl` draws the RX core (cell `rx_core`, `xschem/rx_core.sch`: the RX series stack, the RX shunt, the RX port's blocking capacitor with its R_SD, and the RX gate shifter) with Magic's own SKY130 generators: 620 x 253 um (156,673 um^2). Since the redraw below it holds two 2.496 mm stack devices with one 8 um Ccomp and a 0.765 mm shunt, every RF node on metal4 and metal5 sheets. `signoff/rx_core.toml` runs Magic's and KLayout's DRC, netgen's LVS and Magic's extraction with wire resistance on it, with one row of its own: the RX path's resistance at 915 MHz from ANT's node to the RX pad, stack, blocking capacitor and wiring, held to the architecture's 14 ohm for the stack plus 0.5 ohm of wiring. It reads 5.59 ohm at tt and 9.47 ohm at ss_hot (`make extract-rc`, 2026-12-24 03:47 UTC). Every binding row of both switch configurations simulates a capacitance-only extraction of the core, made through a copy of that configuration without its parasitics line (`make extract`). The core's tubs and bodies are ports, and their junctions sit in `build/netlist/rx_core_tubs.spice`, which `scripts/rx_core_tubs.py` writes from the GDS: each deep n-well's area and perimeter for ps2dn, and the p-well inside its n-well ring for pw2dn. For the drawn core that is 2864.9 um^2 and 215.2 um of deep n-well and 2647.5 um^2 and 207.0 um of p-well for each stack tub (48.32 x 59.29 um), and 1040.7 um^2, 129.2 um, 911.9 um^2 and 121.0 um for the shunt's (34.10 x 30.52 um). The same script writes the tubs' mean sides for the substrate network. The stack's tubs face over 59.29 um 8 um apart (1.0 kohm), and the shunt's 30.52 um side lies 200 um from the stack (48 kohm).

### Failures and fixes

- **The drawn shifter was out of date.** The layout still had the keeper at L 1 um and no Cdelay after both were changed in the schematic. LVS reported the missing capacitor and the unmatched latch_set net; the keeper is now L 2 um and a 20 um Cdelay sits right of the shifter, its top plate on latch_set.
- **xschem stopped with exit code 10 on the shifter.** With symbols beside the schematics (`xschem/xschemrc` adds the folder to the kit's search path), the shifter's symbol gave its pins as inout while the schematic has in and out pins. The symbol's pins now carry the schematic's directions. The Makefile also stops when a netlist says a symbol's schematic is missing.
- **The well capacitances were counted twice.** Magic gives each tub's deep n-well to the substrate (367 fF a stack tub, 239 fF the shunt's) and each body's p-well to its tub (326 and 206 fF) as linear capacitors, 2.52 pF in all, while the level above places the junctions that carry them. `scripts/rx_core_extraction.py` removes exactly those eight capacitors, and stops if any is not found once; the rest, 8.62 pF of the extraction's 11.15 pF, stays as extracted. Their tub-to-substrate part would also have sat on VSS instead of the substrate pins.
- **The extracted core made the transient benches time out.** Magic gives each finger as a transistor (1,150 in the core). stress and deadtime did not finish within their 3 minutes at tt. The script merges parallel fingers into one device each (widths, areas and perimeters summed, nf the finger count), as ext2spice's own merge does: 18 devices, and both benches finish (stress 1.070 share, deadtime 33.1 ns at tt). Merged and unmerged give RX loss 1.3642 and 1.3559 dB at tt.
- **Probes of the stack's inner nodes changed names.** The extracted netlist is flat (xseries/n1 becomes xseries_n1), and signoff does not translate schematic-style probes, so the benches probe `xrx_core.xseries_n1` and the like, and the bodies at the level above (`rx_body1`). The schematic view's figures below come from the same decks with those probes written hierarchically for the run.
- **LVS cannot see a tub's own contact.** Magic extracts no device on a tub. With the tub ring's contact left out of the script (in a scratch copy, about 13:00 UTC), LVS still matched, and the first cut of the extraction script went on too, because small wiring capacitors between the tub port and vss remained. The script now also stops on any net that only capacitors touch: there it named the four cut-off deep n-wells (`well_n24_16_n29_645_dw` and three more).

### Extracted against schematic

The three-device core as first drawn, before the resize and the redraw below. Stand-in configuration at tt, 2026-12-23 (12:15 to 12:52 UTC): `signoff sim signoff/standin.toml BENCH --corner tt` on the extraction, and the same with `--schematic`.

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

## Receive-core sizing for both tops

One receive core serves the SPDT and the SP3T, so we sized it by joining block AC runs at 915 MHz into both tops before redrawing it (`model/sizing.py`, `make sizing`, outside CI). Each block runs alone by AC at the corner: the netlist's TX series and TX shunt arms and dc_block, and each candidate receive core built from the schematic's structure. A candidate carries the drawn core's layout loads scaled per um of device width and the redraw's wiring budgets (0.5 ohm on the RX path, 0.3 ohm in each shunt branch). The SP3T's second core joins ANT's node through a route taken as 0.25 ohm and 50 fF (150 x 30 um of metal4 and metal5), its pad into 50 ohm. The join reproduces the whole switch within 0.016 dB (today's drawn core against `sp_tx` and `sp_rx` at ss_hot, 1.028 against 1.019 dB and 1.851 against 1.835 dB) and within 0.012 dB with the resized schematic core.

Three devices cannot close the SP3T's receive loss: with every lever together (n3_2p98_best) it is still 2.09 dB at ss_hot. Two devices give a lower on-resistance for the same off capacitance, because the third device's inner-node, gate and tub loads go away. The off stack still shares evenly (1.01 with one 8 um Ccomp). The cost is the off-device swing, 1.12 to 1.17 V peak at 18 dBm against the plan's 1.2 V and about 1.6 V at 21 dBm, where the junctions still hold (`stress` on the schematic core, ss_hot: vj_fwd_v -0.574 V at 18 dBm, -0.212 V at 21 dBm). Keeping today's 2.5 mm device keeps the stack tubs as drawn. The narrower RX shunt (0.765 mm, floats 61 kohm so that w R C stays at 120) gives up isolation, 31 dB at ss_hot against the 35 dB stretch, for 0.04 dB of RX loss. The 2.52 mm TX series device wins back the TX loss that the second core costs.

| block | before | chosen |
|---|---|---|
| RX series stack | 3 x 2.496 mm, Ccomp 16 and 9 um squares | 2 x 2.496 mm (2 halves x 6 rows x 26 fingers x 8 um), one 8 um Ccomp across the ANT-side device |
| RX shunt | 1.5 mm, floats 31 kohm | 0.765 mm (2 x 3 x 17 x 7.5 um), floats 61 kohm |
| TX series | 1.5 mm | 2.52 mm (2 x 6 x 28 x 7.5 um) |
| TX shunt | 3 x 600 um | 3 x 750 um, Ccomp 12.3 and 6.7 um (set after the study, for the power-up junction below) |

Figures of the chosen core, wiring included (ss_hot / ss_cold; limits 1.15 dB TX and 1.85 dB receive for both tops):

| figure | SPDT | SP3T |
|---|---|---|
| TX loss (dB) | 0.814 / 0.746 | 1.098 / 1.025 |
| RX loss (dB) | 1.420 / 1.284 | 1.750 / 1.607 |
| AUX loss (dB) | | 1.769 / 1.627 |
| TX-to-RX and TX-to-AUX isolation (dB) | 30.9 / 32.2 | 31.2 / 32.5 |
| off stack share, first-limit P1dB | 1.01, 27.9 / 27.2 dBm | |

The candidates, from `make sizing` at commit 27c3a69 (`signoff sim signoff/standin.toml sizing --corner C --schematic`, 2026-12-24 03:18 to 03:19 UTC). Bold marks a miss of 1.15 dB (TX) or 1.85 dB (RX, AUX); isolation in dB; P1dB is the first-limit estimate in dBm.

| candidate | stack | Ccomp (um) | RX shunt | TX series | note |
|---|---|---|---|---|---|
| today | 3 x 2.50 mm (2x6x26x8, tub 48 x 59 um) | 16 / 9 | 1.50 mm (2x4x25x7.5) | 1.50 mm (2x4x25x7.5) | today's sizes |
| today_bare | 3 x 2.50 mm (2x6x26x8, tub 48 x 59 um) | 16 / 9 | 1.50 mm (2x4x25x7.5) | 1.50 mm (2x4x25x7.5) | today's sizes, against the drawn core, no wiring |
| n3_2p02 | 3 x 2.02 mm (2x6x21x8, tub 40 x 59 um) | 14 / 8 | 1.50 mm (2x4x25x7.5) | 1.50 mm (2x4x25x7.5) | narrower stack |
| n3_2p98 | 3 x 2.98 mm (2x6x31x8, tub 56 x 59 um) | 17.5 / 10 | 1.50 mm (2x4x25x7.5) | 1.50 mm (2x4x25x7.5) | wider stack |
| n3_nocomp | 3 x 2.50 mm (2x6x26x8, tub 48 x 59 um) | none | 1.50 mm (2x4x25x7.5) | 1.50 mm (2x4x25x7.5) | no compensation |
| n3_comp12 | 3 x 2.50 mm (2x6x26x8, tub 48 x 59 um) | 12 / 7 | 1.50 mm (2x4x25x7.5) | 1.50 mm (2x4x25x7.5) | smaller compensation |
| n3_h0p77 | 3 x 2.50 mm (2x6x26x8, tub 48 x 59 um) | 16 / 9 | 0.77 mm (2x3x17x7.5) | 1.50 mm (2x4x25x7.5) | narrower shunt |
| n3_tx2p02 | 3 x 2.50 mm (2x6x26x8, tub 48 x 59 um) | 16 / 9 | 1.50 mm (2x4x25x7.5) | 2.02 mm (2x5x27x7.5) | wider TX series |
| n4_3p36 | 4 x 3.36 mm (2x6x35x8, tub 62 x 59 um) | 18 / 12 / 8 | 1.50 mm (2x4x25x7.5) | 1.50 mm (2x4x25x7.5) | four devices |
| n2_1p68 | 2 x 1.68 mm (2x5x21x8, tub 40 x 50 um) | 10 | 1.50 mm (2x4x25x7.5) | 1.50 mm (2x4x25x7.5) | two devices |
| n3_2p98_best | 3 x 2.98 mm (2x6x31x8, tub 56 x 59 um) | 14 / 8 | 0.77 mm (2x3x17x7.5) | 2.52 mm (2x6x28x7.5) | three devices, all levers |
| n2_1p68_c8_h0p77_tx2p02 | 2 x 1.68 mm (2x5x21x8, tub 40 x 50 um) | 8 | 0.77 mm (2x3x17x7.5) | 2.02 mm (2x5x27x7.5) |  |
| n2_2p00_c8_h0p77_tx2p02 | 2 x 2.00 mm (2x5x25x8, tub 47 x 50 um) | 8 | 0.77 mm (2x3x17x7.5) | 2.02 mm (2x5x27x7.5) |  |
| n2_2p00_c8_h1p02_tx2p02 | 2 x 2.00 mm (2x5x25x8, tub 47 x 50 um) | 8 | 1.02 mm (2x4x17x7.5) | 2.02 mm (2x5x27x7.5) |  |
| n2_2p32_c8_h0p77_tx2p02 | 2 x 2.32 mm (2x5x29x8, tub 53 x 50 um) | 8 | 0.77 mm (2x3x17x7.5) | 2.02 mm (2x5x27x7.5) |  |
| n2_2p32_c8_h0p77_tx2p52 | 2 x 2.32 mm (2x5x29x8, tub 53 x 50 um) | 8 | 0.77 mm (2x3x17x7.5) | 2.52 mm (2x6x28x7.5) |  |
| n2_2p32_c8_h1p02_tx2p52 | 2 x 2.32 mm (2x5x29x8, tub 53 x 50 um) | 8 | 1.02 mm (2x4x17x7.5) | 2.52 mm (2x6x28x7.5) |  |
| n2_2p50_c8_h0p77_tx2p02 | 2 x 2.50 mm (2x6x26x8, tub 48 x 59 um) | 8 | 0.77 mm (2x3x17x7.5) | 2.02 mm (2x5x27x7.5) |  |
| n2_2p50_c0_h0p77_tx2p52 | 2 x 2.50 mm (2x6x26x8, tub 48 x 59 um) | none | 0.77 mm (2x3x17x7.5) | 2.52 mm (2x6x28x7.5) |  |
| n2_2p50_c8_h0p77_tx2p52 (chosen) | 2 x 2.50 mm (2x6x26x8, tub 48 x 59 um) | 8 | 0.77 mm (2x3x17x7.5) | 2.52 mm (2x6x28x7.5) |  |
| n2_2p50_c10_h0p77_tx2p52 | 2 x 2.50 mm (2x6x26x8, tub 48 x 59 um) | 10 | 0.77 mm (2x3x17x7.5) | 2.52 mm (2x6x28x7.5) |  |
| n2_2p50_c8_h1p02_tx2p52 | 2 x 2.50 mm (2x6x26x8, tub 48 x 59 um) | 8 | 1.02 mm (2x4x17x7.5) | 2.52 mm (2x6x28x7.5) |  |
| n2_2p50_c8_h0p77_tx2p52_loaded | 2 x 2.50 mm (2x6x26x8, tub 48 x 59 um) | 8 | 0.77 mm (2x3x17x7.5) | 2.52 mm (2x6x28x7.5), layout loads | chosen, TX series with layout loads |
| n2_2p32_c8_h0p77_tx2p52_loaded | 2 x 2.32 mm (2x5x29x8, tub 53 x 50 um) | 8 | 0.77 mm (2x3x17x7.5) | 2.52 mm (2x6x28x7.5), layout loads | TX series with layout loads |
| n2_2p50_c8_h0p77_tx2p02_loaded | 2 x 2.50 mm (2x6x26x8, tub 48 x 59 um) | 8 | 0.77 mm (2x3x17x7.5) | 2.02 mm (2x5x27x7.5), layout loads | TX series with layout loads |

At ss_hot (losses and isolation in dB; P1dB the first limit, dBm; check: the SPDT join with the schematic's core is 0.012 dB off the whole switch):

| candidate | SPDT TX | SPDT RX | SPDT iso | SP3T TX | SP3T RX | SP3T AUX | TX-RX iso | TX-AUX iso | share | P1dB |
|---|---|---|---|---|---|---|---|---|---|---|
| today | 1.024 | **1.888** | 38.8 | **1.276** | **2.201** | **2.220** | 39.0 | 39.0 | 1.02 | 24.4 |
| today_bare | 1.023 | 1.848 | 39.0 | **1.274** | **2.160** | **2.179** | 39.3 | 39.3 | 1.02 | 24.4 |
| n3_2p02 | 0.990 | **2.110** | 40.8 | **1.188** | **2.366** | **2.385** | 41.0 | 41.0 | 1.00 | 24.5 |
| n3_2p98 | 1.059 | 1.743 | 37.2 | **1.368** | **2.115** | **2.134** | 37.5 | 37.5 | 1.03 | 24.2 |
| n3_nocomp | 0.989 | **1.886** | 41.0 | **1.186** | **2.143** | **2.162** | 41.2 | 41.2 | 1.27 | 24.5 |
| n3_comp12 | 1.010 | **1.887** | 39.6 | **1.241** | **2.179** | **2.198** | 39.8 | 39.8 | 1.08 | 24.4 |
| n3_h0p77 | 1.027 | 1.763 | 34.4 | **1.282** | **2.065** | **2.084** | 34.6 | 34.6 | 1.02 | 24.4 |
| n3_tx2p02 | 0.873 | **1.947** | 38.6 | 1.125 | **2.270** | **2.289** | 38.9 | 38.9 | 1.02 | 26.8 |
| n4_3p36 | 1.061 | **2.056** | 40.1 | **1.371** | **2.449** | **2.468** | 40.4 | 40.4 | 1.15 | 24.2 |
| n2_1p68 | 0.983 | 1.747 | 38.3 | **1.172** | **1.981** | **2.000** | 38.5 | 38.5 | 1.07 | 24.5 |
| n3_2p98_best | 0.819 | 1.733 | 33.2 | 1.109 | **2.091** | **2.110** | 33.5 | 33.5 | 1.05 | 28.5 |
| n2_1p68_c8_h0p77_tx2p02 | 0.829 | 1.685 | 34.2 | 1.012 | **1.909** | **1.928** | 34.4 | 34.4 | 1.01 | 26.9 |
| n2_2p00_c8_h0p77_tx2p02 | 0.854 | 1.527 | 32.8 | 1.074 | 1.787 | 1.806 | 33.0 | 33.0 | 1.00 | 26.9 |
| n2_2p00_c8_h1p02_tx2p02 | 0.851 | 1.566 | 34.6 | 1.069 | 1.829 | 1.848 | 34.9 | 34.9 | 1.00 | 26.9 |
| n2_2p32_c8_h0p77_tx2p02 | 0.880 | 1.413 | 31.6 | 1.139 | 1.711 | 1.731 | 31.8 | 31.8 | 1.01 | 26.8 |
| n2_2p32_c8_h0p77_tx2p52 | 0.799 | 1.468 | 31.5 | 1.059 | 1.776 | 1.795 | 31.8 | 31.8 | 1.01 | 27.9 |
| n2_2p32_c8_h1p02_tx2p52 | 0.796 | 1.509 | 33.4 | 1.054 | 1.819 | 1.839 | 33.6 | 33.6 | 1.01 | 27.9 |
| n2_2p50_c8_h0p77_tx2p02 | 0.895 | 1.365 | 31.0 | **1.177** | 1.685 | 1.705 | 31.3 | 31.3 | 1.01 | 26.7 |
| n2_2p50_c0_h0p77_tx2p52 | 0.798 | 1.420 | 31.6 | 1.057 | 1.726 | 1.746 | 31.9 | 31.9 | 1.09 | 27.2 |
| n2_2p50_c8_h0p77_tx2p52 | 0.814 | 1.420 | 30.9 | 1.098 | 1.750 | 1.769 | 31.2 | 31.2 | 1.01 | 27.9 |
| n2_2p50_c10_h0p77_tx2p52 | 0.822 | 1.421 | 30.6 | 1.118 | 1.762 | 1.781 | 30.9 | 30.9 | 1.03 | 27.8 |
| n2_2p50_c8_h1p02_tx2p52 | 0.811 | 1.461 | 32.8 | 1.091 | 1.794 | 1.813 | 33.1 | 33.1 | 1.01 | 27.9 |
| n2_2p50_c8_h0p77_tx2p52_loaded | 0.816 | 1.718 | 30.9 | 1.100 | **2.080** | **2.100** | 31.2 | 31.2 | 1.01 | 27.9 |
| n2_2p32_c8_h0p77_tx2p52_loaded | 0.800 | 1.766 | 31.5 | 1.061 | **2.105** | **2.125** | 31.8 | 31.8 | 1.01 | 27.9 |
| n2_2p50_c8_h0p77_tx2p02_loaded | 0.896 | 1.584 | 31.0 | **1.180** | **1.934** | **1.954** | 31.3 | 31.3 | 1.01 | 26.7 |

At ss_cold (losses and isolation in dB; P1dB the first limit, dBm; check: the SPDT join with the schematic's core is 0.011 dB off the whole switch):

| candidate | SPDT TX | SPDT RX | SPDT iso | SP3T TX | SP3T RX | SP3T AUX | TX-RX iso | TX-AUX iso | share | P1dB |
|---|---|---|---|---|---|---|---|---|---|---|
| today | 0.913 | 1.692 | 40.1 | **1.162** | **2.001** | **2.020** | 40.3 | 40.3 | 1.02 | 23.0 |
| today_bare | 0.912 | 1.651 | 40.3 | **1.160** | **1.960** | **1.979** | 40.6 | 40.6 | 1.02 | 23.0 |
| n3_2p02 | 0.880 | **1.873** | 42.1 | 1.076 | **2.126** | **2.145** | 42.3 | 42.3 | 1.00 | 23.1 |
| n3_2p98 | 0.948 | 1.576 | 38.5 | **1.253** | **1.943** | **1.962** | 38.8 | 38.8 | 1.03 | 22.9 |
| n3_nocomp | 0.879 | 1.690 | 42.2 | 1.073 | **1.945** | **1.964** | 42.4 | 42.4 | 1.27 | 23.1 |
| n3_comp12 | 0.900 | 1.691 | 40.8 | 1.128 | **1.980** | **1.999** | 41.0 | 41.0 | 1.08 | 23.1 |
| n3_h0p77 | 0.916 | 1.570 | 35.6 | **1.168** | **1.867** | **1.886** | 35.8 | 35.8 | 1.02 | 23.0 |
| n3_tx2p02 | 0.791 | 1.749 | 39.9 | 1.039 | **2.068** | **2.087** | 40.2 | 40.2 | 1.02 | 25.5 |
| n4_3p36 | 0.950 | **1.860** | 41.3 | **1.257** | **2.249** | **2.268** | 41.6 | 41.6 | 1.15 | 22.9 |
| n2_1p68 | 0.872 | 1.553 | 39.6 | 1.059 | 1.785 | 1.804 | 39.8 | 39.8 | 1.07 | 23.2 |
| n3_2p98_best | 0.752 | 1.564 | 34.4 | 1.039 | **1.916** | **1.935** | 34.7 | 34.7 | 1.05 | 27.2 |
| n2_1p68_c8_h0p77_tx2p02 | 0.747 | 1.492 | 35.4 | 0.927 | 1.711 | 1.731 | 35.6 | 35.6 | 1.01 | 25.6 |
| n2_2p00_c8_h0p77_tx2p02 | 0.771 | 1.362 | 34.0 | 0.986 | 1.617 | 1.636 | 34.2 | 34.2 | 1.00 | 25.6 |
| n2_2p00_c8_h1p02_tx2p02 | 0.769 | 1.400 | 35.9 | 0.983 | 1.659 | 1.679 | 36.1 | 36.1 | 1.00 | 25.6 |
| n2_2p32_c8_h0p77_tx2p02 | 0.796 | 1.270 | 32.8 | 1.050 | 1.562 | 1.581 | 33.1 | 33.1 | 1.01 | 25.5 |
| n2_2p32_c8_h0p77_tx2p52 | 0.731 | 1.323 | 32.8 | 0.988 | 1.624 | 1.643 | 33.0 | 33.0 | 1.01 | 27.3 |
| n2_2p32_c8_h1p02_tx2p52 | 0.729 | 1.362 | 34.7 | 0.983 | 1.667 | 1.687 | 34.9 | 34.9 | 1.01 | 27.3 |
| n2_2p50_c8_h0p77_tx2p02 | 0.810 | 1.231 | 32.2 | 1.087 | 1.545 | 1.564 | 32.5 | 32.5 | 1.01 | 25.4 |
| n2_2p50_c0_h0p77_tx2p52 | 0.730 | 1.284 | 32.9 | 0.985 | 1.584 | 1.604 | 33.1 | 33.1 | 1.09 | 27.2 |
| n2_2p50_c8_h0p77_tx2p52 | 0.746 | 1.284 | 32.2 | 1.025 | 1.607 | 1.627 | 32.5 | 32.5 | 1.01 | 27.2 |
| n2_2p50_c10_h0p77_tx2p52 | 0.754 | 1.284 | 31.9 | 1.045 | 1.618 | 1.638 | 32.2 | 32.2 | 1.03 | 27.2 |
| n2_2p50_c8_h1p02_tx2p52 | 0.743 | 1.324 | 34.1 | 1.019 | 1.651 | 1.671 | 34.4 | 34.4 | 1.01 | 27.2 |
| n2_2p50_c8_h0p77_tx2p52_loaded | 0.747 | 1.570 | 32.2 | 1.026 | **1.926** | **1.946** | 32.5 | 32.5 | 1.01 | 27.2 |
| n2_2p32_c8_h0p77_tx2p52_loaded | 0.732 | 1.609 | 32.8 | 0.989 | **1.942** | **1.962** | 33.0 | 33.0 | 1.01 | 27.3 |
| n2_2p50_c8_h0p77_tx2p02_loaded | 0.812 | 1.442 | 32.2 | 1.089 | 1.785 | 1.805 | 32.5 | 32.5 | 1.01 | 25.4 |

The `_loaded` rows put the drawn core's layout loads per um on the TX series device as well, which the TX arms do not carry until the TX core is drawn (review G6). With them the SP3T's receive loss is 2.08 to 2.10 dB at ss_hot, and no candidate meets 1.85 dB. In receive the off TX device loads ANT through the on TX shunt (three 0.6 mm devices, about 59 ohm) beside the TX pad. This is open for the TX core: a stronger TX shunt, or a TX layout with less drain-source coupling.

The drawn core confirms the study. Joined with the core as drawn and extracted with wire resistance, and with the TX shunt at 750 um (below), the SP3T gives TX loss 1.139 dB, RX loss 1.815 dB and AUX loss 1.834 dB at ss_hot (1.066, 1.671 and 1.691 dB at ss_cold), with 30.6 dB of TX-to-RX and TX-to-AUX isolation (`signoff sim signoff/standin.toml sizing --corner C -D core=rc` at commit ac30ad4, 2026-12-24 04:51 to 04:53 UTC; the join is 0.011 dB off the whole switch). Every SP3T budget holds, by 0.011 dB on TX and 0.016 dB on AUX at ss_hot. The SPDT gives 0.835 dB and 1.459 dB there.

### Failures and fixes

- **The power-up junction went over its limit with the wider TX series device.** With the 2.52 mm device the TX series body's junction to tx_i reached 0.333 V at ss_cold in the VDDH-first order (`powerup`, stand-in, 2026-12-24 04:05 UTC run), against 0.266 V before and 0.3 V allowed. The peak falls about 36 ns before the series gate reaches its channel: the rising gate lifts the floated body while tx_i still swings, held only by the on TX shunt (three 600 um devices, about 45 ohm at ss_cold against the 50 ohm source). Wider shunt devices hold tx_i lower: 750 um gave 0.171 V, 900 um 0.162 V and 1200 um 0.162 V (then set by the other order), each at ss_cold (04:30 to 04:51 UTC). The TX shunt is now three 750 um devices with Ccomp 12.3 and 6.7 um, which costs about 0.013 dB of TX loss at ss_hot; 900 um cost 0.022 dB and put the SP3T's TX loss at 1.153 dB, over its 1.15 dB budget.
- **The P1dB sweep's top came down to 25 dBm.** With the 2.52 mm TX series device, at 26 dBm and ss_cold its tub reaches below ground on the negative peaks, its junction to the substrate conducts and ngspice stops with too small a timestep (node sub_tx_series, 492.6 ns). The sweep now ends at 25 dBm, where every corner has dropped less than 1 dB (0.11 dB at ss_cold), so P1dB is a bound of 25 dBm.

## RF wiring of the RX core

The first drawing ran the RX path and the shunt's return in narrow metal: 3 um metal2 trunks, single via2 and via3 rectangles, a 1.2 um metal4 bar over the blocking capacitor, and a 2 um metal1 VSS rail labelled at one end. The capacitance-only extraction that every row simulates hid it. Extracted with wire resistance it cost 0.6 dB of RX loss and 11 to 14 dB of isolation.

The redraw puts every RF node (a, n1, b, ret, rx) on a metal4 sheet with metal5 over it. Each switch device's drain sheet lies over one half of the device and its source sheet over the other, side by side and never stacked, so n1 is one sheet over the first device's source half, the gap and the second device's drain half. Every row bus is via-arrayed up to its sheet along its whole half. The blocking and return capacitor arrays are fed by metal4 bars along both long sides with metal5 over the whole array, and their bottom plates are joined in metal3 across every gap. The return capacitor is grounded on its own vss strip beside the shunt, labelled there (`joined = ["vss"]` in `signoff/rx_core.toml`).

`make extract-rc` (outside CI) runs the `core_path` bench on both extractions and `scripts/core_wiring.py` prints each branch's difference, then sp_rx and sp_tx with the core extracted with resistance beside the capacitance-only one. The difference is everything Magic's resistance extraction adds, the fingers' local interconnect and contacts included, so the stack and the shunt branch read above their metal alone.

| branch, ss_hot | before (ohm) | after (ohm) | budget for metal (ohm) |
|---|---|---|---|
| a to the RX pad, through the stack and the blocking capacitor | 6.70 | 0.48 | 0.5 |
| a to b, the stack alone | 1.29 | 0.43 | 0.05 a device |
| b to vss, through the shunt and the return capacitor | 32.91 | 0.77 | 0.3 |

A network solve of the redrawn core's resistors under 0.3 ohm (metal and vias only, the devices set on at 11.3 ohm.mm) gives 0.30 ohm on the series path, about 0.075 ohm of row buses a device and about 0.18 ohm from the shunt device to vss. The rest, about 0.39 ohm over the stack, is Magic's mesh of finger contacts, which any drawing of these device cells carries.

| figure | before, C only | before, with R | after, C only | after, with R |
|---|---|---|---|---|
| RX loss at tt (dB) | 1.364 | 1.963 | 1.092 | 1.130 |
| RX loss at ss_hot (dB) | 1.835 | 2.416 | 1.412 | 1.451 |
| isolation at tt (dB) | 42.56 | 28.58 | 34.31 | 33.70 |
| isolation at ss_hot (dB) | 39.22 | 28.50 | 30.70 | 30.34 |
| TX loss at ss_hot (dB) | 1.019 | 1.030 | 0.822 | 0.818 |

Before: the three-device core of commit c53f0e5, both extractions through today's `scripts/rx_core_extraction.py` (`signoff sim` on the stand-in, 2026-12-24 03:39 to 03:41 UTC; the branch figures `core_path` at 02:54 UTC). After: the redrawn two-device core (`make extract-rc`, 03:45 to 03:48 UTC). The two extractions of the redrawn core now agree within 0.04 dB of loss and 0.61 dB of isolation at tt and ss_hot.

### Failures and fixes

- **Wide metal added capacitance.** The first wide drawing, still with three devices, gave 0.45 to 0.46 pF across each stack device against 0.40 pF, b 0.06 pF more to ground and 282 fF across the shunt against 241 fF: RX loss 1.423 against 1.364 dB at tt. The sheets over the device halves are the cause; metal5 is kept off the neighbouring node's sheet, and the resize to two devices took the loss well below it.
- **Magic's metal4-over-metal3 overlap inside each MIM is kept.** It has no physical counterpart (about 4.5 % of each MIM: 79.0 fF on a 30 um unit), but without it the project's own extraction held 4.7 of Magic's 12.6 pF, under the half that signoff asks of it. `scripts/rx_core_extraction.py` finds it between each MIM's plate nets, stops if it is not there and gives the amount in the netlist's header, so the blocking and return capacitors are simulated 4.5 % larger than drawn.
- **The stack's row buses miss their 0.05 ohm.** About 0.038 ohm a side: the metal2 crossing from one half to the other (0.014 ohm), the via arrays and the spreading in the sheets. Narrower halves with more rows would shorten the crossing; metal3 drain strips across the source half would add about 78 fF of drain-source coupling a device. Not changed, since the series path holds its 0.5 ohm.
- **The resistance extraction's nets come in pieces.** Magic names them NET__SUFFIX, joined by wire resistors, and splits each well capacitor over them. The extraction script now matches capacitors by net, removes a split well capacitor whole, and counts a piece as connected when wire resistors reach a device from it.

## Benches bounded by count

Every transient bench bounds its work by counts of accepted time points (`benches/include/bound.ngs`, which each deck sources after setting its counts). After a tenth of the stand-in's most points over the five corners, a run must have reached half the least simulated time that the stand-in reached there, or it stops with `error: BENCH: N time points reached only T s` and exits 1. It may then take twice the stand-in's points in all. A deck with several runs bounds each (p1db's two networks, stress at 18 and 21 dBm, power's two states). The minutes in `signoff/benches.toml` only back the counts up, at three times the stand-in's slowest run. power keeps none, because it finishes under the sign-off's models in about five and a half minutes at tt.

We found how ngspice 45 behaves in batch mode on small decks first. `stop after N` pauses at the Nth stored point, the one at t = 0 included, and the count runs on through `resume`, which continues the paused run with its state kept (the record equals an uninterrupted one point for point). Points before a `tran`'s tstart are neither stored nor counted, so settle now saves its two nodes from t = 0. `delete all` drops every save as well, so a deck that runs `tran` again sets its saves again, and a stop that is never reached would pause the next `tran`.

| bench | most points (corner) | first check | reached there (corner) | cap | minutes (slowest stand-in run) |
|---|---|---|---|---|---|
| p1db | 34524 (ss_hot, network 0) | 3452 | 63.34 ns (ss_cold, network 1) | 69048 | 6 (100 s) |
| harm | 40015 (all) | 4001 | 39.86 ns (ss_cold) | 80030 | 3 (44 s) |
| stress | 23293 (ss_hot, 21 dBm) | 2329 | 39.94 ns (ss_hot, 21 dBm) | 46586 | 4 (68 s) |
| deadtime | 98315 (ff_cold) | 9831 | 4.140 us (ff_hot) | 196630 | 5 (100 s) |
| settle | 110954 (ff_hot) | 11095 | 1.068 us (ff_cold) | 221908 | 11 (202 s) |
| powerup | 172280 (ss_cold) | 17228 | 1.659 us (ff_hot) | 344560 | 26 (515 s) |
| power | 1566 (all, both states) | 156 | 14.25 ns | 3132 | none |
| mismatch | 23094 (ss_hot, a sample) | 2309 | 39.73 ns (ss_hot) | 46188 | 6 (101 s a sample) |
| boost_pd | 115918 (ss_cold) | 11591 | 1.116 us (ff_cold) | 231836 | 7 (136 s) |
| boost_brownout | 176894 (ss_cold) | 17689 | 1.704 us (ff_cold) | 353788 | 11 (201 s) |
| boost_hold | 18417 (ss_cold, ff_cold) | 1841 | 1.259 us (ss_cold) | 36834 | 2 (21 s) |

The counts come from stand-in runs of the three-device core at the five corners (`signoff sim signoff/standin.toml BENCH --corner C`, 2026-12-24 02:49 to 03:59 UTC). Bounded and unbounded, all 55 bench-corner pairs gave the same figures to the last printed digit. The redrawn two-device core stays inside every bound (for example p1db 33200 points at ss_hot, deadtime 98233 at tt, settle 110945 at tt, in the stand-in's run of 04:05 UTC).

Under the kit's tub junctions at tt each bench stops at its first check (`signoff sim signoff/mikstak.toml BENCH --corner tt`, 03:24 to 03:41 UTC):

| bench | stopped at | asked | wall time |
|---|---|---|---|
| p1db | 3452 points, 6.89 ns | 31.67 ns | 30 s |
| harm | 4001 points, 0.79 ns | 19.93 ns | 46 s |
| stress | 2329 points, 0.22 ns | 19.97 ns | 34 s |
| deadtime | 9831 points, 0.48 us | 2.07 us | 72 s |
| settle | 11095 points, 0.38 us | 0.534 us | 217 s |
| powerup | 17228 points, 0.19 us | 0.830 us | 372 s |
| mismatch | 2309 points, 0.21 to 0.23 ns a sample | 19.87 ns | 249 s for 10 samples |
| boost_pd | 11591 points, 0.38 us | 0.558 us | 112 s |
| boost_brownout | 17689 points, 0.50 us | 0.852 us | 168 s |
| boost_hold | 1841 points, 0.17 us | 0.630 us | 19 s |

`.ci/run` on a clean clone with an empty HOME took 36 min 32 s when the stand-in's and the sign-off's runs went side by side on four cores each (commit f23adcd, 2026-12-24 05:18 UTC; the stand-in's boost benches ran last on four cores while the other four idled), 29 min 06 s with each run free to use every core (e131bee, 05:55 UTC), and 23 min 43 s with the early check for powerup and settle (146726c, 06:27 to 06:51 UTC, 163 core-minutes), each ending rc 0 with rx_core SIGNOFF PASS, the stand-in SIGNOFF OPEN on the third throw's rows alone and the sign-off SIGNOFF OPEN.

The block benches of the crossings (`benches/blocks/crossings.toml`, outside CI) are bounded the same way, sized on its five corners (2026-12-24 05:21 to 05:30 UTC): level_shifter 2092 points, 1.513 us reached at the first check; level_shifter_bias 2098 and 1.502 us; mid_divider 1556 and 9.92 us; supply_good 2607 and 3.76 us. Bounded and unbounded they print the same figures at all five corners (05:30 to 05:34 UTC). `benches/blocks/seq_spice.sp` and `seq_cosim.sp`, which no configuration runs, are not bounded.

A point there costs 8 to 20 ms, so the four longest benches took 2 to 6 minutes to reach a check placed at a tenth of their points, against the minute we aimed at. powerup and settle, which run at five corners, therefore check once more before that, at 5000 points (`bound_early` in `bound.ngs`), against half of the 0.48 us that the stand-in reaches there at every corner (its records of the 04:51 UTC run). Under the kit's junctions they now stop there within about a minute: settle at 0.190 us and powerup at 0.147 us (`signoff sim signoff/mikstak.toml`, tt, 06:25 UTC). A check at 2000 points did not serve, because both configurations reach about 0.18 us there before the kit's junctions slow the step; at 5000 points the boost benches still reach 0.242 us against 0.240 us asked, so they keep the single check (they run at tt alone in the sign-off). With the stand-in the early check leaves rx_settle at tt unchanged (540.009 ns).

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
