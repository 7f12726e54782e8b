# ragsensewake

ragsensewake is the sense amplifier of one SRAM column on SKY130, for the on-chip memory of a low-power microcontroller that sleeps between bursts of work. A static preamplifier with nfet_01v8_lvt inputs and res_high_po loads watches the bitline pair, a StrongARM latch decides when sense-enable rises, and an output latch holds the data for the rest of the cycle. In power-down the macro keeps nothing but leakage: the bias gates sit at VSS, the reference input is opened, the preamplifier's footer and the precharge are off, and the wake-up sequencer's rail is switched off. With the bench reference on IREF, or a reference that holds at least as much charge on the pin (see Ports), the macro reads in the cycle in which PD falls: a read started on the same clock edge that launched PD's fall gives valid data at most 7.19 ns after the release, at the slowest corner with PD falling 0.1 ns after that edge, and at most 6.29 ns after it with PD falling 1.0 ns after the edge (analog top extracted, in the CI run named under Results). With a bare current source and little capacitance on IREF, the read of that cycle fails, and the first read starts at the next edge. A small SystemVerilog sequencer resets itself from the switched rail and raises READY before the next edge.

```
 IREF 10 uA ──> sa_bias ──VBN,VBC──┐
                                   v
 BL ──┬──────────────────────> sa_preamp ──> sa_latch ──LATP,LATN──> sa_srlatch ──> DOUT (10 fF)
 BLB ─┼──────────────────────>  (LVT pair,     (StrongARM)             (matched      ^ PD
      │                          res_high_po)       ^ SAE_INT           inverters,
      └── sa_precharge <── PCH_N                    │                   NOR latch)
 PD, PCH, SAE ──> sa_ctrl ──PCH_N, SAE_INT, PDI, PDI_B, READY
                    │  VDDS (pfet_01v8_hvt header, held at VSS in power-down), SEQ_RST_N (released by a VDDS detector)
                    v
 CLK ──────────> wake_seq (SystemVerilog, sky130_fd_sc_hd on VDDS) ──SEQ_READY, SEQ_HOLD──> sa_ctrl
```

The preamplifier and latch form sa_core. Every block is hand-written SPICE in `spice/`, with the reason for each device's size beside it, and every analog block is drawn (see Layout): the analog top sa_analog stacks them in a slice 19.2 um wide, the span of sixteen 1.2 um columns, and every bench that places the macro simulates it extracted flat, with its real wiring. Only sa_core's own configuration keeps estimated wire loads for the bias and control blocks around the core (`spice/sa_bias_wires.spice`, `spice/sa_ctrl_wires.spice`, `spice/sa_core_wires.spice`). The sequencer goes through the stock OpenROAD flow on sky130_fd_sc_hd, and its routed netlist of kit cells is what the transistor benches simulate. A real-number SystemVerilog model of the sense path (`rtl/sa_model.sv`) is fitted at each corner from block simulations and held to the extracted transistors. The datasheet is `doc/datasheet.md`.

## Results

The table below is the datasheet's table of every row (`doc/datasheet.md`), written into this file by `make datasheet` from the same sign-off run. That run is named in the datasheet and in the paragraph below.

The run behind this table and `doc/datasheet.md` is the `.ci/run` of commit de92b1a on a clean clone with an empty HOME on 2026-12-26, which took 785 s on 8 cores. `signoff run signoff/ragsensewake.toml` ended SIGNOFF PASS, with its 24 spec items and its three planted faults passed, `signoff run signoff/sa_analog.toml` ended SIGNOFF PASS (DRC, LVS, extraction and its 4 spec items), and `signoff run signoff/sa_core.toml` ended SIGNOFF PASS. Every bench that places the macro simulates the analog top extracted from its layout; signoff's notes name only the sequencer's kit cells as simulated from their netlists. Every read the benches judge is the read of the release cycle. With the bench reference on IREF, the stretch row wake_up_stretch is met at every corner: 6.29 ns at worst with PD falling 1.0 ns after E0, as its bench releases it, and 7.19 ns at ss_cold with PD falling 0.1 ns after E0, the worst over PD's launch window (wake_up_kit_cells, from the standby bench). With a bare current source on IREF the first read starts at E1, and wake_up_stretch is missed (see Ports). Three stretch rows are printed as missed and gate nothing: the specification's offset_sigma_stretch (4.24 mV at tt against 4.0 mV) and the project's bias_start and reference_start; `signoff/pending` gives each figure and reason (see Open items). The commits after de92b1a change documents, the datasheet generator, tests, and two behaviour-preserving refactors of `ragsensewake/reads.py` and `ragsensewake/model_check.py`; the clean-clone runs of those are named below the table.

