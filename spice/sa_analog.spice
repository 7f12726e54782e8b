* sa_analog analog top of the sense path

.include sa_bias.spice
.include sa_precharge.spice
.include sa_core.spice
.include sa_srlatch.spice
.include sa_ctrl.spice

.subckt sa_analog VDD VSS BL BLB IREF PD PCH SAE DOUT READY SEQ_READY SEQ_HOLD VDDS SEQ_RST_N
xbias VDD VSS IREF vbn vbc PD pdi_b sa_bias
xpch VDD BL BLB pch_n sa_precharge
xcore VDD VSS BL BLB vbn vbc pdi_b sae_int latp latn sa_core
xsr VDD VSS latn latp pdi_b DOUT sa_srlatch
xctrl VDD VSS PD PCH SAE SEQ_READY SEQ_HOLD VDDS SEQ_RST_N pdi pdi_b pch_n sae_int READY sa_ctrl
.ends sa_analog
