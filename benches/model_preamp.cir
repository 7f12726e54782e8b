* model_preamp: preamplifier gain and output pole for the model

.include ../spice/sa_bias.spice
.include ../spice/sa_core.spice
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

* the core, so the preamplifier drives the StrongARM's inputs and its own wiring; latch in reset
xbias vdd 0 iref vbn vbc pd pd_b sa_bias
xcore vdd 0 bl blb vbn vbc pd_b 0 latp latn sa_core

.control
dc vdrop 0 0.065 0.005
let diff = v(xcore.pre_p) - v(xcore.pre_n)
meas dc out_zero find diff at=0
meas dc out_fit find diff at=0.03
meas dc out_judged find diff at=0.06
let gain = (out_fit - out_zero)/0.03
let gain_60mv = (out_judged - out_zero)/0.06
print gain gain_60mv
ac dec 40 1e6 1e11
let response = mag(v(xcore.pre_p) - v(xcore.pre_n))
meas ac gain_ac find response at=1e6
let corner_level = gain_ac/sqrt(2)
meas ac pole_hz when response=$&corner_level fall=1
let tau_pre_ns = 1e9/(2*pi*pole_hz)
print gain_ac pole_hz tau_pre_ns
.endc
