# ---------------------------------------------------------------------------
# primitives.py  klayout.db drawing primitives for SG13G2
# ---------------------------------------------------------------------------

import klayout.db as db

DBU = 0.001

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2":     (10, 0),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "NWell":      (31, 0),
    "prBoundary": (189, 0),
}

# ---------------------------------------------------------------------------
# Kit rules used by the drawer
# ---------------------------------------------------------------------------

CONT        = 0.16
CONT_SPACE  = 0.18
CONT_ACTIV  = 0.07
CONT_POLY   = 0.07
CONT_GATE   = 0.11
GATE_L      = 0.13
ENDCAP      = 0.18
M1_ENDCAP   = 0.05
POLY_SPACE  = 0.18
ACTIV_SPACE = 0.21
VIA1        = 0.19
V1_M1       = 0.01
V1_ENDCAP   = 0.05
M2_WIDTH    = 0.20
M2_SPACE    = 0.21
M2_AREA     = 0.144
VIA2        = 0.19
M3_WIDTH    = 0.20
M3_SPACE    = 0.21
M3_AREA     = 0.144
V1_PAD_LENGTH = 0.43


def um(value):
    return int(round(value / DBU))


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        if box.width() > 0 and box.height() > 0:
            self.cell.shapes(self.index[layer]).insert(box)

    def text(self, layer, label, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(label, db.Trans(um(x), um(y))))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index[layer]))

    def write(self, path):
        self.layout.write(str(path))


# ---------------------------------------------------------------------------
# Contacts and straps
# ---------------------------------------------------------------------------

def cont_rows(low, high, align="centre"):
    """Centres of as many contacts as fit between low and high (their outer edges)."""
    count = int((high - low + CONT_SPACE) / (CONT + CONT_SPACE) + 1e-9)
    if count < 1:
        return []
    span = count * CONT + (count - 1) * CONT_SPACE
    start = {"low": low, "high": high - span, "centre": low + (high - low - span) / 2}[align]
    return [round(start + CONT / 2 + k * (CONT + CONT_SPACE), 4) for k in range(count)]


def cont(canvas, x, y):
    h = CONT / 2
    canvas.rect("Cont", x - h, y - h, x + h, y + h)


def wire(canvas, x1, y1, x2, y2, width=0.16):
    """Metal1 centre-line wire, horizontal or vertical, with square ends."""
    h = width / 2
    if abs(y1 - y2) < 1e-9:
        canvas.rect("Metal1", min(x1, x2) - h, y1 - h, max(x1, x2) + h, y1 + h)
    elif abs(x1 - x2) < 1e-9:
        canvas.rect("Metal1", x1 - h, min(y1, y2), x1 + h, max(y1, y2))
    else:
        raise ValueError("Metal1 wires are horizontal or vertical")


# ---------------------------------------------------------------------------
# Diffusion chains
# ---------------------------------------------------------------------------

class Chain:
    """One Activ strip of series devices: net, gate, net, gate, ..., net."""

    def __init__(self, kind, x0, bottom, width, items):
        self.kind, self.x0, self.bottom, self.width = kind, x0, bottom, width
        self.top = round(bottom + width, 4)
        self.regions, self.gates = [], []
        x = x0
        for index, item in enumerate(items):
            if index % 2 == 0:
                net, length, contacted = item
                self.regions.append({"net": net, "x1": x, "x2": round(x + length, 4), "contacted": contacted,
                                     "end": index in (0, len(items) - 1)})
                x = round(x + length, 4)
            else:
                self.gates.append({"net": item, "x1": x, "x2": round(x + GATE_L, 4), "centre": round(x + GATE_L / 2, 4)})
                x = round(x + GATE_L, 4)
        self.x1 = x

    def cont_x(self, index):
        region = self.regions[index]
        if region["end"] and index == 0:
            return round(region["x1"] + CONT_ACTIV + CONT / 2, 4)
        if region["end"]:
            return round(region["x2"] - CONT_ACTIV - CONT / 2, 4)
        return round((region["x1"] + region["x2"]) / 2, 4)

    def region(self, net):
        return next(i for i, r in enumerate(self.regions) if r["net"] == net)

    def gate(self, net, nth=0):
        return [g for g in self.gates if g["net"] == net][nth]