<!-- results table: written by make datasheet from the same run as doc/datasheet.md -->
| Row | Of | What it measures | Limit | Figure | Where | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|
| read_typical | specification | Wrong bits reading back the pattern and its complement after wake-up, typical | at most 0 bits | 0 bits | tt | extracted | ragsensewake | met |
| read | specification | Wrong bits reading back the pattern and its complement after wake-up | at most 0 bits | 0 bits | tt | extracted | ragsensewake | met |
| sense_delay | specification | Sense-enable to 50% of valid data, 60 mV bitline split, both ends of the temperature range | at most 2 ns | 1.534 ns | ss_cold 85 C | extracted | ragsensewake | met |
| offset_sigma | specification | Input-referred offset sigma, no trim | at most 6 mV | 4.236 mV | tt, sigma of 30 samples | extracted | ragsensewake | met |
| offset_sigma_stretch (stretch) | specification | Input-referred offset sigma, no trim (stretch) | at most 4 mV | 4.236 mV | tt, sigma of 30 samples | extracted | ragsensewake | missed |
| mismatch_read | specification | Wrong decisions on a 60 mV split, every mismatch sample | at most 0 bits | 0 bits | tt sample 1 | extracted | ragsensewake | met |
| wake_up | specification | Power-down release to the first correct read | at most 20 ns | 6.288 ns | ss_cold, PD 1.0 ns after E0 | extracted | ragsensewake | met |
| wake_up_stretch (stretch) | specification | Power-down release to the first correct read (stretch) | at most 10 ns | 6.288 ns | ss_cold, PD 1.0 ns after E0 | extracted | ragsensewake | met |
| power_down_current | specification | Power-down supply current of the macro, array cells excluded | at most 20 nA | 1.468 nA | ff_hot | extracted | ragsensewake | met |
| energy_per_read | specification | Energy per read at 100 MHz, all bias current counted | at most 2.8 pJ | 1.781 pJ | tt | extracted | ragsensewake | met |
| kickback | specification | Differential kickback on the bitline pair while the latch fires | at most 15 mV | 3.242 mV | ff_hot_high_rc | extracted | ragsensewake | met |
| model_delay | specification | Model sense delay against the extracted transistors, both ends of the temperature range | at most 15 % | 2.923 % | ss_cold -40 C | model | ragsensewake | met |
| logic_bench | specification | Sequencer self-checking bench and reset test in Icarus | at most 0 checks | 0 checks | tt | RTL | ragsensewake | met |
| logic_setup_slack | specification | Sequencer setup slack, slow and fast corners, 5% derate | at least 0 ns | 2.999 ns | tt | flow | ragsensewake | met |
| logic_hold_slack | specification | Sequencer hold slack, slow and fast corners, 5% derate | at least 0 ns | 4.918 ns | tt | flow | ragsensewake | met |
| logic_route | specification | Sequencer routed with no violation | at most 0 markers | 0 markers | tt | flow | ragsensewake | met |
| wake_up_kit_cells | project | Power-down release to the first correct read, sequencer as kit cells on its switched rail, from the settled power-down state | at most 20 ns | 7.189 ns | ss_cold, PD 0.1 ns after E0 | extracted | ragsensewake | met |
| release_kickback | project | Differential kickback on the bitline pair while the latch fires in the release-cycle read | at most 5 mV | 3.242 mV | ff_hot_high_rc | extracted | ragsensewake | met |
| reference_start (stretch) | project | Power-down release to the first correct read when the reference's own input current starts with PD's fall | at most 20 ns | 36.53 ns | ss_cold | extracted | ragsensewake | missed |
| offset_systematic | project | Input-referred offset with no mismatch sample, which the sigma of offset_sigma does not judge | -1.5 to 1.5 mV | -0.8203 mV | ff_hot | extracted | ragsensewake | met |
| standby_reads | project | Wrong bits in the reads after the standby wake-up | at most 0 bits | 0 bits | tt | extracted | ragsensewake | met |
| standby_wakes | project | READY at the first rising edge that follows PD's release | at least 0.9 of VDD | 1 of VDD | fs_hot | extracted | ragsensewake | met |
| standby_ready_low | project | READY pin held at VSS while PD is high | at most 50 mV | 0.01984 mV | ss_cold | extracted | ragsensewake | met |
| standby_iref_pin | project | IREF pin at or below VDD, within the simulator's 10 uV, while the reference is opened in power-down | at least -0.01 mV | 0 mV | ss_cold | extracted | ragsensewake | met |
| energy_reads | project | Wrong bits among the reads of the energy bench | at most 0 bits | 0 bits | tt | extracted | ragsensewake | met |
| bias_start (stretch) | project | Preamplifier tail current 4.5 ns after PD's fall, its difference from the settled value, seen at the loads, at both ends of the supply range | at most 2 % | 37.67 % | ff_hot vdd=1.98 | extracted | ragsensewake | missed |
| model_sense_delay | project | The model's own sense delay at a 60 mV split, fitted at the corner, both ends of the temperature range | at most 2 ns | 1.533 ns | ss_cold 85 C | model | ragsensewake | met |
| model_wake | project | The model's wake-up (PD's fall to DOUT of the release-cycle read) against the extracted transistors, both ends of the temperature range | at most 15 % | 0.585 % | ss_cold -40 C | model | ragsensewake | met |
| analog_decision | project | SAE pin to the falling StrongARM output in a release-cycle read of each polarity at 60 mV, sa_analog alone, both ends of the temperature range | at most 1 ns | 0.7338 ns | ss_cold 85 C | extracted | sa_analog | met |
| analog_sense_delay | project | SAE pin to 50% of DOUT in the release-cycle read of a 1 at 60 mV, sa_analog alone, both ends of the temperature range | at most 2 ns | 1.344 ns | ss_cold 85 C | extracted | sa_analog | met |
| analog_read_errors | project | Wrong decisions of sa_analog alone in the release-cycle reads of each polarity | at most 0 decisions | 0 decisions | tt | extracted | sa_analog | met |
| core_decision | project | Latch clock to the falling StrongARM output at a 60 mV input, sa_core alone, both ends of the temperature range | at most 0.7 ns | 0.5929 ns | ss_cold 85 C | extracted | sa_core | met |
| core_decision_errors | project | Wrong decisions of sa_core alone at a 60 mV input of each polarity | at most 0 decisions | 0 decisions | tt | extracted | sa_core | met |
<!-- end of results table -->

Later clean-clone `.ci/run`s of eaf4c50 (empty HOME, 791 s on 8 cores), of 45f67a5 (empty HOME, 1174 s on 8 cores) and of 80d1dfc (empty HOME, 1337 s on 8 cores), whose changes since de92b1a are documents, tests, the datasheet generator and the two refactors named above, each ended SIGNOFF PASS for all three configurations with the same figures at the precision signoff prints (offset sigma 4.2364 mV, reference_start 36.532 ns, bias_start 37.666%).

Every bench that instantiates sa_core (preamplifier and StrongARM) simulates it from its extracted layout (Magic, capacitance only), and the other blocks (bias, precharge, output latch, control) from their schematics with estimated wire loads, since the plan draws only the core. Such a figure is marked extracted. signoff labels these rows "met on the schematic", since the blocks around the core have no layout. The rows model_delay and model_sense_delay are judged on the real-number model (source model), logic_bench on the RTL in Icarus and the logic_flow rows on the routed sequencer (source flow).

