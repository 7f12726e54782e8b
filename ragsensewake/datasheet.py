"""Datasheet generator"""

import argparse
import csv
import datetime
import fnmatch
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import Error, command, raw
from .measure import MeasureError, crossing, crossings, value_at, window, worst

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/datasheet.toml"
CONFIGS = {"ragsensewake": "signoff/ragsensewake.toml", "sa_analog": "signoff/sa_analog.toml",
           "sa_core": "signoff/sa_core.toml"}
PENDING = "signoff/pending"
TOP = "spice/ragsensewake.spice"
LAYOUT_PICTURES = {"sa_analog": "doc/sa_analog_layout.png", "sa_core": "doc/sa_core_layout.png"}
ANALOG_GDS = "build/gds/sa_analog.gds"
REMEDY = "make test"
GENERATOR = "python3 -m ragsensewake.datasheet (make datasheet)"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
FAILING_NS = 1000.0
TAIL_BUDGET = 4.5e-9
TAIL_SETTLED = (5e-9, 1e-9)

SPLITS_MV = (10, 20, 40, 60, 100, 200)
SPLIT_CORNERS = (("tt", 27), ("ss_cold", 85), ("ff_hot", 85))
SWEEPS = {
    **{f"delay_{corner}": ["delay_sweep", "--corner", corner,
                           "--at", "split=" + ",".join(f"{split / 1000:g}" for split in SPLITS_MV),
                           "--at", f"temp={temp}"]
       for corner, temp in SPLIT_CORNERS},
    "wake_trace": ["wake_trace", "--corner", "tt"],
    "standby_breakdown": ["standby_breakdown", "--corner", "ff_hot"],
    "input_cap": ["input_cap", "--corner", "tt"],
    "preamp_noise": ["preamp_noise", "--corner", "tt"],
}

# Current entering IREF after PD's fall, as the bias_start bench prints it
REFERENCE_FIGURES = (*(f"iref_{k}ns_ua" for k in range(1, 6)), "iref_settled_ua")

# Benches whose figures come from no transistor netlist
NON_TRANSISTOR = {"logic_bench": "RTL", "logic_flow": "flow"}

# Power-down breakdown, in the deck's print order
BLOCKS = (("bias_na", "sa_bias"), ("precharge_na", "sa_precharge"), ("core_na", "sa_core"),
          ("srlatch_na", "sa_srlatch"), ("ctrl_na", "sa_ctrl with the sequencer on VDDS"),
          ("iref_na", "IREF pin"))

PORTS = {
    "VDD": ("supply", "1.62 to 1.98 V"),
    "VSS": ("supply", "Ground"),
    "BL": ("inout", "Bitline, precharged to VDD, left floating in power-down"),
    "BLB": ("inout", "Complementary bitline, as BL"),
    "IREF": ("input", "10 uA reference current into the macro, opened in power-down"),
    "CLK": ("input", "100 MHz clock, used only by the wake-up sequencer"),
    "PD": ("input", "Power-down, active high, launched within 1 ns after a rising CLK edge"),
    "PCH": ("input", "Precharge request, active high"),
    "SAE": ("input", "Sense enable, active high"),
    "DOUT": ("output", "Read data, high when BL is above BLB, held between reads, low in power-down"),
    "READY": ("output", "Rises at the falling CLK edge of the release cycle, low while PD is high. Reads do not "
                        "wait for it"),
}


class DatasheetError(Error):
    """An input of the datasheet that is missing, garbled or inconsistent."""


# Printed figures

def printed(path):
    """Lines 'name = number' of a log, each name with its list of values in order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such log")
    pattern = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", re.IGNORECASE)
    found = {}
    for text in path.read_text(errors="replace").splitlines():
        match = pattern.match(text)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def one(figures, name, source):
    """The single finite value printed under name."""
    values = figures.get(name, [])
    if len(values) != 1:
        raise DatasheetError(f"{source}: expected one value of {name}, found {len(values)}")
    if not math.isfinite(values[0]):
        raise DatasheetError(f"{source}: {name} is {values[0]}")
    return values[0]


# Statistics

def statistics(values):
    """Mean and sample standard deviation (n - 1) of at least two finite values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasureError(f"need at least two values for a sigma, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values hold NaN or infinite entries")
    return float(np.mean(values)), float(np.std(values, ddof=1))


# Per-sample offsets

def sample_offsets(folder, corner="tt", expected=None):
    """{sample: offset in mV} from the offset bench's command.log of every mismatch sample."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no offset run folder")
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    offsets = {}
    for run in sorted(folder.iterdir()):
        match = pattern.match(run.name)
        if not (match and run.is_dir()):
            continue
        log = run / "command.log"
        values = printed(log).get("offset_mv", [])
        if len(values) != 1 or not math.isfinite(values[0]):
            raise DatasheetError(f"{log}: expected one finite offset_mv, found {values}")
        offsets[int(match.group(1))] = values[0]
    if not offsets:
        raise DatasheetError(f"{folder}: no {corner}_sample_N folders")
    if sorted(offsets) != list(range(1, len(offsets) + 1)):
        raise DatasheetError(f"{folder}: samples {sorted(offsets)} are not numbered 1 to {len(offsets)}")
    if expected is not None and len(offsets) != expected:
        raise DatasheetError(f"{folder}: {len(offsets)} samples, the row asks for {expected}")
    return offsets


# Input capacitance

def capacitance(t, v, i, start, stop):
    """Charge into a node over [start, stop], less the current at start, divided by its voltage change."""
    times, current = window(t, i, start, stop)
    charge = float(np.trapezoid(current - current[0], times))
    swing = value_at(t, v, stop) - value_at(t, v, start)
    if abs(swing) < 1e-6:
        raise MeasureError(f"the node moves only {swing * 1e3:.4f} mV between the window's ends")
    farads = charge / swing
    if not farads > 0:
        raise MeasureError(f"charge {charge:.4g} C and swing {swing * 1e3:.3f} mV have opposite signs, "
                           "so the current is not the one into the node")
    return farads


def step_windows(t, v, lead=0.1e-9, span=1.8e-9):
    """(start, stop) around every falling step of v, ending before the next rise."""
    low, high = float(np.min(v)), float(np.max(v))
    if high - low < 1e-3:
        raise MeasureError(f"the node has no step (it spans {(high - low) * 1e3:.3f} mV)")
    level = (low + high) / 2
    falls = crossings(t, v, level, "fall")
    rises = crossings(t, v, level, "rise")
    windows = []
    for fall in falls:
        later = rises[rises > fall]
        stop = min(fall + span, later[0] - lead) if len(later) else fall + span
        if stop > t[-1]:
            raise MeasureError(f"the step at {fall * 1e9:.2f} ns has no settled end inside the waveform")
        windows.append((fall - lead, stop))
    return windows


def input_capacitance(path, vdd):
    """{(line, state): farads} from the input_cap bench's raw file."""
    waves = raw.read(path)
    t = raw.vector(waves, "time")
    pd = raw.vector(waves, "v(pd)")
    pch_n = raw.vector(waves, "v(xdut.xana.pch_n)")
    sae = raw.vector(waves, "v(sae)")
    ready = raw.vector(waves, "v(ready)")
    found = {}
    for line in ("bl", "blb"):
        node = raw.vector(waves, f"v({line})")
        current = raw.vector(waves, f"i(vi{line})")
        for start, stop in step_windows(t, node):

            # Name the state, and hold the read state to its definition
            if all(value_at(t, pd, time) > 0.9 * vdd for time in (start, stop)):
                state = "power-down"
            elif all(value_at(t, pd, time) < 0.1 * vdd for time in (start, stop)):
                state = "read"
                _, precharge = window(t, pch_n, start, stop)
                _, enable = window(t, sae, start, stop)
                _, woken = window(t, ready, start, stop)
                if min(precharge) < 0.9 * vdd or max(enable) > 0.1 * vdd or min(woken) < 0.9 * vdd:
                    raise MeasureError(f"{line} step at {start * 1e9:.2f} ns: not in the read state "
                                       "(precharge off, SAE low, READY high)")
            else:
                raise MeasureError(f"{line} step at {start * 1e9:.2f} ns: PD changes inside the window")
            if (line, state) in found:
                raise MeasureError(f"two {state} steps of {line}")
            found[(line, state)] = capacitance(t, node, current, start, stop)
    missing = {(line, state) for line in ("bl", "blb") for state in ("power-down", "read")} - set(found)
    if missing:
        raise MeasureError(f"no step for {', '.join(f'{line} in {state}' for line, state in sorted(missing))}")
    return found


# Noise

