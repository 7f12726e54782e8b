* Split driver check

.include ../../benches/sram_cell.spice
.include ../../benches/column.spice
.include ../../benches/drivers.spice

* Resolve the split to well under 0.1 mV
.option reltol=1e-4

* Supplies
vdd    vdd    0 {supply}
vdda   vdda   0 {supply}
vbench vbench 0 {supply}

* Column with every word line off
xcol bl blb wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off vdda 0 column
vwl_off wl_off 0 0

* Macro load on each bitline
cgate_bl  bl  0 25f
cgate_blb blb 0 25f
xprecharge_bl  bl  pch_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprecharge_blb blb pch_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xequalize      bl  pch_n blb vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpch pch_n 0 pulse({supply} 0 0 50p 50p 1.95n 10n)

* Split driver
* The gates conduct from 2.5 ns and open at 5.0 ns, 1 ns before a sense enable at 6.0 ns.
* The first cycle sets BL 60 mV above BLB, the second the reverse.
xsplit bl blb vhi vlo en en_b vbench 0 split_driver
ven   en   0 pulse(0 {supply} 2.475n 50p 50p 2.45n 10n)
ven_b en_b 0 pulse({supply} 0 2.475n 50p 50p 2.45n 10n)
vhi vhi 0 pwl(0 {supply} 7n {supply} 7.1n {supply-0.06})
vlo vlo 0 pwl(0 {supply-0.06} 7n {supply-0.06} 7.1n {supply})

* Give every cell a defined state
.ic v(xcol.xrow0.q)=1.5 v(xcol.xrow0.qb)=0 v(xcol.xrow15.q)=0 v(xcol.xrow15.qb)=1.5
+ v(xcol.xrow1.q)=1.5 v(xcol.xrow1.qb)=0 v(xcol.xrow2.q)=0 v(xcol.xrow2.qb)=1.5
+ v(xcol.xrow3.q)=1.5 v(xcol.xrow3.qb)=0 v(xcol.xrow4.q)=0 v(xcol.xrow4.qb)=1.5
+ v(xcol.xrow5.q)=1.5 v(xcol.xrow5.qb)=0 v(xcol.xrow6.q)=0 v(xcol.xrow6.qb)=1.5
+ v(xcol.xrow7.q)=1.5 v(xcol.xrow7.qb)=0 v(xcol.xrow8.q)=0 v(xcol.xrow8.qb)=1.5
+ v(xcol.xrow9.q)=1.5 v(xcol.xrow9.qb)=0 v(xcol.xrow10.q)=0 v(xcol.xrow10.qb)=1.5
+ v(xcol.xrow11.q)=1.5 v(xcol.xrow11.qb)=0 v(xcol.xrow12.q)=0 v(xcol.xrow12.qb)=1.5
+ v(xcol.xrow13.q)=1.5 v(xcol.xrow13.qb)=0 v(xcol.xrow14.q)=0 v(xcol.xrow14.qb)=1.5

.save v(vdd) v(bl) v(blb) v(vhi) v(vlo)

.control
set num_threads=1
echo "running 20 ns transient"

* Cap the step at 20 ps. Without a cap this transient stopped at the 7 ns breakpoint
* of VHI and VLO with no message other than "tran simulation(s) aborted".
tran 5p 20n 0 20p

* Fail a transient that stopped early
let t_last = 0
let t_last = time[length(time) - 1]
if t_last < 19.99n
  echo "split check FAILED: transient stopped at $&t_last s"
  quit 1
end

* Define the measured quantities
let failures = 0
let checks = 0
let split = v(bl) - v(blb)
let common = (v(bl) + v(blb) - v(vhi) - v(vlo)) / 2

* Sample each polarity before and 1 ns after the gates open
foreach cycle 0 1
  let t_held = $cycle * 10n + 4.9n
  let t_sense = $cycle * 10n + 6n
  let split_held = 0
  let split_sense = 0
  let shift = 10
  meas tran split_held find split at=$&t_held > /dev/null
  meas tran split_sense find split at=$&t_sense > /dev/null
  meas tran shift find common at=$&t_sense > /dev/null
  let sign = 1 - 2 * $cycle
  let signed = sign * split_sense
  let ok = 0
  if signed >= 0.058 and signed <= 0.062
    let ok = 1
  end
  let held_mv = split_held * 1000
  let sense_mv = split_sense * 1000
  let shift_mv = shift * 1000
  let error_mv = (signed - 0.06) * 1000
  echo "cycle $cycle: split $&held_mv mV held, $&sense_mv mV at 6.0 ns (error $&error_mv mV), common-mode shift $&shift_mv mV, pass $&ok"
  let checks = checks + 1
  if ok = 0
    let failures = failures + 1
  end
end

* Report
if checks = 2 and failures = 0
  echo "split check passed"
  quit 0
end
echo "split check FAILED: $&failures of $&checks checks outside 58 to 62 mV"
quit 1
.endc
