# ---------------------------------------------------------------------------
# converters.py  klayout.db drawing of the CMOS-to-DDPL converter
# ---------------------------------------------------------------------------

import math

from ..circuits import delayline
from . import ring
from .pieces import LANDING_X, M1_SPACE, PAD, Frame, draw, landing, poly_bar, strap
from .primitives import GATE_L, VIA1, Canvas, Chain, cont, gate_pad, via1, wire, wire2

ACTIV_GAP   = 0.21
WIRE_HALF   = 0.08
VIA_HALF    = VIA1 / 2 + 0.01
SQUARE_HALF = 0.15
BRIDGE      = 0.44
TAP_KEEP    = 0.73
NARROW_N    = 0.30
NARROW_P    = 0.50
SUPPLY_CONT = 0.15
TRIM_END    = 0.34
TRIM_INNER  = 0.38


def via_pad(canvas, x, pad):
    """Gate pad with a contact and a Via1 on a Metal1 square of the kit's least area."""
    y = round((pad[0] + pad[1]) / 2, 4)
    canvas.rect("GatPoly", x - PAD / 2, pad[0], x + PAD / 2, pad[1])
    cont(canvas, x, y)
    via1(canvas, x, y)
    canvas.rect("Metal1", x - SQUARE_HALF, y - SQUARE_HALF, x + SQUARE_HALF, y + SQUARE_HALF)
    return y


def n_bottom(frame, width):
    """Narrow NMOS sits on the band's floor, so its supply contacts clear the pad row."""
    return frame.n_bottom if width < 0.5 else round(frame.n_top - width, 4)


def ordered(net_items, mirror):
    return list(reversed(net_items)) if mirror else list(net_items)


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

class Block:
    """A group of chains placed at x0; channel holds the Metal1 it puts between the pad rows."""

    snap = None

    def __init__(self, frame):
        self.frame = frame

    def place(self, x0):
        self.x0 = round(x0, 4)
        self.build()
        return self

    def channel(self):
        return []


class Inverter(Block):
    """Output inverter of one rail: [out, X, VDD], mirrored on the right-hand rail."""

    def __init__(self, frame, node, out, mirror):
        super().__init__(frame)
        self.node, self.out, self.mirror = node, out, mirror

    def build(self):
        p = ordered([(self.out, 0.425, True), self.node, ("VDD", 0.36, True)], self.mirror)
        n = ordered([(self.out, 0.425, True), self.node, ("VSS", 0.36, True)], self.mirror)
        self.p = Chain("p", self.x0, self.frame.p_bottom, 1.12, p)
        self.n = Chain("n", self.x0, self.frame.n_top - 0.74, 0.74, n)
        self.x1 = self.p.x1
        self.out_index = 1 if self.mirror else 0
        self.out_x = self.p.cont_x(self.out_index)
        self.gx = self.p.gate(self.node)["centre"]

    def channel(self):
        return [(self.out_x - WIRE_HALF, self.out_x + WIRE_HALF), (self.gx - WIRE_HALF, self.gx + WIRE_HALF)]

    def draw(self, canvas):
        frame = self.frame
        supply = 1 - self.out_index
        for chain in (self.p, self.n):
            draw(canvas, chain, frame)
        strap(canvas, self.p, supply, frame, "up", to=frame.template.height)
        strap(canvas, self.n, supply, frame, "down", to=0.0)
        strap(canvas, self.n, self.out_index, frame, "up", to=frame.p_bottom)
        strap(canvas, self.p, self.out_index, frame, "down", to=frame.n_top)
        wire(canvas, self.out_x, self.p.bottom, self.out_x, frame.m1(frame.top))
        gate_pad(canvas, self.gx, *frame.n_pad)
        gate_pad(canvas, self.gx, *frame.p_pad)
        wire(canvas, self.gx, frame.n_pad_y, self.gx, frame.p_pad_y)

    def column(self):
        """First Metal2 column whose top-track landing clears the inverter's own supply strap."""
        frame = self.frame
        pitch = frame.template.get("tracks", "m2_pitch")
        offset = frame.template.get("tracks", "m2_offset")
        supply_x = self.p.cont_x(1 - self.out_index)
        reach = abs(self.out_x - supply_x) - WIRE_HALF - M1_SPACE - LANDING_X
        if self.mirror:
            return frame.m2(math.ceil((self.out_x - reach - offset) / pitch - 1e-9))
        return frame.m2(math.floor((self.out_x + reach - offset) / pitch + 1e-9))

    def pin_right(self):
        return max(self.column() + LANDING_X, self.out_x + WIRE_HALF)

    def pin(self, canvas):
        frame = self.frame
        landing(canvas, self.out, self.column(), frame.m1(frame.top), extend_to=self.out_x)


