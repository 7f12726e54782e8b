Design review
=============

The plan was reviewed twice by reading and hand calculation, before any circuit existed, and once more
with the first cut, whose benches were run at four crossings of the specification's ranges. The table
keeps each finding with its failing case, its severity, what the design does about it, and the test or
run that covers it. Cases S1 to S4 come from the second reading, and L1 to L9 from the review of the
first cut. Cases L10 to L17, in their own table below, come from the review of the plan beyond the
specification, and L18 to L24 from the review of the fast wake as built, in the last table. Where a run is named, its figures are in the README's table of results, in doc/datasheet.md or in
doc/crossings.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - IREF opened in power-down against an ideal 10 uA source at ff_hot: the pin climbs until a junction
       conducts, and the standby figure reads microamperes or a false small value.
     - serious
     - The bench reference is a pfet_01v8 cascode mirror on its own supply at the VDD level, fed with 10 uA
       from a separate bench source. Its output current is the IREF term, and its 50 fF pin is part of the
       wake-up. The macro opens IREF with a pfet_01v8_hvt switch.
     - standby prints ``i_iref_na`` and ``iref_pin_max``; the row standby_iref_pin fails if the pin rises
       above VDD. wake_read, delay, energy and offset use the same reference.
   * - R2
     - Offset sigma taken with the per-device matching constant: a 3 um² pair gives about 5.2 mV in all,
       which a 30-sample sigma reads above 6 mV about one time in ten.
     - serious
     - Input pair of two nfet_01v8_lvt fingers of 4/0.75 a side (6 um²), loads 0.69 um wide. The latch was
       resized after its own mismatch run (see doc/notes/latch-offset-small-devices.md).
     - offset_sigma (30 samples at tt); the latch-alone run at VDD - 0.25 V common mode (``make
       latch-offset``), recorded in doc/latch_offset.md.
   * - R3
     - DOUT holds between reads, so a read that never fired passes when the data equals the held level, and
       wake_ns could come from a cycle before READY.
     - serious
     - Patterns alternate in read order, DOUT is forced low in power-down, and a read counts only when a
       StrongARM output falls below VDD/2 within 2 ns of SAE and DOUT then settles on the expected side. A
       missing edge is printed as a failing value.
     - ``ragsensewake.reads`` in wake_read, delay, standby and energy; its tests include a waveform with no
       latch decision and one with DOUT on the wrong side.
   * - R4
     - The sequencer has no reset before the first power-down, so under d_cosim its outputs are unknown
       while the pattern is written.
     - serious
     - Every bench that holds the sequencer starts in power-down for at least one cycle.
     - wake_read, delay, standby, energy and the offset body; ``rtl/wake_seq_tb.sv`` checks that no output
       is ever unknown.
   * - R5
     - VDDS rests between 0.1 and 1 V in power-down, so a receiver of the sequencer's outputs can draw tens
       of microamperes, and nothing had woken the rail on transistors.
     - serious
     - Each sequencer output enters sa_ctrl through a NAND whose other input is PDI_B, so in power-down its
       pull-down stack is open at any VDDS. The sequencer's reset is released by a detector on VDDS itself.
     - standby at every corner ends with a wake of the kit-cell sequencer (rows standby_wakes and
       wake_up_kit_cells).
   * - R6
     - Off devices in power-down were not all budgeted: an off pfet leaks far more than an off nfet.
     - serious
     - Every PMOS that is off in power-down is a pfet_01v8_hvt or sits where its drain rests at VDD. Nodes
       rest high wherever the logic allows.
     - power_down_current at ff_hot, and the per-block breakdown in doc/standby.md.
   * - R7
     - Sense delay was not run hot at low supply, where NMOS-limited stages are slowest.
     - serious
     - sense_delay runs at -40 C and 85 C at every corner.
     - sense_delay.
   * - R8
     - CI time: a bisection that restarts ngspice at every step, and faults on mismatch rows, would take
       hours.
     - serious
     - The offset bench keeps one ngspice process a sample; delay sets its split with bench drivers in one
       transient of five cycles.
     - ``.ci/run`` prints its elapsed time. The run behind the README's results took 1181 s on 8 cores,
       with the flow and the model added.
   * - R9
     - The sequencer's clock costs about 0.1 pJ a cycle.
     - minor
     - Counted in the energy budget.
     - energy_per_read at tt.
   * - R10
     - The kit's cell netlists have no junction areas.
     - minor
     - ``ragsensewake/seqnet.py`` writes a copy of each used cell with ad, as, pd and ps, which the sign-off
       configuration names for those cells.
     - standby, energy, delay and offset simulate that copy.
   * - R11
     - An offset bench that drives the pair until SAE hides the precharge release and the kickback.
     - minor
     - The split drivers open 1 ns before SAE, as in delay.
     - offset.
   * - R12
     - A tail of short devices puts about 96 fF on VBN and slows the bias after power-down.
     - note
     - Tail and bias units are 2/0.5, five for the tail and one for the reference, well under 75 fF.
     - wake_up at ss_cold.
   * - S1
     - Rows that the specification states on extracted transistors (sense delay, power-down current,
       energy, kickback, the model's agreement) are judged on the schematic, because the core is not drawn
       yet.
     - serious
     - sa_core is drawn by ``layout/sa_core.py`` and signed off alone by ``signoff/sa_core.toml`` (KLayout
       and Magic DRC, Netgen LVS, capacitance-only extraction). The macro's configuration lists sa_core
       with its layout key, so every bench that instantiates the core simulates its extracted netlist.
     - sense_delay, kickback, power_down_current and energy_per_read in the ``signoff run`` of the macro's
       configuration, on the extracted core at every corner; core_decision in ``signoff run
       signoff/sa_core.toml``. model_delay compares the model with the delay bench on the extracted core.
   * - S2
     - The co-simulated sequencer has no supply, so a reset released before VDDS is up would pass wake_up
       while the kit cells miss E1.
     - serious
     - The reset release is derived from VDDS by a detector gated with PDI_B, so it can't come before the
       rail.
     - wake_up_kit_cells: standby at every corner, kit-cell sequencer on its header, from the settled
       power-down operating point.
   * - S3
     - A controller that waits to sample READY starts its first read one cycle late, about 27 ns after PD
       fell.
     - serious
     - The first read after a wake-up starts at the first rising CLK edge after PD falls, without sampling
       READY. The README's port table says so, and every bench follows that rule.
     - wake_read and standby read in that cycle.
   * - S4
     - READY came straight from the sequencer on VDDS, so in power-down the pin could rest near 1 V and draw
       current in the receiver.
     - serious
     - READY is driven from sa_ctrl on VDD, as ready gated with not PD, and is low in power-down.
     - standby_ready_low.
   * - L1
     - Listing sa_core in place of its two children stops CI, since latch_offset and offset list the
       children; leaving sa_core out of offset's cells would simulate a schematic copy of the core, so no
       offset figure would see the layout.
     - serious
     - sa_core is listed with its layout key beside sa_preamp and sa_latch, which stay schematics for
       latch_offset. The offset bench lists sa_core in its cells, so it simulates the extracted core.
     - offset_sigma (30 samples at tt) and offset_systematic, on the extracted core, in the ``signoff run``
       of the macro's configuration.
   * - L2
     - One output delay term can't fit both read polarities, and model_delay had no temperature ends.
     - serious
     - The model has a rising and a falling output term (T_OUT_RISE_NS, T_OUT_FALL_NS), each measured on
       the output latch alone from bench edges. model_check runs the model and the delay bench at 60 mV
       for both polarities and prints the worse error. model_delay runs at -40 and 85 C at every corner.
     - model_delay in the ``signoff run`` of the macro's configuration (the clean-clone CI run of 6b09011: at most 3.63%, at sf_cold, -40 C).
   * - L3
     - A model fitted at 60 mV makes model_delay a fit residual that no planted fault can move.
     - serious
     - model_check fits the gain from a DC sweep of the preamplifier (0 to 30 mV), t0, tau_r and v_sat from
       the extracted core's decision time at 10 to 30 mV, and the control and output terms from their own
       blocks, then compares at 60 mV. The planted fault latch_clock_driver_long draws sa_ctrl's latch
       clock pull-up 1.5 um long. The fit follows it, so model_delay stays within 1.7% wherever the
       transistor read still completes (1.17% at ss_cold, 85 C), while the model's own sense delay reads
       2.58 ns there and 2.93 ns at ss_cold, -40 C, where the transistor read itself fails. The project's
       row model_sense_delay (2 ns) catches it.
     - model_delay and model_sense_delay; the fault latch_clock_driver_long, which must fail
       model_sense_delay (the clean-clone CI run of 6b09011: model_sense_delay 1.10 ns at most, and the fault caught at 2.93 ns;
       the clean-clone CI run of de92b1a, on the extracted analog top with the fault in sa_ctrl's schematic: 1.533 ns at most, and
       the fault caught at 2.841 ns).
   * - L4
     - With WAKE_CYCLES of 1 the flow finds no setup or hold path, and a false-pathed reset reads infinite
       slack.
     - serious
     - The SDC times rst_n's recovery and removal from the standby bench's release time (release_ns, 1.284
       ns at ss_cold and 0.755 ns at ff_hot, widened by PD's 0 to 1 ns launch window) and budgets pch_hold
       within 1.5 ns and ready within 5 ns at sa_ctrl's inputs. logic_flow times each corner alone with
       recovery and removal switched on, and fails when the reset pin or an output is not timed both ways,
       so an infinite slack can't pass.
     - logic_setup_slack, logic_hold_slack and logic_route (the clean-clone CI run of 6b09011: setup 0.252 ns, hold 0.225 ns, no violation).
   * - L5
     - offset_sigma is a sigma about the mean, so an offset that the layout adds to every sample is judged
       by no row.
     - serious
     - A project row, offset_systematic: the offset bench with no mismatch sample, at every corner, on the
       extracted core, within plus or minus 1.5 mV. The first drawn core read 17 mV there, from unequal
       junction areas in the latch rows, and was redrawn (doc/notes/layout-junction-offset.md). The README
       prints the mean of the 30-sample run beside the sigma.
     - offset_systematic in the ``signoff run`` of the macro's configuration, and in ``make crossings``
       (doc/crossings.md).
   * - L6
     - Kickback at ff_hot was 9.65 mV against 1.8 to 4.0 mV at the other corners on the schematic, and drawn
       coupling adds to it.
     - serious
     - The mend of L9 covers it: MOS hold capacitors on the preamplifier outputs keep the pair out of
       triode when the latch fires (doc/notes/kickback-high-r-crossing.md). The layout puts a VSS shield
       between BL/BLB and every latch net.
     - kickback on the extracted core at every corner in the ``signoff run`` of the macro's configuration,
       and at every crossing in ``make crossings`` (doc/crossings.md).
   * - L7
     - With CLK running, the power-down current at the cool corners is set by the clock's charge, not by
       leakage (-0.34 nA at tt).
     - minor
     - standby also averages over a stretch with CLK held low, prints both (idd_clock_na, idd_still_na),
       and idd_na is the larger.
     - power_down_current at every corner, judged at ff_hot.
   * - L8
     - The preamplifier pair adds about 25 fF of gate to each bitline beside the array's 20 fF, so a real
       read develops its split about twice as slowly as on the bare column.
     - note
     - The datasheet states the capacitance that the macro adds to BL and BLB, measured by the input_cap
       bench as the charge drawn on a 50 mV step: 34.5 fF (BL) and 33.9 fF (BLB) in the read state, 20.3 and
       20.4 fF in power-down (tt, extracted core). It is more than the estimate because the precharge devices, the
       wiring and the Miller charge of the pair's drains add to the gate.
     - ``make datasheet`` (doc/datasheet.md, section Input capacitance).
   * - L9
     - ff transistors with high R and C at 1.98 V: kickback 14.4 mV at 85 C and 11.9 mV at -40 C on the
       schematic, 0.6 mV from the limit before the layout adds any coupling.
     - serious
     - Two nfet_01v8 MOS capacitors of 4/0.75 on each preamplifier output absorb the latch's charge draw,
       so the LVT pair stays near saturation (doc/notes/kickback-high-r-crossing.md). The crossing is the
       corner ff_hot_high_rc of the macro's configuration, so every row runs there.
     - kickback at ff_hot_high_rc on the extracted core in the ``signoff run`` of the macro's configuration;
       the crossings run before and after the layout (doc/crossings.md).

Review of the plan beyond the specification
-------------------------------------------

The macro with the drawn core was read once more as a design review: its netlists, layout,
configurations, and waveforms of the delay bench at ss_cold 85 C and of VBN, VBC and the IREF pin after the
release at tt, ss_cold and ff_hot, all on the extracted core. The plan's next steps, a read in the release
cycle (the fast wake) and the whole macro drawn, were worked through with the specification by reading and
hand estimates. The fast wake has since been built, and the table gives what the design now does. The
whole macro drawn and the self-timed read come later, so the cases that wait for them say so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L10
     - A READY raised by a flip-flop on the falling CLK edge at 5.0 ns reaches sa_ctrl about 1.2 ns later,
       after SAE at 6.0 ns. A latch clock gated by READY would fire the release-cycle read 0.4 to 0.6 ns
       late, and the flow's setup slack would go negative.
     - serious
     - sa_ctrl gates the latch clock with SAE, PD and the sequencer's reset release (SEQ_RST_N), never
       with READY. READY rises at the falling CLK edge of the release cycle, is budgeted to reach the pin
       before E1, and only informs the controller. No part of the bias start waits for a clock edge.
     - sense_delay and mismatch_read on the release-cycle read; logic_setup_slack, with ready timed to
       reach sa_ctrl by 9 ns so that the pin follows before E1.
   * - L11
     - The bias budget did not add up. The tail follows VBN at about 1.2% a millivolt, and VBC's excess
       through the 30 kOhm level shift (33 mV gives about 1.1 uA, or 11%), so VBN within 1% and VBC within
       3% allow 8 to 11% of tail error, not 2%. A boost or a reservoir would add charge to a VBC that the
       IREF pin's 26 to 45 fC already lift.
     - serious
     - The tail current itself is budgeted, within 2% of its settled value 4.5 ns after PD's fall at
       1.62 and 1.98 V. The budget is not met, and no fix was kept. A start-up clamp (a replica of the
       diode stack sharing the IREF pin for a pulse timed from PD's fall) took part of the pin's charge
       away, but the tail then still rose while the split drivers released the pair, and the release-cycle
       split at SAE fell below 58 mV in up to 14 of 60 mismatch samples at ss_cold and sf_cold. The built
       bias has a wider reference switch (pfet_01v8_hvt, w=4) and a stronger PD buffer, so the tail rises
       within about 1 ns and settles from above, which leaves the split intact. The current that enters
       IREF is itself far from its settled value at 4.5 ns, because the bench reference's output mirror
       leaves triode at the release. The three attempts and their figures are in
       doc/notes/bias-start-reference.md.
     - The stretch row bias_start, which gates nothing and is missed at most corners (the datasheet
       tabulates it from the CI run named in the README); offset_sigma and offset_systematic on the
       release-cycle read; the tail current in the datasheet's wake-up plot.
   * - L12
     - With PD released at 1.0 ns, the sequencer's reset can come free at 2.5 ns, and a precharge hold
       released through the port buffers would keep the pull-ups on about 1.2 ns into the word line,
       halving a word-line split. The split drivers of delay and offset force the pair anyway, and
       full-swing reads in wake_read would hide it.
     - serious
     - The sequencer defaults to WAKE_CYCLES of 0, which holds no precharge, so PCH alone precharges the
       release cycle. wake_read powers down right after its last write, releases PD at 1.0 ns and reads
       with a word-line pulse sized for about 60 mV at the slowest corner.
     - wake_read at every corner (rows read_typical and read).
   * - L13
     - Magic's full rules flag licon.8a six times inside the flow's three clkdlybuf4s15_1 port buffers,
       so the macro's top can't pass DRC with that block. Its rail, named VDD, would also join the
       macro's VDD in a flat LVS.
     - serious
     - The flow leaves out clkdlybuf4s15 cells and buffers the ports with buf_1, and the block's rail is
       VDDS. Magic's full rules, run by hand on the flow's GDS, find 0 errors. The macro's own DRC comes
       with the drawn macro.
     - Magic's full rules on the flow's GDS, by hand (the README's Flow section); the macro's DRC and LVS,
       with the drawn macro.
   * - L14
     - offset and model_check include the macro from their own decks and see a layout only for the cells
       in their lists (L1). With sa_analog keyed only in the configuration, they would simulate an
       unwired schematic of the analog top around the extracted core and print it as extracted. The
       systematic row is where a drawn asymmetry would show (the output latch's load imbalance alone was
       worth 13 mV).
     - serious
     - offset and model_check list sa_analog and every drawn block in their cells. tests/test_cells.py
       fails when a command bench's deck places a layout-keyed cell, at any depth of its includes, that
       the bench's list leaves out.
     - offset_systematic and offset_sigma on the extracted analog top, and model_check, in the ``signoff
       run`` of the macro's configuration (the clean-clone CI run of de92b1a); tests/test_cells.py in ``make test``.
   * - L15
     - DOUT by 7.0 ns after the release needs a sense delay of about 1.1 ns with PD at 0.1 ns, which
       leaves almost no margin, while the delay budget is 1.3 ns.
     - minor
     - DOUT is budgeted by 7.2 ns after the release (SAE 5.0 to 5.9 ns after it, plus the 1.3 ns delay
       budget).
     - wake_up_stretch.
   * - L16
     - The review judged that a pair with both lines at VSS after a long sleep can't arise, because the
       off precharge pull-ups leak more than the cells' access devices, and that holding the pair low
       would draw about 19 nA at ff_hot.
     - minor
     - The restore case is one line low, because PD is entered right after a write. The operating point
       of the power-down state does not bear the review out: with PD held from the start, the floating
       pair settles near 0.35 to 0.4 V on both lines, so the benches that start there (delay, offset,
       standby) restore a pair that sagged on both lines within the release cycle's precharge.
     - wake_read, as in L12; the release-cycle reads of delay, offset and standby.
   * - L17
     - A replica bitline loaded with the column's 20 fF alone runs about 2.7 times fast against a main
       line that also carries the macro's 34.5 fF of input capacitance, so a 100 mV design split lands near
       37 mV.
     - minor
     - Not built. The replica bitline belongs to the self-timed read, which is later work, and its line
       is to carry the macro's read-state input capacitance and the multiplexer's.
     - The split at SAE of the self-timed read, when it is built.

Review of the fast wake as built
--------------------------------

The fast wake as built was read as a design review, with the delay bench's release-cycle read probed at
ff_hot_high_rc and tt, and the plan's next step, the column slice, was worked through with the
specification. L18 to L20 and L24 bear on the analog top and are built here. L21 to L23 and L25 belong to
the column slice, which comes later.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L18
     - A reference that starts with the macro (the bench reference's own input stepped on with PD's fall):
       at ss_cold the release-cycle read took 2.44 ns and the next read was wrong. The fast wake assumes a
       reference that keeps running while PD is high, and nothing stated it.
     - serious
     - The datasheet's Wake-up section states the assumption and gives the current that enters IREF in
       each of the first 5 ns after PD's fall at every corner and both supply ends (printed by bias_start).
       The project bench reference_start steps the reference's input on with PD's fall and prints the
       first correct read, as a stretch row of 20 ns, beside wake_up in the datasheet. It is missed at
       ss_cold and sf_cold (36.5 and 26.1 ns), because the bench reference alone, started from no input,
       delivers under 0.5 uA for some 15 ns at ss_cold; it stays in ``signoff/pending``.
     - reference_start at every corner (the clean-clone CI run of de92b1a: 5.7 to 6.7 ns at tt, ff_hot, fs_hot
       and ff_hot_high_rc).
   * - L18a
     - Bare current source on IREF: a release-cycle 0 can read as 1; a 1 comes late.
     - serious
     - Documents name the reference it needs; with a bare source, read from E1.
     - No bench; seen in ngspice runs outside them.
   * - L19
     - The release-cycle bias transient disturbs the floating pair: kickback 8.76 mV against 3.18 mV for the
       settled read at ff_hot_high_rc, 85 C; at the crossing ff, 1.62 V, high R and C, 8 of 60 mismatch
       samples saw the release-cycle split drift to 57.3 to 58.0 mV.
     - serious
     - Mended in the bias at its cause: a 100 fF MIM capacitor and an LVT diode across a 40 kOhm level
       shift carry the pin's charge to VBN at once, a 6 fF MIM capacitor from PD_B starts the tail at low
       supply and cold, the 6 um reference switch opens on the PD pin itself, and the preamplifier's 18 um
       loads and a halved StrongARM tail keep the pair out of triode (doc/notes/release-cycle-kickback.md).
       The project row release_kickback holds the release-cycle read's kickback to 5 mV at every corner.
     - release_kickback on the extracted analog top (the clean-clone CI run of de92b1a: at most 3.24 mV); the crossing ff_low_supply_high_rc in ``make
       crossings``, both temperature ends, 30 mismatch samples each (doc/crossings.md).
   * - L20
     - The kit's bit cell is 1.2 um wide in its GDS, so sixteen columns span 19.2 um, not 20.96 um.
     - serious
     - The analog top is drawn at most 19.2 um wide, measured from its GDS: 19.20 x 103.40 um. The macro's
       top with the sequencer's block and its LEF, and the flow die narrowed to fit, come next.
     - layout/sa_analog.py prints its width, height and area; DRC and LVS of sa_analog in ``signoff run
       signoff/sa_analog.toml`` (the clean-clone CI run of de92b1a).
   * - L24
     - The plan budgets off-device leakage with the kit's Liberty figure, about 2.4 nA per um for an off
       pfet_01v8_hvt, where the models give about 0.09 nA per um.
     - minor
     - Budgets from the models, and the standby bench judges them. The drawn sa_ctrl showed that the
       models' figure also depends on the finger's width (94 pA/um at 1 um, 33 pA/um at 1.26 um, 7 pA/um
       from 3 um up at ff_hot), and that the switched rail's level followed the header's leak; the off
       PMOS are drawn in 1.26 um fingers and the rail is pulled to VSS in power-down
       (doc/notes/ctrl-rail-leak.md, doc/standby.md).
     - power_down_current at ff_hot on the extracted analog top (the clean-clone CI run of de92b1a: 1.47 nA).