def noise_rms(frequency, density, low=None, high=None):
    """RMS of a noise density (per root hertz) over [low, high], each segment taken as a power law."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise MeasureError(f"frequency and density need the same length of at least 2 "
                           f"(got {frequency.shape} and {density.shape})")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("frequency or density holds NaN or infinite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"band {low:g} to {high:g} Hz lies outside the sweep "
                           f"({frequency[0]:g} to {frequency[-1]:g} Hz)")

    # Cut the sweep to the band, interpolating the ends on log scales
    power = density ** 2
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.array([_power_at(frequency, power, f) for f in points])

    # Integrate each segment as S1 (f / f1)^a
    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        if s1 <= 0 or s2 <= 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


def _power_at(frequency, power, f):
    index = int(np.searchsorted(frequency, f))
    if index < len(frequency) and frequency[index] == f:
        return float(power[index])
    f1, f2 = frequency[index - 1], frequency[index]
    s1, s2 = power[index - 1], power[index]
    if s1 <= 0 or s2 <= 0:
        return float(s1 + (s2 - s1) * (f - f1) / (f2 - f1))
    return float(s1 * (s2 / s1) ** (math.log(f / f1) / math.log(f2 / f1)))


TOTAL = re.compile(rf"^onoise_total\s*=\s*({NUMBER})$")
MOS_TOTAL = re.compile(rf"^onoise_total\.m\.(?P<path>[\w.]+?)\.m(?P<model>\w+)\s*=\s*(?P<value>{NUMBER})$")
RESISTOR_TOTAL = re.compile(rf"^onoise_total_(?P<name>r[\w.]*?)(?P<part>_thermal|_1overf)?\s*=\s*(?P<value>{NUMBER})$")


def noise_contributions(text):
    """Total integrated output noise and {(kind, path, model): rms} of every device in ngspice's noise2 print."""
    total = None
    devices = {}
    for line in text.splitlines():
        line = line.strip()
        match = TOTAL.match(line)
        if match:
            if total is not None:
                raise MeasureError("onoise_total is printed twice")
            total = float(match.group(1))
        elif match := MOS_TOTAL.match(line):
            devices[("mos", match.group("path"), match.group("model"))] = float(match.group("value"))
        elif (match := RESISTOR_TOTAL.match(line)) and not match.group("part"):
            name = match.group("name")
            path = name[2:] if name.startswith("r.") else name
            devices[("res", path, "res")] = float(match.group("value"))
    if total is None:
        raise MeasureError("no onoise_total line, so the noise analysis printed no totals")
    if not devices:
        raise MeasureError("no device noise totals printed")
    if any(not math.isfinite(value) or value < 0 for value in [total, *devices.values()]):
        raise MeasureError("a noise total is negative, NaN or infinite")

    # Hold the device powers to the total, so a device left out or read twice shows
    summed = sum(value ** 2 for value in devices.values())
    if not math.isclose(summed, total ** 2, rel_tol=0.01):
        raise MeasureError(f"device noise powers add up to {summed / total ** 2:.3f} of the total")
    return total, devices


def noise_groups(devices):
    """Output noise power of each group of devices: loads, pair, rest of the core, bias, other."""
    groups = {"loads": 0.0, "pair": 0.0, "core": 0.0, "bias": 0.0, "other": 0.0}
    for (kind, path, model), value in devices.items():
        if path.startswith("xcore.") and kind == "res":
            group = "loads"
        elif path.startswith("xcore.") and model.endswith("nfet_01v8_lvt"):
            group = "pair"
        elif path.startswith("xcore."):
            group = "core"
        elif path.startswith("xbias."):
            group = "bias"
        else:
            group = "other"
        groups[group] += value ** 2
    return groups


def preamp_noise(raw_path, log_path, spot=1e6):
    """Figures of the preamp_noise bench: band, gain, densities, totals and the share of each group."""
    waves = raw.read(raw_path)
    frequency = raw.vector(waves, "frequency")
    output = raw.vector(waves, "onoise_spectrum")
    referred = raw.vector(waves, "inoise_spectrum")
    if np.any(referred <= 0):
        raise MeasureError(f"{raw_path}: input-referred density is not positive everywhere")
    gain = output / referred
    output_rms = noise_rms(frequency, output)
    total, devices = noise_contributions(Path(log_path).read_text(errors="replace"))
    if not math.isclose(total, output_rms, rel_tol=0.02):
        raise MeasureError(f"output noise {output_rms:.4g} V from the spectrum disagrees with ngspice's {total:.4g} V")
    groups = noise_groups(devices)
    loads = {}
    for (kind, path, _), value in devices.items():
        if kind == "res" and path.startswith("xcore."):
            device = re.sub(r"\.(rbody|rhead)$", "", path)
            loads[device] = loads.get(device, 0.0) + value ** 2
    return {
        "band_low_hz": float(frequency[0]),
        "band_high_hz": float(frequency[-1]),
        "gain": float(gain[0]),
        "out_rms_uv": output_rms * 1e6,
        "in_rms_uv": output_rms / float(gain[0]) * 1e6,
        "in_density_nv": math.sqrt(_power_at(frequency, referred ** 2, spot)) * 1e9,
        "spot_hz": spot,
        "noisy_loads": sum(power > 0 for power in loads.values()),
        **{f"{group}_pct": power / total ** 2 * 100 for group, power in groups.items()},
    }


# Tail current after the release

WAKE_VECTORS = ("v(vdd)", "v(pd)", "v(xdut.xana.xcore_pre_p)", "v(xdut.xana.xcore_pre_n)")


def tail_error(waves, after=TAIL_BUDGET, settled=TAIL_SETTLED):
    """Times, the tail current's difference in % from its value at the end of the trace, PD's fall, and the
    difference at after past PD's fall, with the tail seen as the drop across the preamplifier's loads."""
    t = raw.vector(waves, "time")
    vdd, pd, pre_p, pre_n = (raw.vector(waves, name) for name in WAKE_VECTORS)
    drop = 2 * vdd - pre_p - pre_n

    # Average the drop near the end of the trace
    start, stop = t[-1] - settled[0], t[-1] - settled[1]
    times, values = window(t, drop, start, stop)
    final = float(np.trapezoid(values, times) / (stop - start))
    if not final > 0:
        raise MeasureError(f"the loads drop {final * 1e3:.3f} mV at the end of the trace, so no tail current flows")

    # Read the difference at the budget's time
    release = crossing(t, pd, float(np.mean(vdd)) / 2, "fall")
    if release + after > start:
        raise MeasureError(f"PD falls at {release * 1e9:.3f} ns, too late to read the tail {after * 1e9:g} ns "
                           f"later and before the settled window from {start * 1e9:.3f} ns")
    percent = 100 * (drop / final - 1)
    return t, percent, release, value_at(t, percent, release + after)


# Sign-off run folder

@dataclass
class Row:
    name: str
    config: str
    origin: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    samples: int | None
    value: float | None = None
    where: str = ""
    status: str = ""
    reason: str = ""
    source: str = ""


@dataclass
class Run:
    folder: Path
    label: str
    verdicts: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)
    reports: dict = field(default_factory=dict)


def need(path, what, remedy=REMEDY):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: no {what}; `{remedy}` makes it")
    return path


