# ---------------------------------------------------------------------------
# test_flipflop_layout.py  drawing of ddpl_dff_1
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest

from updrail import template
from updrail.circuits import dff
from updrail.layout import flipflop
from updrail.layout.flipflop import FlipFlopError
from updrail.studies.dff import flat_devices


@pytest.fixture(scope="module")
def t():
    return template.load()


@pytest.fixture(scope="module")
def drawn(t):
    return flipflop.ddpl_dff_1(t)


def test_every_instance_of_the_chosen_form_is_placed():
    found = flipflop.instances()
    assert sorted(found) == sorted(name for name, *_ in dff.INSTANCES[dff.CHOSEN])


def test_an_instance_left_out_of_the_order_fails(monkeypatch):
    monkeypatch.setattr(flipflop, "ORDER", [item for item in flipflop.ORDER if item != "XQM"])
    with pytest.raises(FlipFlopError, match="placement order"):
        flipflop.instances()


def test_an_unknown_subcircuit_fails(monkeypatch):
    instances = [("XZZ", "A Y", "ddpl_dff_nokit", None)] + dff.INSTANCES[dff.CHOSEN]
    monkeypatch.setitem(dff.INSTANCES, dff.CHOSEN, instances)
    with pytest.raises(FlipFlopError, match="no drawing"):
        flipflop.instances()


@pytest.mark.parametrize("subckt", sorted(flipflop.PARTS))
def test_each_part_has_the_devices_of_its_subcircuit(subckt):
    text = dff.PARTS.read_text()
    block = text[text.index(f".subckt {subckt} "):]
    block = block[:block.index(".ends")]
    devices = [line for line in block.splitlines() if line.startswith("X")]
    gates = sum(len(nets) // 2 for pair in flipflop.PARTS[subckt] for nets in (pair[1], pair[3]))
    assert gates == len(devices)


def test_the_chains_of_a_pair_keep_one_length_per_region():
    for pairs in flipflop.PARTS.values():
        for pair in pairs:
            lengths = flipflop.region_lengths(pair[1], pair[3])
            assert len(lengths) == max(len(pair[1]), len(pair[3])) // 2 + 1


def test_a_stated_length_wins_in_both_chains():
    assert flipflop.region_lengths(["A*", "G", "VDD:0.9", "G", "B"], ["A*", "G", "VSS", "G", "B"])[1] == 0.9
    assert flipflop.region_lengths(["A*", "G", "VDD", "G", "B"], ["A*", "G", "VSS:0.9", "G", "B"])[1] == 0.9


def test_a_signal_region_is_longer_than_a_supply_region():
    lengths = flipflop.region_lengths(["A", "G", "VDD", "G", "B"], ["A", "G", "VSS", "G", "B"])
    assert lengths == [flipflop.SIGNAL_END, flipflop.INNER, flipflop.SIGNAL_END]


def test_gates_and_spines_clear_the_tap_columns(t):
    frame, taps, placed, _ = flipflop.layout(t)
    assert taps
    for piece in placed:
        for p, n in getattr(piece, "pairs", []):
            for chain in (p, n):
                for gate in chain.gates:
                    assert all(abs(gate["centre"] - tap) >= flipflop.TAP_KEEP - 1e-6 for tap in taps)


def test_the_width_is_whole_sites(t, drawn):
    box = db.Region(drawn.cell.begin_shapes_rec(drawn.index["prBoundary"])).bbox()
    assert box.width() % round(t.site * 1000) == 0 and box.height() == round(t.height * 1000)


def test_pins_are_labelled_once(drawn):
    texts = [s.text.string for s in drawn.cell.shapes(drawn.index["Metal1.text"]).each() if s.is_text()]
    for pin in ("D", "D_N", "CLK", "Q", "Q_N", "QC"):
        assert texts.count(pin) == 1
    assert sorted(set(texts)) == sorted(["CLK", "D", "D_N", "Q", "QC", "Q_N", "VDD", "VSS"])


def test_metal2_keeps_off_the_rails(t, drawn):
    metal2 = db.Region(drawn.cell.begin_shapes_rec(drawn.index["Metal2"]))
    keepout = round(t.get("rails", "keepout") * 1000)
    height = round(t.height * 1000)
    band = db.Region(db.Box(-10 ** 6, keepout, 10 ** 7, height - keepout))
    assert (metal2 - band).is_empty()


def test_the_device_count_matches_the_schematic(drawn):
    gates = (db.Region(drawn.cell.begin_shapes_rec(drawn.index["Activ"])) &
             db.Region(drawn.cell.begin_shapes_rec(drawn.index["GatPoly"]))).merged()
    assert gates.count() == len(flat_devices(dff.cell_paths()[0]))


# ---------------------------------------------------------------------------
# Pins and shields
# ---------------------------------------------------------------------------

def test_every_pin_has_its_tracks():
    pins = [port for port in dff.PORTS if port not in flipflop.SUPPLIES]
    assert sorted(flipflop.PIN_TRACKS) == sorted(pins)
    assert {flipflop.pin_signal(pin) for pin in pins} == {"D", "CLK", "Q", "QC"}
    assert flipflop.pin_signal("XMA.NA") is None and flipflop.pin_signal("VDD") is None


def test_the_clock_track_lies_a_pin_distance_below_every_other_pin_track(t):
    frame = flipflop.Frame(t)
    clock = frame.m1(flipflop.PIN_TRACKS["CLK"][0])
    for pin, listed in flipflop.PIN_TRACKS.items():
        if pin != "CLK":
            assert min(frame.m1(k) for k in listed) - clock >= flipflop.PIN_DISTANCE - 1e-9


@pytest.mark.parametrize("covers, gaps", [
    ([], [(0.0, 10.0)]),
    ([(0.0, 10.0)], []),
    ([(-1.0, 4.0), (6.0, 12.0)], [(4.0, 6.0)]),
    ([(6.0, 12.0), (-1.0, 4.0)], [(4.0, 6.0)]),
    ([(2.0, 3.0)], [(0.0, 2.0), (3.0, 10.0)]),
])
def test_uncovered_stretches(covers, gaps):
    assert flipflop.uncovered(0.0, 10.0, covers) == gaps


def test_every_pin_track_beside_the_clock_is_shielded_or_covered(t):
    _, routed = flipflop.drawing(t)
    clock_y, clock_low, clock_high, _ = routed["CLK"]
    for name in flipflop.SHIELDED:
        y, x1, x2, _ = routed[name]
        low, high = max(x1, clock_low), min(x2, clock_high)
        covers = [(a, b) for other, (track, a, b, _) in routed.items()
                  if other not in (name, "CLK") and min(y, clock_y) < track < max(y, clock_y)]
        assert flipflop.uncovered(low, high, covers) == []
