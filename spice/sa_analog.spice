* sa_analog analog top of the sense path

.include sa_bias.spice
.include sa_precharge.spice
.include sa_core.spice
.include sa_srlatch.spice
.include sa_ctrl.spice
.include sa_bias_wires.spice
.include sa_precharge_wires.spice
.include sa_core_wires.spice
.include sa_srlatch_wires.spice
.include sa_ctrl_wires.spice

.subckt sa_analog VDD VSS BL BLB IREF PD PCH SAE DOUT READY SEQ_READY SEQ_HOLD VDDS SEQ_RST_N
xbias VDD VSS IREF vbn vbc pdi pdi_b sa_bias
xbias_w vbn vbc IREF VSS sa_bias_wires
xpch VDD BL BLB pch_n sa_precharge
xpch_w BL BLB pch_n VSS sa_precharge_wires
xcore VDD VSS BL BLB vbn vbc pdi_b sae_int latp latn sa_core
xcore_w latp latn sae_int VSS sa_core_wires
xsr VDD VSS latn latp pdi_b DOUT sa_srlatch
xsr_w DOUT VSS sa_srlatch_wires
xctrl VDD VSS PD PCH SAE SEQ_READY SEQ_HOLD VDDS SEQ_RST_N pdi pdi_b pch_n sae_int READY sa_ctrl
xctrl_w pdi pdi_b VDDS SEQ_RST_N READY VSS sa_ctrl_wires
.ends sa_analog
