* Bench word-line, write and split drivers

.subckt wl_driver IN WL VBENCH VSS

* Minimum first stage
xfirst_n  mid IN VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfirst_p  mid IN VBENCH VBENCH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Final stage at twice the first, since one column puts only two access gates on the
* word line. Its edges are 24 to 41 ps (10 to 90%) across the corners.
xfinal_n  WL mid VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfinal_p  WL mid VBENCH VBENCH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends wl_driver


.subckt write_driver BL BLB WE D VBENCH VSS

* Buffer the write enable
xwe_inv_n   we_b  WE   VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwe_inv_p   we_b  WE   VBENCH VBENCH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwe_buf_n   we_on we_b VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwe_buf_p   we_on we_b VBENCH VBENCH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Split the data into both senses
xd_inv_n    d_b   D    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd_inv_p    d_b   D    VBENCH VBENCH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd_buf_n    d_on  d_b  VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd_buf_p    d_on  d_b  VBENCH VBENCH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Pull BL low when D is low
* Stacks of 1 um devices flip the cell within 0.6 ns at every corner. The enable device sits
* on the bitline side, so data edges never reach the line, and in standby the stack leaks
* at most 48 pA from a bitline at ff_hot.
xbl_enable  BL     we_on bl_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
xbl_data    bl_mid d_b   VSS    VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58

* Pull BLB low when D is high
xblb_enable BLB     we_on blb_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
xblb_data   blb_mid d_on  VSS     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58

.ends write_driver


.subckt split_driver BL BLB VHI VLO EN EN_B VBENCH VSS

* Buffer both enables through equal chains, so the gate edges stay aligned
xen_inv_n   en_b_int EN       VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_inv_p   en_b_int EN       VBENCH VBENCH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen_buf_n   gate_n   en_b_int VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_buf_p   gate_n   en_b_int VBENCH VBENCH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenb_inv_n  en_int   EN_B     VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenb_inv_p  en_int   EN_B     VBENCH VBENCH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenb_buf_n  gate_p   en_int   VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenb_buf_p  gate_p   en_int   VBENCH VBENCH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Gate from VHI to BL
* Near the supply only the PMOS conducts. At 2 um it settles the pair within the 2.5 ns
* it is on even at ss_cold, where the extracted core's wiring and Miller charge load each
* line, and as an HVT device it leaks little onto the floating pair.
* The NMOS is minimum, because it conducts only when a bench sets the pair well below the supply.
* The half-width dummy, switched the other way, takes back the channel charge of the
* pass PMOS. Without it the part of that charge which follows the 60 mV difference
* widens the split by 0.8 mV at every corner.
xbl_pass_p  BL gate_p VHI VBENCH sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xbl_pass_n  BL gate_n VHI VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbl_dummy   BL gate_n BL  VBENCH sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* Gate from VLO to BLB
xblb_pass_p BLB gate_p VLO VBENCH sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xblb_pass_n BLB gate_n VLO VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblb_dummy  BLB gate_n BLB VBENCH sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

.ends split_driver
