* datasheet case: a deck of the latch alone, whose instance name mentions the core
xsa_core_like vdd 0 inp inn clk outp outn sa_latch
.end
