import math
import sys

import klayout.db as db

from drawing import BUS, POWER_BUS, RING, SD, Canvas, Row, shared_source

# device sizes (total w, l in um) and mim sides, as in the schematic of each amplifier
SIZES = {
    "ota1": {
        "tail": (108.0, 1.0), "source": (54.0, 1.0), "pcascode": (30.0, 0.5), "input": (140.0, 0.8),
        "ncascode": (10.0, 0.5), "fold": (38.0, 3.0), "switch_n": (0.42, 0.15), "switch_p": (1.0, 0.35),
        "sense": 14.0, "refresh": 7.0,
    },
}

FOLD_FINGER_MAX = 25.0  # taller fingers put mid-row n-diff more than 15 um from a tap (LU.2)
CLEAR = 0.5       # device to guard ring
LANE = 0.4        # m3 lane width
POWER_LANE = 0.8  # m3 lane that holds a 2 x 2 via2 array
LANE_PITCH = 1.2
ROW_GAP = 1.2     # between the two input rows, room for the input tracks
TRACK = 0.4       # m4 input track width
WELL_TAP = 0.3    # input well to its grounded guard ring


def draw(name, size):
    layout = db.Layout()
    layout.dbu = 0.001
    c = Canvas(layout, name)
    ring = c.ring

    # device rows
    source_w = size["source"][0] / 2
    tail_fingers = round(size["tail"][0] / source_w)
    assert tail_fingers % 4 == 0 and abs(tail_fingers * source_w - size["tail"][0]) < 1e-6
    half_tail = ["vdda"] + ["vbp", "tail", "vbp", "vdda"] * (tail_fingers // 4)
    p1 = Row(c, [half_tail + ["dummy", "vdda"],
                 shared_source("vdda", "vbp", ["srcn", "srcp"], 1),
                 ["vdda", "dummy"] + half_tail[::-1]],
             source_w, size["source"][1], "p", True, {"vbp": "top"}, "bottom")

    # the n-side device sits left in every row, so that the block is its own mirror image
    # with the two sides swapped
    def pair_row(w, l, kind, left, right, gate, rail):
        islands = [[rail, "dummy", rail], [left[1], gate, left[0], gate, left[1]],
                   [right[1], gate, right[0], gate, right[1]], [rail, "dummy", rail]]
        return Row(c, islands, w / 2, l, kind, True, {gate: "top"}, "bottom")

    p2 = pair_row(*size["pcascode"], "p", ("outn", "srcn"), ("outp", "srcp"), "vbpc", "vdda")
    n1 = pair_row(*size["ncascode"], "n", ("outn", "foldn"), ("outp", "foldp"), "vbnc", "vss")
    fold_pairs = 2 * math.ceil(size["fold"][0] / (4 * FOLD_FINGER_MAX))
    n2 = Row(c, [["vss", "dummy", "vss"], shared_source("vss", "cmfbgate", ["foldn", "foldp"], fold_pairs),
                 ["vss", "dummy", "vss"]],
             size["fold"][0] / (2 * fold_pairs), size["fold"][1], "n", False, {"cmfbgate": "top"}, "bottom")

    # input quad: the lower row is the upper one turned through 180 degrees
    quad = ["tail", "dummy", "tail", "inp", "foldn", "inp", "tail", "inn", "foldp", "inn", "tail", "dummy", "tail"]
    input_w = size["input"][0] / 4
    i1 = Row(c, [quad], input_w, size["input"][1], "p", True, {"inp": "both", "inn": "both"}, "top")
    i2 = Row(c, [quad[::-1]], input_w, size["input"][1], "p", True, {"inp": "both", "inn": "both"}, "bottom")

    # nmos folding sources and cascodes
    n_half = max(n1.width, n2.width) / 2 + CLEAR
    n2.place(RING + CLEAR + n2.below)
    n2_ring = ring(-n_half, n2.bottom - CLEAR, n_half, n2.top + CLEAR, "p")
    n1.place(n2_ring[3] + CLEAR + n1.below)
    n1_ring = ring(-n_half, n2_ring[3], n_half, n1.top + CLEAR, "p")

    # input quad in its own well on tail, with a grounded ring round the well
    i_half = i1.width / 2 + CLEAR
    i_well = n1_ring[3] + WELL_TAP + 0.3
    i2.place(i_well + 0.18 + RING + CLEAR + i2.below)
    i1.place(i2.top + ROW_GAP + i1.below)
    i_ring = ring(-i_half, i_well + 0.18 + RING, i_half, i1.top + CLEAR, "n")
    well = (i_ring[0] - 0.18, i_well, i_ring[2] + 0.18, i_ring[3] + 0.18)
    c.rect("nwell", *well)
    guard = ring(well[0] - WELL_TAP, n1_ring[3], well[2] + WELL_TAP, well[3] + WELL_TAP, "p", bottom=False)

    # pmos sources, tail and cascodes
    p_half = max(p1.width, p2.width) / 2 + CLEAR
    p_well = guard[3] + 1.2
    p2.place(p_well + 0.18 + RING + CLEAR + p2.below)
    p2_ring = ring(-p_half, p2.bottom - CLEAR, p_half, p2.top + CLEAR, "n")
    p1.place(p2_ring[3] + CLEAR + p1.below)
    p1_ring = ring(-p_half, p2_ring[3], p_half, p1.top + CLEAR, "n")
    c.rect("nwell", p1_ring[0] - 0.18, p_well, p1_ring[2] + 0.18, p1_ring[3] + 0.18)

    # lanes beside the quad: fold of the upper row, fold of the lower row, output
    x_inner = guard[2] + 0.6 + POWER_LANE / 2
    x_outer = x_inner + LANE_PITCH
    x_out = x_outer + LANE_PITCH
    y_gap = (guard[3] + p_well) / 2
    ring_x = {"n": n_half + RING / 2, "i": i_half + RING / 2, "p": p_half + RING / 2}

    def lane(x, ys, width=LANE):
        c.vline("m3", x, min(ys) - 0.2, max(ys) + 0.2, width)

    def power_lane(x, ys):
        c.vline("m3", x, min(ys) - 0.45, max(ys) + 0.45, POWER_LANE)
        for y in ys:
            c.via2(x, y, 2, 2)

    def at(row, share):
        return row.y0 + share * row.w

    # pmos rows
    p1_y = {"vdda": at(p1, 0.2), "src": at(p1, 0.45), "tail": at(p1, 0.75)}
    p1.bus("vdda", p1_y["vdda"], -ring_x["p"] - 0.35, ring_x["p"] + 0.35)
    for x in (-ring_x["p"], ring_x["p"]):
        c.via1(x, p1_y["vdda"], 2, 2)
    p2_y = {"src": at(p2, 0.3), "out": at(p2, 0.7)}
    src_x = {}
    for sign, net in ((-1, "srcn"), (1, "srcp")):
        (x,) = p1.xs(net)
        src_x[net] = x
        p1.bus(net, p1_y["src"])
        reach = p2.xs(net) + [x]
        p2.bus(net, p2_y["src"], min(reach) - 0.45, max(reach) + 0.45)
        power_lane(x, [p1_y["src"], p2_y["src"]])
        xs = [t for t in p1.xs("tail") if t * sign > 0] + [sign * x_inner]
        p1.bus("tail", p1_y["tail"], min(xs) - 0.45, max(xs) + 0.45)
    p2.bus("outn", p2_y["out"], -x_out - 0.45, max(p2.xs("outn")) + 0.3)
    p2.bus("outp", p2_y["out"], min(p2.xs("outp")) - 0.3, x_out + 0.45)
    p1.tie(-p_half, p_half, at(p1, 0.5))
    p2.tie(-p_half, p_half, at(p2, 0.5))

    # input rows, the lower one with every bus turned with it
    fold_lane = {}
    for row, turned, lanes in ((i1, False, x_inner), (i2, True, x_outer)):
        def y_of(share):
            return at(row, 1 - share if turned else share)
        left, right = ("foldp", "foldn") if turned else ("foldn", "foldp")
        row.bus("tail", y_of(0.5), -ring_x["i"] - 0.35, ring_x["i"] + 0.35)
        for x in (-ring_x["i"], ring_x["i"]):
            c.via1(x, y_of(0.5), 2, 2)
        row.bus(left, y_of(0.75), -x_outer - 0.45, max(row.xs(left)) + 0.3)
        row.bus(right, y_of(0.75), min(row.xs(right)) - 0.3, x_outer + 0.45)
        fold_lane[left] = fold_lane.get(left, []) + [(-lanes, y_of(0.75))]
        fold_lane[right] = fold_lane.get(right, []) + [(lanes, y_of(0.75))]
        row.tie(-i_half, i_half, y_of(0.1))

    # nmos rows: cascodes take the fold nodes from the inner lanes, the sources from both
    n1_y = {"fold": at(n1, 0.3), "out": at(n1, 0.7)}
    n1.bus("foldn", n1_y["fold"], -x_inner - 0.45, max(n1.xs("foldn")) + 0.3)
    n1.bus("foldp", n1_y["fold"], min(n1.xs("foldp")) - 0.3, x_inner + 0.45)
    n1.bus("outn", n1_y["out"], -x_out - 0.45, max(n1.xs("outn")) + 0.3)
    n1.bus("outp", n1_y["out"], min(n1.xs("outp")) - 0.3, x_out + 0.45)
    n1.tie(-n_half, n_half, at(n1, 0.5))
    n2_y = {"foldn": at(n2, 0.65), "foldp": at(n2, 0.4), "vss": at(n2, 0.15)}
    for net, ends in fold_lane.items():
        reach = n2.xs(net) + [x for x, _ in ends]
        n2.bus(net, n2_y[net], min(reach) - 0.45, max(reach) + 0.45)
    n2.bus("vss", n2_y["vss"], -ring_x["n"] - 0.35, ring_x["n"] + 0.35)
    for x in (-ring_x["n"], ring_x["n"]):
        c.via1(x, n2_y["vss"], 2, 2)
    n2.tie(-n_half, n_half, at(n2, 0.5))
    for net, ends in fold_lane.items():
        for x, y in ends:
            ys = [y, n2_y[net]] + ([n1_y["fold"]] if abs(x) == x_inner else [])
            power_lane(x, ys)

    # tail comes down both sides onto the top of the input ring, which feeds both rows
    ring_top = i_ring[3] - RING / 2
    for sign in (-1, 1):
        power_lane(sign * x_inner, [ring_top, p1_y["tail"]])
        c.hline("m2", ring_top, sign * (i_half - 1.0), sign * (x_inner + 0.45), POWER_BUS)
        c.via1(sign * (i_half - 1.0), ring_top, 2, 2)

    # input gates: a lane over the outer finger of each upper device and the inner finger of
    # each lower one, so that no two lanes share a column, joined by m4 tracks between the rows
    middle = (i2.top + i1.bottom) / 2
    track = {"inp": middle - 0.4, "inn": middle + 0.4}
    gate_lanes = [("inp", i1.gate_x("inp", 0), i1), ("inn", i1.gate_x("inn", 1), i1),
                  ("inp", i2.gate_x("inp", 0), i2), ("inn", i2.gate_x("inn", 1), i2)]
    for net, x, row in gate_lanes:
        bars = [row.bar_y(net, "top"), row.bar_y(net, "bottom")]
        lane(x, bars + [track[net]])
        for y in bars:
            c.via1(x, y)
            c.via2(x, y)
        c.via3(x, track[net])
    track_end = max(x for _, x, _ in gate_lanes) + 0.3

    # cmfb switches and capacitors, one column per side
    switch_n, switch_p = size["switch_n"], size["switch_p"]
    pitch = max(switch_n[1], switch_p[1]) + SD
    island_n, island_p = 3 * pitch - switch_n[1], 3 * pitch - switch_p[1]
    offset = (max(island_n, island_p) + 0.5) / 2
    sw_half = offset + max(island_n, island_p) / 2 + CLEAR

    # bias lines lowest and only as wide as the switches, a grounded line, then the clock lines,
    # so that no bias lane crosses a clock line and no clock runs beside a bias line
    bias_nets = ["vbn", "vcm", "cmfb"]
    line_nets = bias_nets + ["shield", "p1", "p1_b", "p2", "p2_b"]
    line_y0 = p1_ring[3] + 0.18 + 1.0
    line_y = {net: line_y0 + 0.9 * n for n, net in enumerate(line_nets)}
    out_ys = {-1: [p2_y["out"], n1_y["out"]], 1: [p2_y["out"], n1_y["out"]]}
    reach, bias_reach = [], []
    sense, refresh = size["sense"], size["refresh"]

    def side(sign, out, rtop, rbot):
        xg = sign * (p1_ring[2] + 1.68 + sw_half + RING)

        def at_x(u):
            return xg + sign * u

        islands = [["vbn", "p2", rbot, "p1", "cmfb"], ["vcm", "p2", rtop, "p1", out]]
        if sign > 0:
            islands = [island[::-1] for island in islands[::-1]]
        bars_p = [[{"p1": "p1_b", "p2": "p2_b"}.get(token, token) for token in island] for island in islands]
        n_sw = Row(c, islands, switch_n[0], switch_n[1], "n", True, {"p1": "top", "p2": "bottom"}, None,
                   sd=pitch - switch_n[1], gap=2 * offset - island_n, x_center=xg)
        p_sw = Row(c, bars_p, switch_p[0], switch_p[1], "p", True, {"p1_b": "top", "p2_b": "bottom"}, None,
                   sd=pitch - switch_p[1], gap=2 * offset - island_p, x_center=xg)

        p_top = p1_ring[3] - RING - CLEAR
        p_sw.place(p_top - p_sw.above - p_sw.w)
        p_ring = ring(xg - sw_half, p_sw.bottom - CLEAR, xg + sw_half, p_sw.top + CLEAR, "n")
        c.rect("nwell", p_ring[0] - 0.18, p_ring[1] - 0.18, p_ring[2] + 0.18, p_ring[3] + 0.18)
        c.rect("nwell", min(at_x(0), sign * p1_ring[2]), p_ring[1] - 0.18, max(at_x(0), sign * p1_ring[2]),
               p_ring[3] + 0.18)
        bridge_y = (p_ring[1] + p_ring[3]) / 2
        c.rect("m1", min(at_x(-sw_half), sign * p_half), bridge_y - 0.2, max(at_x(-sw_half), sign * p_half),
               bridge_y + 0.2)

        n_top = p_ring[1] - 0.18 - 0.6 - RING - CLEAR
        n_sw.place(n_top - n_sw.above - n_sw.w)
        n_ring = ring(xg - sw_half, n_sw.bottom - CLEAR, xg + sw_half, n_sw.top + CLEAR, "p")

        # capacitors below the switches
        refresh_u = 0.7 + LANE / 2 + 1.34 + 0.16
        refresh_top = n_ring[1] - 2.2
        rx = sorted((at_x(refresh_u), at_x(refresh_u + refresh)))
        c.mim(rx[0], refresh_top - refresh, refresh)
        sense_x = x_out + LANE / 2 + 1.34 + 0.16
        sense_top = min(refresh_top - refresh - 1.8, y_gap - LANE / 2 - 1.6)
        sx = sorted((sign * sense_x, sign * (sense_x + sense)))
        c.mim(sx[0], sense_top - sense, sense)

        # switch straps: nmos and pmos of each gate stacked on one m3 lane
        n_strap_y, p_strap_y = n_sw.y0 + n_sw.w / 2, p_sw.y0 + p_sw.w / 2
        for net, x in n_sw.straps:
            for y in (n_strap_y, p_strap_y):
                c.via1(x, y)
                c.via2(x, y)
            if net in ("vbn", "vcm"):
                lane(x, [n_strap_y, line_y[net]])
                c.via2(x, line_y[net])
                bias_reach.append(x)
            elif net == "cmfb":
                lane(x, [sense_top - 0.5, line_y[net]])
                c.via2(x, line_y[net])
                bias_reach.append(x)
            elif net == rbot:
                # drop onto the plate across its top edge, since m3 beside the capm edge breaks capm.11
                jog = refresh_top + 2.0
                lane(x, [jog, p_strap_y])
                c.wire("m3", jog, x, at_x(refresh_u + 0.6), LANE)
                lane(at_x(refresh_u + 0.6), [refresh_top - 0.5, jog])
            elif net == rtop:
                end = refresh_top + 1.7
                lane(x, [end, p_strap_y])
                c.via3(x, end)
                middle_x = at_x(refresh_u + refresh / 2)
                c.wire("m4", end, x, middle_x, 0.5)
                c.vline("m4", middle_x, refresh_top - 1.0, end, 0.5)
            else:
                lane(x, [y_gap, p_strap_y])
                c.via2(x, y_gap)
                c.wire("m2", y_gap, x, sign * x_out)
                c.via2(sign * x_out, y_gap)
                out_ys[sign].append(y_gap)

        # gate lines out to their own lanes beyond the ring
        for k, (row, net, position) in enumerate(((n_sw, "p1", "top"), (n_sw, "p2", "bottom"),
                                                  (p_sw, "p1_b", "top"), (p_sw, "p2_b", "bottom"))):
            x_lane = at_x(sw_half + RING + 0.6 + 0.8 * (k + 1))
            gx = [(g1 + g2) / 2 for name_, g1, g2 in row.gates if name_ == net]
            x_gate = min(gx) if sign < 0 else max(gx)
            y = row.bar_y(net, position)
            # the bar runs on in m1 to the ring, so that a bias lane crosses a clock only two metals apart
            x_turn = at_x(sw_half - 0.4)
            c.hline("m1", y, x_gate, x_turn, 0.33)
            c.via1(x_turn, y)
            c.wire("m2", y, x_turn, x_lane)
            lane(x_lane, [y, line_y[net]])
            c.via2(x_lane, y)
            c.via2(x_lane, line_y[net])
            reach.append(x_lane)

        # the shield line reaches the switch ring through a lane of its own, between the bias lanes
        # and the clock lanes
        x_shield = at_x(sw_half + RING + 0.6)
        shield_y = n_ring[1] + RING / 2
        lane(x_shield, [shield_y, line_y["shield"]])
        c.via2(x_shield, line_y["shield"], 1, 2)
        c.via2(x_shield, shield_y, 1, 2)
        c.hline("m2", shield_y, at_x(sw_half), x_shield + sign * 0.3, POWER_BUS)
        c.via1(at_x(sw_half), shield_y, 2, 2)
        reach.append(x_shield)

        # sense top plate to the output lane
        y_plate = sense_top - sense / 2
        c.wire("m4", y_plate, sign * (sense_x + 1), sign * x_out, 1.0)
        c.via3(sign * x_out, y_plate)
        out_ys[sign].append(y_plate)

        # the switch ring reaches vss on m2, which may pass under the capacitors
        top_y, bottom_y = n_ring[1] + RING / 2, n1_ring[3] - RING / 2
        landing = sign * min(abs(xg), n_half)
        c.via1(xg, top_y, 2, 2)
        c.vline("m2", xg, bottom_y - 0.35, top_y + 0.35, POWER_BUS)
        c.via1(landing, bottom_y, 2, 2)
        c.wire("m2", bottom_y, xg, landing, POWER_BUS)

    side(-1, "outn", "rtopn", "rbotn")
    side(1, "outp", "rtopp", "rbotp")

    for sign, net in ((-1, "outn"), (1, "outp")):
        lane(sign * x_out, out_ys[sign])
        for y in out_ys[sign][:2]:
            c.via2(sign * x_out, y)
        c.label("m3", net, sign * x_out, sum(out_ys[sign][:2]) / 2)

    # control and bias lines across the top
    span = max(abs(x) for x in reach) + 0.3
    bias_span = max(abs(x) for x in bias_reach) + 0.3
    for net, y in line_y.items():
        width = bias_span if net in bias_nets else span
        c.hline("m2", y, -width, width, BUS)
        if net != "shield":
            c.label("m2", net, 0.0, y)

    # inputs leave side by side on the left edge
    edge = c.cell.dbbox().left
    for net, y in track.items():
        c.hline("m4", y, edge, track_end, TRACK)
        c.label("m4", net, edge + 0.3, y)

    # ports on the gate bars and rings
    for row, net in ((p1, "vbp"), (p2, "vbpc"), (n1, "vbnc"), (n2, "cmfbgate")):
        x1, x2, y = row.bars[(net, "top")][0]
        c.label("m1", net, (x1 + x2) / 2, y)
    c.label("m1", "vdda", 0.0, p1_ring[3] - RING / 2)
    c.label("m1", "vss", 0.0, n2_ring[1] + RING / 2)
    return layout


if __name__ == "__main__":
    draw("ota1", SIZES["ota1"]).write(sys.argv[1])
