#!/usr/bin/env python3
# Bench deck generator
"""Write the bench decks and their read schedules from one cycle plan.

Run from the repository root: python3 benches/make_decks.py
The decks are committed beside this script. Edit the plan here, never the decks.
"""

import pathlib

PERIOD = 10.0  # ns, 100 MHz
EDGE = 0.08  # ns, bench edges
PD_RISE = 0.2  # PD is launched just after the rising edge
PD_FALL = 1.0  # release at the end of the launch window, the least time for the wake
PD_FALL_EARLY = 0.1  # release at the start of the window, the longest wake-up
PCH_ON, PCH_OFF = 0.05, 2.0
WL_ON, WL_OFF = 2.5, 5.0
READ_WL_NS = 0.075  # read word-line pulse, about 60 mV at the slowest corner (fs_hot)
WL_EDGE = 0.02  # ns, word-line inputs, so that a short read pulse reaches the full level
BIAS_BUDGET_NS = 4.5  # tail current settled by this time after PD's fall
SAE_ON, SAE_OFF = 6.0, 9.5
DATA_AT = 0.5
ROWS = 16
BENCHES = pathlib.Path(__file__).resolve().parent


class Pwl:
    """A piecewise-linear source that moves between levels with the bench edge."""

    def __init__(self, level="0", edge=EDGE):
        self.points = [(0.0, level)]
        self.level = level
        self.edge = edge

    def set(self, time, level):
        if level != self.level:
            if self.points[-1][0] < time:
                self.points.append((time, self.level))
            self.points.append((time + self.edge, level))
            self.level = level

    def pulse(self, start, stop, level="{vdd}"):
        rest = self.level
        self.set(start, level)
        self.set(stop, rest)

    def text(self):
        if len(self.points) == 1:
            return self.level
        return "pwl(" + " ".join(f"{time:.3f}n {level}" for time, level in self.points) + ")"


def cycle(pd=False, op=None):
    return {"pd": pd, "op": op}


def power_down(cycles=1):
    """Cycles with PD held; the next cycle is the release cycle, which reads or writes itself."""
    return [cycle(pd=True) for _ in range(cycles)]


def clock(stop, held=None):
    """The 100 MHz bench clock, or a PWL copy of it that stays low over the cycles in held."""
    if held is None:
        return "pulse(0 {vdd} 0 80p 80p 4.92n 10n)"
    wave = Pwl()
    for index in range(round(stop / PERIOD)):
        if not held[0] <= index < held[1]:
            wave.pulse(index * PERIOD, index * PERIOD + PERIOD / 2)
    return wave.text()


