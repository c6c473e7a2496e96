# ---------------------------------------------------------------------------
# test_dff_circuit.py  flip-flop schematics and their converters
# ---------------------------------------------------------------------------

import re
import tomllib

import pytest

from updrail.circuits import delayline, dff, nodes
from updrail.circuits.delayline import DelayLineError
from updrail.circuits.dff import DffError

INPUT_STAGE = ("XPIA", "XNIA", "XPIT", "XNIT")
SUPPLIES    = ("VDD_LATCH", "VDD_INPUT", "VDD_QC")


def block(text, subckt):
    return re.search(rf"^\.subckt {subckt} .*?^\.ends {subckt}$", text, re.M | re.S).group(0)


def header(text, subckt):
    return re.search(rf"^\.subckt {subckt} (.*)$", text, re.M).group(1).split()


def device_lines(text, subckt):
    return [line for line in block(text, subckt).splitlines() if line.startswith("X")]


def drains(text, subckt):
    return {line.split()[0]: line.split()[1] for line in device_lines(text, subckt)}


def write(path, text):
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Converter pieces
# ---------------------------------------------------------------------------

def test_committed_converter_is_generated_from_its_parameters():
    table = tomllib.loads(delayline.PARAMS.read_text())
    text = delayline.netlist(table["stages"], table["trim"])
    assert text == delayline.OUT.read_text()


def test_netlist_is_title_pieces_and_converter():
    stages, trim = delayline.stage_count(), delayline.trim_count()
    body = delayline.netlist(stages, trim).split("\n", 2)[2]
    assert body == delayline.pieces(trim) + "\n" + delayline.converter(stages, trim)


def test_pieces_hold_the_trim_unit_only_with_trim():
    assert re.findall(r"^\.subckt (\S+)", delayline.pieces(0), re.M) == ["cmos2ddpl_stage"]
    assert re.findall(r"^\.subckt (\S+)", delayline.pieces(1), re.M) == ["cmos2ddpl_stage", "cmos2ddpl_trim"]


# ---------------------------------------------------------------------------
# Renamed converter
# ---------------------------------------------------------------------------

def test_renamed_converter_carries_its_own_line():
    text = delayline.converter(3, 2, name="ddpl_dff_oconv")
    assert re.findall(r"^\.subckt (\S+)", text, re.M) == ["ddpl_dff_oconv_delay", "ddpl_dff_oconv"]
    assert re.search(r"^XDL\s+CLK\s+CLK_D\s+VDD\s+VSS\s+ddpl_dff_oconv_delay\s*$", text, re.M)
    assert "cmos2ddpl_1" not in text and "cmos2ddpl_delay" not in text
    assert [line.split()[0] for line in device_lines(text, "ddpl_dff_oconv_delay")] == \
        ["XS1", "XS2", "XS3", "XT1", "XT2"]


def test_library_name_keeps_the_library_line():
    text = delayline.converter(2)
    assert re.findall(r"^\.subckt (\S+)", text, re.M) == ["cmos2ddpl_delay", "cmos2ddpl_1"]


# ---------------------------------------------------------------------------
# Inputs held as a pair
# ---------------------------------------------------------------------------

def test_pair_inputs_drop_the_input_stage():
    full = delayline.converter(2, name="conv")
    pair = delayline.converter(2, name="conv", inputs="pair")
    kept = drains(pair, "conv")
    assert not [name for name, drain in kept.items() if drain in ("A_B", "A_T")]
    assert set(drains(full, "conv")) - set(kept) == set(INPUT_STAGE)
    assert "* input stage" not in pair


def test_pair_inputs_become_the_first_ports():
    assert header(delayline.converter(2, name="conv", inputs="pair"), "conv") == \
        ["A_T", "A_B", "CLK", "Y", "Y_N", "VDD", "VSS"]


def test_pair_inputs_still_reach_the_rail_gates():
    pair = block(delayline.converter(2, name="conv", inputs="pair"), "conv")
    assert re.search(r"^XPAY\s+X\s+A_B\s", pair, re.M) and re.search(r"^XPAN\s+X_N\s+A_T\s", pair, re.M)


# ---------------------------------------------------------------------------
# Input stage on its own supply
# ---------------------------------------------------------------------------

def test_input_supply_is_appended_after_vss():
    text = delayline.converter(2, name="conv", input_supply="VDD_INPUT")
    assert header(text, "conv") == ["A", "CLK", "Y", "Y_N", "VDD", "VSS", "VDD_INPUT"]


