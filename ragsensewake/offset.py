"""Offset bisection on one ngspice process

ngspice runs in pipe mode (ngspice -p), so the models load once for each sample.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import SPICEINIT, Error, command

LOW_MV = -40.0
HIGH_MV = 40.0
HALVINGS = 10
MEASURE = "dout_end"
MARKER = "@@ragsensewake-done@@"
ERROR_LINE = re.compile(
    r"^\s*error\b|failed!|timestep too small|simulation interrupted|aborted|there aren't any circuits",
    re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(Error):
    """ngspice reported an error, exited, or printed no usable measure."""


class Ngspice:
    """One interactive ngspice process fed through a pipe."""

    def __init__(self, directory, program="ngspice"):
        try:
            self.process = subprocess.Popen(
                [program, "-p"], cwd=directory, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            raise SimulationError(f"{program} is not on PATH") from None
        self.log = []

    def send(self, line):
        """Send one command and return its output lines, raising on any error line."""
        try:
            self.process.stdin.write(f"{line}\necho {MARKER}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice exited before '{line}'") from None
        # Read up to the echoed marker, since pipe mode gives no other sign that a command has finished
        output = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                self.process.wait()
                tail = " | ".join(item.strip() for item in output[-3:] if item.strip())
                raise SimulationError(
                    f"ngspice exited with status {self.process.returncode} during '{line}' ({tail})")
            if text.strip() == MARKER:
                break
            output.append(text)
            self.log.append(text)
        for text in output:
            if ERROR_LINE.search(text):
                raise SimulationError(f"ngspice error during '{line}': {text.strip()}")
        return output

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()


def measure(output):
    """Value of the body's dout_end measure in the output of one run."""
    pattern = re.compile(rf"^\s*{MEASURE}\s*=\s*({NUMBER})\b", re.IGNORECASE)
    values = [float(match.group(1)) for text in output if (match := pattern.match(text))]
    if len(values) != 1:
        raise SimulationError(f"run printed {len(values)} values of the measure {MEASURE}, expected one")
    return values[0]


def header_vdd(header):
    """Supply from a '.param vdd=' line in the header, or None."""
    for text in Path(header).read_text().splitlines():
        match = re.match(rf"^\s*\.param\b.*\bvdd\s*=\s*\{{?\s*({NUMBER})\s*\}}?(\s|$)", text, re.IGNORECASE)
        if match:
            return float(match.group(1))
    return None


def build_deck(header, netlist, body, directory):
    """Write the deck that includes header, netlist and body, and return its path."""
    for label, path in (("header", header), ("netlist", netlist), ("body", body)):
        if not Path(path).is_file():
            raise Error(f"{label} file {path} does not exist")
    for text in Path(body).read_text().splitlines():
        if re.match(r"^\s*\.(end|control)\s*$", text, re.IGNORECASE):
            raise Error(f"body {body} must hold no .end or .control line, the deck adds its own")
    deck = Path(directory) / "offset_deck.cir"
    lines = [
        "offset bisection on the split",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        f'.include "{Path(body).resolve()}"',
        ".end",
    ]
    deck.write_text("\n".join(lines) + "\n")
    return deck


def bisect(decide, low=LOW_MV, high=HIGH_MV, halvings=HALVINGS):
    """Split in mV at which decide(split_mv) flips, from a fixed count of halvings."""
    low_decision = decide(low)
    high_decision = decide(high)
    if low_decision == high_decision:
        raise Error(f"both ends of the bracket ({low:g} and {high:g} mV) decide {int(low_decision)}, "
                    "so the offset lies outside it or the circuit never decides")
    for _ in range(halvings):
        middle = (low + high) / 2
        if decide(middle) == low_decision:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def run(header, netlist, body, directory, vdd=None, program="ngspice", bracket=HIGH_MV):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    deck = build_deck(header, netlist, body, directory)
    if vdd is None:
        vdd = header_vdd(header)
    if vdd is None and os.environ.get("SIGNOFF_VDD"):
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise Error(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is no number") from None
    if vdd is None:
        raise Error(f"no supply: the header {header} has no '.param vdd=' and neither --vdd nor SIGNOFF_VDD is set")
    print(f"deck {deck}, VDD {vdd} V, bracket {-bracket:g} to {bracket:g} mV, {HALVINGS} halvings", file=sys.stderr)

    ngspice = Ngspice(directory, program)
    try:
        # Apply the kit's spinit settings, which take effect only before the deck is read
        for setting in SPICEINIT.splitlines():
            ngspice.send(setting)
        ngspice.send(f"source {deck.name}")
        steps = 0

        # Decide one split
        def decide(split_mv):
            nonlocal steps
            steps += 1
            ngspice.send(f"alterparam split={split_mv * 1e-3:.9g}")
            ngspice.send("reset")
            dout = measure(ngspice.send("run"))
            ngspice.send("destroy all")
            decision = dout > vdd / 2
            print(f"step {steps}: split {split_mv:+.4f} mV, DOUT {dout:.4f} V, decides {int(decision)}", file=sys.stderr)
            return decision

        offset_mv = bisect(decide, -bracket, bracket)
    finally:
        ngspice.close()
        (directory / "offset_ngspice.log").write_text("".join(ngspice.log))
    return offset_mv, steps


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ragsensewake.offset",
                                     description="Bisect on the split for the input-referred offset of one sample.")
    parser.add_argument("--body", required=True, help="bench body with .param split, .tran and .meas dout_end")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="default $SIGNOFF_HEADER")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="default $SIGNOFF_NETLIST")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="default $SIGNOFF_DIR")
    parser.add_argument("--bracket", type=float, default=HIGH_MV, help="half-width of the search in mV (default %(default)g)")
    parser.add_argument("--vdd", type=float, default=None, help="supply in volts (default from the header, then $SIGNOFF_VDD)")
    options = parser.parse_args(argv)
    for name in ("header", "netlist", "dir"):
        if not getattr(options, name):
            raise Error(f"no {name}: pass --{name} or set SIGNOFF_{name.upper()}")
    offset_mv, steps = run(options.header, options.netlist, options.body, options.dir, options.vdd, bracket=options.bracket)
    print(f"offset_mv = {offset_mv:.4f}")
    print(f"steps = {steps}")
    return 0


if __name__ == "__main__":
    sys.exit(command(main, "offset"))
