import math
import sys

import klayout.db as db

# device sizes (total w, l in um), as in circuit/ota1.spice
TAIL = (108.0, 1.0)
SOURCE = (54.0, 1.0)
PCASCODE = (30.0, 0.5)
INPUT = (140.0, 0.8)
NCASCODE = (10.0, 0.5)
FOLD = (38.0, 3.0)
SWITCH_N = (0.42, 0.15)
SWITCH_P = (1.0, 0.35)

# mim sides in um
SENSE = 14.0
REFRESH = 7.0

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

FOLD_FINGER_MAX = 25.0  # taller fingers put mid-row n-diff more than 15 um from a tap (LU.2)
SD = 0.7          # contacted source/drain length
HEAD = 0.63       # poly beyond diffusion up to the far edge of a gate contact
CLEAR = 0.5       # device to guard ring
RING = 0.41       # guard ring width
LANE = 0.4        # m3 lane width
BUS = 0.4         # m2 bus width
JOIN = 1.4        # room inside the input ring for the gate joins

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ota1")
layer_index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer_index[layer]).insert(box)
    return box


def label(metal, text, x, y):
    top.shapes(layout.layer(*LABELS[metal])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def spread(start, stop, size, pitch, margin):
    count = max(1, int((stop - start - 2 * margin - size) / pitch + 1e-6) + 1)
    first = (start + stop - (count - 1) * pitch - size) / 2
    return [first + n * pitch for n in range(count)]


def cuts(layer, x1, y1, x2, y2, size, pitch, margin=0.0):
    for x in spread(x1, x2, size, pitch, margin):
        for y in spread(y1, y2, size, pitch, margin):
            rect(layer, x, y, x + size, y + size)


def hline(metal, y, x1, x2, width):
    return rect(metal, x1, y - width / 2, x2, y + width / 2)


def wire(metal, y, xa, xb, width=BUS):
    return hline(metal, y, min(xa, xb) - 0.25, max(xa, xb) + 0.25, width)


def vline(metal, x, y1, y2, width):
    return rect(metal, x - width / 2, y1, x + width / 2, y2)


def strap(xc, y1, y2):
    cuts("licon", xc - 0.085, y1, xc + 0.085, y2, 0.17, 0.36, 0.12)
    rect("li", xc - 0.085, y1, xc + 0.085, y2)
    cuts("mcon", xc - 0.085, y1, xc + 0.085, y2, 0.17, 0.36, 0.12)
    rect("m1", xc - 0.16, y1, xc + 0.16, y2)


def gate_contact(x1, x2, y, length):
    """Poly pad, contacts and li of one gate; y is the pad edge nearest the diffusion."""
    width = max(x2 - x1, 0.27)
    xc = (x1 + x2) / 2
    sign = 1 if length > 0 else -1
    near, far = y, y + sign * 0.33
    rect("poly", xc - width / 2, near, xc + width / 2, far)
    lo, hi = sorted((near + sign * 0.08, far - sign * 0.08))
    count = max(1, int((width - 0.1 - 0.17) / 0.36 + 1e-6) + 1)
    span = (count - 1) * 0.36 + 0.17
    first = xc - span / 2
    for n in range(count):
        rect("licon", first + n * 0.36, lo, first + n * 0.36 + 0.17, hi)
        rect("mcon", first + n * 0.36, lo, first + n * 0.36 + 0.17, hi)
    rect("npc", first - 0.1, lo - 0.1, first + span + 0.1, hi + 0.1)
    rect("li", first - 0.08, lo - 0.04, first + span + 0.08, hi + 0.04)
    return min(xc - width / 2, first - 0.08), max(xc + width / 2, first + span + 0.08)


class Row:
    def __init__(self, islands, width, length, kind, lvt, heads, dummy_side, sd=SD, gap=0.5, x_center=0.0):
        self.islands, self.w, self.l = islands, width, length
        self.kind, self.lvt, self.heads, self.dummy_side = kind, lvt, heads, dummy_side
        self.sd, self.gap = sd, gap
        lengths = [sum(sd if n % 2 == 0 else length for n in range(len(island))) for island in islands]
        self.width = sum(lengths) + gap * (len(islands) - 1)
        self.x1 = x_center - self.width / 2
        self.x2 = self.x1 + self.width
        self.below = HEAD if dummy_side == "bottom" or {"bottom", "both"} & set(heads.values()) else 0.15
        self.above = HEAD if dummy_side == "top" or {"top", "both"} & set(heads.values()) else 0.15

    def place(self, y0):
        self.y0, self.y1 = y0, y0 + self.w
        self.bottom, self.top = y0 - self.below, self.y1 + self.above
        self.straps, self.gates, self.bars = [], [], {}
        x = self.x1
        implant = "nsdm" if self.kind == "n" else "psdm"
        for island in self.islands:
            start = x
            for n, token in enumerate(island):
                if n % 2 == 0:
                    self.straps.append((token, x + self.sd / 2))
                    x += self.sd
                else:
                    self.gates.append((token, x, x + self.l))
                    x += self.l
            rect("diff", start, self.y0, x, self.y1)
            x += self.gap
        rect(implant, self.x1 - 0.125, self.y0 - 0.125, self.x2 + 0.125, self.y1 + 0.125)
        if self.lvt:
            rect("lvtn", self.x1 - 0.18, self.y0 - 0.18, self.x2 + 0.18, self.y1 + 0.18)
        for _, xc in self.straps:
            strap(xc, self.y0, self.y1)

        for side in ("top", "bottom"):
            edge = self.y1 + 0.30 if side == "top" else self.y0 - 0.30
            sign = 1 if side == "top" else -1
            run = []
            for net, gx1, gx2 in self.gates:
                if net == "dummy" or self.heads.get(net) not in (side, "both"):
                    continue
                if run and run[-1][0] != net:
                    self._bar(run, side, edge, sign)
                    run = []
                run.append((net, gx1, gx2))
            if run:
                self._bar(run, side, edge, sign)
        for net, gx1, gx2 in self.gates:
            y_poly1 = self.y0 - (HEAD if self._has_head(net, "bottom") else 0.15)
            y_poly2 = self.y1 + (HEAD if self._has_head(net, "top") else 0.15)
            rect("poly", gx1, y_poly1, gx2, y_poly2)
            if net == "dummy":
                self._dummy(gx1, gx2)

    def _has_head(self, net, side):
        if net == "dummy":
            return self.dummy_side == side
        return self.heads.get(net) in (side, "both")

    def _bar(self, run, side, edge, sign):
        spans = [gate_contact(gx1, gx2, edge, sign) for _, gx1, gx2 in run]
        x1, x2 = spans[0][0], spans[-1][1]
        lo, hi = sorted((edge, edge + sign * 0.33))
        rect("li", x1, lo + 0.04, x2, hi - 0.04)
        rect("m1", x1, lo, x2, hi)
        if len(run) > 1:
            rect("npc", x1 - 0.02, lo - 0.02, x2 + 0.02, hi + 0.02)
        self.bars.setdefault((run[0][0], side), []).append((x1, x2, (lo + hi) / 2))

    def _dummy(self, gx1, gx2):
        side = self.dummy_side
        edge = self.y1 + 0.30 if side == "top" else self.y0 - 0.30
        sign = 1 if side == "top" else -1
        gate_contact(gx1, gx2, edge, sign)
        lo, hi = sorted((edge, edge + sign * 0.33))
        left = gx1 - self.sd / 2
        right = gx2 + self.sd / 2
        rect("m1", left - 0.16, lo, right + 0.16, hi)
        for xc in (left, right):
            if side == "top":
                rect("m1", xc - 0.16, self.y1 - 0.1, xc + 0.16, hi)
            else:
                rect("m1", xc - 0.16, lo, xc + 0.16, self.y0 + 0.1)

    def xs(self, net):
        return [xc for name, xc in self.straps if name == net]

    def bus(self, net, y, x1=None, x2=None, width=BUS):
        """m2 bus across the row with vias down to every strap of the net under it."""
        found = self.xs(net)
        x1 = min(found) - 0.2 if x1 is None else x1
        x2 = max(found) + 0.2 if x2 is None else x2
        hline("m2", y, x1, x2, width)
        for xc in found:
            if x1 <= xc <= x2:
                via1(xc, y)

    def gate_x(self, net, which):
        return [(gx1 + gx2) / 2 for name, gx1, gx2 in self.gates if name == net][which]

    def bar_y(self, net, side):
        return self.bars[(net, side)][0][2]


def ring(x1, y1, x2, y2, kind):
    """Tap ring outside the box x1..x2, y1..y2; returns its outer box."""
    ox1, oy1, ox2, oy2 = x1 - RING, y1 - RING, x2 + RING, y2 + RING
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(ox1, oy1, ox2, y1), (ox1, y2, ox2, oy2), (ox1, y1, x1, y2), (x2, y1, ox2, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        rect("tap", sx1, sy1, sx2, sy2)
        rect("li", sx1, sy1, sx2, sy2)
        rect("m1", sx1, sy1, sx2, sy2)
    for sx1, sy1, sx2, sy2 in sides[:2]:
        cuts("licon", sx1 + 0.2, sy1, sx2 - 0.2, sy2, 0.17, 0.5)
        cuts("mcon", sx1 + 0.2, sy1, sx2 - 0.2, sy2, 0.17, 0.5)
    for sx1, sy1, sx2, sy2 in sides[2:]:
        cuts("licon", sx1, sy1 + 0.2, sx2, sy2 - 0.2, 0.17, 0.5)
        cuts("mcon", sx1, sy1 + 0.2, sx2, sy2 - 0.2, 0.17, 0.5)
    rect(implant, ox1 - 0.125, oy1 - 0.125, ox2 + 0.125, y1 + 0.125)
    rect(implant, ox1 - 0.125, y2 - 0.125, ox2 + 0.125, oy2 + 0.125)
    rect(implant, ox1 - 0.125, y1, x1 + 0.125, y2)
    rect(implant, x2 - 0.125, y1, ox2 + 0.125, y2)
    return ox1, oy1, ox2, oy2


def mim(x1, y1, side):
    """cap_mim_m3_1: capm on the m3 bottom plate, m4 top plate through via3."""
    rect("capm", x1, y1, x1 + side, y1 + side)
    rect("m3", x1 - 0.2, y1 - 0.2, x1 + side + 0.2, y1 + side + 0.2)
    rect("m4", x1 + 0.2, y1 + 0.2, x1 + side - 0.2, y1 + side - 0.2)
    cuts("via3", x1 + 0.4, y1 + 0.4, x1 + side - 0.4, y1 + side - 0.4, 0.2, 0.8)


def pair_row(width, length, kind, lvt, a, b, gate, rail):
    """Two devices that share no node, in ABBA order, with a dummy island at each end."""
    (a_drain, a_source), (b_drain, b_source) = a, b
    islands = [[rail, "dummy", rail], [a_source, gate, a_drain], [b_source, gate, b_drain, gate, b_source],
               [a_drain, gate, a_source], [rail, "dummy", rail]]
    return Row(islands, width, length, kind, lvt, {gate: "top"}, "bottom")


def via1(x, y):
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def pad12(x, y):
    rect("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    via1(x, y)
    rect("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via2(x, y):
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via3(x, y):
    rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("m4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def lane(x, ys):
    vline("m3", x, min(ys) - 0.2, max(ys) + 0.2, LANE)


def tie(row, inner_x1, inner_x2, y):
    """m1 from the outer rail straps of a row to its guard ring."""
    (_, first), (_, last) = row.straps[0], row.straps[-1]
    rect("m1", inner_x1 - 0.1, y - 0.2, first, y + 0.2)
    rect("m1", last, y - 0.2, inner_x2 + 0.1, y + 0.2)


# device rows
source_w = SOURCE[0] / 2
tail_fingers = round(TAIL[0] / source_w)
assert tail_fingers % 4 == 0 and abs(tail_fingers * source_w - TAIL[0]) < 1e-6
half_tail = ["vdda"] + ["vbp", "tail", "vbp", "vdda"] * (tail_fingers // 4)
p1 = Row([half_tail + ["dummy", "vdda"],
          ["srcn", "vbp", "vdda", "vbp", "srcp", "vbp", "vdda", "vbp", "srcn"],
          ["vdda", "dummy"] + half_tail[::-1]],
         source_w, SOURCE[1], "p", True, {"vbp": "top"}, "bottom")
p2 = pair_row(PCASCODE[0] / 2, PCASCODE[1], "p", True, ("outn", "srcn"), ("outp", "srcp"), "vbpc", "vdda")
quad = [["tail", "dummy", "tail", "inp", "foldn", "inp", "tail", "inn", "foldp", "inn", "tail", "dummy", "tail"]]
i1 = Row(quad, INPUT[0] / 4, INPUT[1], "p", True, {"inp": "both", "inn": "both"}, "top")
i2 = Row([quad[0][::-1]], INPUT[0] / 4, INPUT[1], "p", True, {"inp": "both", "inn": "both"}, "bottom")
# the outer device of an abba row carries the longer bus, so the n side is outer in p2 and the p side in n1
n1 = pair_row(NCASCODE[0] / 2, NCASCODE[1], "n", True, ("outp", "foldp"), ("outn", "foldn"), "vbnc", "vss")
fold_units = math.ceil(FOLD[0] / (2 * FOLD_FINGER_MAX))
n2 = Row([["vss", "dummy", "vss"],
          ["foldn"] + ["cmfbgate", "vss", "cmfbgate", "foldp", "cmfbgate", "vss", "cmfbgate", "foldn"] * fold_units,
          ["vss", "dummy", "vss"]], FOLD[0] / (2 * fold_units), FOLD[1], "n", False, {"cmfbgate": "top"}, "bottom")

# nmos folding sources and cascodes
n_half = max(n1.width, n2.width) / 2 + CLEAR
n2.place(RING + CLEAR + n2.below)
n2_ring = ring(-n_half, n2.bottom - CLEAR, n_half, n2.top + CLEAR, "p")
n1.place(n2_ring[3] + CLEAR + n1.below)
n1_ring = ring(-n_half, n2_ring[3], n_half, n1.top + CLEAR, "p")

# input pair, cross-quad in its own well on tail
i_half = max(i1.width, i2.width) / 2 + CLEAR
i_well = n1_ring[3] + 0.6
i2.place(i_well + 0.18 + RING + JOIN + i2.below)
i1.place(i2.top + 0.6 + i1.below)
i_ring = ring(-i_half, i_well + 0.18 + RING, i_half, i1.top + JOIN, "n")
rect("nwell", i_ring[0] - 0.18, i_well, i_ring[2] + 0.18, i_ring[3] + 0.18)

# pmos sources, tail and cascodes
p_half = max(p1.width, p2.width) / 2 + CLEAR
p_well = i_ring[3] + 0.18 + 1.5
p2.place(p_well + 0.18 + RING + CLEAR + p2.below)
p2_ring = ring(-p_half, p2.bottom - CLEAR, p_half, p2.top + CLEAR, "n")
p1.place(p2_ring[3] + CLEAR + p1.below)
p1_ring = ring(-p_half, p2_ring[3], p_half, p1.top + CLEAR, "n")
rect("nwell", p1_ring[0] - 0.18, p_well, p1_ring[2] + 0.18, p1_ring[3] + 0.18)

x_fold = i_ring[2] + 0.18 + 0.6
x_out = x_fold + LANE + 0.4
y_gap = (i_ring[3] + 0.18 + p_well) / 2
ring_x = {"n": n_half + RING / 2, "i": i_half + RING / 2, "p": p_half + RING / 2}

# row buses
p1_y = {net: p1.y0 + share * p1.w for net, share in (("vdda", 0.2), ("srcn", 0.4), ("srcp", 0.6), ("tail", 0.8))}
p1.bus("vdda", p1_y["vdda"], -ring_x["p"] - 0.2, ring_x["p"] + 0.2)
p1.bus("srcn", p1_y["srcn"], min(p2.xs("srcn")) - 0.2, max(p2.xs("srcn")) + 0.2)
p1.bus("srcp", p1_y["srcp"], min(p2.xs("srcp")) - 0.2, max(p2.xs("srcp")) + 0.2)
for sign in (-1, 1):
    xs = [x for x in p1.xs("tail") if x * sign > 0] + [sign * x_fold]
    p1.bus("tail", p1_y["tail"], min(xs) - 0.2, max(xs) + 0.2)
p2_y = {net: p2.y0 + share * p2.w for net, share in (("srcn", 0.2), ("srcp", 0.4), ("outn", 0.6), ("outp", 0.8))}
p2.bus("srcn", p2_y["srcn"])
p2.bus("srcp", p2_y["srcp"])
p2.bus("outn", p2_y["outn"], -x_out - 0.2, max(p2.xs("outn")) + 0.2)
p2.bus("outp", p2_y["outp"], min(p2.xs("outp")) - 0.2, x_out + 0.2)
for x in (-ring_x["p"], ring_x["p"]):
    via1(x, p1_y["vdda"])
tie(p1, -p_half, p_half, p1.y0 + 0.5 * p1.w)
tie(p2, -p_half, p_half, p2.y0 + 0.5 * p2.w)

input_y = {}
# in the upper row the two fold buses do not overlap, so they share a height and both lanes end level
for row, shares in ((i1, (0.75, 0.75)), (i2, (0.25, 0.75))):
    ys = {"foldn": row.y0 + shares[0] * row.w, "tail": row.y0 + 0.5 * row.w, "foldp": row.y0 + shares[1] * row.w}
    row.bus("tail", ys["tail"], -ring_x["i"] - 0.2, ring_x["i"] + 0.2)
    row.bus("foldn", ys["foldn"], -x_fold - 0.2, max(row.xs("foldn")) + 0.2)
    row.bus("foldp", ys["foldp"], min(row.xs("foldp")) - 0.2, x_fold + 0.2)
    for x in (-ring_x["i"], ring_x["i"]):
        via1(x, ys["tail"])
    tie(row, -i_half, i_half, row.y0 + 0.1 * row.w)
    input_y[row] = ys

n1_y = {net: n1.y0 + share * n1.w for net, share in (("foldn", 0.15), ("foldp", 0.38), ("outp", 0.62), ("outn", 0.85))}
n1.bus("foldn", n1_y["foldn"], -x_fold - 0.2, max(n1.xs("foldn")) + 0.2)
n1.bus("foldp", n1_y["foldp"], min(n1.xs("foldp")) - 0.2, x_fold + 0.2)
n1.bus("outp", n1_y["outp"], min(n1.xs("outp")) - 0.2, x_out + 0.2)
n1.bus("outn", n1_y["outn"], -x_out - 0.2, max(n1.xs("outn")) + 0.2)
tie(n1, -n_half, n_half, n1.y0 + 0.5 * n1.w)
n2_y = {net: n2.y0 + share * n2.w for net, share in (("foldn", 0.25), ("foldp", 0.5), ("vss", 0.75))}
n2.bus("foldn", n2_y["foldn"], min(-x_fold, min(n2.xs("foldn"))) - 0.2, max(x_fold, max(n2.xs("foldn"))) + 0.2)
n2.bus("foldp", n2_y["foldp"], min(n2.xs("foldp")) - 0.2, x_fold + 0.2)
n2.bus("vss", n2_y["vss"], -ring_x["n"] - 0.2, ring_x["n"] + 0.2)
for x in (-ring_x["n"], ring_x["n"]):
    via1(x, n2_y["vss"])
tie(n2, -n_half, n_half, n2.y0 + 0.5 * n2.w)

# tail comes down both sides onto the input ring, which feeds both rows
ring_top = i_ring[3] - RING / 2
for sign in (-1, 1):
    lane(sign * x_fold, [ring_top, p1_y["tail"]])
    via2(sign * x_fold, p1_y["tail"])
    via2(sign * x_fold, ring_top)
    via1(sign * (i_half - 1.0), ring_top)
    wire("m2", ring_top, sign * x_fold, sign * (i_half - 1.0))
for x in p1.xs("srcn"):
    lane(x, [p1_y["srcn"], p2_y["srcn"]])
    via2(x, p1_y["srcn"])
    via2(x, p2_y["srcn"])
for x in p2.xs("srcp"):
    lane(x, [p1_y["srcp"], p2_y["srcp"]])
    via2(x, p1_y["srcp"])
    via2(x, p2_y["srcp"])
for sign, net in ((-1, "foldn"), (1, "foldp")):
    ys = [input_y[i1][net], input_y[i2][net], n1_y[net], n2_y[net]]
    lane(sign * x_fold, ys)
    for y in ys:
        via2(sign * x_fold, y)

# input gates: a lane over each column of the quad, joined above and below the quad
inp_join = i1.top + 0.65
inn_join = i2.bottom - 0.65
gate_lanes = [
    ("inp", i1.gate_x("inp", 0), i1, inp_join),
    ("inn", i1.gate_x("inn", 0), i1, inn_join),
    ("inn", i2.gate_x("inn", 1), i2, inn_join),
    ("inp", i2.gate_x("inp", 1), i2, inp_join),
]
for net, x, row, join in gate_lanes:
    bars = [row.bar_y(net, "top"), row.bar_y(net, "bottom")]
    lane(x, bars + [join])
    for y in bars:
        pad12(x, y)
        via2(x, y)
    via2(x, join)
for net, join in (("inp", inp_join), ("inn", inn_join)):
    xs = [x for name, x, _, _ in gate_lanes if name == net]
    hline("m2", join, min(xs) - 0.2, max(xs) + 0.2, BUS)
    label("m2", net, 0.0, join)

# cmfb switches and capacitors, one column per side
pitch = max(SWITCH_N[1], SWITCH_P[1]) + SD
island_n, island_p = 3 * pitch - SWITCH_N[1], 3 * pitch - SWITCH_P[1]
offset = (max(island_n, island_p) + 0.5) / 2
sw_half = offset + max(island_n, island_p) / 2 + CLEAR
line_nets = ["cmfb", "vcm", "vbn", "p1", "p1_b", "p2", "p2_b"]
line_y0 = p1_ring[3] + 0.18 + 1.0
line_y = {net: line_y0 + 0.9 * n for n, net in enumerate(line_nets)}
out_ys = {-1: [p2_y["outn"], n1_y["outn"]], 1: [p2_y["outp"], n1_y["outp"]]}
reach = []


def side(sign, out, rtop, rbot):
    xg = sign * (p1_ring[2] + 1.68 + sw_half + RING)

    def at(u):
        return xg + sign * u

    islands = [["vbn", "p2", rbot, "p1", "cmfb"], ["vcm", "p2", rtop, "p1", out]]
    if sign > 0:
        islands = [island[::-1] for island in islands[::-1]]
    bars_p = [[{"p1": "p1_b", "p2": "p2_b"}.get(token, token) for token in island] for island in islands]
    n_sw = Row(islands, SWITCH_N[0], SWITCH_N[1], "n", True, {"p1": "top", "p2": "bottom"}, None,
               sd=pitch - SWITCH_N[1], gap=2 * offset - island_n, x_center=xg)
    p_sw = Row(bars_p, SWITCH_P[0], SWITCH_P[1], "p", True, {"p1_b": "top", "p2_b": "bottom"}, None,
               sd=pitch - SWITCH_P[1], gap=2 * offset - island_p, x_center=xg)

    p_top = p1_ring[3] - RING - CLEAR
    p_sw.place(p_top - p_sw.above - p_sw.w)
    p_ring = ring(xg - sw_half, p_sw.bottom - CLEAR, xg + sw_half, p_sw.top + CLEAR, "n")
    rect("nwell", p_ring[0] - 0.18, p_ring[1] - 0.18, p_ring[2] + 0.18, p_ring[3] + 0.18)
    rect("nwell", min(at(0), sign * p1_ring[2]), p_ring[1] - 0.18, max(at(0), sign * p1_ring[2]), p_ring[3] + 0.18)
    bridge_y = (p_ring[1] + p_ring[3]) / 2
    rect("m1", min(at(-sw_half), sign * p_half), bridge_y - 0.2, max(at(-sw_half), sign * p_half), bridge_y + 0.2)

    n_top = p_ring[1] - 0.18 - 0.6 - RING - CLEAR
    n_sw.place(n_top - n_sw.above - n_sw.w)
    n_ring = ring(xg - sw_half, n_sw.bottom - CLEAR, xg + sw_half, n_sw.top + CLEAR, "p")

    # capacitors below the switches
    refresh_u = 0.7 + LANE / 2 + 1.34 + 0.16
    refresh_top = n_ring[1] - 2.2
    rx = sorted((at(refresh_u), at(refresh_u + REFRESH)))
    mim(rx[0], refresh_top - REFRESH, REFRESH)
    sense_x = x_out + LANE / 2 + 1.34 + 0.16
    sense_top = min(refresh_top - REFRESH - 1.8, y_gap - LANE / 2 - 1.6)
    sx = sorted((sign * sense_x, sign * (sense_x + SENSE)))
    mim(sx[0], sense_top - SENSE, SENSE)

    # switch straps: nmos and pmos of each gate stacked on one m3 lane
    n_strap_y, p_strap_y = n_sw.y0 + n_sw.w / 2, p_sw.y0 + p_sw.w / 2
    for net, x in n_sw.straps:
        for y in (n_strap_y, p_strap_y):
            pad12(x, y)
            via2(x, y)
        if net in ("vbn", "vcm"):
            lane(x, [n_strap_y, line_y[net]])
            via2(x, line_y[net])
        elif net == "cmfb":
            lane(x, [sense_top - 0.5, line_y[net]])
            via2(x, line_y[net])
        elif net == rbot:
            # drop onto the plate across its top edge, since m3 beside the capm edge breaks capm.11
            jog = refresh_top + 2.0
            lane(x, [jog, p_strap_y])
            wire("m3", jog, x, at(refresh_u + 0.6), LANE)
            lane(at(refresh_u + 0.6), [refresh_top - 0.5, jog])
        elif net == rtop:
            end = refresh_top + 1.7
            lane(x, [end, p_strap_y])
            via3(x, end)
            middle = at(refresh_u + REFRESH / 2)
            wire("m4", end, x, middle, 0.5)
            vline("m4", middle, refresh_top - 1.0, end, 0.5)
        else:
            lane(x, [y_gap, p_strap_y])
            via2(x, y_gap)
            wire("m2", y_gap, x, sign * x_out)
            via2(sign * x_out, y_gap)
            out_ys[sign].append(y_gap)

    # gate lines out to their own lanes beyond the ring
    for k, (row, net, position) in enumerate(((n_sw, "p1", "top"), (n_sw, "p2", "bottom"),
                                              (p_sw, "p1_b", "top"), (p_sw, "p2_b", "bottom"))):
        x_lane = at(sw_half + RING + 0.6 + 0.8 * k)
        gx = [(g1 + g2) / 2 for name, g1, g2 in row.gates if name == net]
        x_gate = min(gx) if sign < 0 else max(gx)
        y = row.bar_y(net, position)
        via1(x_gate, y)
        wire("m2", y, x_gate, x_lane)
        lane(x_lane, [y, line_y[net]])
        via2(x_lane, y)
        via2(x_lane, line_y[net])
        reach.append(x_lane)

    # sense top plate to the output lane
    y_plate = sense_top - SENSE / 2
    wire("m4", y_plate, sign * (sense_x + 1), sign * x_out, 1.0)
    via3(sign * x_out, y_plate)
    out_ys[sign].append(y_plate)

    # the switch ring reaches vss on m2, which may pass under the capacitors
    top_y, bottom_y = n_ring[1] + RING / 2, n1_ring[3] - RING / 2
    landing = sign * min(abs(xg), n_half)
    via1(xg, top_y)
    vline("m2", xg, bottom_y - 0.2, top_y + 0.2, BUS)
    via1(landing, bottom_y)
    wire("m2", bottom_y, xg, landing)


side(-1, "outn", "rtopn", "rbotn")
side(1, "outp", "rtopp", "rbotp")

for sign, net in ((-1, "outn"), (1, "outp")):
    lane(sign * x_out, out_ys[sign])
    for y in out_ys[sign][:2]:
        via2(sign * x_out, y)
    label("m3", net, sign * x_out, sum(out_ys[sign][:2]) / 2)

# control and bias lines across the top
span = max(abs(x) for x in reach) + 0.3
for net, y in line_y.items():
    hline("m2", y, -span, span, BUS)
    label("m2", net, 0.0, y)

# ports on the gate bars and rings
for row, net in ((p1, "vbp"), (p2, "vbpc"), (n1, "vbnc"), (n2, "cmfbgate")):
    x1, x2, y = row.bars[(net, "top")][0]
    label("m1", net, (x1 + x2) / 2, y)
label("m1", "vdda", 0.0, p1_ring[3] - RING / 2)
label("m1", "vss", 0.0, n2_ring[1] + RING / 2)

top.write(sys.argv[1])

