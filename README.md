# ragsensewake

ragsensewake is the sense amplifier of one SRAM column on SKY130, for the on-chip memory of a low-power microcontroller that sleeps between bursts of work. A static preamplifier with nfet_01v8_lvt inputs and res_high_po loads watches the bitline pair, a StrongARM latch decides when sense-enable rises, and an output latch holds the data for the rest of the cycle. In power-down the macro keeps nothing but leakage: the bias gates sit at VSS, the reference input is opened, the preamplifier's footer and the precharge are off, and the wake-up sequencer's rail is switched off. A small SystemVerilog sequencer brings the macro back, so that a read started on the first clock edge after PD falls gives valid data about 16.7 ns after the release.

```
 IREF 10 uA ──> sa_bias ──VBN,VBC──┐
                                   v
 BL ──┬──────────────────────> sa_preamp ──> sa_latch ──LATP,LATN──> sa_srlatch ──> DOUT (10 fF)
 BLB ─┼──────────────────────>  (LVT pair,     (StrongARM)             (matched      ^ PD
      │                          res_high_po)       ^ SAE_INT           inverters,
      └── sa_precharge <── PCH_N                    │                   NOR latch)
 PD, PCH, SAE ──> sa_ctrl ──PCH_N, SAE_INT, PDI, PDI_B, READY
                    │  VDDS (pfet_01v8_hvt header), SEQ_RST_N (released by a VDDS detector)
                    v
 CLK ──────────> wake_seq (SystemVerilog, sky130_fd_sc_hd on VDDS) ──SEQ_READY, SEQ_HOLD──> sa_ctrl
```

The preamplifier and latch form sa_core, the drawn block (`layout/sa_core.py`). Every block is hand-written SPICE in `spice/`, with the reason for each device's size beside it. The blocks that are not drawn have estimated wire loads in a separate file per block that the level above instantiates; the core's children have none, since the benches simulate the core from its extracted layout.

## Results

Every figure below comes from the `signoff run signoff/ragsensewake.toml` and `signoff run signoff/sa_core.toml` of one `.ci/run` on a clean clone on 2026-12-25, which took 788 s on 8 cores. Every bench that instantiates sa_core (preamplifier and StrongARM) simulates it from its extracted layout (Magic, capacitance only); the other blocks (bias, precharge, output latch, control) are simulated from their schematics with estimated wire loads, as the plan draws only the core, and the sequencer as kit cells or as co-simulated RTL, as the table of benches says. A figure marked "extracted" comes from such a bench. signoff labels these rows "met on the schematic", since the blocks around the core have no layout. No figure comes from the model, which does not exist yet. The macro's run ended SIGNOFF OPEN, with every failing item on the pending list; sa_core's ended SIGNOFF PASS.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| read_typical: wrong bits, pattern and complement after wake-up | 0 | 0 | tt | met (extracted) |
| read: wrong bits at every corner | 0 | 0 | all six corners | met (extracted) |
| sense_delay: SAE to DOUT 50%, 60 mV split, -40 C and 85 C | 2.0 ns | 1.079 ns | ss_cold at 85 C | met (extracted) |
| offset_sigma: input-referred, no trim, 30 samples | 6.0 mV | 3.89 mV (mean -0.56 mV) | tt | met (extracted) |
| offset_sigma_stretch | 4.0 mV | 3.89 mV | tt | met (stretch, extracted) |
| mismatch_read: wrong decisions, 30 samples a corner | 0 | 0 of 150 | the five corners of the specification | met (extracted) |
| wake_up: PD release to the first correct read | 20 ns | 16.67 ns | ss_cold | met (extracted) |
| wake_up_stretch | 10 ns | 16.67 ns | ss_cold | unmet (stretch) |
| power_down_current: VDD and IREF, the larger of CLK running and CLK held low | 20 nA | 1.19 nA (0.73 nA CLK running, 1.19 nA CLK held) | ff_hot | met (extracted) |
| energy_per_read: 100 MHz, VDD and IREF | 2.8 pJ | 1.83 pJ | tt | met (extracted) |
| kickback: bitline differential while the latch fires | 15 mV | 2.60 mV | ff_hot_high_rc at 85 C | met (extracted) |
| model_delay: model against the extracted transistors, -40 C and 85 C | 15% | none | | unmet: no model yet |
| logic_bench: sequencer testbench and reset test | 0 | 0 failures | RTL, Icarus | met |
| logic_setup_slack, logic_hold_slack, logic_route | | none | | unmet: no flow run yet |

