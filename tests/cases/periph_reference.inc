* Bench reference check

.include ../../benches/bench_reference.spice

* Supply of the reference
vddr vddr 0 {supply}

* Mirror on a swept pin voltage
xref_dc pin_dc iin_dc vddr 0 bench_reference
iin_dc iin_dc 0 10u
vpin pin_dc 0 1.1

* Mirror into a model of the macro pin
* A pfet_01v8_hvt switch feeds two nfet_01v8_lvt diodes, which hold the pin between
* 1.05 V (ff_hot) and 1.29 V (ss_cold) at 10 uA. The switch opens at 100 ns as in power-down.
xref_pd pin_pd iin_pd vddr 0 bench_reference
iin_pd iin_pd 0 10u
vprobe_pd pin_pd macro_pd 0
xswitch_pd    diode_pd macro_gate_pd macro_pd vddr sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_pd_top diode_pd diode_pd mid_pd 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.45 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdiode_pd_bot mid_pd   mid_pd   0      0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.45 ad=4.64 as=4.64 pd=32.58 ps=32.58
vgate_pd macro_gate_pd 0 pwl(0 0 100n 0 100.1n {supply})

* The same pin held open, for its settled level and leakage
xref_open pin_open iin_open vddr 0 bench_reference
iin_open iin_open 0 10u
vprobe_open pin_open macro_open 0
xswitch_open    diode_open vddr macro_open vddr sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_open_top diode_open diode_open mid_open 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.45 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdiode_open_bot mid_open   mid_open   0        0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.45 ad=4.64 as=4.64 pd=32.58 ps=32.58

.save v(vddr) v(pin_pd) v(pin_open) i(vprobe_pd) i(vprobe_open) i(vpin)

.control
set num_threads=1
let failures = 0
let checks = 0

* Settle the open pin
echo "solving the open pin"
op
let level = 0
let level = v(vddr)
let open_pin = v(pin_open)
let below_uv = (level - open_pin) * 1e6
let leakage_pa = i(vprobe_open) * 1e12
echo "open pin $&open_pin V, $&below_uv uV below VDDR, leakage into the pin $&leakage_pa pA"
let ok = 0
if open_pin <= level and below_uv < 50000
  let ok = 1
end
let checks = checks + 1
if ok = 0
  let failures = failures + 1
end

* Sweep the pin
echo "sweeping the pin from 0.9 to 1.3 V"
dc vpin 0.9 1.3 0.1
let current = i(vpin)
foreach pin 0.9 1.1 1.3
  let amps = 0
  meas dc amps find current at=$pin > /dev/null
  let microamps = amps * 1e6
  let ok = 0
  if microamps >= 9.5 and microamps <= 10.5
    let ok = 1
  end
  echo "pin at $pin V: $&microamps uA, pass $&ok"
  let checks = checks + 1
  if ok = 0
    let failures = failures + 1
  end
end

* Open the pin during a transient
echo "running 600 ns transient"
tran 1n 600n 0 1n
let t_last = 0
let t_last = time[length(time) - 1]
let level = v(vddr)[0]
let active = 0
let active_current = 0
let peak = 10
let open_late = 0
meas tran active find v(pin_pd) at=95n > /dev/null
meas tran active_current find i(vprobe_pd) at=95n > /dev/null
meas tran peak max v(pin_pd) from=100n to=600n > /dev/null
meas tran open_late find v(pin_pd) at=600n > /dev/null
let active_ua = active_current * 1e6
let below_mv = (level - open_late) * 1000
let peak_mv = (peak - level) * 1000
echo "active pin $&active V at $&active_ua uA"
echo "pin $&below_mv mV below VDDR at 600 ns, highest $&peak_mv mV above VDDR after opening"
* Allow 1 mV above VDDR in the transient, which is inside its voltage tolerance
let ok = 0
if t_last > 599n and peak_mv < 1 and below_mv < 50
  let ok = 1
end
let checks = checks + 1
if ok = 0
  let failures = failures + 1
end

* Report
if checks = 5 and failures = 0
  echo "reference check passed"
  quit 0
end
echo "reference check FAILED: $&failures of $&checks checks failed"
quit 1
.endc
