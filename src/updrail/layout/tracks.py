# ---------------------------------------------------------------------------
# tracks.py  Metal3 track router of the large cells
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from .pieces import M1_SPACE
from .primitives import (M2_AREA, M2_SPACE, M2_WIDTH, M3_AREA, M3_SPACE, M3_WIDTH, VIA1, V1_ENDCAP, V1_M1,
                         via1, via2)

EPS      = 1e-6
PAD      = VIA1 / 2 + V1_ENDCAP
M2_LONG  = round(M2_AREA / M2_WIDTH, 4)
M3_LONG  = round(M3_AREA / M3_WIDTH, 4)
STEP     = 0.005


class RouteError(ValueError):
    pass


@dataclass
class Terminal:
    """A place where a net can be reached at x.

    kind "m1": a Via1 may sit anywhere from lo to hi. The net's Metal1 at x
    covers m1 (bottom, top; None for lo..hi), and runs on to the Via1 where
    it lies beyond, grown within room (bottom, top) to m1_area where that is less.
    kind "m2": the net's Metal2 already covers lo..hi at x."""

    net:     str
    x:       float
    lo:      float
    hi:      float
    kind:    str = "m1"
    m1:      tuple = None
    m1_area: float = 0.0
    room:    tuple = None


@dataclass
class Net:
    name:      str
    terminals: list = field(default_factory=list)
    signal:    str = None
    allowed:   tuple = None

    @property
    def span(self):
        xs = [t.x for t in self.terminals]
        return min(xs), max(xs)


# ---------------------------------------------------------------------------
# Geometry helpers
# ---------------------------------------------------------------------------

def _apart(a, b, space):
    """True when boxes a and b (x1, y1, x2, y2) are at least space apart in x or in y."""
    return (a[2] + space <= b[0] + EPS or b[2] + space <= a[0] + EPS or
            a[3] + space <= b[1] + EPS or b[3] + space <= a[1] + EPS)


def _snap(value):
    return round(round(value / STEP) * STEP, 4)


class Board:
    """Metal2 and Metal3 already taken, by net, with the Metal2 band that every wire keeps to."""

    def __init__(self, tracks, m2_band, foreign_m2=(), pin_distance=0.0):
        self.tracks = list(tracks)
        self.m2_band = m2_band
        self.m2 = [("", box) for box in foreign_m2]
        self.m1 = []
        self.m3 = {y: [] for y in self.tracks}
        self.pin_distance = pin_distance
        self.signals = {}

    def pin_neighbours(self, net, y, x1, x2):
        """Nets of other pin signals whose tracks run beside the net's within pin_distance."""
        if net.signal is None:
            return set()
        found = set()
        for other_y, listed in self.m3.items():
            if abs(other_y - y) >= self.pin_distance - EPS:
                continue
            for owner, a, b in listed:
                signal = self.signals.get(owner)
                if owner != net.name and signal is not None and signal != net.signal and a < x2 and x1 < b:
                    found.add(owner)
        return found

    def m1_clear(self, net, boxes):
        return all(owner == net or _apart(box, other, M1_SPACE) for box in boxes for owner, other in self.m1)

    def m2_clear(self, net, box, own=None):
        """True when the box keeps the band and clears every other net's Metal2; fixed Metal2
        that overlaps own is the net's own."""
        if box[1] < self.m2_band[0] - EPS or box[3] > self.m2_band[1] + EPS:
            return False
        return all(owner == net or _apart(box, other, M2_SPACE) or
                   (not owner and own is not None and not _apart(own, other, 0.0)) for owner, other in self.m2)

    def m3_clear(self, net, y, x1, x2):
        return all(owner == net or x2 + M3_SPACE <= a + EPS or b + M3_SPACE <= x1 + EPS
                   for owner, a, b in self.m3[y])


# ---------------------------------------------------------------------------
# Stubs
# ---------------------------------------------------------------------------

def _stub_box(x, y1, y2):
    return (x - M2_WIDTH / 2, min(y1, y2), x + M2_WIDTH / 2, max(y1, y2))