Kickback at each corner, worst of -40 C and 85 C (extracted): tt 1.08 mV, ss_cold 0.98 mV, ff_hot 1.12 mV, sf_cold 1.07 mV, fs_hot 1.02 mV, ff_hot_high_rc 2.60 mV. Before the core's output hold capacitors, the schematic read 9.65 mV at ff_hot and 14.4 mV at ff_hot_high_rc (doc/notes/kickback-high-r-crossing.md).

The project's own rows, in the same runs:

| Row | Bound | Figure | Where |
|---|---|---|---|
| offset_systematic: offset bench with no mismatch sample (extracted) | ±1.5 mV | -0.90 mV (from -0.90 to 0.12 mV) | ff_hot |
| core_decision: latch clock to the falling StrongARM output at 60 mV, sa_core alone (extracted), -40 C and 85 C | 0.7 ns | 0.414 ns | ss_cold at 85 C |
| core_decision_errors: wrong decisions of sa_core alone | 0 | 0 | all six corners |
| wake_up_kit_cells: wake-up with the sequencer as kit cells on VDDS, from the settled power-down state | 20 ns | 16.67 ns | ss_cold |
| standby_reads: reads after that wake-up | 0 | 0 | all six corners |
| standby_wakes: READY 2 ns after the first edge after release | 0.9 VDD | 1.0 VDD | all six corners |
| standby_ready_low: READY pin while PD is high | 50 mV | 0.02 mV | all six corners |
| standby_iref_pin: opened IREF pin above VDD | -0.01 mV | 0 mV | all six corners |
| energy_reads: wrong bits in the energy bench | 0 | 0 | tt |

sa_core's own sign-off: DRC clean in the kit's KLayout deck and in Magic's full rules, LVS matched by Netgen, 14.37 x 69.50 um (998.6 um²), 105 fF of extracted wiring, and the planted layout fault caught by LVS.

The corners are those of the specification: tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ff_hot (1.98 V, 85 C, low R and C), sf_cold (1.62 V, -40 C) and fs_hot (1.62 V, 85 C), and one of the project's own, ff_hot_high_rc (ff, 1.98 V, 85 C, high R and C), the crossing where kickback was worst, so that every row runs there too. The other crossings of the specification's ranges are run outside CI by `make crossings` and recorded in `doc/crossings.md`. Design records made outside CI are in `doc/`: the crossings runs, the StrongARM's own offset at its working common mode (`doc/latch_offset.md`), the power-down current by block (`doc/standby.md`), the design review with the runs that cover each finding (`doc/design_review.rst`) and one note for each design failure met (`doc/notes/`).

## Getting started

On a fresh machine with the EDA tools of this workplace on PATH (ngspice 45, Icarus, Yosys, and `signoff`), these two commands do all the set-up and then run the main job or the tests:

```
bash .ci/setup && make sim
bash .ci/setup && make test
```

`.ci/setup` installs the system packages that are missing and builds the Python environment in `build/venv`. `make sim` runs the wake-and-read bench at one corner (CORNER, VDD and TEMP, default tt, 1.8 and 27), for example `make sim CORNER=ss VDD=1.62 TEMP=-40`. `make build` (which `make test` runs first) also draws the core's GDS into `build/gds/`. `make test` runs the pytest suite, then `signoff run` on each configuration in `signoff/` (the macro's, and sa_core's layout alone), and prints `signoff/pending`. CI calls `.ci/run`, which runs the second command and prints its elapsed time (788 s for the run behind the results table).

The project needs `signoff`, the sign-off command of this workplace, which is not part of the repository. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, its last line is SIGNOFF OPEN.

