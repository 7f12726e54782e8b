* sa_core estimated wire loads

.subckt sa_core_wires LATP LATN SAE_INT VSS
clatp LATP VSS 2f $ latch output to the output latch
clatn LATN VSS 2f $ same
csae SAE_INT VSS 4f $ clock from the control block
.ends sa_core_wires
