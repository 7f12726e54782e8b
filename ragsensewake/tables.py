"""gm/ID and latch delay tables"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import SPICEINIT, Error, command, raw
from .measure import MissingEdge, crossing

DEVICES = ("nfet_01v8_lvt", "nfet_01v8", "pfet_01v8")
LENGTHS_UM = (0.15, 0.5, 0.75, 1.0, 2.0)
WIDTH_UM = 5.0
VDS = 0.9
VGS_STEP = 0.01
VDD = 1.8
TEMP = 27
CORNER = "tt"
DIFFERENTIAL_MV = (1, 3, 10, 30, 100, 210, 300)
COMMON_MODE_DROP = 0.25
CLOCK_EDGE = 50e-12
CLOCK_START = 1e-9
CLOCK_RESISTANCE = 100
OUTPUT_LOAD = 4e-15
STOP = 4e-9
DEVICE_COLUMNS = ("l_um", "vgs_v", "id_a", "gm_s", "gds_s", "gm_id_per_v", "id_w_a_per_um", "cgg_f")
LATCH_COLUMNS = ("split_mv", "delay_ns")


class SweepError(Error):
    """An ngspice sweep that failed or gave no usable result."""


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Error("PDK_ROOT is not set, so the kit's models can't be found")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise Error(f"no model library at {library}")
    return library


def junctions(width):
    """ad, as, pd and ps for a single finger with 0.29 um diffusion ends."""
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def simulate(deck_text, name, work):
    """Run one deck in batch mode and return the waveforms that it wrote."""
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    deck = work / f"{name}.cir"
    result = work / f"{name}.raw"
    log = work / f"{name}.log"
    if result.exists():
        result.unlink()
    deck.write_text(deck_text)
    try:
        finished = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    except FileNotFoundError:
        raise SweepError("ngspice is not on PATH") from None
    log.write_text(finished.stdout + finished.stderr)
    errors = [line for line in (finished.stdout + finished.stderr).splitlines()
              if line.lower().lstrip().startswith("error") or "failed" in line.lower()]
    if finished.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit status {finished.returncode}"
        raise SweepError(f"ngspice failed on {deck} ({reason}), see {log}")
    return raw.read(result)


def device_deck(device, library):
    polarity = -1 if device.startswith("pfet") else 1
    model = f"sky130_fd_pr__{device}"
    lines = [f"{device} gm/ID sweep", f".lib {library} {CORNER}", f".temp {TEMP}", "", "* Gate and drains"]
    lines.append("vg g 0 0")
    saves = []
    for index in range(1, len(LENGTHS_UM) + 1):
        lines.append(f"vd{index} d{index} 0 {polarity * VDS}")
    lines += ["", "* One device for each length"]
    for index, length in enumerate(LENGTHS_UM, start=1):
        lines.append(f"xm{index} d{index} g 0 0 {model} w={WIDTH_UM} l={length} {junctions(WIDTH_UM)}")
        saves += [f"@m.xm{index}.m{model}[{key}]" for key in ("gm", "gds", "id", "cgg")]
    lines += ["", f".save {' '.join(saves)}", ".control",
              f"dc vg 0 {polarity * VDD} {polarity * VGS_STEP}",
              "set filetype=binary", f"write {device}.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def device_table(device, library, work):
    """Rows of one device's table, every length stacked."""
    waves = simulate(device_deck(device, library), device, work)
    model = f"sky130_fd_pr__{device}"
    vgs = np.abs(raw.vector(waves, "v-sweep"))
    rows = []
    for index, length in enumerate(LENGTHS_UM, start=1):
        def operating(key):
            return np.abs(raw.vector(waves, f"@m.xm{index}.m{model}[{key}]"))
        current = np.abs(raw.vector(waves, f"i(@m.xm{index}.m{model}[id])"))
        gm, gds, cgg = operating("gm"), operating("gds"), operating("cgg")
        if np.any(current <= 0):
            raise SweepError(f"{device} at L {length} um has a zero drain current, so gm/ID is undefined")
        for point in range(len(vgs)):
            rows.append((length, vgs[point], current[point], gm[point], gds[point],
                         gm[point] / current[point], current[point] / WIDTH_UM, cgg[point]))
    return rows