def read_values(path):
    """Rows of signoff's values.csv as (row, where, value, unit, netlist)."""
    path = need(path, "values file of a sign-off run")
    with path.open(newline="") as stream:
        records = list(csv.reader(stream))
    if not records or records[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: header must be row,where,value,unit,netlist")
    rows = []
    for number, record in enumerate(records[1:], start=2):
        if len(record) != 5:
            raise DatasheetError(f"{path}:{number}: expected 5 fields, got {len(record)}")
        try:
            value = float(record[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {record[2]!r} is no number") from None
        rows.append((record[0], record[1], value, record[3], record[4]))
    if not rows:
        raise DatasheetError(f"{path}: no values")
    return rows


TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def read_table(path):
    """{about: {column: text}} from signoff's table.md."""
    path = need(path, "table of a sign-off run")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if cells[0] != TABLE_HEADER or not all(set(cell) <= set("-: ") for cell in cells[1]):
        raise DatasheetError(f"{path}: header must be {' | '.join(TABLE_HEADER)}")
    table = {}
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: expected {len(TABLE_HEADER)} cells, got {len(row)}")
        if row[0] in table:
            raise DatasheetError(f"{path}:{number}: row {row[0]!r} appears twice")
        table[row[0]] = dict(zip(TABLE_HEADER, row))
    return table


def read_report(path):
    path = need(path, "report of a sign-off run")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key!r} section")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: no spec check")
    return report


def read_pending(path):
    """{key: reason} of the pending list."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no pending list")
    pending = {}
    for text in path.read_text().splitlines():
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        key, _, reason = text.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: item {key} has no reason")
        pending[key] = reason.strip()
    return pending


def pending_reason(pending, config, row):
    for key, reason in pending.items():
        if fnmatch.fnmatchcase(f"{config}:spec:{row}", key):
            return reason
    return ""


def load_run(folder, label=None):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no sign-off run folder; `{REMEDY}` makes it")
    run = Run(folder, label or "")
    for name in CONFIGS:
        spec = folder / name / "spec"
        run.values[name] = read_values(spec / "values.csv")
        run.tables[name] = read_table(spec / "table.md")
        run.reports[name] = read_report(folder / name / "report.json")
        run.verdicts[name] = run.reports[name]["verdict"]
    if not run.label:
        written = datetime.datetime.fromtimestamp((folder / "ragsensewake" / "spec" / "values.csv").stat().st_mtime)
        run.label = f"the sign-off run in {folder}, values written {written:%Y-%m-%d %H:%M}"
    return run


# Configurations

def load_config(path):
    """Merged [[spec]], [[bench]], [[cell]] and [library] of a configuration and its includes."""
    path = ROOT / path
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    with path.open("rb") as stream:
        data = tomllib.load(stream)
    merged = {"spec": [], "bench": [], "cell": [], "corner": [], "library": {}}
    if "include" in data:
        included = load_config(data["include"])
        for key in ("spec", "bench", "cell", "corner"):
            merged[key] += included[key]
        merged["library"].update(included["library"])
    for key in ("spec", "bench", "cell", "corner"):
        merged[key] += [dict(entry, file=str(path.relative_to(ROOT))) for entry in data.get(key, [])]
    merged["library"].update(data.get("library", {}))
    return merged


def drawn(config, cell):
    if any(entry.get("name") == cell and "layout" in entry for entry in config["cell"]):
        return True
    library = config["library"]
    return "layout" in library and cell in library.get("cells", [])


def instantiates(deck, cell, seen=None):
    """Whether a deck or a file it includes places an instance of cell."""
    deck = Path(deck)
    seen = set() if seen is None else seen
    if deck in seen:
        return False
    seen.add(deck)
    if not deck.is_file():
        raise DatasheetError(f"{deck}: included file is missing; `make build` makes the generated ones")
    instance = re.compile(rf"^\s*x\S*(\s+[^\s=]+)+\s+{re.escape(cell)}\s*(\$.*)?$", re.IGNORECASE)
    include = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE)
    for text in deck.read_text().splitlines():
        if instance.match(text):
            return True
        match = include.match(text)
        if match:
            target = match.group(1).replace("$ROOT", str(ROOT))
            target = Path(target) if Path(target).is_absolute() else deck.parent / target
            if instantiates(target.resolve(), cell, seen):
                return True
    return False


def source(row_figure, config):
    """Netlist a figure comes from: extracted, schematic, model, RTL or flow."""
    bench_name = row_figure.split(".")[0]
    if bench_name in NON_TRANSISTOR:
        return NON_TRANSISTOR[bench_name]
    if bench_name.startswith("model"):
        return "model"
    benches = {entry["name"]: entry for entry in config["bench"]}
    if bench_name not in benches:
        return "no bench"
    bench = benches[bench_name]
    cells = [entry["name"] for entry in config["cell"] if "layout" in entry]
    cells += [cell for cell in config["library"].get("cells", []) if drawn(config, cell)]
    if "deck" in bench:
        places = any(instantiates(ROOT / bench["deck"], cell) for cell in cells)
    else:
        listed = bench.get("cell", [])
        places = any(cell in ([listed] if isinstance(listed, str) else listed) for cell in cells)
    return "extracted" if places else "schematic"


def rows(run, pending):
    """Every [[spec]] row of both configurations, with its figure in the run."""
    found = []
    for name, path in CONFIGS.items():
        config = load_config(path)
        report = run.reports[name]
        items = {item["name"]: item for item in report["checks"]["spec"].get("items", [])}
        for entry in config["spec"]:
            origin = "specification" if entry["file"].endswith(".limits.toml") else "project"
            row = Row(entry["name"], name, origin, entry["figure"], entry.get("about", ""), entry.get("unit", ""),
                      entry.get("min"), entry.get("max"), bool(entry.get("stretch")), entry.get("samples"))
            row.source = source(row.figure, config)
            line = run.tables[name].get(row.about)
            value = report["figures"].get(f"spec.{row.name}")
            if line is None:
                row.status = "not in this run"
                row.reason = (pending_reason(pending, name, row.name)
                              or "the run's table has no such row, so the configuration is newer than the run")
            elif value is None or line["Worst"] == "":
                row.status = "not run"
                row.reason = (pending_reason(pending, name, row.name) or items.get(row.name, {}).get("pending")
                              or items.get(row.name, {}).get("text", ""))
                if not row.reason:
                    raise DatasheetError(f"row {name}:{row.name} has no figure and no reason in the run or {PENDING}")
            else:
                row.value = float(value)
                row.where = line["Where"]
                row.status = "met" if line["Status"].startswith("met") else line["Status"].split(" on ")[0]
                if row.status not in ("met", "missed"):
                    raise DatasheetError(f"row {name}:{row.name}: unknown status {line['Status']!r}")
                if row.status == "missed":
                    row.reason = pending_reason(pending, name, row.name)
            found.append(row)
    return found


def corner_delays(values, row="sense_delay"):
    """{(corner, temp): (worst, other)} of a row with one value of each polarity at every corner and temperature."""
    grouped = {}
    for name, where, value, _, _ in values:
        if name != row:
            continue
        match = re.fullmatch(r"(\w+) temp=(-?\d+(?:\.\d+)?)", where)
        if not match:
            raise DatasheetError(f"{row}: where {where!r} is not 'CORNER temp=T'")
        grouped.setdefault((match.group(1), float(match.group(2))), []).append(value)
    if not grouped:
        raise DatasheetError(f"no {row} values in the run")
    delays = {}
    for key, found in grouped.items():
        if len(found) != 2:
            raise DatasheetError(f"{row} at {key[0]} {key[1]:g} C has {len(found)} values, expected one a polarity")
        slow, value = worst(dict(enumerate(found)), "max", corners=None)
        delays[key] = (value, found[1 - slow])
    return delays


def bias_start(run, config):
    """{(corner, vdd): (tail error, reference error)} in % of the bias_start row, from the run's values
    and each point's log."""
    entry = next((entry for entry in config["spec"] if entry["name"] == "bias_start"), None)
    if entry is None:
        raise DatasheetError("the configuration has no bias_start row")
    expected = {(corner["name"], float(vdd)) for corner in config["corner"] for vdd in entry["at"]["vdd"]}

    # Take the tail errors as the run judged them
    values = run.folder / "ragsensewake" / "spec" / "values.csv"
    tails = {}
    for name, where, value, _, _ in run.values["ragsensewake"]:
        if name != "bias_start":
            continue
        match = re.fullmatch(r"(\w+) vdd=(\d+(?:\.\d+)?)", where)
        if not match:
            raise DatasheetError(f"{values}: bias_start where {where!r} is not 'CORNER vdd=V'")
        tails[(match.group(1), float(match.group(2)))] = value
    if not tails:
        raise DatasheetError(f"{values}: no bias_start values, so the run predates the row; `{REMEDY}` makes the run")
    if set(tails) != expected:
        def points(keys):
            return ", ".join(f"{corner} {vdd:g} V" for corner, vdd in sorted(keys)) or "none"
        raise DatasheetError(f"{values}: bias_start has {len(tails)} points where the configuration asks for "
                             f"{len(expected)} (missing {points(expected - set(tails))}, "
                             f"extra {points(set(tails) - expected)})")

    # Read the reference errors from each point's log
    figures = {}
    for (corner, vdd), tail in tails.items():
        log = bias_log(run, corner, vdd)
        logged = printed(log)
        if not math.isclose(one(logged, "tail_error_pct", log), tail, rel_tol=1e-6):
            raise DatasheetError(f"{log}: tail_error_pct differs from the run's value of {tail:g}")
        figures[(corner, vdd)] = (tail, one(logged, "iref_error_pct", log))
    return figures


def bias_log(run, corner, vdd):
    """The log of one bias_start point of a run."""
    return run.folder / "ragsensewake" / "spec" / "bias_start" / f"{corner}_vdd_{vdd:g}" / "run.log"


def reference_currents(run, points):
    """{(corner, vdd): [uA entering IREF 1 to 5 ns after PD's fall, then settled]} from the bias_start log of
    each point, the points being those that bias_start() found."""
    figures = {}
    for (corner, vdd) in points:
        log = bias_log(run, corner, vdd)
        logged = printed(log)
        figures[(corner, vdd)] = [one(logged, name, log) for name in REFERENCE_FIGURES]
    return figures


# Sweeps

def commit():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        return "no git on PATH"
    if result.returncode != 0:
        return "a tree outside git"
    described = result.stdout.strip()
    if described.endswith("-dirty"):
        return f"commit {described.removesuffix('-dirty')} with uncommitted changes"
    return f"commit {described}"


def stale_sweeps(swept, current):
    """A sentence on sweep figures that another checkout made, or none."""
    if "uncommitted" in swept:
        return f" The sweeps ran on {swept}, so no commit reproduces their figures."
    if swept != current:
        return (f" This file was written from {current}, so the sweep figures are stale wherever the benches or "
                f"the design changed after {swept}.")
    return ""


def sweep(out, jobs):
    """Run every bench of the datasheet with signoff sim, one folder each."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    manifest = {"commit": commit(), "started": f"{datetime.datetime.now():%Y-%m-%d %H:%M}", "runs": {}}
    for name, arguments in SWEEPS.items():
        folder = out / name
        line = ["signoff", "sim", CONFIG, *arguments, "--samples", "0", "-j", str(jobs), "--out", str(folder)]
        log = out / f"{name}.log"
        print(f"datasheet: {' '.join(line)}", file=sys.stderr)
        try:
            with log.open("w") as stream:
                result = subprocess.run(line, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise DatasheetError("signoff is not on PATH") from None
        if result.returncode != 0:
            raise DatasheetError(f"'{' '.join(line)}' ended with status {result.returncode}; see {log}")
        manifest["runs"][name] = " ".join(line)
    (out / "sweeps.json").write_text(json.dumps(manifest, indent=2) + "\n")
    return manifest


def run_folder(out, name, bench):
    """The one run folder of a single-run sweep."""
    folders = run_folders(out, name, bench)
    if len(folders) != 1:
        raise DatasheetError(f"{out / name}: expected one run of {bench}, found {len(folders)}")
    return folders[0]


def run_folders(out, name, bench):
    parent = Path(out) / name / "spec" / bench
    if not parent.is_dir():
        raise DatasheetError(f"{parent}: no runs")
    return sorted(folder for folder in parent.iterdir() if folder.is_dir())


JUDGED = re.compile(r"^line \d+ \((?:read|first) at [\d.]+ ns, expecting ([01])\): (.+)$")


def judged_reads(log):
    """(expected bit, correct) of each measured read that the delay bench's post judged, in order."""
    return [(int(match.group(1)), match.group(2) == "correct")
            for text in Path(log).read_text(errors="replace").splitlines() if (match := JUDGED.match(text.strip()))]


def split_sweep(out, name):
    """[(split_mv, delay_ns, polarity)] of one corner's split sweep, and the reads that were wrong."""
    folders = run_folders(out, name, "delay_sweep")
    if len(folders) != len(SPLITS_MV):
        raise DatasheetError(f"{out / name}: {len(folders)} runs, the sweep has {len(SPLITS_MV)} splits")
    points, failed = [], []
    for folder in folders:
        log = folder / "post.log"
        figures = printed(log)
        delays, splits = figures.get("delay_ns", []), figures.get("split_mv", [])
        reads = judged_reads(log)
        if len(delays) != 2 or len(splits) != 2 or len(reads) != 2:
            raise DatasheetError(f"{log}: expected two judged reads, each with delay_ns and split_mv")
        for (expected, correct), delay, split in zip(reads, delays, splits):
            polarity = "rise" if expected else "fall"
            if correct and delay < FAILING_NS:
                points.append((split, delay, polarity))
            else:
                failed.append((split, polarity))
    return points, failed


def load_sweeps(out):
    """Figures and waveforms of the datasheet's own runs."""
    try:
        return _load_sweeps(Path(out))
    except Error as error:
        raise DatasheetError(f"{error}; `make datasheet` runs the sweeps again") from None


def _load_sweeps(out):
    manifest_path = out / "sweeps.json"
    if not manifest_path.is_file():
        raise DatasheetError(f"{manifest_path}: no record of the sweeps")
    try:
        manifest = json.loads(manifest_path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{manifest_path}: unreadable ({error})") from None
    if set(manifest.get("runs", {})) != set(SWEEPS):
        raise DatasheetError(f"{manifest_path}: the sweeps differ from this generator's; run them again")
    sweeps = {"manifest": manifest, "splits": {}, "split_failures": {}}
    for corner, temp in SPLIT_CORNERS:
        sweeps["splits"][(corner, temp)], sweeps["split_failures"][(corner, temp)] = split_sweep(out, f"delay_{corner}")

    folder = run_folder(out, "wake_trace", "wake_trace")
    sweeps["wake"] = raw.read(folder / "wake_trace.raw")
    figures = printed(folder / "post.log")
    sweeps["wake_ns"] = one(figures, "wake_ns", folder / "post.log")
    sweeps["wake_errors"] = one(figures, "errors", folder / "post.log")
    _, _, _, sweeps["tail_error_pct"] = tail_error(sweeps["wake"])

    folder = run_folder(out, "standby_breakdown", "standby_breakdown")
    figures = printed(folder / "run.log")
    sweeps["standby"] = {block: one(figures, key, folder / "run.log") for key, block in BLOCKS}

    folder = run_folder(out, "input_cap", "input_cap")
    figures = printed(folder / "post.log")
    sweeps["capacitance"] = {key: one(figures, key, folder / "post.log")
                             for key in ("c_bl_read_ff", "c_blb_read_ff", "c_bl_pd_ff", "c_blb_pd_ff")}

    folder = run_folder(out, "preamp_noise", "preamp_noise")
    figures = printed(folder / "post.log")
    sweeps["noise"] = {key: one(figures, key, folder / "post.log") for key in NOISE_FIGURES}
    sweeps["noise_waves"] = raw.read(folder / "preamp_noise.raw")
    return sweeps


NOISE_FIGURES = ("band_low_hz", "band_high_hz", "gain", "out_rms_uv", "in_rms_uv", "in_density_nv", "spot_hz",
                 "noisy_loads", "loads_pct", "pair_pct", "core_pct", "bias_pct", "other_pct")


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": GENERATOR})
    size = Path(path).stat().st_size
    print(f"datasheet: wrote {path} ({size // 1024} kB)", file=sys.stderr)
    if size > 100_000:
        raise DatasheetError(f"{path}: {size} bytes, over the 100 kB of a committed plot")


def plot_split(sweeps, path, limit):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for index, ((corner, temp), points) in enumerate(sweeps["splits"].items()):
        colour = f"C{index}"
        for polarity, style in (("rise", "o-"), ("fall", "s--")):
            chosen = sorted((split, delay) for split, delay, side in points if side == polarity)
            if chosen:
                axes.plot(*zip(*chosen), style, color=colour, markersize=3,
                          label=f"{corner}, {temp:g} C, DOUT {'rising' if polarity == 'rise' else 'falling'}")
    axes.axhline(limit, color="k", linewidth=0.8, linestyle=":")
    axes.axvline(60, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xscale("log")
    axes.set_xticks(SPLITS_MV, [str(split) for split in SPLITS_MV])
    axes.set_xlabel("Bitline split at SAE (mV, measured)")
    axes.set_ylabel("SAE to DOUT 50% (ns)")
    axes.legend(fontsize=6, ncol=2)
    save(figure, path)
    plt.close(figure)


def plot_corners(delays, corners, path, limit):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.0))
    temps = sorted({temp for _, temp in delays})
    width = 0.8 / len(temps)
    for index, temp in enumerate(temps):
        positions = [number + (index - (len(temps) - 1) / 2) * width for number in range(len(corners))]
        slow = [delays[(corner, temp)][0] for corner in corners]
        fast = [delays[(corner, temp)][1] for corner in corners]
        axes.bar(positions, slow, width * 0.9, color=f"C{index}", label=f"{temp:g} C, slower polarity")
        axes.plot(positions, fast, "k_", markersize=8, label="faster polarity" if index == 0 else None)
    axes.axhline(limit, color="k", linewidth=0.8, linestyle=":")
    axes.set_xticks(range(len(corners)), corners)
    axes.set_ylabel("SAE to DOUT 50% (ns)")
    axes.set_ylim(0, limit * 1.1)
    axes.legend(fontsize=7)
    save(figure, path)
    plt.close(figure)


def plot_offset(offsets, mean, sigma, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 2.8))
    values = list(offsets.values())
    edges = np.arange(math.floor(min(values)) - 1, math.ceil(max(values)) + 2, 1.0)
    axes.hist(values, bins=edges, color="C0", edgecolor="white")
    for position, style in ((mean, "-"), (mean - sigma, "--"), (mean + sigma, "--")):
        axes.axvline(position, color="k", linewidth=0.8, linestyle=style)
    axes.set_xlabel("Input-referred offset (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"{len(values)} samples at tt: mean {mean:.2f} mV, sigma {sigma:.2f} mV", fontsize=8)
    save(figure, path)
    plt.close(figure)


WAKE_PANELS = (
    (("v(clk)", "CLK"), ("v(pd)", "PD"), ("v(xdut.vdds)", "VDDS"), ("v(xdut.seq_rst_n)", "SEQ_RST_N")),
    (("v(ready)", "READY"), ("v(sae)", "SAE"), ("v(dout)", "DOUT")),
    (("v(bl)", "BL"), ("v(blb)", "BLB")),
    (("v(xdut.xana.vbn)", "VBN"), ("v(xdut.xana.vbc)", "VBC")),
)
TAIL_RANGE_PCT = 25


def plot_wake(waves, path, start=8e-9):
    plt = pyplot()
    t = raw.vector(waves, "time")
    shown = t >= start
    figure, panels = plt.subplots(len(WAKE_PANELS) + 1, 1, figsize=(6.4, 7.0), sharex=True)
    for axes, traces in zip(panels, WAKE_PANELS):
        for index, (name, label) in enumerate(traces):
            style = {"linewidth": 0.6, "color": "grey"} if label == "CLK" else {"linewidth": 1.0, "color": f"C{index}"}
            axes.plot(t[shown] * 1e9, raw.vector(waves, name)[shown], label=label, **style)
        axes.set_ylabel("V")
        axes.legend(fontsize=6, loc="center right")

    # Draw the tail current from the release on, with SAE's pulses shaded
    times, percent, release, at_budget = tail_error(waves)
    axes = panels[-1]
    after = times >= release
    axes.plot(times[after] * 1e9, percent[after], color="C0", linewidth=1.0, label="tail current")
    axes.axhspan(-2, 2, color="C2", alpha=0.2, label="within 2%")
    vdd = float(np.mean(raw.vector(waves, "v(vdd)")))
    sae = raw.vector(waves, "v(sae)")
    for index, rise in enumerate(crossings(t, sae, vdd / 2, "rise")):
        fall = crossing(t, sae, vdd / 2, "fall", after=rise)
        axes.axvspan(rise * 1e9, fall * 1e9, color="grey", alpha=0.2, label=None if index else "SAE high")
    axes.plot([(release + TAIL_BUDGET) * 1e9], [at_budget], "ko", markersize=3,
              label=f"{at_budget:+.1f}% at {TAIL_BUDGET * 1e9:g} ns")
    axes.set_ylim(-TAIL_RANGE_PCT, TAIL_RANGE_PCT)
    axes.set_ylabel("Tail error (%)")
    axes.legend(fontsize=6, loc="upper right")

    # Mark the release and the first read's data
    data = crossing(t, raw.vector(waves, "v(dout)"), vdd / 2, "rise", after=release)
    for axes in panels:
        for time in (release, data):
            axes.axvline(time * 1e9, color="k", linewidth=0.6, linestyle=":")
    panels[-1].set_xlabel(f"Time (ns); PD released at {release * 1e9:.2f} ns, DOUT valid at {data * 1e9:.2f} ns")
    save(figure, path)
    plt.close(figure)


def plot_standby(blocks, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 2.6))
    names = list(blocks)[::-1]
    axes.barh(names, [blocks[name] * 1e3 for name in names], color="C0")
    axes.set_xlabel(f"Power-down current at ff_hot (pA), {sum(blocks.values()):.3f} nA in all")
    save(figure, path)
    plt.close(figure)


