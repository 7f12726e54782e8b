* sa_precharge bitline precharge and equalize

.subckt sa_precharge VDD BL BLB PCH_N
xpl BL PCH_N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ restores a grounded line in 2 ns at fs_hot, hvt for the power-down leak
xpr BLB PCH_N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xpl
xeq BL PCH_N BLB VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of a pull-up is enough to equalize
.ends sa_precharge
