# Kickback at ff with high-R loads

At the crossing of ff transistors with high R and C (1.98 V), the delay bench read 14.4 mV of kickback at 85 C and 11.9 mV at -40 C (schematic, `signoff sim` of the delay bench at that corner). The other corners read 1.8 to 4 mV, and ff_hot read 9.65 mV.

When the latch clock rises, the StrongARM's tail node falls from about 1.17 V to VSS. Through the gate-source capacitance of the latch input pair, this pulled both preamplifier outputs down by 0.3 to 0.45 V within 0.15 ns, because only about 25 fF sat on each output behind 10 kOhm. With high-R loads the outputs already rest 0.3 V below VDD, and at ff the LVT pair's threshold is low, so the pair's drains dropped below the saturation edge. In triode the gate-drain capacitance couples the drain's fall straight into the gate, and the two sides sit at different depths of triode (one carries more current), so the common kick came out differential on the bitlines, against the split.

Each output now carries two nfet_01v8 4/0.75 MOS capacitors (gate on the output, the rest on VSS), about 50 fF a side. They absorb the latch's charge, the outputs dip by about 0.17 V, and the pair stays near saturation. Slowing the latch tail instead (half its width, or twice its length) only reached 11.4 mV.

After the fix, in `signoff sim` runs of the delay bench at every corner and crossing, of offset (30 samples at tt) and of energy, on the schematic with the core's wire estimates, kickback is at most 4.0 mV at every corner and crossing on the schematic (3.9 to 4.0 mV at ff with high R and C and 85 C, 0.94 mV at ff_hot). Sense delay fell slightly (0.93 ns worst, ss_cold at 85 C), offset sigma is 3.06 mV at tt (30 samples), and energy per read is unchanged at 1.72 pJ. The crossing stays in the macro's configuration as the corner ff_hot_high_rc, so every row runs there.

Those figures were taken when the fix was made, with the core's estimated wire loads. In the crossings runs of doc/crossings.md, the schematic without wire estimates reads at most 4.22 mV (ff with high R and C, 85 C), and the extracted core at most 2.60 mV at every crossing, with 3.57 mV in the worst of 150 mismatch samples. The layout puts a VSS shield between BL/BLB and every latch net, and extraction lowered the kickback rather than raising it. The drawn preamplifier outputs carry about 15.6 fF of wiring each in the extracted netlist, which adds to the hold capacitors, but no run separated that from the other effects of the extraction.
