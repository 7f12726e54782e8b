# Kickback of the release-cycle read

The read in the cycle of PD's fall kicked back more than the settled read: 8.76 mV against 3.18 mV at ff_hot_high_rc and 85 C, 4.10 against 0.52 mV at tt (delay bench, extracted core, before this change). At the crossing ff, 1.62 V, high R and C, 8 of 60 mismatch samples saw the release-cycle split drift to 57.3 to 58.0 mV during the 1 ns float, every decision right.

## Cause

At the release the reference switch opens the IREF pin, which has rested at VDD, onto VBC. The pin's charge lifted VBC, and through the 30 kOhm level shift VBN followed late, so at the release cycle's SAE the preamplifier's tail ran about 70% above its settled value. The loads dropped further, the BL-side input device was left with 0.61 V from gate to drain, at the edge of triode, and when the latch clock pulled the StrongARM's tail node down the two sides of the pair coupled it back to the bitlines unequally. The settled read, with the tail at its own value, saw none of this.

## Fix

- A 100 fF MIM capacitor across the level shift (VBC to VBN) carries the pin's charge to VBN at once, where the diode stack drains it within a nanosecond, and an LVT diode of 8/0.5 from VBC to VBN, off across the settled shift, conducts on an overshoot.
- The level shift is 40 kOhm (res_high_po 0.35 x 39.6 um), 0.4 V, so the tail and its cascode stay saturated while VBC still rises.
- A 6 fF MIM capacitor (1.6 x 2 um) from PD_B to VBN puts a fixed charge on VBN when PD_B rises, so at 1.62 V and cold, where the pin brings least, the tail is up before the split develops and the floating pair does not drift.
- The reference switch is a 6 um pfet_01v8_hvt whose gate is the PD pin itself, one buffer earlier than PDI.
- The preamplifier's loads are 18 um long (about 9 kOhm), so the pair keeps its saturation margin when the tail runs high; the pair stays 8/0.75. The StrongARM's tail is halved to 1 um, which slows the fall of its tail node.

## Attempts

1. The MIM capacitor and LVT diode across a 30 kOhm shift, with 17 um loads and a 10/0.6 pair to restore the gain (commit "Mend the release-cycle read"). Superseded by the redraw below, which returned the pair to 8/0.75.
2. The redraw for the analog top: the pair at 8/0.75, 18 um loads, the halved StrongARM tail and the 6 um switch on the PD pin.
3. Attempt 2 with a 10 fF kick from PD_B and the 40 kOhm shift, because at ss_cold the tail still came up late enough that the release-cycle split drifted.
4. The built design: the kick cut to 6 fF. With 10 fF, `make crossings` on 2026-12-26 found 2 of 30 mismatch samples at ff_hot_high_rc (1.98 V, 85 C) whose release-cycle split widened to 62.08 and 62.17 mV, outside the delay bench's 58 to 62 mV window (every decision right), because the kick grows with VDD and the tail still fell during the float. Rerunning two of those samples and the lowest sample at ss_cold from their run folders in ngspice, with the kick's capacitor edited in the extracted netlist, gave 62.09, 61.67 and 61.11 mV at ff_hot_high_rc for 10, 6 and 0 fF, and 58.52, 58.35 and 57.79 mV at ss_cold. At 6 fF, 30 samples at each of the two corners gave splits of 59.04 to 61.81 and 58.35 to 60.14 mV (signoff sim of delay in benches/crossings.toml on 2026-12-26, analog top extracted).

Other bias variants (a separate VBC branch, start-up clamps timed from PD, a bleed on the pin, a native-VT level shift) were run in scratch ngspice decks at nine corner and temperature points, outside signoff; their figures were not kept, and none entered the design.

## Result

On the extracted analog top, the release_kickback row (at most 5 mV) is met at every corner of the macro's configuration; the figures are in the README's table and in the datasheet, from the CI run they name. The stretch row bias_start is still missed, with its figure in `signoff/pending`.