class Rail(Block):
    """Driver of one rail: X = !(CLK | (data & CLK_D)) with its header H and series node M."""

    def __init__(self, frame, data, node, header, series, mirror):
        super().__init__(frame)
        self.data, self.node, self.header, self.series, self.mirror = data, node, header, series, mirror

    def build(self):
        d, x, h, m = self.data, self.node, self.header, self.series
        p = ordered([("VDD", 0.42, True), "CLK", (h, 0.70, True), d, (x, 0.70, True), "CLK_D", (h, 0.42, True)],
                  self.mirror)
        n = ordered([("VSS", 0.42, True), "CLK", (x, 0.70, True), d, (m, 0.70, False), "CLK_D", ("VSS", 0.42, True)],
                  self.mirror)
        self.p = Chain("p", self.x0, self.frame.p_bottom, 1.0, p)
        self.n = Chain("n", self.x0, self.frame.n_top - 0.5, 0.5, n)
        self.x1 = self.p.x1
        self.clk_x = self.p.gate("CLK")["centre"]
        self.data_x = self.p.gate(d)["centre"]
        self.late_x = self.p.gate("CLK_D")["centre"]
        self.p_node = self.p.region(x)
        self.n_node = self.n.region(x)
        self.p_node_x = self.p.cont_x(self.p_node)
        self.n_node_x = self.n.cont_x(self.n_node)

    def channel(self):
        squares = [(g - SQUARE_HALF, g + SQUARE_HALF) for g in (self.clk_x, self.late_x)]
        wires = [(g - WIRE_HALF, g + WIRE_HALF) for g in (self.data_x,)]
        vias = [(g - VIA_HALF, g + VIA_HALF) for g in (self.p_node_x, self.n_node_x)]
        return squares + wires + vias

    def draw(self, canvas, clk_bar, late_bar):
        frame = self.frame
        top = frame.template.height
        h_track = frame.m1(frame.top)
        t5 = frame.m1(5)
        for chain in (self.p, self.n):
            draw(canvas, chain, frame)

        # supplies
        strap(canvas, self.p, self.p.region("VDD"), frame, "up", to=top)
        strap(canvas, self.n, 0, frame, "down", to=0.0)
        strap(canvas, self.n, len(self.n.regions) - 1, frame, "down", to=0.0)

        # header node, joined on the top track
        hs = [i for i, r in enumerate(self.p.regions) if r["net"] == self.header]
        xs = [strap(canvas, self.p, i, frame, "up", to=h_track + WIRE_HALF) for i in hs]
        wire(canvas, xs[0], h_track, xs[1], h_track)

        # clock and delayed clock: Via1 on both pads, Metal2 to their bars
        for x in (self.clk_x, self.late_x):
            via_pad(canvas, x, frame.n_pad)
            via_pad(canvas, x, frame.p_pad)
        wire2(canvas, self.clk_x, frame.n_pad_y, self.clk_x, clk_bar)
        wire2(canvas, self.late_x, late_bar, self.late_x, frame.p_pad_y)

        # data gate, joined through the channel in Metal1
        gate_pad(canvas, self.data_x, *frame.n_pad)
        gate_pad(canvas, self.data_x, *frame.p_pad)
        wire(canvas, self.data_x, frame.n_pad_y, self.data_x, frame.p_pad_y)

        # precharged node: NMOS and PMOS drains joined over the data gate in Metal2
        strap(canvas, self.n, self.n_node, frame, "up", to=t5 + 0.145)
        strap(canvas, self.p, self.p_node, frame, "down", to=t5 - 0.145)
        via1(canvas, self.n_node_x, t5)
        via1(canvas, self.p_node_x, t5)
        wire2(canvas, self.n_node_x, t5, self.p_node_x, t5)


