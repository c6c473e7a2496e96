# ---------------------------------------------------------------------------
# test_pin_coupling.py  pin-coupling bench of the DDPL cells
# ---------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import tomllib
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import pytest

from updrail import template
from updrail.benches import pin_coupling as pc
from updrail.layout import ring
from updrail.layout.primitives import Canvas, um

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).parent / "cases" / "pin_coupling"
LIMIT  = Decimal("0.2")
NAND2  = ["A", "A_N", "B", "B_N", "Y", "Y_N"]

METAL2          = (10, 0)
METAL2_TEXT     = (10, 25)
EXTRACT_TIMEOUT = 120


def nand2(case):
    return pc.measure("ddpl_nand2_1", NAND2, CASES / case)


# ---------------------------------------------------------------------------
# Cells and judged pairs
# ---------------------------------------------------------------------------

def test_ddpl_cells_are_those_with_a_precharge_pin():
    cells = pc.ddpl_cells()
    assert sorted(cells) == ["cmos2ddpl_1", "ddpl_dff_1", "ddpl_nand2_1", "ddpl_xor2_1"]
    assert cells["cmos2ddpl_1"]["pins"] == ["A", "Y", "Y_N"]
    assert cells["ddpl_dff_1"]["pins"] == ["D", "D_N", "Q", "Q_N", "QC"]
    assert cells["ddpl_nand2_1"]["pins"] == NAND2


def test_block_with_a_precharge_pin_is_no_cell_of_the_row(tmp_path):
    config = tmp_path / "signoff.toml"
    config.write_text('[[cell]]\nname = "cmos2ddpl_1"\nports = "A CLK Y Y_N VDD VSS"\nprecharge = "CLK"\n\n'
                      '[[cell]]\nname = "adder2_core"\nrow = false\nports = "a0 clk s0 VDD VSS"\n'
                      'precharge = "clk"\n')
    assert sorted(pc.ddpl_cells(config=config)) == ["cmos2ddpl_1"]


def test_converter_judges_its_input_against_both_rails():
    assert pc.judged_pairs("cmos2ddpl_1", ["A", "Y", "Y_N"]) == [("A", "Y"), ("A", "Y_N")]


def test_gate_judges_every_pair_of_different_signals():
    pairs = pc.judged_pairs("ddpl_nand2_1", NAND2)
    assert len(pairs) == 12
    assert not {("A", "A_N"), ("B", "B_N"), ("Y", "Y_N")} & set(pairs)
    assert ("A", "B_N") in pairs and ("A_N", "Y") in pairs


def test_cell_with_one_signal_fails():
    with pytest.raises(pc.CouplingError, match="no pair of pins"):
        pc.judged_pairs("one", ["Y", "Y_N"])


def test_cell_missing_from_the_cell_list_fails(tmp_path):
    listed = tmp_path / "cells.toml"
    listed.write_text('[inv_2]\ninputs = ["A"]\noutputs = ["Y"]\n')
    with pytest.raises(pc.CouplingError, match="cmos2ddpl_1 is not listed"):
        pc.ddpl_cells(cells=listed)


def test_pin_outside_the_configured_ports_fails(tmp_path):
    config = tmp_path / "signoff.toml"
    config.write_text('[[cell]]\nname = "cmos2ddpl_1"\nports = "A CLK Y VDD VSS"\nprecharge = "CLK"\n')
    with pytest.raises(pc.CouplingError, match="Y_N of .* not among its ports"):
        pc.ddpl_cells(config=config)


# ---------------------------------------------------------------------------
# Figures from described netlists
# ---------------------------------------------------------------------------

def test_pair_just_over_the_limit_prints_over_it():
    result = nand2("over")
    assert result["worst"] == ("A", "B_N") and result["value"] > LIMIT
    assert pc.femtofarads(result["value"]) == "0.2001"


def test_pair_just_under_the_limit_ignores_clock_supply_own_rail_and_internal_nets():
    result = nand2("under")
    assert result["worst"] == ("A", "B_N") and result["value"] < LIMIT
    assert pc.femtofarads(result["value"]) == "0.1999"


