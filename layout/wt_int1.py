"""Layout of the first integrator, wt_int1, drawn from the kit's layers."""
import sys

import klayout.db as db

from schematic import sizes

# LAYERS
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "boundary": (235, 4), "met3.pin": (70, 5),
}

# cut size, spacing, and the enclosure of the metal below and above
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
    "via2": (0.20, 0.20), "via3": (0.20, 0.20),
}
BELOW = {"mcon": "li", "via1": "met1", "via2": "met2", "via3": "met3"}
ABOVE = {"licon": "li", "mcon": "met1", "via1": "met2", "via2": "met3", "via3": "met4"}
ENCLOSE = {"licon": 0.08, "mcon": 0.06, "via1": 0.085, "via2": 0.085, "via3": 0.09}

GRID = 0.005


def snap(v):
    return round(v / GRID) * GRID


class Drawing:
    """One cell, with the shapes of each net recorded for wiring and labels."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*value) for key, value in L.items()}
        self.tracks = {}            # net: [layer, x1, y, x2, width] of each horizontal run

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(name, db.DTrans(snap(x), snap(y))))

    def cuts(self, cut, x1, y1, x2, y2):
        """An array of cuts centred in a box, the box itself left to the caller."""
        size, space = CUTS[cut]
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = snap((x1 + x2) / 2 - (nx * pitch - space) / 2)
        y0 = snap((y1 + y2) / 2 - (ny * pitch - space) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)

    def track(self, net, layer, x1, y, x2, w):
        self.box(layer, x1, y - w / 2, x2, y + w / 2)
        self.tracks.setdefault(net, []).append([layer, x1, y, x2, w])

    def via(self, cut, x1, y1, x2, y2):
        """Cuts with both metals, each grown to its enclosure."""
        self.cuts(cut, x1, y1, x2, y2)
        e = ENCLOSE[cut]
        if cut in BELOW:
            self.box(BELOW[cut], x1 - e, y1 - e, x2 + e, y2 + e)
        self.box(ABOVE[cut], x1 - e, y1 - e, x2 + e, y2 + e)


# DEVICES
# Each device is drawn with its diffusion's lower edge at y and returns its terminals,
# (net, x, y, direction, layer[, strap width]), where "up" runs to the row's upper channel
# and "down" to its lower one, and its extent.

SD = 0.29       # source or drain strip between gates
STRAP = 0.32    # met1 over each strip
ENDCAP = 0.15   # poly past the diffusion
DROP = 0.30     # poly from the diffusion to its contact
HEAD = 0.60     # per-finger poly contact


def mos(d, x, y, kind, w, l, nets, gates, lvt=True):
    """Fingers side by side on one diffusion; nets has one more entry than gates."""
    pitch = l + SD
    width = len(gates) * pitch + SD
    d.box("diff", x, y, x + width, y + w)
    d.box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
    if lvt:
        d.box("lvtn", x - 0.18, y - 0.18, x + width + 0.18, y + w + 0.18)
    terms = []
    for i, net in enumerate(nets):
        sx = x + i * pitch
        d.box("li", sx + 0.06, y, sx + SD - 0.06, y + w)
        d.cuts("licon", sx + 0.06, y + 0.08, sx + SD - 0.06, y + w - 0.08)
        d.cuts("mcon", sx + 0.06, y + 0.08, sx + SD - 0.06, y + w - 0.08)
        inner = 0 < i < len(nets) - 1
        terms.append((net, sx + SD / 2, y, "up", "met1", min(2.0, max(STRAP, pitch - 0.5)) if inner else STRAP))

    # gate contacts: one per finger where the gate is long enough, else a bar under all
    bar = l < 0.5
    bottom = y - DROP - (0.45 if bar else HEAD)
    for i, net in enumerate(gates):
        gx = x + SD + i * pitch
        d.box("poly", gx, bottom if not bar else y - DROP, gx + l, y + w + ENDCAP)
        if not bar:
            d.cuts("licon", gx + 0.08, bottom + 0.08, gx + l - 0.08, bottom + HEAD - 0.08)
            d.box("li", gx + 0.03, bottom + 0.03, gx + l - 0.03, bottom + HEAD - 0.03)
            d.cuts("mcon", gx + 0.08, bottom + 0.08, gx + l - 0.08, bottom + HEAD - 0.08)
            d.box("met1", gx, bottom + 0.02, gx + l, bottom + HEAD - 0.02)
            terms.append((net, gx + l / 2, bottom + HEAD / 2, "down", "met1"))
    if bar:
        assert len(set(gates)) == 1
        x1, x2 = x + SD, x + width - SD
        d.box("poly", x1, bottom, x2, y - DROP)
        d.cuts("licon", x1 + 0.05, bottom + 0.08, x2 - 0.05, bottom + 0.37)
        d.box("li", x1, bottom + 0.02, x2, bottom + 0.43)
        d.cuts("mcon", x1 + 0.05, bottom + 0.08, x2 - 0.05, bottom + 0.37)
        d.box("met1", x1, bottom + 0.02, x2, bottom + 0.43)
        terms.append((gates[0], (x1 + x2) / 2, bottom + 0.22, "down", "met1"))
    d.box("npc", x + SD - 0.1, bottom - 0.1, x + width - SD + 0.1, y - DROP + 0.05 if bar else bottom + HEAD + 0.1)
    return terms, (x - 0.2, bottom - 0.1, x + width + 0.2, y + w + ENDCAP)


RHEAD = 2.08    # poly contact region at each end of a high-resistance body


def resistor(d, x, y, w, l, top, bottom, implant=True):
    """A high-resistance poly body from y, its contacts below and above."""
    y1, y2 = y, y + l
    d.box("poly", x, y1 - RHEAD, x + w, y2 + RHEAD)
    d.box("polyres", x, y1, x + w, y2)
    if implant:
        side = max(0.2, (1.27 - w) / 2)
        d.box("rpm", x - side, y1 - RHEAD - 0.2, x + w + side, y2 + RHEAD + 0.2)
        d.box("psdm", x - side - 0.575, y1 - RHEAD - 0.775, x + w + side + 0.575, y2 + RHEAD + 0.775)
    d.box("npc", x - 0.095, y1 - RHEAD - 0.095, x + w + 0.095, y2 + RHEAD + 0.095)
    slots = max(1, int((w - 0.16 - 0.19) / 0.71 + 1e-6) + 1)
    span = (slots - 1) * 0.71 + 0.19
    sx0 = x + (w - span) / 2
    for sy in (y1 - 2.0, y2):
        for k in range(slots):
            d.box("licon", sx0 + k * 0.71, sy, sx0 + k * 0.71 + 0.19, sy + 2.0)
        d.box("li", x, sy - 0.08, x + w, sy + 2.08)
        d.cuts("mcon", x + 0.03, sy + 0.01, x + w - 0.03, sy + 1.99)
        d.box("met1", x, sy - 0.05, x + w, sy + 2.05)
    strap = min(2.0, max(STRAP, w - 0.2))
    terms = [(top, x + w / 2, y2 + 1.0, "up", "met1", strap), (bottom, x + w / 2, y1 - 1.0, "down", "met1", strap)]
    side = max(0.2, (1.27 - w) / 2)
    return terms, (x - side - 0.6, y1 - RHEAD - 0.8, x + w + side + 0.6, y2 + RHEAD + 0.8)


def top_strips(d, x, y, w, l, extend=(0.0, 0.0)):
    """The top plate strapped by narrow metal 4 strips. Magic counts metal 4 over metal 3 as
    wiring even across capm, which shields it: C1 covered in metal 4 extracted 4.5 % more
    capacitance than the device has, and with three strips a unit 1.1 %."""
    n = max(2, int(w / 10.0) + 1)
    step = (w - 2.0) / (n - 1)
    for k in range(n):
        sx = x + 0.6 + k * step
        d.box("met4", sx, y + 0.2 - extend[0], sx + 0.8, y + l - 0.2 + extend[1])
        d.cuts("via3", sx + 0.3, y + 0.34, sx + 0.5, y + l - 0.34)


def mim(d, x, y, w, l, top, bottom):
    """A metal 3 to capm capacitor, w by l, both plates led up on metal 3. The top plate
    drops to metal 3 about 1.8 um clear of the bottom plate, so that no metal 4 enters the
    channel, where crossings to the spines run on metal 4."""
    d.box("capm", x, y, x + w, y + l)
    d.box("met3", x - 0.5, y - 0.5, x + w + 0.5, y + l + 0.5)
    top_strips(d, x, y, w, l)
    d.box("met4", x + 0.2, y + l - 1.0, x + w - 0.2, y + l - 0.2)
    d.box("met3", x - 0.5, y + l, x + 1.0, y + l + 2.7)
    d.box("met4", x + w - 2.0, y + l - 0.5, x + w - 0.2, y + l + 2.7)
    d.via("via3", x + w - 1.6, y + l + 1.95, x + w - 0.6, y + l + 2.55)
    terms = [(bottom, x + 0.25, y + l + 2.0, "up", "met3"), (top, x + w - 1.1, y + l + 2.0, "up", "met3")]
    return terms, (x - 1.0, y - 1.0, x + w + 1.0, y + l + 2.7)


# ROWS AND WIRING

# VC1 and VC2 wide: resistance in a quad's VC1 leg worsens its cubic term (20 ohm, 0.7 points)
WIDE = {"vc1": 3.0, "vc2": 3.0, "vss": 1.2, "vdd": 1.2, "da": 0.8, "db": 0.8}
TRACK = 0.40    # metal 2 track, other nets
SPACE = 0.40    # between tracks
MARGIN = 0.60   # devices to their ring, ring to its channels


def width_of(net):
    return WIDE.get(net, TRACK)


class Row:
    """Devices side by side on a common diffusion edge, a tap ring around them, a metal 2
    channel above for strips and plates and one below for gates."""

    def __init__(self, d, well=None, ring=None):
        self.d = d
        self.well = well            # "p" for nfets (substrate), "n" for pfets (n well)
        self.ring = ring            # tie net of the tap ring
        self.items = []

    def add(self, *draws, gap=1.0):
        self.items += [(draw, gap) for draw in draws]
        return self

    def draw(self, x0, y0):
        """Places the row with its lower channel's bottom at y0; returns its top and right."""
        d = self.d
        scratch = Drawing(db.Layout(), "scratch")
        shapes = [draw(scratch, 0.0, 0.0) for draw, _ in self.items]
        bottom = min(ext[1] for _, ext in shapes)
        top = max(ext[3] for _, ext in shapes)
        up, down = [], []
        for terms, _ in shapes:
            for net, _, _, side, *_ in terms:
                target = up if side == "up" else down
                if net not in target:
                    target.append(net)
        if self.ring and self.ring not in up:
            up.append(self.ring)
        ring_w = 0.41 if self.ring else 0.0
        pad = 2 * MARGIN + ring_w if self.ring else MARGIN
        yd = y0 + sum(width_of(n) + SPACE for n in down) + pad - bottom

        # DEVICES
        terms_all = []
        cursor = x0 + pad
        left = cursor
        for (draw, gap), (_, ext) in zip(self.items, shapes):
            terms, placed = draw(d, cursor - ext[0], yd)
            terms_all += terms
            cursor = placed[2] + gap
        right = cursor - self.items[-1][1]
        lo, hi = yd + bottom, yd + top

        # RING AND WELL
        if self.ring:
            rx1, ry1 = left - MARGIN - ring_w, lo - MARGIN - ring_w
            rx2, ry2 = right + MARGIN + ring_w, hi + MARGIN + ring_w
            implant = "psdm" if self.well == "p" else "nsdm"
            sides = ((rx1, ry1, rx2, ry1 + ring_w), (rx1, ry2 - ring_w, rx2, ry2),
                     (rx1, ry1 + ring_w, rx1 + ring_w, ry2 - ring_w),
                     (rx2 - ring_w, ry1 + ring_w, rx2, ry2 - ring_w))
            for k, bx in enumerate(sides):
                d.box("tap", *bx)
                d.box(implant, bx[0] - 0.125, bx[1] - 0.125, bx[2] + 0.125, bx[3] + 0.125)
                if k < 2:
                    d.box("li", bx[0] + 0.04, bx[1] + 0.04, bx[2] - 0.04, bx[3] - 0.04)
                    d.cuts("licon", bx[0] + 0.3, bx[1] + 0.12, bx[2] - 0.3, bx[3] - 0.12)
                else:
                    d.box("li", bx[0] + 0.04, bx[1] - 0.1, bx[2] - 0.04, bx[3] + 0.1)
                    d.cuts("licon", bx[0] + 0.12, bx[1] + 0.3, bx[2] - 0.12, bx[3] - 0.3)
            if self.well == "n":
                d.box("nwell", rx1 - 0.3, ry1 - 0.3, rx2 + 0.3, ry2 + 0.3)
            tx = rx1 + ring_w / 2
            d.cuts("mcon", tx - 0.085, ry2 - 1.6, tx + 0.085, ry2 - 0.4)
            terms_all.append((self.ring, tx, ry2 - 1.6, "up", "met1"))
            lo, hi, left, right = ry1, ry2, rx1, rx2

        # CHANNELS
        level = {}
        yc = hi + MARGIN
        for net in up:
            level[("up", net)] = yc + width_of(net) / 2
            yc += width_of(net) + SPACE
        yc2 = lo - MARGIN
        for net in down:
            level[("down", net)] = yc2 - width_of(net) / 2
            yc2 -= width_of(net) + SPACE

        # STRAPS
        reach = {}
        for net, x, y, side, layer, *size in terms_all:
            ty = level[(side, net)]
            w = width_of(net)
            edge = ty + w / 2 if side == "up" else ty - w / 2
            if layer == "met1":
                half = (size[0] if size else STRAP) / 2
                d.box("met1", x - half, y, x + half, edge)
                d.via("via1", x - half + 0.085, ty - w / 2 + 0.09, x + half - 0.085, ty + w / 2 - 0.09)
            else:
                d.box("met3", x - 0.6, y, x + 0.6, edge)
                d.via("via2", x - 0.35, ty - w / 2 + 0.09, x + 0.35, ty + w / 2 - 0.09)
            a, b = reach.get((side, net), (x, x))
            reach[(side, net)] = (min(a, x), max(b, x))
        for (side, net), (a, b) in reach.items():
            d.track(net, "met2", a - 2.2, level[(side, net)], b + 0.6, width_of(net))
        return yc, right


