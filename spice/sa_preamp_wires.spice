* sa_preamp estimated wire loads

.subckt sa_preamp_wires OUTP OUTN VSS
coutp OUTP VSS 1.5f $ preamplifier output to latch input
coutn OUTN VSS 1.5f $ same
.ends sa_preamp_wires