@pytest.mark.parametrize("case", ["order_ab", "order_ba"])
def test_worst_of_two_unequal_pairs_in_either_order(case):
    result = nand2(case)
    assert result["worst"] == ("B", "Y_N")
    assert result["value"] == Decimal("0.18")
    assert result["pairs"][("A", "B_N")] == Decimal("0.15")


def test_split_pair_is_summed_over_both_net_orders():
    result = nand2("split")
    assert result["pairs"][("A", "B_N")] == Decimal("0.21")
    assert result["worst"] == ("A", "B_N") and result["value"] > LIMIT


def test_worst_cell_in_either_order():
    low = {"pairs": {}, "worst": ("A", "Y"), "value": Decimal("0.1")}
    high = {"pairs": {}, "worst": ("A", "B_N"), "value": Decimal("0.3")}
    assert pc.overall({"ddpl_nand2_1": low, "ddpl_xor2_1": high})[0] == "ddpl_xor2_1"
    assert pc.overall({"ddpl_xor2_1": high, "ddpl_nand2_1": low})[0] == "ddpl_xor2_1"


@pytest.mark.parametrize("case, message", [
    ("other_cell",     "no subcircuit ddpl_nand2_1"),
    ("garbled_value",  r"value '1\.9e-' is no number"),
    ("garbled_fields", "is not NAME NET NET VALUE"),
    ("no_capacitors",  "holds no capacitor"),
    ("missing_port",   "B_N not among the ports"),
])
def test_faulty_netlist_fails(case, message):
    with pytest.raises(pc.CouplingError, match=message):
        nand2(case)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pc.CouplingError, match="no extracted netlist"):
        pc.measure("ddpl_nand2_1", NAND2, tmp_path)


# ---------------------------------------------------------------------------
# The bench as signoff runs it
# ---------------------------------------------------------------------------

