* latch_offset body: the StrongARM alone at its working common mode
.param split=0
vdd vdd 0 {vdd}
vinp inp 0 {vdd - 0.25 + split/2}
vinn inn 0 {vdd - 0.25 - split/2}
vclock clock 0 pwl(0 0 1n 0 1.05n {vdd})
rclock clock clk 100
xlatch vdd 0 inp inn clk dout outn sa_latch
cdout dout 0 4f
coutn outn 0 4f
.tran 1p 2n
.meas tran dout_end FIND v(dout) AT=1.9n
