* core_decision: sa_core from its own bias and latch-clock driver, decision time at 60 mV

.include $ROOT/spice/sa_bias.spice
.include $ROOT/spice/sa_ctrl.spice
.include $ROOT/spice/sa_core.spice
.include $ROOT/spice/sa_srlatch.spice
.include $ROOT/spice/sa_bias_wires.spice
.include $ROOT/spice/sa_ctrl_wires.spice
.include $ROOT/spice/sa_core_wires.spice
.include $ROOT/benches/bench_reference.spice

.param split=0.06

* supplies
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}

* bench reference, 10 uA from its own supply
iin iin 0 10u
xref iref iin vddr 0 bench_reference

* power-down released at 10.2 ns, sense enable at 26 and 36 ns
vpd pd_src 0 pwl(0 {vdd} 10.2n {vdd} 10.28n 0)
rpd pd_src pd 100
vsae sae_src 0 pwl(0 0 26n 0 26.08n {vdd} 29.5n {vdd} 29.58n 0 36n 0 36.08n {vdd} 39.5n {vdd} 39.58n 0)
rsae sae_src sae 100
vready ready_src 0 pwl(0 0 20.2n 0 20.28n {vdd})
rready ready_src seq_ready 100
vpch pch 0 0
vhold seq_hold 0 0

* bitlines: BL high for the first decision, BLB high for the second
vbl bl_src 0 pwl(0 {vdd} 30n {vdd} 30.08n {vdd-split})
rbl bl_src bl 100
cbl bl 0 20f
vblb blb_src 0 pwl(0 {vdd-split} 30n {vdd-split} 30.08n {vdd})
rblb blb_src blb 100
cblb blb 0 20f

* the core between its own blocks
xctrl vdd 0 pd pch sae seq_ready seq_hold vdds seq_rst_n pdi pdi_b pch_n sae_int ready sa_ctrl
xctrl_w pdi pdi_b vdds seq_rst_n ready 0 sa_ctrl_wires
xbias vdd 0 iref vbn vbc pd pdi_b sa_bias
xbias_w vbn vbc iref 0 sa_bias_wires
xcore vdd 0 bl blb vbn vbc pdi_b sae_int latp latn sa_core
xcore_w latp latn sae_int 0 sa_core_wires
xsr vdd 0 latn latp pdi_b dout sa_srlatch
cdout dout 0 10f
cready ready 0 5f
cvdds vdds 0 30f

.control
save v(vdd) v(sae_int) v(latp) v(latn) v(dout)
tran 10p 40n
let half = v(vdd)[0]/2
meas tran clock_a when v(sae_int)=$&half rise=1 td=25n
meas tran clock_b when v(sae_int)=$&half rise=1 td=35n
meas tran fall_a when v(latn)=$&half fall=1 td=25n
meas tran fall_b when v(latp)=$&half fall=1 td=35n
meas tran held_a find v(latp) at=29n
meas tran held_b find v(latn) at=39n
meas tran dout_a find v(dout) at=29n
meas tran dout_b find v(dout) at=39n
let decision_a_ns = (fall_a - clock_a)*1e9
let decision_b_ns = (fall_b - clock_b)*1e9
let decision_ns = (decision_a_ns + decision_b_ns + abs(decision_a_ns - decision_b_ns))/2
* a decision is wrong if the other output has not come back high or DOUT lands on the wrong side
let errors = (held_a lt half) + (dout_a lt half) + (held_b lt half) + (dout_b gt half)
print decision_ns decision_a_ns decision_b_ns errors
.endc

.end