The corners are those of the specification: tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ff_hot (1.98 V, 85 C, low R and C), sf_cold (1.62 V, -40 C) and fs_hot (1.62 V, 85 C), and one of the project's own, ff_hot_high_rc (ff, 1.98 V, 85 C, high R and C), the crossing where kickback was worst, so that every row runs there too. The other crossings of the specification's ranges are run outside CI by `make crossings` and recorded in `doc/crossings.md`. Design records made outside CI are in `doc/`: the datasheet, the crossings runs, the StrongARM's own offset at its working common mode (`doc/latch_offset.md`), the power-down current by block (`doc/standby.md`), the design review with the runs that cover each finding (`doc/design_review.rst`) and one note for each design failure met (`doc/notes/`).

## Getting started

On a fresh machine with the EDA tools of this workplace on PATH (ngspice 45, Icarus, Yosys, OpenROAD with the flow scripts in `$FLOW_HOME`, KLayout, Magic, Netgen, and `signoff`) and the SKY130 PDK in `$PDK_ROOT`, these two commands do all the set-up and then run the main job or the tests:

```
bash .ci/setup && make sim
bash .ci/setup && make test
```

`.ci/setup` installs the system packages that are missing and builds the Python environment in `build/venv`. `make sim` runs the wake-and-read bench at one corner (CORNER, VDD and TEMP, default tt, 1.8 and 27), for example `make sim CORNER=ss VDD=1.62 TEMP=-40`. `make build` (which `make test` runs first) also takes the sequencer through the OpenROAD flow into `build/flow/` and draws every block's GDS and the analog top's into `build/gds/`. `make test` runs the pytest suite, then `signoff run` on each configuration in `signoff/` (the macro's, the analog top's and sa_core's), and prints `signoff/pending`. CI calls `.ci/run`, which runs the second command and prints its elapsed time (785 s, about 13 minutes, for the run behind the results table, against the 30 minutes CI aims at).

The project needs `signoff`, the sign-off command of this workplace, which is not part of the repository. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, its last line is SIGNOFF OPEN.

| Target | What it does |
|---|---|
| `make tables` | gm/ID tables of nfet_01v8_lvt, nfet_01v8 and pfet_01v8 and the StrongARM delay table, then the sizing script's first-cut sizes |
| `make sim` | wake_read at the locked corner of the process CORNER, at VDD and TEMP |
| `make test` | pytest, `signoff run` of every configuration, the pending list |
| `make latch-offset` | the StrongARM alone, 30 mismatch samples at its working common mode |
| `make standby-breakdown` | power-down current of each block at ff_hot |
| `make layout` | draws every block's GDS and the analog top's into build/gds/, writes doc/sa_core_layout.png and doc/sa_analog_layout.png from them, and runs `signoff run` on signoff/sa_core.toml and signoff/sa_analog.toml |
| `make crossings` | the benches at the crossings of the specification's ranges, outside CI (`benches/crossings.toml`, JOBS parallel runs, default 6); recorded in doc/crossings.md |
| `make model-check` | model_check at the locked corner of the process CORNER, at -40 C and 85 C: the model's fit and its sense delay against the transistors', for example `make model-check CORNER=ff` |
| `make datasheet` | doc/datasheet.md, its plots and the results table above, from the last `signoff run` (build/signoff, or RUN_DIR) and its own sweeps (`benches/datasheet.toml`, about 4 minutes on 2 cores); RUN names the run in the text |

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

A read cycle runs from a rising CLK edge: PCH from 0 to 2 ns, the word line (or the bench's split drivers) up to 5 ns, SAE from 6.0 to 9.5 ns.

IREF wants the bench reference (`benches/bench_reference.spice`: a pfet_01v8 cascode mirror, 8/1 under 32/0.5 on each side, with 50 fF on its output), or a reference that holds at least as much charge on the pin. It keeps running while PD is high and rests at VDD while the macro opens the pin, and its charge starts the bias at the release (see Bias start). With a bare current source and little capacitance on the pin, the read of the release cycle fails: a 0 can read as a 1, and a 1 comes late (seen in ngspice runs outside the benches; every bench of the project feeds IREF from the bench reference). With such a source, start the first read at E1; wake_up_stretch is then missed.

With the bench reference on IREF, the first read after a power-down can be the read of the release cycle, the cycle whose rising edge (E0) launched PD's fall. PD may fall 0.1 to 1.0 ns after E0. PCH then precharges the pair from PD's fall until 2 ns, and the latch fires at SAE without waiting for READY, because sa_ctrl gates the latch clock with the macro's own wake state (PD and the sequencer's reset release). READY rises at the falling CLK edge of the release cycle and is at the pin before the next rising edge (E1). It only informs a controller that waits for it, which may read at E1 or later. The read of the release cycle is the worst read the macro does, so every bench judges that read.

| Event, from E0 | Time |
|---|---|
| PD falls | 0.1 to 1.0 ns |
| PCH, pair restored and equalized | from PD's fall to 2.0 ns |
| Split from the word line or the split drivers | up to 5.0 ns |
| SAE rises, latch clock follows | 6.0 ns |
| DOUT valid | 7.6 ns at the latest (SAE plus sense_delay's 1.534 ns, analog top extracted, the CI run named under Results) |
| READY at the pin | before E1 |

## Bias start

When PD falls, the IREF pin, which rests at VDD while the reference is opened, empties the charge held on the pin onto VBC through a 6 um pfet_01v8_hvt switch whose gate is the PD pin itself. That charge is the reference's, not the macro's: the 50 fF on the bench reference's output and the charge of its output mirror, which sat in triode. A bare current source with little capacitance on the pin brings neither, and the read of the release cycle then fails (see Ports). A 100 fF MIM capacitor across the 40 kOhm level shift carries that charge on to VBN at once, where the diode stack drains it, and an LVT diode across the shift caps its overshoot; a 6 fF MIM capacitor from PD_B puts a fixed charge on VBN at the release, so the tail is up early at 1.62 V and cold. This is the mend of the release-cycle read's kickback (`doc/notes/release-cycle-kickback.md`): the tail is near its settled value at the release cycle's SAE instead of 30 to 90% high. The bench bias_start prints the tail current's error 4.5 ns after PD's fall (seen at the preamplifier's loads), the error of the current entering IREF at the same time, and that current in each of the first 5 ns. The plan's budget of 2% is a stretch row of the project and is still not met; the current entering IREF from the bench reference is itself 7 to 19% off at 4.5 ns (`doc/notes/bias-start-reference.md`).

## Benches

The benches are plain ngspice decks in `benches/`. The macro's benches (wake_read, delay, reference_start, analog_read, offset, standby, standby_breakdown, energy, bias_start) are written by `benches/make_decks.py` from one cycle plan, so that their timing stays consistent. Edit the plan there and run `python3 benches/make_decks.py`. core_decision, the model's block decks (`model_preamp.cir`, `model_core.cir`) and the datasheet's decks (`input_cap.sp`, `preamp_noise.sp`, `wake_trace.sp`) are written by hand. They are run by `signoff`, which supplies the models, corners and seeds. Each bench starts in power-down, feeds its signals through 100 Ohm with 80 ps edges, and loads DOUT with 10 fF. In the macro's benches the bitline pair carries sixteen 6T cells of kit devices on their own supply, with about 20 fF of wire each (`benches/column.spice`). The reference current comes from a pfet_01v8 cascode mirror on its own supply at the VDD level (`benches/bench_reference.spice`).

| Bench | What it does | Prints |
|---|---|---|
| wake_read | Analog top beside the sequencer co-simulated in Icarus through d_cosim. Wakes and writes a pattern, powers down in the cycle after the last write (one line of the pair low), releases PD 1.0 ns after the edge and reads the sixteen cells from the release cycle on, with a 75 ps word-line pulse (about 60 mV at the slowest corner), then writes the complement and reads it back | errors, wake_ns, split_first_mv, split_settled_mv |
| delay | Top with the sequencer as kit cells. A read of a 1 in the release cycle (PD falls 1.0 ns after the edge, and DOUT rises from its power-down level), then a read of a 0, each with a 60 mV split set by bench transmission gates (2 um pass devices with 1 um dummies) that open 1 ns before SAE | delay_ns, split_mv, kickback_mv, release_kickback_mv, errors |
| offset | Python bisection on the split of the release-cycle read, one ngspice process a sample (`ragsensewake/offset.py` with `benches/offset.cir`) | offset_mv |
| standby | PD held from a settled operating point with CLK running, VDD and IREF currents over whole cycles, then a release 0.1 ns after the edge, a read in the release cycle and one more | idd_na, i_vdd_na, i_iref_na, iref_pin_max, ready_pd_mv, ready_frac, release_ns, wake_ns, errors |
| reference_start | As delay, but the bench reference's own input current steps on with PD's fall; five reads of alternating bits from the release cycle on | first_correct_ns, errors |
| analog_read | sa_analog alone (configuration signoff/sa_analog.toml) with the sequencer's ports held by sources: a release-cycle read of each polarity at 60 mV from its real bias and control | decision_ns, sense_ns, errors |
| bias_start | Release 1.0 ns after the edge with only precharge after it; the tail current (seen at the preamplifier's loads), the reference current, VBN and VBC 4.5 ns after PD's fall against their settled values, and the current entering IREF 1 to 5 ns after PD's fall | tail_error_pct, iref_error_pct, vbn_error_mv, vbc_error_mv, iref_1ns_ua to iref_5ns_ua, iref_settled_ua |
| energy | Wakes, writes four cells, then twelve reads at 100 MHz; energy over the last ten | energy_pj, errors |
| model_check | Fits the model at the corner from block simulations, runs it in Icarus on the delay bench's protocol and runs the delay bench itself (`ragsensewake/model_check.py`, see Model below) | the fitted parameters, model_delay_ns, transistor_delay_ns, delay_error_pct, model_wake_ns, transistor_wake_ns, wake_error_pct |
| logic_bench | Self-checking Icarus testbenches of the sequencer (`rtl/wake_seq_tb.sv`) and of the model around it (`rtl/sa_model_tb.sv`), each with a reset test that fails on any unknown output | failures |
| logic_flow | The sequencer's OpenROAD flow and its timing at the slow and fast corners (`flow/run.sh`, see Sequencer below) | setup_slack_ns, hold_slack_ns, route_violations |
| core_decision | sa_core alone (configuration signoff/sa_core.toml), fed from the real sa_bias and sa_ctrl's latch-clock edge, with a 60 mV input of each polarity | decision_ns, errors |

A read counts as correct only when a StrongARM output falls below VDD/2 within 2 ns of SAE and DOUT then settles on the expected side (`ragsensewake/reads.py`). Patterns alternate in read order, so every measured read flips DOUT. A missing edge is printed as a failing value (1000 ns), never left out.

The checks of the bench parts (`tests/cases/periph_*.sp`: column writes and reads, split drivers, bench reference, at every corner) and of the sequencer's builds (`tests/cases/seq_*.sp`) are plain decks that are run by hand with `ngspice -b` from the repository root and are not part of CI. The sequencer's cases follow WAKE_CYCLES of 0: ready must rise at the first falling edge after each release and pch_hold must stay low. Run on 2026-12-25 with the build described under Sequencer, each of the four printed failures = 0, and `seq_kitcells_ss_cold.sp` saw ready fall 0.64 ns after its reset was asserted, within its 1 ns window.

## Layout

Every analog block is drawn by one short script in `layout/`, with gdstk, by coordinates, on the shared primitives of `layout/primitives.py` (the MOS island with its contact rows, gate contacts, the res_high_po strip, the MIM capacitor, tap bars, vias and port labels). `make layout` draws them all into `build/gds/`, writes the pictures, and runs `signoff run` on `signoff/sa_core.toml` and `signoff/sa_analog.toml`; `python3 layout/BLOCK.py build/gds/BLOCK.gds` draws one.

| Block | Script | Size (um) | Matching and placement |
|---|---|---|---|
| sa_precharge | `layout/sa_precharge.py` | 13.35 x 4.00 | two-finger hvt pull-ups mirrored under BL and BLB, the equalizer on the centre line |
| sa_core | `layout/sa_core.py` | 14.37 x 67.00 | the LVT input pair as a cross-quad with end dummies; tail and cascode units interleaved; the res_high_po loads interdigitated with dummy strips; the StrongARM's pairs in mirrored islands A B B A with dummies; guard rings; every differential net a mirrored pair; a VSS shield between BL/BLB and every latch net |
| sa_srlatch | `layout/sa_srlatch.py` | 9.00 x 9.83 | the matched input inverters mirrored about the centre line under S_B and R_B, the NOR latch and driver in a second tier |
| sa_bias | `layout/sa_bias.py` | 14.91 x 9.97 | the 40 kOhm level shift in four horizontal strips between dummies, under the 7 x 7 um MIM capacitor; the diode, tail replicas, footer replica, clamps and the three-finger switch in one row above; the 6 fF start-up MIM beside them |
| sa_ctrl | `layout/sa_ctrl.py` | 14.80 x 11.00 | two PMOS rows in one n-well with the gates contacted in the channel between them; every PMOS that is off in power-down in 1.26 um fingers (`doc/notes/ctrl-rail-leak.md`) |

`layout/sa_analog.py` assembles the analog top: the blocks stacked from the array's side (precharge, core, output latch, bias, control), VDD and VSS straps in met4 down both edges with each block tied on by its own pin, and the nets between blocks drawn by coordinates (VBN and VBC down a met3 lane on the left, PDI_B, SAE_INT and PCH_N in met4 over the blocks' edges, DOUT and IREF up a met3 lane on the right to the top edge). It labels the inner nets that benches probe (vbn, vbc, latp, latn, pch_n, sae_int, pdi, pdi_b) with text alone, so they keep their names in any extraction and are no ports. It prints its width, height and area, measured from the GDS: 19.20 x 103.40 um, 1985.3 um2, inside the sixteen 1.2 um columns' 19.2 um. `layout/plot.py` writes the pictures from the GDS with KLayout's Python module (generated files).

![sa_analog layout](doc/sa_analog_layout.png) ![sa_core layout](doc/sa_core_layout.png)

`signoff/sa_analog.toml` signs off the analog top: DRC with the kit's KLayout deck and Magic's full rules, LVS by Netgen, extraction with capacitance only, and three rows on sa_analog alone at the macro's six corners, from a release-cycle read of each polarity at 60 mV with its real bias and control (`benches/analog_read.sp`, the sequencer's ports held by sources): analog_decision, analog_sense_delay and analog_read_errors. `signoff/sa_core.toml` signs off the core alone as before, with core_decision and core_decision_errors.

