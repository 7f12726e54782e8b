"""Sizing and table tests"""

import os
import subprocess

import numpy as np
import pytest

from ragsensewake.sizing import at_gm_id, resistor_constants, resistor_length

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def synthetic_table():
    """One length whose gm/ID peaks at 25 /V and then falls linearly with VGS."""
    vgs = np.linspace(0, 1.8, 181)
    gm_id = np.where(vgs < 0.3, 10 + 50 * vgs, 25 - 10 * (vgs - 0.3))
    current = 1e-6 * np.exp(vgs)
    return {
        "l_um": np.full_like(vgs, 0.5),
        "vgs_v": vgs,
        "id_a": current,
        "gm_s": gm_id * current,
        "gds_s": 0.01 * current,
        "gm_id_per_v": gm_id,
        "id_w_a_per_um": current / 5,
        "cgg_f": np.full_like(vgs, 10e-15),
    }


def test_gm_id_lookup_uses_the_strong_inversion_side():
    print("gm/ID 14 lies at VGS 1.4 V on the falling side, 0.08 V on the rising side")
    point = at_gm_id(synthetic_table(), 0.5, 14.0)
    assert point["vgs"] == pytest.approx(1.4, abs=1e-9)
    assert point["id_w"] == pytest.approx(1e-6 * np.exp(1.4) / 5, rel=1e-3)
    assert point["gds_id"] == pytest.approx(0.01, rel=1e-3)
    assert at_gm_id(synthetic_table(), 0.5, 30.0) is None


def test_load_resistor_length_matches_ngspice(tmp_path):
    print("res_high_po sized for 10 kOhm at W 0.69 um, checked by an operating point at the model's tnom")
    constants, _, _ = resistor_constants(PDK_ROOT)
    length, _, _ = resistor_length(constants, 10e3, 0.69)
    library = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
    deck = tmp_path / "resistor.cir"
    deck.write_text(f"""res_high_po length check
.lib {library} tt
.temp 30
vload top 0 0.25
xload top 0 0 sky130_fd_pr__res_high_po w=0.69 l={length:.6f}
.control
set num_threads=1
op
print -0.25/i(vload)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    line = next(text for text in result.stdout.splitlines() if text.startswith("-0.25/i(vload)"))
    resistance = float(line.split("=")[1])
    print(f"L {length:.3f} um gives {resistance:.1f} Ohm")
    assert resistance == pytest.approx(10e3, rel=1e-3)


def test_sizing_without_tables_fails(module, tmp_path):
    result = module("sizing", "--tables", tmp_path)
    assert result.returncode == 1
    assert "is missing" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def test_tables_without_latch_fails(module, tmp_path):
    result = module("tables", "--only", "latch", "--out", tmp_path, "--latch", tmp_path / "sa_latch.spice")
    assert result.returncode == 1
    assert "does not exist" in result.stderr
    assert not (tmp_path / "latch_delay.csv").exists()


def test_tables_with_a_broken_latch_fails(module, cases, tmp_path):
    print("a latch file without .subckt sa_latch makes ngspice fail")
    result = module("tables", "--only", "latch", "--out", tmp_path, "--latch", cases / "offset_netlist.cir")
    assert result.returncode == 1
    assert "ngspice failed" in result.stderr
    assert not (tmp_path / "latch_delay.csv").exists()
