settle read waveforms: a wrong release-cycle read, then two right reads

* PD released at 2.05 ns
vpd pd 0 PWL(0 1.8 2n 1.8 2.1n 0)

* SAE rises through 50% at 6, 16 and 26 ns
vsae sae 0 PWL(0 0 5.95n 0 6.05n 1.8 9.5n 1.8 9.6n 0
+ 15.95n 0 16.05n 1.8 19.5n 1.8 19.6n 0
+ 25.95n 0 26.05n 1.8 29.5n 1.8 29.6n 0)

* StrongARM outputs decide every read
vlatp lat_p 0 PWL(0 1.8 6.2n 1.8 6.3n 0 9.6n 0 9.7n 1.8
+ 16.2n 1.8 16.3n 0 19.6n 0 19.7n 1.8)
vlatn lat_n 0 PWL(0 1.8 26.2n 1.8 26.3n 0 29.6n 0 29.7n 1.8)

* DOUT stays low through the first read, rises at 16.65 ns and falls at 26.6 ns
vdout dout 0 PWL(0 0 16.6n 0 16.7n 1.8 26.55n 1.8 26.65n 0)

.control
set num_threads=1
tran 10p 30n
set filetype=binary
write reads_settle.raw v(pd) v(sae) v(lat_p) v(lat_n) v(dout)
quit
.endc
.end
