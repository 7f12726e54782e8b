# Bias start against the bench reference

The plan budgets the preamplifier's tail current to within 2% of its settled value 4.5 ns after PD falls, at every corner and at both supply ends. No design tried here meets it. The stretch row bias_start prints the figure, and `signoff/pending` lists it.

With the bias as it landed, the open IREF pin rests at VDD and empties its 50 fF onto VBC at the release. VBC overshoots to 1.4 to 1.5 V and drains through the 30 kOhm level shift, so the tail is 7 to 93% above its settled value at 4.5 ns (bias_start, signoff sim on 2026-12-25, sa_core extracted). The first reads of the delay bench were correct, but at ss_cold and sf_cold the split at SAE fell to 56.9 mV, outside the bench's 58 to 62 mV window, because the pair's source was still moving while the split drivers settled.

Three start-up aids were simulated, each recorded here with its figures:

1. The reference switch widened to 4 um (standard VT), with the pin drained into a two-diode stack for 0.5 to 0.9 ns before it joins VBC. The tail rose late, the split at SAE fell to 55.7 mV at ss_cold, and the standard-VT switch leaked 142 nA into IREF at ff_hot in power-down (standby, signoff sim). Rejected.
2. The switch as pfet_01v8_hvt 4 um wide, without other aid. The tail rose early and every read passed, but the tail was 18 to 92% high at 4.5 ns (bias_start).
3. The hvt switch with a replica of the diode stack on the pin for a pulse self-timed from PD's fall (2.5 to 3.8 ns). The tail is 0.4 to 54% from its settled value at 4.5 ns, low at the cold corners at 1.62 V, where the replica still shares the pin, and high at 1.98 V. This is the design that is built.

The floor is set by the bench reference itself. Its output mirror leaves triode at the release, and the charge that its own gate node gives up makes its output differ from its settled value for several nanoseconds: bias_start prints iref_error_pct of 0.7 to 29% at 4.5 ns, largest at 1.98 V and at ss_cold. In scratch decks of sa_bias and the schematic preamplifier alone (ngspice, outside signoff), an ideal source that held the pin at its settled voltage for 1 to 3 ns after the release still left the tail 2 to 12% high at 4.5 ns, once the reference took over. An aid inside the macro can remove the pin's own charge, but not the reference's excess.

The reads of the release cycle hold every row with the built design. The figures are in the README's table, from the CI run named there.
