* sa_core preamplifier and latch

.include sa_preamp.spice
.include sa_latch.spice

.subckt sa_core VDD VSS BL BLB VBN VBC PD_B SAE_INT LATP LATN
xpre VDD VSS BL BLB pre_p pre_n VBN VBC PD_B sa_preamp
xlat VDD VSS pre_p pre_n SAE_INT LATP LATN sa_latch
.ends sa_core
