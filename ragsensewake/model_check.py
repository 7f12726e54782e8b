"""Model fit from block simulations, and the model against the transistors"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import SPICEINIT, Error, command, raw
from .measure import MeasureError, MissingEdge, crossing, value_at, window
from .offset import ERROR_LINE, NUMBER, header_vdd
from .reads import FAILING_NS, MEASURED, SETTLE, Bench, read_schedule

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = ("rtl/wake_seq.sv", "rtl/sa_model.sv", "rtl/model_check_tb.sv")
JUDGED_SPLIT_V = 0.060
FIT_READS = 8
FIT_FIRST_SAE_NS = 26.0
PERIOD_NS = 10.0
AWAKE_SPAN = (22e-9, 25e-9)
SAE_HIGH = 3.4e-9
FIT_RESIDUAL = 0.10
V_SAT_GRID = np.geomspace(0.02, 2.0, 241)

# Tail current after the release: fit span, settled span before the last read's SAE, search grids
BIAS_FIT_NS = 15.0
BIAS_SETTLED_SPAN = (95.0e-9, 95.9e-9)
BIAS_STEP_NS = 0.02
BIAS_START_STEP_NS = 0.05
BIAS_TAU_GRID = np.geomspace(0.05, 10.0, 81)
EXCESS_TAU_GRID = np.geomspace(0.5, 50.0, 41)
BIAS_RESIDUAL = 0.25


class FitError(Error):
    """A block simulation gave no parameter, or the fit does not hold."""


# Decks that this bench simulates, each with the cells of its cell list
PREAMP_DECK, CORE_DECK, DELAY_DECK = "benches/model_preamp.cir", "benches/model_core.cir", "benches/delay.sp"
DECKS = (PREAMP_DECK, CORE_DECK, DELAY_DECK)


def report(message):
    print(f"model_check: {message}", file=sys.stderr, flush=True)


# ngspice runs

def run_ngspice(name, lines, directory):
    """Write NAME.cir from its lines, run it in batch mode and return its output."""
    deck = directory / f"{name}.cir"
    deck.write_text("\n".join(lines) + "\n")
    (directory / ".spiceinit").write_text(SPICEINIT)
    report(f"running ngspice on {deck.name}")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    except FileNotFoundError:
        raise Error("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise Error(f"ngspice exited with status {result.returncode} on {deck.name}; see {name}.log")
    for text in output.splitlines():
        if ERROR_LINE.search(text):
            raise Error(f"ngspice error on {deck.name}: {text.strip()}")
    return output


def body_deck(title, header, netlist, body):
    """A deck of the signoff header and netlist, then a body file of the project."""
    return [title, f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"',
            f'.include "{(ROOT / body).resolve()}"', ".end"]


def printed(output, name):
    """The value of 'name = number' in ngspice's output, which must be printed exactly once."""
    values = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})\s*$", output, re.IGNORECASE | re.MULTILINE)
    if len(values) != 1:
        raise FitError(f"expected one value of {name} in the output, found {len(values)}")
    return float(values[0])


# Preamplifier gain and pole

def fit_preamp(header, netlist, directory):
    output = run_ngspice("model_preamp", body_deck("model_preamp", header, netlist, PREAMP_DECK),
                         directory)
    gain = printed(output, "gain")
    tau_ns = printed(output, "tau_pre_ns")
    if not 1.0 < gain < 20.0:
        raise FitError(f"preamplifier gain {gain:.3f} from the DC sweep is outside 1 to 20")
    if not 0.0 < tau_ns < 5.0:
        raise FitError(f"preamplifier time constant {tau_ns:.4f} ns is outside 0 to 5 ns")
    return gain, tau_ns


# StrongARM, control and output terms

def output_terms(waves, vdd):
    """Output latch alone: bench edge on S_B or R_B to DOUT, rising and falling."""
    time = raw.vector(waves, "time")
    half = vdd / 2
    try:
        set_edge = crossing(time, raw.vector(waves, "v(sb)"), half, "fall")
        reset_edge = crossing(time, raw.vector(waves, "v(rb)"), half, "fall")
        dout = raw.vector(waves, "v(dout_alone)")
        rise = crossing(time, dout, half, "rise", after=set_edge, before=set_edge + 2e-9) - set_edge
        fall = crossing(time, dout, half, "fall", after=reset_edge, before=reset_edge + 2e-9) - reset_edge
    except MissingEdge as missing:
        raise FitError(f"output latch alone: {missing}") from None
    return rise, fall


