# ---------------------------------------------------------------------------
# test_tracks.py  Metal3 track router of the large cells
# ---------------------------------------------------------------------------

import pytest

from updrail.layout import tracks
from updrail.layout.tracks import Board, Net, RouteError, Terminal

TRACKS = [0.63, 1.05, 1.47, 1.89, 2.31, 2.73, 3.15, 3.57, 3.99, 4.41]
BAND   = (0.36, 4.68)


def net(name, *terminals):
    return Net(name, [Terminal(name, x, lo, hi, **extra) for x, lo, hi, extra in terminals])


# ---------------------------------------------------------------------------
# Spacing
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("gap, clear", [(0.21, True), (0.205, False)])
def test_apart_holds_the_space_in_x(gap, clear):
    a = (0.0, 0.0, 0.2, 1.0)
    b = (0.2 + gap, 0.0, 0.4 + gap, 1.0)
    assert tracks._apart(a, b, 0.21) is clear
    assert tracks._apart(b, a, 0.21) is clear


@pytest.mark.parametrize("gap, clear", [(0.21, True), (0.205, False)])
def test_apart_holds_the_space_in_y(gap, clear):
    a = (0.0, 0.0, 0.2, 1.0)
    b = (0.0, 1.0 + gap, 0.2, 2.0)
    assert tracks._apart(a, b, 0.21) is clear
    assert tracks._apart(b, a, 0.21) is clear


def test_metal2_band_is_kept():
    board = Board(TRACKS, BAND)
    assert board.m2_clear("A", (0.0, 0.36, 0.2, 1.0))
    assert not board.m2_clear("A", (0.0, 0.355, 0.2, 1.0))
    assert board.m2_clear("A", (0.0, 4.0, 0.2, 4.68))
    assert not board.m2_clear("A", (0.0, 4.0, 0.2, 4.685))


def test_own_metal2_is_no_obstacle():
    board = Board(TRACKS, BAND)
    board.m2.append(("A", (0.0, 1.0, 0.2, 2.0)))
    assert board.m2_clear("A", (0.25, 1.0, 0.45, 2.0))
    assert not board.m2_clear("B", (0.25, 1.0, 0.45, 2.0))


# ---------------------------------------------------------------------------
# Stubs and Metal1
# ---------------------------------------------------------------------------

def test_stub_reaches_the_least_metal2_area():
    board = Board(TRACKS, BAND)
    v, box = tracks.stub(board, Terminal("A", 1.0, 1.455, 1.89), 1.47)
    assert v == 1.47
    assert (box[3] - box[1]) * (box[2] - box[0]) >= 0.144 - 1e-9


def test_m2_terminal_takes_a_via2_on_its_own_metal2():
    board = Board(TRACKS, BAND)
    assert tracks.stub(board, Terminal("A", 1.0, 1.44, 3.99, kind="m2"), 2.31) == (None, None)
    v, box = tracks.stub(board, Terminal("A", 1.0, 1.44, 3.99, kind="m2"), 4.41)
    assert v is None and box[3] >= 4.41 + tracks.PAD - 1e-9


def test_metal1_grows_to_the_least_area_within_its_room():
    terminal = Terminal("A", 1.0, 1.455, 1.89, m1=(1.44, 1.44), m1_area=0.09, room=(1.31, 2.035))
    (box,) = tracks.m1_boxes(terminal, 1.455)
    assert (box[3] - box[1]) * (box[2] - box[0]) >= 0.09 - 1e-9
    assert box[1] >= 1.31 - 1e-9 and box[3] <= 2.035 + 1e-9


def test_metal1_without_room_fails():
    terminal = Terminal("A", 1.0, 1.455, 1.455, m1=(1.44, 1.44), m1_area=0.09, room=(1.31, 1.6))
    with pytest.raises(RouteError, match="no room"):
        tracks.m1_boxes(terminal, 1.455)


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

