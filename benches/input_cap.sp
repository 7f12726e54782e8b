* input_cap: charge that BL and BLB draw on a 50 mV step, in power-down and in the read state

.include $ROOT/spice/ragsensewake.spice
.include $ROOT/benches/bench_reference.spice

.param step=0.05

* supplies: macro and reference apart
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}

* bench reference, 10 uA from its own supply
iin iin 0 10u
xref iref_out iin vddr 0 bench_reference
viref iref_out iref 0

* control pins through 100 Ohm: one precharge after the wake-up, then the read state with SAE low
vpd pd_src 0 pwl(0.000n {vdd} 10.200n {vdd} 10.280n 0)
rpd pd_src pd 100
vpch pch_src 0 pwl(0.000n 0 20.050n 0 20.130n {vdd} 22.000n {vdd} 22.080n 0)
rpch pch_src pch 100
vsae sae_src 0 0
rsae sae_src sae 100
vclk clk_src 0 pulse(0 {vdd} 0 80p 80p 4.92n 10n)
rclk clk_src clk 100

* bitlines stepped down by turns, each through 100 Ohm and an ammeter
* The read-state steps wait until 50 ns, because VBC is still settling after the wake-up, and
* the drift of the pair's source couples up to 0.1 uA onto each line until about 40 ns.
vbl bl_src 0 pwl(0n {vdd} 2n {vdd} 2.08n {vdd-step} 4n {vdd-step} 4.08n {vdd} 50n {vdd} 50.08n {vdd-step} 52n {vdd-step} 52.08n {vdd})
rbl bl_src bl_in 100
vibl bl_in bl 0
vblb blb_src 0 pwl(0n {vdd} 6n {vdd} 6.08n {vdd-step} 8n {vdd-step} 8.08n {vdd} 54n {vdd} 54.08n {vdd-step} 56n {vdd-step} 56.08n {vdd})
rblb blb_src blb_in 100
viblb blb_in blb 0

* macro, sequencer as kit cells
xdut vdd 0 bl blb iref clk pd pch sae dout ready ragsensewake
cdout dout 0 10f
cready ready 0 5f

.control
save v(bl) v(blb) i(vibl) i(viblb) v(pd) v(xdut.xana.pch_n) v(sae) v(ready)
tran 5p 58n
write input_cap.raw v(bl) v(blb) i(vibl) i(viblb) v(pd) v(xdut.xana.pch_n) v(sae) v(ready)
.endc
.end
