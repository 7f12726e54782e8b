"""First-cut sizes from the gm/ID tables"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import Error, command
from .tables import WIDTH_UM

BRANCH_CURRENT = 25e-6
TAIL_CURRENT = 50e-6
REFERENCE_CURRENT = 10e-6
LOAD_DROP = 0.25
PAIR_GAIN = 3.5
PAIR_GM_ID = PAIR_GAIN / LOAD_DROP
PAIR_MIN_AREA = 6.0
LOAD_MIN_WIDTH = 0.69
MIRROR_GM_ID = 10.0
VBN_BUDGET = 75e-15

# Keep the mirror gates to half of the VBN budget, leaving the rest for junctions, wiring and the power-down switch
VBN_GATE_SHARE = 0.5
LATCH_SPLIT_MV = 210
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TableError(Error):
    """A table that is missing, malformed or lacks the asked operating point."""


def load_table(path):
    """Columns of a CSV table written by ragsensewake.tables, skipping '#' lines."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table {path} is missing, run python3 -m ragsensewake.tables first")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise TableError(f"table {path} has no rows")
    names = lines[0].split(",")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(names):
            raise TableError(f"table {path}: row {number} has {len(fields)} fields, the header {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"table {path}: row {number} holds a field that is no number") from None
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def at_gm_id(table, length, target):
    """Interpolate the strong-inversion side of one length's sweep at a gm/ID, or return None."""
    rows = np.isclose(table["l_um"], length)
    if not np.any(rows):
        raise TableError(f"no rows for L {length} um")
    gm_id = table["gm_id_per_v"][rows]
    peak = int(np.argmax(gm_id))
    if target > gm_id[peak] or target < gm_id[-1]:
        return None
    branch = slice(peak, None)
    falling = gm_id[branch]
    if np.any(np.diff(falling) >= 0):
        raise TableError(f"gm/ID at L {length} um does not fall steadily above its peak")

    def value(column):
        return float(np.interp(target, falling[::-1], table[column][rows][branch][::-1]))

    return {
        "vgs": value("vgs_v"),
        "id_w": value("id_w_a_per_um"),
        "gds_id": value("gds_s") / value("id_a"),
        "cgg_w": value("cgg_f") / WIDTH_UM,
    }


def lengths(table):
    return sorted(set(np.round(table["l_um"], 6)))


def preamp_pair(table):
    print(f"Preamplifier pair, nfet_01v8_lvt, {BRANCH_CURRENT * 1e6:g} uA a side "
          f"(tail {TAIL_CURRENT * 1e6:g} uA), gain {PAIR_GAIN} over a {LOAD_DROP} V load drop, "
          f"so gm/ID {PAIR_GM_ID:g} /V")
    print(f"  {'L um':>6} {'W um':>8} {'W*L um2':>8} {'VGS V':>7} {'gain':>6}")
    load = LOAD_DROP / BRANCH_CURRENT
    choices = []
    for length in lengths(table):
        point = at_gm_id(table, length, PAIR_GM_ID)
        if point is None:
            print(f"  {length:6.2f}  gm/ID {PAIR_GM_ID:g} is out of the table's range")
            continue
        width = BRANCH_CURRENT / point["id_w"]
        area = width * length
        gds = point["gds_id"] * BRANCH_CURRENT
        gain = PAIR_GM_ID * BRANCH_CURRENT * load / (1 + gds * load)
        print(f"  {length:6.2f} {width:8.2f} {area:8.2f} {point['vgs']:7.3f} {gain:6.2f}")
        if area >= PAIR_MIN_AREA:
            choices.append((area, length, width, gain))
    if not choices:
        raise TableError(f"no length in the table gives W*L of at least {PAIR_MIN_AREA} um2 at gm/ID {PAIR_GM_ID:g}")
    area, length, width, gain = min(choices)
    print(f"  pair: W {width:.2f} um, L {length:g} um, W*L {area:.2f} um2, gm/ID {PAIR_GM_ID:g} /V, "
          f"gain {gain:.2f} with the device's own gds (least gate area with W*L of at least {PAIR_MIN_AREA:g} um2)")


def _subcircuit(text, name, path):
    match = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise TableError(f"{path}: no .subckt {name}")
    return match.group(1)


def _find(pattern, text, what, path):
    match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise TableError(f"{path}: can't read {what} (the kit's expression has changed?)")
    return float(match.group(1))


def _nominal(name, path):
    text = Path(path).read_text()
    return _find(rf"^\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+", text, name, path)


def resistor_constants(root):
    """Sheet, head and width terms of res_high_po at the nominal corner, read from the kit's files."""
    continuous = Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous"
    model_path = continuous / "models_resistors.spice"
    if not model_path.is_file():
        raise TableError(f"no resistor models at {model_path}")
    body = _subcircuit(model_path.read_text(), "sky130_fd_pr__res_high_po", model_path)
    constants = {
        "head": _find(rf"rhead_ps\s*=\s*({NUMBER})", body, "rhead_ps", model_path),
        "head_width": _find(rf"rhead\s+\S+\s+\S+\s+rhead_model\s+w\s*=\s*\{{weff\+({NUMBER})\}}\s+l\s*=\s*1\s",
                            body, "the head width", model_path),
        "length_offset": _find(rf"leff\s*=\s*\{{l\+({NUMBER})\}}", body, "leff", model_path),
        "width_offset": _find(rf"rbody_dw\s*=\s*\{{({NUMBER})\+sw_polycd\*2e6\}}", body, "rbody_dw", model_path),
    }

    # Check the expressions that the length formula below assumes
    _find(rf"weff\s*=\s*\{{w\+rbody_dw-({NUMBER})\*max\(0\.69-w,0\)\+2\*sw_polycd\}}", body, "weff", model_path)
    if "rsh = {rhead_ps*sw_poly_head_res" not in body or "rsh = {sw_sky130_fd_pr__res_high_po_rs" not in body:
        raise TableError(f"{model_path}: head or body sheet expression of res_high_po has changed")

    resistor_path = continuous / "parameters_res_nom.spice"
    fet_path = continuous / "parameters_fet_tt.spice"
    constants["sheet"] = _nominal("sw_sky130_fd_pr__res_high_po_rs", resistor_path)
    constants["head_factor"] = _nominal("sw_poly_head_res", resistor_path)
    constants["polycd"] = _nominal("sw_polycd", fet_path)
    return constants, model_path, resistor_path


def resistor_length(constants, resistance, width):
    """Drawn length of res_high_po for a resistance at a width of at least 0.69 um."""
    effective = width + constants["width_offset"] + constants["polycd"] * 2e6 + 2 * constants["polycd"]
    head = constants["head"] * constants["head_factor"] / (effective + constants["head_width"])
    length = (resistance - head) * effective / constants["sheet"] - constants["length_offset"]
    return length, head, effective


def load_resistor(root):
    constants, model_path, resistor_path = resistor_constants(root)
    resistance = LOAD_DROP / BRANCH_CURRENT
    width = LOAD_MIN_WIDTH
    length, head, effective = resistor_length(constants, resistance, width)
    print(f"Load resistor, res_high_po, {LOAD_DROP} V / {BRANCH_CURRENT * 1e6:g} uA = {resistance / 1e3:g} kOhm")
    print(f"  sheet {constants['sheet']:g} Ohm/sq ({resistor_path.name}), "
          f"head {constants['head'] * constants['head_factor']:g} Ohm um over W + {constants['head_width']:g} um "
          f"({model_path.name})")
    print(f"  load: W {width:g} um (effective {effective:.4f} um), L {length:.2f} um, "
          f"heads {head:.1f} Ohm, body {resistance - head:.1f} Ohm, nominal at the model's tnom")


def mirror(table):
    print(f"Tail and bias mirror, nfet_01v8 at gm/ID {MIRROR_GM_ID:g} /V (about {2 / MIRROR_GM_ID:.2f} V of VDSAT), "
          f"tail {TAIL_CURRENT * 1e6:g} uA, reference {REFERENCE_CURRENT * 1e6:g} uA")
    print(f"  {'L um':>6} {'W tail':>8} {'W ref':>8} {'VGS V':>7} {'VBN gates fF':>13}")
    choices = []
    for length in lengths(table):
        point = at_gm_id(table, length, MIRROR_GM_ID)
        if point is None:
            print(f"  {length:6.2f}  gm/ID {MIRROR_GM_ID:g} is out of the table's range")
            continue
        tail = TAIL_CURRENT / point["id_w"]
        reference = REFERENCE_CURRENT / point["id_w"]
        gates = (tail + reference) * point["cgg_w"]
        print(f"  {length:6.2f} {tail:8.2f} {reference:8.2f} {point['vgs']:7.3f} {gates * 1e15:13.1f}")
        if gates <= VBN_GATE_SHARE * VBN_BUDGET:
            choices.append((length, tail, reference, gates, point["vgs"]))
    limit = VBN_GATE_SHARE * VBN_BUDGET * 1e15
    if not choices:
        raise TableError(f"no length keeps the tail and reference gates under {limit:g} fF on VBN")
    length, tail, reference, gates, vgs = max(choices)
    print(f"  mirror: L {length:g} um, tail W {tail:.2f} um, reference W {reference:.2f} um, "
          f"{gates * 1e15:.1f} fF of gate on VBN (longest L with gates under {limit:g} fF, "
          f"half of the {VBN_BUDGET * 1e15:g} fF VBN budget), "
          f"{gates * vgs / REFERENCE_CURRENT * 1e9:.1f} ns to charge them to VGS from IREF")


def latch_delay(path):
    table = load_table(path)
    rows = np.isclose(table["split_mv"], LATCH_SPLIT_MV)
    if not np.any(rows):
        raise TableError(f"table {path} has no row at {LATCH_SPLIT_MV} mV")
    delay = float(table["delay_ns"][rows][0])
    print(f"StrongARM latch: {delay:.3f} ns from CLK to the falling output at {LATCH_SPLIT_MV} mV (tt, 27 C, 1.8 V)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ragsensewake.sizing",
                                     description="Print first-cut sizes from the gm/ID and latch tables.")
    parser.add_argument("--tables", default="build/tables", help="folder written by ragsensewake.tables")
    options = parser.parse_args(argv)
    tables = Path(options.tables)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Error("PDK_ROOT is not set, so the resistor model can't be read")

    lvt = load_table(tables / "nfet_01v8_lvt.csv")
    standard = load_table(tables / "nfet_01v8.csv")
    preamp_pair(lvt)
    load_resistor(root)
    mirror(standard)

    # Read the latch table, which exists only once the latch netlist does
    latch = tables / "latch_delay.csv"
    if not latch.is_file():
        print(f"sizing: error: latch table {latch} is missing, so the latch delay is not printed", file=sys.stderr)
        return 1
    latch_delay(latch)
    return 0


if __name__ == "__main__":
    sys.exit(command(main, "sizing"))
