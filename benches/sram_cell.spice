* 6T bench cell

.subckt sram_cell BL BLB WL VDDA VSS

* Pull-downs at twice the access width (cell ratio 2) keep the low node below
* 0.23 V during a read at every corner, far from the trip point of the other inverter.
xpulldown_q  Q  QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpulldown_qb QB Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* HVT pull-ups at the access width (pull-up ratio 1). The access transistor still carries
* 2 to 8 times their current across the corners (least at fs_hot), so every write flips
* the cell well inside the word-line pulse, and they leak little.
xpullup_q    Q  QB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpullup_qb   QB Q  VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Minimum-width access transistors, for the smallest read current and bitline junction.
* Even so a 2.5 ns word line takes the low line of a loaded pair (about 47 fF each) to ground,
* so reads are full swing.
xaccess_q    BL  WL Q  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_qb   BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sram_cell
