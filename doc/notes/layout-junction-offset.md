# Systematic offset from the latch rows' junctions

The first drawn core passed DRC and LVS but read a systematic offset of 17 mV at tt and 18.5 mV at ff with high R and C (offset bench with no mismatch sample, extracted core), against 0.04 mV on the schematic.

The latch input pair was one diffusion, dn A tail B dp B tail A dn, and the cross-coupled pair three, LATN A dn, dp B LATP B dp, dn A LATN. So dn and LATN sat on two end strips each, while dp and LATP shared one middle strip. Magic extracts the real junction areas, which gave dn and LATN about twice the junction capacitance of their partners. The StrongARM's inner nodes and outputs are sensitive: 0.1 fF added to dp or LATP moves the input-referred offset by about 0.65 mV (offset runs on a copy of the extracted netlist with a capacitor added).

Splitting both rows into mirrored islands made the junction areas equal and brought the offset to 1.7 mV at tt and 2.4 mV at the crossing. The rest came from neighbours. Outer strips faced open field and inner strips faced each other, the capacitor row put pre_p beside the latch clock, and some trunks crossed a net whose partner trunk did not. The latch rows now read dummy, A, B, dummy, B, A, dummy, so every drain strip has the same neighbour. VSS rungs lie at equal distance outside each pair of gate buses. Each mirrored trunk pair crosses only common nets or nets that swap with it. The offset is now within 0.9 mV at the six corners of the macro's configuration (-0.51 mV at tt, -0.90 mV at ff_hot), extracted core, in the CI run behind the README's results.
