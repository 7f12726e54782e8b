* Sequencer kit-cell wake checks

* Header on at 0.5 ns with VDDS empty, reset released at 22 ns before the
* 25 ns edge, asserted again at 52 ns and released at 58 ns
vgate header_gate 0 pwl(0 {supply} 0.5n {supply} 0.55n 0)
vrst rst_source 0 pwl(0 0 22n 0 22.05n {supply} 52n {supply} 52.05n 0 58n 0 58.05n {supply})
.ic v(vdds)=0

.control
set num_threads=1
save clk rst_n ready pch_hold vdds vdd vsense#branch
tran 5p 80n 0 20p
let finish = time[length(time) - 1]

* Preset every measure so a failed one reads as a miss
let supply = -1
let rail_start = -1
let rail_end = -1
let rail_up = -1
let charge = 0
let fall3 = -1
let fall6 = -1
let rise1 = -1
let rise2 = -1
let fall1 = -1
let ready_early = 9
let hold_high = 9
let vdds_min = -1

* Measure the rail charge before the first clock edge
meas tran supply find v(vdd) at=0.4n
let half = supply / 2
let rail_target = 0.9 * supply
meas tran rail_start find v(vdds) at=0.5n
meas tran rail_end find v(vdds) at=4.9n
meas tran rail_up when v(vdds)=$&rail_target rise=1
meas tran charge integ i(vsense) from=0.5n to=4.9n
let rail_cap = charge / (rail_end - rail_start)
let ramp = rail_up - 0.5n

* Find the falling edges and the changes of ready
meas tran fall3 when v(clk)=$&half fall=3
meas tran fall6 when v(clk)=$&half fall=6
meas tran rise1 when v(ready)=$&half rise=1
meas tran fall1 when v(ready)=$&half fall=1
meas tran rise2 when v(ready)=$&half rise=2
meas tran ready_early max v(ready) from=5n to=25n
meas tran hold_high max v(pch_hold) from=5n to=80n
meas tran vdds_min min v(vdds) from=5n to=80n

* Judge the rail, the first wake and the wake after a reset mid-run
* The reset comes free at 22 and 58 ns, so ready must rise at the falling edges of
* 30 and 60 ns and reach sa_ctrl within 4 ns of each, by 9 ns after the rising edge.
let delay1 = rise1 - fall3
let delay2 = rise2 - fall6
let failures = 0
if finish < 79.9n
  echo "seq_kitcells: FAIL transient stopped at $&finish s"
  let failures = failures + 1
end
if rail_end < 0.98 * supply
  echo "seq_kitcells: FAIL VDDS not up before the first clock edge"
  let failures = failures + 1
end
* Judge levels against CMOS input thresholds, because every switching event
* droops VDDS through the 1 um header.
if ready_early > 0.3 * supply
  echo "seq_kitcells: FAIL ready not at reset level before release"
  let failures = failures + 1
end
if hold_high > 0.3 * supply
  echo "seq_kitcells: FAIL pch_hold rose, which WAKE_CYCLES of 0 never drives"
  let failures = failures + 1
end
if delay1 < 0 or delay1 > 4n
  echo "seq_kitcells: FAIL first ready not at the first falling edge after release"
  let failures = failures + 1
end
if fall1 < 52n or fall1 > 53n
  echo "seq_kitcells: FAIL ready did not drop with the reset at 52 ns"
  let failures = failures + 1
end
if delay2 < 0 or delay2 > 4n
  echo "seq_kitcells: FAIL second ready not at the first falling edge after release"
  let failures = failures + 1
end
print supply rail_start rail_end ramp charge rail_cap vdds_min
print fall3 rise1 delay1 fall1 fall6 rise2 delay2 ready_early hold_high
echo "seq_kitcells: VDDS charge-equivalent capacitance $&rail_cap F, ramp to 90 % in $&ramp s"
echo "seq_kitcells: lowest VDDS while clocked $&vdds_min V"
echo "seq_kitcells: falling clock edge to ready $&delay1 s after release, $&delay2 s after the second release"
echo "seq_kitcells: ready fell at $&fall1 s, after the reset at 52 ns"
echo "seq_kitcells: failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc
