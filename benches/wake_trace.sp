* wake_trace: a read in the release cycle, then the bias settling
* Hand-written on the cycle plan of benches/make_decks.py, which does not generate this deck.

.include $ROOT/spice/ragsensewake.spice
.include $ROOT/benches/sram_cell.spice
.include $ROOT/benches/column.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/bench_reference.spice

.param split=0.06

* supplies: macro, array, bench drivers and reference apart
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
vddr vddr 0 {vdd}

* bench reference, 10 uA from its own supply
iin iin 0 10u
xref iref_out iin vddr 0 bench_reference
viref iref_out iref 0

* column, word lines held low
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda 0 column
.ic v(xcol.xrow0.q)={vdd} v(xcol.xrow0.qb)=0
.ic v(xcol.xrow1.q)=0 v(xcol.xrow1.qb)={vdd}
.ic v(xcol.xrow2.q)={vdd} v(xcol.xrow2.qb)=0
.ic v(xcol.xrow3.q)=0 v(xcol.xrow3.qb)={vdd}
.ic v(xcol.xrow4.q)={vdd} v(xcol.xrow4.qb)=0
.ic v(xcol.xrow5.q)=0 v(xcol.xrow5.qb)={vdd}
.ic v(xcol.xrow6.q)={vdd} v(xcol.xrow6.qb)=0
.ic v(xcol.xrow7.q)=0 v(xcol.xrow7.qb)={vdd}
.ic v(xcol.xrow8.q)={vdd} v(xcol.xrow8.qb)=0
.ic v(xcol.xrow9.q)=0 v(xcol.xrow9.qb)={vdd}
.ic v(xcol.xrow10.q)={vdd} v(xcol.xrow10.qb)=0
.ic v(xcol.xrow11.q)=0 v(xcol.xrow11.qb)={vdd}
.ic v(xcol.xrow12.q)={vdd} v(xcol.xrow12.qb)=0
.ic v(xcol.xrow13.q)=0 v(xcol.xrow13.qb)={vdd}
.ic v(xcol.xrow14.q)={vdd} v(xcol.xrow14.qb)=0
.ic v(xcol.xrow15.q)=0 v(xcol.xrow15.qb)={vdd}

* control pins through 100 Ohm
* PD falls 1.0 ns after E0 (10 ns), at the end of the launch window. The two reads are followed by
* precharge-only cycles, so that the bias has settled at the end of the trace.
vpd pd_src 0 pwl(0.000n {vdd} 11.000n {vdd} 11.080n 0)
rpd pd_src pd 100
vpch pch_src 0 pwl(0.000n 0 10.050n 0 10.130n {vdd} 12.000n {vdd} 12.080n 0 20.050n 0 20.130n {vdd} 22.000n {vdd} 22.080n 0 30.050n 0 30.130n {vdd} 32.000n {vdd} 32.080n 0 40.050n 0 40.130n {vdd} 42.000n {vdd} 42.080n 0 50.050n 0 50.130n {vdd} 52.000n {vdd} 52.080n 0)
rpch pch_src pch 100
vsae sae_src 0 pwl(0.000n 0 16.000n 0 16.080n {vdd} 19.500n {vdd} 19.580n 0 26.000n 0 26.080n {vdd} 29.500n {vdd} 29.580n 0)
rsae sae_src sae 100
vclk clk_src 0 pulse(0 {vdd} 0 80p 80p 4.92n 10n)
rclk clk_src clk 100

* word lines
vwl0 wl_in0 0 0
xwl0 wl_in0 wl0 vbench 0 wl_driver
vwl1 wl_in1 0 0
xwl1 wl_in1 wl1 vbench 0 wl_driver
vwl2 wl_in2 0 0
xwl2 wl_in2 wl2 vbench 0 wl_driver
vwl3 wl_in3 0 0
xwl3 wl_in3 wl3 vbench 0 wl_driver
vwl4 wl_in4 0 0
xwl4 wl_in4 wl4 vbench 0 wl_driver
vwl5 wl_in5 0 0
xwl5 wl_in5 wl5 vbench 0 wl_driver
vwl6 wl_in6 0 0
xwl6 wl_in6 wl6 vbench 0 wl_driver
vwl7 wl_in7 0 0
xwl7 wl_in7 wl7 vbench 0 wl_driver
vwl8 wl_in8 0 0
xwl8 wl_in8 wl8 vbench 0 wl_driver
vwl9 wl_in9 0 0
xwl9 wl_in9 wl9 vbench 0 wl_driver
vwl10 wl_in10 0 0
xwl10 wl_in10 wl10 vbench 0 wl_driver
vwl11 wl_in11 0 0
xwl11 wl_in11 wl11 vbench 0 wl_driver
vwl12 wl_in12 0 0
xwl12 wl_in12 wl12 vbench 0 wl_driver
vwl13 wl_in13 0 0
xwl13 wl_in13 wl13 vbench 0 wl_driver
vwl14 wl_in14 0 0
xwl14 wl_in14 wl14 vbench 0 wl_driver
vwl15 wl_in15 0 0
xwl15 wl_in15 wl15 vbench 0 wl_driver

* split drivers, opened 1 ns before SAE, BLB low for the read of a 1 and BL low for the read of a 0
vsplit_en split_en_src 0 pwl(0.000n 0 12.500n 0 12.580n {vdd} 15.000n {vdd} 15.080n 0 22.500n 0 22.580n {vdd} 25.000n {vdd} 25.080n 0)
rsplit_en split_en_src split_en 100
vsplit_en_b split_en_b_src 0 pwl(0.000n {vdd} 12.500n {vdd} 12.580n 0 15.000n 0 15.080n {vdd} 22.500n {vdd} 22.580n 0 25.000n 0 25.080n {vdd})
rsplit_en_b split_en_b_src split_en_b 100
vhigh high_src 0 pwl(0.000n {vdd} 20.500n {vdd} 20.580n {vdd-split})
rhigh high_src high 100
vlow low_src 0 pwl(0.000n {vdd} 10.500n {vdd} 10.580n {vdd-split} 20.500n {vdd-split} 20.580n {vdd})
rlow low_src low 100
xsplit bl blb high low split_en split_en_b vbench 0 split_driver
vwe we 0 0
vdata data 0 0
xwrite bl blb we data vbench 0 write_driver

* macro, sequencer as kit cells
xdut vdd 0 bl blb iref clk pd pch sae dout ready ragsensewake
cdout dout 0 10f
cready ready 0 5f

.control
save v(clk) v(pd) v(vdd) v(xdut.vdds) v(xdut.seq_rst_n) v(ready) v(sae) v(xdut.xana.pch_n) v(bl) v(blb) v(xdut.xana.latp) v(xdut.xana.latn) v(dout) v(xdut.xana.vbn) v(xdut.xana.vbc) v(xdut.xana.xcore_pre_p) v(xdut.xana.xcore_pre_n)
tran 10p 60n
write wake_trace.raw v(clk) v(pd) v(vdd) v(xdut.vdds) v(xdut.seq_rst_n) v(ready) v(sae) v(xdut.xana.pch_n) v(bl) v(blb) v(xdut.xana.latp) v(xdut.xana.latn) v(dout) v(xdut.xana.vbn) v(xdut.xana.vbc) v(xdut.xana.xcore_pre_p) v(xdut.xana.xcore_pre_n)
.endc
.end
