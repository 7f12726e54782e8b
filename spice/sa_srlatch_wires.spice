* sa_srlatch estimated wire loads

.subckt sa_srlatch_wires DOUT VSS
cdout DOUT VSS 1f $ driver to pin
.ends sa_srlatch_wires
