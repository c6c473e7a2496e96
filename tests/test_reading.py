# ---------------------------------------------------------------------------
# test_reading.py  Liberty reading through liberty-parser
# ---------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from updrail import template
from updrail.models import reading

ROOT = Path(__file__).resolve().parents[1]


# ---------------------------------------------------------------------------
# The kit's and the project's Liberty
# ---------------------------------------------------------------------------

def kit_typ():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / template.KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def test_kit_typ_liberty_is_read():
    library = reading.read(kit_typ())
    cells = {c["args"][0]: c for c in reading.children(library, "cell")}
    nand = cells["sg13g2_nand2_1"]
    pins = {p["args"][0]: p for p in reading.children(nand, "pin")}
    assert pins["Y"]["attrs"]["function"] == "!(A*B)"
    timing = [t for t in reading.children(pins["Y"], "timing") if t["attrs"]["related_pin"] == "A"]
    assert len(timing) == 1
    fall = reading.children(timing[0], "cell_fall")[0]
    assert reading.entry(library, fall, 0.0186, 0.001) == pytest.approx(0.0301493)


def test_project_typ_liberty_is_read():
    library = reading.read(ROOT / "lib" / "updrail_typ_1p20V_25C.lib")
    names = {c["args"][0] for c in reading.children(library, "cell")}
    assert {"cmos2ddpl_1", "ddpl_nand2_1", "ddpl_xor2_1", "inv_2", "tap_1"} <= names


def test_garbled_kit_liberty_fails_with_its_name(tmp_path):
    text = kit_typ().read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(reading.LibertyError, match=r"cut\.lib: unreadable Liberty"):
        reading.read(cut)


# ---------------------------------------------------------------------------
# Described libraries
# ---------------------------------------------------------------------------

LIBRARY = """library (probe) {
  lu_table_template (t) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.001, 0.01");
  }
  cell (c) {
    pin (Y) {
      timing () {
        cell_fall (t) {
          values ("1, 2", \\
                  "3, 4", \\
                  "6, 5");
        }
      }
    }
  }
}
"""


def table_of(text):
    library = reading.parse(text)
    cell = reading.children(library, "cell")[0]
    timing = reading.children(reading.children(cell, "pin")[0], "timing")[0]
    return library, reading.children(timing, "cell_fall")[0]


def test_entry_picks_the_grid_point_with_unequal_neighbours_in_both_orders():
    library, table = table_of(LIBRARY)
    assert reading.entry(library, table, 0.2, 0.001) == 3
    assert reading.entry(library, table, 0.2, 0.01) == 4
    assert reading.entry(library, table, 0.4, 0.001) == 6
    assert reading.entry(library, table, 0.4, 0.01) == 5
    assert reading.entry(library, table, 0.1, 0.01) == 2


def test_entry_off_the_grid_fails():
    library, table = table_of(LIBRARY)
    with pytest.raises(reading.LibertyError, match="not a grid point"):
        reading.entry(library, table, 0.3, 0.001)


@pytest.mark.parametrize("broken", ['"3, x"', '"3"', '"3, 4, 5"'])
def test_garbled_table_fails(broken):
    library, table = table_of(LIBRARY.replace('"3, 4"', broken))
    with pytest.raises(reading.LibertyError):
        reading.entry(library, table, 0.2, 0.001)


@pytest.mark.parametrize("broken", [LIBRARY[:-3], LIBRARY.replace("index_1 (", "index_1 ((", 1),
                                    LIBRARY.replace("library", "libary"), LIBRARY + "cell (d) { }\n"])
def test_garbled_library_fails(broken):
    with pytest.raises(reading.LibertyError):
        reading.parse(broken)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(reading.LibertyError, match="no Liberty file"):
        reading.read(tmp_path / "absent.lib")


# ---------------------------------------------------------------------------
# Voltage map
# ---------------------------------------------------------------------------

SUPPLIED = """library (probe) {{
  {first}
  {second}
}}
"""


