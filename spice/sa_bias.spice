* sa_bias cascode bias mirror

.subckt sa_bias VDD VSS IREF VBN VBC PD PD_B

* reference switch, open in power-down
xsw VBC PD IREF VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS, because an NMOS with its source near 1 V has no overdrive left at 1.62 V; wide, so VBC charges within 2 ns of the release

* level shift between the two gates
xrs VBC VBN VSS sky130_fd_pr__res_high_po w=0.35 l=31 $ 30 kOhm, 0.3 V keeps the tail and its cascode saturated

* diode stack
xcas VBN VBC mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the tail cascode
xref mid VBN rfoot VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the tail, 10 uA at gm/ID near 12
xrfoot rfoot PD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ replica of the footer at a fifth of its width, so the 5:1 ratio holds

* gates to VSS in power-down
xcln VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the leak is negligible
xclc VBC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* start-up clamp
* The open pin rests at VDD, and at the release its 50 fF empties 26 to 45 fC onto VBC. For the
* first 2.5 to 4 ns a replica of the diode stack shares the pin, so that charge drains through two
* stacks in place of one.
xksw krep START_B IREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the replica's node floats up to the pin in power-down, so this switch sees no voltage
xkrs krep kvbn VSS sky130_fd_pr__res_high_po w=0.35 l=31 $ as xrs
xkcas kvbn krep kmid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xcas
xkref kmid kvbn kfoot VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xref
xkfoot kfoot START VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ as xrfoot, off outside the pulse

* start pulse, from PD's fall until the late node falls
xlp late PD_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ resets the pulse in power-down
xln1 late VDD ln VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, sets the pulse; its gate sits on VDD to keep 20 fF off PD_B
xln2 ln PD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starts the pulse at the release
xlc VSS late VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ about 15 fF on the late node
xsp1 START_B PD_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the clamp open in power-down
xsp2 START_B late VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ends the pulse
xsn1 START_B PD_B sn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-stack
xsn2 sn late VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-stack
xtp START START_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, off in power-down
xtn START START_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
.ends sa_bias