def draw_chain(canvas, chain, pad_side, pad_low, pad_high, far_end):
    """Activ, gates and source/drain contacts of a chain.

    pad_side is "top" or "bottom": the side where gate poly runs on to its
    contact pad row [pad_low, pad_high]; far_end is how far poly runs on the
    other side.  Returns nothing; straps are drawn by the caller.
    """
    canvas.rect("Activ", chain.x0, chain.bottom, chain.x1, chain.top)
    for gate in chain.gates:
        if pad_side == "top":
            canvas.rect("GatPoly", gate["x1"], far_end, gate["x2"], pad_high)
        else:
            canvas.rect("GatPoly", gate["x1"], pad_low, gate["x2"], far_end)


def contacts(canvas, chain, index, align, low=None, high=None):
    """Contacts in one source/drain region; returns (x, lowest edge, highest edge)."""
    x = chain.cont_x(index)
    low = chain.bottom + CONT_ACTIV if low is None else max(low, chain.bottom + CONT_ACTIV)
    high = chain.top - CONT_ACTIV if high is None else min(high, chain.top - CONT_ACTIV)
    rows = cont_rows(low, high, align)
    if not rows:
        raise ValueError(f"no room for a contact in {chain.regions[index]['net']}")
    for y in rows:
        cont(canvas, x, y)
    return x, rows[0] - CONT / 2, rows[-1] + CONT / 2


def gate_pad(canvas, x, pad_low, pad_high, via=False):
    """Poly landing with one contact and its Metal1, centred at x; with via, a Via1 on top."""
    y = (pad_low + pad_high) / 2
    half = CONT / 2 + CONT_POLY
    canvas.rect("GatPoly", x - half, pad_low, x + half, pad_high)
    cont(canvas, x, y)
    if via:
        # a lone Via1 landing is below the Metal1 area rule, so it runs on towards the channel
        via1(canvas, x, y)
        top = y + VIA1 / 2 + V1_ENDCAP
        canvas.rect("Metal1", x - VIA1 / 2 - V1_M1, top - V1_PAD_LENGTH, x + VIA1 / 2 + V1_M1, top)
    else:
        canvas.rect("Metal1", x - CONT / 2, y - CONT / 2 - M1_ENDCAP, x + CONT / 2, y + CONT / 2 + M1_ENDCAP)
    return y


# ---------------------------------------------------------------------------
# Via1 and Metal2
# ---------------------------------------------------------------------------

def via1(canvas, x, y):
    """Via1 with Metal1 and Metal2 endcaps above and below."""
    h = VIA1 / 2
    canvas.rect("Via1", x - h, y - h, x + h, y + h)
    canvas.rect("Metal1", x - h - V1_M1, y - h - V1_ENDCAP, x + h + V1_M1, y + h + V1_ENDCAP)
    canvas.rect("Metal2", x - M2_WIDTH / 2, y - h - V1_ENDCAP, x + M2_WIDTH / 2, y + h + V1_ENDCAP)


def wire2(canvas, x1, y1, x2, y2):
    """Metal2 centre-line wire, horizontal or vertical, ends flush with the centre points."""
    h = M2_WIDTH / 2
    if abs(y1 - y2) < 1e-9:
        canvas.rect("Metal2", min(x1, x2) - h, y1 - h, max(x1, x2) + h, y1 + h)
    elif abs(x1 - x2) < 1e-9:
        canvas.rect("Metal2", x1 - h, min(y1, y2) - h, x1 + h, max(y1, y2) + h)
    else:
        raise ValueError("Metal2 wires are horizontal or vertical")


def via2(canvas, x, y):
    """Via2 with Metal2 and Metal3 endcaps; the wires on either side complete the area."""
    h = VIA2 / 2
    canvas.rect("Via2", x - h, y - h, x + h, y + h)
    canvas.rect("Metal2", x - M2_WIDTH / 2, y - h - V1_ENDCAP, x + M2_WIDTH / 2, y + h + V1_ENDCAP)
    canvas.rect("Metal3", x - h - V1_ENDCAP, y - M3_WIDTH / 2, x + h + V1_ENDCAP, y + M3_WIDTH / 2)
