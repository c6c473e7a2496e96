# ---------------------------------------------------------------------------
# test_nodes.py  node lists against their schematics
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from updrail.circuits import nodes

ROOT = Path(__file__).resolve().parents[1]
LIST = ROOT / "cells" / "ddpl_nand2_1.nodes.toml"
SCHEMATIC = ROOT / "cells" / "ddpl_nand2_1.spice"
GATES = ("ddpl_nand2_1", "ddpl_xor2_1")


def write(tmp_path, text):
    path = tmp_path / "cell.nodes.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("cell", GATES)
def test_gate_list_matches_schematic(cell):
    listed = nodes.load(ROOT / "cells" / f"{cell}.nodes.toml", ROOT / "cells" / f"{cell}.spice")
    assert listed["cell"] == cell
    assert listed["nodes"] == {"X": "Y", "Y": "Y", "X_N": "Y_N", "Y_N": "Y_N"}
    assert listed["pairs"] == [("Y", "Y_N")]


@pytest.mark.parametrize("cell", GATES)
def test_gate_list_naming_a_missing_net_fails(cell, tmp_path):
    text = (ROOT / "cells" / f"{cell}.nodes.toml").read_text().replace('name = "X_N"', 'name = "X_M"')
    with pytest.raises(nodes.NodeError, match="X_M is not a net"):
        nodes.load(write(tmp_path, text), ROOT / "cells" / f"{cell}.spice")


def test_missing_list_fails(tmp_path):
    with pytest.raises(nodes.NodeError, match="no node list"):
        nodes.load(tmp_path / "absent.toml", SCHEMATIC)


def test_garbled_list_fails(tmp_path):
    with pytest.raises(nodes.NodeError):
        nodes.load(write(tmp_path, LIST.read_text().replace("[[pair]]", "[[pair]")), SCHEMATIC)


def test_node_missing_from_schematic_fails(tmp_path):
    with pytest.raises(nodes.NodeError, match="X_Q is not a net"):
        nodes.load(write(tmp_path, LIST.read_text().replace('name = "X_N"', 'name = "X_Q"')), SCHEMATIC)


def test_unknown_kind_fails(tmp_path):
    with pytest.raises(nodes.NodeError, match="kind 'dynamic'"):
        nodes.load(write(tmp_path, LIST.read_text().replace('kind = "precharged"', 'kind = "dynamic"', 1)), SCHEMATIC)


def test_pair_rail_without_node_fails(tmp_path):
    text = LIST.read_text().replace('rail = "Y_N"', 'rail = "Y"')
    with pytest.raises(nodes.NodeError, match="rail Y_N of a pair has no listed node"):
        nodes.load(write(tmp_path, text), SCHEMATIC)


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(nodes.NodeError, match="no subcircuit nokit_nand2"):
        nodes.load(write(tmp_path, LIST.read_text().replace('cell = "ddpl_nand2_1"', 'cell = "nokit_nand2"')), SCHEMATIC)


def test_converter_list_matches_schematic():
    listed = nodes.load(ROOT / "cells" / "cmos2ddpl_1.nodes.toml", ROOT / "cells" / "cmos2ddpl_1.spice")
    assert listed["nodes"] == {"X": "Y", "Y": "Y", "X_N": "Y_N", "Y_N": "Y_N", "CLK_D": "CLK",
                               "XDL.D1": "CLK", "XDL.D2": "CLK"}
    assert listed["pairs"] == [("Y", "Y_N")]


def test_converter_list_naming_a_missing_net_fails(tmp_path):
    text = (ROOT / "cells" / "cmos2ddpl_1.nodes.toml").read_text().replace('name = "CLK_D"', 'name = "CLK_E"')
    with pytest.raises(nodes.NodeError, match="CLK_E is not a net"):
        nodes.load(write(tmp_path, text), ROOT / "cells" / "cmos2ddpl_1.spice")


# ---------------------------------------------------------------------------
# Nodes inside an instance
# ---------------------------------------------------------------------------

CONVERTER = ROOT / "cells" / "cmos2ddpl_1.spice"


def test_net_of_an_instance_is_found_by_its_path():
    tree = nodes.subckts(CONVERTER)
    assert nodes.is_net(tree, "cmos2ddpl_1", "XDL.D1")
    assert nodes.is_net(tree, "cmos2ddpl_1", "XDL.XS2.MID")


@pytest.mark.parametrize("name", ["XDL.D9", "XDX.D1", "DL.D1", "XDL.XS9.MID", "XDL.XS1.MID.Q"])
def test_path_that_leads_nowhere_is_no_net(name):
    assert not nodes.is_net(nodes.subckts(CONVERTER), "cmos2ddpl_1", name)


def test_listed_path_missing_from_the_schematic_fails(tmp_path):
    text = (ROOT / "cells" / "cmos2ddpl_1.nodes.toml").read_text().replace('name = "XDL.D2"', 'name = "XDL.D7"')
    with pytest.raises(nodes.NodeError, match="XDL.D7 is not a net"):
        nodes.load(write(tmp_path, text), CONVERTER)


@pytest.mark.parametrize("name, extracted, flattened", [("X_N", "x_n", "X_N"), ("XDL.D1", "xdl_d1", "DL.D1"),
                                                         ("XDL.XS1.MID", "xdl_xs1_mid", "DL.S1.MID")])
def test_names_in_the_extracted_and_flattened_netlists(name, extracted, flattened):
    assert nodes.extracted_name(name) == extracted
    assert nodes.flattened_name(name) == flattened


def test_probe_name_in_a_schematic_follows_the_instances():
    tree = nodes.subckts(CONVERTER)
    assert nodes.probe_name(tree, "cmos2ddpl_1", "XDL.D1") == "xdl.d1"
    assert nodes.probe_name(tree, "cmos2ddpl_1", "X_N") == "x_n"
    assert nodes.probe_name(tree, "cmos2ddpl_1", "XDL.D9") is None


def test_probe_name_in_an_extracted_netlist_is_flat(tmp_path):
    netlist = tmp_path / "cmos2ddpl_1.spice"
    netlist.write_text(".subckt cmos2ddpl_1 A CLK Y Y_N VDD VSS\n"
                       "X0 xdl_d1 CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n.ends\n")
    tree = nodes.subckts(netlist)
    assert nodes.probe_name(tree, "cmos2ddpl_1", "XDL.D1") == "xdl_d1"
    assert nodes.probe_name(tree, "cmos2ddpl_1", "XDL.D2") is None
