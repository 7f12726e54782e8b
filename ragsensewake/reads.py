"""Read checks for the wake and delay benches"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import Error, command, raw
from .measure import MissingEdge, crossing, value_at, window

SAE_SEARCH = 0.5e-9
DECISION_WINDOW = 2.0e-9
SETTLE = 3.0e-9
KICK_LEAD = 20e-12
SPLIT_MV = (58.0, 62.0)
FAILING_NS = 1000.0
KINDS = ("read", "prime", "first")
MEASURED = ("read", "first")  # kinds whose delay the delay mode and model_check measure; a prime read is judged only
VECTORS = {
    "sae": "v(sae)",
    "pd": "v(pd)",
    "bl": "v(bl)",
    "blb": "v(blb)",
    "dout": "v(dout)",
    "lat_p": "v(lat_p)",
    "lat_n": "v(lat_n)",
}


class ScheduleError(Error):
    """A read schedule that can't be parsed or doesn't fit the waveform."""


@dataclass
class Row:
    line: int
    sae_ns: float
    expected: int
    kind: str


@dataclass
class Read:
    row: Row
    sae: float | None
    decision: float | None
    dout: float | None
    problem: str

    @property
    def correct(self):
        return not self.problem


def read_schedule(path):
    """Parse a schedule CSV with the header sae_ns,expected,kind."""
    path = Path(path)
    if not path.is_file():
        raise ScheduleError(f"{path}: no such schedule")
    rows = []
    header_seen = False
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        text = text.strip()
        if not text or text.startswith("#"):
            continue
        fields = [field.strip() for field in text.split(",")]
        if not header_seen:
            if fields != ["sae_ns", "expected", "kind"]:
                raise ScheduleError(f"{path}:{number}: header must be sae_ns,expected,kind, not {text!r}")
            header_seen = True
            continue
        if len(fields) != 3:
            raise ScheduleError(f"{path}:{number}: expected 3 fields, got {text!r}")
        try:
            sae_ns = float(fields[0])
        except ValueError:
            raise ScheduleError(f"{path}:{number}: sae_ns {fields[0]!r} is no number") from None
        if not math.isfinite(sae_ns) or sae_ns < 0:
            raise ScheduleError(f"{path}:{number}: sae_ns {fields[0]!r} is no time")
        if fields[1] not in ("0", "1"):
            raise ScheduleError(f"{path}:{number}: expected must be 0 or 1, not {fields[1]!r}")
        if fields[2] not in KINDS:
            raise ScheduleError(f"{path}:{number}: kind must be one of {', '.join(KINDS)}, not {fields[2]!r}")
        rows.append(Row(number, sae_ns, int(fields[1]), fields[2]))
    if not rows:
        raise ScheduleError(f"{path}: no reads in the schedule")
    if any(later.sae_ns <= earlier.sae_ns for earlier, later in zip(rows, rows[1:])):
        raise ScheduleError(f"{path}: reads are not in time order")
    return rows


class Bench:
    """Waveforms of one bench run, with the read rules applied to them."""

    def __init__(self, waves, names, vdd):
        self.time = raw.vector(waves, "time")
        self.waves = {key: raw.vector(waves, name) for key, name in names.items()}
        self.vdd = vdd
        self.half = vdd / 2

    def judge(self, row):
        nominal = row.sae_ns * 1e-9
        if nominal + SAE_SEARCH + SETTLE > self.time[-1]:
            raise ScheduleError(
                f"read on line {row.line} (SAE at {row.sae_ns} ns) needs the waveform up to "
                f"{(nominal + SAE_SEARCH + SETTLE) * 1e9:.1f} ns, which ends at {self.time[-1] * 1e9:.1f} ns")

        # Find the SAE edge
        try:
            sae = crossing(self.time, self.waves["sae"], self.half, "rise",
                           after=nominal - SAE_SEARCH, before=nominal + SAE_SEARCH)
        except MissingEdge:
            return Read(row, None, None, None, f"no SAE rise within {SAE_SEARCH * 1e9:g} ns of {row.sae_ns:g} ns")

        # Find the StrongARM decision
        decision = self.decision(sae)

        # Sample DOUT once it has settled
        dout = value_at(self.time, self.waves["dout"], sae + SETTLE)
        problems = []
        if decision is None:
            problems.append(f"no StrongARM output fell below VDD/2 within {DECISION_WINDOW * 1e9:g} ns of SAE")
        if row.expected == 1 and not dout > 0.9 * self.vdd:
            problems.append(f"DOUT is {dout:.3f} V at SAE + {SETTLE * 1e9:g} ns, not above 0.9 VDD")
        if row.expected == 0 and not dout < 0.1 * self.vdd:
            problems.append(f"DOUT is {dout:.3f} V at SAE + {SETTLE * 1e9:g} ns, not below 0.1 VDD")
        return Read(row, sae, decision, dout, "; ".join(problems))

    def decision(self, sae):
        falls = []
        for key in ("lat_p", "lat_n"):
            try:
                falls.append(crossing(self.time, self.waves[key], self.half, "fall",
                                      after=sae, before=sae + DECISION_WINDOW))
            except MissingEdge:
                pass
        return min(falls) if falls else None

    def release(self, before):
        return crossing(self.time, self.waves["pd"], self.half, "fall", before=before, last=True)

    def dout_edge(self, read, stop):
        edge = "rise" if read.row.expected == 1 else "fall"
        return crossing(self.time, self.waves["dout"], self.half, edge, after=read.sae, before=stop)

    def differential(self):
        return self.waves["bl"] - self.waves["blb"]


def describe(read):
    row = read.row
    state = "correct" if read.correct else f"wrong, {read.problem}"
    return f"line {row.line} ({row.kind} at {row.sae_ns:g} ns, expecting {row.expected}): {state}"


def judge_all(bench, rows):
    """Judge every read of the schedule, printing each verdict."""
    reads = []
    for row in rows:
        read = bench.judge(row)
        print(describe(read), file=sys.stderr)
        reads.append(read)
    return reads


def split_at(bench, read):
    """BL minus BLB at SAE in mV, positive in the direction of the expected bit."""
    at = read.sae if read.sae is not None else read.row.sae_ns * 1e-9
    split = value_at(bench.time, bench.differential(), at) * 1e3
    return split if read.row.expected == 1 else -split


def wake(bench, rows, splits=False):
    """Print errors, reads and the wake-up time from PD release to the first read's DOUT edge."""
    firsts = [row for row in rows if row.kind == "first"]
    if len(firsts) != 1:
        raise ScheduleError(f"wake mode needs exactly one read of kind first, found {len(firsts)}")

    reads = judge_all(bench, rows)
    errors = sum(not read.correct for read in reads)

    # Time the first read after the wake
    first = next(read for read in reads if read.row.kind == "first")
    notes = []
    wake_ns = FAILING_NS
    if not first.correct:
        notes.append(f"note: wake_ns set to {FAILING_NS:g} because the first read is wrong ({first.problem})")
    else:
        try:
            dout = bench.dout_edge(first, first.sae + SETTLE)
            release = bench.release(first.sae)
            wake_ns = (dout - release) * 1e9
        except MissingEdge as missing:
            notes.append(f"note: wake_ns set to {FAILING_NS:g} because of a missing edge ({missing})")

    print(f"reads = {len(reads)}")
    print(f"errors = {errors}")
    print(f"wake_ns = {wake_ns:.4f}")

    # Compare the split of the first read with a settled read of the same bit
    if splits:
        index = reads.index(first)
        settled = next((read for read in reads[index + 1:] if read.row.expected == first.row.expected), None)
        if settled is None:
            raise ScheduleError("no read after the first expects the same bit, so no settled split to compare")
        print(f"split_first_mv = {split_at(bench, first):.3f}")
        print(f"split_settled_mv = {split_at(bench, settled):.3f}")
    for note in notes:
        print(note)


