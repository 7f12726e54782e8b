# Bench reference out of compliance

The first bench reference used a long-channel pfet_01v8 mirror, whose threshold near 1.0 V at L = 2 um left no room to carry 10 uA at 1.62 V. The first stand-in for the macro's input, two nfet_01v8 diodes, also sat at 1.4 to 1.5 V, far above the IREF pin's real level. The reference is now a pfet_01v8 self-cascode (8/1 with a 32/0.5 cascode), which gives 9.8 to 10.0 uA between 0.9 and 1.3 V at every corner, and its check uses nfet_01v8_lvt diodes that hold the pin between 1.05 and 1.29 V (periph_reference decks, schematic).
