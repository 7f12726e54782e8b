* Offset body whose measure lies past the end of the transient

.param split=0
vbl bl 0 {vdd}
vblb blb 0 {vdd - split}
xcomparator bl blb dout ideal_comparator

.tran 1p 100p
.meas tran dout_end FIND v(dout) AT=200p