def settle(bench, rows):
    """Print the time from PD's release to the DOUT edge of the first read from which every read is right."""
    if rows[0].kind != "first" or any(row.kind == "first" for row in rows[1:]):
        raise ScheduleError("settle mode needs exactly one read of kind first, the release-cycle read, ahead of the rest")

    reads = judge_all(bench, rows)
    errors = sum(not read.correct for read in reads)

    # Time the first read of the run of right reads that lasts to the end. A right read after a
    # wrong one may leave DOUT where it was, and only a flip proves a read, so the next one counts then.
    start = next((index for index in range(len(reads)) if all(read.correct for read in reads[index:])), None)
    notes = []
    first_correct_ns = FAILING_NS
    dout = None
    while start is not None and dout is None:
        read = reads[start]
        following = reads[start + 1].row.sae_ns * 1e-9 - SAE_SEARCH if start + 1 < len(reads) else read.sae + SETTLE
        try:
            dout = bench.dout_edge(read, following)
        except MissingEdge as missing:
            notes.append(f"note: read {start + 1} is right but DOUT did not flip ({missing}), so the next read counts")
            start = start + 1 if start + 1 < len(reads) else None
    if start is None:
        notes.append(f"note: first_correct_ns set to {FAILING_NS:g} because no right read that flips DOUT lasts to the end")
    else:
        try:
            release = bench.release(reads[0].sae if reads[0].sae is not None else rows[0].sae_ns * 1e-9)
            first_correct_ns = (dout - release) * 1e9
        except MissingEdge as missing:
            notes.append(f"note: first_correct_ns set to {FAILING_NS:g} because PD's release is missing ({missing})")

    print(f"reads = {len(reads)}")
    print(f"errors = {errors}")
    print(f"first_correct_read = {start + 1 if start is not None else 0}")
    print(f"first_correct_ns = {first_correct_ns:.4f}")
    for note in notes:
        print(note)


