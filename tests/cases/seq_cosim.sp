* Sequencer co-simulated in Icarus at tt

* Run from the repository root after rtl/build.sh, because vvp opens the
* compiled design by a path relative to the working directory. The path is
* kept lower case since ngspice lowers the case of sim_args.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8

* Supply
vdd vdd 0 {supply}

* Clock and reset through 100 Ohm
vclk clk_source 0 pulse(0 {supply} 5n 50p 50p 4.95n 10n)
rclk clk_source clk 100
cclk clk 0 1.8f $ dfrtp_1 CLK pin, Liberty tt
vrst rst_source 0 pwl(0 0 22n 0 22.05n {supply} 52n {supply} 52.05n 0 58n 0 58.05n {supply})
rrst rst_source rst_n 100
crst rst_n 0 3.6f $ dfrtp_1 RESET_B pin, Liberty tt

* Sequencer between bridges
* The RTL has no delay of its own. The bridges add 100 ps to the d_cosim delay
* of 190 ps that wake_read uses, about 0.29 ns in all. The flow's kit cells take
* 0.40 ns from the falling clock edge to ready at tt (seq_kitcells.sp).
ain [clk rst_n] [clk_d rst_n_d] to_digital
aseq [clk_d rst_n_d] [ready_d hold_d] sequencer
aout [ready_d hold_d] [ready pch_hold] to_analog
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p)
.model sequencer d_cosim simulation="ivlng" sim_args=["build/seq/wake_seq.vvp"] delay=190p
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p)

* Receivers as the first stage in sa_ctrl
xready_receiver ready ready_b vdd 0 seq_receiver
xhold_receiver pch_hold hold_b vdd 0 seq_receiver

.subckt seq_receiver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as in sa_ctrl
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same
.ends seq_receiver

.control
set num_threads=1
save clk rst_n ready pch_hold

* Cap the step to avoid a "timestep too small" stop on the dac_bridge branch
* at clock breakpoints, which ngspice gives here without a cap.
tran 5p 90n 0 20p
let finish = time[length(time) - 1]

* Preset every measure so a failed one reads as a miss
let fall3 = -1
let fall6 = -1
let rise1 = -1
let rise2 = -1
let fall1 = -1
let ready_early = 9
let hold_high = 9

* Find the falling edges and the changes of ready
meas tran fall3 when v(clk)=0.9 fall=3
meas tran fall6 when v(clk)=0.9 fall=6
meas tran rise1 when v(ready)=0.9 rise=1
meas tran fall1 when v(ready)=0.9 fall=1
meas tran rise2 when v(ready)=0.9 rise=2
meas tran ready_early max v(ready) from=0 to=25n
meas tran hold_high max v(pch_hold) from=1n to=90n

* Judge the first wake and the wake after a reset mid-run
* The reset comes free at 22 and 58 ns, so ready must rise at the falling edges of
* 30 and 60 ns, and never at the rising edges of 25 and 65 ns.
let delay1 = rise1 - fall3
let delay2 = rise2 - fall6
let failures = 0
if finish < 89.9n
  echo "seq_cosim: FAIL transient stopped at $&finish s"
  let failures = failures + 1
end
if hold_high > 0.1
  echo "seq_cosim: FAIL pch_hold rose, which WAKE_CYCLES of 0 never drives"
  let failures = failures + 1
end
if ready_early > 0.1
  echo "seq_cosim: FAIL ready not at reset level before release"
  let failures = failures + 1
end
if delay1 < 0 or delay1 > 1n
  echo "seq_cosim: FAIL first ready not at the first falling edge after release"
  let failures = failures + 1
end
if fall1 < 52n or fall1 > 53n
  echo "seq_cosim: FAIL ready did not drop with the reset at 52 ns"
  let failures = failures + 1
end
if delay2 < 0 or delay2 > 1n
  echo "seq_cosim: FAIL second ready not at the first falling edge after release"
  let failures = failures + 1
end
print fall3 rise1 delay1 fall1 fall6 rise2 delay2 ready_early hold_high
echo "seq_cosim: highest pch_hold $&hold_high V"
echo "seq_cosim: ready $&delay1 s after the first falling edge past release, $&delay2 s after the second release"
echo "seq_cosim: failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc
.end
