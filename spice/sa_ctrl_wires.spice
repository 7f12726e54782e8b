* sa_ctrl estimated wire loads

.subckt sa_ctrl_wires PDI PDI_B VDDS SEQ_RST_N READY VSS
cpdi PDI VSS 5f $ header and bias clamps
cpdib PDI_B VSS 8f $ footer, switch and isolation gates across the macro
cvdds VDDS VSS 5f $ rail to the sequencer
crst SEQ_RST_N VSS 2f $ reset to the sequencer
cready READY VSS 2f $ pin
.ends sa_ctrl_wires