def delay(bench, rows):
    """Print delay, split and kickback of each measured read, then the error count.

    A read of kind first is the release-cycle read: it is measured like the others, and its
    kickback is printed again as release_kickback_mv.
    """
    measured = [row for row in rows if row.kind in MEASURED]
    if sum(row.kind == "first" for row in rows) > 1:
        raise ScheduleError("delay mode takes at most one read of kind first")
    if sorted(row.expected for row in measured) != [0, 1]:
        raise ScheduleError("delay mode needs two measured reads, one expecting 0 and one expecting 1")

    reads = judge_all(bench, rows)
    wrong = {read.row.line for read in reads if not read.correct}

    # Measure each measured read
    difference = bench.differential()
    notes = []
    release_kick = None
    for index, read in enumerate(reads):
        if read.row.kind not in MEASURED:
            continue
        label = f"read on line {read.row.line}"
        if read.sae is None:
            split = value_at(bench.time, difference, read.row.sae_ns * 1e-9)
            notes.append(f"note: {label} has no SAE edge, so delay_ns and kickback_mv are set to "
                         f"{FAILING_NS:g} and split_mv is taken at the nominal SAE time")
            delay_ns = kick_mv = FAILING_NS
        else:
            following = reads[index + 1].row.sae_ns * 1e-9 - SAE_SEARCH if index + 1 < len(reads) else bench.time[-1]
            try:
                delay_ns = (bench.dout_edge(read, following) - read.sae) * 1e9
            except MissingEdge as missing:
                notes.append(f"note: {label} has delay_ns set to {FAILING_NS:g}, no DOUT edge ({missing})")
                delay_ns = FAILING_NS
            split = value_at(bench.time, difference, read.sae)
            stop = read.decision if read.decision is not None else read.sae + DECISION_WINDOW
            _, values = window(bench.time, difference, read.sae - KICK_LEAD, stop)
            kick_mv = float(max(abs(values - values[0]))) * 1e3

        # Hold the split to its range, in the expected direction
        split_mv = split * 1e3 if read.row.expected == 1 else -split * 1e3
        if not SPLIT_MV[0] <= split_mv <= SPLIT_MV[1]:
            wrong.add(read.row.line)
            notes.append(f"note: {label} has a split of {split * 1e3:+.2f} mV (BL minus BLB) lies outside "
                         f"{SPLIT_MV[0]:g} to {SPLIT_MV[1]:g} mV in the direction of the expected bit")

        print(f"delay_ns = {delay_ns:.4f}")
        print(f"split_mv = {abs(split) * 1e3:.3f}")
        print(f"kickback_mv = {kick_mv:.3f}")
        if read.row.kind == "first":
            release_kick = kick_mv

    if release_kick is not None:
        print(f"release_kickback_mv = {release_kick:.3f}")
    print(f"errors = {len(wrong)}")
    for note in notes:
        print(note)


def _locate(name):
    path = Path(name)
    bench_dir = os.environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and bench_dir and (Path(bench_dir) / path).exists():
        return Path(bench_dir) / path
    return path


def _vdd(text):
    if text is None:
        raise Error("no supply given: pass --vdd or set SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise Error(f"supply {text!r} is no number") from None
    if not 0.5 < vdd < 3.0:
        raise Error(f"supply {vdd} V is out of range for this kit")
    return vdd


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ragsensewake.reads",
                                     description="Judge the reads of a wake or delay bench run.")
    parser.add_argument("mode", choices=("wake", "delay", "settle"))
    parser.add_argument("raw", help="raw file of the run (relative paths are tried in $SIGNOFF_DIR first)")
    parser.add_argument("schedule", help="CSV with sae_ns,expected,kind (located like the raw file)")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="supply in volts (default $SIGNOFF_VDD)")
    parser.add_argument("--splits", action="store_true",
                        help="wake mode: also print the split at SAE of the first read and of a settled read")
    for key, name in VECTORS.items():
        parser.add_argument(f"--{key.replace('_', '-')}", dest=key, default=name, help=f"vector (default {name})")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    vdd = _vdd(options.vdd)
    rows = read_schedule(_locate(options.schedule))
    waves = raw.read(_locate(options.raw))
    needed = ("sae", "pd", "dout", "lat_p", "lat_n") if options.mode in ("wake", "settle") else \
        ("sae", "bl", "blb", "dout", "lat_p", "lat_n")
    if options.mode == "wake" and options.splits:
        needed += ("bl", "blb")
    bench = Bench(waves, {key: getattr(options, key) for key in needed}, vdd)
    print(f"judging {len(rows)} reads of {options.raw} at VDD {vdd} V", file=sys.stderr)
    if options.mode == "wake":
        wake(bench, rows, options.splits)
    elif options.mode == "settle":
        settle(bench, rows)
    else:
        delay(bench, rows)
    return 0


if __name__ == "__main__":
    sys.exit(command(main, "reads"))