def spines(d, x0, order, ports):
    """One metal 3 column a net between the two stacks of rows, joined to each of the net's
    tracks. Tracks from the right stack cross over on metal 4, so that they never meet
    those from the left."""
    x = x0
    for net in order:
        runs = d.tracks.get(net, [])
        if len(runs) < 2 and net not in ports:
            continue
        w = 4.0 if net in ("vc1", "vc2") else 2.0 if net in WIDE else 0.8
        y1 = min(r[2] - r[4] / 2 for r in runs)
        y2 = max(r[2] + r[4] / 2 for r in runs)
        d.box("met3", x, y1 - 0.3, x + w, y2 + 0.3)
        for layer, a, y, b, tw in runs:
            if b < x:
                d.box(layer, b, y - tw / 2, x + w, y + tw / 2)
                cut = "via2" if layer == "met2" else "via3"
            else:
                if layer == "met2":
                    d.via("via2", a + 0.15, y - tw / 2 + 0.09, a + 0.85, y + tw / 2 - 0.09)
                    d.via("via3", a + 0.15, y - tw / 2 + 0.1, a + 0.85, y + tw / 2 - 0.1)
                d.box("met4", x, y - tw / 2, a + 1.0, y + tw / 2)
                cut = "via3"
            d.via(cut, x + 0.15, y - tw / 2 + 0.1, x + w - 0.15, y + tw / 2 - 0.1)
        if net in ports:
            d.text("met3.pin", net, x + w / 2, y2)
            d.box("met3.pin", x, y2 - 1.0, x + w, y2)
        x += w + 1.0
    return x


