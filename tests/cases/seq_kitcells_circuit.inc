* Sequencer kit-cell bench circuit

.include ../../build/seq/wake_seq.spice
.include ../../build/seq/kit_cells.spice

* Supply and rail header
vdd vdd 0 {supply}
xheader vdds_header header_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bench header, not the one in sa_ctrl
vsense vdds_header vdds 0

* Clock and reset through 100 Ohm
.param clock_low=0 clock_high={supply}
vclk clk_source 0 pulse({clock_low} {clock_high} 5n 50p 50p 4.95n 10n)
rclk clk_source clk 100
rrst rst_source rst_n 100

* Sequencer and its receivers
xseq clk rst_n ready pch_hold vdds 0 wake_seq
xready_receiver ready ready_b vdd 0 seq_receiver
xhold_receiver pch_hold hold_b vdd 0 seq_receiver

.subckt seq_receiver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the first receiver stage in sa_ctrl
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same
.ends seq_receiver
