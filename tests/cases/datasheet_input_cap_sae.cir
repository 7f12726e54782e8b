datasheet input_cap case: SAE high during the read-state step of BL, which is no read state
.include datasheet_input_cap.inc
vsae sae 0 pwl(0 0 49n 0 49.08n {vdd} 53n {vdd} 53.08n 0)

.control
set num_threads=1
tran 5p 58n
write datasheet_input_cap.raw v(bl) v(blb) i(vibl) i(viblb) v(pd) v(xdut.xana.pch_n) v(sae) v(ready)
.endc
.end