The macro's configuration lists sa_analog and each block with its layout key. A bench that places the macro simulates the analog top extracted flat with its real wiring; a deck that holds a block alone (the model's decks, the noise deck) simulates that block's own extraction. signoff accepts the parent beside its drawn children. Inside the flat analog top, a net of a child keeps its instance's name, as in `xdut.xana.xcore_pre_p`. sa_preamp and sa_latch stay listed as schematics for latch_offset and the tables, which simulate the latch alone outside CI. No GDS or extraction output is committed.

## Planted faults

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project, never a switch in the product. header_standard_vt makes the sequencer's rail header a standard-VT pfet_01v8, in the schematic and in sa_ctrl's layout (its fingers lose their HVTP), and rebuilds the GDS with `make -B build/gds/sa_analog.gds`; it must fail power_down_current. sync_reset gives the sequencer a synchronous reset and must fail logic_bench. latch_clock_driver_long gives the pull-up of sa_ctrl's latch clock driver a gate 1.5 um long in place of 0.15 um and must fail model_sense_delay. Four such fingers do not fit in sa_ctrl's drawn row, so this patch is made in the schematic alone, and it takes sa_ctrl's layout key out of the copy's configuration, so that the model's decks simulate the patched schematic; the analog top stays extracted from its unchanged layout. The model is fitted from that block, so model_delay and model_wake follow the fault wherever the transistors still read. pair_drains_swapped (in sa_core's configuration) takes the lower row of the input pair's drains to the same outputs as the upper row's, and must fail LVS. In the CI run named under Results every fault was caught: header_standard_vt by a power-down current of 256.5 nA at ff_hot, sync_reset by 63 failed checks of logic_bench, latch_clock_driver_long by a model sense delay of 2.841 ns at ss_cold and -40 C (6 of 12 points over 2 ns), and pair_drains_swapped by LVS.

