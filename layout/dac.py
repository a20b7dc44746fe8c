import sys

import klayout.db as db

import drawing
from drawing import snap

# array pitch, mim side and the strip of switches and drivers above the array
PITCH = 13.0
SIDE = 9.8
MIM_X = 1.6            # unit's left edge in its column
GAP = 4.0              # between mim rows: 1.34 clearance, 1.32 shield, 1.34 clearance
COLUMNS = 16           # 14 units with a dummy column at each end
STRIP = SIDE + GAP + SIDE + 1.6
SD = 0.29              # contacted source/drain length
WIRE = 0.2             # m2 track width

layout = db.Layout()
layout.dbu = 0.001


class Canvas(drawing.Canvas):
    def __init__(self, name):
        super().__init__(layout, name)

    def wire(self, layer, points, width=WIRE):
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via1(self, x, y, along_x=True):
        # the 0.085 end enclosure lies along the wire the via lands on
        long_x, long_y = (0.16, 0.13) if along_x else (0.13, 0.16)
        self.square("via1", x, y, 0.15)
        for metal in ("m1", "m2"):
            self.rect(metal, x - long_x, y - long_y, x + long_x, y + long_y)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("m2", x, y, 0.37)
        self.square("m3", x, y, 0.37)

    def stack(self, x, y, along_x=True):
        self.via1(x, y, along_x)
        self.via2(x, y)

    def cuts(self, layer, x1, y1, x2, y2, size, pitch):
        counts = []
        for start, stop in ((x1, x2), (y1, y2)):
            count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
            first = snap((start + stop - (count - 1) * pitch - size) / 2)
            counts.append([first + n * pitch for n in range(count)])
        for x in counts[0]:
            for y in counts[1]:
                self.rect(layer, x, y, x + size, y + size)

    def contacts(self, x1, y1, x2, y2):
        along_x = x2 - x1 > y2 - y1
        if along_x:
            self.cuts("licon", x1 + 0.04, y1, x2 - 0.04, y2, 0.17, 0.34)
            self.rect("li", x1 - 0.04, y1, x2 + 0.04, y2)
            self.cuts("mcon", x1 + 0.03, y1, x2 - 0.03, y2, 0.17, 0.36)
        else:
            self.cuts("licon", x1, y1 + 0.04, x2, y2 - 0.04, 0.17, 0.34)
            self.rect("li", x1, y1 - 0.04, x2, y2 + 0.04)
            self.cuts("mcon", x1, y1 + 0.03, x2, y2 - 0.03, 0.17, 0.36)

    def fet(self, x0, y0, w, l, gates=1, across=False, pad=1, extra=None):
        # u runs along the channel, v along the width; across turns the gates to run along x
        extra = extra or [0.0] * gates

        def box(layer, u1, v1, u2, v2):
            if across:
                self.rect(layer, x0 + v1, y0 + u1, x0 + v2, y0 + u2)
            else:
                self.rect(layer, x0 + u1, y0 + v1, x0 + u2, y0 + v2)

        def side(a, b):
            return (a, b) if pad >= 0 else (w - b, w - a)

        length = (gates + 1) * SD + gates * l
        box("diff", 0, 0, length, w)
        for n in range(gates + 1):
            a = n * (SD + l)
            if n == 0:
                centre = a + SD - 0.14
            elif n == gates:
                centre = a + 0.14
            else:
                centre = a + SD / 2
            u1, u2 = centre - 0.085, centre + 0.085
            if across:
                self.contacts(x0, y0 + u1, x0 + w, y0 + u2)
            else:
                self.contacts(x0 + u1, y0, x0 + u2, y0 + w)
            box("m1", centre - 0.145, 0, centre + 0.145, w)

        if pad == 0:
            return
        npc_u, npc_v = [], []
        for n in range(gates):
            g1 = SD + n * (SD + l)
            g2 = g1 + l
            centre = (g1 + g2) / 2
            e = extra[n]
            v1, v2 = side(-0.13, w + 0.22 + e)
            box("poly", g1, v1, g2, v2)
            half = max(l, 0.27) / 2
            head = side(w + 0.22 + e, w + 0.55 + e)
            cut = side(w + 0.30 + e, w + 0.47 + e)
            box("poly", centre - half, head[0], centre + half, head[1])
            box("li", centre - 0.085, head[0], centre + 0.085, head[1])
            box("licon", centre - 0.085, cut[0], centre + 0.085, cut[1])
            box("mcon", centre - 0.085, cut[0], centre + 0.085, cut[1])
            metal = side(w + 0.215 + e, w + 0.555 + e)
            box("m1", centre - 0.13, metal[0], centre + 0.13, metal[1])
            npc_u += [centre - 0.185, centre + 0.185]
            npc_v += list(side(w + 0.20 + e, w + 0.57 + e))
        box("npc", min(npc_u), min(npc_v), max(npc_u), max(npc_v))

    def tap(self, x1, y1, x2, y2, implant):
        self.rect("tap", x1, y1, x2, y2)
        self.rect(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.cuts("licon", x1 + 0.06, y1, x2 - 0.06, y2, 0.17, 0.34)
        self.cuts("mcon", x1 + 0.06, y1, x2 - 0.06, y2, 0.17, 0.36)
        self.rect("li", x1, y1 + 0.04, x2, y2 - 0.04)


# strip rows, in um above the bottom of the strip
BUS = {"p1": 0.25, "p2": 0.95, "vinp": 1.7, "vinn": 2.5, "vrefp": 3.3, "vrefn": 4.1, "p2_b": 4.85, "p1_b": 5.55}
BUS_WIDTH = {"p1": 0.4, "p2": 0.4, "vinp": 0.5, "vinn": 0.5, "vrefp": 0.5, "vrefn": 0.5, "p2_b": 0.4, "p1_b": 0.4}
RAIL_LOW = (0.15, 0.66)
RAIL_VDDD = (8.05, 8.56)
RAIL_HIGH = (11.55, 12.06)
WELL = (3.51, 10.3)
LOGIC_P = 9.0
LOGIC_N = 10.84
GATE_PAD = 10.34
INNER = 9.4
OUTER = 11.05
BIT = 12.6

# top-plate switches, in um from the right end of the array
AXIS = SIDE / 2                      # the negative switches mirror the positive ones about it
SUM_PAD, SUM_Y = 28.6, 12.34
STRIP_X, STRIP_Y = (1.6, 38.2), 12.95
EDGE = 44.6
PHASE_X = {"p1e": -1.9, "p2e": -2.6, "p2e_b": -3.3, "p1e_b": -4.0}  # lowest wire to the inner column


def gate_pad(canvas, x, y, poly_x1, poly_x2):
    canvas.rect("poly", min(x - 0.135, poly_x1), y - 0.165, max(x + 0.135, poly_x2), y + 0.165)
    canvas.square("licon", x, y, 0.17)
    canvas.square("mcon", x, y, 0.17)
    canvas.rect("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    canvas.rect("m1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)
    canvas.square("npc", x, y, 0.37)


def inverter(canvas, x0):
    canvas.fet(x0, LOGIC_P, 0.84, 0.15, pad=0)
    canvas.fet(x0, LOGIC_N, 0.42, 0.15, pad=0)
    canvas.rect("poly", x0 + 0.29, LOGIC_P - 0.13, x0 + 0.44, LOGIC_N + 0.55)
    gate_pad(canvas, x0 + 0.15, GATE_PAD, x0 + 0.29, x0 + 0.44)
    canvas.rect("m1", x0 + 0.005, RAIL_VDDD[1] - 0.05, x0 + 0.295, LOGIC_P)
    canvas.rect("m1", x0 + 0.005, LOGIC_N + 0.42, x0 + 0.295, RAIL_HIGH[0] + 0.05)
    canvas.rect("m1", x0 + 0.435, LOGIC_P, x0 + 0.725, LOGIC_N + 0.42)
    return x0 + 0.15, x0 + 0.58


def tile(name, positive):
    t = Canvas(name)

    # sampling, phase and reference gates
    t.fet(0.8, 1.0, 6.0, 0.15, across=True, pad=-1)
    t.fet(9.0, 1.0, 2.0, 0.15, across=True)
    t.fet(9.0, 2.0, 2.0, 0.15, gates=2, across=True, extra=[0.5, 0.0])
    t.fet(0.3, 3.8, 12.0, 0.35, across=True)
    t.fet(4.5, 5.0, 8.0, 0.35, across=True, pad=-1)
    t.fet(4.5, 6.2, 8.0, 0.35, gates=2, across=True, pad=-1, extra=[0.0, 0.5])
    t.rect("m1", 6.0, 1.44, 10.0, 1.725)
    t.rect("m1", 4.5, 4.435, 12.3, 5.295)

    # phases, inputs and references from the buses
    vin = "vinp" if positive else "vinn"
    for x, y_bus, y_device in ((0.415, "p1", 1.365), (11.385, "p2", 1.365), (12.685, "p1_b", 4.265),
                               (4.115, "p2_b", 5.465)):
        t.wire("m2", [(x, BUS[y_bus]), (x, y_device)], 0.37)
        t.via1(x, y_device)
        t.via2(x, BUS[y_bus])
    for x, y_bus, ys in ((2.0, vin, (1.15, 3.95)), (9.5, "vrefp", (2.15, 6.35)), (10.5, "vrefn", (3.02, 7.62))):
        t.wire("m2", [(x, ys[0]), (x, ys[1])])
        for y in ys:
            t.via1(x, y)
        t.via2(x, BUS[y_bus])

    # bottom plate and reference select
    t.wire("m2", [(7.6, 0.0), (7.6, 4.58)])
    t.via1(7.6, 1.58)
    t.via1(7.6, 4.58)
    t.wire("m2", [(10.0, 1.15), (10.0, 6.985)])
    for y in (1.15, 2.585, 5.785, 6.985):
        t.via1(10.0, y)

    # bit and its complement to the reference gates
    # The vrefp gates take bit on the positive side and bit_b on the negative side.
    bit_in, bit_out = inverter(t, 7.0)
    t.wire("m2", [(4.115, 6.665), (4.115, INNER), (11.385, INNER), (11.385, 2.805)])
    t.wire("m2", [(3.615, 7.305), (3.615, OUTER), (11.885, OUTER), (11.885, 2.365)])
    for x, y in ((4.115, 6.665), (11.385, 2.805), (3.615, 7.305), (11.885, 2.365)):
        t.via1(x, y)
    t.via1(bit_in, GATE_PAD, along_x=False)
    t.wire("m2", [(bit_in, GATE_PAD), (bit_in, OUTER if positive else INNER)])
    t.via1(bit_out, INNER if positive else OUTER, along_x=False)
    port = OUTER if positive else INNER
    t.via2(5.0, port)
    t.wire("m3", [(5.0, port), (5.0, BIT)], 0.4)
    return t


def mim(name):
    cap = Canvas(name)
    cap.mim(0.0, 0.0, SIDE)
    return cap


def top_switches(name):
    # reset and share gates of the positive top plate
    g = Canvas(name)
    g.fet(2.2, 11.66, 8.0, 0.15, across=True, pad=-1)
    g.fet(11.8, 11.66, 16.0, 0.15, across=True, pad=-1)
    g.fet(29.5, 11.66, 4.0, 0.35, across=True)
    g.fet(35, 11.66, 2.0, 0.35, across=True)
    g.rect("nsdm", 2.075, 11.535, 27.925, 12.515)
    g.rect("psdm", 29.375, 11.535, 37.125, 12.715)
    g.rect("lvtn", 1.5, 11.48, 38, 12.77)

    # top plate from the m4 bus down to the drains
    g.rect("m4", 0.3, 11.4, 1.3, 12.2)
    for metal in ("m3", "m2"):
        g.rect(metal, 0.3, 11.4, 1.3, 12.2)
    for cut in ("via3", "via2"):
        g.cuts(cut, 0.4, 11.5, 1.2, 12.1, 0.2, 0.4)
    g.wire("m2", [(1, 11.81), (37, 11.81)])
    for x in (3, 5, 7.5, 9.5, 12.5, 15, 17.5, 20, 22.5, 25, 27.3, 30, 32, 35.5, 36.5):
        g.via1(x, 11.81)

    # summing node, leaving on m4 to the right edge under no clock wire
    g.rect("m1", 27.6, 12.095, 29.7, 12.585)
    g.via1(SUM_PAD, SUM_Y)
    g.via2(SUM_PAD, SUM_Y)
    g.via("via3", SUM_PAD, SUM_Y, 1, 1)
    g.square("m3", SUM_PAD, SUM_Y, 0.5)
    g.wire("m4", [(SUM_PAD, SUM_Y), (EDGE, SUM_Y)], 0.4)

    # grounded strip between the phase wires and the summing node, dropped to the tap rail at the axis
    g.wire("m2", [(STRIP_X[0], STRIP_Y), (STRIP_X[1], STRIP_Y)])
    g.via2(STRIP_X[1], STRIP_Y)
    g.wire("m3", [(STRIP_X[1], STRIP_Y), (STRIP_X[1], AXIS)], 0.4)
    g.via2(STRIP_X[1], AXIS)

    # reference through the reset gates
    for x, y in ((6.2, 12.24), (36, 12.44)):
        g.stack(x, y)
        g.wire("m3", [(x, y), (x, 15.4)], 0.4)
    g.wire("m3", [(6.2, 15.4), (39, 15.4)], 0.4)

    # phases from m2 columns left of the switches, which meet their mirror images at the axis
    for (x, y_pad, y_line), x_line in zip(((1.815, 12.025, 13.5), (11.415, 12.025, 14.0),
                                           (33.885, 12.125, 14.5), (37.385, 12.125, 15.0)),
                                          PHASE_X.values()):
        g.rect("m1", x - 0.13, y_pad - 0.13, x + 0.13, y_line + 0.16)
        g.via1(x, y_line, along_x=False)
        g.wire("m2", [(x, y_line), (x_line, y_line), (x_line, AXIS)], 0.3)
    return g


def build():
    top = Canvas("dac")
    cap = mim("dac_mim")
    tiles = {True: tile("dac_unit_p", True), False: tile("dac_unit_n", False)}
    row = SIDE + GAP
    right = PITCH * COLUMNS

    # capacitor array, units in columns 1 to 14, positive and negative alternating
    for column in range(COLUMNS):
        x = PITCH * column
        for level in (-1, 0, 1):
            top.place(cap, x + MIM_X, level * row)
        if column in (0, COLUMNS - 1):
            continue
        positive = column % 2 == 1
        top.place(tiles[positive], x, STRIP)
        top.rect("m3", x + 7.2, SIDE, x + 8.0, SIDE + 0.65)
        top.rect("m2", x + 7.2, SIDE + 0.19, x + 8.0, SIDE + 0.57)
        top.via2(x + 7.4, SIDE + 0.38)
        top.via2(x + 7.8, SIDE + 0.38)
        top.wire("m2", [(x + 7.6, SIDE + 0.38), (x + 7.6, STRIP + 0.1)])
        if positive:
            top.rect("m4", x + 3.0, SIDE - 0.2, x + 4.2, SIDE + 2.4)
        else:
            top.rect("m4", x + 3.0, -2.4, x + 4.2, 0.2)

    # dummies, both plates on vss
    for level in (-1, 1):
        y = level * row
        for column in range(COLUMNS - 1):
            near, far = PITCH * column + MIM_X + SIDE, PITCH * (column + 1) + MIM_X
            top.rect("m3", near, y + 3.9, far, y + 5.9)
            top.rect("m4", near - 0.2, y + 3.9, far + 0.2, y + 5.9)
            top.cuts("via3", near + 0.5, y + 4.1, far - 0.5, y + 5.7, 0.2, 0.4)
    for column in (0, COLUMNS - 1):
        x = PITCH * column
        top.rect("m3", x + 5.5, -GAP, x + 7.5, 0.0)
        top.rect("m3", x + 5.5, SIDE, x + 7.5, SIDE + GAP)
        top.rect("m4", x + 5.6, SIDE - 0.2, x + 7.4, SIDE + 1.1)
        top.cuts("via3", x + 5.7, SIDE + 0.2, x + 7.3, SIDE + 1.0, 0.2, 0.4)
    top.rect("m3", 5.5, 2 * SIDE + GAP, 7.5, STRIP + 0.75)
    for cut in ("via1", "via2"):
        top.via(cut, 6.5, STRIP + sum(RAIL_LOW) / 2)

    # top plate buses over grounded m3, equal in length
    for y in (SIDE + GAP / 2, -GAP / 2):
        top.rect("m3", 5.5, y - 0.66, right - 0.1, y + 0.66)
        top.rect("m4", 16.0, y - 0.4, right + 1.3, y + 0.4)

    # strip rails, wells and implants
    x1, x2 = PITCH, PITCH * (COLUMNS - 1)
    s = STRIP
    top.rect("m1", 1.0, s + RAIL_LOW[0], right + 44.2, s + RAIL_LOW[1])
    top.rect("m1", 1.0, s + RAIL_VDDD[0], right + 44.2, s + RAIL_VDDD[1])
    top.rect("m1", 1.0, s + RAIL_HIGH[0], x2 + 2.0, s + RAIL_HIGH[1])
    top.tap(x1 + 0.2, s + RAIL_LOW[0] + 0.05, x2 - 0.2, s + RAIL_LOW[1] - 0.05, "psdm")
    top.tap(x1 + 0.2, s + RAIL_VDDD[0] + 0.05, x2 - 0.2, s + RAIL_VDDD[1] - 0.05, "nsdm")
    top.tap(x1 + 0.2, s + RAIL_HIGH[0] + 0.05, x2 - 0.2, s + RAIL_HIGH[1] - 0.05, "psdm")
    top.rect("nwell", x1 - 0.1, s + WELL[0], x2 + 0.1, s + WELL[1])
    top.rect("lvtn", x1 + 0.1, s + 0.82, x2 - 0.3, s + 7.95)
    top.rect("nsdm", x1 + 0.5, s + 0.875, x2 - 0.5, s + 3.295)
    top.rect("psdm", x1, s + 3.675, x2, s + 7.895)
    top.rect("psdm", x1, s + LOGIC_P - 0.125, x2, s + LOGIC_P + 0.965)
    top.rect("nsdm", x1, s + LOGIC_N - 0.125, x2, s + LOGIC_N + 0.545)
    for x in (3.0, x2 + 1.5):
        top.wire("m2", [(x, s + sum(RAIL_LOW) / 2), (x, s + sum(RAIL_HIGH) / 2)], drawing.POWER_BUS)
        top.via("via1", x, s + sum(RAIL_LOW) / 2)
        top.via("via1", x, s + sum(RAIL_HIGH) / 2)

    # buses along the strip
    for name, y in BUS.items():
        end = right + 39.2 if name == "vrefn" else x2 + 0.5
        top.rect("m3", x1, s + y - BUS_WIDTH[name] / 2, end, s + y + BUS_WIDTH[name] / 2)
        top.label("m3", name, x1 + 0.5, s + y)
    for k in range((COLUMNS - 2) // 2):
        left = PITCH * (1 + 2 * k) + 5.0
        top.rect("m3", left - 0.2, s + BIT - 0.2, left + PITCH + 0.2, s + BIT + 0.2)
        top.label("m3", f"b{k}", left + PITCH / 2, s + BIT)
    top.label("m1", "vss", 2.0, s + sum(RAIL_LOW) / 2)
    top.label("m1", "vddd", 2.0, s + sum(RAIL_VDDD) / 2)

    # reset and share gates, the negative side mirrored about the array centre
    switches = top_switches("dac_top_switches")
    top.place(switches, right)
    top.place(switches, right, SIDE, mirror=True)
    top.label("m4", "sump", right + EDGE - 0.3, SUM_Y)
    top.label("m4", "sumn", right + EDGE - 0.3, SIDE - SUM_Y)
    top.rect("nwell", right + 28.5, -3.2, right + 38.2, 13.0)
    top.tap(right + 2.2, 4.7, right + 27.6, 5.11, "psdm")
    top.tap(right + 29.2, 4.7, right + 37.3, 5.11, "nsdm")
    top.rect("m1", right + 2.2, 4.65, right + 27.6, 5.16)
    top.rect("m1", right + 29.2, 4.65, right + 44, 5.16)
    top.wire("m2", [(right + 3, AXIS), (right + 43, AXIS)])
    # the supply risers reach as far below the axis as the negative exit, so that both summing
    # nodes cross them alike
    low = SIDE - SUM_Y - 1.0
    top.wire("m2", [(right + 43, low), (right + 43, s + sum(RAIL_LOW) / 2)], drawing.POWER_BUS)
    for n in range(7):
        top.via("via1", right + 3 + 4 * n, AXIS)
    top.via("via1", right + 43, s + sum(RAIL_LOW) / 2)
    top.wire("m2", [(right + 44, low), (right + 44, s + sum(RAIL_VDDD) / 2)], drawing.POWER_BUS)
    top.via("via1", right + 44, AXIS)
    top.via("via1", right + 44, s + sum(RAIL_VDDD) / 2)
    top.wire("m3", [(right + 39, SIDE - 15.4), (right + 39, s + BUS["vrefn"])], 0.4)
    for name, x in PHASE_X.items():
        top.label("m2", name, right + x, AXIS)
    return top


if __name__ == "__main__":
    build()
    layout.write(sys.argv[1])
