* Column write and read check

.include ../../benches/sram_cell.spice
.include ../../benches/column.spice
.include ../../benches/drivers.spice

* Supplies
vdd    vdd    0 {supply}
vdda   vdda   0 {supply}
vbench vbench 0 {supply}

* Column under test
xcol bl blb wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 vdda 0 column

* Macro load on each bitline
cgate_bl  bl  0 25f
cgate_blb blb 0 25f
xprecharge_bl  bl  pch_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprecharge_blb blb pch_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xequalize      bl  pch_n blb vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpch pch_n 0 pulse({supply} 0 0 50p 50p 1.95n 10n)

* Drivers
xdrive_wl0  wl0_in  wl0  vbench 0 wl_driver
xdrive_wl15 wl15_in wl15 vbench 0 wl_driver
xwrite bl blb we d vbench 0 write_driver

* Bench controls
* Cycles of 10 ns: write 1, read, write 0, read at row 0, then the same at row 15.
* Word line and write enable are high from 2.5 to 5.0 ns of their cycles.
vwl0  wl0_in  0 pwl(0 0 2.475n 0 2.525n {supply} 4.975n {supply} 5.025n 0
+ 12.475n 0 12.525n {supply} 14.975n {supply} 15.025n 0
+ 22.475n 0 22.525n {supply} 24.975n {supply} 25.025n 0
+ 32.475n 0 32.525n {supply} 34.975n {supply} 35.025n 0)
vwl15 wl15_in 0 pwl(0 0 42.475n 0 42.525n {supply} 44.975n {supply} 45.025n 0
+ 52.475n 0 52.525n {supply} 54.975n {supply} 55.025n 0
+ 62.475n 0 62.525n {supply} 64.975n {supply} 65.025n 0
+ 72.475n 0 72.525n {supply} 74.975n {supply} 75.025n 0)
vwe we 0 pulse(0 {supply} 2.475n 50p 50p 2.45n 20n)
vd  d  0 pulse(0 {supply} 1n 50p 50p 8n 40n)

* Start rows 0 and 15 at 0, so the first write must flip them, and alternate the idle rows
.ic v(xcol.xrow0.q)=0 v(xcol.xrow0.qb)=1.5 v(xcol.xrow15.q)=0 v(xcol.xrow15.qb)=1.5
+ v(xcol.xrow1.q)=1.5 v(xcol.xrow1.qb)=0 v(xcol.xrow2.q)=0 v(xcol.xrow2.qb)=1.5
+ v(xcol.xrow3.q)=1.5 v(xcol.xrow3.qb)=0 v(xcol.xrow4.q)=0 v(xcol.xrow4.qb)=1.5
+ v(xcol.xrow5.q)=1.5 v(xcol.xrow5.qb)=0 v(xcol.xrow6.q)=0 v(xcol.xrow6.qb)=1.5
+ v(xcol.xrow7.q)=1.5 v(xcol.xrow7.qb)=0 v(xcol.xrow8.q)=0 v(xcol.xrow8.qb)=1.5
+ v(xcol.xrow9.q)=1.5 v(xcol.xrow9.qb)=0 v(xcol.xrow10.q)=0 v(xcol.xrow10.qb)=1.5
+ v(xcol.xrow11.q)=1.5 v(xcol.xrow11.qb)=0 v(xcol.xrow12.q)=0 v(xcol.xrow12.qb)=1.5
+ v(xcol.xrow13.q)=1.5 v(xcol.xrow13.qb)=0 v(xcol.xrow14.q)=0 v(xcol.xrow14.qb)=1.5

.save v(vdda) v(bl) v(blb) v(wl0) v(wl15)
+ v(xcol.xrow0.q) v(xcol.xrow0.qb) v(xcol.xrow15.q) v(xcol.xrow15.qb)
+ v(xcol.xrow1.q) v(xcol.xrow1.qb) v(xcol.xrow2.q) v(xcol.xrow2.qb)
+ v(xcol.xrow3.q) v(xcol.xrow3.qb) v(xcol.xrow4.q) v(xcol.xrow4.qb)
+ v(xcol.xrow5.q) v(xcol.xrow5.qb) v(xcol.xrow6.q) v(xcol.xrow6.qb)
+ v(xcol.xrow7.q) v(xcol.xrow7.qb) v(xcol.xrow8.q) v(xcol.xrow8.qb)
+ v(xcol.xrow9.q) v(xcol.xrow9.qb) v(xcol.xrow10.q) v(xcol.xrow10.qb)
+ v(xcol.xrow11.q) v(xcol.xrow11.qb) v(xcol.xrow12.q) v(xcol.xrow12.qb)
+ v(xcol.xrow13.q) v(xcol.xrow13.qb) v(xcol.xrow14.q) v(xcol.xrow14.qb)

.control
set num_threads=1
echo "running 80 ns transient"
tran 5p 80n 0 20p

* Fail a transient that stopped early
let t_last = 0
let t_last = time[length(time) - 1]
if t_last < 79.99n
  echo "column check FAILED: transient stopped at $&t_last s"
  quit 1
end

* Define the pass levels
let failures = 0
let checks = 0
let smallest = 10
let level = v(vdda)[0]
let high = 0.9 * level
let low = 0.1 * level
let half = 0.5 * level
let split = v(bl) - v(blb)

