* sa_srlatch output latch and driver

.subckt sa_srlatch VDD VSS S_B R_B PD_B DOUT

* input buffers
* Both StrongARM outputs see one matched inverter each, because the latch's own gates load
* them by its state and that imbalance acts as a 13 mV offset at the bitlines.
xisp set S_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ off in power-down, hvt for the leak
xisn set S_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small load on the latch
xirp rst R_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xisp
xirn rst R_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xisn

* power-down, active low from PD_B
xpdp pd PD_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ on in power-down
xpdn pd PD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* q = nor(rst, qb, pd), held low in power-down
xqp1 q1 rst VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-stack pull-up, off in power-down
xqp2 q2 qb q1 VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xqp3 q pd q2 VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xqn1 q rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ reset edge of DOUT
xqn2 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper side
xqn3 q pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ forces q low

* qb = nor(set, q)
xbp1 qb1 set VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ two-stack pull-up on the DOUT-fall path
xbp2 qb q qb1 VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same
xbn1 qb set VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set edge of DOUT
xbn2 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper side

* driver into 10 fF, low in power-down
xpo DOUT qb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 fF in about 0.1 ns, off in power-down
xno DOUT qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the pull-up
.ends sa_srlatch