def test_each_net_takes_a_track_of_its_own_where_the_spans_overlap():
    nets = [net("A", (1.0, 1.455, 1.89, {}), (5.0, 1.455, 1.89, {})),
            net("B", (3.0, 1.455, 1.89, {}), (7.0, 1.455, 1.89, {}))]
    routed = tracks.route(nets, Board(TRACKS, BAND))
    assert routed["A"][0] != routed["B"][0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_track_needing_least_metal2_is_taken_in_either_order(order):
    # Both terminals reach 3.57 with a Via1 under the Via2, any other track with a stub.
    terminals = [Terminal("A", 1.0, 3.45, 3.6), Terminal("A", 4.0, 3.5, 3.6)]
    nets = [Net("A", [terminals[k] for k in order])]
    routed = tracks.route(nets, Board(TRACKS, BAND))
    assert routed["A"][0] == 3.57


def test_a_single_terminal_is_not_routed():
    assert tracks.route([net("A", (1.0, 1.455, 1.89, {}))], Board(TRACKS, BAND)) == {}


def test_a_net_that_no_track_serves_fails():
    # a fixed Metal2 wall beside the terminal on the whole band
    board = Board(TRACKS, BAND, foreign_m2=[(1.2, 0.36, 1.4, 4.68)])
    with pytest.raises(RouteError, match="no Metal3 track serves net A"):
        tracks.route([net("A", (1.0, 1.455, 1.89, {}), (5.0, 1.455, 1.89, {}))], board)


def test_crossed_columns_are_ripped_up_and_routed():
    # B's terminal sits under A's Metal2 wherever A goes first, so one of them must move
    nets = [net("A", (1.0, 2.365, 2.945, {}), (9.0, 2.365, 2.945, {})),
            net("B", (1.0, 1.455, 1.89, {}), (2.0, 1.455, 1.89, {}))]
    routed = tracks.route(nets, Board(TRACKS, BAND))
    a, b = routed["A"][0], routed["B"][0]
    assert a != b
    canvas_free = [box for name in routed for _, _, box in routed[name][3] if box]
    for first in canvas_free:
        for second in canvas_free:
            if first is not second and abs(first[0] - second[0]) < 0.41:
                assert tracks._apart(first, second, 0.21)


# ---------------------------------------------------------------------------
# Pin signals and allowed tracks
# ---------------------------------------------------------------------------

def test_a_net_keeps_to_its_allowed_tracks():
    a = Net("A", [Terminal("A", 1.0, 3.45, 3.6), Terminal("A", 4.0, 3.5, 3.6)], allowed=(1.47,))
    routed = tracks.route([a], Board(TRACKS, BAND))
    assert routed["A"][0] == 1.47


def test_a_net_whose_allowed_tracks_are_all_blocked_fails():
    board = Board(TRACKS, BAND, foreign_m2=[(1.2, 0.36, 1.4, 4.68)])
    a = Net("A", [Terminal("A", 1.0, 1.455, 1.89), Terminal("A", 5.0, 1.455, 1.89)], allowed=(1.47,))
    with pytest.raises(RouteError, match="net A"):
        tracks.route([a], board)


@pytest.mark.parametrize("first, second", [("CLK", "Q"), ("Q", "CLK")])
def test_two_pin_signals_keep_their_distance_in_either_order(first, second):
    nets = {"CLK": Net("CLK", [Terminal("CLK", 1.0, 1.455, 1.89), Terminal("CLK", 9.0, 1.455, 1.89)],
                       signal="CLK", allowed=(1.47,)),
            "Q": Net("Q", [Terminal("Q", 2.0, 1.455, 2.945), Terminal("Q", 8.0, 1.455, 2.945)],
                     signal="Q", allowed=(1.89, 2.31, 2.73))}
    routed = tracks.route([nets[first], nets[second]], Board(TRACKS, BAND, pin_distance=1.26))
    assert routed["Q"][0] - routed["CLK"][0] >= 1.26 - 1e-9


def test_one_signal_may_lie_beside_itself():
    nets = [Net("Q", [Terminal("Q", 1.0, 1.455, 1.89), Terminal("Q", 9.0, 1.455, 1.89)], signal="Q", allowed=(1.47,)),
            Net("Q_N", [Terminal("Q_N", 2.0, 1.455, 2.945), Terminal("Q_N", 8.0, 1.455, 2.945)], signal="Q",
                allowed=(1.89,))]
    routed = tracks.route(nets, Board(TRACKS, BAND, pin_distance=1.26))
    assert (routed["Q"][0], routed["Q_N"][0]) == (1.47, 1.89)


def test_pin_signals_too_close_on_their_only_tracks_fail():
    nets = [Net("CLK", [Terminal("CLK", 1.0, 1.455, 1.89), Terminal("CLK", 9.0, 1.455, 1.89)], signal="CLK",
                allowed=(1.47,)),
            Net("Q", [Terminal("Q", 2.0, 1.455, 2.945), Terminal("Q", 8.0, 1.455, 2.945)], signal="Q",
                allowed=(1.89,))]
    with pytest.raises(RouteError):
        tracks.route(nets, Board(TRACKS, BAND, pin_distance=1.26), rips=20)


def test_fixed_metal2_of_the_terminal_itself_is_no_obstacle():
    # the fixed drop at x 1.0 is the terminal's own; a wall of another net stands beside it
    board = Board(TRACKS, BAND, foreign_m2=[(0.9, 1.34, 1.1, 4.09)])
    v, box = tracks.stub(board, Terminal("A", 1.0, 1.44, 3.99, kind="m2"), 0.63)
    assert v is None and box[1] <= 0.63 - tracks.PAD + 1e-9
    board = Board(TRACKS, BAND, foreign_m2=[(0.9, 1.34, 1.1, 4.09), (1.25, 0.36, 1.45, 1.2)])
    assert tracks.stub(board, Terminal("A", 1.0, 1.44, 3.99, kind="m2"), 0.63) is False