def controls(plan, split_driver=False, clock_held=None, release=PD_FALL, read_wl=READ_WL_NS):
    """Sources for PD, PCH, SAE, the word lines and the write or split drivers, and the read schedule."""
    pd, pch, sae = Pwl("{vdd}"), Pwl(), Pwl()
    lines = [Pwl(edge=WL_EDGE) for _ in range(ROWS)]
    write_enable, data = Pwl(), Pwl()
    split_enable, split_disable = Pwl(), Pwl("{vdd}")
    high_side, low_side = Pwl("{vdd}"), Pwl("{vdd}")
    schedule = []
    first_pending = False
    for index, step in enumerate(plan):
        start = index * PERIOD

        # power-down, launched from the clock
        pd.set(start + (PD_RISE if step["pd"] else release), "{vdd}" if step["pd"] else "0")
        if step["pd"]:
            first_pending = True
        if not step["op"]:
            continue
        kind, row, bit = step["op"]
        pch.pulse(start + PCH_ON, start + PCH_OFF)
        if kind == "precharge":
            continue

        # write: word line with the write driver
        if kind == "write":
            data.set(start + DATA_AT, "{vdd}" if bit else "0")
            lines[row].pulse(start + WL_ON, start + WL_OFF)
            write_enable.pulse(start + WL_ON, start + WL_OFF)
            continue

        # read: split from a cell or from the split drivers, then SAE
        if split_driver:
            if kind == "offset":
                high_side.set(start + DATA_AT, "{vdd-max(-split,0)}")
                low_side.set(start + DATA_AT, "{vdd-max(split,0)}")
            else:
                high_side.set(start + DATA_AT, "{vdd}" if bit else "{vdd-split}")
                low_side.set(start + DATA_AT, "{vdd-split}" if bit else "{vdd}")
            split_enable.pulse(start + WL_ON, start + WL_OFF)
            split_disable.pulse(start + WL_ON, start + WL_OFF, "0")
        else:
            lines[row].pulse(start + WL_OFF - read_wl, start + WL_OFF)
        sae.pulse(start + SAE_ON, start + SAE_OFF)
        label = "first" if first_pending else "read"
        first_pending = False
        schedule.append((start + SAE_ON, bit, label))

    sources = [
        "* control pins through 100 Ohm",
        f"vpd pd_src 0 {pd.text()}",
        "rpd pd_src pd 100",
        f"vpch pch_src 0 {pch.text()}",
        "rpch pch_src pch 100",
        f"vsae sae_src 0 {sae.text()}",
        "rsae sae_src sae 100",
        f"vclk clk_src 0 {clock(len(plan) * PERIOD, clock_held)}",
        "rclk clk_src clk 100",
        "",
        "* word lines",
    ]
    for row, line in enumerate(lines):
        sources += [f"vwl{row} wl_in{row} 0 {line.text()}", f"xwl{row} wl_in{row} wl{row} vbench 0 wl_driver"]
    if split_driver:
        sources += [
            "",
            "* split drivers, opened 1 ns before SAE",
            f"vsplit_en split_en_src 0 {split_enable.text()}",
            "rsplit_en split_en_src split_en 100",
            f"vsplit_en_b split_en_b_src 0 {split_disable.text()}",
            "rsplit_en_b split_en_b_src split_en_b 100",
            f"vhigh high_src 0 {high_side.text()}",
            "rhigh high_src high 100",
            f"vlow low_src 0 {low_side.text()}",
            "rlow low_src low 100",
            "xsplit bl blb high low split_en split_en_b vbench 0 split_driver",
            "vwe we 0 0",
            "vdata data 0 0",
        ]
    else:
        sources += [
            "",
            "* write driver",
            f"vwe we_src 0 {write_enable.text()}",
            "rwe we_src we 100",
            f"vdata data_src 0 {data.text()}",
            "rdata data_src data 100",
        ]
    sources.append("xwrite bl blb we data vbench 0 write_driver")
    return sources, schedule


def cell_states():
    """Stored data at the start, so that no cell sits metastable in the operating point."""
    states = [f"v(xcol.xrow{row}.q)={'{vdd}' if row % 2 == 0 else 0} v(xcol.xrow{row}.qb)={0 if row % 2 == 0 else '{vdd}'}"
              for row in range(ROWS)]
    return ["* stored data: even rows hold 1", *[f".ic {state}" for state in states]]


def periphery(reference_start=None):
    """Supplies, the bench reference and the column; reference_start steps the reference's input on at that time (ns)."""
    source = "10u" if reference_start is None else f"pwl(0 0 {reference_start:.3f}n 0 {reference_start + EDGE:.3f}n 10u)"
    return [
        "* supplies: macro, array, bench drivers and reference apart",
        "vdd vdd 0 {vdd}",
        "vdda vdda 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "vddr vddr 0 {vdd}",
        "",
        "* bench reference, 10 uA from its own supply",
        f"iin iin 0 {source}",
        "xref iref_out iin vddr 0 bench_reference",
        "viref iref_out iref 0",
        "",
        "* column",
        "xcol bl blb " + " ".join(f"wl{row}" for row in range(ROWS)) + " vdda 0 column",
        *cell_states(),
    ]


