"""Cell lists of the command benches against the drawn cells their decks place"""

import re
import tomllib
from pathlib import Path

import pytest

from ragsensewake import model_check
from ragsensewake.datasheet import DatasheetError, instantiates

ROOT = Path(__file__).resolve().parents[1]


def command_decks(bench):
    """Decks that a command bench simulates with its cell list."""
    command = bench["command"]
    body = re.search(r"--body\s+(\S+)", command)
    if body:
        return [body.group(1)]
    if "ragsensewake.model_check" in command:
        return list(model_check.DECKS)
    return []


def missing_cells(config):
    """For each command bench, the drawn cells that its decks place but its cell list leaves out."""
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    found = {}
    for bench in config.get("bench", []):
        if "command" not in bench or "cell" not in bench:
            continue
        decks = command_decks(bench)
        if not decks:
            raise ValueError(f"bench {bench['name']}: no known decks for its command {bench['command']!r}")
        found[bench["name"]] = sorted(cell for cell in drawn - set(bench["cell"])
                                      if any(instantiates(ROOT / deck, cell) for deck in decks))
    return found


def test_case_finds_the_left_out_cell():
    print("a body that places a drawn block through two includes, with and without it in the cell list")
    config = tomllib.loads((ROOT / "tests/cases/cells/config.toml").read_text())
    assert missing_cells(config) == {"short_list": ["case_drawn"], "full_list": []}


def test_case_unknown_command_fails():
    config = {"cell": [], "bench": [{"name": "other", "command": "python3 other.py", "cell": ["sa_core"]}]}
    with pytest.raises(ValueError):
        missing_cells(config)


def test_case_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.cir"
    deck.write_text("* case\n.include nothere.spice\n")
    with pytest.raises(DatasheetError, match="missing"):
        instantiates(deck, "case_drawn")


def test_macro_command_benches_list_their_drawn_cells():
    print("offset and model_check must list every drawn cell that their decks place")
    config = tomllib.loads((ROOT / "signoff/ragsensewake.toml").read_text())
    missing = missing_cells(config)
    print(missing)
    assert {"offset", "model_check"} <= set(missing)
    assert missing == {name: [] for name in missing}