| Target | What it does |
|---|---|
| `make tables` | gm/ID tables of nfet_01v8_lvt, nfet_01v8 and pfet_01v8 and the StrongARM delay table, then the sizing script's first-cut sizes |
| `make sim` | wake_read at the locked corner of the process CORNER, at VDD and TEMP |
| `make test` | pytest, `signoff run` of every configuration, the pending list |
| `make latch-offset` | the StrongARM alone, 30 mismatch samples at its working common mode |
| `make standby-breakdown` | power-down current of each block at ff_hot |
| `make layout` | draws build/gds/sa_core.gds, writes doc/sa_core_layout.png from it, and runs `signoff run signoff/sa_core.toml` |
| `make crossings` | the benches at the crossings of the specification's ranges, outside CI (`benches/crossings.toml`, JOBS parallel runs, default 6); recorded in doc/crossings.md |
| `make model-check`, `make datasheet` | not built yet; each stops with a message |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| BL, BLB | inout | Bitline pair, precharged to VDD; left floating in power-down |
| IREF | input | 10 uA reference current into the macro, opened in power-down |
| CLK | input | 100 MHz clock, used only by the sequencer |
| PD | input | Power-down, active high, launched within 1 ns after a rising CLK edge |
| PCH | input | Precharge request, active high |
| SAE | input | Sense enable, active high |
| DOUT | output | Read data, high when BL is above BLB; holds between reads; low in power-down |
| READY | output | High once reads are allowed; driven on VDD and held low while PD is high |

The first read after a wake-up starts at the first rising CLK edge after PD falls, without waiting to sample READY. The sequencer raises READY at that same edge, so a controller that waits for READY loses a cycle and reads about 27 ns after the release, outside the 20 ns wake-up limit. Every bench follows this rule.

A read cycle runs from a rising CLK edge: PCH from 0 to 2 ns, the word line (or the bench's split drivers) from 2.5 to 5 ns, SAE from 6.0 to 9.5 ns.

## Benches

The benches are plain ngspice decks in `benches/`. All but core_decision are written by `benches/make_decks.py` from one cycle plan, so that their timing stays consistent; edit the plan there and run `python3 benches/make_decks.py`. core_decision, which drives sa_core alone, is written by hand. They are run by `signoff`, which supplies the models, corners and seeds. Each bench starts in power-down, feeds its signals through 100 Ohm with 80 ps edges, and loads DOUT with 10 fF. In the macro's benches the bitline pair carries sixteen 6T cells of kit devices on their own supply, with about 20 fF of wire each (`benches/column.spice`). The reference current comes from a pfet_01v8 cascode mirror on its own supply at the VDD level (`benches/bench_reference.spice`).

| Bench | What it does | Prints |
|---|---|---|
| wake_read | Analog top beside the sequencer co-simulated in Icarus through d_cosim. Wakes, writes a pattern, powers down, wakes, reads the sixteen cells, writes the complement and reads it back | errors, wake_ns |
| delay | Top with the sequencer as kit cells. A priming read, then one read of each polarity with a 60 mV split set by bench transmission gates (2 um pass devices with 1 um dummies) that open 1 ns before SAE | delay_ns, split_mv, kickback_mv, errors |
| offset | Python bisection on the split, one ngspice process a sample (`ragsensewake/offset.py` with `benches/offset.cir`) | offset_mv |
| standby | PD held from a settled operating point with CLK running, VDD and IREF currents over whole cycles, then a wake-up and two reads | idd_na, i_vdd_na, i_iref_na, iref_pin_max, ready_pd_mv, ready_frac, wake_ns, errors |
| energy | Wakes, writes four cells, then twelve reads at 100 MHz; energy over the last ten | energy_pj, errors |
| logic_bench | Self-checking Icarus testbench of the sequencer, with a reset test that fails on any unknown output | failures |
| core_decision | sa_core alone (configuration signoff/sa_core.toml), fed from the real sa_bias and sa_ctrl's latch-clock edge, with a 60 mV input of each polarity | decision_ns, errors |

A read counts as correct only when a StrongARM output falls below VDD/2 within 2 ns of SAE and DOUT then settles on the expected side (`ragsensewake/reads.py`). Patterns alternate in read order, so every measured read flips DOUT. A missing edge is printed as a failing value (1000 ns), never left out.

The checks of the bench parts (`tests/cases/periph_*.sp`: column writes and reads, split drivers, bench reference, at every corner) and of the sequencer's builds (`tests/cases/seq_*.sp`) are plain decks that are run by hand and are not part of CI.

## Layout

`layout/sa_core.py` draws sa_core with gdstk, by coordinates, with a few primitives of its own (`make layout`, or `python3 layout/sa_core.py build/gds/sa_core.gds`). The LVT input pair is a cross-quad with end dummies; tail and cascode units are interleaved; the res_high_po loads are interdigitated with dummy strips; the StrongARM's pairs are split into mirrored islands A B B A with dummies, so every drain strip has the same neighbours and the same junction area; p-tap and n-tap guard rings surround the devices; every differential net is routed as a mirrored pair; a VSS shield runs between BL/BLB and every latch net; the ports are labelled on metal in the top cell. `layout/plot.py` writes the picture below from the GDS with KLayout's Python module (`doc/sa_core_layout.png`, a generated file).

![sa_core layout](doc/sa_core_layout.png)

`signoff/sa_core.toml` signs off the core alone: DRC with the kit's KLayout deck and Magic's full rules, LVS by Netgen, extraction with capacitance only, and the rows core_decision and core_decision_errors at the macro's six corners. The macro's configuration lists sa_core with its layout key, so every bench that instantiates the core (wake_read, delay, offset, standby, energy) simulates the extracted netlist; sa_preamp and sa_latch stay listed as schematics for latch_offset, which simulates the latch alone. No GDS or extraction output is committed.

## Planted faults

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project, never a switch in the product. header_standard_vt draws the sequencer's rail header as a standard-VT pfet_01v8 and must fail power_down_current; sync_reset gives the sequencer a synchronous reset and must fail logic_bench; pair_drains_swapped (in sa_core's configuration) takes the lower row of the input pair's drains to the same outputs as the upper row's, and must fail LVS.

