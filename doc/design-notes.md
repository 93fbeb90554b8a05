# Mikstak design notes

Every switch device in Mikstak is an nfet_g5v0d10v5 in its own deep n-well, with its gate, body and well floated through res_high_po and its source and drain held at mid-supply. These notes keep each failure met in the design with its cause and its fix, and the figures that the sizing rests on, grouped by the part of the design they concern. Each figure names its run; figures marked "first cut, run not recorded" come from runs of the first cut whose times were not kept.

## Switch device

The TX series device (then 1.5 mm, L 0.5 um, gate at VDDH, source and drain at mid-supply, body floated to VSS through 30 kohm), measured by the `ron` bench, a 915 MHz AC run of the `tx_series_arm` cell (`signoff sim signoff/mikstak.toml ron --corner CORNER`, 2026-12-23):

| corner | Ron (ohm) | Ron (ohm.mm) |
|---|---|---|
| tt, 3.3 V, 27 C | 4.38 | 6.57 |
| ss_hot, 3.0 V, 85 C | 7.62 | 11.42 |
| ss_cold, 3.0 V, -20 C | 6.24 | 9.35 |

The slow-hot figure sets the TX loss. The plan's 8.7, 9.6 and 11.8 ohm.mm were taken at Vgs = Vsb = 1.5 V, while here the body sits near 0 V and the gate at VDDH, so the typical device is better than planned and the slow ones are close to it.

- **Drain and source resistance 6 times too high.** Cause: nrd and nrs were given per finger (0.29/Wf), which the model reads against the total width: 39 ohm.mm at tt (first cut, run not recorded). Fix: nrd = nrs = 0.29/W with W the total width.

## Stacks

The TX shunt is three 750 um devices with Ccomp 12.3 and 6.7 um MIM squares across the first two, and the RX series stack is two 2.496 mm devices with one 8 um Ccomp across the ANT-side device. The TX series arm (2.52 mm) and the RX shunt (0.765 mm) are one device each.

- **One compensation capacitor unbalanced the middle device.** Cause: with Ccomp across the signal-side device only, the largest share moved from the top device to the middle one, 1.40 to 1.74 on the TX shunt stack and 1.39 to 1.47 on the then three-device RX stack, whatever its size (first cut, run not recorded). Fix: two graded capacitors across the first and the second device (9 and 5 um squares on the TX shunt, 16 and 9 um on the RX stack), shares 1.02 and 1.03 in the prototype at tt. This departs from the plan's single capacitor. The two-device RX stack shares evenly with one 8 um Ccomp (1.01, `make sizing`, below).
- **The series gate's edge lifted its body.** Cause: the rising TX series gate lifts the floated body by about 0.25 V while tx_i swings about +-3 V, so with the shunt's delayed turn-off alone (below) ss_cold still gave 0.33 V of junction forward bias (first cut, run not recorded). A slower series gate (62 kohm) did not help, and 124 kohm left the port unterminated again. Fix: TX shunt devices from 400 to 600 um (Ccomp 11 and 6 um squares), which hold the port better; TX loss at ss_hot moved from 0.960 to 0.972 dB.
- **The power-up junction went over its limit with the 2.52 mm TX series device.** Cause: the TX series body's junction to tx_i reached 0.333 V at ss_cold in the VDDH-first order (`powerup`, stand-in, run of 2026-12-24 04:05 UTC), against 0.266 V before and 0.3 V allowed. The peak falls about 36 ns before the series gate reaches its channel, while tx_i is held only by the on TX shunt (three 600 um devices, about 45 ohm at ss_cold against the 50 ohm source). Wider shunt devices hold tx_i lower: 750 um gave 0.171 V, 900 um 0.162 V and 1200 um 0.162 V (then set by the other order), each at ss_cold (2026-12-24 04:30 to 04:51 UTC). Fix: three 750 um devices with Ccomp 12.3 and 6.7 um, about 0.013 dB of TX loss at ss_hot; 900 um cost 0.022 dB and put the SP3T's TX loss at 1.153 dB, over its 1.15 dB budget.

Two ripple targets of the plan are not met (review findings R2 and R8); the review table gives the figures of the datasheet's runs.

- **Ripple on the TX series device.** Its Vgs and Vbs ripple at 18 dBm exceed the plan's 2 % of the swing: 4.0 to 9.2 % and 17.4 to 24.5 % over the corners, with H2 from -61.3 dBc at ff_cold to -44.7 dBc at ss_cold (stand-in, CI run of 2026-12-23 07:38 UTC, schematic RX core). Cause: the body follows the swing only through the device's own junction and depletion capacitance and is pulled toward ground through its tub junction in series with the tub's junction to the substrate; the gate ripple comes through its capacitance to this lagging body. H2 tracks the ripple. A bootstrap capacitor large enough for 2 % (about 10 pF from body to source and drain) would load ANT in receive, so it was not tried.
- **Ripple on the TX shifter's output.** 0.21 to 0.28 V at 18 dBm and 0.30 to 0.39 V at 21 dBm, against 0.2 V at 21 dBm (same run). About 2 pF from g_txs to VDDH (87 ohm at 915 MHz, about 3 ns more on the gate edge) should fix it; not tried yet.

## Wire loads of the schematic TX side

Until the TX core is drawn, the TX arms and the TX and ANT blocks carry wire loads scaled from the drawn RX core's capacitance-only extraction (commit 86f35da), as plain capacitors stated beside each device in `xschem/tx_series_arm.sch`, `xschem/tx_shunt_arm.sch` and `ip/mikstak.spice`:

| load | drawn RX core | scaling | TX series (2.52 mm) | each TX shunt device (750 um) |
|---|---|---|---|---|
| finger metal across the device (C_ds) | 459 and 452 fF across each 2.496 mm stack device, 156 fF across the 765 um shunt | 0.18 fF/um (stack), 0.20 fF/um (shunt) | 0.454 pF | 0.150 pF |
| gate wiring to drain and to source | 148 and 136 fF a stack device, 46 fF a side on the shunt | 0.058 fF/um a side | 0.146 pF a side | 0.044 pF a side |
| pad-side plate of the blocking capacitor | 294 fF from the RX pad to VSS (20 MIMs of 30 x 30 um) | same array | 0.29 pF at TX and at ANT | |

- **The TX side had none of the layout's loads (review G6).** Cause: only six top nets carried routing estimates, while the drawn core shows finger metal, gate wiring and a pad plate of the same order as the devices' own capacitance. Fix: the loads above. Their cost on the stand-in (`signoff sim signoff/standin.toml sp_tx sp_rx`, five corners, 2026-12-24 08:00 UTC, against the run of ac30ad4): TX loss 0.833 to 1.061 dB and RX loss 1.408 to 1.859 dB at ss_hot, isolation 30.71 to 30.88 dB; return loss at ANT 9.7 dB in transmit and 8.0 dB in receive. With the pad plates left out (07:59 UTC) RX loss is 1.726 dB and TX loss 0.852 dB at ss_hot, so the TX series device's off capacitance at ANT's node costs 0.32 dB of receive loss and the two plates 0.13 dB of receive and 0.21 dB of transmit loss. Dead time grows with the gate wiring, 61.1 to 70.0 ns at ss_hot (`deadtime`, tt and ss_hot, 08:01 to 08:05 UTC).

