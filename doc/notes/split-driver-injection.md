# Split drivers moved the split by their own charge

Without dummies, the bench's split drivers left a split 0.8 mV too large at every corner once they opened, because the channel charge of each pass PMOS follows its source-gate voltage, which differs between the two sides by the split itself (periph_split decks, schematic).

Half-width pfet_01v8_hvt dummies, switched the opposite way, now take back that charge. The error is under 0.07 mV at the five corners and under 0.7 mV in the three mismatch seeds, well inside the 58 to 62 mV window that the delay bench enforces.
