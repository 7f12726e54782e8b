* case: a top that places a drawn block and a schematic one

.include block.spice

.subckt case_top A B VSS
xdrawn A mid VSS case_drawn
xplain mid B VSS case_plain
.ends case_top
