* Offset body whose comparator always decides 1

.param split=0
vbl bl 0 {vdd}
vblb blb 0 {vdd - split}
bstuck raw 0 V={vdd}
rout raw dout 1k
cout dout 0 10f

.tran 1p 100p
.meas tran dout_end FIND v(dout) AT=90p
