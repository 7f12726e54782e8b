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
let edge3 = -1
let edge7 = -1
let rise1 = -1
let rise2 = -1
let fall1 = -1
let hold_fall1 = -1
let ready_early = 9
let hold_early = -9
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

* Find the edges and the changes of ready
meas tran edge3 when v(clk)=$&half rise=3
meas tran edge7 when v(clk)=$&half rise=7
meas tran rise1 when v(ready)=$&half rise=1
meas tran hold_fall1 when v(pch_hold)=$&half fall=1
meas tran fall1 when v(ready)=$&half fall=1
meas tran rise2 when v(ready)=$&half rise=2
meas tran ready_early max v(ready) from=5n to=25n
meas tran hold_early min v(pch_hold) from=5n to=25n
meas tran vdds_min min v(vdds) from=5n to=80n

* Judge the rail, the first wake and the wake after a reset mid-run
let delay1 = rise1 - edge3
let delay2 = rise2 - edge7
let hold_skew = hold_fall1 - rise1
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
if ready_early > 0.3 * supply or hold_early < 0.7 * supply
  echo "seq_kitcells: FAIL ready or pch_hold not at reset level before release"
  let failures = failures + 1
end
if delay1 < 0 or delay1 > 5n
  echo "seq_kitcells: FAIL first ready not at the first edge after release"
  let failures = failures + 1
end
if abs(hold_skew) > 0.5n
  echo "seq_kitcells: FAIL pch_hold did not fall with ready"
  let failures = failures + 1
end
if fall1 < 52n or fall1 > 53n
  echo "seq_kitcells: FAIL ready did not drop with the reset at 52 ns"
  let failures = failures + 1
end
if delay2 < 0 or delay2 > 5n
  echo "seq_kitcells: FAIL second ready not at the first edge after release"
  let failures = failures + 1
end
print supply rail_start rail_end ramp charge rail_cap vdds_min
print edge3 rise1 delay1 hold_skew fall1 edge7 rise2 delay2 ready_early hold_early
echo "seq_kitcells: VDDS charge-equivalent capacitance $&rail_cap F, ramp to 90 % in $&ramp s"
echo "seq_kitcells: lowest VDDS while clocked $&vdds_min V"
echo "seq_kitcells: clock to ready $&delay1 s after release, $&delay2 s after the second release"
echo "seq_kitcells: failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc
