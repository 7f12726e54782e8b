datasheet input_cap case: SAE low throughout
.include datasheet_input_cap.inc
vsae sae 0 0

.control
set num_threads=1
tran 5p 58n
write datasheet_input_cap.raw v(bl) v(blb) i(vibl) i(viblb) v(pd) v(xdut.xana.pch_n) v(sae) v(ready)
.endc
.end