class Input(Block):
    """Input stage: A_B = !A on the left, A_T = !A_B on the right."""

    def build(self):
        frame = self.frame
        p = [("A_B", 0.50, True), "A", ("VDD", 0.56, True), "A_B", ("A_T", 0.50, True)]
        n = [("A_B", 0.50, True), "A", ("VSS", 0.56, True), "A_B", ("A_T", 0.50, True)]
        self.p = Chain("p", self.x0, frame.p_bottom, NARROW_P, p)
        self.n = Chain("n", self.x0, n_bottom(frame, NARROW_N), NARROW_N, n)
        self.x1 = self.p.x1
        self.ab_x = self.p.cont_x(0)
        self.at_x = self.p.cont_x(2)
        self.a_x = self.p.gate("A")["centre"]
        self.b_x = self.p.gate("A_B")["centre"]

    @property
    def snap(self):
        return self.a_x

    def channel(self):
        return [(self.ab_x - VIA_HALF, self.ab_x + VIA_HALF), (self.a_x - LANDING_X, self.a_x + LANDING_X),
                (self.b_x - SQUARE_HALF, self.b_x + SQUARE_HALF), (self.at_x - WIRE_HALF, self.at_x + WIRE_HALF)]

    def draw(self, canvas):
        frame = self.frame
        for chain in (self.p, self.n):
            draw(canvas, chain, frame)
        strap(canvas, self.p, 1, frame, "up", to=frame.template.height)
        strap(canvas, self.n, 1, frame, "down", to=0.0)
        for index in (0, 2):
            strap(canvas, self.n, index, frame, "up", to=frame.p_bottom)
            strap(canvas, self.p, index, frame, "down", to=frame.n_top)

        # input A and its pin on the upper channel track
        gate_pad(canvas, self.a_x, *frame.n_pad)
        gate_pad(canvas, self.a_x, *frame.p_pad)
        wire(canvas, self.a_x, frame.n_pad_y, self.a_x, frame.p_pad_y)
        landing(canvas, "A", self.a_x, frame.m1(5))

        # A_B across the A gate in Metal2, at the PMOS pad row
        gate_pad(canvas, self.b_x, *frame.n_pad)
        via_pad(canvas, self.b_x, frame.p_pad)
        wire(canvas, self.b_x, frame.n_pad_y, self.b_x, frame.p_pad_y)
        via1(canvas, self.ab_x, frame.p_pad_y)
        wire2(canvas, self.ab_x, frame.p_pad_y, self.b_x, frame.p_pad_y)


class Delay(Block):
    """One inverter of the delay line: two stacked devices of each kind, [VDD, IN, IN, OUT]."""

    clock_pin = True

    def __init__(self, frame, first, last):
        super().__init__(frame)
        self.first, self.last = first, last

    def build(self):
        frame = self.frame
        supply = 0.42 if self.first else 0.34
        p = [("VDD", supply, True), "IN", ("P", 0.18, False), "IN", ("OUT", 0.34, True)]
        n = [("VSS", supply, True), "IN", ("N", 0.18, False), "IN", ("OUT", 0.34, True)]
        self.p = Chain("p", self.x0, frame.p_bottom, NARROW_P, p)
        self.n = Chain("n", self.x0, n_bottom(frame, NARROW_N), NARROW_N, n)
        self.x1 = self.p.x1
        self.gx = self.p.gates[0]["centre"]
        self.out_x = self.p.cont_x(2)

    @property
    def snap(self):
        return self.gx if self.first else None

    def channel(self):
        half = LANDING_X if self.first else WIRE_HALF
        gate = (self.gx - half, self.gx + half)
        out = (self.out_x - (VIA_HALF if self.last else WIRE_HALF), self.out_x + (VIA_HALF if self.last else WIRE_HALF))
        return [gate, out]

    def draw(self, canvas, clk_bar, late_bar):
        frame = self.frame
        for chain in (self.p, self.n):
            draw(canvas, chain, frame)
        strap(canvas, self.p, 0, frame, "up", to=frame.template.height)
        strap(canvas, self.n, 0, frame, "down", to=0.0)
        strap(canvas, self.n, 2, frame, "up", to=frame.p_bottom)
        strap(canvas, self.p, 2, frame, "down", to=frame.n_top)

        # both gates on one poly bar in each pad row
        poly_bar(canvas, self.p, "IN", frame.p_pad)
        poly_bar(canvas, self.n, "IN", frame.n_pad)
        gate_pad(canvas, self.gx, *frame.n_pad)
        if self.first:
            via_pad(canvas, self.gx, frame.p_pad)
            wire2(canvas, self.gx, frame.p_pad_y, self.gx, clk_bar)
            if self.clock_pin:
                landing(canvas, "CLK", self.gx, frame.m1(5))
        else:
            gate_pad(canvas, self.gx, *frame.p_pad)
        wire(canvas, self.gx, frame.n_pad_y, self.gx, frame.p_pad_y)

        # the last output is CLK_D, taken down to its bar
        if self.last:
            t4 = frame.m1(4)
            via1(canvas, self.out_x, t4)
            wire2(canvas, self.out_x, t4, self.out_x, late_bar)


