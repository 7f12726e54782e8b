* sa_bias cascode bias mirror

.subckt sa_bias VDD VSS IREF VBN VBC PD PD_B

* reference switch, open in power-down
xsw VBC PD IREF VDD sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ PMOS, because an NMOS with its source near 1 V has no overdrive left at 1.62 V; 6 um, so the pin's charge reaches VBC at once

* level shift between the two gates
* At the release the open pin's charge lands on VBC. The capacitor carries its share to VBN at once,
* where the diode stack drains it in a nanosecond, and the diode caps the overshoot across the level
* shift, so the tail is near its settled value at the release cycle's SAE instead of 30 to 90% high.
xrs VBC VBN VSS sky130_fd_pr__res_high_po w=0.35 l=39.6 $ about 40 kOhm, 0.4 V keeps the tail saturated while VBC still rises in the release cycle, and the cascode too
xcb VBC VBN sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, twice VBC's own gate load
xsd VBC VBC VBN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ off across the settled level shift, conducts on an overshoot
* PD_B's rise at the release puts a fixed charge on VBN, so at 1.62 V and cold, where the pin brings
* least, the tail is up before the split develops and the floating pair does not drift.
xks PD_B VBN sky130_fd_pr__cap_mim_m3_1 w=1.6 l=2 $ about 6 fF; a larger kick, which grows with VDD, overshoots the tail at 1.98 V and hot and widens the floating split past 62 mV

* diode stack
xcas VBN VBC mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the tail cascode
xref mid VBN rfoot VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the tail, 10 uA at gm/ID near 12
xrfoot rfoot PD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ replica of the footer at a fifth of its width, so the 5:1 ratio holds

* gates to VSS in power-down
xcln VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the leak is negligible
xclc VBC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
.ends sa_bias
