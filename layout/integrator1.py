# integrator1 layout

import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25), M5: (67, 25), TM1: (126, 25)}
METALS = [M1, M2, M3, M4, M5]
VIAS = {(M1, M2): VIA1, (M2, M3): VIA2, (M3, M4): VIA3, (M4, M5): VIA4}

AXIS = 48.0
WIRE = 0.26
PITCH = 0.5


def um(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                               um(max(x1, x2)), um(max(y1, y2))))

    # wires run 0.2 um past their end points, which gives every end via its endcap
    def hwire(self, layer, x1, x2, y, width=WIRE):
        self.box(layer, min(x1, x2) - 0.2, y - width / 2, max(x1, x2) + 0.2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE):
        self.box(layer, x - width / 2, min(y1, y2) - 0.2, x + width / 2, max(y1, y2) + 0.2)

    def cut(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, low, high, pad=0.4):
        # stack the cuts between two metals, with landing pads on the metals between
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for lower, upper in zip(levels, levels[1:]):
            self.cut(VIAS[(lower, upper)], x, y, 0.19)
        for metal in levels[1:-1]:
            self.cut(metal, x, y, pad)

    def label(self, layer, x, y, name):
        index = self.layout.layer(*TEXT[layer])
        self.cell.shapes(index).insert(pya.Text(name, pya.Trans(um(x), um(y))))

    def pcell(self, name, params, x, y, rotation=0):
        device = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(rotation, False, um(x), um(y))))
        return device

    def shapes_of(self, device, layer, trans):
        index = self.layout.layer(*layer)
        boxes = []
        for shape in device.shapes(index).each():
            b = shape.bbox().transformed(trans)
            boxes.append((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
        return boxes


# Switch column

# (row name, NMOS size, PMOS size or None, NMOS gate, PMOS gate, outer net, middle net)
P_SIDE = [
    ("stopp", ("1u", "0.13u", "1"), None, "stop", None, "vcmi", "tpp"),
    ("rstp", ("4u", "0.2u", "1"), ("8u", "0.2u", "2"), "rst", "rstb", "vcmi", "sump"),
    ("trep", ("4u", "0.2u", "1"), ("8u", "0.2u", "2"), "tre", "treb", "sump", "tpp"),
    ("sinp", ("6u", "0.5u", "2"), ("12u", "0.5u", "2"), "sin", "sinb", "inp", "bpp"),
    ("sinxp", ("6u", "0.5u", "2"), ("12u", "0.5u", "2"), "sinx", "sinxb", "inn", "bpp"),
    ("srefp", ("6u", "0.5u", "2"), ("12u", "0.5u", "2"), "sref", "srefb", "refp", "bpp"),
    ("srefxp", ("6u", "0.5u", "2"), ("12u", "0.5u", "2"), "srefx", "srefxb", "refn", "bpp"),
    ("trl", ("6u", "0.5u", "2"), ("12u", "0.5u", "2"), "trl", "trlb", "bpn", "bpp"),
]
N_SIDE = [
    ("rsto", ("6u", "0.5u", "2"), ("12u", "0.5u", "2"), "rst", "rstb", "o1n", "o1p"),
    ("srefxn", ("6u", "0.5u", "2"), ("12u", "0.5u", "2"), "srefx", "srefxb", "refp", "bpn"),
    ("srefn", ("6u", "0.5u", "2"), ("12u", "0.5u", "2"), "sref", "srefb", "refn", "bpn"),
    ("sinxn", ("6u", "0.5u", "2"), ("12u", "0.5u", "2"), "sinx", "sinxb", "inp", "bpn"),
    ("sinn", ("6u", "0.5u", "2"), ("12u", "0.5u", "2"), "sin", "sinb", "inn", "bpn"),
    ("tren", ("4u", "0.2u", "1"), ("8u", "0.2u", "2"), "tre", "treb", "sumn", "tpn"),
    ("rstn", ("4u", "0.2u", "1"), ("8u", "0.2u", "2"), "rst", "rstb", "vcmi", "sumn"),
    ("stopn", ("1u", "0.13u", "1"), None, "stop", None, "vcmi", "tpn"),
]
PHASES = ["stop", "rst", "rstb", "tre", "treb", "sin", "sinb", "sinx", "sinxb",
          "sref", "srefb", "srefx", "srefxb", "trl", "trlb"]
# The summing nodes take the left end, each between vssa shields, so that no other net's
# track runs under them and their own tracks cross every other lane alike.
LANES = ["vssa", "sump", "vssa", "sumn", "vssa", "inp", "inn", "refp", "refn", "vcmi", "o1p", "o1n",
         "tpp", "tpn", "bpp", "bpn"]

# every transistor lies on its side with its gate contact on the left; the lanes run on
# Metal4 over the devices and the two bars that collect its nets sit right of them
CHANNEL_X = 0.4
RING_X = CHANNEL_X + PITCH * (len(PHASES) - 1) + 0.45
DEVICE_X = RING_X + 1.6
LANE_X = DEVICE_X + 0.6
LANE = {name: LANE_X + PITCH * i for i, name in enumerate(LANES) if name != "vssa"}
SHIELDS = [LANE_X + PITCH * i for i, name in enumerate(LANES) if name == "vssa"]
B_BAR_X = LANE_X + PITCH * (len(LANES) - 1) + 0.6
A_BAR_X = B_BAR_X + 0.6
NWELL_X = DEVICE_X - 0.4
NWELL_END = A_BAR_X + 1.1
RING_END = NWELL_END + 1.2
ARRAY_X = RING_END + 0.5


def ring(drawing, x1, y1, x2, y2, width, tap_p, sides_drawn="lrtb"):
    # draw the named sides of a tap ring, Activ with contacts under Metal1
    sides = {
        "l": (x1, y1, x1 + width, y2), "r": (x2 - width, y1, x2, y2),
        "b": (x1, y1, x2, y1 + width), "t": (x1, y2 - width, x2, y2),
    }
    for key, (a, b, c, d) in sides.items():
        if key not in sides_drawn:
            continue
        drawing.box(ACTIV, a, b, c, d)
        if tap_p:
            drawing.box(PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        drawing.box(M1, a + 0.05, b + 0.05, c - 0.05, d - 0.05)
        if key in "lr":
            count = int((d - b - 0.6) / 0.4)
            for i in range(count):
                drawing.cut(CONT, (a + c) / 2, b + 0.5 + 0.4 * i, 0.16)
        else:
            count = int((c - a - 2 * width - 0.6) / 0.4)
            for i in range(count):
                drawing.cut(CONT, a + width + 0.4 + 0.4 * i, (b + d) / 2, 0.16)


def device_row(drawing, kind, size, phase, outer, middle, y0, reach=None):
    # place one transistor and run its nets to the lanes; without reach only measure it
    w, l, ng = size
    device = drawing.layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": ng})
    width = float(w[:-1]) / int(ng)
    trans = pya.Trans(1, False, um(DEVICE_X + width), um(y0))
    strips = sorted(drawing.shapes_of(device, M1, trans), key=lambda b: b[1])
    strips = [s for s in strips if s[2] - s[0] > 0.5]
    fingers = drawing.shapes_of(device, GATPOLY, trans)
    top = max(b[3] for b in drawing.shapes_of(device, ACTIV, trans))
    centers = sorted(set(round((s[1] + s[3]) / 2, 3) for s in strips))
    outer_y = centers[0::2]
    middle_y = centers[1]
    track_outer = outer_y[0]
    track_middle = max(middle_y, track_outer + 0.55)
    top = max(top, track_middle + 0.13)
    if reach is None:
        return top
    drawing.cell.insert(pya.CellInstArray(device.cell_index(), trans))

    # strips out to the bars
    for s in strips:
        drawing.box(M1, DEVICE_X + width - 0.2, s[1], A_BAR_X + 0.2, s[3])

    # tie the outer strips on Metal2 and bring both nets up to Metal3
    for c in outer_y:
        drawing.box(M1, A_BAR_X - 0.145, c - 0.145, A_BAR_X + 0.145, c + 0.145)
        drawing.cut(VIA1, A_BAR_X, c, 0.19)
    drawing.vwire(M2, A_BAR_X, min(outer_y), max(max(outer_y), min(outer_y) + 0.2), 0.29)
    drawing.box(M1, B_BAR_X - 0.145, middle_y - 0.145, B_BAR_X + 0.145, middle_y + 0.145)
    drawing.cut(VIA1, B_BAR_X, middle_y, 0.19)
    drawing.vwire(M2, B_BAR_X, middle_y - 0.1, track_middle + 0.1, 0.29)
    for x, y, net in ((A_BAR_X, track_outer, outer), (B_BAR_X, track_middle, middle)):
        drawing.cut(VIA2, x, y, 0.19)
        drawing.hwire(M3, x, LANE[net], y)
        drawing.cut(VIA3, LANE[net], y, 0.19)
        reach.setdefault(net, []).append(y)
        TRACKS.append(y)

    # gate contact and phase stub
    gate_y = (min(f[1] for f in fingers) + max(f[3] for f in fingers)) / 2
    gate(drawing, DEVICE_X - 0.62, DEVICE_X - 0.18, fingers, gate_y)
    phase_stub(drawing, phase, DEVICE_X - 0.4, gate_y)
    return top


PHASE_REACH = {}
TRACKS = []


def gate(drawing, x1, x2, fingers, y):
    low = min(min(f[1] for f in fingers), y - 0.22)
    high = max(max(f[3] for f in fingers), y + 0.22)
    drawing.box(GATPOLY, x1, low, x2, high)
    x = (x1 + x2) / 2
    drawing.cut(CONT, x, y, 0.16)
    drawing.box(M1, x - 0.16, y - 0.2, x + 0.16, y + 0.2)
    drawing.cut(VIA1, x, y, 0.19)
    drawing.cut(M2, x, y, 0.42)
    drawing.cut(VIA2, x, y, 0.19)


def phase_stub(drawing, phase, x, y):
    cx = CHANNEL_X + PITCH * PHASES.index(phase)
    drawing.hwire(M3, cx, x, y)
    drawing.cut(VIA2, cx, y, 0.19)
    PHASE_REACH[phase] = max(PHASE_REACH.get(phase, 0), y)


def devices(side, kind):
    # (kind, size, phase, outer, middle) of one side's transistors of one kind
    rows = []
    for name, nsize, psize, ngate, pgate, outer, middle in side:
        if kind == "nmos":
            rows.append(("nmos", nsize, ngate, outer, middle))
        elif psize:
            rows.append(("pmos", psize, pgate, outer, middle))
    return rows


def stack_up(drawing, rows, y, reach):
    for row in rows:
        y = device_row(drawing, *row, y, reach) + 0.55
    return y


def stack_down(drawing, rows, y, reach):
    for row in rows:
        base = y - device_row(drawing, *row, 0.0)
        device_row(drawing, *row, base, reach)
        y = base - 0.55
    return y


def draw_switches(drawing, reach):
    # PMOS next to the axis in one n-well, NMOS beyond it on either side
    p_side = list(reversed(P_SIDE))
    well_top = stack_up(drawing, devices(p_side, "pmos"), AXIS + 0.6, reach)
    well_bottom = stack_down(drawing, devices(N_SIDE, "pmos"), AXIS - 0.6, reach)
    column_top = stack_up(drawing, devices(p_side, "nmos"), well_top + 1.42, reach)
    column_bottom = stack_down(drawing, devices(N_SIDE, "nmos"), well_bottom - 1.42, reach)

    # one pSD over each PMOS stack, so the rows leave no notch between them
    for low, high in ((AXIS + 0.6, well_top - 0.55), (well_bottom + 0.55, AXIS - 0.6)):
        drawing.box(PSD, DEVICE_X - 0.3, low - 0.18, DEVICE_X + 6.3, high + 0.18)

    # wells and tap rings
    drawing.box(NWELL, NWELL_X, well_bottom - 0.82, NWELL_END, well_top + 0.82)
    ring(drawing, NWELL_X + 0.3, well_bottom - 0.52, NWELL_END - 0.3, well_top + 0.52, 0.42,
         False, "rtb")
    ring(drawing, RING_X, column_bottom - 1.6, RING_END, column_top + 1.6, 0.6, True)
    return column_bottom, column_top, well_bottom - 0.31


# Capacitor array

UNITS = [
    ["D", "Ip", "In", "D"],
    ["In", "Sp", "Sn", "Ip"],
    ["Ip", "Sn", "Sp", "In"],
    ["D", "In", "Ip", "D"],
]
TRUNK_Y = [[1.5, 3.5, 5.5, 7.5]] * 4
TOP_NET = {"Ip": "sump", "In": "sumn", "Sp": "tpp", "Sn": "tpn", "D": "vssa"}
BOTTOM_NET = {"Ip": "c1p", "In": "c1n", "Sp": "bpp", "Sn": "bpn", "D": "vssa"}
UNIT = 9.1
COLUMN_PITCH = 10.9
ROW_PITCH = 13.74
AXIS_GAP = 7.92

# TopMetal1 lanes in the row gaps: (net, lane height, sides it runs out to, stub column,
# stub row); a lane that runs out to one side only stops at its stub
ROW_Y = [AXIS + AXIS_GAP / 2 + ROW_PITCH, AXIS + AXIS_GAP / 2,
         AXIS - AXIS_GAP / 2 - UNIT, AXIS - AXIS_GAP / 2 - UNIT - ROW_PITCH]
GAP_B = (ROW_Y[0] + ROW_Y[1] + UNIT) / 2
GAP_D = (ROW_Y[2] + ROW_Y[3] + UNIT) / 2
TM1_LANES = [
    ("sump", ROW_Y[0] + 8.96 + 2.46, "lr", 1, 0),
    ("tpp", GAP_B, "l", 1, 1),
    ("sumn", GAP_B, "r", 2, 0),
    ("tpn", ROW_Y[1] + 0.14 - 2.46, "l", 2, 1),
    ("tpp", ROW_Y[2] + 8.96 + 2.46, "l", 2, 2),
    ("tpn", GAP_D, "l", 1, 2),
    ("sump", GAP_D, "r", 2, 3),
    ("sumn", ROW_Y[3] + 0.14 - 2.46, "lr", 1, 3),
]

# A summing-node lane and a top-plate lane of the other side meet end to end in the gaps
# above and below the axis, so a vssa piece is placed between their ends.
STUB = (3.0, 6.1)
TM1_SPACE = 1.7
TM1_SHIELDS = [GAP_B, GAP_D]


def unit_origin(row, column):
    return ARRAY_X + 0.6 + COLUMN_PITCH * column, ROW_Y[row]


def draw_array(drawing, reach, right):
    for row in range(4):
        for column in range(4):
            x, y = unit_origin(row, column)
            drawing.pcell("cmim", {"w": "9.1u", "l": "9.1u"}, x, y)

            # bottom plate down to a Metal4 pad
            drawing.box(M4, x - 0.4, y - 0.4, x + UNIT + 0.4, y + UNIT + 0.4)
            for i in range(5):
                for j in range(5):
                    drawing.cut(VIA4, x + 0.6 + 1.97 * i, y + 0.6 + 1.97 * j, 0.19)

    # bottom-plate trunks on Metal3, one track for each net of a row
    for row in range(4):
        y = ROW_Y[row]
        nets = []
        for column in range(4):
            net = BOTTOM_NET[UNITS[row][column]]
            if net not in nets:
                nets.append(net)
        for k, net in enumerate(nets):
            ty = y + TRUNK_Y[row][k]
            if net in ("bpp", "bpn"):
                # slide a trunk that leaves on the left clear of the switch tracks
                others = [y + TRUNK_Y[row][j] for j in range(len(nets)) if j != k]
                for step in range(40):
                    shifted = ty + 0.1 * (step // 2 + 1) * (1 if step % 2 else -1) if step else ty
                    if all(abs(shifted - t) >= 0.6 for t in TRACKS + others):
                        ty = shifted
                        break
            columns = [c for c in range(4) if BOTTOM_NET[UNITS[row][c]] == net]
            for c in columns:
                drawing.cut(VIA3, unit_origin(row, c)[0] + UNIT / 2, ty, 0.19)
            first_x = unit_origin(row, min(columns))[0] + UNIT / 2
            last_x = unit_origin(row, max(columns))[0] + UNIT / 2
            if net in ("bpp", "bpn"):
                drawing.hwire(M3, LANE[net], last_x, ty)
                drawing.cut(VIA3, LANE[net], ty, 0.19)
                reach.setdefault(net, []).append(ty)
                continue
            start = RING_END - 0.3 if net == "vssa" else first_x
            drawing.hwire(M3, start, right[net], ty)
            drawing.cut(VIA3, right[net], ty, 0.19)
            right.setdefault(net + "_y", []).append(ty)
            if net == "vssa":
                drawing.via(start, ty, M1, M3)
                for x in right["shields"][:-1]:
                    drawing.cut(VIA3, x, ty, 0.19)

    # top plates out along the row gaps
    for net, ly, sides, column, row in TM1_LANES:
        ux, uy = unit_origin(row, column)
        x1 = LANE[net] - 0.82 if "l" in sides else ux + STUB[0]
        x2 = right[net] + 0.82 if "r" in sides else ux + STUB[1]
        drawing.box(TM1, x1, ly - 0.82, x2, ly + 0.82)
        edge = uy + 1.0 if uy > ly else uy + UNIT - 1.0
        drawing.box(TM1, ux + STUB[0], ly, ux + STUB[1], edge)
        if "l" in sides:
            drop(drawing, LANE[net], ly)
            reach.setdefault(net, []).append(ly)
        if "r" in sides:
            drop(drawing, right[net], ly)
            right.setdefault(net + "_y", []).append(ly)

    # vssa pieces between the lane ends, tied on Metal3 to the first right shield
    for ly in TM1_SHIELDS:
        x1 = unit_origin(0, 1)[0] + STUB[1] + TM1_SPACE
        x2 = unit_origin(0, 2)[0] + STUB[0] - TM1_SPACE
        drawing.box(TM1, x1, ly - 0.82, x2, ly + 0.82)
        x = (x1 + x2) / 2
        drop(drawing, x, ly)
        drawing.cut(M4, x, ly, 0.4)
        drawing.cut(VIA3, x, ly, 0.19)
        drawing.hwire(M3, x, right["shields"][0], ly)
        drawing.cut(VIA3, right["shields"][0], ly, 0.19)
        right.setdefault("vssa_y", []).append(ly)

    # side tabs of the edge units
    for row in (1, 2):
        for column in (0, 3):
            net = TOP_NET[UNITS[row][column]]
            ux, uy = unit_origin(row, column)
            ty = uy + UNIT / 2
            if column == 0:
                drawing.box(TM1, LANE[net] - 0.82, ty - 0.82, ux + 1.0, ty + 0.82)
                drop(drawing, LANE[net], ty)
                reach.setdefault(net, []).append(ty)
            else:
                drawing.box(TM1, ux + 8.0, ty - 0.82, right[net] + 0.82, ty + 0.82)
                drop(drawing, right[net], ty)
                right.setdefault(net + "_y", []).append(ty)

    # dummies: top plate onto its own bottom plate
    for row, column in ((0, 0), (0, 3), (3, 0), (3, 3)):
        ux, uy = unit_origin(row, column)
        ty = uy + UNIT / 2
        if column == 0:
            drawing.box(M5, ux - 2.0, ty - 0.5, ux, ty + 0.5)
            drawing.box(TM1, ux - 1.9, ty - 0.82, ux + 1.0, ty + 0.82)
            drawing.cut(TOPVIA1, ux - 1.2, ty, 0.42)
        else:
            drawing.box(M5, ux + UNIT, ty - 0.5, ux + UNIT + 2.0, ty + 0.5)
            drawing.box(TM1, ux + 8.0, ty - 0.82, ux + UNIT + 1.9, ty + 0.82)
            drawing.cut(TOPVIA1, ux + UNIT + 1.2, ty, 0.42)


def drop(drawing, x, y):
    # take a TopMetal1 lane down to a Metal4 lane
    drawing.cut(TOPVIA1, x, y, 0.42)
    drawing.cut(M5, x, y, 0.64)
    drawing.cut(VIA4, x, y, 0.19)


def build(out):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("integrator1")
    drawing = Drawing(layout, top)
    reach = {}

    # place the lanes between the array and ota1 with vssa between every summing node and
    # the next lane; an output plate beside its own summing node would add to Ci1 and pull
    # alpha1 low
    array_right = ARRAY_X + 0.6 + 3 * COLUMN_PITCH + UNIT
    right_order = ["c1p", "vssa", "sump", "vssa", "sumn", "vssa", "c1n"]
    right_x = [array_right + 0.8 + PITCH * i for i in range(len(right_order))]
    right_names = ["sump", "sumn", "c1p", "c1n"]
    right = {name: x for name, x in zip(right_order, right_x) if name != "vssa"}
    right["shields"] = [x for name, x in zip(right_order, right_x) if name == "vssa"]
    right["vssa"] = right["shields"][-1]

    bottom, top_edge, vdda_y = draw_switches(drawing, reach)
    draw_array(drawing, reach, right)

    # outputs and the n-well supply under the array on Metal2
    span_right = right_x[-1] + 0.5
    o_y = {"o1p": AXIS + 0.2, "o1n": AXIS - 0.5}
    for net, y in o_y.items():
        drawing.hwire(M2, LANE[net], span_right, y)
        drawing.via(LANE[net], y, M2, M4)
        reach.setdefault(net, []).append(y)
        drawing.label(M2, span_right - 0.2, y, net)
    vdda_x = span_right + 0.6
    drawing.hwire(M2, DEVICE_X + 1.0, vdda_x, vdda_y)
    drawing.cut(VIA1, DEVICE_X + 1.0, vdda_y, 0.19)
    drawing.label(M2, vdda_x - 0.2, vdda_y, "vdda")

    # left lanes, the shields tied to the tap ring at both ends
    for x in SHIELDS:
        for y in (bottom - 1.3, top_edge + 1.3):
            drawing.via(x, y, M1, M4)
        drawing.vwire(M4, x, bottom - 1.3, top_edge + 1.3)
    for net in LANES:
        if net == "vssa":
            continue
        ys = reach.get(net, [])
        if not ys:
            continue
        low, high = min(ys), max(ys)
        if net in ("inp", "inn", "refp", "refn", "vcmi"):
            high = max(high, low + 1.0)
        drawing.vwire(M4, LANE[net], low, high)
        drawing.label(M4, LANE[net], low, net)

    # right lanes, the shields over the whole span of the others
    span = [y for net in right_names for y in right[net + "_y"]] + right["vssa_y"]
    for net in right_names:
        ys = right[net + "_y"]
        drawing.vwire(M4, right[net], min(ys), max(ys))
        drawing.label(M4, right[net], min(ys), net)
    for x in right["shields"]:
        drawing.vwire(M4, x, min(span), max(span))
    drawing.label(M1, RING_X + 0.3, bottom - 1.3, "vssa")

    # phase lines up from the bottom edge
    for i, phase in enumerate(PHASES):
        x = CHANNEL_X + PITCH * i
        drawing.vwire(M2, x, 0.3, PHASE_REACH[phase])
        drawing.label(M2, x, 0.3, phase)

    # probed inner nets
    for net in ("tpp", "tpn", "bpp", "bpn"):
        ys = reach[net]
        drawing.label(M4, LANE[net], (min(ys) + max(ys)) / 2, net)

    # ota1 to the right, joined to the lanes
    try:
        from ota1 import draw_ota1
    except ImportError:
        draw_ota1 = None
        print("integrator1: no layout/ota1.py yet, drawing the array and switches alone")
    if draw_ota1:
        ota, pins = draw_ota1(layout)
        ota_x = span_right + 1.5
        top.insert(pya.CellInstArray(ota.cell_index(), pya.Trans(um(ota_x), um(AXIS - 48.0))))

        def pin_at(name):
            layer, datatype, box = pins[name]
            return ((layer, datatype), ota_x + box.center().x / 1000,
                    AXIS - 48.0 + box.center().y / 1000)

        # summing nodes and vssa straight across on Metal3; vssa keeps above the outputs' vias
        for net, name, shift in (("sump", "inn", 0.0), ("sumn", "inp", 0.0), ("vssa", "vssa", 0.95)):
            layer, px, py = pin_at(name)
            drawing.hwire(M3, right[net], px, py + shift)
            drawing.cut(VIA3, right[net], py + shift, 0.19)
            if layer == M4:
                drawing.cut(VIA3, px, py + shift, 0.19)

        # outputs and vdda along Metal4 to their pin heights
        for net, name, x, y in (("o1p", "outp", span_right, o_y["o1p"]),
                                ("o1n", "outn", span_right, o_y["o1n"]),
                                ("vdda", "vdda", vdda_x, vdda_y)):
            layer, px, py = pin_at(name)
            drawing.via(x, y, M2, M4)
            drawing.vwire(M4, x, y, py)
            drawing.hwire(M3, x, px, py)
            drawing.cut(VIA3, x, py, 0.19)
            if layer == M4:
                drawing.cut(VIA3, px, py, 0.19)

        names = {"outp": "o1p", "outn": "o1n", "inp": "sumn", "inn": "sump"}
        for pin, (layer, datatype, box) in pins.items():
            if pin in ("cm", "ap", "an", "bp", "bn", "xp", "xn"):
                name = "xota_" + pin
            else:
                name = names.get(pin, pin)
            drawing.label((layer, datatype), ota_x + box.center().x / 1000,
                          AXIS - 48.0 + box.center().y / 1000, name)

    layout.write(out)
    print("integrator1: wrote %s, %.1f x %.1f um" % (out, top.bbox().width() / 1000, top.bbox().height() / 1000))


build(globals().get("out", "build/layout/integrator1.gds"))
