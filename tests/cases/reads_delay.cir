delay read waveforms with a prime and two measured reads

* SAE rises through 50% at 6, 16 and 26 ns
vsae sae 0 PWL(0 0 5.95n 0 6.05n 1.8 9.5n 1.8 9.6n 0
+ 15.95n 0 16.05n 1.8 19.5n 1.8 19.6n 0
+ 25.95n 0 26.05n 1.8 29.5n 1.8 29.6n 0)

* Bitlines: 100 mV for the prime, 60 mV with an 8 mV kick before the decision at 16 ns,
* 65 mV with a 20 mV kick after the decision at 26 ns
vbl bl 0 PWL(0 1.8 3n 1.8 3.5n 1.7 10n 1.7 10.5n 1.8
+ 16.1n 1.8 16.15n 1.792 16.4n 1.8
+ 23n 1.8 23.5n 1.735 26.3n 1.735 26.45n 1.715 26.6n 1.735 30n 1.735)
vblb blb 0 PWL(0 1.8 13n 1.8 13.5n 1.74 20n 1.74 20.5n 1.8)

* StrongARM outputs decide at 6.25, 16.25 and 26.25 ns
vlatp lat_p 0 PWL(0 1.8 6.2n 1.8 6.3n 0 9.6n 0 9.7n 1.8
+ 26.2n 1.8 26.3n 0 29.6n 0 29.7n 1.8)
vlatn lat_n 0 PWL(0 1.8 16.2n 1.8 16.3n 0 19.6n 0 19.7n 1.8)

* DOUT falls at 6.65 ns, rises at 16.75 ns and falls at 26.45 ns
vdout dout 0 PWL(0 1.8 6.6n 1.8 6.7n 0 16.7n 0 16.8n 1.8 26.4n 1.8 26.5n 0)

.control
set num_threads=1
tran 5p 31n
set filetype=binary
write reads_delay.raw v(sae) v(bl) v(blb) v(lat_p) v(lat_n) v(dout)
quit
.endc
.end
