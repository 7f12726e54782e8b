# Footer drop spoiled the 5:1 tail mirror

The footer under the preamplifier tail drops about 10 mV at 50 uA. The reference branch had no footer, so the tail saw 10 mV less gate drive than its diode, and at a gm/ID near 12 that cost about 10% of the current (44 uA, typical corner, operating point).

A replica footer, a fifth of the footer's width and driven by the same PD_B, now sits under the reference diode. Both branches see the same drop at the same current density, and the tail carries 50.8 uA.
