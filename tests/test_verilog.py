# ---------------------------------------------------------------------------
# test_verilog.py  Verilog models of the flip-flop's statetable
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from updrail.models import reading, verilog

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty_dff"
TYP   = CASES / "updrail_typ_1p20V_25C.lib"

STATETABLE = """      table : "R - - : H L - : L L H, \\
               R - - : L H - : L L L, \\
               R - - : L L - : L L X, \\
               H - - : - - - : L L N, \\
               L L L : L L - : X X N, \\
               L L H : L L - : H L N, \\
               L H L : L L - : L H N, \\
               L - - : - - - : N N N";"""


def flipflop(text=None):
    library = reading.parse(text or TYP.read_text())
    [cell] = [c for c in reading.children(library, "cell") if c["args"] == ["ddpl_dff_1"]]
    return library, cell


def written(text=None):
    library, cell = flipflop(text)
    return verilog.module(library, cell, "case.lib")


# ---------------------------------------------------------------------------
# Simulation in Icarus Verilog
# ---------------------------------------------------------------------------

# inputs of each step, and QC expected after it (None: not judged)
WRITES = [("CLK=1 D=1 D_N=1", None), ("CLK=0", None),
          ("D=0", None), ("D_N=0", None), ("CLK=1 D=1 D_N=1", "1"),
          ("CLK=0", "1"), ("D_N=0", "1"), ("D=0", "1"), ("CLK=1 D=1 D_N=1", "0"),
          ("CLK=0", "0"), ("D_N=0", "0"), ("D=0", "0"), ("CLK=1 D=1 D_N=1", "0"),
          ("CLK=0", "0"), ("D=0", "0"), ("D_N=0", "0"), ("CLK=1 D=1 D_N=1", "1"),
          ("CLK=0", "1"), ("D=0 D_N=0", "1"), ("CLK=1 D=1 D_N=1", "x"),
          ("CLK=0", "x"), ("D_N=0", "x"), ("D=0", "x"), ("CLK=1 D=1 D_N=1", "0")]


def bench(steps):
    lines = ["`timescale 1ns/1ps", "module bench;", "  reg CLK, D, D_N;", "  wire Q, Q_N, QC;",
             "  ddpl_dff_1 dut (.D(D), .D_N(D_N), .CLK(CLK), .QC(QC), .Q(Q), .Q_N(Q_N));",
             "  initial begin", "    CLK = 0; D = 0; D_N = 0;"]
    for number, (inputs, _) in enumerate(steps):
        sets = " ".join(f"{pair.replace('=', ' = ')};" for pair in inputs.split())
        lines += [f"    #5 {sets}", f"    #5 $display(\"step {number} CLK=%b QC=%b Q=%b Q_N=%b\", CLK, QC, Q, Q_N);"]
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def simulate(tmp_path, model, steps, flags=()):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not on PATH"
    (tmp_path / "ddpl_dff_1.v").write_text(model)
    (tmp_path / "bench.v").write_text(bench(steps))
    compiled = subprocess.run(["iverilog", *flags, "-o", str(tmp_path / "sim"), str(tmp_path / "bench.v"),
                               str(tmp_path / "ddpl_dff_1.v")], capture_output=True, text=True, timeout=60)
    # Icarus parses $setuphold but does not check it, and says so
    complaints = [line for line in compiled.stderr.splitlines() if "Timing checks are not supported" not in line]
    assert compiled.returncode == 0 and not complaints, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True, timeout=60)
    assert ran.returncode == 0, ran.stderr
    found = re.findall(r"^step (\d+) CLK=(\S) QC=(\S) Q=(\S) Q_N=(\S)$", ran.stdout, re.M)
    assert [int(f[0]) for f in found] == list(range(len(steps))), ran.stdout
    return found


@pytest.mark.parametrize("flags", [(), ("-gspecify",)])
def test_flipflop_stores_the_first_falling_rail(tmp_path, flags):
    found = simulate(tmp_path, written(), WRITES, flags)
    for (inputs, expected), (number, clock, stored, q, q_n) in zip(WRITES, found):
        assert q == q_n == clock, (number, inputs)
        if expected is not None:
            assert stored == expected, (number, inputs, stored)


