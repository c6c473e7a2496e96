# ---------------------------------------------------------------------------
# test_characterise.py  characteriser, Liberty writer and Verilog writer
# ---------------------------------------------------------------------------

import json
import shutil
import threading
from pathlib import Path

import pytest

from updrail.models import liberty, reading, verilog
from updrail.sim import characterise, runner
from updrail.studies import kit_comparison
from test_reading import LIBRARY

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TYP   = {"process": "tt", "vdd": 1.2, "temp": 25.0}


# ---------------------------------------------------------------------------
# Descriptions
# ---------------------------------------------------------------------------

def describe(tmp_path, timing, cells=None):
    (tmp_path / "timing.toml").write_text(timing)
    (tmp_path / "cells.toml").write_text(cells or (ROOT / "cells" / "cells.toml").read_text())
    return characterise.load_timing(tmp_path / "timing.toml", tmp_path / "cells.toml")


INV = """
[inv_2]
leakage = ["A", "!A"]
[inv_2.function]
Y = "!A"
[[inv_2.arc]]
pin = "Y"
related = "A"
edges = ["rise", "fall"]
when = ""
"""


def test_project_description_loads():
    described = characterise.load_timing()
    assert set(described) == {"cmos2ddpl_1", "inv_2", "ddpl_nand2_1", "ddpl_xor2_1", "ddpl_dff_1"}
    assert described["ddpl_dff_1"]["sequential"]
    arcs = described["ddpl_xor2_1"]["arcs"]
    assert len(arcs) == 12
    assert all(a["sense"] == "positive_unate" for a in arcs)


def test_inverter_arc_is_negative_unate(tmp_path):
    [rise, fall] = describe(tmp_path, INV)["inv_2"]["arcs"]
    assert (rise["edge"], rise["input_from"], rise["sense"]) == ("rise", 1, "negative_unate")
    assert (fall["edge"], fall["input_from"]) == ("fall", 0)


def test_kit_cell_name_is_refused(tmp_path):
    cells = "[sg13g2_inv_2]\ninputs = [\"A\"]\noutputs = [\"Y\"]\n"
    with pytest.raises(characterise.CharacterisationError, match="kit cell"):
        describe(tmp_path, INV.replace("inv_2", "sg13g2_inv_2"), cells)


