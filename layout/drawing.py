import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# cut size, spacing, lower and upper metal enclosure (the larger of the kit's two values on every side)
CUTS = {
    "via1": (0.15, 0.17, "m1", 0.085, "m2", 0.085),
    "via2": (0.20, 0.20, "m2", 0.085, "m3", 0.065),
    "via3": (0.20, 0.20, "m3", 0.09, "m4", 0.065),
}
GRID = 0.005

SD = 0.7          # contacted source/drain length
HEAD = 0.63       # poly beyond diffusion up to the far edge of a gate contact
RING = 0.41       # guard ring width
BUS = 0.4         # m2 bus width
POWER_BUS = 0.65  # m2 bus that holds a 2 x 2 via1 array


def snap(value):
    return round(value / GRID) * GRID


def spread(start, stop, size, pitch, margin=0.0):
    count = max(1, int((stop - start - 2 * margin - size) / pitch + 1e-6) + 1)
    first = (start + stop - (count - 1) * pitch - size) / 2
    return [first + n * pitch for n in range(count)]


def array_size(cut, count):
    size, spacing = CUTS[cut][:2]
    return count * size + (count - 1) * spacing


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return box

    def square(self, layer, x, y, size):
        return self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, metal, text, x, y):
        trans = db.DTrans(db.DVector(snap(x), snap(y)))
        self.cell.shapes(self.layout.layer(*LABELS[metal])).insert(db.DText(text, trans))

    def place(self, child, x=0.0, y=0.0, mirror=False):
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), trans))

    def hline(self, metal, y, x1, x2, width):
        return self.rect(metal, x1, y - width / 2, x2, y + width / 2)

    def vline(self, metal, x, y1, y2, width):
        return self.rect(metal, x - width / 2, y1, x + width / 2, y2)

    def wire(self, metal, y, xa, xb, width=BUS):
        return self.hline(metal, y, min(xa, xb) - 0.25, max(xa, xb) + 0.25, width)

    def cuts(self, layer, x1, y1, x2, y2, size, pitch, margin=0.0):
        for x in spread(x1, x2, size, pitch, margin):
            for y in spread(y1, y2, size, pitch, margin):
                self.rect(layer, x, y, x + size, y + size)

    # vias

    def via(self, cut, x, y, columns=2, rows=2):
        """An array of cuts centred on x, y with both metals enclosing it."""
        size, spacing, lower, lower_enc, upper, upper_enc = CUTS[cut]
        width, height = array_size(cut, columns), array_size(cut, rows)
        for n in range(columns):
            for m in range(rows):
                cx = x - width / 2 + n * (size + spacing)
                cy = y - height / 2 + m * (size + spacing)
                self.rect(cut, cx, cy, cx + size, cy + size)
        for metal, enc in ((lower, lower_enc), (upper, upper_enc)):
            self.rect(metal, x - width / 2 - enc, y - height / 2 - enc, x + width / 2 + enc, y + height / 2 + enc)

    def via1(self, x, y, columns=1, rows=1):
        self.via("via1", x, y, columns, rows)

    def via2(self, x, y, columns=1, rows=1):
        self.via("via2", x, y, columns, rows)

    def via3(self, x, y, columns=1, rows=1):
        self.via("via3", x, y, columns, rows)

    # device parts

    def strap(self, xc, y1, y2):
        self.cuts("licon", xc - 0.085, y1, xc + 0.085, y2, 0.17, 0.36, 0.12)
        self.rect("li", xc - 0.085, y1, xc + 0.085, y2)
        self.cuts("mcon", xc - 0.085, y1, xc + 0.085, y2, 0.17, 0.36, 0.12)
        self.rect("m1", xc - 0.16, y1, xc + 0.16, y2)

    def gate_contact(self, x1, x2, y, sign):
        """Poly pad, contacts and li of one gate; y is the pad edge nearest the diffusion."""
        width = max(x2 - x1, 0.27)
        xc = (x1 + x2) / 2
        near, far = y, y + sign * 0.33
        self.rect("poly", xc - width / 2, near, xc + width / 2, far)
        lo, hi = sorted((near + sign * 0.08, far - sign * 0.08))
        count = max(1, int((width - 0.1 - 0.17) / 0.36 + 1e-6) + 1)
        span = (count - 1) * 0.36 + 0.17
        first = xc - span / 2
        for n in range(count):
            self.rect("licon", first + n * 0.36, lo, first + n * 0.36 + 0.17, hi)
            self.rect("mcon", first + n * 0.36, lo, first + n * 0.36 + 0.17, hi)
        self.rect("npc", first - 0.1, lo - 0.1, first + span + 0.1, hi + 0.1)
        self.rect("li", first - 0.08, lo - 0.04, first + span + 0.08, hi + 0.04)
        return min(xc - width / 2, first - 0.08), max(xc + width / 2, first + span + 0.08)

    def ring(self, x1, y1, x2, y2, kind, width=RING, bottom=True):
        """Tap ring outside the box x1..x2, y1..y2; returns its outer box. Without its bottom
        side the ring stands on a ring below, whose top side it shares."""
        ox1, oy1, ox2, oy2 = x1 - width, y1 - width, x2 + width, y2 + width
        implant = "psdm" if kind == "p" else "nsdm"
        rows = [(ox1, y2, ox2, oy2)] + ([(ox1, oy1, ox2, y1)] if bottom else [])
        columns = [(ox1, y1, x1, y2), (x2, y1, ox2, y2)]
        for sx1, sy1, sx2, sy2 in rows + columns:
            for layer in ("tap", "li", "m1"):
                self.rect(layer, sx1, sy1, sx2, sy2)
        for sx1, sy1, sx2, sy2 in rows:
            self.cuts("licon", sx1 + 0.2, sy1, sx2 - 0.2, sy2, 0.17, 0.5)
            self.cuts("mcon", sx1 + 0.2, sy1, sx2 - 0.2, sy2, 0.17, 0.5)
        for sx1, sy1, sx2, sy2 in columns:
            self.cuts("licon", sx1, sy1 + 0.2, sx2, sy2 - 0.2, 0.17, 0.5)
            self.cuts("mcon", sx1, sy1 + 0.2, sx2, sy2 - 0.2, 0.17, 0.5)
        if bottom:
            self.rect(implant, ox1 - 0.125, oy1 - 0.125, ox2 + 0.125, y1 + 0.125)
        self.rect(implant, ox1 - 0.125, y2 - 0.125, ox2 + 0.125, oy2 + 0.125)
        self.rect(implant, ox1 - 0.125, y1, x1 + 0.125, y2)
        self.rect(implant, x2 - 0.125, y1, ox2 + 0.125, y2)
        return ox1, oy1, ox2, oy2

    def mim(self, x1, y1, side):
        """cap_mim_m3_1: capm on the m3 bottom plate, m4 top plate through via3."""
        self.rect("capm", x1, y1, x1 + side, y1 + side)
        self.rect("m3", x1 - 0.14, y1 - 0.14, x1 + side + 0.14, y1 + side + 0.14)
        self.rect("m4", x1 + 0.1, y1 + 0.1, x1 + side - 0.1, y1 + side - 0.1)
        for x in spread(x1 + 0.2, x1 + side - 0.2, 0.2, 0.4):
            for y in spread(y1 + 0.2, y1 + side - 0.2, 0.2, 0.4):
                self.rect("via3", x, y, x + 0.2, y + 0.2)


