* sa_preamp resistively loaded preamplifier

.subckt sa_preamp VDD VSS INP INN OUTP OUTN VBN VBC PD_B

* loads
xrp VDD OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=18 $ 9 kOhm, 0.22 V at 25 uA, so the pair keeps its saturation margin while the release cycle's tail runs high; 0.69 um keeps the head mismatch small
xrn VDD OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=18 $ same as xrp

* input pair, two fingers a side for the common-centroid core
xinp1 OUTN INP src VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8/0.75 in all, 6 um2, gm/ID 14 at 25 uA
xinp2 OUTN INP src VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second finger of the INP side
xinn1 OUTP INN src VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ INN side
xinn2 OUTP INN src VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second finger of the INN side

* output hold capacitors, gate on the output, inverted at every output level
xcp1 VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 50 fF a side; absorbs the latch's charge draw, so the pair's drains stay out of triode and kickback falls threefold at ff with high R
xcp2 VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second finger, drawn like a pair finger
xcn1 VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ OUTN side
xcn2 VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second finger of the OUTN side

* wide-swing cascode tail, five units of the bias diode
xcas1 src VBC cmid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode, 5x the bias branch
xcas2 src VBC cmid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xcas3 src VBC cmid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xcas4 src VBC cmid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xcas5 src VBC cmid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xtail1 cmid VBN foot VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit tail, 50 uA in all
xtail2 cmid VBN foot VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xtail3 cmid VBN foot VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xtail4 cmid VBN foot VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xtail5 cmid VBN foot VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit

* footer, off in power-down
xfoot foot PD_B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 15 mV at 50 uA, so the mirror still matches
.ends sa_preamp