class Trim(Block):
    """Trim loads on CLK_D: gate pairs on one poly bar per pad row, channels on their own supply."""

    def __init__(self, frame, units, drop=0):
        super().__init__(frame)
        self.units, self.drop = units, drop

    @staticmethod
    def width(units):
        return round(2 * TRIM_END + units * GATE_L + (units - 1) * TRIM_INNER, 4)

    def build(self):
        frame = self.frame

        def row(supply):
            items = [(supply, TRIM_END, True)]
            for k in range(self.units):
                items += ["CLK_D", (supply, TRIM_INNER if k < self.units - 1 else TRIM_END, True)]
            return items

        self.p = Chain("p", self.x0, frame.p_bottom, NARROW_P, row("VDD"))
        self.n = Chain("n", self.x0, n_bottom(frame, NARROW_N), NARROW_N, row("VSS"))
        self.x1 = self.p.x1
        self.gx = self.p.gates[self.drop]["centre"]

    def channel(self):
        return [(self.gx - SQUARE_HALF, self.gx + SQUARE_HALF)]

    def draw(self, canvas, late_bar):
        frame = self.frame
        for chain in (self.p, self.n):
            draw(canvas, chain, frame)
        for index in range(len(self.p.regions)):
            strap(canvas, self.p, index, frame, "up", to=frame.template.height)
            strap(canvas, self.n, index, frame, "down", to=0.0)

        # Every gate hangs on the poly bars, and one of them drops from the CLK_D
        # bar in Metal2, because a link of the line may pass on the channel track.
        poly_bar(canvas, self.p, "CLK_D", frame.p_pad)
        poly_bar(canvas, self.n, "CLK_D", frame.n_pad)
        via_pad(canvas, self.gx, frame.n_pad)
        via_pad(canvas, self.gx, frame.p_pad)
        wire2(canvas, self.gx, late_bar, self.gx, frame.p_pad_y)


# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

def tap_centres(template, sites):
    return [round(c * template.site + template.site / 2, 4) for c in ring.inner_columns(template, sites)]


def clear_of_taps(block, taps):
    """Move right until no channel Metal1 of the block comes within TAP_KEEP of a tap column."""
    for _ in range(len(taps) + 1):
        hits = [t for t in taps for lo, hi in block.channel() if lo < t + TAP_KEEP - 1e-6 and hi > t - TAP_KEEP + 1e-6]
        if not hits:
            return block
        lowest = min(lo for lo, hi in block.channel())
        block.place(math.ceil((block.x0 + max(hits) + TAP_KEEP - lowest) / 0.005) * 0.005)
    raise ValueError("converter: a block cannot be placed clear of the tap columns")


def snap(block, frame):
    """Move right until the block's pin gate sits on a Metal2 column."""
    if block.snap is None:
        return block
    pitch = frame.template.get("tracks", "m2_pitch")
    offset = frame.template.get("tracks", "m2_offset")
    k = math.ceil((block.snap - offset) / pitch - 1e-9)
    return block.place(block.x0 + frame.m2(k) - block.snap)


def place(blocks, frame, taps, start):
    x = start
    for block in blocks:
        block.place(x)
        for _ in range(len(taps) + 2):
            snap(block, frame)
            before = block.x0
            clear_of_taps(block, taps)
            if block.x0 == before:
                break
        else:
            raise ValueError("converter: no place is both on the Metal2 grid and clear of the tap columns")
        x = block.x1 + ACTIV_GAP
        if getattr(block, "keep", None):
            x = max(x, block.keep(block))
    return x - ACTIV_GAP


def fitted(frame, units, low, high, taps):
    """A trim segment of the given units between low and high, clear of the tap columns, or None."""
    for drop in range(units):
        segment = Trim(frame, units, drop).place(low)
        try:
            clear_of_taps(segment, taps)
        except ValueError:
            continue
        if segment.x1 <= high + 1e-9:
            return segment
    return None


def fill(blocks, frame, taps, units):
    """Trim segments in the room left between placed blocks; returns them and the units left over."""
    segments = []
    for before, after in zip(blocks, blocks[1:]):
        low = before.x1 + ACTIV_GAP
        if getattr(before, "keep", None):
            low = max(low, before.keep(before))
        high = after.x0 - ACTIV_GAP
        for count in range(units, 0, -1):
            if Trim.width(count) > high - low + 1e-9:
                continue
            segment = fitted(frame, count, low, high, taps)
            if segment:
                segments.append(segment)
                units -= count
                break
    return segments, units


def link(canvas, frame, x1, x2, taps):
    """Metal1 link on the lower channel track, bridged in Metal2 over every tap column it crosses."""
    y = frame.m1(4)
    x1, x2 = min(x1, x2), max(x1, x2)
    points = [x1]
    for t in sorted(t for t in taps if x1 < t < x2):
        points += [t - BRIDGE, t + BRIDGE]
    points.append(x2)
    for k in range(0, len(points), 2):
        wire(canvas, points[k], y, points[k + 1], y)
    for k in range(1, len(points) - 1, 2):
        via1(canvas, points[k], y)
        via1(canvas, points[k + 1], y)
        wire2(canvas, points[k], y, points[k + 1], y)


