* preamp_noise: input-referred noise of the preamplifier, biased from sa_bias, latch at rest

.include $ROOT/spice/sa_bias.spice
.include $ROOT/spice/sa_ctrl.spice
.include $ROOT/spice/sa_core.spice
.include $ROOT/benches/bench_reference.spice

* supplies
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}

* bench reference, 10 uA from its own supply
iin iin 0 10u
xref iref iin vddr 0 bench_reference

* read state: awake, ready, precharge and sense enable low
vpd pd_src 0 0
rpd pd_src pd 100
vsae sae_src 0 0
rsae sae_src sae 100
vready ready_src 0 {vdd}
rready ready_src seq_ready 100
vpch pch 0 0
vhold seq_hold 0 0

* bitlines at the precharge level, the AC input on BL
vbl bl 0 dc {vdd} ac 1
vblb blb 0 {vdd}

* the core between its own blocks
xctrl vdd 0 pd pch sae seq_ready seq_hold vdds seq_rst_n pdi pdi_b pch_n sae_int ready sa_ctrl
xbias vdd 0 iref vbn vbc pd pdi_b sa_bias
xcore vdd 0 bl blb vbn vbc pdi_b sae_int latp latn sa_core
cready ready 0 5f
cvdds vdds 0 30f

* Select the Sparse solver, because ngspice refuses .noise under KLU
.option sparse

.control
noise v(xcore.pre_p, xcore.pre_n) vbl dec 20 1k 10g 1
print noise2.all
setplot noise1
write preamp_noise.raw frequency inoise_spectrum onoise_spectrum
.endc

.end
