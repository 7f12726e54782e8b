# Kickback through a preamplifier pushed into triode

With an 8/0.5 latch input pair and a 4 um clocked tail, the delay bench read 14.5 mV of kickback at tt (schematic), just under the 15 mV limit. When the tail switches on, the latch input pair draws its channel charge from the preamplifier outputs, which sit behind 10 kOhm. They fell by 0.4 to 0.5 V, below the point where the LVT pair leaves saturation, and in triode the pair's gate-drain capacitance coupled the fall straight into the bitlines. Extra capacitance on the preamplifier outputs (20 fF) changed almost nothing.

The latch input pair is now 4/0.5 and its tail 2/0.15, which halves the charge and slows the tail's edge. The preamplifier outputs now fall by about 0.3 V and the kickback is 4 to 10 mV over the corners.
