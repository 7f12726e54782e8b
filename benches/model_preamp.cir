* model_preamp: preamplifier gain and output pole for the model

.include ../spice/sa_bias.spice
.include ../spice/sa_preamp.spice
.include ../spice/sa_latch.spice
.include ../benches/bench_reference.spice

* supplies
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}

* bench reference, 10 uA from its own supply
iin iin 0 10u
xref iref iin vddr 0 bench_reference

* awake
vpd pd 0 0
vpdb pd_b 0 {vdd}

* BL at VDD, BLB lowered by vdrop
vbl bl 0 {vdd}
vdrop vdd blb dc 0 ac 1

* preamplifier with the StrongARM's inputs as its load, latch in reset
xbias vdd 0 iref vbn vbc pd pd_b sa_bias
xpre vdd 0 bl blb outp outn vbn vbc pd_b sa_preamp
xlat vdd 0 outp outn 0 latp latn sa_latch

.control
dc vdrop 0 0.065 0.005
let diff = v(outp) - v(outn)
meas dc out_zero find diff at=0
meas dc out_fit find diff at=0.03
meas dc out_judged find diff at=0.06
let gain = (out_fit - out_zero)/0.03
let gain_60mv = (out_judged - out_zero)/0.06
print gain gain_60mv
ac dec 40 1e6 1e11
let response = mag(v(outp) - v(outn))
meas ac gain_ac find response at=1e6
let corner_level = gain_ac/sqrt(2)
meas ac pole_hz when response=$&corner_level fall=1
let tau_pre_ns = 1e9/(2*pi*pole_hz)
print gain_ac pole_hz tau_pre_ns
.endc