def core_reads(waves, vdd):
    """Control time, clock to DOUT and split of each read of the core deck."""
    time = raw.vector(waves, "time")
    wave = {name: raw.vector(waves, f"v({name})") for name in ("sae", "sae_int", "bl", "blb", "latp", "latn", "dout")}
    half = vdd / 2
    reads = []
    for index in range(FIT_READS):
        nominal = (FIT_FIRST_SAE_NS + index * PERIOD_NS) * 1e-9
        try:
            sae = crossing(time, wave["sae"], half, "rise", after=nominal - 0.5e-9, before=nominal + 0.5e-9)
            clock = crossing(time, wave["sae_int"], half, "rise", after=sae, before=sae + SAE_HIGH)
            split = value_at(time, wave["bl"], sae) - value_at(time, wave["blb"], sae)
            falling, holding = ("latn", "latp") if split > 0 else ("latp", "latn")
            fall = crossing(time, wave[falling], half, "fall", after=clock, before=sae + SAE_HIGH)
            settled = sae + SAE_HIGH
            if not (value_at(time, wave[holding], settled) > half > value_at(time, wave[falling], settled)):
                raise FitError(f"read {index + 1}: the StrongARM outputs have not parted {SAE_HIGH * 1e9:g} ns after SAE")
            edge = "rise" if split > 0 else "fall"
            output = crossing(time, wave["dout"], half, edge, after=clock, before=sae + SAE_HIGH)
        except MissingEdge as missing:
            raise FitError(f"read {index + 1} of the core deck: {missing}") from None
        reads.append({"split": split, "control": clock - sae, "to_dout": output - clock, "edge": edge})
    return reads


def fit_regeneration(splits, decisions, gain):
    """t0 (ns), tau_r (ns), v_sat (V) and the worst relative residual of
    t = t0 + tau_r ln(v_sat / imbalance), imbalance = v_sat tanh(A |v| / v_sat),
    from splits in volts and decision times in ns; v_sat is searched on a grid."""
    splits = np.abs(np.asarray(splits, dtype=float))
    decisions = np.asarray(decisions, dtype=float)
    if splits.shape != decisions.shape or len(splits) < 3 or len(set(splits.round(6))) < 3:
        raise FitError(f"the fit needs three or more distinct splits, got {len(set(splits.round(6)))}")
    if not (np.all(np.isfinite(splits)) and np.all(np.isfinite(decisions))):
        raise FitError("a split or decision time is not a number")
    if splits.min() < 5e-3 or splits.max() > 35e-3:
        raise FitError(f"fit splits run from {splits.min() * 1e3:.2f} to {splits.max() * 1e3:.2f} mV, "
                       "not within 5 to 35 mV")
    if decisions.min() <= 0:
        raise FitError(f"a decision time of {decisions.min():.4f} ns is not positive")

    # Regress on ln(imbalance) for each v_sat and keep the closest
    best = None
    for saturation in V_SAT_GRID:
        imbalance = np.log(saturation * np.tanh(gain * splits / saturation))
        slope, intercept = np.polyfit(imbalance, decisions, 1)
        residual = float(np.max(np.abs(decisions - (intercept + slope * imbalance)) / decisions))
        if slope < 0 and (best is None or residual < best[0]):
            best = (residual, saturation, -slope, intercept)
    if best is None:
        raise FitError("the decision time does not fall with the split")
    worst, saturation, tau_regen_ns, intercept = best
    if worst > FIT_RESIDUAL:
        raise FitError(f"the regeneration fit misses a decision time by {worst * 100:.1f}%, "
                       f"more than {FIT_RESIDUAL * 100:g}%")
    return intercept - tau_regen_ns * math.log(saturation), tau_regen_ns, saturation, worst