def test_input_supply_moves_only_the_input_stage():
    plain = device_lines(delayline.converter(2, name="conv"), "conv")
    moved = device_lines(delayline.converter(2, name="conv", input_supply="VDD_INPUT"), "conv")
    assert len(plain) == len(moved)

    # input stage on the new supply
    stage = [line for line in moved if line.split()[0] in INPUT_STAGE]
    assert len(stage) == 4
    assert not [line for line in stage if re.search(r"\bVDD\b", line)]
    assert [line.split()[0] for line in stage if "VDD_INPUT" in line] == ["XPIA", "XPIT"]

    # every other device untouched
    changed = [(a.split()[0], b.split()[0]) for a, b in zip(plain, moved) if a != b]
    assert changed == [("XPIA", "XPIA"), ("XPIT", "XPIT")]
    assert not [line for line in moved if line.split()[0] not in INPUT_STAGE and "VDD_INPUT" in line]


# ---------------------------------------------------------------------------
# Refused converters
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("inputs", ["B", "", "PAIR", None])
def test_unknown_inputs_are_refused(inputs):
    with pytest.raises(DelayLineError, match="is not A or pair"):
        delayline.converter(2, inputs=inputs)


def test_pair_with_an_input_supply_is_refused():
    with pytest.raises(DelayLineError, match="no input supply"):
        delayline.converter(2, inputs="pair", input_supply="VDD_INPUT")


def core_with(tmp_path, extra="", dropped=None):
    lines = delayline.CORE.read_text().splitlines()
    if dropped:
        lines = [line for line in lines if not line.startswith(dropped)]
    if extra:
        at = next(k for k, line in enumerate(lines) if line.startswith("XNIT"))
        lines.insert(at + 1, extra)
    return write(tmp_path / "core.spice", "\n".join(lines) + "\n")


def test_fifth_device_on_the_input_nets_is_refused(tmp_path):
    core = core_with(tmp_path, "XPIX  A_B  A    VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1")
    with pytest.raises(DelayLineError, match="5 input-stage devices"):
        delayline.converter(2, core=core)


def test_third_device_on_the_input_nets_is_refused(tmp_path):
    core = core_with(tmp_path, dropped="XNIT")
    with pytest.raises(DelayLineError, match="3 input-stage devices"):
        delayline.converter(2, core=core)


def test_unchanged_core_copy_is_accepted(tmp_path):
    assert delayline.converter(2, core=core_with(tmp_path)) == delayline.converter(2)


def test_core_without_its_line_is_refused(tmp_path):
    core = core_with(tmp_path, dropped="XDL")
    with pytest.raises(DelayLineError, match="does not instantiate cmos2ddpl_delay"):
        delayline.converter(2, core=core)


def test_missing_core_is_refused(tmp_path):
    with pytest.raises(DelayLineError, match="no such netlist"):
        delayline.converter(2, core=tmp_path / "absent.spice")


# A supply named like a port of the converter repeats that port, so the two nets
# that a caller connects there are shorted without a warning.
@pytest.mark.parametrize("supply", ["VDD", "VSS"])
def test_input_supply_named_like_a_port_is_refused(supply):
    with pytest.raises(DelayLineError):
        delayline.converter(2, input_supply=supply)


def test_empty_converter_name_is_refused():
    with pytest.raises(DelayLineError):
        delayline.converter(2, name="")


# ---------------------------------------------------------------------------
# Flip-flop schematics and node lists
# ---------------------------------------------------------------------------

def test_main_reproduces_the_committed_files(tmp_path):
    assert dff.main(["--out", str(tmp_path)]) == 0
    for made, committed in zip(dff.cell_paths(tmp_path), dff.cell_paths()):
        assert made.read_text() == committed.read_text()
    for form in dff.FORMS:
        for made, committed in ((dff.schematic_path(form, tmp_path), dff.schematic_path(form)),
                                (dff.nodes_path(form, tmp_path), dff.nodes_path(form))):
            assert made.read_text() == committed.read_text(), made.name