def includes(cosim, root="$ROOT"):
    top = "sa_analog.spice" if cosim else "ragsensewake.spice"
    return [
        f".include {root}/spice/{top}",
        f".include {root}/benches/sram_cell.spice",
        f".include {root}/benches/column.spice",
        f".include {root}/benches/drivers.spice",
        f".include {root}/benches/bench_reference.spice",
    ]


def macro(cosim):
    if not cosim:
        return [
            "* macro, sequencer as kit cells",
            "xdut vdd 0 bl blb iref clk pd pch sae dout ready ragsensewake",
            "cdout dout 0 10f",
            "cready ready 0 5f",
        ]
    return [
        "* analog top beside the co-simulated sequencer",
        "xdut vdd 0 bl blb iref pd pch sae dout ready seq_ready seq_hold vdds seq_rst_n sa_analog",
        "cdout dout 0 10f",
        "cready ready 0 5f",
        "cvdds vdds 0 30f",
        "",
        "* sequencer: Icarus through d_cosim, with the kit cells' clock-to-output delay and edges",
        ".model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)",
        ".model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)",
        ".model seq_model d_cosim simulation=\"ivlng\" sim_args=[\"$ROOT/build/seq/wake_seq.vvp\"] delay=300p",
        "aseq_in [clk seq_rst_n] [clk_d seq_rst_n_d] seq_adc",
        "aseq [clk_d seq_rst_n_d] [seq_ready_d seq_hold_d] seq_model",
        "aseq_out [seq_ready_d seq_hold_d] [seq_ready seq_hold] seq_dac",
    ]


def write(name, title, body, schedule=None):
    text = "\n".join([title, f"* Generated by benches/make_decks.py; edit the plan there.", "", *body, ".end", ""])
    (BENCHES / f"{name}.sp").write_text(text)
    print(f"wrote benches/{name}.sp")
    if schedule is not None:
        rows = ["sae_ns,expected,kind"] + [f"{time:.3f},{bit},{kind}" for time, bit, kind in schedule]
        (BENCHES / f"{name}.schedule.csv").write_text("\n".join(rows) + "\n")
        print(f"wrote benches/{name}.schedule.csv ({len(schedule)} reads)")


def probes(cosim):
    inner = "xdut" if cosim else "xdut.xana"
    return f"v(sae) v(pd) v(bl) v(blb) v(dout) v({inner}.latp) v({inner}.latn)"


def wake_read():
    pattern = [row % 2 == 0 for row in range(ROWS)]
    # Power down right after the last write, so one line of the pair rests low
    plan = power_down()
    plan += [cycle(op=("write", row, int(pattern[row]))) for row in range(ROWS)]
    plan += power_down()
    plan += [cycle(op=("read", row, int(pattern[row]))) for row in range(ROWS)]
    plan += [cycle(op=("write", row, int(not pattern[row]))) for row in range(ROWS)]
    plan += [cycle(op=("read", row, int(not pattern[row]))) for row in reversed(range(ROWS))]
    sources, schedule = controls(plan)
    stop = len(plan) * PERIOD
    body = [*includes(True), "", *periphery(), "", *sources, "", *macro(True), "",
            ".control",
            f"save {probes(True)}",
            # The step is capped because the bridges' breakpoints stop ngspice with a larger one.
            f"tran 50p {stop:.0f}n 0 20p",
            f"write wake_read.raw {probes(True)}",
            ".endc"]
    write("wake_read", "* wake_read: wake, write, power down, read in the release cycle, write the complement, read", body, schedule)