def fit_bias(time, pd, pre_p, pre_n, vdd):
    """Start (ns), rise time constant (ns), excess (fraction), its decay (ns) and the rms residual of
    the preamplifier's tail current after PD falls, fitted as 0 before the start and
    (1 - exp(-x / tau)) (1 + excess exp(-x / tau_e)) after it, x being the time since the start.
    The current is taken at the loads, 2 VDD - pre_p - pre_n, over its settled value."""
    try:
        released = crossing(time, pd, vdd / 2, "fall")
        drop = 2 * vdd - np.asarray(pre_p, dtype=float) - np.asarray(pre_n, dtype=float)
        span, values = window(time, drop, *BIAS_SETTLED_SPAN)
        settled = np.trapezoid(values, span) / (span[-1] - span[0])
        span, values = window(time, drop, released, released + BIAS_FIT_NS * 1e-9)
    except MeasureError as error:
        raise FitError(f"tail current after the release: {error}") from None
    if not settled > 0.01 * vdd:
        raise FitError(f"the preamplifier's loads drop {settled * 1e3:.2f} mV once settled, so no tail current flows")

    # Resample the fraction on a uniform grid
    since = np.arange(0.0, BIAS_FIT_NS + BIAS_STEP_NS / 2, BIAS_STEP_NS)
    fraction = np.interp(since, (span - released) * 1e9, values / settled)
    if not np.all(np.isfinite(fraction)):
        raise FitError("the tail current after the release is not a finite waveform")
    if not np.any(fraction >= 0.5):
        raise FitError(f"the tail current never reaches half its settled value within {BIAS_FIT_NS:g} ns of the release")

    # Search the start and both time constants; the excess is linear in the rest, so solve it
    best = None
    for start in np.arange(0.0, BIAS_FIT_NS / 2, BIAS_START_STEP_NS):
        running = np.clip(since - start, 0.0, None)
        rises = 1.0 - np.exp(-running[None, :] / BIAS_TAU_GRID[:, None])
        shifted = np.exp(-running[None, :] / EXCESS_TAU_GRID[:, None]) * (running > 0)
        basis = rises[:, None, :] * shifted[None, :, :]
        target = fraction[None, None, :] - rises[:, None, :]
        norm = np.sum(basis * basis, axis=2)
        excess = np.divide(np.sum(basis * target, axis=2), norm, out=np.zeros_like(norm), where=norm > 0)
        errors = np.mean((target - excess[:, :, None] * basis) ** 2, axis=2)
        rise_index, decay_index = np.unravel_index(int(np.argmin(errors)), errors.shape)
        error = float(errors[rise_index, decay_index])
        if best is None or error < best[0]:
            best = (error, float(start), rise_index, decay_index, float(excess[rise_index, decay_index]))
    error, start, rise_index, decay_index, excess = best
    residual = math.sqrt(error)
    if rise_index in (0, len(BIAS_TAU_GRID) - 1) or start >= BIAS_FIT_NS / 2 - BIAS_START_STEP_NS:
        raise FitError(f"the tail current's fit ends on the edge of its search (start {start:.2f} ns, "
                       f"tau {BIAS_TAU_GRID[rise_index]:.3f} ns)")
    if residual > BIAS_RESIDUAL:
        raise FitError(f"the tail current's fit misses by {residual * 100:.1f}% rms of its settled value, "
                       f"more than {BIAS_RESIDUAL * 100:g}%")
    return start, float(BIAS_TAU_GRID[rise_index]), excess, float(EXCESS_TAU_GRID[decay_index]), residual