def test_main_refuses_an_unknown_form_and_writes_nothing(tmp_path):
    assert dff.main(["--out", str(tmp_path), "paper", "nokit"]) == 1
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("form", dff.FORMS)
def test_node_list_loads_against_its_schematic(form):
    listed = nodes.load(dff.nodes_path(form), dff.schematic_path(form))
    assert listed["cell"] == dff.CELL
    assert listed["pairs"] == [("D", "D_N"), ("Q", "Q_N")]
    assert listed["nodes"]["XMA.NA"] == "D" and listed["nodes"]["XMA.NB"] == "D_N"


@pytest.mark.parametrize("form", dff.FORMS)
def test_node_list_names_every_output_delay_node(form):
    stages = delayline.stage_count()
    listed = nodes.load(dff.nodes_path(form), dff.schematic_path(form))["nodes"]
    assert sorted(name for name in listed if name.startswith("XOC.XDL.")) == \
        sorted(f"XOC.XDL.D{k}" for k in range(1, stages))


@pytest.mark.parametrize("split", [False, True])
@pytest.mark.parametrize("form", dff.FORMS)
def test_cell_ports(form, split):
    expected = ["D", "D_N", "CLK", "Q", "Q_N", "QC", "VDD", "VSS"] + (list(SUPPLIES) if split else [])
    assert header(dff.netlist(form, split=split), dff.CELL) == expected


@pytest.mark.parametrize("split", [False, True])
@pytest.mark.parametrize("form", dff.FORMS)
def test_every_instance_fills_its_subcircuit_ports(form, split, tmp_path):
    text = dff.netlist(form, split=split)
    tree = nodes.subckts(write(tmp_path / f"{form}.spice", text))
    for line in block(text, dff.CELL).splitlines()[1:-1]:
        instance, *nets, subckt = line.split()
        assert len(nets) == len(tree[subckt]["ports"]), instance


# ---------------------------------------------------------------------------
# Converters inside the flip-flop
# ---------------------------------------------------------------------------

def line_stages(text, converter):
    return len([line for line in device_lines(text, f"{converter}_delay") if line.startswith("XS")])


@pytest.mark.parametrize("form", dff.FORMS)
def test_output_converter_has_the_library_stages(form):
    stages = tomllib.loads(delayline.PARAMS.read_text())["stages"]
    assert line_stages(dff.schematic_path(form).read_text(), dff.OUTPUT) == stages


@pytest.mark.parametrize("form", dff.FORMS)
def test_internal_converter_has_the_flip_flop_stages(form):
    stages = tomllib.loads(dff.PARAMS.read_text())["fast_stages"]
    assert line_stages(dff.schematic_path(form).read_text(), dff.FAST) == stages


def test_stage_counts_follow_the_parameter_file(tmp_path):
    params = write(tmp_path / "params.toml", "fast_stages = 2\nfast_trim = 1\n")
    text = dff.netlist("paper", params=params, stages=4, trim=0)
    assert line_stages(text, dff.FAST) == 2 and line_stages(text, dff.OUTPUT) == 4
    assert "cmos2ddpl_trim" in text


@pytest.mark.parametrize("form", dff.FORMS)
def test_input_stage_only_where_the_converter_reads_one_rail(form):
    text = dff.schematic_path(form).read_text()
    for converter in (dff.FAST, dff.OUTPUT):
        on_inputs = [name for name, drain in drains(text, converter).items() if drain in ("A_B", "A_T")]
        if form == "reset":
            assert on_inputs == [] and header(text, converter)[:3] == ["A_T", "A_B", "CLK"]
        else:
            assert sorted(on_inputs) == sorted(INPUT_STAGE) and header(text, converter)[:2] == ["A", "CLK"]


@pytest.mark.parametrize("form", dff.FORMS)
def test_split_supplies_reach_their_parts(form):
    text = dff.netlist(form, split=True)
    for line in block(text, dff.CELL).splitlines()[1:-1]:
        words = line.split()
        subckt = words[-1]
        if subckt == "ddpl_dff_latch" or subckt == "ddpl_dff_parity":
            assert words[-3:-1] == ["VDD_LATCH", "VSS"], line
        elif words[0] in ("XQC", "XQD", "XQM", "XQE"):
            assert words[-3:-1] == ["VDD_QC", "VSS"], line
        elif subckt in (dff.FAST, dff.OUTPUT) and form != "reset":
            assert words[-4:-1] == ["VDD", "VSS", "VDD_INPUT"], line
        elif subckt == "ddpl_dff_dummy":
            assert words[-3:-1] == ["VDD_INPUT", "VSS"], line
        else:
            assert words[-3:-1] == ["VDD", "VSS"], line


