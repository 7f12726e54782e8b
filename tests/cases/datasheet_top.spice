* datasheet case: a top with the core one level down
.subckt datasheet_top VDD VSS BL BLB
xcore VDD VSS BL BLB vbn vbc pd_b sae latp latn sa_core
.ends datasheet_top
