# Split drivers too slow for the extracted core

With the extracted core in place, mismatch_read counted 20 errors in 150 samples, 19 of them at ss_cold (signoff run of the macro's configuration, extracted core). Every read was correct. The errors came from the delay bench's own rule, which counts a read as wrong when the split at SAE lies outside 58 to 62 mV, and the split had fallen to 57.9 to 58.5 mV.

The 1 um pass PMOS of each split driver had not finished settling when it opened at 5 ns. The bitlines now carry the extracted wiring, and their gate-drain coupling to the preamplifier outputs is multiplied by the gain of 3.5. At ss_cold the split was 58.7 mV just before release, against 59.2 mV with the schematic core. After release the preamplifier outputs, slower since they carry their hold capacitors, went on following that last step and pulled the floating pair by another 0.5 mV.

The pass devices are now 2 um wide, with 1 um dummies to take back their channel charge. In `signoff sim` of the delay bench at ss_cold with the extracted core, the split at SAE is 59.1 mV, and the 30 mismatch samples there read 58.2 to 60.0 mV with no error. Pass devices of 4 um were tried and rejected: their larger released charge varies more between samples (sigma 0.54 mV against 0.39 mV), and one sample fell to 57.9 mV. The split-driver check decks (tests/cases/periph_split_*.sp, run by hand) still hold every split within 1 mV of 60 mV at the five corners and in the three mismatch seeds.
