Design review
=============

The record holds seven reviews: two of the plan, before and during the first
cut, then one each of the first cut, the changes after it, the drawn RX core,
the built design and the third throw's plan. Each case held for the design as
it stood when it was reviewed. The tables give the failing case, how much it
mattered, what changed, and the test or run that covers it. Figures and the
state of each test are in ``doc/review.md``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The tub's junctions to the substrate load each stacked device's body,
       so the signal-side device of a three-stack takes about half the swing
       (share 1.45 to 1.70 against 1.4).
     - High
     - pw2dn and ps2dn at the drawn tub area and perimeter in every switch
       unit; graded compensation capacitors across the first two devices of
       each stack.
     - ``stress``: share_max and per-device shares
   * - R2
     - Gate and body floats of about 1 kohm shunt the RX path (about 3 dB loss)
       and ripple the on device's gate (H2 about -35 dBc).
     - High
     - Rg, Rb and Rw of 30 kohm and more, carried in the loss budgets.
     - ``stress``: on-device ripple; ``sp_rx``; ``harm``
   * - R3
     - A pfet divider switch gated by an active-high enable is off in TX and
       RX, so mid falls to 0.
     - High
     - The switch is gated by en_hb, the bias shifter's inverted output.
     - ``sp_tx``, ``sp_rx``: operating-point check of mid
   * - R4
     - An RX shunt of half the TX width gives 16 to 22 ohm and 28 to 35 dB
       isolation.
     - Medium
     - RX shunt 1.5 mm with a 72 pF return capacitor.
     - ``sp_tx``: iso_db
   * - R5
     - On-resistance was taken without the body effect, about 40 % low.
     - High
     - TX series 1.5 mm, RX series 3 x 2.5 mm, DC blocks 36 pF.
     - ``sp_tx``, ``sp_rx`` at ss_hot; ``ron``
   * - R6
     - Port charge drains through 50 kohm into 20 pF blocks for over 1 us, and
       a wake sized on Cmid alone leaves mid short at the first 18 dBm burst.
     - High
     - R_SD of 20 kohm inside the stacks and 4 kohm at the ports; a wake-boost
       leg and 256 wake clocks.
     - ``settle``; ``mid_divider`` block bench
   * - R7
     - VDDH before VDDL lets both cross-coupled shifters rise, so both series
       arms turn on.
     - High
     - A VDDL-sense pull-down in each shifter; one state register decoding
       tx_on and rx_on.
     - ``level_shifter`` block bench; ``seq_sim``; ``deadtime``
   * - R8
     - The series shifter's output carries the gate's RF with a 1 kohm float.
     - Low
     - Covered by the 30 kohm floats of R2.
     - ``stress``: pp_q_txs_v
   * - R9
     - Twenty flops clocked at 32 MHz take 35 uW against 15.
     - Medium
     - A clock gate stops every flop but the synchronisers in steady TX and RX.
     - ``power``

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - PD is the sequencer's only reset and may stay low at power-up. With
       VDDL first, WAKE ends before VDDH comes and an arm turns on with mid
       near 0 V; with VDDH first, the state register wakes in any code.
     - High
     - A supply-good cell that needs both supplies clears the sequencer, and
       holds it for 0.66 to 2.85 us after both are up, so WAKE follows every
       power-up.
     - ``supply_good`` block bench, both orders; ``seq_sim``; the whole-switch
       run through both supply orders is open
   * - 2
     - Only one row runs on the extracted RX core, so the binding rows stay on
       its schematic, where the layout's wiring capacitance is missing.
     - High
     - Once the core is drawn, its extracted netlist goes into every
       whole-switch bench; its own configuration keeps DRC and LVS.
     - Not built yet (``signoff/pending``)
   * - 3
     - Port nodes drain through 20 kohm into 36 pF (720 ns), and the settle
       bench reads the final loss from the end of its own record.
     - Medium
     - Port R_SD of about 4 kohm; the final loss comes from a second switch
       that sits settled in receive from the start.
     - ``settle``

Review of the first cut
-----------------------

