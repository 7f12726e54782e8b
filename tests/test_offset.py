"""Offset bisection tests"""

import pytest

from ragsensewake import Error
from ragsensewake.offset import HALVINGS, HIGH_MV, LOW_MV, bisect

RESOLUTION_MV = (HIGH_MV - LOW_MV) / 2 ** HALVINGS


def local(cases, body, directory):
    return ["--body", cases / body, "--header", cases / "offset_header.cir",
            "--netlist", cases / "offset_netlist.cir", "--dir", directory]


def test_ideal_comparator_offset(module, parse_figures, cases, tmp_path):
    print("B-source comparator with a 3.0 mV offset behind a 10 ps RC")
    result = module("offset", *local(cases, "offset_ideal.cir", tmp_path))
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert figures["offset_mv"][0] == pytest.approx(3.0, abs=RESOLUTION_MV)
    assert figures["steps"] == [HALVINGS + 2]
    assert (tmp_path / "offset_deck.cir").is_file()


def test_ideal_comparator_from_the_environment(module, parse_figures, cases, tmp_path):
    print("header, netlist and folder from the SIGNOFF_ variables")
    environment = {"SIGNOFF_HEADER": str(cases / "offset_header.cir"),
                   "SIGNOFF_NETLIST": str(cases / "offset_netlist.cir"), "SIGNOFF_DIR": str(tmp_path)}
    result = module("offset", "--body", cases / "offset_ideal.cir", environment=environment)
    assert result.returncode == 0
    assert parse_figures(result.stdout)["offset_mv"][0] == pytest.approx(3.0, abs=RESOLUTION_MV)


def test_comparator_that_always_decides_one_fails(module, cases, tmp_path):
    result = module("offset", *local(cases, "offset_stuck.cir", tmp_path))
    assert result.returncode == 1
    assert "both ends of the bracket" in result.stderr
    assert "offset_mv" not in result.stdout


def test_failed_measure_fails(module, cases, tmp_path):
    result = module("offset", *local(cases, "offset_late_measure.cir", tmp_path))
    assert result.returncode == 1
    assert "ngspice error" in result.stderr
    assert "offset_mv" not in result.stdout


def test_missing_body_fails(module, cases, tmp_path):
    result = module("offset", *local(cases, "absent.cir", tmp_path))
    assert result.returncode == 1
    assert "does not exist" in result.stderr


@pytest.mark.parametrize("offset_mv", [-12.3, 0.0, 39.0])
@pytest.mark.parametrize("polarity", [1, -1])
def test_bisection_finds_the_flip(offset_mv, polarity):
    print(f"decision flips at {offset_mv} mV, polarity {polarity}")
    found = bisect(lambda split: (split > offset_mv) == (polarity > 0))
    assert found == pytest.approx(offset_mv, abs=RESOLUTION_MV)


def test_bisection_outside_the_bracket_fails():
    with pytest.raises(Error):
        bisect(lambda split: split > 55.0)