def plot_noise(waves, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 2.8))
    frequency = raw.vector(waves, "frequency")
    axes.loglog(frequency, raw.vector(waves, "inoise_spectrum") * 1e9, label="input-referred, BL to BLB")
    axes.loglog(frequency, raw.vector(waves, "onoise_spectrum") * 1e9, label="output, preamplifier differential")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("nV per root Hz")
    axes.legend(fontsize=7)
    save(figure, path)
    plt.close(figure)


# Text

def number(value, digits=4):
    if value == 0:
        return "0"
    text = f"{value:.{digits}g}"
    return text.replace("e-0", "e-").replace("e+0", "e+")


def hertz(value):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def share(percent):
    return "under 0.1%" if percent < 0.1 else f"{percent:.1f}%"


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{number(row.low)} to {number(row.high)} {row.unit}"
    if row.high is not None:
        return f"at most {number(row.high)} {row.unit}"
    return f"at least {number(row.low)} {row.unit}"


def where_text(where):
    return re.sub(r"temp=(-?[\d.]+)", lambda match: f"{float(match.group(1)):g} C", where)


# PD's fall in ns after E0 in the bench of each wake-up row (benches/make_decks.py: PD_FALL for wake_read,
# PD_FALL_EARLY for standby). PD may fall 0.1 to 1.0 ns after E0, and the earlier fall gives the longer wake-up.
PD_LAUNCH_NS = {"wake_up": 1.0, "wake_up_stretch": 1.0, "wake_up_kit_cells": 0.1}