def delay():
    # A 1 in the release cycle flips DOUT from its power-down level, then a 0
    plan = power_down() + [cycle(op=("read", 0, 1)), cycle(op=("read", 0, 0))]
    sources, schedule = controls(plan, split_driver=True)
    stop = len(plan) * PERIOD
    body = [*includes(False), "", ".param split=0.06", "", *periphery(), "", *sources, "", *macro(False), "",
            ".control",
            f"save {probes(False)}",
            f"tran 10p {stop:.0f}n",
            f"write delay.raw {probes(False)}",
            ".endc"]
    write("delay", "* delay: a 60 mV read in the release cycle, then one of the other polarity", body, schedule)


def reference_start():
    # The reference's own input starts with PD's fall, then five reads of alternating bits
    plan = power_down() + [cycle(op=("read", 0, int(index % 2 == 0))) for index in range(5)]
    sources, schedule = controls(plan, split_driver=True)
    stop = len(plan) * PERIOD
    body = [*includes(False), "", ".param split=0.06", "", *periphery(reference_start=PERIOD + PD_FALL), "", *sources, "",
            *macro(False), "",
            ".control",
            f"save {probes(False)}",
            f"tran 10p {stop:.0f}n",
            f"write reference_start.raw {probes(False)}",
            ".endc"]
    write("reference_start", "* reference_start: the reference's own input starts with PD's fall; reads until they are right", body, schedule)


def analog_read():
    # sa_analog alone: a release-cycle read of a 1, a second sleep, then a release-cycle read of a 0.
    # DOUT rests low in power-down, so only the read of a 1 can flip it; both are timed at the latch.
    plan = power_down() + [cycle(op=("read", 0, 1))] + power_down() + [cycle(op=("read", 0, 0))]
    sources, schedule = controls(plan, split_driver=True)
    stop = len(plan) * PERIOD
    (one, _, _), (zero, _, _) = schedule
    probes = "v(vdd) v(sae) v(pd) v(bl) v(blb) v(dout) v(xdut.latp) v(xdut.latn)"
    body = [*includes(True), "", ".param split=0.06", "", *periphery(), "", *sources, "",
            "* analog top with the sequencer's ports held at their reset levels",
            "xdut vdd 0 bl blb iref pd pch sae dout ready seq_ready seq_hold vdds seq_rst_n sa_analog",
            "cdout dout 0 10f",
            "cready ready 0 5f",
            "cvdds vdds 0 30f",
            "crst seq_rst_n 0 5f",
            "vseq_ready seq_ready 0 0",
            "vseq_hold seq_hold 0 0",
            "",
            ".control",
            f"save {probes}",
            f"tran 10p {stop:.0f}n",
            "let half = v(vdd)[0]/2",
            f"meas tran sae_one when v(sae)=$&half rise=1 td={one - 1:.0f}n",
            f"meas tran sae_zero when v(sae)=$&half rise=1 td={zero - 1:.0f}n",
            f"meas tran fall_one when v(xdut.latn)=$&half fall=1 td={one - 1:.0f}n",
            f"meas tran fall_zero when v(xdut.latp)=$&half fall=1 td={zero - 1:.0f}n",
            f"meas tran dout_one when v(dout)=$&half rise=1 td={one - 1:.0f}n",
            f"meas tran held_one find v(xdut.latp) at={one + 3:.0f}n",
            f"meas tran held_zero find v(xdut.latn) at={zero + 3:.0f}n",
            f"meas tran level_one find v(dout) at={one + 3:.0f}n",
            f"meas tran level_zero find v(dout) at={zero + 3:.0f}n",
            "let decision_one_ns = (fall_one - sae_one)*1e9",
            "let decision_zero_ns = (fall_zero - sae_zero)*1e9",
            "let decision_ns = (decision_one_ns + decision_zero_ns + abs(decision_one_ns - decision_zero_ns))/2",
            "let sense_ns = (dout_one - sae_one)*1e9",
            "* a read is wrong if the other StrongARM output has fallen too or DOUT lands on the wrong side",
            "let errors = (held_one lt half) + (level_one lt half) + (held_zero lt half) + (level_zero gt half)",
            "print decision_ns decision_one_ns decision_zero_ns sense_ns errors",
            f"write analog_read.raw {probes}",
            ".endc"]
    write("analog_read", "* analog_read: sa_analog alone, a release-cycle read of each polarity at 60 mV", body)