@pytest.mark.parametrize("first, second", [("voltage_map (VDD, 1.2);", "voltage_map (VSS, 0);"),
                                           ("voltage_map (VSS, 0);", "voltage_map (VDD, 1.2);")])
def test_voltage_map_keeps_every_entry(first, second):
    library = reading.parse(SUPPLIED.format(first=first, second=second))
    assert reading.voltages(library) == {"VDD": 1.2, "VSS": 0.0}


def test_library_without_voltage_map():
    assert reading.voltages(reading.parse(LIBRARY)) == {}


@pytest.mark.parametrize("first, second, message", [
    ("voltage_map (VDD, 1.2);", "voltage_map (VDD, 1.08);", "not one new name"),
    ("voltage_map (VDD, 1.2, 3);", "voltage_map (VSS, 0);", "not one new name"),
    ("voltage_map (VDD, high);", "voltage_map (VSS, 0);", "VDD holds no number"),
])
def test_garbled_voltage_map_fails(first, second, message):
    library = reading.parse(SUPPLIED.format(first=first, second=second))
    with pytest.raises(reading.LibertyError, match=message):
        reading.voltages(library)


# ---------------------------------------------------------------------------
# Tables on their own index and on other templates
# ---------------------------------------------------------------------------

def own_index(index_1='"0.1, 0.2, 0.4"', index_2='"0.002, 0.02"'):
    return LIBRARY.replace("        cell_fall (t) {",
                           f"        cell_fall (t) {{\n          index_1 ({index_1});\n          index_2 ({index_2});")


def test_entry_reads_a_table_on_its_own_index():
    library, table = table_of(own_index())
    assert reading.entry(library, table, 0.2, 0.02) == 4
    assert reading.entry(library, table, 0.4, 0.002) == 6
    with pytest.raises(reading.LibertyError, match="not a grid point"):
        reading.entry(library, table, 0.2, 0.01)


def test_entry_reads_one_own_index_and_the_template_other():
    library, table = table_of(LIBRARY.replace("        cell_fall (t) {",
                                              '        cell_fall (t) {\n          index_2 ("0.003, 0.03");'))
    assert reading.entry(library, table, 0.4, 0.03) == 5
    with pytest.raises(reading.LibertyError, match="not a grid point"):
        reading.entry(library, table, 0.4, 0.01)


def test_kit_inverter_is_read_on_its_own_index():
    library = reading.read(kit_typ())
    cells = {c["args"][0]: c for c in reading.children(library, "cell")}
    pins = {p["args"][0]: p for p in reading.children(cells["sg13g2_inv_2"], "pin")}
    [timing] = [t for t in reading.children(pins["Y"], "timing") if t["attrs"]["related_pin"] == "A"]
    rise = reading.children(timing, "cell_rise")[0]
    (_, (_, loads)), _ = reading.axes(library, rise)
    assert loads[1] == 0.0468
    with pytest.raises(reading.LibertyError, match="not a grid point"):
        reading.entry(library, rise, 0.0966, 0.0234)


def test_table_on_its_own_template_is_read_there():
    text = LIBRARY.replace("  cell (c) {", """  lu_table_template (small) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.0001, 0.001");
  }
  cell (c) {""").replace("cell_fall (t)", "cell_fall (small)")
    library, table = table_of(text)
    assert reading.entry(library, table, 0.4, 0.001) == 5
    assert reading.entry(library, table, 0.4, 0.0001) == 6
    with pytest.raises(reading.LibertyError, match="not a grid point"):
        reading.entry(library, table, 0.4, 0.01)


@pytest.mark.parametrize("text", [own_index(index_2='"0.002, 0.02, 0.2"'), own_index(index_1='"0.1, 0.2"'),
                                  LIBRARY.replace('index_2 ("0.001, 0.01");', 'index_2 ("0.001");')])
def test_table_of_another_size_than_its_index_fails(text):
    library, table = table_of(text)
    with pytest.raises(reading.LibertyError, match="its index"):
        reading.entry(library, table, 0.2, 0.001)