# FIRST INTEGRATOR

def quad(gx, gy):
    """Four devices, two fingers each, in common centroid (ABCD DCBA) with a dummy at each end."""
    nets = ["vc1", "vc1", "da", "vc2", "db", "vc1", "db", "vc2", "da", "vc1", "vc1"]
    gates = ["vc1", gx, gy, gx, gy, gy, gx, gy, gx, "vc1"]
    return lambda d, x, y: mos(d, x, y, "n", 8, 8, nets, gates)


def fingers(kind, w, l, drain, gate, source, nf=1, lvt=True):
    """One device as nf fingers of w/nf, sources outside."""
    nets = [source if i % 2 == 0 else drain for i in range(nf + 1)]
    return lambda d, x, y: mos(d, x, y, kind, w / nf, l, nets, [gate] * nf, lvt)


def island(kind, w, l, outer, gate, inner, lvt=True, tap=None):
    """Two fingers on their own diffusion, for interdigitated pairs, with a well tap on
    the left where the fingers are too long for the ring alone."""
    def draw(d, x, y):
        terms, ext = mos(d, x, y, kind, w, l, [outer, inner, outer], [gate, gate], lvt)
        if not tap:
            return terms, ext
        tx = x - 1.01
        d.box("tap", tx, y, tx + 0.41, y + w)
        d.box("nsdm" if kind == "p" else "psdm", tx - 0.125, y - 0.125, tx + 0.535, y + w + 0.125)
        d.box("li", tx + 0.04, y, tx + 0.37, y + w)
        d.cuts("licon", tx + 0.12, y + 0.12, tx + 0.29, y + w - 0.12)
        d.cuts("mcon", tx + 0.12, y + 0.12, tx + 0.29, y + w - 0.12)
        terms.append((tap, tx + 0.205, y, "up", "met1"))
        return terms, (tx - 0.2, ext[1], ext[2], ext[3])
    return draw


