Design review
=============

The plan was reviewed twice by reading and hand calculation, before any circuit existed. The table keeps
each finding with its failing case, its severity, what the design does about it, and the test or run that
covers it. Cases S1 to S4 come from the second reading. Where a run is named, its figures are in the
README's table of results.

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
     - ``.ci/run`` prints its elapsed time. The run behind the README's results took 710 s on 8 cores.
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
     - Not built yet. Once sa_core is drawn, it gets its own configuration of kind analog and its layout
       key in the models configuration, so that the same rows simulate its extracted netlist.
     - signoff/pending lists the drawn core and every such row.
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
