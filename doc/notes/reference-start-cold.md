# Release-cycle read with a reference that sleeps

The project bench reference_start steps the bench reference's own input current on with PD's fall, as a bias generator that sleeps with the macro would. Its stretch row asks for the first correct read within 20 ns of the release. The CI run of de92b1a reads 36.5 ns at ss_cold and 26.1 ns at sf_cold, and 5.7 to 6.7 ns at the other corners (analog top extracted).

## Cause

The bench reference is a pfet_01v8 cascode mirror with large devices (8/1 and 32/0.5 on each side). Started from no input, its 10 uA must first pull its gate line down from VDDR to about VDDR - 1.3 V at ss and -40 C, through some 0.4 pF of gate. In a scratch ngspice deck of the reference alone at ss_cold, its input stepped on at 11 ns and its output held at 0.65 V, it delivered under 0.5 uA until 26 ns, 6.7 uA at 30 ns and 9.86 uA at 36 ns. In a scratch copy of the reference_start run at ss_cold, the current entering IREF stayed under 2 uA from 14 to 30 ns and the tail drew almost nothing, so the reads at 16 and 26 ns decided on offset alone; the read at 26 ns was wrong.

## What is done

No change in the macro can start the reference sooner. The datasheet states that the release-cycle read assumes a reference that keeps running while the macro sleeps, and gives the current entering IREF in each of the first 5 ns after PD's fall at every corner. The stretch row stays in `signoff/pending`.
