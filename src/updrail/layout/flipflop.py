# ---------------------------------------------------------------------------
# flipflop.py  klayout.db drawing of the DDPL flip-flop
# ---------------------------------------------------------------------------

import math

from ..circuits import delayline, dff
from . import converters, ring, tracks
from .pieces import Frame, draw, strap
from .primitives import CONT, M1_ENDCAP, Canvas, Chain, cont_rows, gate_pad, via1, wire, wire2

ACTIV_GAP  = 0.21
END        = 0.34
INNER      = 0.38
PART_GAP   = 0.42
TAP_KEEP   = 0.45
PIN_KEEP   = 0.60
PIN_SLOT   = 0.96
M1_AREA    = 0.09
LANDING    = (0.45, 0.21)

# Via1 heights, and the Metal1 room around them, that clear the pad rows, the
# rails and each other's Metal2 (see Frame)
P_DIFF     = (3.45, 4.41)
N_DIFF     = (0.565, 0.95)
N_GATE     = (1.455, 1.89)
P_GATE     = (2.365, 2.945)
P_DIFF_M1  = (3.27, 4.62)
N_DIFF_M1  = (0.42, 1.13)
N_GATE_M1  = (1.31, 2.035)
P_GATE_M1  = (2.22, 3.09)

# top of a VSS strap that rises across the channel as a shield, and the lower
# end of the output converter's VDD shield in Metal2
SHIELD_TOP    = 2.75
SUPPLY_SHIELD = 2.4

# Metal3 tracks, one per Metal1 track whose Via2 keeps its Metal2 off the rails' keep-out
TRACKS     = range(1, 11)


class FlipFlopError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Parts: PMOS and NMOS chains of each subcircuit, drawn in pairs from one x
# ---------------------------------------------------------------------------

# Each pair is (PMOS width, PMOS chain, NMOS width, NMOS chain) in um, a chain
# being [net, gate, net, ...]. A net in parentheses is a series node without
# contact. A net marked * is an output whose PMOS and NMOS regions lie at the
# same x and are joined by one Metal1 spine; its regions are longer, so that
# a Via1 on the spine clears the gate pads beside it. Gates of one net at the
# same x are joined across the channel. The chains of a pair marked APART,
# whose PMOS and NMOS gates of each column are driven in opposite senses,
# are placed one after the other, because each column could serve only one
# of the two crossed nets.
APART = "apart"

# A region between the diffusions of an arbiter's two branches keeps them the
# template's rail-node spacing apart, with a little to spare, because each
# branch is a precharged node of the other rail.
RAIL_GAP = 0.76

# The NOR3 that reads Q, Q_N and CLK keeps its clock gate this far from the gate
# of Q_N, whose coupling to CLK is a pin load, and on the side away from the
# output converter, so that the tracks of Q and Q_N do not pass over it. The VSS
# strap between the two (marked !) rises across the channel as a shield.
CLOCK_GAP = 2.4

PARTS = {
    "ddpl_dff_clkinv": [(1.12, ["Y*", "A", "VDD"], 0.74, ["Y*", "A", "VSS"])],
    "ddpl_dff_inv":    [(0.5, ["Y*", "A", "VDD"], 0.3, ["Y*", "A", "VSS"])],
    "ddpl_dff_latch":  [(0.5, ["Q*", "S_N", "VDD", "QB", "Q"], 0.5, ["Q*", "S_N", "(NQ)", "QB", "VSS"]),
                        (0.5, ["QB*", "R_N", "VDD", "Q", "QB"], 0.5, ["QB*", "R_N", "(NB)", "Q", "VSS"])],
    "ddpl_dff_nor3":   [(1.0, ["Y*", "C", f"(P2):{CLOCK_GAP}", "B", "(P1)", "A", "VDD"],
                         0.3, ["Y*", "C", f"VSS!:{CLOCK_GAP}", "B", "Y", "A", "VSS"])],
    "ddpl_dff_arbiter": [(1.0, ["E*", "A_N", "(E1)", "A", "VDD"], 0.3, ["E*", "A_N", "VSS", "A", "E"]),
                         (1.0, ["VDD", "EN", "(H1)", "E", "H2"], 0.3, ["NA", "EN", f"VSS:{RAIL_GAP}", "EN", "NB"]),
                         (1.0, ["NB*", "A_N", f"H2:{RAIL_GAP}", "A", "NA*"],
                          0.3, ["NB*", "NA", f"VSS:{RAIL_GAP}", "NB", "NA*"]),
                         (0.5, ["S_N*", "NA", f"VDD:{RAIL_GAP}", "NB", "R_N*"],
                          0.74, ["S_N*", "NA", f"VSS:{RAIL_GAP}", "NB", "R_N*"])],
    "ddpl_dff_swap":   [(0.5, ["S_N", "P", "CS_N", "PN", "R_N", "P", "CR_N", "PN", "S_N"],
                         0.3, ["S_N", "PN", "CS_N", "P", "R_N", "PN", "CR_N", "P", "S_N"], APART)],
    "ddpl_dff_parity": [(0.5, ["EMN*", "EM", "VDD"], 0.3, ["EMN*", "EM", "VSS"]),
                        (0.5, ["PSN", "EMN", "MI", "EM", "PM"], 0.3, ["PSN", "EM", "MI", "EMN", "PM"], APART),
                        (0.5, ["PMN*", "MI", "VDD", "PMN", "PM*"], 0.3, ["PMN*", "MI", "VSS", "PMN", "PM*"]),
                        (0.5, ["PM", "EQN", "SI", "EQ", "PS"], 0.3, ["PM", "EQ", "SI", "EQN", "PS"], APART),
                        (0.5, ["PSN*", "SI", "VDD", "PSN", "PS*"], 0.3, ["PSN*", "SI", "VSS", "PSN", "PS*"]),
                        (0.5, ["VDD", "EQ", "EQN*"], 0.3, ["VSS", "EQ", "EQN*"])],
}