RX loss keeps 0.14 dB to its limit at ss_hot, where the sizing had planned 0.6 dB. The receive path is poorly matched (return loss 8 dB, about 0.7 dB of the loss is mismatch), and the TX series device's width (2.52 mm, chosen for the SP3T's TX loss) now costs the receive throws through its off capacitance. The third throw is sized with these loads in place.

## Tub junctions and the stand-in

- **The sign-off's tub junctions broke current balance.** Cause: the kit's combined models, which the sign-off simulates, give the pw2dn and ps2dn tub junctions `rs = {900*1e-12}`, and ngspice applies it per um^2 of the instance area, so a 2500 um^2 tub gets 3.6e-13 ohm. At that conductance ngspice cannot keep current balance on a floated tub or body: in the first cut tubs averaged 4.1 to 4.3 V under a 3.3 V supply, gates sat at 4.4 V behind 30 kohm, bodies pumped to 2 to 3 V, the junction forward bias read 0.71 V at 18 dBm, and runs were 15 to 57 times slower (review of the first cut, F1). The forward bias, listed as an open design fault at the first landing, was this simulator fault and not the circuit. Fix: the sign-off keeps the kit's models, and `signoff/standin.toml` differs only in the two junctions. `scripts/standin_junctions.py` copies the kit's own subcircuits as `standin_diode_pw2dn` and `standin_diode_ps2dn` with rs at the kit's ngspice-library value (900 ohm.um^2), and the Makefile renames the junctions in copies of the cell netlists. The copies are cells of their own, because signoff looks every subcircuit up among the cells and the kit, and a second definition of a kit name would be ignored.

`make rs-check` shows that the series resistance is the only difference that matters (2026-12-23 04:58 UTC, tt, on the first cut: three-device RX stack, TX shunt before its widening):

| figure | rs = 0 | rs = 900 (stand-in) | sign-off (900e-12) |
|---|---|---|---|
| TX loss (dB) | 0.70669 | 0.70689 | 0.64808 |
| isolation (dB) | 49.097 | 49.098 | 49.109 |
| RX loss (dB) | 1.1992 | 1.1996 | 0.98149 |

Any physical series resistance gives the same small-signal figures within 0.001 dB; the sign-off's figures differ through rounding in the solve, not through the junction's physics.

- **The substrate network changed nothing.** Cause: its resistors sat in parallel with each tub's ps2dn junction, whose anode stayed on VSS (isolation 49.109 against 49.082 dB, review F2). Fix: each arm brings the ps2dn anode of every tub out as a pin (one a tub, because each stacked tub's return sets that stack's share), and the bench's network joins the pins to their tap rings and to each other.
- **The substrate ties could not live in the network's include.** Cause: six decks include `benches/include/switch.spice` without the network's include, and ngspice stops on a repeated element name. Fix: each pin's tie to its tap ring sits in `switch.spice` (1 mohm while the network is off), and `substrate.spice` adds only the paths between tubs. Note that `pi` is not defined in ngspice `.param` expressions; the deck uses 3.1416.
- **The substrate network left floating nodes.** Cause: the first network's inner nodes sat between two capacitors with no DC path, so the operating point failed. Fix: the network between the tubs' own substrate pins gives every pin a DC path; the interim `.option rshunt=1e15` is gone.

## Receive core and its wiring

