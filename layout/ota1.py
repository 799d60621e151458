# ota1 layout

import klayout.db as db

AXIS = 48.0
WIDTH = 80.0
HEIGHT = 96.0

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0), "nbl": (32, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4"}
LABEL_DATATYPE = 25


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.index[layer]).insert(box)
        return box

    def place(self, kind, params, x, y, mirror=False, rotate=False):
        pcell = self.layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
        rot = 1 if rotate else 0
        trans = db.DCplxTrans(1, 90 * rot, mirror, x, y)
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
        return pcell

    def shapes_of(self, pcell, layer):
        found = set()
        it = pcell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))
        while not it.at_end():
            if not it.shape().is_text():
                box = it.shape().bbox().transformed(it.trans()).to_dtype(self.layout.dbu)
                found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
            it.next()
        return sorted(found)


class Frame:
    """Half-cell coordinates: y counts away from the axis, mirrored for the n half."""

    def __init__(self, canvas, sign):
        self.c = canvas
        self.sign = sign

    def y(self, dy):
        return AXIS + self.sign * dy

    def box(self, layer, x0, y0, x1, y1):
        return self.c.box(layer, x0, self.y(y0), x1, self.y(y1))

    def hw(self, layer, y, x0, x1, width=0.3):
        return self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vw(self, layer, x, y0, y1, width=0.3):
        return self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def via(self, x, y, lower, upper):
        x, y = snap(x), snap(y)
        start, stop = METALS.index(lower), METALS.index(upper)
        for level in range(start, stop + 1):
            name = METALS[level]
            half = 0.145 if level in (start, stop) else 0.19
            self.box(name, x - half, y - half, x + half, y + half)
            if level < stop:
                self.box(CUTS[name], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def tap(self, kind, x0, y0, x1, y1):
        low = min(self.y(y0), self.y(y1))
        return self.c.place(kind, {"w": f"{x1 - x0:.3f}u", "l": f"{abs(y1 - y0):.3f}u"}, x0, low)


class Mos:
    """A transistor PCell, with its strips, gates and straps in half-cell coordinates."""

    def __init__(self, frame, kind, w, l, ng, x, y):
        self.f = frame
        self.x, self.y = x, y
        canvas = frame.c
        pcell = canvas.place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, frame.y(y), mirror=frame.sign < 0)
        self.strips = [(x + a, y + b, x + c, y + d) for a, b, c, d in canvas.shapes_of(pcell, "m1")]
        self.gates = [(x + a, y + b, x + c, y + d) for a, b, c, d in canvas.shapes_of(pcell, "poly")]
        self.top = max(s[3] for s in self.strips)
        self.bottom = min(s[1] for s in self.strips)
        self.right = x + pcell.dbbox().right

    def gate(self, fingers=None, side=-1, vias=True):
        f = self.f
        gates = [self.gates[i] for i in (fingers if fingers is not None else range(len(self.gates)))]
        x0, x1 = min(g[0] for g in gates), max(g[2] for g in gates)
        if x1 - x0 < 0.4:
            mid = (x0 + x1) / 2
            x0, x1 = mid - 0.2, mid + 0.2
        edge = min(g[1] for g in gates) if side < 0 else max(g[3] for g in gates)
        f.box("poly", x0, edge, x1, edge + side * 0.46)
        cy = snap(edge + side * 0.30)
        count = int((x1 - x0 - 0.30) / 0.36) + 1
        first = snap((x0 + x1) / 2 - (count - 1) * 0.18)
        for k in range(count):
            cx = first + 0.36 * k
            f.box("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        m0, m1 = first - 0.13, first + 0.36 * (count - 1) + 0.13
        if m1 - m0 < 0.4:
            mid = (m0 + m1) / 2
            m0, m1 = mid - 0.2, mid + 0.2
        f.box("m1", m0, cy - 0.13, m1, cy + 0.13)
        if vias:
            steps = max(1, int((m1 - m0) / 2.0))
            for k in range(steps):
                vx = snap(m0 + (m1 - m0) * (k + 0.5) / steps)
                f.box("v1", vx - 0.095, cy - 0.095, vx + 0.095, cy + 0.095)
            mid = (m0 + m1) / 2
            f.box("m2", min(m0, mid - 0.25), cy - 0.16, max(m1, mid + 0.25), cy + 0.16)
        return (m0, cy, m1)

    def strap(self, strips, level, extend=()):
        """Join strips on a Metal2 strap; level 0 near the gate side, 1 away from it, 2 and 3 past the far end."""
        f = self.f
        chosen = [self.strips[i] for i in strips]
        span = self.top - self.bottom
        if level == 0:
            vc = self.bottom + 0.2
        elif level == 1:
            vc = self.top - 0.2
        elif level == 2:
            vc = self.top + 0.30
        else:
            vc = self.top + 0.82
        for s in chosen:
            cx = snap((s[0] + s[2]) / 2)
            if vc > s[3] - 0.145:
                f.box("m1", s[0], s[3] - 0.01, s[2], vc + 0.145)
            f.box("m1", cx - 0.105, vc - 0.145, cx + 0.105, vc + 0.145)
            f.box("v1", cx - 0.095, vc - 0.095, cx + 0.095, vc + 0.095)
        xs = [(s[0] + s[2]) / 2 for s in chosen] + list(extend)
        x0, x1 = min(xs) - 0.15, max(xs) + 0.15
        if x1 - x0 < 0.5:
            x0, x1 = (x0 + x1) / 2 - 0.25, (x0 + x1) / 2 + 0.25
        f.box("m2", x0, vc - 0.15, x1, vc + 0.15)
        return (x0, vc, x1)


def even(n):
    return list(range(0, n + 1, 2))


def odd(n):
    return list(range(1, n + 1, 2))


def cap(frame, size, x0, y0, top_x):
    """A cmim whose top plate leaves upward to a TopVia1 on a Metal5 island; returns the island centre."""
    canvas = frame.c
    low = min(frame.y(y0), frame.y(y0 + size))
    canvas.place("cmim", {"w": f"{size}u", "l": f"{size}u"}, x0, low)
    top = y0 + size
    centre = top + 1.36
    frame.box("tm1", top_x - 0.82, top - 0.6, top_x + 0.82, top + 2.05)
    frame.box("tv1", top_x - 0.21, centre - 0.21, top_x + 0.21, centre + 0.21)
    frame.box("m5", top_x - 0.31, centre - 0.31, top_x + 0.31, centre + 0.31)
    frame.via(top_x, centre, "m4", "m5")
    frame.box("m4", top_x - 0.2, centre - 0.2, top_x + 0.2, centre + 0.2)
    return centre


def ring(frame, kind, x0, y0, x1, y1):
    # Leave a gap at each corner, because abutted taps put their contacts too close
    frame.tap(kind, x0, y0, x1, y0 + 1.0)
    frame.tap(kind, x0, y1 - 1.0, x1, y1)
    frame.tap(kind, x0, y0 + 1.3, x0 + 1.0, y1 - 1.3)
    frame.tap(kind, x1 - 1.0, y0 + 1.3, x1, y1 - 1.3)
    for xa in (x0, x1 - 1.0):
        frame.box("m1", xa + 0.08, y0 + 0.5, xa + 0.92, y1 - 0.5)
        if kind == "ptap1":
            frame.box("psd", xa - 0.03, y0 + 0.5, xa + 1.03, y1 - 0.5)
        else:
            frame.box("nbl", xa - 0.24, y0 + 0.5, xa + 1.24, y1 - 0.5)


def input_pair(canvas):
    f = Frame(canvas, 1)
    pair = Mos(f, "pmos", 72, 0.5, 18, 2.4, -2.0)

    # Tie the end dummies to tail
    for finger, strip in ((0, 0), (17, 18)):
        m0, cy, m1 = pair.gate([finger], 1, vias=False)
        s = pair.strips[strip]
        f.box("m1", s[0], s[3] - 0.01, s[2], cy + 0.13)
        f.box("m1", min(s[0], m0), cy - 0.13, max(s[2], m1), cy + 0.13)

    # Join the gates in ABBA order
    for group in ([1, 2], [7, 8, 9, 10], [15, 16]):
        pair.gate(group, -1)
    for group in ([3, 4, 5, 6], [11, 12, 13, 14]):
        pair.gate(group, 1)
    f.hw("m2", -2.48, 0.2, 18.0, 0.32)
    f.hw("m2", 2.48, 0.2, 18.0, 0.32)
    for dy in (-2.48, 2.48):
        f.via(0.4, dy, "m2", "m3")
        f.box("m3", 0.0, dy - 0.3, 0.6, dy + 0.3)

    # Strap tail, xn and xp
    tail = [0] + odd(18) + [18]
    pair.strap(tail, 0, extend=(1.3, 19.64))
    pair.strap(tail, 1, extend=(1.3, 19.64))
    f.hw("m2", -0.65, 2.6, 30.15)
    f.hw("m2", 0.65, 2.6, 30.15)
    for s in (2, 8, 10, 16):
        x = (pair.strips[s][0] + pair.strips[s][2]) / 2
        f.box("m1", x - 0.105, -0.795, x + 0.105, -0.505)
        f.box("v1", x - 0.095, -0.745, x + 0.095, -0.555)
    for s in (4, 6, 12, 14):
        x = (pair.strips[s][0] + pair.strips[s][2]) / 2
        f.box("m1", x - 0.105, 0.505, x + 0.105, 0.795)
        f.box("v1", x - 0.095, 0.555, x + 0.095, 0.745)

    # Tie the well to tail
    for x0 in (0.8, 19.14):
        f.tap("ntap1", x0, -2.0, x0 + 1.0, 2.0)
        for dy in (-1.8, 1.8):
            f.via(x0 + 0.5, dy, "m1", "m2")
    f.box("nwell", 0.5, -3.0, 20.5, 3.0)
    return {"inp": ("m3", f.box("m3", 0.0, -2.78, 0.6, -2.18)),
            "inn": ("m3", f.box("m3", 0.0, 2.18, 0.6, 2.78))}


def bias_column(f, n):
    """The PMOS mirror bank left of the core, inside its own ntap ring."""
    ring(f, "ntap1", 1.0, 5.6, 22.0, 38.0)
    f.box("nwell", 0.75, 5.35, 22.25, 38.25)

    # Place the tail source
    tail = Mos(f, "pmos", 32, 1, 4, 2.6, 8.0)
    tail.gate()
    tail.strap(odd(4), 0, extend=(1.3,))
    tail.strap(even(4), 1, extend=(1.5,))
    f.via(1.5, 15.8, "m1", "m2")
    f.vw("m3", 1.3, 1.8, 8.2)
    f.via(1.3, 1.8, "m2", "m3")
    f.via(1.3, 8.2, "m2", "m3")

    # Place the ib diode or the vbn source
    mirror = Mos(f, "pmos", 32, 1, 4, 2.6, 18.0)
    mirror.gate()
    mirror.strap(even(4), 1, extend=(1.5,))
    f.via(1.5, 25.8, "m1", "m2")
    if n["side"] > 0:
        mirror.strap(odd(4), 0, extend=(3.2,))
        f.via(3.2, 18.2, "m2", "m3")
    else:
        mirror.strap(odd(4), 0, extend=(16.5,))
        f.via(16.5, 18.2, "m2", "m3")
        f.vw("m3", 16.5, 4.0, 18.2)
        f.via(16.5, 4.0, "m3", "m4")
    for dy in (7.52, 17.52):
        f.via(3.2, dy, "m2", "m3")

    if n["side"] > 0:
        # Place the booster reference and the cascode replica
        ref = Mos(f, "pmos", 16, 1, 2, 2.6, 28.0)
        ref.gate()
        f.via(3.2, 27.52, "m2", "m3")
        ref.strap([1], 0, extend=(7.13,))
        ref.strap(even(2), 1, extend=(1.5,))
        f.via(1.5, 35.8, "m1", "m2")
        f.via(7.13, 28.2, "m2", "m3")
        f.vw("m3", 7.13, 28.2, 33.0)
        f.via(7.13, 33.0, "m3", "m4")
        f.hw("m4", 33.0, 7.13, 47.0)
        replica = Mos(f, "pmos", 8, 2, 2, 12.6, 28.0)
        replica.gate()
        replica.strap([1], 0, extend=(21.5,))
        replica.strap(even(2), 1, extend=(1.5,))
        f.via(1.5, 31.8, "m1", "m2")
        f.box("m2", 15.0, 27.52, 15.26, 28.2)
        f.via(21.5, 28.2, "m2", "m3")
    else:
        # Place the power-down pull-ups
        pull_ib = Mos(f, "pmos", 0.5, 0.5, 1, 2.6, 28.0)
        pull_ib.gate()
        pull_ib.strap([1], 2, extend=(3.2,))
        pull_ib.strap([0], 3, extend=(1.5,))
        f.via(3.2, 28.8, "m2", "m3")
        pull_cd = Mos(f, "pmos", 0.5, 0.5, 1, 6.0, 28.0)
        pull_cd.gate()
        pull_cd.strap([1], 2, extend=(21.5,))
        pull_cd.strap([0], 3, extend=(1.5,))
        f.via(1.5, 29.32, "m1", "m2")
        f.hw("m2", 27.52, 3.0, 6.8, 0.32)
        f.via(5.0, 27.52, "m2", "m3")
        f.vw("m3", 5.0, 27.52, 47.6)
        f.via(21.5, 28.8, "m2", "m3")
        f.vw("m3", 21.5, 28.8, 34.0)
        f.via(21.5, 34.0, "m3", "m4")
        f.hw("m4", 34.0, 21.5, 68.1)

    # Carry ib to the core and the boosters
    f.via(3.2, 30.5, "m3", "m4")
    f.hw("m4", 30.5, 3.2, 45.5)

    # Bridge vdda to the core ring
    f.box("m1", 21.5, 35.5, 23.5, 36.5)
    f.box("nwell", 22.0, 15.3, 23.0, 38.25)
    f.box("nbl", 22.0, 15.36, 23.0, 38.24)


def core(f, n):
    """Sinks, folding cascodes, PMOS cascodes and top sources of one half."""
    ring(f, "ptap1", 23.0, 0.5, 42.0, 14.6)

    # Place the CMFB sink
    sink_cm = Mos(f, "nmos", 6, 2, 2, 24.6, 2.4)
    sink_cm.gate()
    f.hw("m2", 1.92, 29.0, 37.45, 0.32)
    sink_cm.strap(even(2), 0, extend=(23.5,))
    sink_cm.strap(odd(2), 1, extend=(30.0,))
    f.via(23.5, 2.6, "m1", "m2")

    # Place the fixed sink and the folding cascode
    sink = Mos(f, "nmos", 8, 2, 2, 24.6, 8.6)
    sink.gate()
    sink.strap(odd(2), 0, extend=(36.0,))
    sink.strap(even(2), 1, extend=(23.5,))
    f.via(23.5, 12.4, "m1", "m2")
    fold = Mos(f, "nmos", 10, 1, 4, 34.5, 8.6)
    fold.gate()
    fold.strap(odd(4), 0)
    fold.strap(even(4), 1)

    # Place the other half of the folding cascode beside the CMFB sink
    # Its gate contact sits on the far side, away from the CMFB gate line that passes below it.
    fold_b = Mos(f, "nmos", 10, 1, 4, 34.5, 2.4)
    gy = fold_b.gate(side=1)[1]
    fold_b.strap(even(4), 0, extend=(35.5,))
    fold_b.strap(odd(4), 1, extend=(30.0,))
    f.box("m2", 29.85, 4.55, 30.15, 5.35)
    f.via(n["gate_x"], gy, "m2", "m3")
    f.vw("m3", n["gate_x"], gy, 8.12)

    # Join the folding node
    f.vw("m3", 30.0, 0.65, 8.8)
    for dy in (0.65, 5.2, 8.8):
        f.via(30.0, dy, "m2", "m3")
    f.via(30.0, 7.5, "m3", "m4")
    f.hw("m4", 7.5, 30.0, 52.0)

    # Drop the cascode gate to its bottom-edge line
    gate_x = n["gate_x"]
    f.via(gate_x, 8.12, "m2", "m3")

    # Place the PMOS group
    ring(f, "ntap1", 23.0, 15.6, 42.0, 46.4)
    f.box("nwell", 22.75, 15.3, 42.25, 46.7)
    cascode = Mos(f, "pmos", 48, 0.5, 8, 24.6, 18.6)
    cascode.gate()
    cascode.strap(odd(8), 0, extend=(35.5,))
    cascode.strap(even(8), 1)
    top_a = Mos(f, "pmos", 10, 1, 2, 24.6, 26.2)
    top_a.gate()
    f.hw("m2", 25.72, 27.0, 37.15, 0.32)
    top_a.strap(odd(2), 0, extend=(31.0,))
    _, supply_a, _ = top_a.strap(even(2), 1, extend=(23.5,))
    f.via(23.5, supply_a, "m1", "m2")
    top_b = Mos(f, "pmos", 10, 1, 2, 24.6, 36.4)
    top_b.gate()
    f.hw("m2", 35.92, 27.0, 37.15, 0.32)
    top_b.strap(odd(2), 0, extend=(31.0,))
    _, supply_b, _ = top_b.strap(even(2), 1, extend=(23.5,))
    f.via(23.5, supply_b, "m1", "m2")

    # Join the cascode source node
    f.vw("m3", 31.0, 24.4, 36.6)
    for dy in (24.4, 26.4, 36.6):
        f.via(31.0, dy, "m2", "m3")

    # Run the output to the left edge and the CMFB
    f.vw("m3", 35.5, 2.6, 20.0)
    f.via(35.5, 2.6, "m2", "m3")
    f.via(35.5, 10.9, "m2", "m3")
    f.via(35.5, 18.8, "m2", "m3")
    f.via(35.5, 20.0, "m3", "m4")
    out = f.hw("m4", 20.0, 0.0, 59.7, 0.4)

    # Feed ib to the top sources
    f.vw("m3", 37.0, 25.72, 35.92)
    f.via(37.0, 25.72, "m2", "m3")
    f.via(37.0, 35.92, "m2", "m3")
    f.via(37.0, 30.5, "m3", "m4")

    # Tap the shared gate lines
    f.via(25.0, 18.12, "m2", "m3")
    f.via(26.0, 8.12, "m2", "m3")
    f.via(26.0, 4.0, "m3", "m4")
    f.hw("m4", 4.0, 16.5 if n["side"] < 0 else 26.0, 63.6)
    f.via(37.3, 1.92, "m2", "m3")
    f.via(37.3, 2.5, "m3", "m4")
    f.hw("m4", 2.5, 37.3, 64.6)

    # Bridge vdda to the booster ring
    f.box("m1", 41.5, 24.5, 43.5, 25.5)
    f.box("nwell", 42.0, 15.3, 43.0, 31.3)
    f.box("nbl", 42.0, 15.36, 43.0, 31.24)

    # Run vdda along the outer edge
    for x in (26.0, 30.0, 34.0, 38.0):
        f.via(x, 45.9, "m1", "m4")
    f.box("m4", 0.0, 45.3, WIDTH, 46.5)
    return out


def booster(f, n):
    """Gain booster of one half, with its power-down switch and the bias NMOS."""
    ring(f, "ptap1", 43.0, 0.5, 57.0, 12.0)

    if n["side"] > 0:
        # Place the sink reference diode
        diode = Mos(f, "nmos", 8, 2, 2, 44.6, 2.4)
        diode.gate()
        diode.strap([1], 0)
        diode.strap(even(2), 1, extend=(43.5,))
        f.box("m2", 47.0, 1.92, 47.26, 2.6)
    else:
        # Place the cascode bias sink and the power-down pulls
        sink = Mos(f, "nmos", 4, 2, 1, 44.6, 2.4)
        sink.gate()
        f.hw("m2", 1.92, 46.5, 48.2, 0.32)
        sink.strap([1], 0, extend=(53.0,))
        sink.strap([0], 1, extend=(43.5,))
        f.via(53.0, 2.6, "m2", "m3")
        f.vw("m3", 53.0, 2.6, 24.0)
        f.via(53.0, 24.0, "m3", "m4")
        f.hw("m4", 24.0, 25.0, 66.0)
        pull_vbn = Mos(f, "nmos", 0.5, 0.13, 1, 50.6, 2.4)
        pull_vbn.gate()
        pull_vbn.strap([0], 3, extend=(48.0,))
        pull_vbn.strap([1], 2, extend=(56.5,))
        pull_cm = Mos(f, "nmos", 0.5, 0.13, 1, 53.0, 2.4)
        pull_cm.gate()
        pull_cm.strap([0], 2)
        pull_cm.strap([1], 3)
        f.hw("m2", 1.92, 50.8, 53.6, 0.32)
        f.via(48.0, 3.72, "m2", "m3")
        f.via(53.65, 3.72, "m2", "m3")
        f.vw("m3", 53.65, 2.5, 3.72)
        f.via(53.65, 2.5, "m3", "m4")
        f.via(56.5, 3.2, "m1", "m2")
    f.via(43.5, 6.2, "m1", "m2")

    # Lift vbn onto its Metal4 track
    f.via(48.0, 1.92, "m2", "m3")
    f.vw("m3", 48.0, 1.92, 4.0)
    f.via(48.0, 4.0, "m3", "m4")

    # Place the booster load mirror and its power-down switch
    load = Mos(f, "nmos", 1, 1, 1, 44.6, 7.4)
    load.gate()
    load.strap([1], 0)
    load.strap([0], 1, extend=(43.5, 47.9))
    f.box("m2", 45.93, 6.92, 46.19, 7.6)
    f.via(43.5, 8.2, "m1", "m2")
    out = Mos(f, "nmos", 1, 1, 1, 47.6, 7.4)
    out.gate()
    out.strap([1], 0)
    out.strap([0], 1)
    f.hw("m2", 6.92, 45.2, 49.0, 0.32)
    pull = Mos(f, "nmos", 0.5, 0.13, 1, 50.6, 7.4)
    pull.gate()
    pull.strap([0], 2, extend=(48.9,))
    pull.strap([1], 3, extend=(56.5,))
    f.box("m2", 48.93, 7.6, 49.19, 8.2)
    f.via(56.5, 8.72, "m1", "m2")

    # Place the booster PMOS group
    ring(f, "ntap1", 43.0, 13.2, 57.0, 31.0)
    f.box("nwell", 42.75, 12.9, 57.25, 31.3)
    amp_ref = Mos(f, "pmos", 4, 1, 2, 44.6, 16.0)
    amp_ref.gate()
    amp_ref.strap([1], 0)
    amp_ref.strap(even(2), 1, extend=(52.5,))
    amp_in = Mos(f, "pmos", 4, 1, 2, 49.6, 16.0)
    amp_in.gate()
    amp_in.strap([1], 0, extend=(BOOST_X[n["side"]],))
    amp_in.strap(even(2), 1)
    amp_tail = Mos(f, "pmos", 16, 1, 2, 44.6, 20.6)
    amp_tail.gate()
    amp_tail.strap([1], 0, extend=(49.13,))
    amp_tail.strap(even(2), 1, extend=(43.5,))
    f.via(43.5, 28.4, "m1", "m2")

    # Join the booster tail, diode and inputs
    f.vw("m3", 49.13, 17.8, 20.8)
    f.via(49.13, 17.8, "m2", "m3")
    f.via(49.13, 20.8, "m2", "m3")
    f.vw("m3", 46.06, 7.6, 16.2)
    f.via(46.06, 7.6, "m2", "m3")
    f.via(46.06, 16.2, "m2", "m3")
    f.via(47.0, 15.52, "m2", "m3")
    f.vw("m3", 52.0, 7.5, 15.52)
    f.via(52.0, 7.5, "m3", "m4")
    f.via(52.0, 15.52, "m2", "m3")
    f.vw("m3", 45.5, 20.12, 30.5)
    f.via(45.5, 20.12, "m2", "m3")
    f.via(45.5, 30.5, "m3", "m4")

    # Tap the booster output
    bx = BOOST_X[n["side"]]
    f.via(bx, 8.2, "m2", "m3")
    f.via(bx, 16.2, "m2", "m3")

    # Bridge vdda to the CMFB ring
    f.box("m1", 56.5, 19.5, 59.0, 20.5)
    f.box("nwell", 57.0, 14.7, 58.5, 25.9)
    f.box("nbl", 57.0, 14.76, 58.5, 25.84)


def cmfb(f, n):
    """CMFB switches and capacitors of one half, with its bias resistor beside them."""
    ring(f, "ptap1", 58.5, 0.5, 66.5, 14.2)

    # Stack the NMOS switches one to a row, so each gate runs straight to its phase line
    rows = [
        (1.0, 2.9, n["vcmo"], n["a"], "cms"),
        (1.0, 5.9, n["out"], n["a"], "cmt"),
        (0.15, 8.9, n["vbn"], n["b"], "cms"),
        (0.15, 11.3, n["cm"], n["b"], "cmt"),
    ]
    for w, dy, left, right, phase in rows:
        switch = Mos(f, "nmos", w, 0.13, 1, 60.2, dy)
        g0, gy, g1 = switch.gate()
        f.hw("m2", gy, g0, PHASE_X[phase] + 0.15, 0.32)
        f.via(PHASE_X[phase], gy, "m2", "m3")
        lo = switch.top + 0.30
        hi = switch.top + 0.82
        switch.strap([1], 2, extend=(VERT_X[right],))
        f.via(VERT_X[right], lo, "m2", "m3")
        switch.strap([0], 3, extend=(VERT_X[left],))
        f.via(VERT_X[left], hi, "m2", "m3")

    # Place the PMOS switches
    ring(f, "ntap1", 58.5, 15.0, 66.5, 25.6)
    f.box("nwell", 58.25, 14.7, 66.75, 25.9)
    for dy, left, phase in ((17.8, "vcmo", "cmsb"), (21.6, "out", "cmtb")):
        switch = Mos(f, "pmos", 2, 0.13, 1, 60.2, dy)
        g0, gy, g1 = switch.gate()
        f.hw("m2", gy, g0, PHASE_X[phase] + 0.15, 0.32)
        f.via(PHASE_X[phase], gy, "m2", "m3")
        switch.strap([1], 0, extend=(VERT_X[n["a"]],))
        f.via(VERT_X[n["a"]], dy + 0.2, "m2", "m3")
        switch.strap([0], 1, extend=(VERT_X[n[left]],))
        f.via(VERT_X[n[left]], dy + 1.8, "m2", "m3")

    # Run the switch-side verticals
    out_x, a_x, b_x, vbn_x, cm_x = (VERT_X[n[k]] for k in ("out", "a", "b", "vbn", "cm"))
    f.vw("m3", out_x, 7.72, 32.46)
    f.via(out_x, 20.0, "m3", "m4")
    f.hw("m3", 32.46, out_x, 61.75)
    f.vw("m3", a_x, 4.2, 23.0)
    f.via(a_x, 23.0, "m3", "m4")
    f.hw("m4", 23.0, a_x, 69.95)
    f.vw("m4", 69.95, 23.0, 32.46)
    f.vw("m3", b_x, 9.48, 29.0)
    f.via(b_x, 29.0, "m3", "m4")
    f.hw("m4", 29.0, b_x, 67.1)
    f.via(67.1, 29.0, "m4", "m5")
    f.vw("m3", vbn_x, 4.0, 10.0)
    f.via(vbn_x, 4.0, "m3", "m4")
    f.vw("m3", cm_x, 2.5, 26.5)
    f.via(cm_x, 2.5, "m3", "m4")
    f.via(cm_x, 26.5, "m3", "m5")

    # Place the sense, refresh and booster load capacitors
    cap(f, 5.1, 59.2, 26.0, 61.75)
    f.via(61.75, 32.46, "m3", "m4")
    cap(f, 5.1, 67.4, 26.0, 69.95)
    island = cap(f, 4.1, 59.2, 35.0, 61.25)
    f.vw("m3", BOOST_X[n["side"]], 16.2, island)
    f.via(BOOST_X[n["side"]], island, "m3", "m4")
    f.hw("m4", island, BOOST_X[n["side"]], 61.25)
    f.via(58.9, 37.0, "m3", "m5")
    f.hw("m3", 37.0, 56.5, 58.9)
    f.vw("m3", 56.5, 11.5, 37.0)
    f.via(56.5, 11.5, "m1", "m3")

    # Place the bias resistor, bent as its schematic says
    length, bends = RESISTOR[n["side"]]
    res = f.c.place("rppd", {"w": "1u", "l": length, "b": bends}, 67.6, f.y(15.6), mirror=f.sign < 0)
    heads = [(67.6 + a, 15.6 + b, 67.6 + c, 15.6 + d) for a, b, c, d in f.c.shapes_of(res, "m1")]
    first, last = sorted(heads)[0], sorted(heads)[-1]
    fx, lx = (first[0] + first[2]) / 2, (last[0] + last[2]) / 2
    fy, ly = (first[1] + first[3]) / 2, (last[1] + last[3]) / 2
    f.via(fx, fy, "m1", "m3")
    f.box("m1", last[0], 14.45, last[2], last[3])
    f.via(lx, 14.6, "m1", "m2")
    f.hw("m2", 14.6, 66.0, lx)
    if n["side"] > 0:
        f.vw("m3", fx, 12.4, fy)
        f.via(fx, 12.4, "m3", "m4")
        f.hw("m4", 12.4, 47.0, fx)
        f.box("m2", 65.85, 13.7, 66.15, 14.6)
        f.via(66.0, 13.7, "m1", "m2")
    else:
        f.vw("m3", fx, fy, 34.0)
        f.via(fx, 34.0, "m3", "m4")
        f.via(66.0, 14.6, "m2", "m3")
        f.vw("m3", 66.0, 14.6, 24.0)
        f.via(66.0, 24.0, "m3", "m4")


PHASE_X = {"pd": 76.5, "cmtb": 77.1, "cmsb": 77.7, "cmt": 78.3, "cms": 78.9}
VERT_X = {"outp": 59.7, "outn": 59.7, "ap": 61.8, "an": 61.8, "bp": 62.4, "bn": 62.4,
          "vcmo": 63.0, "vbn": 63.6, "cm": 64.6}
BOOST_X = {1: 49.9, -1: 50.45}
RESISTOR = {1: ("20u", "9"), -1: ("10u", "1")}


HALVES = {
    1: {"side": 1, "x": "xp", "out": "outp", "a": "ap", "b": "bp", "gate_x": 39.6,
        "vcmo": "vcmo", "vbn": "vbn", "cm": "cm"},
    -1: {"side": -1, "x": "xn", "out": "outn", "a": "an", "b": "bn", "gate_x": 38.8,
         "vcmo": "vcmo", "vbn": "vbn", "cm": "cm"},
}
BOTTOM_X = {"ib": 3.2, "pdb": 5.0, "gcn": 38.8, "gcp": 39.6, "bop": 49.9, "bon": 50.45,
            "vcmo": 63.0, "pd": 76.5, "cmtb": 77.1, "cmsb": 77.7, "cmt": 78.3, "cms": 78.9}


def draw_ota1(layout):
    cell = layout.create_cell("ota1")
    canvas = Canvas(layout, cell)
    up, down = Frame(canvas, 1), Frame(canvas, -1)
    pins = {}

    shapes = input_pair(canvas)
    for sign, f in ((1, up), (-1, down)):
        n = HALVES[sign]
        bias_column(f, n)
        shapes[n["out"]] = ("m4", f.box("m4", 0.0, 19.8, 1.0, 20.2))
        core(f, n)
        booster(f, n)
        cmfb(f, n)
        shapes[n["x"]] = ("m3", f.box("m3", 29.85, 1.5, 30.15, 6.0))
        shapes[n["a"]] = ("m3", f.box("m3", 61.65, 13.0, 61.95, 15.0))
        shapes[n["b"]] = ("m3", f.box("m3", 62.25, 13.0, 62.55, 15.0))
        f.via(51.0, 6.92, "m2", "m3")

    # Draw the lines that cross the axis
    canvas.box("m3", 3.05, 0.25, 3.35, up.y(30.5))
    canvas.box("m3", 24.85, down.y(24.0), 25.15, up.y(18.12))
    down.via(25.0, 24.0, "m3", "m4")
    canvas.box("m3", 25.85, down.y(8.12), 26.15, up.y(8.12))
    canvas.box("m3", 21.35, down.y(28.8), 21.65, up.y(28.2))
    canvas.box("m3", 37.15, down.y(2.5), 37.45, up.y(2.5))
    canvas.box("m3", 46.85, down.y(15.52), 47.15, up.y(33.0))
    up.via(47.0, 33.0, "m3", "m4")
    up.via(47.0, 12.4, "m3", "m4")
    canvas.box("m3", 50.85, down.y(6.92), 51.15, up.y(6.92))
    down.via(51.0, 1.92, "m2", "m3")
    up.via(51.0, 5.5, "m3", "m4")
    up.hw("m4", 5.5, 51.0, 76.5)
    up.via(76.5, 5.5, "m3", "m4")

    # End the bias and phase lines on the bottom edge
    tops = {"ib": None, "pdb": None, "gcn": down.y(8.12), "gcp": up.y(8.12), "bop": up.y(16.2),
            "bon": down.y(8.2), "vcmo": up.y(19.6), "pd": up.y(5.5), "cmtb": up.y(21.12),
            "cmsb": up.y(17.32), "cmt": up.y(10.895), "cms": up.y(8.495)}
    for name, x in BOTTOM_X.items():
        if tops[name] is not None:
            canvas.box("m3", x - 0.15, 0.25, x + 0.15, tops[name])
        down.via(x, AXIS - 0.4, "m2", "m3")
        shapes[name] = ("m2", canvas.box("m2", x - 0.15, 0.0, x + 0.15, 0.7))

    # Join the two vdda straps down the right edge
    canvas.box("m4", 79.3, down.y(46.5), WIDTH, up.y(46.5))

    # Run vssa along the axis
    canvas.box("m4", 0.0, AXIS - 1.2, 70.0, AXIS + 1.2)
    for f in (up, down):
        for x in (33.0, 35.0, 45.0, 55.0):
            f.via(x, 1.0, "m1", "m4")
        f.box("m1", 56.5, 4.75, 59.0, 5.25)
    shapes["vssa"] = ("m4", db.DBox(0.0, AXIS - 1.2, 1.0, AXIS + 1.2))
    shapes["vdda"] = ("m4", db.DBox(0.0, up.y(45.3), 1.0, up.y(46.5)))
    shapes["cm"] = ("m3", db.DBox(37.15, AXIS - 1.0, 37.45, AXIS + 1.0))

    for name, (layer, box) in shapes.items():
        ld = LAYERS[layer]
        pins[name] = (ld[0], ld[1], box.to_itype(layout.dbu))
    return cell, pins


PORTS = ["vdda", "vssa", "pd", "pdb", "ib", "vcmo", "inp", "inn", "cms", "cmsb", "cmt", "cmtb",
         "outp", "outn", "bop", "bon", "gcp", "gcn"]


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell, pins = draw_ota1(layout)
    for name in PORTS:
        layer, datatype, box = pins[name]
        index = layout.layer(layer, LABEL_DATATYPE)
        cell.shapes(index).insert(db.Text(name, db.Trans(box.center())))
    print(f"ota1: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um, bbox {cell.dbbox()}")
    layout.write(out)


if __name__ == "__main__" and "out" in globals():
    main()
