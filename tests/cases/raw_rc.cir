raw file formats from one RC transient

vin in 0 PWL(0 0 1n 0 1.1n 1.8 5n 1.8 5.1n 0)
rseries in out 1k
cload out 0 1p
bhalf neg 0 V=-0.5*v(out)

.control
set num_threads=1
tran 10p 8n
set filetype=binary
write raw_rc_binary.raw v(in) v(out) v(neg) i(vin)
set filetype=ascii
write raw_rc_ascii.raw v(in) v(out) v(neg) i(vin)
quit
.endc
.end