def test_flipflop_clock_to_qc_follows_the_specify_path(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not on PATH"
    steps = WRITES[:5]
    model = written()
    (tmp_path / "ddpl_dff_1.v").write_text(model)
    text = bench(steps).replace("    $finish;", "    CLK = 0; #5 D_N = 0; #1 D = 0;\n"
                                "    #5 CLK = 1; D = 1; D_N = 1;\n"
                                "    #0.6 $display(\"early QC=%b\", QC);\n"
                                "    #0.15 $display(\"late QC=%b\", QC);\n    $finish;")
    (tmp_path / "bench.v").write_text(text)
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "sim"), str(tmp_path / "bench.v"),
                    str(tmp_path / "ddpl_dff_1.v")], check=True, timeout=60)
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True, timeout=60)
    assert "(CLK => QC) = (0.8490, 0.6890);" in model
    assert "early QC=1" in ran.stdout and "late QC=0" in ran.stdout, ran.stdout


LATCHES = """library (probe) {
  cell (latch) {
    statetable ("EN D", "IQ") {
      table : "H L : - : L, H H : - : H, L - : - : N";
    }
    pin (EN) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      state_function : "IQ";
    }
    pin (QN) {
      direction : output;
      state_function : "!IQ";
    }
  }
  cell (negative) {
    statetable ("C D", "IQ") {
      table : "F L : - : L, F H : - : H, - - : - : N";
    }
    pin (C) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      state_function : "IQ";
    }
  }
}
"""

LATCH_BENCH = """`timescale 1ns/1ps
module bench;
  reg EN, C, D;
  wire Q, QN, F;
  latch one (.EN(EN), .D(D), .Q(Q), .QN(QN));
  negative two (.C(C), .D(D), .Q(F));
  initial begin
    EN = 0; C = 0; D = 0;
    #5 EN = 1; C = 1;
    #5 $display("a Q=%b QN=%b F=%b", Q, QN, F);
    #5 D = 1;
    #5 $display("b Q=%b QN=%b F=%b", Q, QN, F);
    #5 EN = 0; C = 0;
    #5 $display("c Q=%b QN=%b F=%b", Q, QN, F);
    #5 D = 0;
    #5 $display("d Q=%b QN=%b F=%b", Q, QN, F);
    #5 C = 1;
    #5 C = 0;
    #5 $display("e Q=%b QN=%b F=%b", Q, QN, F);
    $finish;
  end
endmodule
"""


def test_other_statetables_are_simulated_from_their_rows(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not on PATH"
    source = tmp_path / "latches.lib"
    source.write_text(LATCHES)
    paths = [str(path) for path in verilog.write_all(source, tmp_path)]
    (tmp_path / "bench.v").write_text(LATCH_BENCH)
    subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(tmp_path / "bench.v"), *paths],
                   check=True, timeout=60)
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True, timeout=60)
    found = dict(line.split(" ", 1) for line in ran.stdout.splitlines() if line[:2] in ("a ", "b ", "c ", "d ", "e "))
    assert found == {"a": "Q=0 QN=1 F=x", "b": "Q=1 QN=0 F=x", "c": "Q=1 QN=0 F=1",
                     "d": "Q=1 QN=0 F=1", "e": "Q=1 QN=0 F=0"}, ran.stdout


# ---------------------------------------------------------------------------
# Written text
# ---------------------------------------------------------------------------

def test_flipflop_specify_reads_qc_at_its_largest_load():
    text = written()
    assert "    (CLK => QC) = (0.8490, 0.6890);" in text
    assert "    if (QC) (CLK => Q) = (0.1650, 0.1950);" in text
    assert "    if (!QC) (CLK => Q) = (0.1650, 0.9210);" in text
    assert "    ifnone (CLK => Q_N) = (0.1650, 0.9210);" in text
    assert "    $setuphold(posedge CLK, negedge D, 0.2055, -0.2119);" in text
    assert "    $setuphold(posedge CLK, negedge D_N, 0.2055, -0.2119);" in text
    assert "  assign QC = IQ;" in text and "  assign Q = CLK;" in text


def test_qc_below_the_writer_load_is_read_at_the_table_end():
    text = TYP.read_text().replace('index_2 ("0.0001, 0.00025, 0.0005, 0.00075, 0.001");',
                                   'index_2 ("0.0001, 0.00025, 0.0005, 0.00075, 0.004");')
    assert "    (CLK => QC) = (0.8490, 0.6890);" in written(text)
    text = text.replace('index_2 ("0.0001, 0.00025, 0.0005, 0.00075, 0.004");',
                        'index_2 ("0.0001, 0.00025, 0.0005, 0.004, 0.005");')
    assert "    (CLK => QC) = (0.8480, 0.6880);" in written(text)