def res(w, l, top, bottom):
    return lambda d, x, y: resistor(d, x, y, w, l, top, bottom)


def serpentine(w, l, n, a, b):
    """A long body as n segments in series; a leaves from the first segment's foot."""
    seg = l / n
    pitch = w + 1.6

    def draw(d, x, y):
        terms = []
        for k in range(n):
            resistor(d, x + k * pitch, y, w, seg, "", "", implant=False)
        x2 = x + (n - 1) * pitch + w
        side = max(0.2, (1.27 - w) / 2)
        d.box("rpm", x - side, y - RHEAD - 0.2, x2 + side, y + seg + RHEAD + 0.2)
        d.box("psdm", x - side - 0.575, y - RHEAD - 0.775, x2 + side + 0.575, y + seg + RHEAD + 0.775)
        # links, alternately at the heads and the feet
        for k in range(n - 1):
            sy = y + seg if k % 2 == 0 else y - 2.0
            d.box("li", x + k * pitch, sy - 0.08, x + (k + 1) * pitch + w, sy + 2.08)
        last = (n - 1) % 2 == 0
        terms.append((a, x + w / 2, y - 1.0, "down", "met1"))
        xl = x + (n - 1) * pitch + w / 2
        terms.append((b, xl, y + seg + 1.0 if last else y - 1.0, "up" if last else "down", "met1"))
        return terms, (x - side - 0.6, y - RHEAD - 0.8, x2 + side + 0.6, y + seg + RHEAD + 0.8)
    return draw