class Row:
    """A row of vertical fingers.

    islands is a list of token lists that alternate source or drain net and gate net, starting
    and ending with a source or drain. heads maps a gate net to the side of its contact bar
    ("top", "bottom" or "both"); dummy gates take dummy_side.
    """

    def __init__(self, canvas, islands, width, length, kind, lvt, heads, dummy_side, sd=SD, gap=0.5,
                 x_center=0.0):
        self.canvas = canvas
        self.islands, self.w, self.l = islands, width, length
        self.kind, self.lvt, self.heads, self.dummy_side = kind, lvt, heads, dummy_side
        self.sd, self.gap = sd, gap
        lengths = [sum(sd if n % 2 == 0 else length for n in range(len(island))) for island in islands]
        self.width = sum(lengths) + gap * (len(islands) - 1)
        self.x1 = x_center - self.width / 2
        self.x2 = self.x1 + self.width
        sides = set(heads.values())
        self.below = HEAD if dummy_side == "bottom" or {"bottom", "both"} & sides else 0.15
        self.above = HEAD if dummy_side == "top" or {"top", "both"} & sides else 0.15

    def place(self, y0):
        c = self.canvas
        self.y0, self.y1 = y0, y0 + self.w
        self.bottom, self.top = y0 - self.below, self.y1 + self.above
        self.straps, self.gates, self.bars = [], [], {}
        x = self.x1
        for island in self.islands:
            start = x
            for n, token in enumerate(island):
                if n % 2 == 0:
                    self.straps.append((token, x + self.sd / 2))
                    x += self.sd
                else:
                    self.gates.append((token, x, x + self.l))
                    x += self.l
            c.rect("diff", start, self.y0, x, self.y1)
            x += self.gap
        implant = "nsdm" if self.kind == "n" else "psdm"
        c.rect(implant, self.x1 - 0.125, self.y0 - 0.125, self.x2 + 0.125, self.y1 + 0.125)
        if self.lvt:
            c.rect("lvtn", self.x1 - 0.18, self.y0 - 0.18, self.x2 + 0.18, self.y1 + 0.18)
        for _, xc in self.straps:
            c.strap(xc, self.y0, self.y1)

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
            c.rect("poly", gx1, y_poly1, gx2, y_poly2)
            if net == "dummy":
                self._dummy(gx1, gx2)

    def _has_head(self, net, side):
        if net == "dummy":
            return self.dummy_side == side
        return self.heads.get(net) in (side, "both")

    def _bar(self, run, side, edge, sign):
        c = self.canvas
        spans = [c.gate_contact(gx1, gx2, edge, sign) for _, gx1, gx2 in run]
        x1, x2 = spans[0][0], spans[-1][1]
        lo, hi = sorted((edge, edge + sign * 0.33))
        c.rect("li", x1, lo + 0.04, x2, hi - 0.04)
        c.rect("m1", x1, lo, x2, hi)
        if len(run) > 1:
            c.rect("npc", x1 - 0.02, lo - 0.02, x2 + 0.02, hi + 0.02)
        self.bars.setdefault((run[0][0], side), []).append((x1, x2, (lo + hi) / 2))

    def _dummy(self, gx1, gx2):
        c = self.canvas
        side = self.dummy_side
        edge = self.y1 + 0.30 if side == "top" else self.y0 - 0.30
        sign = 1 if side == "top" else -1
        c.gate_contact(gx1, gx2, edge, sign)
        lo, hi = sorted((edge, edge + sign * 0.33))
        left = gx1 - self.sd / 2
        right = gx2 + self.sd / 2
        c.rect("m1", left - 0.16, lo, right + 0.16, hi)
        for xc in (left, right):
            if side == "top":
                c.rect("m1", xc - 0.16, self.y1 - 0.1, xc + 0.16, hi)
            else:
                c.rect("m1", xc - 0.16, lo, xc + 0.16, self.y0 + 0.1)

    def xs(self, net):
        return [xc for name, xc in self.straps if name == net]

    def bus(self, net, y, x1=None, x2=None, width=POWER_BUS, vias=(2, 2)):
        """m2 bus across the row with a via1 array down to every strap of the net under it."""
        found = self.xs(net)
        x1 = min(found) - 0.3 if x1 is None else x1
        x2 = max(found) + 0.3 if x2 is None else x2
        self.canvas.hline("m2", y, x1, x2, width)
        for xc in found:
            if x1 <= xc <= x2:
                self.canvas.via1(xc, y, *vias)
        return y

    def gate_x(self, net, which):
        return [(gx1 + gx2) / 2 for name, gx1, gx2 in self.gates if name == net][which]

    def bar_y(self, net, side):
        return self.bars[(net, side)][0][2]

    def tie(self, inner_x1, inner_x2, y):
        """m1 from the outer rail straps of the row to its guard ring."""
        (_, first), (_, last) = self.straps[0], self.straps[-1]
        self.canvas.rect("m1", inner_x1 - 0.1, y - 0.2, first, y + 0.2)
        self.canvas.rect("m1", last, y - 0.2, inner_x2 + 0.1, y + 0.2)


def shared_source(source, gate, drains, count):
    """One island of source-drain-source pairs cycling through the drains count times; a row
    of a, b, a, b pairs maps onto itself under a mirror that swaps a and b."""
    island = [source]
    for _ in range(count):
        for drain in drains:
            island += [gate, drain, gate, source]
    return island