## Sequencer

`rtl/wake_seq.sv` brings ready back after power-down. The release cycle is the one whose rising CLK edge (E0) launched PD's fall, and the VDDS detector releases the sequencer's reset rst_n in it, 0.5 to 2.5 ns after E0. WAKE_CYCLES (default 0) sets when ready rises:

| WAKE_CYCLES | ready | pch_hold |
|---|---|---|
| 0 (default) | rises at the falling CLK edge of the release cycle, 5 ns after E0 | constant low |
| N of 1 or more | rises at the N-th rising edge after the release | high from reset until ready rises |

At 0, ready comes from a flip-flop on the falling clock edge, with its D tied high and rst_n as its asynchronous active-low reset, and it is budgeted to reach the macro's READY pin before E1 (see Flow). The precharge hold is inactive at 0 because the reset can come free as late as 2.5 ns after E0, and a hold released from it through the port buffers would keep the pull-ups on into the word line. PCH alone then precharges the release cycle. Both outputs take their reset values as soon as rst_n is asserted, whatever the clock does. `rtl/wake_seq_tb.sv` checks WAKE_CYCLES of 0, 1, 2 and 3 against this table at every nanosecond and times each rise of ready against its edge, through resets with the clock high, low and stopped.

`rtl/build.sh`, which `make build` runs, compiles the sequencer for ngspice's d_cosim with Icarus, takes it through the stock OpenROAD flow on sky130hd (`bash flow/run.sh flow`), and then has `ragsensewake/seqnet.py` write the flow's final netlist (`6_final.v`) as a SPICE subcircuit of kit cells on VDDS. Beside it goes a copy of each cell used, with junction areas added (the kit's netlists give none). The flow writes its ports in alphabetical order, so the subcircuit is given the pin order in which `spice/ragsensewake.spice` instantiates it. Both builds take WAKE_CYCLES from the environment, 0 unless it is set. The flow's files land in `build/flow/`, the Icarus build and the two SPICE files in `build/seq/`.

### Flow

`flow/config.mk` configures the flow, `flow/wake_seq.sdc` constrains it, `flow/pdn.tcl` draws its power grid, and `flow/run.sh` runs `make -f $FLOW_HOME/Makefile finish` with every output under `build/flow/`. The flow's own synthesis reads the RTL with read_slang (SYNTH_HDL_FRONTEND = slang) and takes WAKE_CYCLES from VERILOG_TOP_PARAMS. Timing repair runs at the kit's slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a hold margin of 0.1 ns, on 2 cores. The flow's targets are files, so a second run with nothing changed redoes no stage but the GDS merge, whose target the flow always remakes (3 s). The targets do not depend on config.mk, pdn.tcl or WAKE_CYCLES, so `run.sh` starts afresh when any of them has changed since the last run.

The die is 20.24 x 27.2 um around a core of 14.72 x 21.76 um (32 sites by 8 rows), narrow enough for the macro's column slice of at most 20.96 um. The platform's own power grid can't be used on it, because its met4 straps need a die of about 31 um (PDN-0185) and it names the rail VDD. `flow/pdn.tcl` connects every cell to VDDS and VSS instead, with met1 follow-pins and met4 straps 1.6 um wide at an 8 um pitch, two of each net, which are also the block's power pins. PWR_NETS_VOLTAGES names VDDS for the flow's IR-drop report.

The platform's DONT_USE_CELLS list is extended with clkdlybuf4s15 cells, whose layout Magic's full rules flag once placed (below). With that cell left out, the flow's port buffering took another delay cell, clkdlybuf4s25_1, so BUFFER_PORTS_ARGS names buf_1 as the port buffer.

The final netlist at WAKE_CYCLES of 0 holds these cells:

| Instance | Cell | Function |
|---|---|---|
| `ready$_DFF_NN0_` | sky130_fd_sc_hd__dfrtn_1 | the flag behind ready, on the falling edge |
| `ready$_DFF_NN0__2` | sky130_fd_sc_hd__conb_1 | ties D high |
| `_4__1` | sky130_fd_sc_hd__conb_1 | ties pch_hold low, driving the pin directly |
| `input3` | sky130_fd_sc_hd__buf_1 | rst_n port buffer |
| `output4` | sky130_fd_sc_hd__buf_1 | ready port buffer |

Clock tree synthesis adds no buffer for the one sink, so clk drives the flip-flop directly. The flow's `write_verilog` leaves out its 5 tapvpwrvgnd_1 tap cells and 44 fill cells (9 fill_1, 7 fill_2, 7 fill_4 and 21 fill_8) as physical-only cells. Their kit netlists hold no device, so the transistor benches lose nothing, and `seqnet.py` also leaves out any such cell that a netlist does contain. The platform places no decap cells. Each kit cell of the netlist has a `[[cell]]` entry in `signoff/ragsensewake.toml` and stands in the cell lists of the offset and model_check benches, and `tests/test_seqnet.py` checks both against `build/seq/kit_cells.spice`.

At WAKE_CYCLES of 0 the sequencer has no register-to-register path. Its timed paths are the recovery and removal of its reset, which go to the falling-edge flip-flop, and ready. Every delay counts from the CLK edge at the macro's pin, where the benches measure it, and the clock is propagated from there. Cells and nets are derated by 5% early and late.

| Port | Constraint | Reason |
|---|---|---|
| clk | 10 ns period, 80 ps edges | the benches' clock |
| rst_n | input delay 1.980 ns max and 0.600 ns min, 20 to 80% rise 0.427 ns max and 0.208 ns min | release of the VDDS detector in sa_ctrl (below) |
| ready | at sa_ctrl's input within 9.0 ns of the edge, 4 fF load | sa_ctrl's isolation stage and the READY pin need the rest of the cycle before E1 |
| pch_hold | at sa_ctrl's input within 1.5 ns of the edge, 4 fF load, only where a register drives it (WAKE_CYCLES of 1 or more) | the precharge phase ends at 2 ns |

The standby bench prints release_ns, the time from the CLK edge that launched PD's fall to the rise of seq_rst_n. With PD launched 0.1 ns after the edge, the start of the launch window, it reads 1.079 ns at ss_cold and 0.601 ns at ff_hot (`signoff sim` of standby on 2026-12-26, analog top extracted, this netlist on VDDS), and the SDC rounds them outwards to 1.080 and 0.600 ns. The drawn sa_ctrl releases later than its schematic did (0.815 and 0.517 ns on 2026-12-25). PD may come up to 1.0 ns after the edge, so the input delay runs from 0.600 to 1.080 + 0.9 ns. The slews are the 20 to 80% rise of seq_rst_n in the same two runs' waveforms, 0.427 and 0.208 ns, slower than a bare inverter's because seq_rst_n also drives the latch-clock gate in sa_ctrl. These figures are named values at the top of the release constraints in the SDC.

The bench logic_flow (`bash flow/run.sh`) runs the flow as above, then times `6_final.odb` in OpenROAD at each corner alone. Each session extracts the routed wires with OpenRCX from the kit's max (slow) or min (fast) calibre rules, reads the SDC, and has recovery and removal checks switched on (`sta_recovery_removal_checks_enabled`). The bench prints each check of the reset pins and the outputs, then setup_slack_ns and hold_slack_ns, each the worse corner with recovery and removal included, and route_violations, the markers in the detailed router's report `5_route_drc.rpt`. An output whose only driver is the HI or LO pin of the platform's tie cell (conb_1) is printed as constant, with its value and tie cell, and is not timed. Reports and logs are in `build/flow/timing/`. The bench exits with an error when the flow stops, a report is missing, or a reset pin or any other output is not timed both ways at a corner, so an infinite slack never passes.

Slacks in ns from the logic_flow run of the CI run named under Results, on the routed netlist above:

| Check | slow | fast |
|---|---|---|
| rst_n recovery | 3.337 | 3.172 |
| rst_n removal | 4.918 | 5.372 |
| ready setup | 2.999 | 3.658 |
| ready hold | 5.811 | 5.270 |
| pch_hold | constant 0, tie cell `_4__1` | constant 0, tie cell `_4__1` |

It printed setup_slack_ns = 2.9992, hold_slack_ns = 4.9178 and route_violations = 0. In that run, with the netlist that this SDC gave, the standby bench reads a release of 1.069 ns at ss_cold and 0.598 ns at ff_hot, 2 ps under the SDC's 0.600 ns minimum, which the removal slack of 4.9 ns covers. Run by hand with `bash flow/run.sh` on a copy of an earlier tree (release figures 1.284 and 0.755 ns), the flow at WAKE_CYCLES of 1 meets every check (setup 0.4376 ns, hold 0.1560 ns, 0 violations), and at WAKE_CYCLES of 3 pch_hold misses its 1.5 ns by 0.028 ns at the slow corner.

The final GDS was checked by hand on 2026-12-25 with Magic's full rules (the kit's magicrc, `drc style drc(full)`, `drc check` over the whole block, then `drc count` and `drc listall why`). Magic finds no error, in the block's own routing or inside any cell it places:

