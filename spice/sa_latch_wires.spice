* sa_latch estimated wire loads

.subckt sa_latch_wires CLK VSS
cclk CLK VSS 3f $ clock across the latch
.ends sa_latch_wires