# ---------------------------------------------------------------------------
# Refused flip-flops
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("call", [dff.netlist, dff.node_list, dff.schematic_path, dff.nodes_path])
@pytest.mark.parametrize("form", ["nokit", "Paper", ""])
def test_unknown_form_is_refused(call, form):
    with pytest.raises(DffError, match="is not one of paper, reset, complement"):
        call(form)


@pytest.mark.parametrize("text", [
    "fast_stages = 0\nfast_trim = 0\n",
    f"fast_stages = {delayline.MAX_STAGES + 1}\nfast_trim = 0\n",
    "fast_stages = 1\nfast_trim = -1\n",
    f"fast_stages = 1\nfast_trim = {delayline.MAX_TRIM + 1}\n",
    "fast_stages = 1.0\nfast_trim = 0\n",
    "fast_trim = 0\n",
])
def test_parameters_past_their_limits_are_refused(text, tmp_path):
    with pytest.raises(DffError, match="is not a whole number"):
        dff.netlist("paper", params=write(tmp_path / "params.toml", text))


@pytest.mark.parametrize("stages, trim", [(delayline.MAX_STAGES, delayline.MAX_TRIM), (1, 0)])
def test_parameters_at_their_limits_are_accepted(stages, trim, tmp_path):
    params = write(tmp_path / "params.toml", f"fast_stages = {stages}\nfast_trim = {trim}\n")
    assert dff.fast_delay(params) == (stages, trim)


def test_garbled_parameters_are_refused(tmp_path):
    with pytest.raises(DffError, match="no readable parameters"):
        dff.netlist("paper", params=write(tmp_path / "params.toml", "fast_stages = = 1\n"))


def test_missing_parameters_are_refused(tmp_path):
    with pytest.raises(DffError, match="no readable parameters"):
        dff.netlist("paper", params=tmp_path / "absent.toml")


def test_parts_without_the_arbiter_are_refused(tmp_path):
    text = re.sub(r"^\.subckt ddpl_dff_arbiter .*?^\.ends ddpl_dff_arbiter\n", "", dff.PARTS.read_text(),
                  flags=re.M | re.S)
    assert ".subckt ddpl_dff_arbiter" not in text
    parts = write(tmp_path / "parts.spice", text)
    for form in dff.FORMS:
        with pytest.raises(DffError, match="no subcircuit ddpl_dff_arbiter"):
            dff.netlist(form, parts=parts)


def test_missing_parts_are_refused(tmp_path):
    with pytest.raises(DffError, match="no such netlist"):
        dff.netlist("paper", parts=tmp_path / "absent.spice")


# ---------------------------------------------------------------------------
# Schematic reader
# ---------------------------------------------------------------------------

SIX_NETS = """\
* instance with six nets
.subckt six A B C D E F
XN  F  A  B  C  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM  E  D  B  C  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends six

.subckt top IN OUT VSS
XU  IN  N2  VSS  N4  N5  SIXTH  six  m=1
XV  N2  OUT  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends top
"""


def test_reader_keeps_every_net_of_a_long_instance(tmp_path):
    tree = nodes.subckts(write(tmp_path / "six.spice", SIX_NETS))
    top = tree["top"]
    assert top["instances"] == {"XU": "six", "XV": "sg13_lv_nmos"}
    assert top["nets"] == {"IN", "OUT", "VSS", "N2", "N4", "N5", "SIXTH"}
    assert "six" not in top["nets"] and "m=1" not in top["nets"]


def test_long_instance_path_resolves(tmp_path):
    tree = nodes.subckts(write(tmp_path / "six.spice", SIX_NETS))
    assert nodes.is_net(tree, "top", "SIXTH") and nodes.is_net(tree, "top", "XU.F")
    assert not nodes.is_net(tree, "top", "XU.G")


def test_the_cell_schematic_is_the_chosen_form():
    schematic, listed = dff.cell_paths()
    body = schematic.read_text().split("\n", 1)[1]
    assert body == dff.schematic_path(dff.CHOSEN).read_text().split("\n", 1)[1]
    assert listed.read_text().split("\n", 1)[1] == dff.nodes_path(dff.CHOSEN).read_text().split("\n", 1)[1]
    assert schematic.read_text().startswith(f"* {dff.CELL}.spice  generated by updrail.circuits.dff")
