# Crossings of the specification's ranges

The specification's five corners take each process with one supply, one temperature and one R and C
extreme. `make crossings` runs the macro's benches, outside CI, at the crossings that its ranges also allow,
from `benches/crossings.toml`, which includes the macro's configuration and adds four corners:

| Crossing | Transistors | VDD | Temperature | R and C |
|---|---|---|---|---|
| ss_cold (locked corner) | ss | 1.62 V | -40 C | high |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ff_low_supply_high_rc | ff | 1.62 V | 85 C | high |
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

## Run 5: the analog top extracted

`make crossings JOBS=7` on 2026-12-26 at commit 992ea98 (12 min 46 s), with the macro's configuration as it stands: every bench that places the macro simulates the analog top extracted flat from its layout (capacitance only), with every block drawn, and the sequencer's kit cells from their netlists. It adds the crossing ff_low_supply_high_rc (ff, 1.62 V, 85 C, high R and C) of design review L19, and its last command runs the delay bench there at -40 C and 85 C with 30 mismatch samples each (run folder build/crossings/release_split).

| Crossing | wake_read wake_ns | delay, worst of -40 C and 85 C | kickback | release-cycle kickback | standby idd_na (CLK running / held) | offset, no mismatch | core_decision | wrong reads |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 6.29 ns | 1.534 ns | 0.73 mV | 0.60 mV | 0.12 nA (-0.42 / 0.12) | 0.27 mV | 0.468 ns | 0 |
| ff_hot_low_supply | 5.91 ns | 1.072 ns | 0.79 mV | 0.60 mV | 0.98 nA (0.40 / 0.98) | -0.59 mV | 0.440 ns | 0 |
| ff_low_supply_high_rc | 5.91 ns | 1.054 ns | 1.31 mV | 1.31 mV | 0.98 nA (0.40 / 0.98) | -0.35 mV | 0.431 ns | 0 |
| ss_hot_low_rc | 6.41 ns | 1.553 ns | 0.61 mV | 0.42 mV | 0.21 nA (-0.38 / 0.21) | -0.43 mV | 0.608 ns | 0 |
| ff_cold_high_rc | 5.55 ns | 0.756 ns | 3.24 mV | 3.24 mV | 0.26 nA (-0.40 / 0.26) | -0.43 mV | 0.226 ns | 0 |
| ff_hot_high_rc | 5.64 ns | 0.756 ns | 3.24 mV | 3.24 mV | 1.47 nA (0.75 / 1.47) | -0.51 mV | 0.311 ns | 0 |

With 30 mismatch samples at each crossing's own temperature, no read was wrong in 180 samples (mismatch_read), the release-cycle split at SAE stayed within 58.35 to 61.81 mV, inside the delay bench's 58 to 62 mV window, and the worst sample read a sense delay of 1.625 ns (ss_hot_low_rc) and a release-cycle kickback of 4.67 mV (ff_hot_high_rc). At the crossing of L19, ff_low_supply_high_rc, every one of the 60 samples (30 at -40 C, 30 at 85 C) kept its release-cycle split inside the window, from 58.72 to 60.86 mV, with no wrong read and a release-cycle kickback of at most 1.94 mV; before the mend 8 of 60 samples drifted to 57.3 to 58.0 mV there.

The first pass of this run, with a 10 fF start-up kick in sa_bias, found 2 of 30 samples at ff_hot_high_rc whose release-cycle split widened to 62.08 and 62.17 mV; the kick is now 6 fF (doc/notes/release-cycle-kickback.md), and the table is the second pass.

Every binding row of the specification that these benches judge is met at every crossing: sense delay at most 1.553 ns against 2.0 ns, kickback at most 3.24 mV against 15 mV, power-down current at most 1.47 nA against 20 nA, wake-up at most 6.41 ns against 20 ns (and within the stretch goal of 10 ns), and the project's offset_systematic within 0.59 mV of zero against 1.5 mV. The 30 offset samples at ss_hot_low_rc have a sigma of 4.45 mV (from -10.51 to 5.35 mV), within the binding 6.0 mV but over the stretch goal of 4.0 mV, which the macro's configuration judges at tt alone, where the CI run of de92b1a reads 4.24 mV (30 samples), also over the goal. Both are listed in `signoff/pending`. Against run 4 the sigma there grew from 3.97 mV; the preamplifier's loads went from 20 to 18 um long in the mend, which lowers its gain, and the StrongARM's tail was halved, but no run separated the two.

Against run 4, the analog top is slower (1.55 against 1.10 ns of sense delay, 0.61 against 0.41 ns of core decision); the StrongARM's tail was halved and the whole analog top's wiring is now extracted, and no run separated the two. Its kickback is at most 3.24 mV against run 4's 2.60 mV. The wake-up figures are not comparable, because run 4 predates the read in the release cycle.

