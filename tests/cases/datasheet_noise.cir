datasheet noise case: a 1k-1k divider with no capacitance, so the output noise is flat at 4kT x 500 Ohm
vin in 0 dc 0 ac 1
xcore in out 0 divider

.subckt divider IN OUT VSS
rtop IN OUT 1k
rbot OUT VSS 1k
.ends divider

.control
set num_threads=1
noise v(out) vin dec 10 1k 10g 1
print noise2.all
setplot noise1
write datasheet_noise.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
