# Offset sigma at the stretch goal

The specification's stretch goal holds the input-referred offset sigma to 4.0 mV (binding 6.0 mV), judged at tt over 30 mismatch samples. The CI run of de92b1a reads 4.24 mV, on the extracted analog top. The binding row is met; the stretch row is printed as missed and stands in `signoff/pending`.

## What was seen

- `signoff sim` of offset at tt with 30 samples on 2026-12-26, before sa_ctrl got its rail pull-down and its 1.26 um fingers, gave 3.50 mV. The same bench after that change gives 4.24 mV, and the 30 offsets of the two runs differ sample by sample by up to 12 mV, not by a common shift. sa_ctrl's new devices change the extracted netlist's device order, and that appears to move each seed's draws onto other devices; this was inferred from the sample-by-sample change, not traced. sa_ctrl itself holds none of the devices that set the offset.
- With the start-up kick at 10 fF and at 6 fF the figure is 4.2367 and 4.2364 mV on the same draws, so the release-cycle bias does not set it.
- 30 samples pin a sigma down to about 13% (one standard error), so 3.50 and 4.24 mV are two estimates of one sigma near the goal, not two circuits.
- At the crossing ss_hot_low_rc the 30 samples of `make crossings` give 4.45 mV (doc/crossings.md, run 5).

## Cause and what would fix it

The sigma sits at the goal with no margin. The input pair's own mismatch (8/0.75 a side) and the StrongARM's offset, divided by the preamplifier's gain of about 3.0 at tt (noise estimate of the datasheet), share it; the 18 um loads of the release-cycle mend took about a tenth off the gain. A larger pair or a higher gain would give the margin, at the cost of input capacitance or of the saturation margin that the mend needs. No such attempt has been made yet.