def fit_core(header, netlist, directory, vdd, gain):
    run_ngspice("model_core", body_deck("model_core", header, netlist, CORE_DECK), directory)
    waves = raw.read(directory / "model_core.raw")
    out_rise, out_fall = output_terms(waves, vdd)
    reads = core_reads(waves, vdd)

    # Take the decision as the output latch sees it: clock to DOUT, less the latch's own delay.
    # The StrongARM output's own VDD/2 crossing comes early at small splits, while both outputs
    # still fall together, so it marks no decision.
    for read in reads:
        read["decision"] = read["to_dout"] - (out_rise if read["edge"] == "rise" else out_fall)
        report(f"split {read['split'] * 1e3:+7.2f} mV: control {read['control'] * 1e9:.4f} ns, "
               f"clock to DOUT {read['to_dout'] * 1e9:.4f} ns, decision {read['decision'] * 1e9:.4f} ns")

    splits = np.array([abs(read["split"]) for read in reads])
    decisions = np.array([read["decision"] * 1e9 for read in reads])
    t0_ns, tau_regen_ns, saturation, worst = fit_regeneration(splits, decisions, gain)
    report(f"fit: v_sat {saturation * 1e3:.1f} mV, tau_r {tau_regen_ns:.4f} ns, t0 {t0_ns:.4f} ns, "
           f"worst residual {worst * 100:.2f}%")

    # Fit the tail current and time the reset release after PD falls
    time = raw.vector(waves, "time")
    pd = raw.vector(waves, "v(pd)")
    bias_start_ns, tau_bias_ns, excess, tau_excess_ns, bias_residual = fit_bias(
        time, pd, raw.vector(waves, "v(xcore.pre_p)"), raw.vector(waves, "v(xcore.pre_n)"), vdd)
    report(f"fit: tail current from {bias_start_ns:.2f} ns after the release, tau {tau_bias_ns:.4f} ns, "
           f"excess {excess * 100:+.1f}% decaying with {tau_excess_ns:.2f} ns, "
           f"rms residual {bias_residual * 100:.1f}% of its settled value")
    try:
        released = crossing(time, pd, vdd / 2, "fall")
        reset_up = crossing(time, raw.vector(waves, "v(seq_rst_n)"), vdd / 2, "rise", after=released)
    except MissingEdge as missing:
        raise FitError(f"power-down release in the core deck: {missing}") from None

    # Average the supply and IREF currents while awake, before the first read
    span = AWAKE_SPAN[1] - AWAKE_SPAN[0]
    supply = np.trapezoid(*reversed(window(time, raw.vector(waves, "i(vdd)"), *AWAKE_SPAN))) / span
    reference = np.trapezoid(*reversed(window(time, raw.vector(waves, "i(viref)"), *AWAKE_SPAN))) / span
    active_ua = (reference - supply) * 1e6

    return {
        "T0_NS": t0_ns,
        "TAU_REGEN_NS": tau_regen_ns,
        "V_SAT_V": saturation,
        "T_CTRL_NS": float(np.mean([read["control"] for read in reads])) * 1e9,
        "T_OUT_RISE_NS": out_rise * 1e9,
        "T_OUT_FALL_NS": out_fall * 1e9,
        "T_RELEASE_NS": (reset_up - released) * 1e9,
        "T_BIAS_START_NS": bias_start_ns,
        "TAU_BIAS_NS": tau_bias_ns,
        "BIAS_EXCESS": excess,
        "TAU_EXCESS_NS": tau_excess_ns,
        "I_ACTIVE_UA": active_ua,
    }


# Transistor path at the judged split

def release_wake(bench, read):
    """PD's fall to DOUT's edge for a read in the release cycle, in ns, or FAILING_NS for a wrong read."""
    if read.sae is None:
        return FAILING_NS
    try:
        released = bench.release(read.sae)
    except MissingEdge:
        raise Error(f"PD does not fall before the read at {read.row.sae_ns:g} ns") from None
    if read.sae - released > PERIOD_NS * 1e-9:
        raise Error(f"the read at {read.row.sae_ns:g} ns comes {(read.sae - released) * 1e9:.3f} ns after PD's fall, "
                    "so it is not in the release cycle")
    if not read.correct:
        return FAILING_NS
    try:
        return (bench.dout_edge(read, read.sae + SETTLE) - released) * 1e9
    except MissingEdge:
        return FAILING_NS