* Walk the eight accesses
foreach row 0 15
  let q_node = v(xcol.xrow{$row}.q)
  let qb_node = v(xcol.xrow{$row}.qb)
  let wl_node = v(wl{$row})
  let first = 0
  if $row = 15
    let first = 40n
  end
  foreach step 0 1 2 3
    let start = first + $step * 10n
    let t_open = start + 2n
    let t_close = start + 5n
    let t_after = start + 9.5n
    let data = 1
    if $step > 1
      let data = 0
    end

    * Sample the cell and the pair
    let q_close = -1
    let qb_close = -1
    let q_after = -1
    let qb_after = -1
    let split_close = 0
    let bl_restored = 0
    let blb_restored = 0
    meas tran q_close find q_node at=$&t_close > /dev/null
    meas tran qb_close find qb_node at=$&t_close > /dev/null
    meas tran q_after find q_node at=$&t_after > /dev/null
    meas tran qb_after find qb_node at=$&t_after > /dev/null
    meas tran split_close find split at=$&t_close > /dev/null
    meas tran bl_restored find v(bl) at=$&t_open > /dev/null
    meas tran blb_restored find v(blb) at=$&t_open > /dev/null
    let lowest = bl_restored
    if blb_restored < bl_restored
      let lowest = blb_restored
    end
    let restore_mv = (level - lowest) * 1000
    let held = 0
    if data = 1 and q_after > high and qb_after < low
      let held = 1
    end
    if data = 0 and q_after < low and qb_after > high
      let held = 1
    end
    let q_mv = q_after * 1000
    let qb_mv = qb_after * 1000

    let t_word = -1
    meas tran t_word when wl_node=half rise=1 from=$&t_open > /dev/null

    if $step = 0 or $step = 2
      * Require the flip before the word line falls
      let ok = 0
      let t_flip = -1
      let cell_diff = q_node - qb_node
      meas tran t_flip when cell_diff=0 cross=1 from=$&t_open to=$&t_close > /dev/null
      let flip_ps = (t_flip - t_word) * 1e12
      if t_word < 0 or t_flip < 0
        let flip_ps = -1
      end
      if held = 1 and data = 1 and q_close > high and qb_close < low
        let ok = 1
      end
      if held = 1 and data = 0 and q_close < low and qb_close > high
        let ok = 1
      end
      let qc_mv = q_close * 1000
      let qbc_mv = qb_close * 1000
      echo "row $row write $&data: pair $&restore_mv mV below the supply at 2.0 ns, flip $&flip_ps ps after the word line, Q $&qc_mv mV QB $&qbc_mv mV at 5.0 ns, Q $&q_mv mV QB $&qb_mv mV at 9.5 ns, pass $&ok"
    else
      * Measure the split, its rise time and the read disturbance
      let ok = 0
      let bump = 10
      let t_split = -1
      if data = 1
        meas tran bump max qb_node from=$&t_open to=$&t_close > /dev/null
        meas tran t_split when split=0.08 rise=1 from=$&t_open to=$&t_close > /dev/null
        if held = 1 and split_close > 0.06
          let ok = 1
        end
      else
        meas tran bump max q_node from=$&t_open to=$&t_close > /dev/null
        meas tran t_split when split=-0.08 fall=1 from=$&t_open to=$&t_close > /dev/null
        if held = 1 and split_close < -0.06
          let ok = 1
        end
      end
      let magnitude = abs(split_close)
      if magnitude < smallest
        let smallest = magnitude
      end
      let split_mv = split_close * 1000
      let bump_mv = bump * 1000
      let t80_ps = (t_split - t_word) * 1e12
      if t_word < 0 or t_split < 0
        let t80_ps = -1
      end
      echo "row $row read $&data: pair $&restore_mv mV below the supply at 2.0 ns, split $&split_mv mV at 5.0 ns, 80 mV $&t80_ps ps after the word line, low node peak $&bump_mv mV, Q $&q_mv mV QB $&qb_mv mV at 9.5 ns, pass $&ok"
    end
    let checks = checks + 1
    if ok = 0
      let failures = failures + 1
    end
  end
end

* Measure the word-line edges
let wl_rise = 0
let wl_fall = 0
meas tran wl_rise trig v(wl0) val=$&low rise=1 targ v(wl0) val=$&high rise=1 > /dev/null
meas tran wl_fall trig v(wl0) val=$&high fall=1 targ v(wl0) val=$&low fall=1 > /dev/null
let rise_ps = wl_rise * 1e12
let fall_ps = wl_fall * 1e12
echo "word line 10 to 90% rise $&rise_ps ps, fall $&fall_ps ps"

* Check that the idle rows kept their data
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let last = length(time) - 1
  let q_last = v(xcol.xrow{$row}.q)[last]
  let qb_last = v(xcol.xrow{$row}.qb)[last]
  let odd = $row - 2 * floor($row / 2)
  let ok = 0
  if odd = 1 and q_last > high and qb_last < low
    let ok = 1
  end
  if odd = 0 and q_last < low and qb_last > high
    let ok = 1
  end
  let checks = checks + 1
  if ok = 0
    echo "row $row lost its data"
    let failures = failures + 1
  end
end

* Report
let smallest_mv = smallest * 1000
echo "smallest read split $&smallest_mv mV"
if checks = 22 and failures = 0
  echo "column check passed"
  quit 0
end
echo "column check FAILED: $&failures of $&checks checks failed"
quit 1
.endc
