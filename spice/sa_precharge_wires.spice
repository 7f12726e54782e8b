* sa_precharge estimated wire loads

.subckt sa_precharge_wires BL BLB PCH_N VSS
cbl BL VSS 2f $ macro share of the bitline
cblb BLB VSS 2f $ same
cpch PCH_N VSS 3f $ gate line over three devices
.ends sa_precharge_wires
