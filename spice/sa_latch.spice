* sa_latch StrongARM latch

.subckt sa_latch VDD VSS INP INN CLK OUTP OUTN

* clocked tail
xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a gentle pull on the tail keeps the kick on the preamplifier outputs small, which the release cycle needs at ff with high R; the only path that leaks in power-down

* input pair
xinp dn INP tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2; twice this doubled the channel charge drawn from the preamplifier and pushed its pair into triode
xinn dp INN tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xinp

* cross-coupled pair
xnn OUTN OUTP dn VSS sky130_fd_pr__nfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3.6 um2, because at this common mode the pair has little gain over the cross-coupled devices
xnp OUTP OUTN dp VSS sky130_fd_pr__nfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xnn
xpn OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outputs rest high in power-down, so this pull-up never sees a drop there
xpp OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xpn

* reset of outputs and inner nodes
xron OUTN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ resets within the 0.5 ns after SAE falls
xrop OUTP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same
xrdn dn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inner nodes start high, so no memory is left from the last decision
xrdp dp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same
.ends sa_latch