| Cell | Instances | Magic errors |
|---|---|---|
| wake_seq (routing, vias and pins) | 1 | 0 |
| sky130_fd_sc_hd__dfrtn_1 | 1 | 0 |
| sky130_fd_sc_hd__buf_1 | 2 | 0 |
| sky130_fd_sc_hd__conb_1 | 2 | 0 |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 5 | 0 |
| sky130_fd_sc_hd__fill_1, fill_2, fill_4, fill_8 | 9, 7, 7, 21 | 0 |

The same check of the previous block's GDS flags licon.8a six times, two inside each of its three clkdlybuf4s15_1 port buffers. The flow's KLayout deck (`make drc` in `build/flow`, run by hand with the deck's threads set to 1) finds no marker in `6_final.gds`. Note that this deck checks only the back-end layers and the grid (its FEOL group is off), so it can't see a rule such as licon.8a.

The standby runs behind the release figures above, from one `signoff sim` of standby at every corner on 2026-12-26 with this netlist and the analog top extracted, with PD released 0.1 ns after the edge:

| Corner | Figures |
|---|---|
| ff_hot | idd_na 1.468 nA (0.750 nA with CLK running, 1.468 nA with CLK held), ready_frac 1, errors 0, release_ns 0.601 |
| ss_cold | idd_na 0.121 nA (-0.417 nA with CLK running, 0.121 nA with CLK held), ready_frac 1, errors 0, release_ns 1.079 |

The macro's other figures with this netlist are those of the results table above.

## Model

`rtl/sa_model.sv` is a real-number SystemVerilog model of the sense path and its power-down state, with the same pins as the macro (BL and BLB as reals in volts, and the supply current as a real output, idd_a). The sequencer sits inside it as its RTL, with WAKE_CYCLES of 0 as in the macro, and its outputs are unknown while PD is high, as on the switched rail, so the model's isolation gates matter as they do on transistors.

The model reads in the release cycle, as the macro does. Its sequencer reset comes free T_RELEASE_NS after PD falls, and from then on the latch clock follows SAE after T_CTRL_NS, because sa_ctrl gates it with SEQ_RST_N. READY does not gate it. READY rises at the falling CLK edge of the release cycle and only informs the controller. A read at a split v takes

t = t_ctrl + t0 + tau_r ln(v_sat / (v_sat tanh(A b |v| / v_sat))) + t_out,

where the preamplifier's output follows the split with the pole tau_pre, and its gain A is scaled by the bias term b, the tail current over its settled value. b is 0 until T_BIAS_START_NS after PD falls, and with x the time since then it is (1 - exp(-x / TAU_BIAS_NS)) (1 + BIAS_EXCESS exp(-x / TAU_EXCESS_NS)), a rise and an excess that decays. Every parameter is a named value with its unit, and its default is the fit at tt, 1.80 V and 27 C.

| Parameter | Meaning | Fitted from |
|---|---|---|
| GAIN | preamplifier gain, differential | DC sweep of the extracted sa_core with its latch in reset, so the StrongARM's inputs and the core's wiring load the preamplifier, 0 to 30 mV (`benches/model_preamp.cir`) |
| TAU_PRE_NS | preamplifier output pole | AC analysis of the same circuit |
| T0_NS, TAU_REGEN_NS, V_SAT_V | StrongARM decision with its input pair fully steered, regeneration time constant, input imbalance at which the pair steers fully | the extracted core's decision time at splits of 10, 15, 20 and 30 mV of each polarity, between its own bias, control and output latch (`benches/model_core.cir`) |
| T_CTRL_NS | SAE pin to the latch clock | sa_ctrl in the same deck |
| T_OUT_RISE_NS, T_OUT_FALL_NS | output latch, set or reset input to DOUT | sa_srlatch alone in the same deck, from bench edges |
| T_RELEASE_NS | sequencer reset release after PD falls | SEQ_RST_N in the same deck |
| T_BIAS_START_NS, TAU_BIAS_NS, BIAS_EXCESS, TAU_EXCESS_NS | start of the preamplifier's tail current after PD falls, its rise, its excess over the settled value and the decay of that excess | the preamplifier's loads in the same deck |
| I_ACTIVE_UA, I_PD_NA | supply current awake and in power-down | VDD and IREF in the same deck; the standby bench at ff_hot |

The decision time is taken as the output latch sees it: clock to DOUT, less the output latch's own delay, because at small splits both StrongARM outputs fall together before they part (`doc/notes/model-latch-steering.md`).

The tail current is taken at the preamplifier's loads as 2 VDD - pre_p - pre_n, over its mean in the 0.9 ns before the deck's last SAE. The four bias parameters are fitted to it by least squares over the 15 ns after PD's fall, with the start searched over the first 7.5 ns, the two time constants on grids and the excess solved for each. On transistors the tail current stays near zero for the first 1.4 to 2.3 ns, ramps, overshoots its settled value and settles over some 10 ns (the bias start, above). The rise and the excess are fitted together, so a slow rise comes with a large excess, and only their product is meant to follow the transistors. The fit stops with an error when the current never reaches half its settled value within the 15 ns, when the search ends on its edge, or when the rms residual exceeds 25% of the settled value. In the runs below the residual was 0.8 to 2.2%.

The bench model_check (`python3 -m ragsensewake.model_check`) runs those decks through signoff's header and netlist at the corner in hand, with sa_core from its layout, and fits the parameters away from 60 mV. It then runs `rtl/model_check_tb.sv` in Icarus with them and runs the delay bench itself, both on the delay bench's protocol. PD falls 1.0 ns after rising edge E0, a read of 1 at a 60 mV split has its SAE at 6.0 ns of that release cycle and flips DOUT up from its power-down level, and a read of 0 follows in the next cycle. model_check prints:

| Figure | Meaning |
|---|---|
| the fitted parameters | one line each, in lower case |
| model_rise_ns, model_fall_ns, transistor_rise_ns, transistor_fall_ns | SAE to DOUT's 50% crossing for each polarity |
| model_delay_ns, transistor_delay_ns | the slower polarity of each |
| delay_error_pct | the worse polarity's difference over the transistors' delay |
| model_wake_ns, transistor_wake_ns | PD's fall to DOUT's 50% crossing in the release-cycle read |
| wake_error_pct | the difference of the two wake-ups over the transistors' |

A fit that fails, a decision missing from a deck, a model run that prints no delay or wake-up, or a delay bench whose first read is not in the release cycle stops it with an error. A wrong transistor read is printed as 1000 ns. Three rows judge it, each at every corner and at -40 C and 85 C:

| Row | Figure | Limit |
|---|---|---|
| model_delay | delay_error_pct | at most 15% |
| model_sense_delay | model_delay_ns | at most 2 ns |
| model_wake | wake_error_pct | at most 15% |

Both wake-ups contain the same 5.0 ns from PD's fall to SAE, so wake_error_pct is only a sixth to a twelfth of the release-cycle read's own delay error, which model_delay judges on its own.

These figures come from the model_check runs of the CI run named under Results (commit de92b1a), at every corner and at -40 C and 85 C. The model columns come from the model, and the transistor columns from the extracted analog top.

| Corner | Temp | model_delay_ns | transistor_delay_ns | delay_error_pct | model_wake_ns | transistor_wake_ns | wake_error_pct |
|---|---|---|---|---|---|---|---|
| tt | -40 C | 0.922 | 0.9285 | 1.975 | 5.776 | 5.7905 | 0.251 |
| tt | 85 C | 1.019 | 1.0156 | 1.195 | 5.878 | 5.8873 | 0.158 |
| ss_cold | -40 C | 1.518 | 1.5335 | 2.923 | 6.255 | 6.2918 | 0.585 |
| ss_cold | 85 C | 1.533 | 1.5345 | 2.455 | 6.311 | 6.3428 | 0.502 |
| ff_hot | -40 C | 0.660 | 0.6646 | 1.998 | 5.559 | 5.5691 | 0.182 |
| ff_hot | 85 C | 0.781 | 0.7752 | 0.752 | 5.679 | 5.6793 | 0.006 |
| sf_cold | -40 C | 1.278 | 1.2809 | 1.946 | 6.049 | 6.0689 | 0.327 |
| sf_cold | 85 C | 1.245 | 1.2391 | 1.429 | 6.061 | 6.0752 | 0.234 |
| fs_hot | -40 C | 1.209 | 1.2171 | 2.178 | 6.024 | 6.0457 | 0.358 |
| fs_hot | 85 C | 1.295 | 1.2923 | 1.787 | 6.120 | 6.1391 | 0.310 |
| ff_hot_high_rc | -40 C | 0.645 | 0.6522 | 2.389 | 5.547 | 5.5591 | 0.218 |
| ff_hot_high_rc | 85 C | 0.758 | 0.7559 | 1.339 | 5.657 | 5.6645 | 0.133 |

`make model-check CORNER=ff` runs it at one corner. The logic bench wraps the sequencer in the model (`rtl/sa_model_tb.sv`). It checks that SAE in power-down and SAE before the reset release leave the latch clock low, and that SAE after the release clocks the latch before READY rises. It then releases PD at 1.0 ns and at 0.1 ns after an edge, checks that READY rises at the falling edge of the release cycle, that the read of that cycle settles DOUT before E1, and the reads that follow. Its reset test fails on any unknown output.

## Python

The package `ragsensewake/` holds the measurement code (crossings with their edge direction, reads, offset bisection, averages over whole cycles), the model's fit (`model_check.py`), the datasheet generator (`datasheet.py`), the sequencer netlister (`seqnet.py`), the table sweeps and the sizing script. Raw files are read with spicelib's RawRead, and the package checks the header's variable and point counts itself, because RawRead accepts an empty or truncated file. A garbled or truncated raw file, a missing edge, an unknown corner or an ngspice error gives a one-line reason and a non-zero exit.

## Open items

`signoff/pending` holds what is not met or not settled, and `make test` prints it. Today that is two stretch rows of the project, printed only. bias_start: the tail current 4.5 ns after PD's fall is still far from the 2% of its settled value that the plan budgets, because the current entering IREF from the bench reference is itself off then (see Bias start). reference_start: with the bench reference's own input started at PD's fall, the first correct read at ss_cold comes later than 20 ns after the release, because the bench reference alone takes that long to come up there; the macro assumes a reference that keeps running (see Ports and the datasheet's Wake-up). The macro's top with the sequencer's block and its LEF, the column slice with its 16 to 1 multiplexer and the self-timed read come next.