# ---------------------------------------------------------------------------
# Converter core
# ---------------------------------------------------------------------------

def core_blocks(frame, taps, x0, stages, trim, stage=True):
    """Place the converter's blocks from x0: both rails with their inverters, the input
    stage between the rails when asked for, the delay line and its trim; returns the
    blocks, the trim segments and the right end of the last Activ."""
    inv_y = Inverter(frame, "X", "Y", mirror=False)
    rail_y = Rail(frame, "A_B", "X", "H", "M", mirror=False)
    rail_yn = Rail(frame, "A_T", "X_N", "H_N", "M_N", mirror=True)
    inv_yn = Inverter(frame, "X_N", "Y_N", mirror=True)
    inv_yn.keep = lambda b: b.pin_right() + M1_SPACE + WIRE_HALF - SUPPLY_CONT
    delays = [Delay(frame, k == 0, k == 2 * stages - 1) for k in range(2 * stages)]
    middle = [Input(frame)] if stage else []
    blocks = [inv_y, rail_y, *middle, rail_yn, inv_yn] + delays
    end = place(blocks, frame, taps, x0)

    # trim loads in the room along the CLK_D bar, which starts at the first driver,
    # and the rest after the line
    trims, left = fill(blocks[1:], frame, taps, trim)
    if left:
        tail = Trim(frame, left)
        end = place([tail], frame, taps, end + ACTIV_GAP)
        trims.append(tail)
    return blocks, trims, end


def draw_core(canvas, frame, taps, blocks, trims, clock_pin=True):
    """Devices, local wiring, links and bars of a placed converter core."""
    clk_bar = frame.m1(9)
    late_bar = frame.m1(1)
    stage = next((block for block in blocks if isinstance(block, Input)), None)
    inv_y, rail_y = blocks[0], blocks[1]
    rail_yn, inv_yn = blocks[3:5] if stage else blocks[2:4]
    delays = [block for block in blocks if isinstance(block, Delay)]
    delays[0].clock_pin = clock_pin

    # devices and local wiring
    inv_y.draw(canvas)
    rail_y.draw(canvas, clk_bar, late_bar)
    if stage:
        stage.draw(canvas)
    rail_yn.draw(canvas, clk_bar, late_bar)
    inv_yn.draw(canvas)
    for block in delays:
        block.draw(canvas, clk_bar, late_bar)
    for block in trims:
        block.draw(canvas, late_bar)

    # links on the lower channel track
    link(canvas, frame, inv_y.gx, rail_y.n_node_x, taps)
    if stage:
        link(canvas, frame, rail_y.data_x, stage.ab_x, taps)
        link(canvas, frame, stage.at_x, rail_yn.data_x, taps)
    link(canvas, frame, rail_yn.n_node_x, inv_yn.gx, taps)
    for a, b in zip(delays, delays[1:]):
        link(canvas, frame, a.out_x, b.gx, taps)

    # clock and delayed clock bars in Metal2
    wire2(canvas, rail_y.clk_x, clk_bar, delays[0].gx, clk_bar)
    late_end = max([delays[-1].out_x] + [block.gx for block in trims])
    wire2(canvas, rail_y.late_x, late_bar, late_end, late_bar)
    return inv_y, rail_y, rail_yn, inv_yn, delays


# ---------------------------------------------------------------------------
# cmos2ddpl_1
# ---------------------------------------------------------------------------

def cmos2ddpl_1(template, stages=None, trim=None):
    stages = delayline.stage_count() if stages is None else delayline.check_count(stages)
    trim = delayline.trim_count() if trim is None else delayline.check_trim(trim)
    frame = Frame(template)
    canvas = Canvas("cmos2ddpl_1")
    x0 = template.get("devices", "activ_clearance")

    sites = 1
    for _ in range(4):
        taps = tap_centres(template, sites)
        blocks, trims, end = core_blocks(frame, taps, x0, stages, trim)
        needed = math.ceil((end + x0) / template.site - 1e-9)
        if needed == sites:
            break
        sites = needed
    else:
        raise ValueError("converter: the cell width does not settle")

    inv_y, _, _, inv_yn, _ = draw_core(canvas, frame, taps, blocks, trims)

    # output pins on the top track
    inv_y.pin(canvas)
    inv_yn.pin(canvas)

    ring.apply(canvas, template, sites * template.site)
    return canvas
