* model_core: StrongARM decision, control, output and release terms for the model

.include ../spice/sa_bias.spice
.include ../spice/sa_ctrl.spice
.include ../spice/sa_core.spice
.include ../spice/sa_srlatch.spice
.include ../benches/bench_reference.spice

* splits of the fit, BL minus BLB, alternating so that DOUT flips on every read
.param s1=0.010 s2=0.015 s3=0.020 s4=0.030

* supplies
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}

* bench reference, 10 uA from its own supply
iin iin 0 10u
xref iref_out iin vddr 0 bench_reference
viref iref_out iref 0

* power-down released at 10.2 ns, ready at 20.2 ns, sense enable from 26 ns every 10 ns
vpd pd_src 0 pwl(0 {vdd} 10.2n {vdd} 10.28n 0)
rpd pd_src pd 100
vready ready_src 0 pwl(0 0 20.2n 0 20.28n {vdd})
rready ready_src seq_ready 100
vpch pch 0 0
vhold seq_hold 0 0
vsae sae_src 0 pwl(0 0 26n 0 26.08n {vdd} 29.5n {vdd} 29.58n 0 36n 0 36.08n {vdd} 39.5n {vdd}
+ 39.58n 0 46n 0 46.08n {vdd} 49.5n {vdd} 49.58n 0 56n 0 56.08n {vdd} 59.5n {vdd} 59.58n 0 66n 0
+ 66.08n {vdd} 69.5n {vdd} 69.58n 0 76n 0 76.08n {vdd} 79.5n {vdd} 79.58n 0 86n 0 86.08n {vdd}
+ 89.5n {vdd} 89.58n 0 96n 0 96.08n {vdd} 99.5n {vdd} 99.58n 0)
rsae sae_src sae 100

* bitlines through 100 Ohm, one split a cycle
vbl bl_src 0 pwl(0 {vdd} 20.5n {vdd} 20.58n {vdd} 30.5n {vdd} 30.58n {vdd-s1} 40.5n {vdd-s1}
+ 40.58n {vdd} 50.5n {vdd} 50.58n {vdd-s2} 60.5n {vdd-s2} 60.58n {vdd} 70.5n {vdd}
+ 70.58n {vdd-s3} 80.5n {vdd-s3} 80.58n {vdd} 90.5n {vdd} 90.58n {vdd-s4})
rbl bl_src bl 100
cbl bl 0 20f
vblb blb_src 0 pwl(0 {vdd} 20.5n {vdd} 20.58n {vdd-s1} 30.5n {vdd-s1} 30.58n {vdd} 40.5n {vdd}
+ 40.58n {vdd-s2} 50.5n {vdd-s2} 50.58n {vdd} 60.5n {vdd} 60.58n {vdd-s3} 70.5n {vdd-s3}
+ 70.58n {vdd} 80.5n {vdd} 80.58n {vdd-s4} 90.5n {vdd-s4} 90.58n {vdd})
rblb blb_src blb 100
cblb blb 0 20f

* the core between its own blocks, DOUT into 10 fF
xctrl vdd 0 pd pch sae seq_ready seq_hold vdds seq_rst_n pdi pdi_b pch_n sae_int ready sa_ctrl
xbias vdd 0 iref vbn vbc pd pdi_b sa_bias
xcore vdd 0 bl blb vbn vbc pdi_b sae_int latp latn sa_core
xsr vdd 0 latn latp pdi_b dout sa_srlatch
cdout dout 0 10f
cready ready 0 5f
cvdds vdds 0 30f

* output latch alone, set at 12 ns and reset at 16 ns by bench edges
vsb sb 0 pwl(0 {vdd} 12n {vdd} 12.08n 0 14n 0 14.08n {vdd})
vrb rb 0 pwl(0 {vdd} 16n {vdd} 16.08n 0 18n 0 18.08n {vdd})
xsr_alone vdd 0 sb rb pdi_b dout_alone sa_srlatch
cdout_alone dout_alone 0 10f

.control
save v(vdd) v(pd) v(sae) v(sae_int) v(bl) v(blb) v(latp) v(latn) v(dout) v(xcore.pre_p) v(xcore.pre_n) v(seq_rst_n) v(sb) v(rb) v(dout_alone) i(vdd) i(viref)
tran 10p 100n
write model_core.raw v(vdd) v(pd) v(sae) v(sae_int) v(bl) v(blb) v(latp) v(latn) v(dout) v(xcore.pre_p) v(xcore.pre_n) v(seq_rst_n) v(sb) v(rb) v(dout_alone) i(vdd) i(viref)
.endc