# a point is on the grid within 1e-9 of an index value, relative above 1 and absolute below
@pytest.mark.parametrize("slew, load", [(0.2 + 2e-9, 0.001), (0.2, 0.001 - 2e-9), (0.0966, 0.001), (0.2, 0.0234)])
def test_point_just_off_the_grid_fails(slew, load):
    library, table = table_of(LIBRARY)
    with pytest.raises(reading.LibertyError, match="not a grid point"):
        reading.entry(library, table, slew, load)


def test_point_within_the_tolerance_is_on_the_grid():
    library, table = table_of(LIBRARY)
    assert reading.entry(library, table, 0.2 + 5e-10, 0.001 - 5e-10) == 3


@pytest.mark.parametrize("old, new", [("variable_1 : input_net_transition;", "variable_1 : total_output_net_capacitance;"),
                                      ("variable_2 : total_output_net_capacitance;", "variable_2 : related_pin_transition;")])
def test_table_on_other_variables_is_not_read_as_slew_and_load(old, new):
    library, table = table_of(LIBRARY.replace(old, new))
    with pytest.raises(reading.LibertyError, match="not a slew and a load"):
        reading.entry(library, table, 0.2, 0.001)


def test_power_table_takes_the_power_template_of_its_name():
    text = LIBRARY.replace("  cell (c) {", """  power_lut_template (t) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.005, 0.05");
  }
  cell (c) {""").replace("cell_fall (t)", "cell_fall (t) {\n        }\n        rise_power (t)")
    library = reading.parse(text)
    timing = reading.children(reading.children(reading.children(library, "cell")[0], "pin")[0], "timing")[0]
    power = reading.children(timing, "rise_power")[0]
    assert reading.entry(library, power, 0.4, 0.05) == 5
    with pytest.raises(reading.LibertyError, match="not a grid point"):
        reading.entry(library, power, 0.4, 0.01)


def test_missing_template_fails():
    library, table = table_of(LIBRARY.replace("cell_fall (t)", "cell_fall (u)"))
    with pytest.raises(reading.LibertyError, match="u is not defined once"):
        reading.entry(library, table, 0.2, 0.001)


# ---------------------------------------------------------------------------
# Interpolation between grid points
# ---------------------------------------------------------------------------

def test_interpolated_on_the_grid_is_the_entry():
    library, table = table_of(LIBRARY)
    assert reading.interpolated(library, table, 0.4, 0.01) == (5, True)


@pytest.mark.parametrize("slew, load, expected", [(0.3, 0.001, 4.5), (0.3, 0.01, 4.5), (0.2, 0.0055, 3.5),
                                                  (0.15, 0.0055, 2.5), (0.3, 0.0055, 4.5)])
def test_interpolated_between_points_is_bilinear(slew, load, expected):
    library, table = table_of(LIBRARY)
    value, on_grid = reading.interpolated(library, table, slew, load)
    assert value == pytest.approx(expected) and not on_grid


def test_interpolated_follows_a_falling_row():
    library, table = table_of(LIBRARY.replace('"6, 5"', '"6, 2"'))
    assert reading.interpolated(library, table, 0.4, 0.0055)[0] == pytest.approx(4.0)
    assert reading.interpolated(library, table, 0.3, 0.01)[0] == pytest.approx(3.0)


@pytest.mark.parametrize("slew, load", [(0.4 * 1.001, 0.001), (0.1 * 0.999, 0.001), (0.2, 0.0101), (0.2, 0.0009)])
def test_interpolated_past_the_grid_fails(slew, load):
    library, table = table_of(LIBRARY)
    with pytest.raises(reading.LibertyError, match="outside the index"):
        reading.interpolated(library, table, slew, load)


def test_interpolated_on_an_unordered_index_fails():
    library, table = table_of(LIBRARY.replace('index_1 ("0.1, 0.2, 0.4");', 'index_1 ("0.1, 0.4, 0.2");'))
    with pytest.raises(reading.LibertyError, match="does not rise"):
        reading.interpolated(library, table, 0.3, 0.001)