def offset():
    plan = power_down() + [cycle(op=("offset", 0, 1))]
    sources, _ = controls(plan, split_driver=True)
    stop = len(plan) * PERIOD
    # The offset command includes this body by its own path, so its includes are relative.
    body = [*includes(False, ".."), "", ".param split=0", ".options reltol=1e-4", "", *periphery(), "", *sources, "", *macro(False), "",
            f".tran 10p {stop - 1:.0f}n",
            f".meas tran dout_end FIND v(dout) AT={stop - 1:.0f}n"]
    write_body = "\n".join(["* offset body: one read at the split given by the parameter split (BL minus BLB)",
                            "* Generated by benches/make_decks.py; edit the plan there.", "", *body, ""])
    (BENCHES / "offset.cir").write_text(write_body)
    print("wrote benches/offset.cir")


def standby():
    # PD held for 14 cycles: the clock runs over cycles 2 to 8, stays low over 8 to 13, and runs again for the wake-up
    held, still = 14, (8, 13)
    plan = power_down(held) + [cycle(op=("read", 0, 1)), cycle(op=("read", 1, 0))]
    sources, schedule = controls(plan, clock_held=still, release=PD_FALL_EARLY)
    stop = len(plan) * PERIOD
    running = (2 * PERIOD, still[0] * PERIOD)
    quiet = ((still[0] + 1) * PERIOD, still[1] * PERIOD)
    held_span = f"from={running[0]:.0f}n to={quiet[1]:.0f}n"
    release = held * PERIOD + PD_FALL_EARLY

    # Average the macro's supplies over whole cycles, with the clock running and with it held low;
    # the array, bench drivers and reference only with the clock running
    span = f"from={running[0]:.0f}n to={running[1]:.0f}n"
    averages = [f"meas tran {source}_clock avg i({source}) {span}" for source in ("vdda", "vbench", "vddr")]
    for label, (start, end) in (("clock", running), ("still", quiet)):
        span = f"from={start:.0f}n to={end:.0f}n"
        averages += [f"meas tran {source}_{label} avg i({source}) {span}" for source in ("vdd", "viref")]
        averages += [f"let i_vdd_{label}_na = -vdd_{label}*1e9",
                     f"let i_iref_{label}_na = viref_{label}*1e9",
                     f"let idd_{label}_na = i_vdd_{label}_na + i_iref_{label}_na"]
    body = [*includes(False), "", *periphery(), "", *sources, "", *macro(False), "",
            ".control",
            f"save {probes(False)} v(vdd) i(vdd) i(viref) i(vdda) i(vbench) i(vddr) v(iref) v(ready) v(xdut.vdds) v(clk) v(xdut.seq_rst_n)",
            f"tran 20p {stop:.0f}n",
            *averages,
            f"meas tran iref_pin_max max v(iref) {held_span}",
            f"meas tran ready_pd_max max v(ready) {held_span}",
            f"meas tran vdds_pd avg v(xdut.vdds) {held_span}",
            f"meas tran clk_still_max max v(clk) from={quiet[0]:.0f}n to={quiet[1]:.0f}n",
            "* READY at the pin by the first rising edge after the release",
            f"meas tran ready_woken find v(ready) at={(held + 1) * PERIOD:.1f}n",
            "* sequencer reset release after the CLK edge that launched PD's fall, for the flow's SDC",
            f"meas tran clk_launch when v(clk)={{vdd/2}} rise=1 from={held * PERIOD - 1:.0f}n",
            f"meas tran rst_release when v(xdut.seq_rst_n)={{vdd/2}} rise=1 from={release:.1f}n",
            "let release_ns = (rst_release - clk_launch)*1e9",
            "* the larger of the two averages is the figure",
            "let idd_na = (idd_clock_na + idd_still_na + abs(idd_clock_na - idd_still_na))/2",
            "* array, bench drivers and reference, outside the macro's figure",
            "let i_vdda_na = -vdda_clock*1e9",
            "let i_vbench_na = -vbench_clock*1e9",
            "let i_vddr_na = -vddr_clock*1e9",
            "let iref_headroom_mv = (v(vdd)[0] - iref_pin_max)*1e3",
            "let ready_pd_mv = ready_pd_max*1e3",
            "let ready_frac = ready_woken/v(vdd)[0]",
            "print idd_na idd_clock_na idd_still_na i_vdd_clock_na i_iref_clock_na i_vdd_still_na i_iref_still_na",
            "print i_vdda_na i_vbench_na i_vddr_na iref_pin_max iref_headroom_mv ready_pd_mv vdds_pd clk_still_max ready_frac",
            "print release_ns",
            f"write standby.raw {probes(False)} i(vdd) v(xdut.vdds) v(xdut.seq_rst_n) v(clk)",
            ".endc"]
    write("standby", "* standby: power-down current from a settled operating point, clock running and held, then a wake-up read", body, schedule)