def where_of(row):
    """Where a row's figure was taken, with PD's launch for the wake-up rows."""
    where = where_text(row.where)
    launch = PD_LAUNCH_NS.get(row.name) if row.config == "ragsensewake" else None
    return where if launch is None else f"{where}, PD {launch:.1f} ns after E0"


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(text)


def ports():
    top = ROOT / TOP
    match = re.search(r"^\.subckt\s+ragsensewake\s+(.+)$", top.read_text(), flags=re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{top}: no .subckt ragsensewake line")
    names = match.group(1).split()
    if set(names) != set(PORTS):
        raise DatasheetError(f"{top}: ports {' '.join(names)} differ from the datasheet's {' '.join(PORTS)}")
    return [(name, *PORTS[name]) for name in names]


def row_lines(found):
    lines = []
    for row in found:
        name = f"{row.name} (stretch)" if row.stretch else row.name
        if row.value is None:
            figure, where, status = "none", "", f"{row.status}: {row.reason}"
        else:
            figure = f"{number(row.value)} {row.unit}"
            where, status = where_of(row), row.status
            if row.reason:
                status = f"{row.status}, pending: {row.reason}"
        lines.append((name, row.origin, row.about, limit_text(row), figure, where, row.source, row.config, status))
    return lines


ROW_HEADER = ("Row", "Of", "What it measures", "Limit", "Figure", "Where", "Source", "Run", "Status")
README = "README.md"
README_START = "<!-- results table: written by make datasheet from the same run as doc/datasheet.md -->"
README_END = "<!-- end of results table -->"


def write_readme_table(found, readme):
    """Put the datasheet's table of every row between the README's two markers."""
    text = readme.read_text()
    if text.count(README_START) != 1 or text.count(README_END) != 1 or text.index(README_START) > text.index(README_END):
        raise DatasheetError(f"{readme} must hold the markers {README_START!r} and {README_END!r} once each, in order")
    head, rest = text.split(README_START)
    _, tail = rest.split(README_END)
    readme.write_text(f"{head}{README_START}\n{table(ROW_HEADER, row_lines(found))}\n{README_END}{tail}")
    print(f"datasheet: wrote the results table of {readme}", file=sys.stderr)


def write(run, sweeps, doc, readme=None):
    doc = Path(doc)
    doc.mkdir(parents=True, exist_ok=True)
    pending = read_pending(ROOT / PENDING)
    found = rows(run, pending)
    by_name = {(row.config, row.name): row for row in found}
    macro = load_config(CONFIGS["ragsensewake"])
    corners = [entry["name"] for entry in macro["corner"]]
    delay_row = by_name[("ragsensewake", "sense_delay")]
    offset_row = by_name[("ragsensewake", "offset_sigma")]
    layouts = {cell: Path(os.path.relpath(need(ROOT / picture, f"{cell} layout picture", "make layout"), doc))
               for cell, picture in LAYOUT_PICTURES.items()}
    outline = gds_outline(need(ROOT / ANALOG_GDS, "analog top's GDS", "make build"))

    # Read the run's own figures
    delays = corner_delays(run.values["ragsensewake"])
    if sorted({corner for corner, _ in delays}) != sorted(corners):
        raise DatasheetError(f"sense_delay corners {sorted({c for c, _ in delays})} differ from the configuration's")
    try:
        offsets = sample_offsets(run.folder / "ragsensewake" / "spec" / "offset", "tt", offset_row.samples)
    except DatasheetError as error:
        raise DatasheetError(f"{error}; `{REMEDY}` makes the run") from None
    mean, sigma = statistics(list(offsets.values()))
    starts = bias_start(run, macro)
    references = reference_currents(run, starts)

    # Draw the plots
    plot_split(sweeps, doc / "datasheet_delay_split.png", delay_row.high)
    plot_corners(delays, corners, doc / "datasheet_delay_corners.png", delay_row.high)
    plot_offset(offsets, mean, sigma, doc / "datasheet_offset.png")
    plot_wake(sweeps["wake"], doc / "datasheet_wake.png")
    plot_standby(sweeps["standby"], doc / "datasheet_standby.png")
    plot_noise(sweeps["noise_waves"], doc / "datasheet_noise.png")

    text = markdown(run, sweeps, found, pending, delays, corners, offsets, mean, sigma, starts, references,
                    layouts, outline)
    (doc / "datasheet.md").write_text(text)
    print(f"datasheet: wrote {doc / 'datasheet.md'}", file=sys.stderr)
    if readme is not None:
        write_readme_table(found, Path(readme))


def gds_outline(path):
    """Width and height in um of a GDS file's top cell, from its bounding box."""
    import gdstk
    tops = gdstk.read_gds(str(path)).top_level()
    if len(tops) != 1:
        raise DatasheetError(f"{path}: expected one top cell, found {len(tops)}")
    box = tops[0].bounding_box()
    if box is None:
        raise DatasheetError(f"{path}: the top cell is empty")
    (x0, y0), (x1, y1) = box
    return x1 - x0, y1 - y0


def markdown(run, sweeps, found, pending, delays, corners, offsets, mean, sigma, starts, references, layouts,
             outline):
    manifest = sweeps["manifest"]
    by_name = {row.name: row for row in found if row.config == "ragsensewake"}
    ours = f"the datasheet's own `signoff sim` runs of {manifest['commit']} on {manifest['started']}"
    capacitance = sweeps["capacitance"]
    noise = sweeps["noise"]
    standby = sweeps["standby"]
    temps = sorted({temp for _, temp in delays})

    def figure_of(name):
        row = by_name[name]
        if row.value is None:
            return f"not run ({row.reason})"
        return f"{number(row.value)} {row.unit} at {where_of(row)}"

    def after_e0(name):
        """A wake-up row's worst DOUT, counted from E0 instead of PD's fall."""
        row = by_name[name]
        return f"{row.value + PD_LAUNCH_NS[name]:.2f} ns"

    out = []
    add = out.append
    add("# ragsensewake datasheet")
    add("")
    add(f"<!-- Generated by {GENERATOR}; edit the generator, not this file. -->")
    add("")
    add(f"This file is generated by `make datasheet` (`python3 -m ragsensewake.datasheet`). Its sign-off "
        f"figures come from {run.label}, and its sweeps, waveforms, input capacitance and noise from {ours}."
        + stale_sweeps(manifest["commit"], commit()))
    add("")
    add("## Design")
    add("")
    add("ragsensewake is the sense amplifier of one SRAM column in SKY130, for a microcontroller that "
        "sleeps between bursts of work. A static preamplifier with nfet_01v8_lvt inputs and res_high_po loads "
        f"(a gain of {noise['gain']:.1f} at tt, from the noise estimate below) watches the bitline pair and shields it from the latch. "
        "A StrongARM latch decides "
        "when SAE rises, and an SR latch holds DOUT for the rest of the cycle. Every analog block is drawn: "
        "the precharge, sa_core (the preamplifier and the StrongARM), the output latch, the bias mirror and the "
        "control, stacked into the analog top sa_analog, 19.2 um wide for sixteen 1.2 um columns.")
    add("")
    add("In power-down (PD high) the bias gates sit at VSS, IREF is opened, the preamplifier's footer and "
        "the precharge are off, and the wake-up sequencer's rail (VDDS) is switched off. A read cycle runs from "
        "a rising CLK edge with PCH from 0 to 2 ns and SAE from 6.0 to 9.5 ns, and the split must be on the "
        "bitlines when SAE rises. With the bench reference on IREF, or a reference that holds at least as much "
        "charge on the pin, the cycle in which PD falls can already read, without waiting for READY (see "
        "Wake-up and Ports).")
    add("")
    add("Every bench that places the macro simulates the analog top extracted flat from its layout (Magic, "
        "capacitance only), with its real wiring, and a deck that holds one block alone simulates that block's "
        "own extraction, so a figure marked extracted below comes from the drawn blocks. The sequencer's kit "
        "cells are simulated from their SPICE netlists until the macro's top is drawn, and signoff labels the "
        "rows of benches that place them \"on the schematic\". "
        + ("Rows marked model come from the real-number model."
           if any(row.source == "model" and row.value is not None for row in found)
           else "No figure in this datasheet comes from the model, whose rows have not run."))
    add("")

    # Main figures
    add("## Main figures")
    add("")
    add(f"The rows below come from {run.label}, which ended SIGNOFF {run.verdicts['ragsensewake']} for the "
        f"macro, SIGNOFF {run.verdicts['sa_analog']} for the analog top alone and SIGNOFF "
        f"{run.verdicts['sa_core']} for sa_core alone.")
    add("")
    main = ("sense_delay", "offset_sigma", "mismatch_read", "wake_up", "power_down_current", "energy_per_read",
            "kickback")
    add(table(("Row", "Limit", "Worst figure", "Source"),
              [(name, limit_text(by_name[name]), figure_of(name), by_name[name].source) for name in main]))
    add("")

    add("### Sense delay")
    add("")
    add(f"The sense delay is the time from SAE to DOUT's 50% crossing with a 60 mV split. The worst is "
        f"{figure_of('sense_delay')} against {number(by_name['sense_delay'].high)} ns. The plot below shows "
        f"the slower and the faster polarity at every corner and at {' and '.join(f'{t:g} C' for t in temps)} "
        f"(extracted, {run.label}).")
    add("")
    add("![Sense delay by corner](datasheet_delay_corners.png)")
    add("")
    header = ("Corner", *(f"{temp:g} C (ns)" for temp in temps))
    add(table(header, [(corner, *(f"{delays[(corner, temp)][0]:.3f}" for temp in temps)) for corner in corners]))
    add("")
    limit = by_name["sense_delay"].high
    failures = {key: value for key, value in sweeps["split_failures"].items() if value}
    add(f"The delay grows as the split shrinks. The plot below sweeps the split of the delay bench from "
        f"{SPLITS_MV[0]} to {SPLITS_MV[-1]} mV at {', '.join(f'{c} ({t:g} C)' for c, t in SPLIT_CORNERS)} "
        f"and plots the delay against the split measured at SAE (extracted, {ours}). The dotted lines mark "
        f"the 60 mV of the specification and the {number(limit)} ns limit.")
    if failures:
        lost = "; ".join(f"{corner} at {temp:g} C: " + ", ".join(f"{split:.1f} mV DOUT {side}"
                                                                    for split, side in value)
                         for (corner, temp), value in failures.items())
        add(f"These reads were wrong, and are left out of the plot: {lost}.")
    else:
        add("Every read of the sweep was correct.")
    add("")
    add("![Sense delay against split](datasheet_delay_split.png)")
    add("")

    add("### Offset")
    add("")
    add(f"The input-referred offset of each of the {len(offsets)} mismatch samples at tt is found by "
        f"bisection on the split, with no trim. They give a mean of {mean:.2f} mV and a sigma of "
        f"{sigma:.2f} mV (n - 1), against the limit of {number(by_name['offset_sigma'].high)} mV "
        f"(extracted, {run.label}, read from each sample's log). With no mismatch sample the offset is "
        f"{figure_of('offset_systematic')} at worst.")
    add("")
    add("![Offset histogram](datasheet_offset.png)")
    add("")

    add("### Wake-up")
    add("")
    add("The first read after a power-down is the read of the release cycle, whose rising CLK edge (E0) "
        "launches PD's fall 0.1 to 1.0 ns later. PCH precharges the pair from 0 to 2 ns, the split builds from "
        "2.5 ns, and SAE rises at 6.0 ns of that same cycle. The latch clock follows SAE once the sequencer's "
        "reset is released (SEQ_RST_N), never waiting for READY. READY rises at the falling CLK edge of the "
        "release cycle and is budgeted to reach the pin before E1. It only tells your controller that the "
        "macro is awake. With the bench reference on IREF, or a reference that holds at least as much charge "
        "on the pin, you can start the first read at E0 or at any later edge. With a bare current source and "
        "little capacitance on IREF, the release-cycle read fails: a 0 can read as a 1, and a 1 comes late "
        "(seen in ngspice runs outside the benches; every bench feeds IREF from the bench reference). With such "
        "a source, start the first read at E1; the stretch row wake_up_stretch is then missed.")
    add("")
    add(f"The waveform below starts from the settled power-down state at tt, releases PD 1.0 ns after E0, "
        f"reads a 60 mV split of a 1 in the release cycle and of a 0 in the next cycle, and then only "
        f"precharges, so that the bias settles (the wake_trace bench, sequencer as kit cells on VDDS, "
        f"extracted, {ours}). DOUT of the first read is valid {sweeps['wake_ns']:.2f} ns after the release, and "
        + ("both reads were correct. " if sweeps["wake_errors"] == 0 else f"{sweeps['wake_errors']:.0f} reads were wrong. ")
        + f"At worst, the wake_up row gives {figure_of('wake_up')} (wake_read). The release-cycle read's DOUT "
        f"comes a fixed time after E0 ({after_e0('wake_up')} in wake_read and {after_e0('wake_up_kit_cells')} in "
        f"the standby bench, each at its worst corner), so an earlier fall of PD lengthens the wake-up: the "
        f"standby bench, which releases PD at the start of the window, gives {figure_of('wake_up_kit_cells')} "
        f"(wake_up_kit_cells), the worst wake-up over PD's launch window (extracted, {run.label}).")
    add("")
    add("The release-cycle read needs the bench reference on IREF, or a reference that holds at least as "
        "much charge on the pin. The bench reference is a pfet_01v8 cascode mirror, 8/1 under 32/0.5 on each "
        "side, with 50 fF on its output. Its source keeps running while PD is high, so its output rests at VDD "
        "while only the macro's switch opens the pin, and at the release that charge starts the bias (see Bias "
        "start-up). The table gives the current that then enters IREF in each of the first 5 ns after PD's "
        f"fall, against its settled value (the bias_start bench, extracted, {run.label}).")
    add("")
    supplies = sorted({vdd for _, vdd in references})
    add(table(("Corner", "VDD (V)", *(f"{k} ns (uA)" for k in range(1, 6)), "Settled (uA)"),
              [(corner, f"{vdd:g}", *(f"{value:.2f}" for value in references[(corner, vdd)]))
               for corner in corners for vdd in supplies]))
    add("")
    reference = by_name["reference_start"]
    add(f"If the reference starts with the macro instead, the reference_start bench steps the bench "
        f"reference's own input current on with PD's fall and reads from the release cycle on, until the "
        f"reads are right. The first correct read after the release takes {figure_of('reference_start')} at "
        f"worst, against the project's stretch limit of {number(reference.high)} ns ({reference.status}; "
        f"{run.label}) and wake_up's {figure_of('wake_up')}, the same release. The bench reference alone "
        f"takes that long to come up from no input at the cold corners, so a reference that sleeps with the "
        f"macro costs the first reads there.")
    add("")
    add(f"The lowest panel shows the preamplifier's tail current against its value at the end of the trace, "
        f"seen as the drop across the loads (2 VDD - PRE_P - PRE_N). {TAIL_BUDGET * 1e9:g} ns after PD's fall "
        f"it is {sweeps['tail_error_pct']:+.1f}% from that value, against a budget of "
        f"{number(by_name['bias_start'].high)}%. While SAE is high the StrongARM draws on the "
        f"preamplifier's outputs, so the drop does not show the tail current there.")
    add("")
    add("![Wake-up waveform](datasheet_wake.png)")
    add("")

    add("### Bias start-up")
    add("")
    row = by_name["bias_start"]
    supplies = sorted({vdd for _, vdd in starts})
    within = sum(tail <= row.high for tail, _ in starts.values())
    add(f"When PD falls, the IREF pin, which rested at VDD while it was open, empties the reference's charge "
        f"onto VBC through the 6 um reference switch, whose gate is the PD pin itself: the 50 fF on the bench "
        f"reference's output, and the charge of its output mirror, which sat in triode. That charge is the "
        f"reference's, not the macro's; a bare current source with little capacitance on the pin brings "
        f"neither, and the release-cycle read then fails (see Wake-up). A 100 fF capacitor across the level "
        f"shift carries the charge on to VBN, where the diode stack drains it, and a 6 fF capacitor from PD_B puts a "
        f"fixed charge on VBN at the release. The tail therefore rises within about 1 ns and then settles from "
        f"above. "
        f"The bias_start bench releases PD 1.0 ns after E0, only precharges "
        f"after that, and compares two currents {TAIL_BUDGET * 1e9:g} ns after PD's fall with their values at "
        f"the end of the run: the tail current, seen at the loads, and the current that enters IREF. The "
        f"stretch row bias_start asks for the tail within {number(row.high)}% at every corner at "
        f"{' and '.join(f'{vdd:g} V' for vdd in supplies)}, and it is within that at {within} of the "
        f"{len(starts)} points (extracted, {run.label}).")
    add("")
    header = ("Corner", *(f"Tail at {vdd:g} V (%)" for vdd in supplies),
              *(f"Reference at {vdd:g} V (%)" for vdd in supplies))
    add(table(header, [(corner, *(f"{starts[(corner, vdd)][0]:.1f}" for vdd in supplies),
                        *(f"{starts[(corner, vdd)][1]:.1f}" for vdd in supplies)) for corner in corners]))
    add("")
    add("Each figure is the size of the difference, whichever its sign. The reference figure is the current "
        "that enters IREF from the bench reference, the 50 fF on its output included. The tail mirrors that "
        "current, so where it is off, the tail's difference is not the macro's alone.")
    add("")

    add("### Power-down current")
    add("")
    total = sum(standby.values())
    add(f"The power-down current of the macro, array cells excluded, is {figure_of('power_down_current')} "
        f"in the standby bench, the larger of CLK running and CLK held low ({run.label}). The plot splits it "
        f"by block at ff_hot with CLK running, {total:.3f} nA in all (standby_breakdown, extracted, {ours}). "
        f"Each block sits on its own supply in that deck.")
    add("")
    add("![Power-down current by block](datasheet_standby.png)")
    add("")
    add(table(("Block", "Current (nA)"), [(block, f"{value:.3f}") for block, value in standby.items()]))
    add("")

    add("### Layout")
    add("")
    labels = {"drc": "DRC", "lvs": "LVS", "pex": "extraction"}
    for cell in ("sa_analog", "sa_core"):
        report = run.reports[cell]
        checks = {name: report["checks"].get(name, {}).get("status", "not run") for name in labels}
        area = report["figures"].get(f"{cell}.area_um2")
        wiring = report["figures"].get(f"{cell}.wiring_fF")
        if area is None or wiring is None:
            raise DatasheetError(f"{run.folder / cell / 'report.json'}: no {cell}.area_um2 or {cell}.wiring_fF")
        if all(status == "pass" for status in checks.values()):
            outcome = "DRC, LVS and extraction passed"
        else:
            outcome = ", ".join(f"{labels[key]} ended {status}" for key, status in checks.items())
        if cell == "sa_analog":
            width, height = outline
            add(f"The analog top sa_analog is {width:.2f} um wide and {height:.2f} um high, measured from its GDS, "
                f"and covers {area:.1f} um2 with {wiring:.0f} fF of extracted wiring. From the array's side up it "
                f"stacks the precharge, sa_core, the output latch, the bias and the control, with VDD and VSS "
                f"straps in met4 down both edges. In its own run ({run.label}) {outcome}.")
        else:
            add(f"sa_core, the preamplifier and the StrongARM, covers {area:.1f} um2 with {wiring:.0f} fF of "
                f"extracted wiring. In the run of sa_core alone ({run.label}) {outcome}. The pictures are written "
                f"from the GDS by `make layout`.")
        add("")
    add(f"![sa_analog layout]({layouts['sa_analog'].as_posix()}) ![sa_core layout]({layouts['sa_core'].as_posix()})")
    add("")

    # Every row
    add("## Every row")
    add("")
    add(f"The table lists every row of the specification and of the project. The figure is the worst as "
        f"signoff judges it (the sigma for offset rows), at the corner named. Run ragsensewake is `signoff run "
        f"signoff/ragsensewake.toml`, run sa_analog `signoff run signoff/sa_analog.toml` and run sa_core "
        f"`signoff run signoff/sa_core.toml`, all of {run.label}. Extracted means that the bench simulates the "
        f"drawn blocks it places from their layouts, schematic that it simulates only undrawn ones. Stretch rows "
        f"gate nothing.")
    add("")
    add(table(ROW_HEADER, row_lines(found)))
    add("")

    # Ports
    add("## Ports")
    add("")
    add(table(("Port", "Direction", "Function"), ports()))
    add("")
    add("Load DOUT with at most 10 fF. Feed IREF from the bench reference (a pfet_01v8 cascode mirror with "
        "50 fF on its output, which keeps running while PD is high and rests at VDD while the pin is open), or "
        "from a reference that holds at least as much charge on the pin; then the first read after a "
        "power-down can be the release cycle's. With a bare current source and little capacitance on the pin, "
        "the release-cycle read fails (a 0 can read as a 1, and a 1 comes late): start the first read at E1, "
        "and wake_up_stretch is missed (see Wake-up). Every bench drives the inputs through 100 Ohm with 80 ps "
        "edges.")
    add("")

    # Input capacitance
    add("## Input capacitance")
    add("")
    add(f"The macro adds the capacitance below to each bitline of your column. It is the charge drawn on "
        f"a 50 mV step, divided by the step, at tt (the input_cap bench, extracted, {ours}). In the read state "
        f"the precharge is off, the preamplifier is biased and SAE is low.")
    add("")
    add(table(("Line", "Read state (fF)", "Power-down (fF)"),
              [("BL", f"{capacitance['c_bl_read_ff']:.1f}", f"{capacitance['c_bl_pd_ff']:.1f}"),
               ("BLB", f"{capacitance['c_blb_read_ff']:.1f}", f"{capacitance['c_blb_pd_ff']:.1f}")]))
    add("")
    read = max(capacitance["c_bl_read_ff"], capacitance["c_blb_read_ff"])
    add(f"Finding L8 of the Design review estimated about 25 fF of preamplifier gate on each line. The read-state "
        f"figure of up to {read:.1f} fF holds that gate, the precharge and equalizer devices, the extracted "
        f"wiring of the analog top and the Miller charge of the pair's drains, which swing against the step.")
    add("")
    add(f"A cell's read current develops the split on your column's capacitance plus this figure. A column "
        f"of 20 fF, for example, develops it at {20 / (20 + read):.2f} of the bare column's rate.")
    add("")

    # Noise
    add("## Noise estimate")
    add("")
    add(f"ngspice has no periodic noise analysis, so this is an estimate from a .noise analysis of the "
        f"preamplifier at rest, at tt, biased from sa_bias as in the macro, with the StrongARM (SAE low) as "
        f"its load (the preamp_noise bench, extracted, {ours}). The output noise is integrated from "
        f"{hertz(noise['band_low_hz'])} to {hertz(noise['band_high_hz'])} and divided by the "
        f"low-frequency gain of {noise['gain']:.2f}. The StrongARM's own noise while it decides is not "
        f"included.")
    add("")
    add(table(("Figure", "Value"), [
        ("Output noise, differential, over the band", f"{noise['out_rms_uv']:.0f} uV rms"),
        ("Input-referred noise over the band", f"{noise['in_rms_uv']:.0f} uV rms"),
        (f"Input-referred density at {hertz(noise['spot_hz'])}", f"{noise['in_density_nv']:.1f} nV per root Hz"),
        ("Share of the output noise power: res_high_po loads", share(noise["loads_pct"])),
        ("Share: nfet_01v8_lvt input pair", share(noise["pair_pct"])),
        ("Share: rest of sa_core, sa_bias, other", ", ".join(share(noise[f"{group}_pct"])
                                                              for group in ("core", "bias", "other"))),
    ]))
    add("")
    add(f"The res_high_po loads make noise in this analysis ({noise['noisy_loads']:.0f} devices of sa_core "
        f"contribute, the dummy strips have both ends at VSS). The estimate is far below the offset sigma of {sigma:.2f} mV, so offset, not "
        f"noise, sets the smallest split that reads reliably.")
    add("")
    add("![Preamplifier noise](datasheet_noise.png)")
    add("")

    # Not run
    # Open items
    open_items = [f"- {key}: {reason}." for key, reason in pending.items() if ":" not in key]
    if open_items:
        add("## Open items")
        add("")
        add(f"These are the project's own items in `{PENDING}`, as it stood when this file was written. Their "
            f"figures were written into the list with each item, so they are stale wherever the run above "
            f"differs.")
        add("")
        out.extend(open_items)
        add("")

    add("## What was not run")
    add("")
    lines = [f"- {row.name} ({row.config}): {row.reason}." for row in found if row.value is None]
    lines += [
        "- Periodic noise: ngspice has none, so the noise above is a .noise estimate of the preamplifier alone.",
        "- The benches at the other crossings of the specification's ranges (for example ff at 1.62 V and 85 C) "
        "run outside CI by `make crossings`, and their records are not part of this datasheet's run.",
        "- Mismatch samples run at tt for the offset sigma and at the five corners of the specification for "
        "mismatch_read. The split sweep, the wake-up waveform, the input capacitance and the noise run with "
        "no mismatch sample, at the corners named.",
        f"- The tail current of the wake-up trace is read at tt alone, with the split on the pair. The bias_start "
        f"bench reads it at every corner and at both supply ends, with the pair precharged.",
        "- The energy per read runs at tt alone, and the power-down current at ff_hot alone, as their rows say.",
    ]
    out.extend(lines)
    add("")
    return "\n".join(out)


# Bench posts

def capacitance_main(options):
    vdd = _vdd(options.vdd)
    found = input_capacitance(Path(options.raw), vdd)
    for (line, state), farads in sorted(found.items()):
        key = "pd" if state == "power-down" else "read"
        print(f"c_{line}_{key}_ff = {farads * 1e15:.3f}")
    return 0


def noise_main(options):
    figures = preamp_noise(Path(options.raw), Path(options.log))
    if figures["noisy_loads"] < 2:
        raise MeasureError(f"only {figures['noisy_loads']} res_high_po devices of sa_core make noise, "
                           "so the loads are silent in this simulation")
    for key in NOISE_FIGURES:
        print(f"{key} = {figures[key]:.6g}")
    return 0


def _vdd(text):
    if text is None:
        raise DatasheetError("no supply given: pass --vdd or set SIGNOFF_VDD")
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"supply {text!r} is no number") from None


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ragsensewake.datasheet",
                                     description="Build doc/datasheet.md and its plots.")
    commands = parser.add_subparsers(dest="command", required=True)
    helps = {"build": "check the run, run the sweeps, then write the datasheet",
             "sweep": "run the datasheet's own benches with signoff sim",
             "write": "write the datasheet from a sign-off run and sweeps already run"}
    for name, text in helps.items():
        step = commands.add_parser(name, help=text)
        if name in ("build", "write"):
            step.add_argument("--run", default="build/signoff", help="sign-off run folder (default %(default)s)")
            step.add_argument("--run-name", default=None, help="words that name the run, for the datasheet")
            step.add_argument("--doc", default="doc", help="folder for datasheet.md and its plots (default %(default)s)")
            step.add_argument("--readme", default=None,
                              help="README whose results table is rewritten from the same run (default: none)")
        step.add_argument("--sweeps", default="build/datasheet", help="folder of the sweeps (default %(default)s)")
        if name in ("build", "sweep"):
            step.add_argument("-j", "--jobs", type=int, default=2, help="parallel ngspice runs (default %(default)s)")

    cap = commands.add_parser("capacitance", help="input capacitance from the input_cap bench's raw file")
    cap.add_argument("raw")
    cap.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="supply in volts (default $SIGNOFF_VDD)")

    noise = commands.add_parser("noise", help="noise figures from the preamp_noise bench's raw file and log")
    noise.add_argument("raw")
    noise.add_argument("log")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    if options.command == "capacitance":
        return capacitance_main(options)
    if options.command == "noise":
        return noise_main(options)

    # Check the run before the sweeps, which take minutes
    run = load_run(options.run, options.run_name) if options.command != "sweep" else None
    if options.command != "write":
        if options.jobs < 1:
            raise DatasheetError(f"-j {options.jobs}: needs at least one run at a time")
        sweep(options.sweeps, options.jobs)
    if run is not None:
        write(run, load_sweeps(options.sweeps), options.doc, options.readme)
    return 0


if __name__ == "__main__":
    sys.exit(command(main, "datasheet"))