def test_statetable_is_translated_from_its_rows():
    swapped = TYP.read_text().replace("L L H : L L - : H L N", "L L H : L L - : L H N", 1)
    text = written(swapped)
    assert "row[6] = (CLK == 1'b0) & (D == 1'b0) & (D_N == 1'b1) & (IS == 1'b0) & (IR == 1'b0);" in text
    block = text[text.index("IS_next ="):text.index("IR_next =")]
    assert block.splitlines()[5].strip() == "row[6] ? 1'b0 :"


def test_falling_edge_row_is_detected_from_the_last_value():
    text = written(TYP.read_text().replace("R - - : L L - : L L X", "F - - : L L - : L L X"))
    assert "row[3] = (CLK_last == 1'b1) & (CLK == 1'b0) & (IS == 1'b0) & (IR == 1'b0);" in text


@pytest.mark.parametrize("broken, message", [
    ("R - - : L H - : L L", "is not 3 inputs : 3 nodes : 3 nodes"),
    ("R - : L H - : L L L", "is not 3 inputs : 3 nodes : 3 nodes"),
    ("R - - : L H - , L L L", "is not 3 inputs"),
    ("R - - : L H - : L L Q", "holds 'Q'"),
    ("R - - : L H R : L L L", "holds 'R'"),
    ("R - - : L H - : L L -", "holds '-'"),
    ("R Z - : L H - : L L L", "holds 'Z'"),
])
def test_garbled_statetable_row_fails(broken, message):
    text = TYP.read_text().replace("R - - : L H - : L L L", broken, 1)
    with pytest.raises(verilog.VerilogError, match=message):
        written(text)


@pytest.mark.parametrize("old, new, message", [
    ('statetable ("CLK D D_N", "IS IR IQ")', 'statetable ("CLK D E", "IS IR IQ")', "E is not an input pin"),
    ('statetable ("CLK D D_N", "IS IR IQ")', 'statetable ("CLK D D_N", "IS IR D")', "no new Verilog name"),
    ('statetable ("CLK D D_N", "IS IR IQ")', 'statetable ("CLK D D_N")', "names no inputs"),
    ('state_function : "IQ";', 'function : "IQ";\n      state_function : "IQ";', "both function"),
    ('state_function : "IQ";', "", "no function"),
    ("timing_type : rising_edge;", "timing_type : clear;", "timing_type clear"),
])
def test_garbled_flipflop_fails(old, new, message):
    text = TYP.read_text()
    assert old in text
    with pytest.raises(verilog.VerilogError, match=message):
        written(text.replace(old, new, 1))


def test_state_function_without_statetable_fails():
    text = TYP.read_text()
    start = text.index("    statetable (")
    text = text[:start] + text[text.index("    pin (D)"):]
    with pytest.raises(verilog.VerilogError, match="no statetable"):
        written(text)


@pytest.mark.parametrize("kind", ["setup_rising", "hold_rising"])
def test_setup_or_hold_alone_fails(kind):
    text = TYP.read_text()
    start = text.index(f"timing_type : {kind};")
    start = text.rindex("      timing () {", 0, start)
    end = text.index("      }\n", text.index("values", start)) + len("      }\n")
    end = text.index("      }\n", end) + len("      }\n")
    with pytest.raises(verilog.VerilogError, match="a setup or a hold alone"):
        written(text[:start] + text[end:])


def test_written_flipflop_names_its_generator(tmp_path):
    paths = verilog.write_all(TYP, tmp_path)
    assert [p.name for p in paths] == ["ddpl_dff_1.v"]
    assert paths[0].read_text().startswith("// Generated by updrail.models.verilog from updrail_typ_1p20V_25C.lib")


def test_committed_cells_are_written_as_before(tmp_path):
    paths = verilog.write_all(ROOT / "lib" / "updrail_typ_1p20V_25C.lib", tmp_path)
    assert paths
    for path in paths:
        if (ROOT / "verilog" / path.name).is_file():
            assert path.read_text() == (ROOT / "verilog" / path.name).read_text(), path.name