def energy():
    rows = 4
    pattern = [row % 2 == 0 for row in range(rows)]
    plan = power_down() + [cycle(op=("write", row, int(pattern[row]))) for row in range(rows)]
    reads = [cycle(op=("read", row % rows, int(pattern[row % rows]))) for row in range(12)]
    counted_from = len(plan) + 2
    plan += reads
    sources, schedule = controls(plan)
    stop = len(plan) * PERIOD
    start, count = counted_from * PERIOD, len(plan) - counted_from
    body = [*includes(False), "", *periphery(), "", *sources, "", *macro(False), "",
            ".control",
            f"save {probes(False)} v(vdd) v(vddr) i(vdd) i(viref)",
            f"tran 20p {stop:.0f}n",
            f"meas tran charge_vdd integ i(vdd) from={start:.0f}n to={stop:.0f}n",
            f"meas tran charge_iref integ i(viref) from={start:.0f}n to={stop:.0f}n",
            f"let energy_pj = (-charge_vdd*v(vdd)[0] + charge_iref*v(vddr)[0])*1e12/{count}",
            f"let reads_counted = {count}",
            "print energy_pj reads_counted",
            f"write energy.raw {probes(False)}",
            ".endc"]
    write("energy", "* energy: wake, write, then steady reads at 100 MHz", body, schedule)


def flattened_analog(supplies):
    """sa_analog's instances at deck level, each block on its own supply source, for a current breakdown."""
    text = (BENCHES.parent / "spice" / "sa_analog.spice").read_text()
    head, *lines = text.split(".subckt sa_analog", 1)[1].split(".ends", 1)[0].strip().split("\n")
    ports = head.split()
    nets = {"VSS": "0", **{port: port.lower() for port in ports if port not in ("VDD", "VSS")}}
    body = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        block = words[-1].removeprefix("sa_")
        nodes = [f"vdd_{block}" if node == "VDD" else nets.get(node, node) for node in words[1:-1]]
        if "VDD" in words[1:-1]:
            supplies.append(block)
        body.append(" ".join([words[0], *nodes, words[-1]]))
    return body


