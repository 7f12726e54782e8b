# Bias start against the bench reference

The plan budgets the preamplifier's tail current to within 2% of its settled value 4.5 ns after PD falls, at every corner and at both supply ends. No design tried here meets it, and the one that is built puts the binding rows first. The stretch row bias_start prints the figure, and `signoff/pending` lists it.

With the bias as it landed, the open IREF pin rests at VDD and empties its 50 fF onto VBC at the release, and the 1 um reference switch and a weak PD buffer held the tail back for the first nanosecond. The tail was 7 to 93% from its settled value at 4.5 ns (bias_start, signoff sim on 2026-12-25, sa_core extracted). The first reads of the delay bench were correct, but at ss_cold and sf_cold the split at SAE fell to 56.9 mV, outside the bench's 58 to 62 mV window, because the pair's source was still moving when the split drivers released the pair.

The attempts, each simulated at every corner with signoff sim on 2026-12-25:

1. Drain, then join. The reference switch widened to 4 um (standard VT), with the pin drained into a two-diode stack for 0.5 to 0.9 ns before it joins VBC. The tail rose late, the split at SAE fell to 55.7 mV at ss_cold, and the standard-VT switch leaked 142 nA into IREF at ff_hot in power-down. Rejected.
2. A start-up clamp. A replica of the diode stack shares the pin during a pulse timed from PD's fall, with a 4 um pfet_01v8_hvt switch. With the pulse at 2.5 to 3.8 ns the tail was 0.4 to 54% off at 4.5 ns; at 1.9 to 2.9 ns, 1.5 to 52%; at about 1 ns, 0.6 to 71%. While the replica shared the pin the tail was low, and it was still rising when the split drivers released the pair, so the Miller charge of the preamplifier's growing output swing took 2 to 3 mV off the split. The release-cycle split fell below 58 mV in 14 and then 3 of 60 mismatch samples at ss_cold and sf_cold. Rejected.
3. The built design: the 4 um pfet_01v8_hvt reference switch, and a 4 um pull-up for PDI_B in sa_ctrl, so the precharge, the footer and the bias come on within about 0.5 ns of the release. The tail overshoots and settles from above, 23 to 91% off at 4.5 ns, and a falling tail widens the split rather than narrowing it: no mismatch sample at ss_cold or sf_cold read outside 58 to 62 mV.

The floor is set by the reference. Into a stiff node at its operating voltage, the bench reference alone still delivers about 11% more than 10 uA 4.5 ns after the release at tt, because its output mirror leaves triode and its gate node recovers over some 3 ns (scratch ngspice decks of the reference alone, outside signoff). In scratch decks of sa_bias and the schematic preamplifier, an ideal source that held the pin at its settled voltage for 1 to 3 ns after the release still left the tail 2 to 12% high at 4.5 ns once the reference took over. An aid inside the macro can remove the pin's own charge, but not the reference's.

The mend of the release-cycle read (doc/notes/release-cycle-kickback.md) moved this figure. With the 100 fF capacitor and the diode across a 40 kOhm level shift, the 10 fF kick from PD_B and the 6 um switch on the PD pin, the tail is 6.6 to 41.6% from its settled value 4.5 ns after PD's fall, and the current entering IREF 7 to 19% (signoff sim of bias_start on 2026-12-26, every corner at 1.62 and 1.98 V, analog top extracted). With the kick cut to 6 fF the tail is 2.1 to 37.7% off (the CI run of de92b1a). The worst is at 1.98 V, where the pin brings the most charge.
