* Sequencer kit cells leaking at ff 1.98 V 85 C

* Run from the repository root after rtl/build.sh.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.param supply=1.98

.include seq_kitcells_circuit.inc

* Header on and reset held throughout
vgate header_gate 0 0
vrst rst_source 0 0

.control
set num_threads=1
save clk rst_n ready pch_hold vdds vsense#branch

* Preset every measure so a failed one reads as a miss
let clocked = -1
let held_low = -1
let held_high = -1
let ready_level = 9
let hold_level = 9
let failures = 0

* Average over ten whole cycles with the clock running
tran 5p 130n 0 50p
if time[length(time) - 1] < 129.9n
  echo "seq_kitcells_ff_hot: FAIL clocked transient stopped early"
  let failures = failures + 1
end
meas tran clocked avg i(vsense) from=25n to=125n
meas tran ready_level max v(ready) from=25n to=125n
meas tran hold_level max v(pch_hold) from=25n to=125n

* Average again with the clock held low, then high
alterparam clock_high=0
reset
tran 5p 130n 0 50p
if time[length(time) - 1] < 129.9n
  echo "seq_kitcells_ff_hot: FAIL transient with the clock low stopped early"
  let failures = failures + 1
end
meas tran held_low avg i(vsense) from=25n to=125n

alterparam clock_low=1.98
alterparam clock_high=1.98
reset
tran 5p 130n 0 50p
if time[length(time) - 1] < 129.9n
  echo "seq_kitcells_ff_hot: FAIL transient with the clock high stopped early"
  let failures = failures + 1
end
meas tran held_high avg i(vsense) from=25n to=125n

* Judge the reset state and print the currents
* WAKE_CYCLES of 0 holds no precharge, so pch_hold stays low like ready.
if ready_level > 0.3 * 1.98 or hold_level > 0.3 * 1.98
  echo "seq_kitcells_ff_hot: FAIL outputs not at reset level"
  let failures = failures + 1
end
if clocked <= 0 or held_low <= 0 or held_high <= 0
  echo "seq_kitcells_ff_hot: FAIL a current measure is missing"
  let failures = failures + 1
end
let clocked_na = clocked * 1e9
let low_na = held_low * 1e9
let high_na = held_high * 1e9
print clocked held_low held_high ready_level hold_level
echo "seq_kitcells_ff_hot: VDDS current with the clock running $&clocked_na nA"
echo "seq_kitcells_ff_hot: VDDS leakage with the clock held low $&low_na nA, held high $&high_na nA"
echo "seq_kitcells_ff_hot: failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc
.end