def cap(w, l, top, bottom):
    return lambda d, x, y: mim(d, x, y, w, l, top, bottom)


def c1_array(d, x, y):
    """C1 as four columns of four 29 um units, P N N P, with a dummy column at each end.
    Each column is one bottom plate; the P side leaves downwards on its bottom plate and
    upwards on its top plate, the N side the other way. The dummies are shorted to vss, so
    that they load neither output."""
    unit, gap, pitch = 29.0, 1.5, 31.5
    height = 4 * unit + 3 * gap
    columns = ["dummy", "p", "n", "n", "p", "dummy"]
    nets = {"p": ("s1n", "x1p"), "n": ("s1p", "x1n"), "dummy": ("vss", "vss")}
    below = {"s1p": y - 3.5, "x1p": y - 6.5, "vss": y - 9.5}
    above = {"s1n": y + height + 3.5, "x1n": y + height + 6.5}
    spans = {}
    for k, kind in enumerate(columns):
        cx = x + k * pitch
        top, bottom = nets[kind]
        d.box("met3", cx - 0.5, y - 0.5, cx + unit + 0.5, y + height + 0.5)
        for j in range(4):
            uy = y + j * (unit + gap)
            d.box("capm", cx, uy, cx + unit, uy + unit)
            down = 0.0 if j > 0 else {"n": 4.0, "dummy": 2.0}.get(kind, 0.0)
            up = 0.0 if j < 3 else (4.0 if kind == "p" else 0.0)
            top_strips(d, cx, uy, unit, unit, (gap + 0.4 if j > 0 else down, up))
        if kind == "dummy":
            d.box("met3", cx - 0.5, y - 2.5, cx + unit + 0.5, y)
            d.via("via3", cx + 1.0, y - 1.9, cx + unit - 1.0, y - 0.9)
            d.box("met4", cx + 0.2, y - 2.0, cx + unit - 0.2, y - 0.8)
            d.box("met3", cx + 10.0, below["vss"] - 0.7, cx + unit - 10.0, y - 2.5)
            d.via("via2", cx + 10.2, below["vss"] - 0.5, cx + unit - 10.2, below["vss"] + 0.5)
        elif kind == "p":
            d.box("met3", cx + 2.0, below["x1p"] - 0.7, cx + unit - 2.0, y)
            d.via("via2", cx + 2.2, below["x1p"] - 0.5, cx + unit - 2.2, below["x1p"] + 0.5)
        else:
            d.box("met3", cx + 2.0, y + height, cx + unit - 2.0, above["x1n"] + 0.7)
            d.via("via2", cx + 2.2, above["x1n"] - 0.5, cx + unit - 2.2, above["x1n"] + 0.5)
        for net in (top, bottom):
            a, b = spans.get(net, (cx, cx + unit))
            spans[net] = (min(a, cx), max(b, cx + unit))
    right = x + len(columns) * pitch
    d.track("vss", "met2", x, below["vss"], right, 1.4)
    d.track("x1p", "met2", spans["x1p"][0], below["x1p"], right, 1.4)
    d.track("s1p", "met4", spans["s1p"][0], below["s1p"], right, 1.4)
    d.track("s1n", "met4", spans["s1n"][0], above["s1n"], right, 1.4)
    d.track("x1n", "met2", spans["x1n"][0], above["x1n"], right, 1.4)
    return y + height + 8.5, right


