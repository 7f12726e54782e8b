"""Sequencer netlister tests"""

import os
import re
import tomllib

import pytest

from ragsensewake.seqnet import NetlistError, build_netlist, main, read_kit_cells, read_verilog

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MACRO_ORDER = ["clk", "rst_n", "ready", "pch_hold"]


@pytest.fixture(scope="module")
def kit():
    print(f"reading the kit's cells under {PDK_ROOT}")
    return read_kit_cells(PDK_ROOT)


@pytest.fixture
def final_netlist(cases):
    return read_verilog(cases / "seqnet_final.v", "wake_seq")


def instance_lines(lines):
    return {line.split()[0]: line.split()[1:] for line in lines}


def test_flow_netlist_shape(final_netlist, kit):
    print("OpenROAD-shaped netlist: escaped names, empty pin lists, alphabetical ports")
    assert final_netlist.ports == ["clk", "pch_hold", "ready", "rst_n"]
    assert len(final_netlist.instances) == 10
    ports, lines, used, left_out = build_netlist(final_netlist, *kit, MACRO_ORDER)
    assert ports == ["CLK", "RST_N", "READY", "PCH_HOLD"]
    assert left_out == {"sky130_fd_sc_hd__tapvpwrvgnd_1": 2, "sky130_fd_sc_hd__fill_8": 1,
                        "sky130_fd_sc_hd__fill_1": 1}
    assert sorted(used) == ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__conb_1",
                            "sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__dfrtn_1"]


def test_flow_netlist_connections(final_netlist, kit):
    print("pins of the falling-edge flip-flop, the two tie cells and the port buffers")
    _, lines, _, _ = build_netlist(final_netlist, *kit, MACRO_ORDER)
    instances = instance_lines(lines)
    # dfrtn_1 pins: CLK_N D RESET_B VGND VNB VPB VPWR Q
    flop = instances["Xready__DFF_NN0_"]
    assert flop[0] == "CLK" and flop[-1] == "sky130_fd_sc_hd__dfrtn_1"
    assert flop[3:7] == ["VSS", "VSS", "VDDS", "VDDS"]
    # conb_1 pins: VGND VNB VPB VPWR HI LO
    tie = instances["Xready__DFF_NN0__2"]
    assert tie[4] == flop[1], "the tie cell's HI drives D"
    assert re.fullmatch(r".*_lo_open", tie[5])
    hold_tie = instances["X_4__1"]
    assert hold_tie[5] == "PCH_HOLD", "the other tie cell's LO drives the pch_hold port"
    assert re.fullmatch(r".*_hi_open", hold_tie[4])
    assert hold_tie[:4] == ["VSS", "VSS", "VDDS", "VDDS"]
    # buf_1 pins: A VGND VNB VPB VPWR X
    assert instances["Xinput3"][0] == "RST_N" and instances["Xinput3"][5] == flop[2]
    assert instances["Xoutput4"][0] == flop[7] and instances["Xoutput4"][5] == "READY"
    assert instances["XFILLER_2_4"][:4] == ["VSS", "VSS", "VDDS", "VDDS"]


def test_port_order_must_list_every_port(final_netlist, kit):
    with pytest.raises(NetlistError, match="does not list the module's ports"):
        build_netlist(final_netlist, *kit, ["clk", "rst_n", "ready"])


def test_command_writes_both_files(cases, tmp_path, capsys):
    netlist, cells = tmp_path / "wake_seq.spice", tmp_path / "kit_cells.spice"
    status = main([str(cases / "seqnet_final.v"), "--ports", " ".join(MACRO_ORDER),
                   "--netlist", str(netlist), "--cells", str(cells), "--pdk-root", PDK_ROOT])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert "left out, as they hold no devices: 1 sky130_fd_sc_hd__fill_1, 1 sky130_fd_sc_hd__fill_8, " \
           "2 sky130_fd_sc_hd__tapvpwrvgnd_1" in output
    assert ".subckt wake_seq CLK RST_N READY PCH_HOLD VDDS VSS" in netlist.read_text()
    subcircuits = re.findall(r"^\.subckt (\S+)", cells.read_text(), re.MULTILINE)
    assert "sky130_fd_sc_hd__tapvpwrvgnd_1" not in subcircuits
    assert "sky130_fd_sc_hd__decap_3" in subcircuits


def test_configuration_lists_the_built_kit_cells():
    print("every kit cell of build/seq/kit_cells.spice has a [[cell]] entry, and offset and model_check list it")
    built = os.path.join(ROOT, "build", "seq", "kit_cells.spice")
    assert os.path.isfile(built), "build/seq/kit_cells.spice is missing; run make build first"
    with open(built) as handle:
        subcircuits = set(re.findall(r"^\.subckt (\S+)", handle.read(), re.MULTILINE))
    with open(os.path.join(ROOT, "signoff", "ragsensewake.toml"), "rb") as handle:
        configuration = tomllib.load(handle)
    entries = {cell["name"] for cell in configuration["cell"]
               if cell.get("schematic") == "build/seq/kit_cells.spice"}
    assert entries == subcircuits
    for name in ("offset", "model_check"):
        bench = next(bench for bench in configuration["bench"] if bench["name"] == name)
        assert subcircuits <= set(bench["cell"]), name