Held on the first landing of the whole switch at the typical corner, with
the benches rerun whole and reduced to the TX series arm, current probes on
every body and tub branch, and the tub junctions' series resistance varied
alone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The kit's combined models give the pw2dn and ps2dn tub junctions a
       series resistance of 900e-12 ohm.um^2, so a 2500 um^2 tub has
       3.6e-13 ohm. ngspice then loses current balance on the floated tubs
       and bodies: tubs average 4.1 to 4.3 V with a 3.3 V supply, bodies
       pump to 2 to 3 V, and junction_fwd reads 0.71 V. Small-signal loss
       reads low too (RX 0.98 against 1.20 dB at tt).
     - High
     - The sign-off keeps the kit's models. A stand-in configuration runs
       the same cells, benches and rows with the project's own copies of the
       two junctions at the kit's ngspice-library resistance (900 ohm.um^2).
       Rows whose figures differ, or whose benches cannot finish under the
       kit's models, stay pending with a 'tool:' reason.
     - ``make rs-check`` (rs at 0 and at the library's value); both
       configurations in CI
   * - F2
     - The substrate network sat in parallel with each tub's own ps2dn
       junction, which stayed tied to VSS, so it could not act (isolation
       49.109 against 49.082 dB).
     - Medium
     - Each arm brings its tub-to-substrate junction's anode out as a
       substrate pin. With the network off the pins join VSS; with it on they
       meet the substrate contact and each other through resistances
       estimated from the floor plan.
     - ``sp_tx`` and ``p1db`` with the network, and once at ten times its
       resistance
   * - F3
     - Records began 42 to 82 ns after the operating point, against gate and
       body time constants of 75 to 135 ns and about 15 us for mid. The P1dB
       steps lasted 8.7 ns, and the figure printed was the sweep's last step.
     - High
     - Each large-signal condition is held five time constants of its
       slowest node, or a run of twice the length shows the figure stays
       within its tolerance; mid starts at its settled value under the tone.
       The P1dB sweep runs until 1 dB compression is found.
     - ``stress``, ``harm``, ``p1db``, ``mismatch``
   * - F4
     - Dead time was read at the sequencer's outputs, while the row concerns
       the series devices, each behind 30 kohm and its gate capacitance.
     - High
     - Dead time is measured at the series devices' gate-to-channel voltage
       on every TXEN and PD edge, with the sequencer acting.
     - ``deadtime``; ``settle``; ``powerup``
   * - F5
     - ``make`` failed on a fresh machine, because only CI installed the
       Python packages of the post scripts.
     - Low
     - ``make`` and ``make test`` build their own Python environment.
     - CI on a fresh clone with an empty HOME

Review of the changes after the first cut
-----------------------------------------

Held on the changes made to close the power-up junction row: bias and boost
from a flop cleared only by PD, a 0.9 kohm boost leg, a 0.55 kohm TX return
resistor with 600 um TX shunt devices, qb's fall held back about 90 ns in the
level shifter, and the substrate network between the tubs' own pins. The
netlists were read against the specification and the plan, and the cases
below were estimated from the devices' figures and the nodes' capacitances.
Nothing was simulated for it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The delayed qb is in the shared shifter cell, so it also reaches the
       divider enable and the boost leg's pfet, while the boost nfet turns on
       at once. Each boost turn-on with mid already charged (PD released
       within about 35 us, or a brown-out that clears the state with PD low)
       pulls mid down for about 90 ns at tt and 160 ns at ss_hot: estimated,
       mid 1.50 to 0.74 V and tx_i 1.50 to 0.88 V at ss_hot, about 0.46 V of
       forward bias at 18 dBm against 0.3 V.
     - Medium
     - Made. The bias and boost shifters are a new leaf cell,
       ``level_shifter_bias`` (``level_shifter`` without Cdelay, both
       keepers L 1: qb falls 2.6 ns after its input at tt, against 87 ns),
       and inside ``mid_divider`` the boost nfets are driven from boost_hb
       through a skewed inverter (threshold near 1 V against the pfets'
       VDDH - abs(Vtp)), so they turn on after the pfets and off before them.
       ``level_shifter`` is unchanged.
     - ``boost_pd`` and ``boost_brownout`` (stand-in, 2026-12-23). Across a
       1 us PD pulse at ss_hot, mid's dip after the boost turns on went from
       0.554 V (design before the fix, 12:45 UTC) to 0.008 V (12:42 UTC), and
       the worst junction from +0.065 to -0.015 V; at tt 0.577 to 0.009 V.
       Across a VDDH dip to 1.8 V at ss_hot, mid fell 0.255 V below VDDH/2
       before the fix and now stays 0.096 V above it (12:49 UTC). The bounds
       (mid_dip_v 0.1 V, vj_fwd_v 0.3 V) hold at the five corners, with the
       extracted RX core too (15:18 to 15:24 UTC); in each configuration they
       are goals on stretch rows of the project's own (``doc/design-notes.md``). The
       brown-out's junction figure at ss_hot, 0.547 V before and 0.556 V
       after (0.52 to 0.77 V over the corners), comes from the arms turning
       off at VDDH 1.8 V under 18 dBm, not from the boost. It lies outside
       the supply range and is a stated restriction of the datasheet's
       operating conditions (``doc/datasheet.md``).
   * - V2
     - The boost leg has no time limit outside WAKE. In a brown-out between
       the shifters' working level and supply-good's trip, or with PD low and
       no clock yet (bias_q has no power-on clear), it can draw 0.8 to 1.4 mA
       for as long as that lasts.
     - Low
     - Made. supply-good gives a second output, present: both supplies
       where the logic and shifters work (VDDH about 0.73 V at tt, VDDL
       0.95 V), without the hold. It clears bias_q and the boost's bound, so
       nothing turns on before a clock. In reset (state PD) the boost stops
       after 128 clocks (4 us, supply-good's longest hold and the
       synchroniser); WAKE bounds it after that. present at supply-good's
       trip was tried first: it left the boost too little time before the
       tone at power-up (startup_junction 0.524 V at ss_cold).
     - ``seq_sim``: the case with CLK held low after power-up (20 failures a
       view before the fix: bias and boost unknown; 0 after) and a held
       brown-out with the clock running (boost off after 128 clocks).
       ``boost_hold`` with VDDH at 2.2 V, 12 to 13 us: 772 uA at tt before,
       8.7 uA after (7.6 to 10.1 uA at the five corners, 12:54 UTC).
       ``powerup`` after the change: startup_junction 0.269 V at ss_cold and
       0.145 V at tt, overlap 0 (12:33 to 12:41 UTC).

Checked by reading and estimate and found sound: the logic's transitions, dead time (25 to
35 ns estimated at the slow corner against 10 ns), RX settling (about 730 ns
at ss_cold), power (about 48 uW), loss and isolation with the wider shunt,
the scaled compensation capacitors, the start-up margin, the boost's
turn-off, and the substrate network's sizes.