def rows(d):
    """The rows left of the spines, bottom to top, and those right of them."""
    n, p = "n", "p"
    cascode = 127 / 4          # wc = 127 um, four fingers a side
    top_source = 571 / 8       # wt = 571 um, eight fingers a side
    ota = sizes("wt_int1", "xota", "wt_ota", ["cc_w", "cc_l", "rz_l", "no"])
    sink = 4 * ota["no"]       # no units of 4 um
    return [
        # INPUT AND DAC CELLS
        Row(d, p, "vss").add(quad("inp", "inn")),
        Row(d, p, "vss").add(quad("dacn", "dacp")),
        Row(d, p, "vss").add(quad("dacn", "dacp")),

        # FOLD, top sources ABBA twice, then cascodes ABBA
        Row(d, n, "vdd").add(*[island(p, top_source, 0.5, "da" if c == "a" else "db", "vtop",
                                      "ta" if c == "a" else "tb", tap="vdd") for c in "abba" * 2]),
        Row(d, n, "vdd").add(*[island(p, cascode, 0.5, "s1n" if c == "a" else "s1p", "vgc",
                                      "da" if c == "a" else "db") for c in "abba"]),
        Row(d).add(res(5.95, 4.4, "ta", "vdd"), res(5.95, 4.4, "tb", "vdd")),

        # CM LOOP, the sense pair and its reference in common centroid
        Row(d, p, "vss").add(
            lambda d, x, y: mos(d, x, y, n, 20, 1,
                                ["cm_d2", "cm_d2", "cm_tail", "cm_d1", "cm_tail", "cm_d2", "cm_tail",
                                 "cm_d1", "cm_tail", "cm_d2", "cm_d2"],
                                ["cm_d2", "vsum", "s1p", "s1n", "vsum", "vsum", "s1n", "s1p", "vsum", "cm_d2"]),
            fingers(n, 20, 2, "cm_tail", "ibc", "vss", lvt=False),
            fingers(n, 2, 2, "ibc", "ibc", "vss", lvt=False)),
        Row(d, n, "vdd").add(
            fingers(p, 10, 1, "cm_d1", "cm_d1", "vdd"),
            fingers(p, 10, 1, "cm_vtrim", "cm_d1", "vdd"),
            fingers(p, 10, 1, "cm_d2", "cm_d2", "vdd")),
        Row(d, p, "vss").add(
            fingers(n, 5, 4, "cm_vtrim", "cm_vtrim", "cm_rd", lvt=False),
            fingers(n, 20, 4, "s1p", "cm_vtrim", "cm_rka", lvt=False),
            fingers(n, 20, 4, "s1n", "cm_vtrim", "cm_rkb", lvt=False),
            fingers(n, 16, 2, "s1p", "vbn", "cm_rsa", lvt=False),
            fingers(n, 16, 2, "s1n", "vbn", "cm_rsb", lvt=False)),
        Row(d).add(res(1.75, 40, "cm_rd", "vss"), res(7, 40, "cm_rka", "vss"), res(7, 40, "cm_rkb", "vss"),
                   res(2.8, 40, "cm_rsa", "vss"), res(2.8, 40, "cm_rsb", "vss")),

    ], [
        # OTA, input pair AABBBBAA in its own ring, the tail on the outer strips so that the
        # dummies load neither output of the first stage
        Row(d, p, "vss").add(
            lambda d, x, y: mos(d, x, y, n, 15, 1.5,
                                ["ota_tail", "ota_tail", "ota_o1n", "ota_tail", "ota_o1p", "ota_tail",
                                 "ota_o1p", "ota_tail", "ota_o1n", "ota_tail", "ota_tail"],
                                ["ota_tail", "s1p", "s1p", "s1n", "s1n", "s1n", "s1n", "s1p", "s1p", "ota_tail"])),
        Row(d, p, "vss").add(
            fingers(n, 32, 1, "ota_tail", "ibo", "vss", lvt=False),
            fingers(n, 4, 1, "ibo", "ibo", "vss", lvt=False),
            fingers(n, 4, 1, "ota_pbias", "ibo", "vss", lvt=False),
            fingers(n, 16, 1, "ota_cmtail", "ibo", "vss", lvt=False),
            fingers(n, 4, 0.5, "ota_cmfb", "ota_sense", "ota_cmtail"),
            fingers(n, 4, 0.5, "ota_cmref", "vocm", "ota_cmtail"),
            fingers(n, sink, 1, "x1p", "ibo", "vss", 2, lvt=False),
            fingers(n, sink, 1, "x1n", "ibo", "vss", 2, lvt=False)),
        Row(d, n, "vdd").add(
            fingers(p, 4, 1, "ota_pbias", "ota_pbias", "vdd"),
            fingers(p, 8, 1, "ota_o1n", "ota_cmfb", "vdd"),
            fingers(p, 8, 1, "ota_o1p", "ota_cmfb", "vdd"),
            fingers(p, 8, 1, "ota_o1n", "ota_pbias", "vdd"),
            fingers(p, 8, 1, "ota_o1p", "ota_pbias", "vdd"),
            fingers(p, 8, 1, "ota_cmfb", "ota_cmfb", "vdd"),
            fingers(p, 8, 1, "ota_cmref", "ota_cmref", "vdd"),
            fingers(p, 100, 0.3, "x1p", "ota_o1n", "vdd", 2, lvt=False),
            fingers(p, 100, 0.3, "x1n", "ota_o1p", "vdd", 2, lvt=False)),
        Row(d).add(res(0.35, ota["rz_l"], "ota_zero_p", "ota_o1n"),
                   res(0.35, ota["rz_l"], "ota_zero_n", "ota_o1p"),
                   serpentine(0.35, 300, 7, "x1p", "ota_sense"), serpentine(0.35, 300, 7, "x1n", "ota_sense")),
        Row(d).add(cap(ota["cc_w"], ota["cc_l"], "ota_zero_p", "x1p"),
                   cap(ota["cc_w"], ota["cc_l"], "ota_zero_n", "x1n"),
                   cap(7, 7, "x1p", "ota_sense"), cap(7, 7, "x1n", "ota_sense")),
    ]


