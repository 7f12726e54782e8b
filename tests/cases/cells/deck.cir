* case: a command bench's body that instantiates the top through an include
.include ../cells/top.spice
xdut in out 0 case_top
vin in 0 1