def test_bench_prints_each_cell_and_the_worst(tmp_path, capsys):
    assert pc.main(["--extracted", str(CASES / "full"), "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    figures = dict(re.findall(r"^(\w+) = (\S+)$", printed, re.M))
    assert figures == {"cmos2ddpl_1_worst_ff": "0", "ddpl_dff_1_worst_ff": "0.05", "ddpl_nand2_1_worst_ff": "0.13596",
                       "ddpl_xor2_1_worst_ff": "1.17777", "worst_ff": "1.17777"}
    assert "# ddpl_dff_1: worst pair D / Q, 0.05 fF" in printed
    assert "# ddpl_xor2_1: worst pair A / B_N, 1.17777 fF over 12 pairs" in printed
    assert "# cmos2ddpl_1: no capacitor between any of its 2 pairs" in printed
    assert "ddpl_xor2_1 A_N B_N 0.70385" in (tmp_path / "pin_coupling_pairs.txt").read_text()


def test_bench_fails_on_a_missing_cell(tmp_path, capsys):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for name in ("cmos2ddpl_1", "ddpl_nand2_1"):
        shutil.copyfile(CASES / "full" / f"{name}.spice", extracted / f"{name}.spice")
    assert pc.main(["--extracted", str(extracted), "--out", str(tmp_path / "out")]) == 1
    captured = capsys.readouterr()
    assert "ddpl_xor2_1.spice: no extracted netlist" in captured.err
    assert "worst_ff" not in captured.out


def test_bench_reads_its_own_cell_from_signoff_netlist(tmp_path, capsys):
    argv = ["--extracted", str(CASES / "full"), "--out", str(tmp_path),
            "--netlist", str(CASES / "over" / "ddpl_nand2_1.spice"), "--netlist-cell", "ddpl_nand2_1"]
    assert pc.main(argv) == 0
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert figures["ddpl_nand2_1_worst_ff"] == "0.2001"


def test_bench_netlist_without_its_cell_fails(capsys):
    argv = ["--extracted", str(CASES / "full"), "--netlist", str(CASES / "full" / "ddpl_xor2_1.spice")]
    assert pc.main(argv) == 1
    assert "--netlist and --netlist-cell go together" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Hand figure of two bars against signoff's extraction
# ---------------------------------------------------------------------------

# Metal2 sidewall coupling of the nominal style of
# $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech
# ("defaultsidewall allm2 metal2 40.981 -0.033"), which Magic applies as
# C = SIDEWALL * run / (spacing + OFFSET), in aF with um.
SIDEWALL = 40.981
OFFSET   = -0.033


def test_kit_still_holds_the_sidewall_coefficient():
    path = Path(os.environ["PDK_ROOT"]) / template.KIT / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    lines = [line.split() for line in path.read_text().splitlines()
             if line.split()[:3] == ["defaultsidewall", "allm2", "metal2"]]
    assert lines and lines[0][3:] == [str(SIDEWALL), str(OFFSET)]


def draw_bars(description, where):
    row = template.load(template.DEFAULT)
    canvas = Canvas(description["name"])
    ring.apply(canvas, row, description["sites"] * row.site, has_pmos=False)
    text = canvas.layout.layer(*METAL2_TEXT)
    for bar in description["bar"]:
        x1, y1, x2, y2 = bar["box"]
        canvas.rect("Metal2", x1, y1, x2, y2)
        canvas.cell.shapes(text).insert(db.Text(bar["net"], db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))
    canvas.text("Metal1.text", "VDD", row.site / 2, row.height)
    canvas.text("Metal1.text", "VSS", row.site / 2, 0.0)
    canvas.write(where)


def facing(gds, name, nets):
    """Parallel run length and spacing of the facing edges of two labelled Metal2 bars, in um."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*METAL2))).merged()
    labels = db.Texts(cell.begin_shapes_rec(layout.layer(*METAL2_TEXT)))
    bars = [metal.interacting(labels.with_text(net, False)) for net in nets]
    pairs = list(bars[0].separation_check(bars[1], um(1.0), False, db.Region.Projection).each())
    assert len(pairs) == 1, f"{len(pairs)} facing edge pairs between {nets}"
    pair = pairs[0]
    return pair.first.length() * layout.dbu, pair.distance() * layout.dbu


def signoff_config(cell, ports):
    limits = tomllib.loads((ROOT / "signoff" / "updrail.limits.toml").read_text())
    lines = [f'kind = "{limits["kind"]}"', f'kit  = "{limits["kit"]}"', ""]
    for corner in limits["corner"]:
        lines += ["[[corner]]"] + [f"{k} = {json.dumps(v)}" for k, v in corner.items()] + [""]
    lines += ["[library]", f'cells     = ["{cell}"]', 'layout    = "build/gds/{cell}.gds"',
              'schematic = "cells/{cell}.spice"', "",
              "[[cell]]", f'name  = "{cell}"', f'ports = "{" ".join(ports)}"', ""]
    return "\n".join(lines)


def test_extracted_bars_lie_near_the_hand_figure(tmp_path):
    assert shutil.which("signoff"), "signoff is not on PATH"
    description = tomllib.loads((CASES / "bars.toml").read_text())
    name = description["name"]
    nets = [bar["net"] for bar in description["bar"]]
    ports = nets + ["VDD", "VSS"]
    for part in ("build/gds", "cells", "signoff"):
        (tmp_path / part).mkdir(parents=True)
    gds = tmp_path / "build" / "gds" / f"{name}.gds"
    draw_bars(description, gds)
    (tmp_path / "cells" / f"{name}.spice").write_text(f".subckt {name} {' '.join(ports)}\n.ends {name}\n")
    (tmp_path / "signoff" / "bars.toml").write_text(signoff_config(name, ports))

    done = subprocess.run(["signoff", "extract", "signoff/bars.toml", name], cwd=tmp_path,
                          capture_output=True, text=True, timeout=EXTRACT_TIMEOUT)
    assert done.returncode == 0, done.stdout + done.stderr
    found, values = pc.couplings(tmp_path / "build" / "extracted" / f"{name}.spice", name)
    extracted = float(values[tuple(sorted(nets))])

    run, spacing = facing(gds, name, nets)
    assert (run, spacing) == (pytest.approx(3.84), pytest.approx(0.21))
    hand = SIDEWALL * run / (spacing + OFFSET) * 1e-3
    # Magic truncates the offset to its 5 nm grid (-0.030 um), so it extracts
    # about 1.7 % below this figure at the least spacing.
    assert hand / 1.5 <= extracted <= hand * 1.5, f"extracted {extracted:.4f} fF, hand {hand:.4f} fF"