SIGNAL_END   = 0.50
SIGNAL_INNER = 0.69

# subcircuit ports in the order of the instance lines
PORTS = {
    "ddpl_dff_clkinv":  ("A", "Y"),
    "ddpl_dff_inv":     ("A", "Y"),
    "ddpl_dff_latch":   ("S_N", "R_N", "Q", "QB"),
    "ddpl_dff_nor3":    ("A", "B", "C", "Y"),
    "ddpl_dff_arbiter": ("A", "A_N", "EN", "S_N", "R_N", "E"),
    "ddpl_dff_swap":    ("S_N", "R_N", "P", "PN", "CS_N", "CR_N"),
    "ddpl_dff_parity":  ("EM", "EQ", "PM", "PMN", "PS", "PSN"),
}

CONVERTERS = {dff.FAST: ("A_T", "A_B", "CLK", "Y", "Y_N"), dff.OUTPUT: ("A_T", "A_B", "CLK", "Y", "Y_N")}

# Left to right; a name in brackets is a pin slot. The clock's users and every
# pin lie at the left end, so the pins' tracks are short and few run beside CLK.
ORDER = ["[D]", "[D_N]", "[CLK]", "XMA", "XCB", "XEQ", "XOC", "XMZ", "XMP", "XSP", "XSZ", "XEN", "XMC", "XEM",
         "XSA", "XP", "XQX", "XQK", "XQD", "XQE", "XQL", "XQC", "[QC]", "XQM"]

# Metal3 tracks of the pins: CLK on the lowest track and every other pin at
# least PIN_DISTANCE above it, where any two pin signals' tracks that run side
# by side also keep apart. Q_N takes the middle track, the highest that it
# reaches from under the output converter's clock bar.
PIN_TRACKS   = {"CLK": (1,), "D": (10, 9, 8, 7), "D_N": (10, 9, 8, 7), "Q": (10, 9, 8, 7, 6, 5),
                "Q_N": (5,), "QC": (10, 9, 8, 7, 6, 5)}
PIN_DISTANCE = 1.6

# pin nets whose tracks get VSS shields where they run beside the clock's, and
# how far a shield may run on past its stretch to reach a VSS strap
SHIELDED     = ("D", "D_N", "Q", "Q_N")
SHIELD_REACH = 6.0

SUPPLIES = ("VDD", "VSS")


# ---------------------------------------------------------------------------
# Netlist of the chosen form
# ---------------------------------------------------------------------------

def instances(form=dff.CHOSEN):
    """{instance: (subcircuit, {port: net})} of the flip-flop's form."""
    found = {}
    for name, nets, subckt, _ in dff.INSTANCES[form]:
        ports = PORTS.get(subckt) or CONVERTERS.get(subckt)
        if ports is None:
            raise FlipFlopError(f"{name}: no drawing for subcircuit {subckt}")
        nets = nets.split()
        if len(nets) != len(ports):
            raise FlipFlopError(f"{name}: {len(nets)} nets for {len(ports)} ports of {subckt}")
        found[name] = (subckt, dict(zip(ports, nets)))
    listed = [item for item in ORDER if not item.startswith("[")]
    if sorted(listed) != sorted(found):
        raise FlipFlopError(f"placement order {sorted(listed)} does not hold the instances {sorted(found)}")
    return found


