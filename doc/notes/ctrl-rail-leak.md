# Power-down current of the drawn sa_ctrl

Once sa_ctrl was drawn, the macro's power-down current at ff_hot rose from 1.14 to 5.75 nA (standby bench, `signoff sim` on 2026-12-26, extracted analog top against the schematic sa_ctrl before it), and the breakdown deck put 5.89 nA of it in sa_ctrl, against 0.006 nA for its schematic in the same deck. Still under the specification's 20 nA, but eight times the schematic's figure.

## Cause

Two effects, one feeding the other.

- The layout drew the 4 um PMOS of the header, the latch clock driver and the PD buffer as four 1 um fingers. The kit's pfet_01v8_hvt has bins by finger width, and at ff, 1.98 V and 85 C an off finger leaks 94 pA/um between 1 and 1.26 um wide, 33 pA/um at 1.26 um and 7 pA/um from 3 um up (scratch ngspice deck of single devices, outside signoff). The schematic's single 4 um device sat in the low bin.
- The header's leak sets the level of the switched rail VDDS in power-down, which floated at about 0.41 V with the drawn header against 0.08 to 0.11 V with the schematic's. At that level the running clock pumps charge through the sequencer's flip-flops into SEQ_RST_N and the rail, and the macro drew several nanoamperes. With the header alone redrawn as one 4 um device in a scratch copy of the extracted netlist, sa_ctrl drew 0.57 nA.

## Fix

- Every PMOS of sa_ctrl that is off in power-down (header, latch clock driver, PD buffer, READY driver) has fingers 1.26 um wide, out of the narrow bins; the schematic writes them as w=1.26 with m, so it simulates the fingers that are drawn. This alone brought the macro to 5.28 nA: the rail still floated at 0.41 V.
- A 1/0.15 NMOS on PDI holds VDDS at VSS in power-down, so the rail's level no longer follows the header's leak and the clock has nothing to pump. It is drawn as a third finger of PDI's NMOS, on the header's first gate line.

After both, the breakdown deck gives 0.21 nA for sa_ctrl at ff_hot, and the standby bench 1.47 nA for the macro, with VDDS under 1 uV (`signoff sim` on 2026-12-26, extracted analog top). The figures of the CI run are in doc/standby.md.

The planted fault header_standard_vt was a schematic edit; it now also draws the header's fingers without HVTP, so that it reaches the extracted analog top, and its 260 nA leak flows through the new pull-down.