def _lengthened(board, net, x, low, high, own=None):
    """A Metal2 stub covering low..high, lengthened to the kit's least area, or None."""
    if high - low >= M2_LONG - EPS:
        box = _stub_box(x, low, high)
        return box if board.m2_clear(net, box, own) else None
    short = M2_LONG - (high - low)
    for share in (0.5, 0.0, 1.0, 0.25, 0.75):
        below = _snap(short * share)
        box = _stub_box(x, low - below, high + (short - below) + STEP)
        if board.m2_clear(net, box, own):
            return box
    return None


def m1_boxes(terminal, v):
    """Metal1 that a Via1 at height v adds: its pad, run on to the net's Metal1 and to the least area."""
    half = VIA1 / 2 + V1_M1
    bottom, top = v - PAD, v + PAD
    if terminal.m1 is not None:
        low, high = terminal.m1
        bottom, top = min(bottom, high), max(top, low)
    if (top - bottom) * 2 * half < terminal.m1_area:
        length = terminal.m1_area / (2 * half) + STEP
        top = min(bottom + length, terminal.room[1])
        bottom = min(bottom, top - length)
        if bottom < terminal.room[0] - EPS:
            raise RouteError(f"no room for the least Metal1 area of {terminal.net} at x {terminal.x:.3f}")
    return [(terminal.x - half, _snap(bottom), terminal.x + half, _snap(top))]


def _m1_via_points(terminal, y):
    """Via1 heights to try on an m1 terminal for a track at y, nearest first."""
    lo, hi = terminal.lo, terminal.hi
    best = min(max(y, lo), hi)
    points = [best]
    k = 1
    while True:
        moved = [p for p in (best - k * STEP * 10, best + k * STEP * 10) if lo - EPS <= p <= hi + EPS]
        if not moved:
            break
        points += moved
        k += 1
    return [_snap(p) for p in points]


def stub(board, terminal, y):
    """(via1 height or None, Metal2 box or None) that joins a terminal to the track at y, or None."""
    if terminal.kind == "m2":
        if terminal.lo + PAD - EPS <= y <= terminal.hi - PAD + EPS:
            return None, None
        low, high = (terminal.hi - PAD, y + PAD) if y > terminal.hi - PAD else (y - PAD, terminal.lo + PAD)

        # the terminal's own Metal2, drawn by another generator, is no obstacle to its extension
        own = _stub_box(terminal.x, terminal.lo, terminal.hi)
        box = _lengthened(board, terminal.net, terminal.x, low, high, own)
        return (None, box) if box else False
    for v in _m1_via_points(terminal, y):
        if not board.m1_clear(terminal.net, m1_boxes(terminal, v)):
            continue
        box = _lengthened(board, terminal.net, terminal.x, min(v, y) - PAD, max(v, y) + PAD)
        if box:
            return v, box
    return False


# ---------------------------------------------------------------------------
# Router
# ---------------------------------------------------------------------------

def _m3_extent(net):
    x1, x2 = net.span
    x1, x2 = x1 - PAD, x2 + PAD
    if x2 - x1 < M3_LONG:
        grow = (M3_LONG - (x2 - x1)) / 2 + STEP
        x1, x2 = x1 - grow, x2 + grow
    return _snap(x1), _snap(x2)


def _attempt(board, net, y, x1, x2):
    """(cost, joins) of the net on the track at y, or None where a terminal cannot reach it."""
    if net.allowed is not None and y not in net.allowed:
        return None
    if not board.m3_clear(net.name, y, x1, x2) or board.pin_neighbours(net, y, x1, x2):
        return None
    joins, cost = [], 0.0
    for terminal in net.terminals:
        found = stub(board, terminal, y)
        if found is False:
            return None
        joins.append((terminal, *found))
        if found[1]:
            cost += found[1][3] - found[1][1]
    return cost, joins