PORTS = ["inp", "inn", "dacp", "dacn", "x1p", "x1n", "s1p", "s1n", "vocm", "vc1", "vc2", "vsum",
         "vtop", "vgc", "vbn", "ibo", "ibc", "vdd", "vss"]


def place(d, middle):
    """Both stacks and C1, the right stack from x = middle; returns the top and the left
    stack's right edge."""
    left, right = rows(d)
    y, edge = 0.0, 0.0
    for row in left:
        y, r = row.draw(0.0, y)
        edge = max(edge, r)
        y += 1.0
    y2 = 0.0
    for row in right:
        y2, r = row.draw(middle, y2)
        y2 += 1.0
    y2, r = c1_array(d, middle + 2.0, y2 + 11.0)
    return max(y, y2), edge


def draw(path):
    # a first pass finds the nets that need a spine, and so the spines' width
    trial = Drawing(db.Layout(), "trial")
    _, edge = place(trial, 1000.0)
    nets = PORTS + sorted(set(trial.tracks) - set(PORTS))
    width = spines(trial, edge + 3.0, nets, PORTS) - edge

    layout = db.Layout()
    layout.dbu = 0.001
    d = Drawing(layout, "wt_int1")
    top, edge = place(d, edge + width + 5.0)
    spines(d, edge + 3.0, nets, PORTS)
    bbox = d.cell.dbbox()
    d.box("boundary", bbox.left - 1.0, bbox.bottom - 1.0, bbox.right + 1.0, bbox.top + 1.0)
    layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/wt_int1.gds")