Review of the drawn RX core
---------------------------

Held on ``layout/rx_core.tcl``, its LVS and its extraction against the
schematic and the plan, by running the analog configuration
(``signoff/rx_core.toml``) and each bench at tt on both views, and by
reading the extracted netlist. The figures are in ``doc/design-notes.md``
(section "The RX core, drawn and extracted") and ``doc/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The drawn shifter kept the keeper at L 1 um and had no Cdelay after
       both changed in the schematic.
     - High
     - Redrawn: keeper L 2 um, a 20 um MIM on latch_set.
     - LVS in ``signoff/rx_core.toml``
   * - L2
     - Magic gives each tub's and body's well capacitance as a linear
       capacitor (2.52 pF in all) beside the junctions that the level above
       places, and the tub's part on VSS instead of its substrate pin.
     - Medium
     - ``scripts/rx_core_extraction.py`` removes exactly those eight
       capacitors; the configurations sign off on that netlist.
     - ``make extract``; each must be found once
   * - L3
     - LVS cannot see a tub's contact: no device is extracted on a tub, so a
       tub cut off from its port still matches.
     - Medium
     - The extraction script stops on any net that only capacitors touch.
     - Tried on a scratch copy with the tub contact left out: LVS matched,
       the script stopped on the four wells.
   * - L4
     - The extraction adds about 0.4 pF across each stack device and about
       0.67 pF on the RX path: isolation 48.2 to 42.6 dB, RX loss 1.13 to
       1.36 dB at tt (1.83 dB at ss_hot against 2.0 dB), and about 0.33 pF
       on each RX gate: dead time 48 to 33 ns at tt, 16.6 ns at ss_hot.
     - Medium
     - Not changed: every row holds. Less finger and bus capacitance needs a
       wider finger pitch or the buses on higher metal; the RX port's
       capacitance could be tuned out at the pad.
     - ``sp_rx``, ``sp_tx``, ``deadtime`` at five corners, both views at tt
   * - L5
     - Stack matching: the three units are identical and in one
       orientation, with tap strips on both sides of each tub, but only the
       first two have a capacitor above them, and the blocking capacitor
       lies 18 um from the third tub.
     - Low
     - Kept: the extracted shares are 0.979, 1.004 and 1.017 at tt.
     - ``stress``: per-device shares

Review of the built brief
-------------------------