`layout/rx_core.tcl` draws the RX core (cell `rx_core`, `xschem/rx_core.sch`: the RX series stack, the RX shunt, the RX port's blocking capacitor with its R_SD, and the RX gate shifter) with Magic's own SKY130 generators: 620 x 253 um (156,673 um^2). It holds two 2.496 mm stack devices with one 8 um Ccomp and a 0.765 mm shunt, every RF node on metal4 and metal5 sheets. `signoff/rx_core.toml` runs Magic's and KLayout's DRC, netgen's LVS and Magic's extraction with wire resistance on it, with one row of its own: the RX path's resistance at 915 MHz from ANT's node to the RX pad (stack, blocking capacitor and wiring), held to the architecture's 14 ohm for the stack plus 0.5 ohm of wiring. It reads 5.59 ohm at tt and 9.47 ohm at ss_hot (`make extract-rc`, 2026-12-24 03:47 UTC). Every binding row of both switch configurations simulates a capacitance-only extraction of the core, made through a copy of that configuration without its parasitics line (`make extract`).

The core's tubs and bodies are ports, and their junctions sit in `build/netlist/rx_core_tubs.spice`, which `scripts/rx_core_tubs.py` writes from the GDS: each deep n-well's area and perimeter for ps2dn, and the p-well inside its n-well ring for pw2dn. For the drawn core that is 2864.9 um^2 and 215.2 um of deep n-well and 2647.5 um^2 and 207.0 um of p-well for each stack tub (48.32 x 59.29 um), and 1040.7 um^2, 129.2 um, 911.9 um^2 and 121.0 um for the shunt's (34.10 x 30.52 um). The same script writes the tubs' mean sides for the substrate network. The stack's tubs face over 59.29 um 8 um apart (1.0 kohm), and the shunt's 30.52 um side lies 200 um from the stack (48 kohm).

### Drawing and extraction

- **The drawn shifter was out of date.** Cause: the layout kept the keeper at L 1 um and had no Cdelay after both changed in the schematic; LVS reported the missing capacitor and the unmatched latch_set net. Fix: keeper L 2 um and a 20 um Cdelay right of the shifter, its top plate on latch_set.
- **xschem stopped with exit code 10 on the shifter.** Cause: with symbols beside the schematics (`xschem/xschemrc` adds the folder to the kit's search path), the shifter's symbol gave its pins as inout while the schematic has in and out pins. Fix: the symbol's pins carry the schematic's directions, and the Makefile stops when a netlist says a symbol's schematic is missing.
- **The well capacitances were counted twice.** Cause: Magic gives each tub's deep n-well to the substrate (367 fF a stack tub, 239 fF the shunt's, three-device drawing) and each body's p-well to its tub (326 and 206 fF) as linear capacitors, 2.52 pF in all, while the level above places the junctions that carry them; their tub-to-substrate part would also sit on VSS instead of the substrate pins. Fix: `scripts/rx_core_extraction.py` removes exactly those capacitors and stops if any is not found once; the rest, 8.62 pF of the extraction's 11.15 pF, stays as extracted.
- **The extracted core made the transient benches time out.** Cause: Magic gives each finger as a transistor (1,150 in the three-device core), and stress and deadtime did not finish within their 3 minutes at tt. Fix: the script merges parallel fingers into one device each (widths, areas and perimeters summed, nf the finger count), as ext2spice's own merge does: 18 devices, and both benches finish (stress 1.070 share, deadtime 33.1 ns at tt). Merged and unmerged give RX loss 1.3642 and 1.3559 dB at tt (stand-in, 2026-12-23 12:15 to 12:52 UTC).
- **Probes of the stack's inner nodes changed names.** Cause: the extracted netlist is flat (xseries/n1 becomes xseries_n1), and signoff does not translate schematic-style probes. Fix: the benches probe `xrx_core.xseries_n1` and the like, and the bodies at the level above (`rx_body1`); the schematic view's figures below come from the same decks with those probes written hierarchically for the run.
- **LVS cannot see a tub's own contact.** Cause: Magic extracts no device on a tub. With the tub ring's contact left out (scratch copy, 2026-12-23 about 13:00 UTC), LVS still matched, and the extraction script went on too, because small wiring capacitors between the tub port and vss remained. Fix: the script also stops on any net that only capacitors touch; there it named the four cut-off deep n-wells (`well_n24_16_n29_645_dw` and three more).
- **Magic adds metal4-over-metal3 overlap inside each MIM.** It has no physical counterpart (about 4.5 % of each MIM: 79.0 fF on a 30 um unit), but without it the project's own extraction held 4.7 of Magic's 12.6 pF, under the half that signoff asks of it. It is kept: `scripts/rx_core_extraction.py` finds it between each MIM's plate nets, stops if it is not there and gives the amount in the netlist's header, so the blocking and return capacitors are simulated 4.5 % larger than drawn.
- **The resistance extraction's nets come in pieces.** Cause: Magic names them NET__SUFFIX, joined by wire resistors, and splits each well capacitor over them. Fix: the extraction script matches capacitors by net, removes a split well capacitor whole, and counts a piece as connected when wire resistors reach a device from it.

The three-device core as first drawn against its schematic (stand-in, tt, 2026-12-23 12:15 to 12:52 UTC: `signoff sim signoff/standin.toml BENCH --corner tt` on the extraction, and the same with `--schematic`):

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

With that core the dead time fell from 48.0 to 33.1 ns at tt and to 16.6 ns at ss_hot (20.96 ns at ss_cold; limit 10 ns), same runs. The tight edges are RX to TX: the last RX device's gate-to-channel falls through 0 V 21 to 25 ns before the TX device's rises at ss_cold, while the TX to RX edges keep about 150 ns. Each RX gate carries about 0.33 pF more in the extraction (to a or its drain 143 fF, to its source 132 fF, to the body 55 fF) behind its 31 kohm gate resistor, about 10 ns more on each turn-off.

### Sizing for the SPDT and the SP3T

- **A second copy of the three-device core missed the SP3T's receive loss (review S1).** Cause: three devices cannot close it: with every lever together (n3_2p98_best) it is still 2.09 dB at ss_hot. Two devices give a lower on-resistance for the same off capacitance, because the third device's inner-node, gate and tub loads go away. Fix: the chosen core below. The off stack still shares evenly (1.01 with one 8 um Ccomp). The cost is the off-device swing, 1.12 to 1.17 V peak at 18 dBm against the plan's 1.2 V and about 1.6 V at 21 dBm, where the junctions still hold (`stress` on the schematic core, ss_hot: vj_fwd_v -0.574 V at 18 dBm, -0.212 V at 21 dBm, 2026-12-24). Keeping the 2.5 mm device keeps the stack tubs as drawn. The narrower RX shunt (0.765 mm, floats 61 kohm so that w R C stays at 120) gives up isolation, 31 dB at ss_hot against the 35 dB stretch, for 0.04 dB of RX loss. The 2.52 mm TX series device wins back the TX loss that the second core costs.

One receive core serves both tops, so it was sized by joining block AC runs at 915 MHz into both (`model/sizing.py`, `make sizing`, outside CI). Each block runs alone by AC at the corner: the netlist's TX series and TX shunt arms and dc_block, and each candidate receive core built from the schematic's structure. A candidate carries the drawn core's layout loads scaled per um of device width and the wiring budgets (0.5 ohm on the RX path, 0.3 ohm in each shunt branch). The SP3T's second core joins ANT's node through a route taken as 0.25 ohm and 50 fF (150 x 30 um of metal4 and metal5), its pad into 50 ohm. The join reproduces the whole switch within 0.016 dB (the three-device drawn core against `sp_tx` and `sp_rx` at ss_hot, 1.028 against 1.019 dB and 1.851 against 1.835 dB) and within 0.012 dB with the resized schematic core.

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

The `_loaded` rows put the drawn core's layout loads per um on the TX series device as well, which the TX arms do not carry until the TX core is drawn (review G6). With them the SP3T's receive loss is 2.08 to 2.10 dB at ss_hot, and no candidate meets 1.85 dB. In receive the off TX device loads ANT through the on TX shunt (then three 0.6 mm devices, about 59 ohm) beside the TX pad. This is open for the TX core: a stronger TX shunt, or a TX layout with less drain-source coupling.

The drawn core bears the study out. Joined with the core as drawn and extracted with wire resistance, and with the TX shunt at 750 um, the SP3T gives TX loss 1.139 dB, RX loss 1.815 dB and AUX loss 1.834 dB at ss_hot (1.066, 1.671 and 1.691 dB at ss_cold), with 30.6 dB of TX-to-RX and TX-to-AUX isolation (`signoff sim signoff/standin.toml sizing --corner C -D core=rc` at commit ac30ad4, 2026-12-24 04:51 to 04:53 UTC; the join is 0.011 dB off the whole switch). Every SP3T budget holds, by 0.011 dB on TX and 0.016 dB on AUX at ss_hot. The SPDT gives 0.835 dB and 1.459 dB there.

### RF wiring

- **Narrow RF metal cost 0.6 dB of RX loss and 11 to 14 dB of isolation (review G1).** Cause: the first drawing ran the RX path and the shunt's return in 3 um metal2 trunks, single via2 and via3 rectangles, a 1.2 um metal4 bar over the blocking capacitor, and a 2 um metal1 VSS rail labelled at one end, and the capacitance-only extraction that every row simulates hid it. Fix: every RF node (a, n1, b, ret, rx) on a metal4 sheet with metal5 over it. Each device's drain sheet lies over one half of the device and its source sheet over the other, side by side and never stacked, so n1 is one sheet over the first device's source half, the gap and the second device's drain half. Every row bus is via-arrayed up to its sheet along its whole half. The blocking and return capacitor arrays are fed by metal4 bars along both long sides with metal5 over the whole array, and their bottom plates are joined in metal3 across every gap. The return capacitor is grounded on its own vss strip beside the shunt, labelled there (`joined = ["vss"]` in `signoff/rx_core.toml`).
- **Wide metal added capacitance.** Cause: the sheets over the device halves. The first wide drawing, still with three devices, gave 0.45 to 0.46 pF across each stack device against 0.40 pF, b 0.06 pF more to ground and 282 fF across the shunt against 241 fF: RX loss 1.423 against 1.364 dB at tt (stand-in, 2026-12-24, run not recorded). Fix: metal5 is kept off the neighbouring node's sheet, and the resize to two devices took the loss well below it.
- **The stack's row buses miss their 0.05 ohm.** Cause: about 0.038 ohm a side, from the metal2 crossing between the halves (0.014 ohm), the via arrays and the spreading in the sheets. Narrower halves with more rows would shorten the crossing; metal3 drain strips across the source half would add about 78 fF of drain-source coupling a device. Not changed, since the series path holds its 0.5 ohm.

`make extract-rc` (outside CI) runs the `core_path` bench on both extractions and `scripts/core_wiring.py` prints each branch's difference, then sp_rx and sp_tx with the core extracted with resistance beside the capacitance-only one. The difference is everything Magic's resistance extraction adds, the fingers' local interconnect and contacts included, so the stack and the shunt branch read above their metal alone. Before: the three-device core of commit c53f0e5, both extractions through the present `scripts/rx_core_extraction.py` (`signoff sim` on the stand-in, 2026-12-24 03:39 to 03:41 UTC; the branch figures `core_path` at 02:54 UTC). After: the redrawn two-device core (`make extract-rc`, 03:45 to 03:48 UTC).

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

The two extractions of the redrawn core agree within 0.04 dB of loss and 0.61 dB of isolation at tt and ss_hot.

## Bias, supplies and shifters

- **Divider enable switch too small.** Cause: at W 2 um the enable pfet put mid 1.4 % low (first cut, run not recorded). Fix: W 10 um, 0.3 % low.
- **Wake boost unbalanced.** Cause: the boost leg's nfet had 580 ohm against its pfets' 330 ohm, and mid ended 4.3 % off after the wake (first cut, run not recorded). Fix: two 4 um nfets, two 12 um pfets and 3.5 kohm halves, 0.1 % off at tt and 0.5 % at ss_cold.
- **Supply-good hold spread of 6 to 1.** Cause: a starved 60 um pfet charged the delay capacitor, and its current follows (VDDL - abs(Vtp)) squared across corners: 1.5 to 9.4 us (first cut, run not recorded). Fix: an RC delay of 0.52 Mohm of res_high_po and 1.8 pF, 0.66 to 2.85 us.
- **Supply-good sense stuck half on.** Cause: a diode in the sense device's source set the VDDH threshold, but the sensed node could not fall below that diode, so the clear devices stayed half on. Fix: the threshold shift moved to the gate side, a diode stack mirrored four times.
- **Long channels outside the sign-off's models.** Cause: the level shifter's VDDL sense used a 30 um pfet and supply-good 40 and 60 um devices, while the kit's combined models stop at 20.2 um. Fix: each is a series stack of 15 or 20 um devices with one gate.
- **Junctions forward-biased before WAKE at power-up.** Cause: the divider and its boost leg waited for supply-good's hold, the synchroniser and WAKE, so mid and the port nodes sat at 0 V under 18 dBm, 0.50 to 0.68 V forward on the TX series device (first cut, run not recorded). Fix: bias_en and boost come from a flop cleared only by PD, on from the first clock with PD low, while the arms still wait for WAKE. The boost leg went from 3.5 to 0.9 kohm a side (1.8 mA while on) and the TX shunt's return resistor from 4.3 to 0.55 kohm, so ret_tx follows mid within 40 ns.
- **The TX port was unterminated as the TX arm turned on.** Cause: one shifter's q and qb moved together, and the shunt's short gate RC turned it off about 30 ns before the series device was on, so tx_i saw nearly the 50 ohm source's open-circuit swing (9 V peak to peak) and the series body rose 0.7 V (first cut, run not recorded). Fix: qb's fall is held back about 90 ns (0.8 pF on latch_set, keeper L 2 um), so each shunt holds its port until its series arm is on; qb still rises at once, which keeps the break before make.
- **The boost leg pulled a charged mid down (review V1).** Cause: the bias and boost shifters were the arms' cell, whose qb falls about 90 ns late, so the boost nfets (on q) turned on 90 to 160 ns ahead of the pfets (on qb). `boost_pd` (stand-in, ss_hot, 2026-12-23 12:45 UTC, the design before the fix) gave mid 1.43 to 0.88 V after a 1 us PD pulse (mid_dip_v 0.554 V; 0.577 V at tt), and `boost_brownout` (12:49 UTC) mid 0.255 V below VDDH/2 after supply-good's reset. Fix: the bias and boost shifters are `level_shifter_bias`, the same cell without Cdelay and with both keepers at L 1 (qb falls 2.6 ns after its input at tt, `level_shifter_bias` block bench), and inside `mid_divider` the boost nfets take their gate from boost_hb through a skewed inverter on VDDH (W 0.42/L 1 pfet, W 2/L 0.5 nfet, threshold near 1 V, below the pfets' VDDH - abs(Vtp)), so they turn on after the pfets and off before them. After: mid_dip_v 0.008 V at ss_hot (12:42 UTC) and 0.009 V at tt; in the brown-out mid stays 0.096 V above VDDH/2. `level_shifter`, drawn in the RX core, is unchanged.
- **The boost had no bound outside WAKE (review V2).** Cause: with VDDH held at 2.2 V (below supply-good's 2.41 V trip at tt) the boost leg drew 772 uA for as long as it lasted (`boost_hold`, tt, 2026-12-23 11:58 UTC, design before the fix), and with CLK held low after power-up bias_q had no clear (seq_sim: bias and boost unknown, 20 failures a view). Fix: supply-good gives present, a NOR on VDDL of two early senses (VDDL above about 0.95 V, the level shifter's sense; VDDH above about 0.73 V, an nfet on VDDH against two L 15 pfets), which clears bias_q and the boost's bound; in reset the boost stops after 128 clocks (4 us, supply-good's longest hold of 3 us and the synchroniser). After: `boost_hold` 8.7 uA at tt, 7.6 to 10.1 uA at the five corners; seq_sim 0 failures.
- **present at supply-good's trip starved the power-up.** Cause: the first form of present was the NOR of supply-good's own down signals, so bias and boost waited for VDDH 2.41 V (tt) and VDDL 1.40 V, 200 to 450 ns later than before, and the tone met an uncharged mid: startup_junction 0.524 V at ss_cold and 0.492 V at tt (`powerup`, 2026-12-23 12:16 to 12:25 UTC). Fix: the early senses and the time bound above, 0.269 V at ss_cold and 0.145 V at tt, overlap 0 (12:33 to 12:41 UTC).
- **The brown-out deck at 2.2 V did not trip supply-good at ss_hot.** Cause: the trip there is 2.17 V (`supply_good` block bench, ss_hot), and from 1.8 V it still takes 3.5 us to trip (weak hold current so near the threshold). Fix: `boost_brownout` dips VDDH to 1.8 V for 4 us.
- **The brown-out forward-biases the TX series junction whatever the boost does.** Cause: at VDDH 1.8 V under 18 dBm, once supply-good resets the sequencer the TX arm turns off and its shunt's gate, at 1.8 V, cannot hold the port: tx_i swings -2.7 to 6.7 V and the series body's junction to tx_i reaches 0.556 V at ss_hot (0.547 V before the V1 fix; 0.562 V in a trial where present, at the trip, kept the boost off throughout). Not fixed: it is outside the supply range and not the boost's doing, and keeping a shunt on hard enough at low VDDH would need a gate drive that the switch supply cannot give there. The datasheet states it as a restriction of the operating conditions (RF power off before VDDH leaves its range).

The three benches of V1 and V2 on the stand-in with the extracted RX core (`signoff sim signoff/standin.toml boost_pd boost_brownout boost_hold -j 5`, 2026-12-23, 15:18 to 15:24 UTC; 27 core-minutes). mid_dip_v is mid's dip in the microsecond after the boost turns on, below its level there or below VDDH/2 where VDDH has fallen (negative: mid stays above). Each figure is a stretch row of the project's own in each configuration (boost_pd_mid_dip, boost_pd_junction, boost_brownout_mid_dip, boost_hold_current), and the goals in `signoff/benches.toml` bound them: 0.1 V on each mid_dip_v, 0.3 V on boost_pd's vj_fwd_v and 30 uA on vddh_ua.

| corner | boost_pd mid_dip_v | boost_pd vj_fwd_v | boost_brownout mid_dip_v | boost_brownout vj_fwd_v (open) | boost_hold vddh_ua |
|---|---|---|---|---|---|
| tt | 0.009 V | -0.276 V | 0.012 V | 0.669 V | 8.7 |
| ss_hot | 0.008 V | -0.049 V | -0.100 V | 0.556 V | 7.6 |
| ss_cold | 0.008 V | -0.106 V | 0.022 V | 0.767 V | 8.2 |
| ff_hot | 0.012 V | -0.179 V | -0.008 V | 0.518 V | 9.5 |
| ff_cold | 0.009 V | -0.435 V | 0.057 V | 0.751 V | 10.1 |

With the schematic RX core (runs of 12:42 to 13:13 UTC) the figures were within 0.04 V of these (ss_hot's boost_pd vj_fwd_v -0.015 V, ff_cold's boost_brownout mid_dip_v 0.061 V). Before the fix (design of commit 4e57500, same benches): boost_pd mid_dip_v 0.554 V at ss_hot and 0.577 V at tt, vj_fwd_v +0.065 V at ss_hot; boost_brownout mid_dip_v 0.255 V and vj_fwd_v 0.547 V at ss_hot; boost_hold 772 uA at tt (at ss_hot, 2.2 V is above the 2.17 V trip and the switch woke normally: 7.7 uA). The other rows after the change, at tt unless said (same runs): startup_junction 0.145 V (0.269 V at ss_cold), overlap 0; dead_time 48.6 ns; rx_settle 586 ns; power 53.5 uW a state; seq_sim 0 failures; the `level_shifter_bias`, `level_shifter`, `mid_divider` and `supply_good` block benches pass (crossings configuration, tt). Under the sign-off's tub junctions none of the three finished in its limit at tt (`signoff run` on a scratch configuration of the four stretch rows, tt, 2026-12-23 15:14 to 15:18 UTC), so the sign-off runs them at tt alone and its goals are pending (`signoff/pending`).

`make crossings` (outside CI) runs the block benches and the two S-parameter benches at the crossings that the five sign-off corners leave out, slow transistors with low passives (ss_cold_rc_low) and fast transistors with high passives (ff_hot_rc_high), and again at ss_cold, ff_hot and tt. Every block bench passed its own limits there (run of 2026-12-23, 08:17 UTC, on the design of that morning's CI run, tub junctions as in the stand-in):

| corner | shifter q rise / held-back qb fall (ns) | divider current (uA) | mid error (%) | boosted wake (us) | supply-good hold (us) | TX loss (dB) | RX loss (dB) | isolation (dB) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_rc_low | 2.09 / 92.9 | 14.5 | -0.35 | 2.58 | 0.81 to 2.23 | 0.933 | 1.575 | 47.88 |
| ff_hot_rc_high | 1.89 / 107.4 | 9.7 | -0.28 | 2.05 | 1.14 to 2.14 | 0.759 | 1.275 | 47.01 |
| ss_cold | 2.09 / 116.6 | 10.9 | -0.26 | 2.72 | 1.45 to 2.85 | 0.863 | 1.479 | 47.35 |
| ff_hot | 1.89 / 85.7 | 12.9 | -0.37 | 1.72 | 0.66 to 1.66 | 0.827 | 1.367 | 47.39 |
| tt | 1.80 / 87.1 | 12.9 | -0.28 | 2.07 | 1.02 to 2.08 | 0.718 | 1.198 | 49.11 |

The divider's 14.5 uA at ss_cold_rc_low is its highest; the architecture allows 15 uA at tt.

The shifter's block bench now drives its input from a sky130_fd_sc_hd__buf_2 on VDDL, as the sequencer does, and loads q and qb with the TX arms' own gate networks (the series arm on q, the shunt's three gates on qb, their RF nodes at mid), in place of 0.5 pF loads. A sixth crossing, ss_cold_vddh_high (ss, VDDH 3.6 V, VDDL 1.62 V, -20 C), sets the shifter's weakest input against its strongest latch. Every block bench and sp_tx, sp_rx pass at all six crossings (`make crossings`'s benches, 2026-12-24 08:02 to 08:06 UTC). The shifter's figures (delay is the slower of q's edges and qb's rise; limits 20 ns, 20 ns, 40 to 250 ns, 60 ns and 1 uA):

| corner | delay (ns) | edge (ns) | held-back qb fall (ns) | qb fall edge (ns) | static (uA) |
|---|---|---|---|---|---|
| ss_cold_rc_low | 12.43 | 15.11 | 100.0 | 37.0 | 0.094 |
| ff_hot_rc_high | 8.48 | 11.91 | 113.4 | 55.6 | 0.489 |
| ss_cold_vddh_high | 15.50 | 11.53 | 92.7 | 38.1 | 0.507 |
| ss_cold | 13.34 | 12.23 | 122.6 | 40.7 | 0.274 |
| ff_hot | 6.46 | 16.53 | 92.7 | 48.9 | 0.168 |
| tt | 8.90 | 10.90 | 91.6 | 41.2 | 0.295 |

- **The crossings simulated a stale core.** Cause: `benches/blocks/crossings.toml` still named `build/extracted/rx_core.own.spice` after the extraction moved to `build/extracted/c/`. Fix: it names the capacitance-only extraction, as the stand-in does.

## Benches and their bounds

- **Operating point in the wrong state.** Cause: a failed operating point silently becomes a transient one, and the sequencer's latches then settle anywhere. Fix: every steady bench checks the arms, shunts and mid after `op` (`benches/include/state.ngs`) and stops with an error otherwise; the sequencer's transistor netlist gets nodesets from a gate-level Icarus snapshot (`scripts/nodeset_seq.py`).
- **Mid drifted under RF.** Cause: `reltol=5e-3`. The large-signal benches showed mid falling from 1.650 to 1.602 V within 1 us at 18 dBm, bodies at +0.17 V, tubs 0.2 V under VDDH and the TX gate 60 mV above its driver; applied to tens of mA of RF current, that reltol leaves microamps of false DC current on every floated gate, body and tub. With mid forced at 1.65 V the current it had to supply fell from 12.0 uA at 5e-3 to 2.6, 0.96 and 0.26 uA at 1e-3, 1e-4 and 1e-5 (first cut, run not recorded). Fix: the large-signal benches run at 1e-5 from the operating point, where mid holds within 0.01 mV over 1.5 us. The residual DC is physical: the gate and body ripple modulate the TX series device's resistance, which rectifies about 17 mV across it, and about 2 uA circulates from mid through the two port resistors with no net current into mid.
- **P1dB was the sweep's last step.** Cause: the post script printed the last step's power. Fix: it reads each step's available power from the deck, interpolates the first 1 dB drop, and prints the sweep's top as a bound, with a note, when the gain never drops 1 dB.
- **The P1dB sweep's step collapses above its top.** Cause: near 27 dBm the then 1.5 mm TX series tub swung from -0.62 to 8.1 V (it follows the floated body), its junction to the substrate conducted on the negative peaks, and ngspice's step collapsed ("timestep too small") with gear integration, smaller steps or reltol 1e-4 alike. With the 2.52 mm device the same happens at 26 dBm and ss_cold (node sub_tx_series, 492.6 ns, stand-in, 2026-12-24). With the 1.5 mm device the gain had dropped 0.05 to 0.19 dB at 26 dBm at the five corners, and the sweep ended there. Fix: the sweep ends at 25 dBm, where every corner has dropped less than 1 dB (0.11 dB at ss_cold), so P1dB is a bound of 25 dBm.
- **Dead time read both arms on during the VDDH-first ramp.** Cause: with the supplies or mid down, the gates sit up to 20 mV above their channels, so a 0 V rule counts both arms as on. Fix: edges are timed at 0 V, but an excursion counts only where it reaches 0.1 V, at which the 1.5 mm device still has about 1 Mohm of channel at ff, 85 C.
- **An off gate's RF ripple read as on.** Cause: under 18 dBm an off series gate rides +-0.17 V around its channel. Fix: the power-up bench averages gate-to-channel over one period of the tone.
- **The settling reference moved 0.28 dB at ff_cold.** Cause: with 0.5 ns steps there were four points a period of the tone. Fix: 0.1 ns steps, and the reference holds within 0.001 dB.
- **The power-up bench could not start the tone with VDDH at 0.** Cause: ngspice's step collapses at the first forward bias of a tub junction, whatever the options. Fix: the tone follows the supply ramps.
- **The large-signal benches cannot finish under the sign-off's models.** Cause: the kit's tub junctions (above). At reltol 1e-5 harm and one mismatch sample each ran 30 minutes at tt without a figure (first cut, run not recorded). Fix: the benches are bounded by count (below), and the rows stay pending with a 'tool:' reason.
- **The boost goals were never measured.** Cause: the goals named the benches' figures (boost_pd.mid_dip_v and the rest), but signoff runs no bench that no row names: CI's run of 2026-12-23 14:27 UTC printed "not run, as no row uses them: ron, boost_pd, boost_brownout, boost_hold", the stand-in's goals ended in ERROR with no figure, and the Makefile let the stand-in's exit 1 through, so CI was green, while the sign-off's pending reasons spoke of time-outs that no CI run had met. Fix: each figure is a stretch row of the project's own (five corners on the stand-in, tt on the sign-off, where none finishes), the goals bound the rows' figures (spec.boost_pd_mid_dip and the rest), and `make test` stops on a stand-in miss that is not on the pending list.
- **Two runs of one bench share a folder.** Cause: `signoff sim` refused the second powerup corner ("another run is using build/signoff/standin.sim.powerup"). Fix: a second corner takes `--out`. A post script run outside make also failed for scipy: signoff sim needs `build/venv/bin` on PATH, as the Makefile sets it.
- **The P1dB sweep had no step between 16 and 20 dBm.** Fix: 8 and 12 dBm, then 1 dB steps from 16 to 25 dBm, so 18 dBm is a step of its own (12 steps, 655.7 ns). At 18 dBm the gain has dropped 0.004 (ff_cold) to 0.025 dB (ss_cold) from the 8 dBm step, and 0.016 to 0.103 dB at 25 dBm (stand-in, 08:06 to 08:10 UTC).
- **`make` ran its benches one after another.** Cause: a shell loop, 20 min 52 s on a clean clone (23.5 CPU minutes). Fix: each bench is a make target of its own (`sim-BENCH`), run side by side with one ngspice thread in its own folder, so `make` waits for its slowest bench.
- **Bench limits in minutes made the verdict depend on the machine's load (review G7).** Fix: the counts below.

Every transient bench bounds its work by counts of accepted time points (`benches/include/bound.ngs`, which each deck sources after setting its counts). After a tenth of the stand-in's most points over the five corners, a run must have reached half the least simulated time that the stand-in reached there, or it stops with `error: BENCH: N time points reached only T s` and exits 1. It may then take twice the stand-in's points in all. A deck with several runs bounds each (p1db's two networks, stress at 18 and 21 dBm, power's two states). The minutes in `signoff/benches.toml` only back the counts up, at three times the stand-in's slowest run. power keeps none, because it finishes under the sign-off's models in about five and a half minutes at tt.

In ngspice 45 batch mode, `stop after N` pauses at the Nth stored point, the one at t = 0 included, and the count runs on through `resume`, which continues the paused run with its state kept (the record equals an uninterrupted one point for point). Points before a `tran`'s tstart are neither stored nor counted, so settle saves its two nodes from t = 0. `delete all` drops every save as well, so a deck that runs `tran` again sets its saves again, and a stop that is never reached would pause the next `tran`.

| bench | most points (corner) | first check | reached there (corner) | cap | minutes (slowest stand-in run) |
|---|---|---|---|---|---|
| p1db | 40645 (ss_cold, network 1) | 4064 | 73.53 ns (ff_hot, network 1) | 81290 | 6 (100 s) |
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

p1db's counts come from the twelve-step sweep (`signoff sim signoff/standin.toml p1db`, five corners, 2026-12-24 08:06 to 08:10 UTC, 77 s at the slowest corner). The other counts come from stand-in runs of the three-device core at the five corners (`signoff sim signoff/standin.toml BENCH --corner C`, 2026-12-24 02:49 to 03:59 UTC). Bounded and unbounded, all 55 bench-corner pairs gave the same figures to the last printed digit. The redrawn two-device core stays inside every bound (for example p1db 33200 points at ss_hot, deadtime 98233 at tt, settle 110945 at tt, in the stand-in's run of 04:05 UTC).

Under the kit's tub junctions at tt each bench stops at its first check (`signoff sim signoff/mikstak.toml BENCH --corner tt`, 2026-12-24 03:24 to 03:41 UTC):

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

- **The first check came too late for the longest benches.** Cause: under the kit's junctions a point costs 8 to 20 ms, so the four longest benches took 2 to 6 minutes to reach a check placed at a tenth of their points. Fix: powerup and settle, which run at five corners, check once more at 5000 points (`bound_early` in `bound.ngs`), against half of the 0.48 us that the stand-in reaches there at every corner (its records of the 2026-12-24 04:51 UTC run). Under the kit's junctions they now stop there within about a minute, settle at 0.190 us and powerup at 0.147 us (`signoff sim signoff/mikstak.toml`, tt, 06:25 UTC). A check at 2000 points does not serve, because both configurations reach about 0.18 us there before the kit's junctions slow the step; at 5000 points the boost benches still reach 0.242 us against 0.240 us asked, so they keep the single check (they run at tt alone in the sign-off). With the stand-in the early check leaves rx_settle at tt unchanged (540.009 ns).

The block benches of the crossings (`benches/blocks/crossings.toml`, outside CI) are bounded the same way, sized on its five corners (2026-12-24 05:21 to 05:30 UTC): level_shifter 2092 points, 1.513 us reached at the first check (2086 points and 1.517 us with its new drive and loads at the six crossings, 08:03 UTC); level_shifter_bias 2098 and 1.502 us; mid_divider 1556 and 9.92 us; supply_good 2607 and 3.76 us. Bounded and unbounded they print the same figures at all five corners (05:30 to 05:34 UTC). `benches/blocks/seq_spice.sp` and `seq_cosim.sp`, which no configuration runs, are not bounded.

`.ci/run` on a clean clone with an empty HOME took 36 min 32 s with the stand-in's and the sign-off's runs side by side on four cores each (commit f23adcd, 2026-12-24 05:18 UTC; the stand-in's boost benches ran last on four cores while the other four idled), 29 min 06 s with each run free to use every core (e131bee, 05:55 UTC), and 23 min 43 s with the early check for powerup and settle (146726c, 06:27 to 06:51 UTC, 163 core-minutes), each ending rc 0 with rx_core SIGNOFF PASS, the stand-in SIGNOFF OPEN on the third throw's rows alone and the sign-off SIGNOFF OPEN.

## Sequencer

`make flow` takes `rtl/seq_bbm.sv` through the stock OpenROAD flow (`logic/flow.sh`, `logic/config.mk`, `logic/seq_bbm.sdc`) into `build/flow`, and the `seq_flow` bench (`logic/seq_flow.sh`) times the routed database at the flow's slow and fast Liberty corners, one at a time.

- **Co-simulated clock edges corrupted the flops.** Cause: between its thresholds an XSPICE input bridge reports unknown, so each clock edge reached Icarus as 0, x, 1, and the kit's flop primitives load x wherever D differs from Q. Fix: the co-simulation wrapper holds the last clean level through x, as a Schmitt input would.
- **A dead time of zero clocks is 256.** Cause: DEAD_CLOCKS - 1 wraps in the 8-bit counter. Fix: the planted fault skips the DEAD state instead of setting its length to zero.
- **A gate on PD broke the co-simulation.** Cause: a sequencer output that moved in the same step as its input gave "time reversal in Icarus Shim VPI" at each PD edge. Fix: it is driven from a flop.
- **The RTL bench saw no clear at t = 0.** Cause: an edge-triggered clear does not fire for an input that starts low, so with supply-good's outputs low from t = 0 the RTL flops stayed unknown while the gate netlist's cleared. Fix: the bench starts supply-good's outputs unknown and drives them low 1 ns later, as a supply-good that is still powering up would.
- **An unreset counter gave the gate netlist an unknown boost at the first clock.** Cause: the boost bound's flops, cleared only by a clock, met bias_q's rise on the same edge. Fix: present clears them asynchronously (dfrtp, which the nodeset script also maps).
- **Power rose 5.4 uW.** Cause: the boost bound's nine flops are clocked at 32 MHz throughout and supply-good has two more sense paths: 53.5 uW in each state at tt (`power`, 2026-12-23 12:56 UTC), against 48.1 uW before and 130 uW allowed. supply-good's static current went from 0.33 to 0.56 uA at tt (limit 1.5). Not changed: the row holds.

The flow and its bench met these failures:

| failed | cause | fix |
|---|---|---|
| openroad stopped on signal 11 in `sta::max_fanout_violation_count` | in OpenROAD 26Q2 the count crashes unless a fanout report has run in the session first (seen, not traced further) | `logic/seq_flow.tcl` runs `report_check_types -max_slew -max_capacitance -max_fanout` first, which also shows that each limit exists |
| the parasitics check found one unannotated driver, `clkload0/X` | the clock tree's dummy loads have an output with no net, so `6_final.spef` holds nothing for it | an unannotated driver passes only when it drives no net |
| ORFS stopped with "No rule to make target 2_1_floorplan.sdc" in CI | `make test` ran the flow beside the tests and the RX core's run with -j3, and the jobserver reached ORFS's own make through MAKEFLAGS | `logic/flow.sh` unsets MAKEFLAGS before it calls ORFS; `make -j3 flow` on a clean clone then finished in 87 s |

### Sequencer power

The `power` bench simulates the whole IP with the sequencer as transistors and averages each supply's power over four whole periods of the 32 MHz clock from 20 ns. The sequencer's cells are copies of the kit's, named `seq_sc_hd__*`, with ad, as, pd and ps on every transistor by the formula of the kit's xschem symbols (`scripts/netlist_seq.py`). The `seq_flow` bench also runs OpenSTA's `report_power` on the routed design at tt with every register and input held at its steady transmit or receive level, and the clock gate's output quiet while its enable is low.

- **The sequencer's power was read low (review G5).** Cause: the kit's cell netlists carry no junction areas and the simulated netlist has no clock tree or wiring. Before (commit 86f35da, `signoff sim signoff/standin.toml power --corner tt`, 2026-12-24 08:01 UTC) the power rows read 53.486 and 53.485 uW; through the whole-period window 52.615 uW, of which VDDL drew 8.04 uW. With the junction areas (08:12 UTC) the rows read 53.780 and 53.779 uW and VDDL 9.203 uW; with the clock stopped VDDL draws 0.510 uW, so the sequencer's clocked power in the netlist is 8.69 uW. `report_power` on the routed design gave 48.32 uW in either state (08:26 UTC), a factor of 5.6 above it. Fix: the netlist's junctions and the routed figure beside the bench's in the datasheet; the difference is explained below and the clock tree was made lighter.
- **Where the factor came from.** Energy a clock from single-cell decks (ideal clock edge, D and Q static, tt): dfrtp_1 16.6 fJ in the kit's netlist, 19.2 fJ with the formula's junctions, 42.7 fJ in Magic's extraction of the kit's own layout, 41.1 fJ in the Liberty; clkbuf_8 less its load 65.7, 81.0, 89.8 and about 85 fJ. The junctions add about 15 %, and most of the flop's missing energy is the wiring inside the cell layout (about 14.8 fF), which no formula gives. The 48.3 uW split as 8.7 uW that the netlist sees (13 clocked flops and the clock gate), 8.9 uW of in-cell wiring of the 13 flops, 22.4 uW inside the clock tree (eight clkbuf_8 and a load cell) and 8.2 uW of clock-net switching (about 23 fF of wire, 26 fF of buffer inputs, 26 fF of flop and clock-gate pins). In the bench the flops' clock pins are charged by the clock source through 50 ohm and not by VDDL.
- **The stock clock tree was an H-tree for thirteen sinks.** Cause: ORFS's default buffer inference used clkbuf_8 at the root and clkbuf_16 at the sinks, 65 % of the sequencer's power. Fix: `logic/config.mk` gives CTS one cluster of the smallest clock buffers (clkbuf_1, clkbuf_2). The clock tree went from 31.43 to 16.09 uW and the sequencer from 48.32 to 32.94 uW, with setup slack 3.524 ns and hold slack 0.229 ns and no violation (`signoff sim signoff/standin.toml seq_flow`, 08:50 UTC). With the routed figure in place of the netlist's 8.7 uW, the IP draws about 78 uW in each state against 130 uW.
- Not done: a power bench with the routed clock tree and wiring. It would take the routed netlist with each net's capacitance from the flow's SPEF and cell copies extracted from the kit's layouts, and would make the power bench depend on the flow.
- Open: `benches/blocks/seq_spice.sp`, which no configuration runs, prints "FAIL wake: boost not on the second clock edge after release" with the netlists before and after the junction areas; it has not been traced.

## The model

The model bench (`python3 -m model`) holds each device by the seed design's equations 2 to 4 with C_ds the layout's drain-to-source capacitance: the extraction's on the drawn RX core (459, 452 and 156 fF) and the estimate stated beside each schematic TX device (454 and 150 fF). Each node's load comes from a block run that probes every node, as the current to ground with all nodes at one voltage, so it holds only floats, tubs, R_SD and wiring. Every device and capacitor of the arms is closed form. The bench simulates the whole switch in each state for its own reference, and a second receive core at ANT gives the SP3T's figures.

- **Isolation 3 dB above the bench's (review G2).** Cause: C_ds was BSIM4's intrinsic `cds`, about -4e-23 F off, while the drawn device has 0.4 to 0.46 pF of finger metal across it. The older notes blamed the inner-node loads, which was wrong. With C_ds set to zero on the netlists of commit f53d245 the model gives 39.18 dB isolation, 0.789 dB TX loss and 1.204 dB RX loss at tt, and with the layout's C_ds 34.25, 0.903 and 1.543 dB, against the benches' 34.47, 0.901 and 1.512 dB (`signoff sim signoff/standin.toml model`, 5 corners, 2026-12-24 08:10 UTC, beside `sp_tx sp_rx stress`, 08:04 to 08:06 UTC). Fix: C_ds from the netlist's capacitance between each device's drain and source.
- **The shunt arms' equations cancelled (review G3).** Cause: each shunt's fitted admittance was subtracted from its AC run as a node load and added back, so ten times every RX shunt term moved no figure. Fix: node loads are each node's current to ground with all the block's nodes at one voltage, and the arms stay closed form. `tests/test_model.py::test_a_shunt_term_moves_the_isolation`: ten times the RX shunt's R_on drops the isolation by about 14 dB.
- **The model's shares named the wrong device (review G4).** Cause: each inner node got the core's port load twice, which gave RX stack shares of 1.425, 0.953 and 0.624 at tt. Fix: inner nodes take their own loads from the run that probes them (for example 80 fF and 0.10 mS at each TX shunt inner node and 164 fF at xseries_n1). The shares now agree with stress within 0.002 at every corner (the datasheet's table), and the compression figure is named `model_first_limit_dbm`, as it is not a 1 dB point: the RX series device at the ANT end, 28.59 dBm at tt and 28.05 dBm at ss_hot.
- **The model missed its row after the TX side's wire loads (0.40 dB at tt).** Cause: the schematic's new Cds estimates were plain capacitors that the model did not read. Fix: C_ds and the gate and body wiring are read from the netlist's plain capacitors. The sizing study's own join check failed the same way (0.207 dB, without the pads' plates) and is back within 0.005 dB at tt, as both take the top's wiring from one function.
- **The model bench stopped at its first whole-switch run in CI.** Cause: its whole-switch decks include the benches' held logic, whose sky130_fd_sc_hd__buf_2 had reached the bench only through the sequencer's netlist; once the sequencer's cells became its own `seq_sc_hd__*` copies, ngspice found no buf_2 (`.ci/run` on a clean clone of 0e276b8, 2026-12-24 09:27 UTC, SIGNOFF FAIL on model_rx_il in both configurations). Fix: the model and sizing benches list the kit's buf_2 among their cells.
- **The model's P1dB was 21.5 dBm at tt** against the stand-in's sweep, which does not compress by 26 dBm. The first limit for the on TX series device was its saturation current at Vgs = VDDH/2 (73 mA at tt). Its gate is floated, so it rides the mean of drain and source, and the channel pinches off at the drain end only when half the swing takes the gate-drain voltage below threshold. Fix: the limit is 2 (VDDH/2 - V_th) of drain-source swing.

The model's isolation is 0.08 to 0.36 dB below the bench's and its TX loss within 0.011 dB at every corner. The residuals at tt give the reason: the off devices hold about 48 fF more across the TX series device and 20 to 70 fF more at the off stacks' nodes than the block runs show. On the on devices the closed form's R_on (from the op's gds) is about 4 % under the AC value, which costs under 0.01 dB.

The SP3T joined from today's blocks misses its rows, as review S1 expected: TX 1.256 dB, RX 1.945 dB and AUX 1.965 dB at tt, 1.448, 2.339 and 2.359 dB at ss_hot, isolation 34.61 and 30.90 dB (the model bench, stand-in, 08:10 UTC). The block-Y join of the same netlist (`make sizing`'s study, tt) gives 1.247, 1.908 and 1.928 dB. The third throw must be sized anew with the TX side's wire loads in place.
