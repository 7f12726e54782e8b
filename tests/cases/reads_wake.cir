wake read waveforms with one good read and two bad ones

* PD released at 2.05 ns
vpd pd 0 PWL(0 1.8 2n 1.8 2.1n 0)

* SAE rises through 50% at 6, 16 and 26 ns
vsae sae 0 PWL(0 0 5.95n 0 6.05n 1.8 9.5n 1.8 9.6n 0
+ 15.95n 0 16.05n 1.8 19.5n 1.8 19.6n 0
+ 25.95n 0 26.05n 1.8 29.5n 1.8 29.6n 0)

* StrongARM outputs, no decision at 16 ns
vlatp lat_p 0 1.8
vlatn lat_n 0 PWL(0 1.8 6.2n 1.8 6.3n 0 9.6n 0 9.7n 1.8
+ 26.2n 1.8 26.3n 0 29.6n 0 29.7n 1.8)

* DOUT rises at 6.65 ns, falls at 16.65 ns, stays low at 26 ns
vdout dout 0 PWL(0 0 6.6n 0 6.7n 1.8 16.6n 1.8 16.7n 0)

* Bitline pair: 60 mV for the first read, 80 mV for the settled read of the same bit at 26 ns
vbl bl 0 1.8
vblb blb 0 PWL(0 1.8 3n 1.8 3.1n 1.74 10n 1.74 10.1n 1.8 23n 1.8 23.1n 1.72)

.control
set num_threads=1
tran 10p 30n
set filetype=binary
write reads_wake.raw v(pd) v(sae) v(lat_p) v(lat_n) v(dout) v(bl) v(blb)
quit
.endc
.end