Held after the large-signal closure, the drawn RX core, the model, the flow
and the datasheet had landed. The netlists, benches, post scripts, layout
script, extraction, model, logic and documents were read, and the RX core was
extracted once with wire resistance and set against its capacitance-only
extraction in sp_rx and sp_tx. Figures and runs are in ``doc/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The RX path and the shunt's return ran in narrow metal: 3 um metal2
       trunks, single via2 and via3 rectangles, a 1.2 um metal4 bar over the
       blocking capacitor, a 2 um metal1 VSS rail labelled at one end. With
       resistance, RX loss rose about 0.6 dB and isolation fell from 44 to
       30 dB; none of it showed in the capacitance-only rows.
     - High
     - Redrawn on metal4 and metal5 sheets with via arrays; the core's own
       configuration extracts with resistance and holds the RX path's
       resistance.
     - ``make extract-rc``; row rx_path_r in ``signoff/rx_core.toml``
   * - G2
     - The model's C_ds is BSIM4's intrinsic cds, near zero off, while the
       drawn device has about 0.4 pF across it: the model's isolation 3 dB
       high.
     - Medium
     - C_ds is the netlist's capacitance across each device: the
       extraction's on the RX core, the stated estimate on the TX side.
     - model bench: its TX loss and isolation beside its own whole-switch
       run and sp_tx at five corners
   * - G3
     - The shunt arms' fitted admittance is subtracted from their AC run and
       added back, so the shunt terms change nothing.
     - Medium
     - Every arm closed form; node loads are each node's current to ground
       with all the block's nodes at one voltage; residuals printed.
     - ``test_a_shunt_term_moves_the_isolation``
   * - G4
     - The model's RX stack shares (1.43 at the ANT end) disagree with
       stress's (0.98 to 1.02).
     - Medium
     - Inner-node loads from a run that probes each node; the figure named
       a first limit.
     - model bench and the datasheet's share table beside stress's
   * - G5
     - The sequencer's power is read low: no junction areas on the cell
       netlists and no clock tree.
     - Medium-low
     - The kit's junction formula on the sequencer's cells, a whole-period
       window, report_power in ``seq_flow`` beside the bench, a lighter
       clock tree; the remaining difference explained in the notes.
     - power bench; ``seq_flow``'s report_power
   * - G6
     - The schematic TX side carries no wire loads where the drawn core
       shows them.
     - Medium-low
     - Finger metal, gate wiring and pad plates scaled from the drawn core
       onto the TX arms and blocks, until the TX core is drawn.
     - sp_tx, sp_rx, deadtime
   * - G7
     - Bench limits were minutes, so the verdict depended on the machine's
       load, and the sign-off spent about 20 of its 26 minutes in limits.
     - Medium
     - Every transient bench bounds its points by count, with a progress
       check after about a tenth of them; minutes only back it up.
     - CI time on a clean clone; the sign-off's 'tool:' reasons
   * - G8
     - The documents quote different runs.
     - Low-medium
     - ``make datasheet`` writes the README's table of results, the
       datasheet's tables and the review table's row figures from the runs of
       one ``make test``, named by the records that the runs leave in their
       folders.
     - ``make datasheet``; ``tests/test_datasheet_table.py``
   * - G9
     - The RX path is poorly matched (return loss about 10 dB).
     - Low
     - Reported; the lever in the receive core's sizing.
     - sp_rx return losses

Review of the third throw's plan
--------------------------------

Held on the plan's RF-metal rules and its SP3T top beside the built SPDT, by
joining the block AC matrices of the model bench at each corner into nodal
networks, which reproduce the benches within 0.015 dB.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A second copy of the RX core at ANT loads its node with about 0.62 pF
       and 0.13 mS at ss_hot: TX loss 1.258 dB and RX loss 2.133 dB
       (1.933 dB at ss_cold), against 1.3 and 2.0 dB.
     - High
     - The receive core sized anew by a join study for both tops: two
       2.5 mm stack devices, one 8 um Ccomp, a 0.765 mm shunt and a 2.52 mm
       TX series device.
     - ``make sizing``; sp3 at five corners when mikstak3 is built
   * - S2
     - The RF-metal budgets were never checked in CI: a via array cut to one
       via would add 0.67 dB unseen.
     - High
     - ``signoff/rx_core.toml`` extracts with resistance and its row is the
       RX path's resistance with wiring.
     - row rx_path_r
   * - S3
     - The SP3T's benches left out power-up, where the second core adds
       about 120 pF to what the boost charges.
     - Medium
     - sp3_powerup with both supply orders and SEL low and high; a stronger
       boost in a divider variant if it misses.
     - sp3_powerup, with the third throw
   * - S4
     - The new benches would take CI to about 63 minutes.
     - Medium
     - Benches bounded by counts of time points; one deck for the three
       S-parameter states and one for dead time and AUX settling.
     - CI time on a clean clone