def transistor_path(header, netlist, directory, vdd):
    """Delay of each polarity and the wake-up of the release-cycle read, from the delay bench
    itself with the signoff netlist."""
    deck = (ROOT / DELAY_DECK).read_text().replace("$ROOT", str(ROOT)).splitlines()
    split_line = [text for text in deck if re.match(r"^\s*\.param\s+split\s*=", text, re.IGNORECASE)]
    if split_line != [f".param split={JUDGED_SPLIT_V:g}"]:
        raise Error(f"{DELAY_DECK} must set .param split={JUDGED_SPLIT_V:g}, found {split_line}")
    lines = ["model_path: the delay bench at the judged split",
             f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"', *deck[1:]]
    run_ngspice("model_path", lines, directory)
    waves = raw.read(directory / "delay.raw")
    names = {"sae": "v(sae)", "pd": "v(pd)", "bl": "v(bl)", "blb": "v(blb)", "dout": "v(dout)",
             "lat_p": "v(xdut.xana.latp)", "lat_n": "v(xdut.xana.latn)"}
    bench = Bench(waves, names, vdd)
    delays = {}
    wake_ns = None
    for row in read_schedule(ROOT / "benches/delay.schedule.csv"):
        if row.kind not in MEASURED:
            continue
        read = bench.judge(row)
        if wake_ns is None:
            wake_ns = release_wake(bench, read)
        if not read.correct:
            report(f"transistor read of {row.expected} at {row.sae_ns:g} ns is wrong: {read.problem}")
            delays[row.expected] = FAILING_NS
            continue
        try:
            delays[row.expected] = (bench.dout_edge(read, read.sae + SETTLE) - read.sae) * 1e9
        except MissingEdge:
            delays[row.expected] = FAILING_NS
    if sorted(delays) != [0, 1]:
        raise Error("the delay schedule gave no read of each polarity")
    return delays[1], delays[0], wake_ns


# Model run in Icarus

def run_model(parameters, directory, vdd):
    binary = directory / "model_check.vvp"
    overrides = [f"-Pmodel_check_tb.{name}={value:.6g}" for name, value in parameters.items()]
    overrides += [f"-Pmodel_check_tb.VDD_V={vdd:.6g}", f"-Pmodel_check_tb.SPLIT_V={JUDGED_SPLIT_V:g}"]
    compile_command = ["iverilog", "-g2012", "-Wall", "-s", "model_check_tb", *overrides, "-o", str(binary),
                       *[str(ROOT / source) for source in MODEL_SOURCES]]
    report("compiling the model in Icarus")
    try:
        result = subprocess.run(compile_command, capture_output=True, text=True)
        if result.returncode != 0:
            raise Error(f"iverilog failed: {(result.stdout + result.stderr).strip()}")
        result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=directory)
    except FileNotFoundError as missing:
        raise Error(f"{missing.filename} is not on PATH") from None
    output = result.stdout + result.stderr
    (directory / "model_check_tb.log").write_text(output)
    if result.returncode != 0:
        raise Error(f"vvp exited with status {result.returncode}; see model_check_tb.log")
    for text in output.splitlines():
        if text.startswith("FAIL"):
            report(f"model: {text}")
    try:
        rise, fall, wake, failures = (printed(output, name)
                                      for name in ("model_rise_ns", "model_fall_ns", "model_wake_ns", "failures"))
    except FitError as error:
        raise Error(f"the model run printed no delay ({error})") from None
    return rise, fall, wake, int(failures)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ragsensewake.model_check",
                                     description="Fit the model from block simulations and compare it with the transistors.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="default $SIGNOFF_HEADER")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="default $SIGNOFF_NETLIST")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="default $SIGNOFF_DIR")
    options = parser.parse_args(argv)
    for name in ("header", "netlist", "dir"):
        if not getattr(options, name):
            raise Error(f"no {name}: pass --{name} or set SIGNOFF_{name.upper()}")
    for name in ("header", "netlist"):
        if not Path(getattr(options, name)).is_file():
            raise Error(f"{name} file {getattr(options, name)} does not exist")
    directory = Path(options.dir).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    vdd = header_vdd(options.header)
    if vdd is None:
        raise Error(f"the header {options.header} has no '.param vdd='")

    # Fit the blocks
    gain, tau_pre_ns = fit_preamp(options.header, options.netlist, directory)
    parameters = {"GAIN": gain, "TAU_PRE_NS": tau_pre_ns}
    parameters.update(fit_core(options.header, options.netlist, directory, vdd, gain))
    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.5g}")

    # Compare at the judged split
    model_rise, model_fall, model_wake, failures = run_model(parameters, directory, vdd)
    transistor_rise, transistor_fall, transistor_wake = transistor_path(options.header, options.netlist,
                                                                        directory, vdd)
    errors = [abs(model - transistor) / transistor * 100
              for model, transistor in ((model_rise, transistor_rise), (model_fall, transistor_fall))]
    wake_error = abs(model_wake - transistor_wake) / transistor_wake * 100
    print(f"model_rise_ns = {model_rise:.4f}")
    print(f"model_fall_ns = {model_fall:.4f}")
    print(f"transistor_rise_ns = {transistor_rise:.4f}")
    print(f"transistor_fall_ns = {transistor_fall:.4f}")
    print(f"model_failures = {failures}")
    print(f"model_delay_ns = {max(model_rise, model_fall):.4f}")
    print(f"transistor_delay_ns = {max(transistor_rise, transistor_fall):.4f}")
    print(f"delay_error_pct = {max(errors):.3f}")
    print(f"model_wake_ns = {model_wake:.4f}")
    print(f"transistor_wake_ns = {transistor_wake:.4f}")
    print(f"wake_error_pct = {wake_error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(command(main, "model_check"))
