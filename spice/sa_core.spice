* sa_core preamplifier and latch

.include sa_preamp.spice
.include sa_latch.spice
.include sa_preamp_wires.spice
.include sa_latch_wires.spice

.subckt sa_core VDD VSS BL BLB VBN VBC PD_B SAE_INT LATP LATN
xpre VDD VSS BL BLB pre_p pre_n VBN VBC PD_B sa_preamp
xpre_w pre_p pre_n VSS sa_preamp_wires
xlat VDD VSS pre_p pre_n SAE_INT LATP LATN sa_latch
xlat_w SAE_INT VSS sa_latch_wires
.ends sa_core