def pin_signal(net):
    """The signal of a pin net (a rail pair is one signal), or None for an inner net."""
    if net not in dff.PORTS or net in SUPPLIES:
        return None
    return net[:-2] if net.endswith("_N") else net


def global_net(instance, mapping, local):
    if local in SUPPLIES:
        return local
    if local in mapping:
        return mapping[local]
    return f"{instance}.{local.strip('()')}"


# ---------------------------------------------------------------------------
# Chains
# ---------------------------------------------------------------------------

def bare(net):
    return net.split(":")[0].strip("()*!")


def stated_length(net):
    return float(net.split(":")[1]) if ":" in net else None


def region_lengths(p_nets, n_nets):
    """Length of each region index, the same in both chains of a pair so that they stay aligned.

    A region with a signal contact is long enough that its Metal2 clears the
    Metal2 of a gate beside it, so only the PMOS and NMOS terminals of one
    column share their Metal2 room."""
    lengths = []
    for index in range(0, max(len(p_nets), len(n_nets)), 2):
        ends, signal, stated = False, False, []
        for nets in (p_nets, n_nets):
            if index < len(nets):
                ends |= index in (0, len(nets) - 1)
                signal |= not nets[index].startswith("(") and bare(nets[index]) not in SUPPLIES
                stated += [stated_length(nets[index])] if stated_length(nets[index]) else []
        if stated:
            lengths.append(max(stated))
        elif signal:
            lengths.append(SIGNAL_END if ends else SIGNAL_INNER)
        else:
            lengths.append(END if ends else INNER)
    return lengths