## Sequencer

`rtl/wake_seq.sv` counts WAKE_CYCLES rising edges (default 1) after its reset is released, holding precharge, then raises ready. `rtl/build.sh`, which `make build` runs, compiles it for ngspice's d_cosim with Icarus, takes it through the stock OpenROAD flow on sky130hd (`bash flow/run.sh flow`), and then has `ragsensewake/seqnet.py` write the flow's final netlist (`6_final.v`) as a SPICE subcircuit of kit cells on VDDS. Beside it goes a copy of each cell used, with junction areas added (the kit's netlists give none). The flow writes its ports in alphabetical order, so the subcircuit is given the pin order in which `spice/ragsensewake.spice` instantiates it. The flow's files land in `build/flow/`, the Icarus build and the two SPICE files in `build/seq/`.

### Flow

`flow/config.mk` configures the flow, `flow/wake_seq.sdc` constrains it, and `flow/run.sh` runs `make -f $FLOW_HOME/Makefile finish` with every output under `build/flow/`. The flow's own synthesis reads the RTL with read_slang (SYNTH_HDL_FRONTEND = slang) and takes WAKE_CYCLES from VERILOG_TOP_PARAMS, 1 unless the environment sets it. The die is fixed at 40 x 40 um around a core of 29.9 x 29.92 um. Timing repair runs at the kit's slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a hold margin of 0.1 ns, on 2 cores. The flow's targets are files, so a second run with nothing changed redoes no stage but the GDS merge, whose target the flow always remakes (3 s). The targets do not depend on config.mk or on WAKE_CYCLES, so `run.sh` starts afresh when either has changed since the last run.

With WAKE_CYCLES of 1 the sequencer is one reset flip-flop whose D is tied high, and it has no register-to-register path. Its timed paths are the recovery and removal of its reset and its two outputs. Every delay counts from the CLK edge at the macro's pin, where the benches measure it, and the clock is propagated from there. Cells and nets are derated by 5% early and late.

| Port | Constraint | Reason |
|---|---|---|
| clk | 10 ns period, 80 ps edges | the benches' clock |
| rst_n | input delay 2.084 ns max and 0.555 ns min, 20 to 80% rise 0.19 ns max and 0.10 ns min | release of the VDDS detector in sa_ctrl (below) |
| pch_hold | at sa_ctrl's input within 1.5 ns of the edge, 4 fF load | the precharge phase ends at 2 ns |
| ready | at sa_ctrl's input within 5 ns of the edge, 4 fF load | SAE rises at 6 ns |

The standby bench prints release_ns, the time from the CLK edge that launched PD's fall to the rise of seq_rst_n. With the flow's netlist on VDDS it reads 1.284 ns at ss_cold and 0.755 ns at ff_hot (`signoff sim` of standby on the extracted core, table below), with PD launched 0.2 ns after the edge. The port table allows PD from 0 to 1 ns after the edge, so the input delay runs from 0.755 - 0.2 to 1.284 + 0.8 ns. The slews come from the same two runs' decks, rerun by hand in ngspice with a 20 to 80% measure of seq_rst_n added.

The final netlist holds these cells:

| Instance | Cell | Function |
|---|---|---|
| `ready$_DFF_PN0_` | sky130_fd_sc_hd__dfrtp_1 | the flag behind ready and pch_hold |
| `ready$_DFF_PN0__1` | sky130_fd_sc_hd__conb_1 | ties D high |
| `_1_` | sky130_fd_sc_hd__inv_1 | pch_hold |
| `input2` | sky130_fd_sc_hd__clkdlybuf4s15_1 | rst_n port buffer |
| `output3`, `output4` | sky130_fd_sc_hd__clkdlybuf4s15_1 | pch_hold and ready port buffers |

The flow's port buffering chose clkdlybuf4s15_1. Clock tree synthesis adds no buffer for the one sink, so clk drives the flip-flop directly. The flow's `write_verilog` leaves out its 13 tapvpwrvgnd_1 tap cells and 107 fill cells (fill_1, fill_2, fill_4 and fill_8) as physical-only cells. Their kit netlists hold no device, so the transistor benches lose nothing, and `seqnet.py` also leaves out any such cell that a netlist does contain. The platform places no decap cells. Each kit cell of the netlist has a `[[cell]]` entry in `signoff/ragsensewake.toml` and stands in the offset bench's cell list, and `tests/test_seqnet.py` checks both against `build/seq/kit_cells.spice`.

The bench logic_flow (`bash flow/run.sh`) runs the flow as above, then times `6_final.odb` in OpenROAD at each corner alone. Each session extracts the routed wires with OpenRCX from the kit's max (slow) or min (fast) calibre rules, reads the SDC, and has recovery and removal checks switched on (`sta_recovery_removal_checks_enabled`). The bench prints each check of the reset pin and the outputs, then setup_slack_ns and hold_slack_ns, each the worse corner with recovery and removal included, and route_violations, the markers in the detailed router's report `5_route_drc.rpt`. Reports and logs are in `build/flow/timing/`. It exits with an error when the flow stops, a report is missing, or the reset pin or an output is not timed both ways at a corner, so an infinite slack never passes.

Slacks in ns from `signoff sim signoff/ragsensewake.toml logic_flow` on 2026-12-25, on the routed netlist above:

| Check | slow | fast |
|---|---|---|
| rst_n recovery | 7.970 | 7.918 |
| rst_n removal | 0.225 | 0.476 |
| pch_hold setup | 0.252 | 1.082 |
| pch_hold hold | 1.038 | 0.346 |
| ready setup | 3.817 | 4.612 |
| ready hold | 0.981 | 0.332 |

It printed setup_slack_ns = 0.2521, hold_slack_ns = 0.2246 and route_violations = 0. The flow's KLayout deck (`make drc` in `build/flow`, run by hand) finds no fault in `6_final.gds`. Magic's full rules flag licon.8a six times, each inside one of the three clkdlybuf4s15_1 cells' own layout, and nothing beside the tie cell, so conb_1 is given no placement padding.

The macro's benches with this netlist, each a `signoff sim` of one bench at one corner on 2026-12-25, with sa_core extracted and the blocks around it from their schematics as in the results table:

| Bench | Corner | Figures |
|---|---|---|
| standby | ff_hot | idd_na 1.151 nA (0.814 nA with CLK running, 1.151 nA with CLK held), ready_frac 1, errors 0, release_ns 0.755, wake_ns 16.29 |
| standby | ss_cold | idd_na 0.092 nA (-0.177 nA with CLK running, 0.092 nA with CLK held), ready_frac 1, errors 0, release_ns 1.284, wake_ns 16.67 |
| delay | tt | delay_ns 0.629 to 0.701 at 27 C and at most 0.734 at -40 C and 85 C, kickback at most 0.785 mV, errors 0 (also in 30 mismatch samples) |
| energy | tt | energy_pj 1.831, errors 0 |

## Python

The package `ragsensewake/` holds the measurement code (crossings with their edge direction, reads, offset bisection, averages over whole cycles), the table sweeps and the sizing script. Raw files are read with spicelib's RawRead, and the package checks the header's variable and point counts itself, because RawRead accepts an empty or truncated file. A garbled or truncated raw file, a missing edge, an unknown corner or an ngspice error gives a one-line reason and a non-zero exit.

## Not built yet

The real-number model and its comparison with the extracted core (model_delay), the sequencer's OpenROAD flow (logic_setup_slack, logic_hold_slack, logic_route), the datasheet, and the planted circuit fault that must move a figure of the model are not built. `signoff/pending` lists each with its reason, and `make test` prints it.