def _blockers(board, net, y, x1, x2):
    """Nets whose wires stand in the way of the net on the track at y, or None where a fixed shape does."""
    owners = {owner for owner, a, b in board.m3[y] if owner != net.name and not (x2 + M3_SPACE <= a or b + M3_SPACE <= x1)}
    owners |= board.pin_neighbours(net, y, x1, x2)
    for terminal in net.terminals:
        if terminal.kind == "m2":
            if terminal.lo + PAD - EPS <= y <= terminal.hi - PAD + EPS:
                continue
            low, high = (terminal.hi - PAD, y + PAD) if y > terminal.hi - PAD else (y - PAD, terminal.lo + PAD)
            m1 = []
        else:
            v = _m1_via_points(terminal, y)[0]
            low, high = min(v, y) - PAD, max(v, y) + PAD
            m1 = m1_boxes(terminal, v)
        if high - low < M2_LONG:
            low, high = low - (M2_LONG - (high - low)) / 2, high + (M2_LONG - (high - low)) / 2
        box = _stub_box(terminal.x, low, high)
        if box[1] < board.m2_band[0] - EPS or box[3] > board.m2_band[1] + EPS:
            return None
        for owner, other in board.m2:
            if owner != net.name and not _apart(box, other, M2_SPACE):
                if not owner:
                    return None
                owners.add(owner)
        for owner, other in board.m1:
            if owner != net.name and any(not _apart(b, other, M1_SPACE) for b in m1):
                owners.add(owner)
    return owners


def _commit(board, net, y, x1, x2, joins):
    board.m3[y].append((net.name, x1, x2))
    board.signals[net.name] = net.signal
    for terminal, v, box in joins:
        if box:
            board.m2.append((net.name, box))
        if v is not None:
            board.m1 += [(net.name, b) for b in m1_boxes(terminal, v)]


def _rip(board, name):
    board.m2 = [item for item in board.m2 if item[0] != name]
    board.m1 = [item for item in board.m1 if item[0] != name]
    for y in board.tracks:
        board.m3[y] = [item for item in board.m3[y] if item[0] != name]


def route(nets, board, rips=3000):
    """Give every net of two or more terminals one Metal3 track; returns {net: (y, x1, x2, joins)}.

    Nets go longest first, each on the track that needs the least Metal2. A net
    that finds no track takes the one with the fewest nets in its way, which are
    ripped up and routed again, at most `rips` times in all. Nets of two pin
    signals keep the board's pin_distance between their tracks where they run
    side by side, because their coupling is a pin's load that no balance removes."""
    by_name = {n.name: n for n in nets if len(n.terminals) > 1}
    queue = sorted(by_name.values(), key=lambda n: (-(n.span[1] - n.span[0]), n.name))
    routed, ripped, history = {}, 0, {}
    while queue:
        net = queue.pop(0)
        x1, x2 = _m3_extent(net)
        options = [(found[0], y, found[1]) for y in board.tracks
                   for found in [_attempt(board, net, y, x1, x2)] if found]
        if options:
            _, y, joins = min(options, key=lambda o: (o[0], o[1]))
            _commit(board, net, y, x1, x2, joins)
            routed[net.name] = (y, x1, x2, joins)
            continue

        choices = []
        for y in board.tracks:
            if net.allowed is not None and y not in net.allowed:
                continue
            owners = _blockers(board, net, y, x1, x2)
            if owners:
                choices.append((len(owners) + history.get((net.name, y), 0), y, sorted(owners)))
        if not choices or ripped + len(min(choices)[2]) > rips:
            blocked = ", ".join(f"{y:.2f}" for y in board.tracks)
            raise RouteError(f"no Metal3 track serves net {net.name} after {ripped} rip-ups (tracks {blocked})")
        _, y, owners = min(choices)
        history[(net.name, y)] = history.get((net.name, y), 0) + 1
        for owner in owners:
            _rip(board, owner)
            routed.pop(owner, None)
            queue.append(by_name[owner])
            ripped += 1
        found = _attempt(board, net, y, x1, x2)
        if found is None:
            queue.append(net)
            continue
        _commit(board, net, y, x1, x2, found[1])
        routed[net.name] = (y, x1, x2, found[1])
    return routed


def draw(canvas, routed):
    """Metal3 tracks, Via2 on them, Metal2 stubs and Via1 with their Metal1."""
    for name, (y, x1, x2, joins) in sorted(routed.items()):
        canvas.rect("Metal3", x1, y - M3_WIDTH / 2, x2, y + M3_WIDTH / 2)
        for terminal, v, box in joins:
            via2(canvas, terminal.x, y)
            if box:
                canvas.rect("Metal2", *box)
            if v is None:
                continue
            via1(canvas, terminal.x, v)
            for box in m1_boxes(terminal, v):
                canvas.rect("Metal1", *box)