def chain_items(nets, lengths):
    items = []
    for index, net in enumerate(nets):
        if index % 2:
            items.append(net)
        else:
            items.append((bare(net), lengths[index // 2], not net.startswith("(")))
    return items


def near_tap(xs, taps, keep):
    return [t for t in taps for x in xs if abs(x - t) < keep - 1e-6]


def placed_pair(pair, frame, x, taps):
    """Both chains of a pair at x or right of it, with no gate or spine within TAP_KEEP of a tap column,
    whose inner tap contacts carry Metal1 across the channel."""
    p_width, p_nets, n_width, n_nets = pair[:4]
    apart = pair[4:] == (APART,)
    lengths = region_lengths(p_nets, n_nets)
    for _ in range(len(taps) + 2):
        p = Chain("p", round(x, 4), frame.p_bottom, p_width, chain_items(p_nets, lengths))
        n_x = round(p.x1 + ACTIV_GAP + INNER, 4) if apart else round(x, 4)
        chains = [p, Chain("n", n_x, converters.n_bottom(frame, n_width), n_width, chain_items(n_nets, lengths))]
        centres = [g["centre"] for chain in chains for g in chain.gates]
        centres += [p.cont_x(i) for i in range(len(p_nets) // 2 + 1)
                    if not apart and "*" in p_nets[2 * i] and i < len(n_nets) // 2 + 1]
        centres += [chains[1].cont_x(i) for i in range(len(n_nets) // 2 + 1) if "!" in n_nets[2 * i]]
        hits = near_tap(centres, taps, TAP_KEEP)
        if not hits:
            return chains
        lowest = min(c for c in centres if any(abs(c - t) < TAP_KEEP for t in hits))
        x = math.ceil((x + max(hits) + TAP_KEEP - lowest + 0.005) / 0.005) * 0.005
    raise FlipFlopError("a chain pair cannot be placed clear of the tap columns")


class Part:
    """One subcircuit instance drawn as its pairs of PMOS and NMOS chains from x0."""

    def __init__(self, frame, name, subckt, mapping):
        self.frame, self.name, self.subckt, self.mapping = frame, name, subckt, mapping

    def place(self, x0, taps):
        self.pairs = []
        x = x0
        for pair in PARTS[self.subckt]:
            chains = placed_pair(pair, self.frame, x, taps)
            for chain, nets in zip(chains, (pair[1], pair[3])):
                chain.nets = nets
            self.pairs.append(chains)
            x = max(chain.x1 for chain in chains) + ACTIV_GAP
        self.x1 = x - ACTIV_GAP
        return self.x1

    def net(self, local):
        return global_net(self.name, self.mapping, bare(local))

    def draw(self, canvas):
        """Devices, supply straps, spines and joined gates; returns the terminals of the signal nets.
        The VSS straps are kept as places where shields meet VSS."""
        terminals, self.grounds = [], []
        for p, n in self.pairs:
            terminals += self.draw_pair(canvas, p, n)
        return terminals

    def draw_pair(self, canvas, p, n):
        frame = self.frame
        top = frame.m1(frame.top)
        terminals = []
        for chain in (p, n):
            draw(canvas, chain, frame)

        # diffusion: supplies to the rails, spines across the channel, the rest on their own
        spines = set()
        for index, (pr, nr) in enumerate(zip(p.regions, n.regions)):
            p_net, n_net = p.nets[2 * index], n.nets[2 * index]
            if "*" in p_net and "*" in n_net and bare(p_net) == bare(n_net):
                if abs(p.cont_x(index) - n.cont_x(index)) > 1e-6:
                    raise FlipFlopError(f"{self.name}: spine {bare(p_net)} is not aligned")
                strap(canvas, n, index, frame, "up", to=frame.p_bottom)
                x = strap(canvas, p, index, frame, "down", to=frame.n_top)
                p_top = contact_top(p, frame, align="low")
                n_low = round(cont_rows(n.bottom + 0.07, n.top - 0.07, "high")[0] - CONT / 2 - M1_ENDCAP, 4)
                terminals.append(tracks.Terminal(self.net(p_net), x, N_DIFF[0], top, m1=(n_low, p_top)))
                spines.add(index)
        for chain, supply in ((p, "VDD"), (n, "VSS")):
            for index, region in enumerate(chain.regions):
                net = bare(chain.nets[2 * index])
                if index in spines or not region["contacted"]:
                    continue
                if net == supply:
                    x = strap(canvas, chain, index, frame, "up" if supply == "VDD" else "down",
                              to=frame.template.height if supply == "VDD" else 0.0)
                    if "!" in chain.nets[2 * index]:
                        wire(canvas, x, chain.bottom, x, SHIELD_TOP)
                    if supply == "VSS":
                        self.grounds.append(tracks.Terminal("VSS", x, *N_DIFF, m1=(0.0, 0.0), m1_area=M1_AREA,
                                                            room=N_DIFF_M1))
                elif net in SUPPLIES:
                    raise FlipFlopError(f"{self.name}: {net} diffusion in a {chain.kind} chain")
                elif chain.kind == "p":
                    x = strap(canvas, chain, index, frame, "up")
                    terminals.append(tracks.Terminal(self.net(net), x, *P_DIFF, m1=(contact_top(chain, frame),) * 2,
                                                     m1_area=M1_AREA, room=P_DIFF_M1))
                else:
                    x = strap(canvas, chain, index, frame, "down")
                    low = round(chain.bottom + 0.07 - M1_ENDCAP, 4)
                    terminals.append(tracks.Terminal(self.net(net), x, *N_DIFF, m1=(low, low), m1_area=M1_AREA,
                                                     room=N_DIFF_M1))

        # gates: pads in both rows, joined across the channel where one net meets itself
        n_gates = {round(g["centre"], 4): bare(n.nets[2 * i + 1]) for i, g in enumerate(n.gates)}
        p_gates = {round(g["centre"], 4): bare(p.nets[2 * i + 1]) for i, g in enumerate(p.gates)}
        for x in sorted(set(n_gates) | set(p_gates)):
            if x in n_gates:
                gate_pad(canvas, x, *frame.n_pad)
            if x in p_gates:
                gate_pad(canvas, x, *frame.p_pad)
            if n_gates.get(x) is not None and n_gates.get(x) == p_gates.get(x):
                wire(canvas, x, frame.n_pad_y, x, frame.p_pad_y)
                terminals.append(tracks.Terminal(self.net(n_gates[x]), x, N_GATE[0], P_GATE[1]))
                continue
            if x in n_gates:
                terminals.append(tracks.Terminal(self.net(n_gates[x]), x, *N_GATE, m1=(frame.n_pad_y,) * 2,
                                                 m1_area=M1_AREA, room=N_GATE_M1))
            if x in p_gates:
                terminals.append(tracks.Terminal(self.net(p_gates[x]), x, *P_GATE, m1=(frame.p_pad_y,) * 2,
                                                 m1_area=M1_AREA, room=P_GATE_M1))
        return terminals


def contact_top(chain, frame, align="high"):
    """Top of the Metal1 that strap() drew over a PMOS region."""
    if align == "low":
        rows = cont_rows(chain.bottom + 0.07, chain.top - 0.07, "low")
    else:
        rows = cont_rows(max(frame.p_up_low, chain.bottom + 0.07), chain.top - 0.07, "high")
    return round(rows[-1] + CONT / 2 + M1_ENDCAP, 4)


# ---------------------------------------------------------------------------
# Converters inside the flip-flop
# ---------------------------------------------------------------------------

class Converter:
    """The converter's core without its input stage, drawn by the converter's own code."""

    def __init__(self, frame, name, mapping, stages, trim, pins):
        self.frame, self.name, self.mapping = frame, name, mapping
        self.stages, self.trim, self.pins = stages, trim, pins

    def place(self, x0, taps):
        self.blocks, self.trims, self.x1 = converters.core_blocks(self.frame, taps, x0, self.stages, self.trim,
                                                                  stage=False)
        return self.x1

    def draw(self, canvas, taps):
        frame = self.frame
        layer = canvas.index["Metal2"]
        before = {(b.left, b.bottom, b.right, b.top) for b in (s.box for s in canvas.cell.shapes(layer).each())}
        inv_y, rail_y, rail_yn, inv_yn, delays = converters.draw_core(canvas, frame, taps, self.blocks, self.trims,
                                                                      clock_pin=False)
        # Output pins, and a VDD wire in Metal2 on the supply strap of the Y_N inverter
        # that stands between the rail's clock drop and the Metal2 that takes Y_N to its track
        if self.pins:
            inv_y.out, inv_yn.out = self.mapping["Y"], self.mapping["Y_N"]
            inv_y.pin(canvas)
            inv_yn.pin(canvas)
            x = inv_yn.p.cont_x(1 - inv_yn.out_index)
            via1(canvas, x, P_DIFF[0])
            wire2(canvas, x, SUPPLY_SHIELD, x, P_DIFF[0])

        boxes = {(b.left, b.bottom, b.right, b.top) for b in (s.box for s in canvas.cell.shapes(layer).each())}
        self.m2 = [tuple(v / 1000 for v in box) for box in sorted(boxes - before)]

        m = self.mapping
        top = frame.m1(frame.top)
        terminals = [tracks.Terminal(m["A_B"], rail_y.data_x, N_GATE[0], P_GATE[1]),
                     tracks.Terminal(m["A_T"], rail_yn.data_x, N_GATE[0], P_GATE[1]),
                     tracks.Terminal(m["Y"], inv_y.out_x, P_DIFF[0], top),
                     tracks.Terminal(m["Y_N"], inv_yn.out_x, P_DIFF[0], top),
                     tracks.Terminal(m["CLK"], rail_y.clk_x, frame.n_pad_y, frame.m1(9), kind="m2")]
        return terminals


# ---------------------------------------------------------------------------
# Pin slots
# ---------------------------------------------------------------------------

class PinSlot:
    """Room for one pin landing on the upper channel track, away from gates and taps."""

    def __init__(self, frame, net):
        self.frame, self.net = frame, net

    def place(self, x0, taps):
        frame = self.frame
        pitch = frame.template.get("tracks", "m2_pitch")
        offset = frame.template.get("tracks", "m2_offset")
        k = math.ceil((x0 + PIN_SLOT / 2 - offset) / pitch - 1e-9)
        while near_tap([frame.m2(k)], taps, PIN_KEEP):
            k += 1
        self.x = frame.m2(k)
        self.x1 = round(self.x + PIN_SLOT / 2, 4)
        return self.x1

    def draw(self, canvas):
        frame = self.frame
        y = frame.m1(5)
        w, h = LANDING
        canvas.rect("Metal1", self.x - w / 2, y - h / 2, self.x + w / 2, y + h / 2)
        canvas.rect("Metal1.pin", self.x - 0.145, y - h / 2, self.x + 0.145, y + h / 2)
        canvas.text("Metal1.text", self.net, self.x, y)
        return [tracks.Terminal(self.net, self.x, y, y)]


# ---------------------------------------------------------------------------
# ddpl_dff_1
# ---------------------------------------------------------------------------

def pieces(frame, form=dff.CHOSEN):
    found = instances(form)
    fast = dff.fast_delay()
    output = (delayline.stage_count(), delayline.trim_count())
    placed = []
    for item in ORDER:
        if item.startswith("["):
            placed.append(PinSlot(frame, item.strip("[]")))
            continue
        subckt, mapping = found[item]
        if subckt == dff.FAST:
            placed.append(Converter(frame, item, mapping, *fast, pins=False))
        elif subckt == dff.OUTPUT:
            placed.append(Converter(frame, item, mapping, *output, pins=True))
        else:
            placed.append(Part(frame, item, subckt, mapping))
    return placed


def layout(template, form=dff.CHOSEN):
    frame = Frame(template)
    x0 = template.get("devices", "activ_clearance")
    sites = 1
    for _ in range(6):
        taps = converters.tap_centres(template, sites)
        placed = pieces(frame, form)
        x = x0
        for piece in placed:
            x = piece.place(x, taps) + PART_GAP
        end = x - PART_GAP
        needed = math.ceil((end + x0) / template.site - 1e-9)
        if needed == sites:
            return frame, taps, placed, sites
        sites = needed
    raise FlipFlopError("the flip-flop's width does not settle")


def uncovered(low, high, covers):
    """Parts of low..high that no interval of covers spans."""
    gaps, x = [], low
    for a, b in sorted(covers):
        if a > x:
            gaps.append((x, min(a, high)))
        x = max(x, b)
        if x >= high:
            break
    if x < high:
        gaps.append((x, high))
    return [(a, b) for a, b in gaps if b > a]


def shields(board, routed, grounds):
    """VSS wires on free tracks between the clock's track and each pin track beside it.

    Magic's sidewall coupling reaches 8 um but stops at the nearest facing wire,
    so wherever no other net lies between two pin tracks, a VSS wire is put in
    to take their coupling onto the supply, which is the same in every cycle."""
    added = {}
    clock_y, clock_low, clock_high, _ = routed["CLK"]
    for name in SHIELDED:
        y, x1, x2, _ = routed[name]
        low, high = max(x1, clock_low), min(x2, clock_high)
        between = [t for t in board.tracks if min(y, clock_y) < t < max(y, clock_y)]
        covers = [(a, b) for t in between for owner, a, b in board.m3[t]]
        for k, (a, b) in enumerate(uncovered(low, high, covers)):
            net = place_shield(board, f"VSS.{name}.{k}", between, a, b, grounds)
            if net is None:
                raise FlipFlopError(f"no VSS shield fits between CLK and {name} from x {a:.3f} to {b:.3f}")
            added[net[0]] = net[1]
    return added


def place_shield(board, name, between, a, b, grounds):
    """One VSS wire over a..b on one of the tracks, tied to the nearest VSS strap that can reach it."""
    for track in between:
        for ground in sorted(grounds, key=lambda g: max(a - g.x, g.x - b, 0.0)):
            x1 = min(a, ground.x) - tracks.PAD
            x2 = max(b, ground.x) + tracks.PAD
            if x2 - x1 > b - a + SHIELD_REACH:
                break
            if not board.m3_clear(name, track, x1, x2):
                continue
            found = tracks.stub(board, ground, track)
            if found is False:
                continue
            v, box = found
            joins = [(ground, v, box)]
            board.m3[track].append((name, x1, x2))
            board.m2.append((name, box))
            board.m1 += [(name, m1) for m1 in tracks.m1_boxes(ground, v)]
            return name, (track, x1, x2, joins)
    return None


def ddpl_dff_1(template):
    return drawing(template)[0]


def drawing(template):
    """The flip-flop's canvas, with the routed nets by name."""
    frame, taps, placed, sites = layout(template)
    canvas = Canvas(dff.CELL)

    terminals, foreign = [], []
    for piece in placed:
        if isinstance(piece, Converter):
            terminals += piece.draw(canvas, taps)
            foreign += piece.m2
        else:
            terminals += piece.draw(canvas)

    nets = {}
    for terminal in terminals:
        signal = pin_signal(terminal.net)
        allowed = tuple(frame.m1(k) for k in PIN_TRACKS[terminal.net]) if signal else None
        nets.setdefault(terminal.net, tracks.Net(terminal.net, signal=signal, allowed=allowed)).terminals.append(terminal)
    keepout = template.get("rails", "keepout")
    board = tracks.Board([frame.m1(k) for k in TRACKS], (keepout, template.height - keepout), foreign, PIN_DISTANCE)
    routed = tracks.route(list(nets.values()), board)
    grounds = [g for piece in placed for g in getattr(piece, "grounds", [])]
    routed.update(shields(board, routed, grounds))
    tracks.draw(canvas, routed)

    ring.apply(canvas, template, sites * template.site)
    return canvas, routed