def test_made_up_kit_is_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kit = "nokit"\n[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(characterise.CharacterisationError, match="nokit"):
        characterise.corners(limits)


def test_project_corners():
    assert characterise.corners() == {"typ_1p20V_25C": TYP, "slow_1p08V_125C": {"process": "ss", "vdd": 1.08,
                                                                          "temp": 125.0}}


def test_when_must_state_every_side_input(tmp_path):
    text = (ROOT / "cells" / "timing.toml").read_text().replace('when    = "!CLK & A & B & B_N"', 'when = "!CLK & A & B"')
    with pytest.raises(characterise.CharacterisationError, match="leaves \\['B_N'\\] open"):
        describe(tmp_path, text)


def test_arc_that_cannot_happen_is_refused(tmp_path):
    text = (ROOT / "cells" / "timing.toml").read_text().replace('when    = "!CLK & A & B & B_N"',
                                                                  'when    = "!CLK & A & B & !B_N"')
    with pytest.raises(characterise.CharacterisationError, match="A_N cannot make Y fall"):
        describe(tmp_path, text)


def test_garbled_description_fails(tmp_path):
    with pytest.raises(characterise.CharacterisationError, match="garbled"):
        describe(tmp_path, INV + "\n[[inv_2.arc]\n")


def test_garbled_function_fails(tmp_path):
    with pytest.raises(characterise.CharacterisationError, match="garbled"):
        describe(tmp_path, INV.replace('Y = "!A"', 'Y = "!A &"'))


def test_expression_evaluation():
    assert characterise.evaluate("CLK | (A_N & B_N)", {"CLK": 0, "A_N": 1, "B_N": 1})
    assert not characterise.evaluate("CLK | (A_N & B_N)", {"CLK": 0, "A_N": 0, "B_N": 1})
    with pytest.raises(characterise.CharacterisationError, match="needs"):
        characterise.evaluate("A & B", {"A": 1})
    with pytest.raises(characterise.CharacterisationError, match="holds"):
        characterise.evaluate("__import__('os')", {})


# ---------------------------------------------------------------------------
# Netlists and runs
# ---------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(characterise.CharacterisationError, match="no extracted netlist"):
        characterise.plan(characterise.load_timing(), "typ_1p20V_25C", TYP, extracted=tmp_path, out=tmp_path)


def test_netlist_with_other_ports_fails(tmp_path):
    (tmp_path / "inv_2.spice").write_text(".subckt inv_2 A Z VDD VSS\n.ends\n")
    described = {"inv_2": characterise.load_timing()["inv_2"]}
    with pytest.raises(characterise.CharacterisationError, match="ports"):
        characterise.plan(described, "typ_1p20V_25C", TYP, extracted=tmp_path, out=tmp_path)


def fake_ngspice(tmp_path, monkeypatch, out, err=None):
    script = tmp_path / "fake_ngspice"
    shutil.copyfile(CASES / "runner" / "fake_ngspice", script)
    script.chmod(0o755)
    monkeypatch.setenv("FAKE_NGSPICE_OUT", str(CASES / "charz" / out))
    monkeypatch.setenv("FAKE_NGSPICE_CODE", "0")
    if err:
        monkeypatch.setenv("FAKE_NGSPICE_ERR", str(CASES / "charz" / err))
    else:
        monkeypatch.delenv("FAKE_NGSPICE_ERR", raising=False)
    return str(script)


def inverter_project(tmp_path):
    (tmp_path / "extracted").mkdir()
    shutil.copyfile(ROOT / "cells" / "inv_2.spice", tmp_path / "extracted" / "inv_2.spice")
    (tmp_path / "timing.toml").write_text(INV)
    return dict(timing=tmp_path / "timing.toml", extracted=tmp_path / "extracted", out=tmp_path / "out",
                slews=(0.0966,), loads=(0.004,), corner_names=["typ_1p20V_25C"])


def test_ngspice_error_fails_the_characterisation(tmp_path, monkeypatch):
    ngspice = fake_ngspice(tmp_path, monkeypatch, "arc.out", err="error.err")
    with pytest.raises(characterise.CharacterisationError, match="ngspice reported"):
        characterise.characterise(ngspice=ngspice, **inverter_project(tmp_path))


def test_run_without_crossing_fails_the_characterisation(tmp_path, monkeypatch):
    ngspice = fake_ngspice(tmp_path, monkeypatch, "nocross.out")
    with pytest.raises(characterise.CharacterisationError, match="no value printed for delay"):
        characterise.characterise(ngspice=ngspice, **inverter_project(tmp_path))


def run(edge="fall"):
    return {"pin": "Y", "related": "A", "edge": edge}


def test_levels_of_an_arc_that_happened_pass():
    characterise.check_levels("inv_2", run(), {"before": 1.19, "after": 0.01}, 1.2)
    characterise.check_levels("inv_2", run("rise"), {"before": 0.01, "after": 1.19}, 1.2)


@pytest.mark.parametrize("before, after", [(1.07, 0.01), (1.19, 0.13)])
def test_levels_just_past_the_rail_fail(before, after):
    with pytest.raises(characterise.CharacterisationError, match="did not happen"):
        characterise.check_levels("inv_2", run(), {"before": before, "after": after}, 1.2)


# ---------------------------------------------------------------------------
# Writers
# ---------------------------------------------------------------------------

def measured():
    grid = [[0.1]]
    arcs = []
    for edge, start in (("rise", 1), ("fall", 0)):
        arcs.append({"pin": "Y", "related": "A", "edge": edge, "input_from": start, "when": "",
                     "sense": "negative_unate", "delay": [[0.04 if edge == "rise" else 0.03]],
                     "transition": grid, "energy": [[0.005]]})
    return {"corner": TYP, "slews": [0.0966], "loads": [0.004],
            "cells": {"inv_2": {"arcs": arcs, "caps": {"A": {"rise": 0.006, "fall": 0.007}},
                                "leakage": [{"when": "A", "power": 150.0}, {"when": "!A", "power": 70.0}]}}}


def test_liberty_writer_round_trip():
    described = {"inv_2": characterise.load_timing()["inv_2"]}
    text = liberty.write(measured(), "typ_1p20V_25C", described)
    assert text.startswith("/* Generated by updrail.models.liberty")
    library = reading.parse(text)
    cells = {c["args"][0]: c for c in reading.children(library, "cell")}
    assert set(cells) == {"inv_2", "tap_1"}
    assert cells["inv_2"]["attrs"]["cell_leakage_power"] == "110"
    pin = {p["args"][0]: p for p in reading.children(cells["inv_2"], "pin")}
    assert pin["A"]["attrs"]["capacitance"] == "0.0065"
    timing = reading.children(pin["Y"], "timing")[0]
    assert reading.entry(library, reading.children(timing, "cell_rise")[0], 0.0966, 0.004) == 0.04


SLOW = {"process": "ss", "vdd": 1.08, "temp": 125.0}


@pytest.mark.parametrize("corner, name, vdd", [(TYP, "typ_1p20V_25C", 1.2), (SLOW, "slow_1p08V_125C", 1.08)])
def test_liberty_writer_states_the_supplies(corner, name, vdd):
    described = {"inv_2": characterise.load_timing()["inv_2"]}
    data = measured()
    data["corner"] = corner
    library = reading.parse(liberty.write(data, name, described))
    assert reading.voltages(library) == {"VDD": vdd, "VSS": 0.0}

    for cell in reading.children(library, "cell"):
        supplies = {p["args"][0]: p["attrs"] for p in reading.children(cell, "pg_pin")}
        assert supplies == {"VDD": {"pg_type": "primary_power", "voltage_name": "VDD"},
                            "VSS": {"pg_type": "primary_ground", "voltage_name": "VSS"}}, cell["args"]
        for signal in reading.children(cell, "pin"):
            assert signal["attrs"]["related_power_pin"] == "VDD"
            assert signal["attrs"]["related_ground_pin"] == "VSS"
    cells = {c["args"][0]: c for c in reading.children(library, "cell")}
    assert set(cells) == {"inv_2", "tap_1"} and reading.children(cells["tap_1"], "pin") == []


def test_committed_liberty_states_the_supplies():
    for corner, vdd in (("typ_1p20V_25C", 1.2), ("slow_1p08V_125C", 1.08)):
        library = reading.read(ROOT / "lib" / f"updrail_{corner}.lib")
        assert reading.voltages(library) == {"VDD": vdd, "VSS": 0.0}
        for cell in reading.children(library, "cell"):
            assert [p["args"][0] for p in reading.children(cell, "pg_pin")] == ["VDD", "VSS"], cell["args"]


def test_liberty_writer_refuses_a_kit_cell():
    data = measured()
    data["cells"]["sg13g2_inv_2"] = data["cells"].pop("inv_2")
    with pytest.raises(reading.LibertyError, match="kit cell"):
        liberty.write(data, "typ_1p20V_25C", {"sg13g2_inv_2": characterise.load_timing()["inv_2"]})


def test_verilog_delays_are_the_stated_table_entries(tmp_path):
    described = {"inv_2": characterise.load_timing()["inv_2"]}
    source = tmp_path / "probe.lib"
    source.write_text(liberty.write(measured(), "typ_1p20V_25C", described))
    [path] = verilog.write_all(source, tmp_path / "v")
    text = path.read_text()
    assert text.startswith("// Generated by updrail.models.verilog from probe.lib")
    assert "(A => Y) = (0.0400, 0.0300);" in text
    assert "assign Y = !A;" in text


def test_verilog_writer_refuses_a_cell_without_delay(tmp_path):
    described = {"inv_2": characterise.load_timing()["inv_2"]}
    text = liberty.write(measured(), "typ_1p20V_25C", described)
    text = text.replace("cell_rise (delay_template)", "rise_constraint (delay_template)")
    text = text.replace("cell_fall (delay_template)", "fall_constraint (delay_template)")
    source = tmp_path / "probe.lib"
    source.write_text(text)
    with pytest.raises(verilog.VerilogError, match="no delay table"):
        verilog.write_all(source, tmp_path / "v")


def test_committed_verilog_matches_the_committed_liberty():
    library = reading.read(ROOT / "lib" / "updrail_typ_1p20V_25C.lib")
    for cell in reading.children(library, "cell"):
        if reading.children(cell, "pin"):
            expected = verilog.module(library, cell, "updrail_typ_1p20V_25C.lib")
            assert (ROOT / "verilog" / f"{cell['args'][0]}.v").read_text() == expected


# ---------------------------------------------------------------------------
# Energy per cycle against a whole cycle in ngspice
# ---------------------------------------------------------------------------

def full_cycle(tmp_path, netlist, load):
    """One precharge and evaluation of ddpl_nand2_1 with every rail falling in turn."""
    vdd = TYP["vdd"]
    events = {"CLK": [(0, vdd), (1.0, vdd), (1.02, 0), (6.0, 0), (6.02, vdd)],
              "A": [(0, vdd), (2.0, vdd), (2.02, 0), (7.0, 0), (7.02, vdd)],
              "B": [(0, vdd), (3.0, vdd), (3.02, 0), (7.0, 0), (7.02, vdd)],
              "A_N": [(0, vdd), (4.0, vdd), (4.02, 0), (7.0, 0), (7.02, vdd)],
              "B_N": [(0, vdd), (5.0, vdd), (5.02, 0), (7.0, 0), (7.02, vdd)]}
    ports = characterise.ports_of(netlist, "ddpl_nand2_1")
    lines = characterise.header("ddpl_nand2_1", netlist, TYP)
    lines += [characterise.source(pin, points) for pin, points in events.items()]
    lines += [characterise.instance("ddpl_nand2_1", ports), f"CY Y 0 {load}p", f"CYN Y_N 0 {load}p",
              ".meas tran charge INTEG i(VVDD) FROM=0.9n TO=8.9n",
              ".meas tran ileak AVG i(VVDD) FROM=8.5n TO=8.9n"]
    text = "\n".join(lines + characterise.footer(9.0))
    init = runner.spiceinit("tests of updrail.sim.characterise")
    figures = runner.run_all({"cycle": (text, tmp_path / "cycle", ("charge", "ileak"))}, init, 1)["cycle"]
    supplied = -vdd * figures["charge"] + vdd * figures["ileak"] * 8.0e-9
    return (supplied - 2 * load * 1e-12 * vdd * vdd) * 1e12


def test_cycle_energy_matches_a_whole_cycle(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    netlist = ROOT / "cells" / "ddpl_nand2_1.spice"
    (tmp_path / "extracted").mkdir()
    shutil.copyfile(netlist, tmp_path / "extracted" / "ddpl_nand2_1.spice")
    timing = (ROOT / "cells" / "timing.toml").read_text()
    (tmp_path / "timing.toml").write_text(timing[timing.index("[ddpl_nand2_1]"):timing.index("# ----", timing.index("[ddpl_nand2_1]"))])
    slew, load = 0.0186, 0.004
    results, cpu = characterise.characterise(["typ_1p20V_25C"], tmp_path / "out", timing=tmp_path / "timing.toml",
                                      extracted=tmp_path / "extracted", slews=(slew,), loads=(load,))
    described = characterise.load_timing(tmp_path / "timing.toml")["ddpl_nand2_1"]
    composed = characterise.cycle_energy(results["typ_1p20V_25C"]["cells"]["ddpl_nand2_1"], described, 0, 0) * 1e3
    whole = full_cycle(tmp_path, tmp_path / "extracted" / "ddpl_nand2_1.spice", load) * 1e3
    print(f"composed {composed:.2f} fJ, whole cycle {whole:.2f} fJ")
    assert abs(composed - whole) <= 0.25 * whole


# ---------------------------------------------------------------------------
# Comparison with the kit
# ---------------------------------------------------------------------------

def test_committed_kit_comparison_is_current():
    corners = sorted(characterise.corners(), reverse=True)
    assert (ROOT / "doc" / "kit_comparison.txt").read_text() == kit_comparison.report(corners)


def test_comparison_refuses_a_missing_cell():
    library = reading.parse(LIBRARY)
    with pytest.raises(kit_comparison.CompareError, match="not in the library"):
        kit_comparison.figures(library, "sg13g2_inv_2", ("A", "Y"))


def test_comparison_refuses_an_arc_without_its_group():
    library = reading.parse(LIBRARY)
    with pytest.raises(kit_comparison.CompareError, match="0 timing groups"):
        kit_comparison.figures(library, "c", ("A", "Y"))


def test_comparison_needs_a_kit_library(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit_comparison.CompareError, match="PDK_ROOT"):
        kit_comparison.kit_library("typ_1p20V_25C")


def test_cycle_energy_needs_a_clocked_cell():
    with pytest.raises(characterise.CharacterisationError, match="clocked"):
        characterise.cycle_energy({"arcs": []}, characterise.load_timing()["inv_2"], 0, 0)


# ---------------------------------------------------------------------------
# Converter
# ---------------------------------------------------------------------------

def converter_measured(short, long):
    arcs = []
    for pin, early in (("Y", "A"), ("Y_N", "!A")):
        for when in ("A", "!A"):
            delay = short if when == early else long
            arcs.append({"pin": pin, "related": "CLK", "edge": "fall", "when": when, "sense": "positive_unate",
                         "input_from": 1, "delay": [[delay]], "transition": [[0.05]], "energy": [[0.05]]})
    return {"arcs": arcs}


def test_converter_with_its_early_rails_passes():
    described = characterise.load_timing()["cmos2ddpl_1"]
    liberty.check_early("cmos2ddpl_1", described, converter_measured(0.15, 0.95))


@pytest.mark.parametrize("short, long", [(0.95, 0.15), (0.15, 0.15)])
def test_converter_with_swapped_or_equal_rails_is_refused(short, long):
    described = characterise.load_timing()["cmos2ddpl_1"]
    with pytest.raises(reading.LibertyError, match="refused: cmos2ddpl_1's Y falls no sooner under A"):
        liberty.check_early("cmos2ddpl_1", described, converter_measured(short, long))


def test_early_rail_is_taken_from_the_runs():
    described = characterise.load_timing()["cmos2ddpl_1"]
    arcs = converter_measured(0.15, 0.95)["arcs"]
    assert characterise.early_rail(described, arcs, 1) == "Y"
    assert characterise.early_rail(described, arcs, 0) == "Y_N"
    swapped = converter_measured(0.95, 0.15)["arcs"]
    assert characterise.early_rail(described, swapped, 1) == "Y_N"


def test_window_search_needs_a_bracket():
    assert characterise.bisect_change(lambda t: t >= 0.3, 0.0, 1.0) == pytest.approx(0.3, abs=1.0 / 2 ** characterise.SEARCH_STEPS)
    with pytest.raises(characterise.CharacterisationError, match="not bracketed"):
        characterise.bisect_change(lambda t: True, 0.0, 1.0)
    with pytest.raises(characterise.CharacterisationError, match="not bracketed"):
        characterise.bisect_change(lambda t: False, 0.0, 1.0)


def fake_window_runs(monkeypatch):
    """A converter whose window is 0 ns of setup and 0.5 ns of hold, with every ngspice run counted."""
    calls, lock = [], threading.Lock()
    monkeypatch.setattr(characterise, "ports_of", lambda netlist, cell: ["A", "CLK", "Y", "Y_N"])
    monkeypatch.setattr(characterise, "window_deck",
                        lambda cell, ports, description, netlist, corner, old, new, change: (old, new, change))

    def simulate(deck, folder, names, init, ngspice, timeout):
        old, new, change = deck
        with lock:
            calls.append(folder)
        if change is None:
            value, late_at = old, 1.0
        elif change < 0:
            value, late_at = new, 1.0
        else:
            value, late_at = old, (1.0 if change >= 0.5 else 0.5)
        early, late = ("t_y", "t_y_n") if value else ("t_y_n", "t_y")
        return {early: 0.1e-9, late: late_at * 1e-9}

    monkeypatch.setattr(characterise, "simulate", simulate)
    return calls


def test_window_run_count_is_the_number_of_runs(tmp_path, monkeypatch):
    calls = fake_window_runs(monkeypatch)
    described = characterise.load_timing()["cmos2ddpl_1"]
    arcs = converter_measured(0.15, 0.95)["arcs"]
    found = characterise.window("cmos2ddpl_1", described, arcs, tmp_path / "cmos2ddpl_1.spice", TYP,
                                tmp_path, "")
    steps = characterise.SEARCH_STEPS
    assert len(calls) == 4 * (2 + steps) + 2
    assert found["runs"] == len(calls)
    assert found["setup"]["rise"] == pytest.approx(0.0, abs=2.0 / 2 ** steps)
    assert found["hold"]["fall"] == pytest.approx(0.5, abs=3.0 / 2 ** steps)


def test_subset_keeps_only_the_named_cells():
    text = characterise.subset((ROOT / "cells" / "timing.toml").read_text(), ["cmos2ddpl_1"])
    assert "[cmos2ddpl_1.window]" in text and "[ddpl_nand2_1]" not in text and "[[inv_2.arc]]" not in text
