# Crossings of the specification's ranges

The specification's five corners take each process with one supply, one temperature and one R and C
extreme. `make crossings` runs the macro's benches, outside CI, at the crossings that its ranges also allow,
from `benches/crossings.toml`, which includes the macro's configuration and adds three corners:

| Crossing | Transistors | VDD | Temperature | R and C |
|---|---|---|---|---|
| ss_cold (locked corner) | ss | 1.62 V | -40 C | high |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ss_hot_low_rc | ss | 1.62 V | 85 C | low |
| ff_cold_high_rc | ff | 1.98 V | -40 C | high |
| ff_hot_high_rc (a corner of the macro's configuration) | ff | 1.98 V | 85 C | high |

It runs each bench once at each crossing (wake_read, delay, standby, offset with no mismatch sample, and
core_decision, sa_core alone), then delay with 30 mismatch samples at each crossing, then offset with 30
mismatch samples at ss_hot_low_rc, the crossing where the first cut's offset sigma was largest. The delay
bench runs at -40 C and 85 C at every crossing, as sense_delay does, so ff_cold_high_rc and ff_hot_high_rc
give the same nominal delay and kickback; their mismatch samples and the other benches run at each
crossing's own temperature. Each row below was judged by `signoff sim` against the limits of the macro's
configuration. The energy bench runs at tt alone, as its row does, and is not run at the crossings.

`signoff sim` labels every row of these runs "on the schematic", since the blocks around the core are
schematics. Where the core is drawn, its run folders' `cells.spice` hold sa_core as extracted by Magic.

## Run 1: the first cut, schematic (before the layout)

The delay bench at ff_hot_high_rc, on the first cut's schematic, read 14.4 mV of kickback at 85 C and
11.9 mV at -40 C, against the limit of 15 mV; the other crossings held (design review L9). The cause and the
fix (MOS hold capacitors on the preamplifier outputs) are in `doc/notes/kickback-high-r-crossing.md`, and
ff_hot_high_rc became a corner of the macro's configuration, so every row now runs there.

## Run 2: schematic after the fix (before the layout)

`make crossings` after the fix, with the core as a schematic that still carried its estimated wire loads,
took 16.5 minutes. Every row was met: sense delay at most 0.917 ns, kickback at most 4.2 mV, no wrong read
in 150 mismatch samples, offset sigma 3.34 mV at ss_hot_low_rc (30 samples), offset with no mismatch
sample within 0.04 mV of zero. Only these worst figures of that run were kept; runs 3 and 4 give each
crossing.

## Run 3: schematic of the current sources

The same commands on a copy of the macro's configuration without sa_core's layout key, so that the core is
simulated from `spice/sa_core.spice`, which no longer carries wire estimates (run folders
build/crossings_sch/, 2026-12-25).

| Crossing | wake_read wake_ns | delay, worst of -40 C and 85 C | kickback | standby idd_na (CLK running / held) | offset, no mismatch | core_decision | wrong reads |
|---|---|---|---|---|---|---|---|
| ss_cold | 16.53 ns | 0.890 ns | 1.04 mV | 0.07 nA (-0.31 / 0.07) | 0.04 mV | 0.220 ns | 0 |
| ff_hot_low_supply | 16.36 ns | 0.671 ns | 1.02 mV | 0.77 nA (0.41 / 0.77) | -0.04 mV | 0.228 ns | 0 |
| ss_hot_low_rc | 16.55 ns | 0.916 ns | 0.89 mV | 0.15 nA (-0.24 / 0.15) | -0.04 mV | 0.288 ns | 0 |
| ff_cold_high_rc | 16.14 ns | 0.468 ns | 4.22 mV | 0.14 nA (-0.34 / 0.14) | -0.04 mV | 0.112 ns | 0 |
| ff_hot_high_rc | 16.19 ns | 0.468 ns | 4.22 mV | 1.15 nA (0.70 / 1.15) | -0.04 mV | 0.157 ns | 0 |

With 30 mismatch samples at each crossing's own temperature, no read was wrong in 150 samples
(mismatch_read), the split at SAE stayed within 58.65 to 60.92 mV, and the worst sample read a sense delay
of 0.940 ns (ss_hot_low_rc) and a kickback of 6.21 mV (ff_hot_high_rc). The 30 offset samples at
ss_hot_low_rc have a sigma of 3.33 mV and a mean of 0.51 mV (from -5.66 to 7.93 mV). The mismatch part took
11 min 46 s with 7 jobs; the time of the first part was not kept.

## Run 4: extracted core

`make crossings` with the macro's configuration as it stands, so every bench simulates sa_core from its
extracted layout (capacitance only) and the other blocks from their schematics (run folders
build/crossings/, 2026-12-25, 18 min 57 s with 6 jobs).

| Crossing | wake_read wake_ns | delay, worst of -40 C and 85 C | kickback | standby idd_na (CLK running / held) | offset, no mismatch | core_decision | wrong reads |
|---|---|---|---|---|---|---|---|
| ss_cold | 16.67 ns | 1.079 ns | 0.98 mV | 0.09 nA (-0.28 / 0.09) | 0.12 mV | 0.322 ns | 0 |
| ff_hot_low_supply | 16.49 ns | 0.809 ns | 1.03 mV | 0.80 nA (0.44 / 0.80) | -0.59 mV | 0.322 ns | 0 |
| ss_hot_low_rc | 16.71 ns | 1.102 ns | 0.91 mV | 0.19 nA (-0.20 / 0.19) | -0.51 mV | 0.409 ns | 0 |
| ff_cold_high_rc | 16.23 ns | 0.565 ns | 2.60 mV | 0.17 nA (-0.30 / 0.17) | -0.43 mV | 0.162 ns | 0 |
| ff_hot_high_rc | 16.28 ns | 0.565 ns | 2.60 mV | 1.19 nA (0.73 / 1.19) | -0.59 mV | 0.221 ns | 0 |

With 30 mismatch samples at each crossing's own temperature, no read was wrong in 150 samples
(mismatch_read), the split at SAE stayed within 58.18 to 60.61 mV, and the worst sample read a sense delay
of 1.131 ns (ss_hot_low_rc) and a kickback of 3.57 mV (ff_hot_high_rc). The 30 offset samples at
ss_hot_low_rc have a sigma of 3.97 mV and a mean of -0.61 mV (from -8.24 to 6.68 mV).

Every row of the specification that these benches judge is met at every crossing: sense delay at most
1.10 ns against 2.0 ns, kickback at most 2.60 mV against 15 mV (aim 10 mV), power-down current at most
1.19 nA against 20 nA, wake-up at most 16.71 ns against 20 ns, offset sigma 3.97 mV against 6.0 mV, and the
project's offset_systematic within 0.59 mV of zero against 1.5 mV. Two figures stand close to a bound:
offset sigma at ss_hot_low_rc is 0.03 mV inside the stretch goal of 4.0 mV, and wake-up misses its stretch
goal of 10 ns at every crossing, as at the locked corners (signoff/pending, wake_up_stretch). core_decision
is judged by its own configuration, signoff/sa_core.toml, at the macro's corners; at the crossings it is
printed, at most 0.41 ns against that configuration's 0.7 ns.

Against run 3, the extracted core is slower (1.10 against 0.92 ns of sense delay, 0.41 against 0.29 ns of
core decision), has less kickback (2.60 against 4.22 mV), a systematic offset of up to 0.59 mV against
0.04 mV (doc/notes/layout-junction-offset.md), and a larger offset sigma at ss_hot_low_rc (3.97 against
3.33 mV, 30 samples each). The cause of the larger sigma was not traced.

Negative idd figures with CLK running are the clock's charge returned to VDD over the averaged cycles
(design review L7); the row takes the larger of the two averages.
