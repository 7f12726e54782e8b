# Power-down current by block

In power-down every block of the macro is left with leakage alone. The table splits the macro's power-down current at ff_hot (ff, 1.98 V, 85 C) by block. The first column comes from the schematic, in the run `make standby-breakdown` made before the core was drawn; the second from the same run on 2026-12-25 with sa_core simulated from its extracted layout and the other blocks from their schematics; the third from `signoff sim` of standby_breakdown on 2026-12-26 with every block simulated from its own extracted layout, after the sequencer's rail got its pull-down (`doc/notes/ctrl-rail-leak.md`). The deck places the blocks of sa_analog on separate supply sources and otherwise matches the standby bench: PD held from a settled operating point, CLK running, the current averaged over four whole clock cycles.

| Block | Schematic (nA) | Extracted core (nA) | Every block drawn (nA) | What leaks |
|---|---|---|---|---|
| sa_bias | 0.007 | 0.007 | 0.018 | IREF switch (pfet_01v8_hvt), off with the pin at VDD |
| sa_precharge | 0.049 | 0.049 | 0.066 | Precharge and equalizer pfet_01v8_hvt, off with the floating bitlines near 0.2 V |
| sa_core | 0.161 | 0.194 | 0.145 | Preamplifier footer and LVT pair, StrongARM tail |
| sa_srlatch | 0.259 | 0.259 | 0.258 | Output latch and driver, off pull-ups of the nodes that rest low |
| sa_ctrl | 0.156 | 0.157 | 0.207 | Control gates, sequencer header into the rail's pull-down, reset detector; the third column with the sequencer on VDDS |
| IREF pin | 0.066 | 0.066 | 0.055 | Current from the bench reference into the opened pin |
| Total | 0.698 | 0.732 | 0.749 | |

With the sequencer's final netlist from the OpenROAD flow on VDDS, which adds three clkdlybuf4s15_1 port buffers, sa_ctrl with the sequencer draws 0.238 nA and the macro 0.813 nA in the same deck, with the other blocks unchanged (the datasheet's standby_breakdown run of 2026-12-25, extracted core).

The standby bench itself gave 0.697 nA at ff_hot in the same conditions (`signoff run` before the core was drawn, schematic), against the specification's 20 nA. With sa_core alone extracted (the CI run of 4ff0e48) it gave 0.73 nA with CLK running and 1.19 nA over the stretch with CLK held low. With the whole analog top extracted, in the CI run behind the README's results (de92b1a), it gives 0.75 nA at ff_hot with CLK running and 1.47 nA with CLK held low, and power_down_current takes the larger. The array cells have their own supply and are not counted.

The model gives far less leakage than the figures of the kit's Liberty files that the plan budgeted with (about 2.4 nA/um for an off pfet_01v8_hvt). On this machine the models give about 0.09 nA/um for that device at ff_hot, and 57 nA/um for an off pfet_01v8. No pfet_01v8 is off in power-down. The hvt figure depends on the finger's width, through the model's bins: at ff, 1.98 V and 85 C an off pfet_01v8_hvt 0.15 um long leaks 57 to 94 pA/um in fingers 0.42 to 1 um wide, 33 pA/um at 1.26 um, 12 pA/um at 2 um and 7 pA/um from 3 um up (scratch ngspice deck of single devices, outside signoff). The drawn sa_ctrl keeps its off PMOS in 1.26 um fingers for that reason.

With the clock running, charge from the CLK source reaches VDD through the sequencer's outputs and the header, so at the cooler corners the macro's figure is slightly negative (-0.34 nA at tt, -0.31 nA at ss_cold and sf_cold on the schematic, in the CI run before the core was drawn; -0.47, -0.42 and -0.42 nA with the analog top extracted, in the CI run of de92b1a). With CLK held low (idd_still_na) the same run reads 0.16 nA at tt, 0.12 nA at ss_cold and sf_cold and 0.74 nA at fs_hot. The path inside sa_ctrl by which the clock's charge returns was not traced.