def latch_deck(latch, library):
    common = VDD - COMMON_MODE_DROP
    lines = ["sa_latch delay against input", f".lib {library} {CORNER}", f".temp {TEMP}",
             f'.include "{latch}"', "", "* Supply and clock",
             f"vdd vdd 0 {VDD}",
             f"vclock clock 0 PWL(0 0 {CLOCK_START:g} 0 {CLOCK_START + CLOCK_EDGE:g} {VDD})", ""]
    saves = []
    for index, split in enumerate(DIFFERENTIAL_MV, start=1):
        lines += [f"* {split} mV",
                  f"vinp{index} inp{index} 0 {common + split * 1e-3 / 2:.6f}",
                  f"vinn{index} inn{index} 0 {common - split * 1e-3 / 2:.6f}",
                  f"rclock{index} clock clk{index} {CLOCK_RESISTANCE}",
                  f"xlatch{index} vdd 0 inp{index} inn{index} clk{index} outp{index} outn{index} sa_latch",
                  f"cloadp{index} outp{index} 0 {OUTPUT_LOAD:g}",
                  f"cloadn{index} outn{index} 0 {OUTPUT_LOAD:g}", ""]
        saves += [f"v(clk{index})", f"v(outp{index})", f"v(outn{index})"]
    lines += [f".save {' '.join(saves)}", ".control", f"tran 1p {STOP:g}",
              "set filetype=binary", "write latch.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def latch_table(latch, library, work):
    """Rows of split and delay; INP above INN must make OUTN fall while OUTP stays high."""
    waves = simulate(latch_deck(latch, library), "latch", work)
    time = raw.vector(waves, "time")
    half = VDD / 2
    rows = []
    for index, split in enumerate(DIFFERENTIAL_MV, start=1):
        clock = crossing(time, raw.vector(waves, f"v(clk{index})"), half, "rise")
        falls = {}
        for output in ("outp", "outn"):
            try:
                falls[output] = crossing(time, raw.vector(waves, f"v({output}{index})"), half, "fall", after=clock)
            except MissingEdge:
                pass
        if "outn" not in falls:
            raise SweepError(f"latch made no decision at {split} mV (OUTN never fell below VDD/2)")
        if falls.get("outp", np.inf) <= falls["outn"]:
            raise SweepError(f"latch decided the wrong way at {split} mV (OUTP fell first)")
        rows.append((split, (falls["outn"] - clock) * 1e9))
    return rows


def write_table(path, columns, rows, about):
    with open(path, "w") as table:
        table.write(f"# {about}, written by python3 -m ragsensewake.tables\n")
        table.write(",".join(columns) + "\n")
        for row in rows:
            table.write(",".join(f"{value:.6g}" for value in row) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ragsensewake.tables",
                                     description="Write gm/ID and StrongARM delay tables from ngspice sweeps.")
    parser.add_argument("--out", default="build/tables", help="folder for the CSV tables")
    parser.add_argument("--latch", default="spice/sa_latch.spice", help="netlist holding .subckt sa_latch")
    parser.add_argument("--only", choices=("devices", "latch"), help="run one group of sweeps")
    options = parser.parse_args(argv)
    out = Path(options.out)
    work = out / "sweeps"
    out.mkdir(parents=True, exist_ok=True)
    library = models()
    print(f"models {library} {CORNER}, {TEMP} C", flush=True)

    # Sweep each device
    if options.only != "latch":
        for device in DEVICES:
            print(f"sweeping {device}, L {', '.join(map(str, LENGTHS_UM))} um, W {WIDTH_UM} um, |VDS| {VDS} V", flush=True)
            rows = device_table(device, library, work)
            path = out / f"{device}.csv"
            about = f"{device} at {CORNER} {TEMP} C, W {WIDTH_UM} um, |VDS| {VDS} V, VSB 0, magnitudes"
            write_table(path, DEVICE_COLUMNS, rows, about)
            print(f"wrote {path} ({len(rows)} rows)", flush=True)

    # Sweep the latch input
    if options.only != "devices":
        latch = Path(options.latch)
        if not latch.is_file():
            raise Error(f"latch netlist {latch} does not exist, so no latch delay table was written")
        print(f"sweeping {latch} at {VDD} V, common mode VDD - {COMMON_MODE_DROP} V, "
              f"inputs {', '.join(map(str, DIFFERENTIAL_MV))} mV", flush=True)
        rows = latch_table(latch.resolve(), library, work)
        path = out / "latch_delay.csv"
        about = (f"sa_latch at {CORNER} {TEMP} C {VDD} V, common mode VDD - {COMMON_MODE_DROP} V, "
                 f"clock edge {CLOCK_EDGE * 1e12:g} ps through {CLOCK_RESISTANCE} Ohm, {OUTPUT_LOAD * 1e15:g} fF loads, "
                 "delay from the CLK pin's 50% to the falling output's VDD/2")
        write_table(path, LATCH_COLUMNS, rows, about)
        for split, delay in rows:
            print(f"  {split:5g} mV  {delay:.4f} ns", flush=True)
        print(f"wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(command(main, "tables"))