def bias_start():
    # Release at the end of the launch window, then precharge only, so nothing but the bias moves
    plan = power_down() + [cycle(op=("precharge", 0, 0)) for _ in range(5)]
    sources, _ = controls(plan)
    stop = len(plan) * PERIOD
    release = PERIOD + PD_FALL
    early = release + EDGE / 2 + BIAS_BUDGET_NS
    settled = (stop - 5, stop - 1)
    core = "xdut.xana.xcore_"  # the analog top is extracted flat, so the core's nets carry its instance name
    body = [*includes(False), "", *periphery(), "", *sources, "", *macro(False), "",
            ".control",
            f"save v(pd) v(vdd) v(iref) i(viref) v(xdut.xana.vbn) v(xdut.xana.vbc) v({core}pre_p) v({core}pre_n)",
            f"tran 10p {stop:.0f}n",
            "* tail current seen at the loads, and the current entering IREF",
            f"let drop = 2*v(vdd) - v({core}pre_p) - v({core}pre_n)",
            f"meas tran drop_early find drop at={early:.3f}n",
            f"meas tran drop_settled avg drop from={settled[0]:.0f}n to={settled[1]:.0f}n",
            f"meas tran iref_early find i(viref) at={early:.3f}n",
            f"meas tran iref_settled avg i(viref) from={settled[0]:.0f}n to={settled[1]:.0f}n",
            f"meas tran vbn_early find v(xdut.xana.vbn) at={early:.3f}n",
            f"meas tran vbn_settled avg v(xdut.xana.vbn) from={settled[0]:.0f}n to={settled[1]:.0f}n",
            f"meas tran vbc_early find v(xdut.xana.vbc) at={early:.3f}n",
            f"meas tran vbc_settled avg v(xdut.xana.vbc) from={settled[0]:.0f}n to={settled[1]:.0f}n",
            "let tail_error_pct = 100*abs(drop_early/drop_settled - 1)",
            "let iref_error_pct = 100*abs(iref_early/iref_settled - 1)",
            "let vbn_error_mv = 1000*(vbn_early - vbn_settled)",
            "let vbc_error_mv = 1000*(vbc_early - vbc_settled)",
            "print tail_error_pct iref_error_pct vbn_error_mv vbc_error_mv",
            "* the current entering IREF in each of the first 5 ns after PD's fall, for the datasheet",
            *[f"meas tran iref_at_{k} find i(viref) at={release + EDGE / 2 + k:.3f}n" for k in range(1, 6)],
            *[f"let iref_{k}ns_ua = 1e6*iref_at_{k}" for k in range(1, 6)],
            "let iref_settled_ua = 1e6*iref_settled",
            "print " + " ".join(f"iref_{k}ns_ua" for k in range(1, 6)) + " iref_settled_ua",
            ".endc"]
    write("bias_start", f"* bias_start: tail current and bias {BIAS_BUDGET_NS:g} ns after PD's fall against their settled values", body)


def standby_breakdown():
    held = 6
    plan = [cycle(pd=True) for _ in range(held)]
    sources, _ = controls(plan)
    stop = len(plan) * PERIOD
    supplies = []
    analog = flattened_analog(supplies)
    measures = [f"meas tran {block}_avg avg i(vdd_{block}) from={2 * PERIOD:.0f}n to={stop:.0f}n" for block in supplies]
    prints = [f"let {block}_na = -{block}_avg*1e9" for block in supplies]
    body = [*includes(False), "", *periphery(), "", *sources, "",
            "* sa_analog's blocks one by one, each on its own supply",
            *[f"vdd_{block} vdd_{block} 0 {{vdd}}" for block in supplies],
            *analog,
            "xseq clk seq_rst_n seq_ready seq_hold vdds 0 wake_seq",
            "cdout dout 0 10f",
            "cready ready 0 5f",
            "",
            ".control",
            f"tran 20p {stop:.0f}n",
            *measures,
            f"meas tran iref_avg avg i(viref) from={2 * PERIOD:.0f}n to={stop:.0f}n",
            *prints,
            "let iref_na = iref_avg*1e9",
            "print " + " ".join(f"{block}_na" for block in supplies) + " iref_na",
            ".endc"]
    write("standby_breakdown", "* standby_breakdown: power-down current of each block on its own supply", body)


if __name__ == "__main__":
    wake_read()
    delay()
    reference_start()
    analog_read()
    offset()
    standby()
    standby_breakdown()
    bias_start()
    energy()
