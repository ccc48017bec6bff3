# mapli_amp layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from prims import NM, stub, um, box, pcell, via, mos, res, port, start, save, run  # noqa: E402

# ---- rows ------------------------------------------------------------------------------
# A row item is a MOS (name, w, l, ng, d, g, s), a resistor (name, "rppd" or "rhigh", w, l,
# bends, a, b), a gap
# ("gap", um) or, in a PMOS row, the start of an n-well and the net it is tied to ("well", net).
# Devices stand 1.4 um apart. Each row gets its ties: a ptap strip under an NMOS row, an ntap
# strip over each well of a PMOS row, joined to their net like any terminal.
GAP = 700
terms = []            # (net, x_lo, x_hi, y, metal, side, rank, pref)


def add_terms(ts, side, rank):
    for t in ts:
        if t:
            terms.append(t + (side, rank))


def place_row(kind, y0, items, side, rank):
    """Places a row from x = 0; returns its end, its wells and its height above y0. Neighbours
    whose sources (or gates, or drains) share a net and stand on equal fingers have their bars
    run on through the gap, and keep one terminal between them."""
    x, wells, height, prev = 0, [], 0, None
    for it in items:
        if it[0] == "gap":
            x, prev = x + um(it[1]), None
            continue
        if it[0] == "well":
            if wells:
                x += 2400                      # n-wells on different nets: 1.8 um (NW.b1) and more
            wells.append([it[1], x, x])
            prev = None
            continue
        x0 = x + GAP
        if it[1] in ("rppd", "rhigh"):
            xend, ts = res(it[1], it[2], it[3], it[4], x0, y0, it[5], it[6])
            height = max(height, um(it[3]) + 430)
            add_terms(ts, side, rank)
            prev = None
        else:
            name, w, l, ng, d, g, s = it
            if wells and wells[-1][0] != "VDD":
                # the input pair's own well (S8): no terminal on VDD in it, dummies on its net
                well = wells[-1][0]
                assert "VDD" not in (d, g, s), "%s: a VDD terminal in the %s well" % (name, well)
                assert d != g or g != s or s == well, "%s: a dummy off the %s well" % (name, well)
            xend, ts = mos(kind, w, l, ng, x0, y0, d, g, s)
            height = max(height, um(w) // ng + 580)
            if prev and prev[0] == um(w) // ng:
                for k, (lay, hw) in enumerate((("m2", 200), ("m2", 200), ("m1", 105))):
                    a, b = prev[1][k], ts[k]
                    if a and b and a[0] == b[0]:
                        box(lay, a[2], a[3] - hw, b[1], b[3] + hw)
                        ts[k] = (b[0], a[1], b[2], b[3], b[4])
                        terms.remove(a + (side, rank))
            add_terms(ts, side, rank)
            prev = (um(w) // ng, ts)
        x = xend + GAP
        if wells:
            wells[-1][2] = x
    return x, wells, height


def ptap_strip(x1, x2, y, rank, side):
    pcell("ptap1", x1, y, w="%gu" % ((x2 - x1) / NM), l="0.78u")
    add_terms([("VSS", x1 + 300, x2 - 300, y + 390, 1)], side, rank)


def ntap_strip(x1, x2, y, net, rank):
    pcell("ntap1", x1, y, w="%gu" % ((x2 - x1) / NM), l="1u")
    add_terms([(net, x1 + 300, x2 - 300, y + 500, 1)], "top", rank)


# ---- stubs and tracks -------------------------------------------------------------------
# Terminals of rows above the channel drop on Metal3, those below rise on Metal5. A terminal's
# stub stands where its bar or strap leaves 0.65 um to every stub already placed on its metal
# (nearer rows first), as near the middle of the terminal as that allows.
PITCH = 620


def place_stubs():
    taken = {"top": [], "bot": []}
    out = []
    for (net, lo, hi, y, m, side, rank) in sorted(terms, key=lambda t: t[6]):
        mid = (lo + hi) // 2 // 5 * 5
        cands = sorted(range(lo // 5 * 5, hi + 1, 5), key=lambda x: abs(x - mid))
        for x in cands:
            if all(abs(x - o) >= PITCH for o in taken[side[:3]]):
                break
        else:
            raise RuntimeError("no room for a stub of %s at y %d between %d and %d" % (net, y, lo, hi))
        taken[side[:3]].append(x)
        out.append((net, x, y, m, side))
    return out


def channel(stubs, y_bot, extra):
    """Tracks from y_bot up: each net one Metal4 track from its leftmost to its rightmost stub
    (and the x in EXTRA, net -> [x]); nets whose tracks do not overlap share a height, in the
    order of their left ends. Returns the net -> y map and the channel's top."""
    span = {}
    for (n, x, _, _, _) in stubs:
        span.setdefault(n, []).append(x)
    for n, xs in extra.items():
        span.setdefault(n, []).extend(xs)
    heights, ys, y = [], {}, y_bot
    for net in sorted(span, key=lambda n: (n not in ("VDD", "VSS"), min(span[n]), n)):
        lo, hi = min(span[net]) - 1200, max(span[net]) + 200
        wide = net in ("VDD", "VSS")
        for h in heights:
            if not wide and not h[2] and h[1] + 600 < lo:
                h[1] = hi
                ys[net] = h[0]
                break
        else:
            y += 500 if wide else 350
            heights.append([y, hi, wide])
            ys[net] = y
            y += 500 if wide else 350
    for net, xs in span.items():
        hw = 300 if net in ("VDD", "VSS") else 120
        box("m4", min(xs) - 1200, ys[net] - hw, max(xs) + 200, ys[net] + hw)
        port(net, 4, min(xs) - 1000, ys[net])
    for (net, x, y0, m, side) in stubs:
        stub(x, y0, m, ys[net], side)
    return ys, y + 350


# ---- MIM capacitors: the schematic's first terminal on the TopMetal1 plate, the second on the
# Metal5 plate. The Metal5 plate meets its track through Via4 under the plate; the TopMetal1
# plate reaches left past the Metal5 plate to a TopVia1 and down to its track.
def cmim_taps(x0, net_top, net_bot):
    return {net_bot: [x0 + 1500], net_top: [x0 - 3300]}


def cmim(w, x0, y0, net_top, net_bot, ys):
    pcell("cmim", x0, y0, w="%gu" % w, l="%gu" % w)
    via(x0 + 1500, ys[net_bot], 4, 5)
    yt, xv = ys[net_top], x0 - 3300
    box("tm1", x0 - 4200, yt - 820, x0 + 2000, yt + 820)
    box("m5", xv - 310, yt - 310, xv + 310, yt + 310)
    box("tv1", xv - 210, yt - 210, xv + 210, yt + 210)
    via(xv, yt, 4, 5)


# ---- the devices, row by row (the schematic's names; a device split into units repeats its
# name; "dum" units have every terminal on one net and LVS drops them) ----------------------
def unit(name, w, l, d, g, s, ng=1):
    return (name, w, l, ng, d, g, s)


def dummies(w, l, net, ng=1):
    return unit("dum", w, l, net, net, net, ng)


ABBA = lambda a, b: [a, b, b, a]
M501, M200 = unit("M501", 4, 0.5, "OUT", "V1", "VDD"), unit("M200", 4, 0.5, "N2", "V1", "VDD")
MC1, MCB1, MCP = (unit("Mc1", 48, 4, "A", "PG", "VDD", 6), unit("Mcb1", 48, 4, "RA", "PG", "VDD", 6),
                  unit("Mcp", 48, 4, "PG", "PG", "VDD", 6))
P_NEAR = ([("well", "S1"), dummies(5, 2, "S1")] +
          ABBA(unit("M102", 20, 2, "F1", "INN", "S1", 4), unit("M103", 20, 2, "F2", "INP", "S1", 4)) +
          [dummies(5, 2, "S1"), ("well", "VDD"),
           unit("M101", 24, 2, "S1", "VBP", "VDD", 3), unit("Msb", 8, 2, "SN", "VBP", "VDD"),
           unit("Mcfp", 2, 2, "VCF", "VBP", "VDD"),
           unit("M410", 4, 2, "K", "VBP", "VDD"), unit("Mqt", 2, 8, "SQ", "VBP", "VDD"),
           unit("Mx1", 1.2, 0.5, "V1C", "V1C", "VDD"), dummies(4, 2, "VDD")] +
          ABBA(unit("M108", 4, 2, "Y1", "X1", "VDD"), unit("M109", 4, 2, "Y2", "X1", "VDD")) +
          [dummies(4, 2, "VDD"),
           unit("M110", 16, 2, "X1", "VBPC", "Y1", 2), unit("M111", 16, 2, "V1", "VBPC", "Y2", 2),
           unit("Ma", 64, 1.5, "V1", "VBPC", "A", 8), unit("Mab", 42.5, 2, "RV", "VBPC", "RA", 5),
           dummies(4, 0.5, "VDD")] + [M501] * 3 + [M200] + [M501] * 3 +
          [dummies(4, 0.5, "VDD"),
           unit("M203", 16, 2, "Y3", "VBP", "VDD", 2), unit("M203c", 16, 1, "V2", "VBPC", "Y3", 2),
           unit("M413", 20, 0.13, "YL", "K", "VDD", 4),
           unit("M402a", 8, 2, "Y4", "VBP", "YL", 2), unit("M402b", 48, 1, "Y4", "VB4", "YL", 6),
           unit("M402c", 56, 1, "V4", "VBPC", "Y4", 7), unit("M404", 4, 1, "VB4A", "VB4A", "VDD")])
P_FAR = ([("well", "VDD"), dummies(8, 4, "VDD")] + [MC1, MC1, MCB1, MCP, MCB1, MC1, MC1] +
         [dummies(8, 4, "VDD"),
          # the replica loop (V1's copy at RV): the OTA's pair, V1G's diode and Mg, each well
          # on its own net (sources at their wells); Mqt and Mx1 stand in P_NEAR's VDD well
          ("well", "SQ"), unit("Mq1", 8, 2, "DQ", "RV", "SQ", 2), unit("Mq2", 8, 2, "NG", "V1C", "SQ", 2),
          ("well", "V1C"), unit("Mx2", 16, 2, "V1G", "V1G", "V1C", 2),
          ("well", "RV"), ("gap", 2), unit("Mg", 8, 2, "RC", "V1G", "RV")])
M104, M105 = unit("M104", 16, 8, "F1", "SN", "VSS", 2), unit("M105", 16, 8, "F2", "SN", "VSS", 2)
N_NEAR = ([dummies(8, 8, "VSS"), M104, M105, unit("Msd", 12.8, 8, "SN", "SN", "VSS", 2), M105, M104,
           dummies(8, 8, "VSS"),
           unit("M106", 8, 1, "X1", "VCF", "F1"), unit("M107", 8, 1, "V1", "VCF", "F2"),
           unit("Mcf1", 1.2, 2, "VCF", "VCF", "CF1"), unit("Mcf2", 1.2, 2, "CF1", "VCF", "CF2"),
           unit("Mcf3", 1.2, 2, "CF2", "VCF", "CF3"), unit("Mcf4", 1.2, 2, "CF3", "VCF", "VSS"),
           unit("Mrs", 4, 2, "PG", "VBN", "VSS"),
           unit("M201", 8, 2, "N2", "N2", "VSS"), unit("M202", 8, 2, "V2", "N2", "VSS"),
           unit("M401", 12, 0.15, "D401", "V2", "VSS", 3), unit("M409", 8, 0.15, "K", "V2", "VSS", 2),
           unit("M301", 24, 0.15, "OUT", "V2", "VSS", 6),
           unit("M401c", 24, 1, "V4", "VBNC", "D401", 3), unit("M408", 4, 4, "VDD", "VBN", "V4"),
           ("Rm1", "rhigh", 0.5, 7.74, 15, "VDD", "VM"), ("Rm2", "rhigh", 0.5, 4.74, 15, "VM", "VSS")])
MC2C, MCB2C = unit("Mc2c", 64, 4, "V1", "NG", "C2", 8), unit("Mcb2c", 56, 4, "RV", "NG", "RC", 7)
N_MID = ([unit("M405", 16, 4, "VDD", "V4", "S4A", 2), unit("M406", 16, 4, "VB4A", "VM", "S4B", 2),
          unit("M407", 8, 2, "S4", "VBN", "VSS"),
          ("Rda", "rppd", 0.5, 1, 0, "S4A", "S4"), ("Rdb", "rppd", 0.5, 1, 0, "S4B", "S4"),
          ("Rlb", "rppd", 0.5, 0.5, 0, "VB4A", "VB4"),
          # the gap puts the OTA's narrow terminals where N_NEAR leaves room for their stubs
          ("gap", 3), unit("Mxs", 2, 2, "V1G", "VBN", "VSS"),
          unit("Mql1", 4, 8, "DQ", "DQ", "VSS"), unit("Mql2", 4, 8, "NG", "DQ", "VSS"),
          dummies(8, 4, "VSS"), MC2C, MCB2C, MC2C, dummies(8, 4, "VSS")])
MC2, MCB2 = unit("Mc2", 64, 8, "C2", "RC", "VSS", 8), unit("Mcb2", 64, 8, "RC", "RC", "VSS", 8)
N_FAR = [dummies(8, 8, "VSS"), MC2, MCB2, MC2, dummies(8, 8, "VSS")]
CAPS = [("Ca", 68.3, "OUT", "A"), ("Cb", 68.3, "V4", "V2")]


# ---- the floor plan ------------------------------------------------------------------------
def build(ch):
    """Draws everything with a channel CH nm tall; returns the channel height it needed."""
    global terms
    start("mapli_amp")
    terms = []
    right = 0
    # above the channel: PMOS rows, each with an ntap strip over each of its wells
    y = ch + 1000
    for rank, items in enumerate((P_NEAR, P_FAR)):
        xe, wells, h = place_row("pmos", y, items, "top", rank)
        ch and print("row P%d: %.1f um long, %.1f um tall" % (rank, xe / NM, h / NM))
        for net, x1, x2 in wells:
            ntap_strip(x1 + 400, x2 - 400, y + h + 600, net, rank)
            box("nwell", x1, y - 800, x2, y + h + 600 + 1000 + 600)
        right, y = max(right, xe), y + h + 600 + 1000 + 600 + 1500
    ytop = y
    # below the channel: NMOS rows, each over a ptap strip
    y = -1000
    for rank, items in enumerate((N_NEAR, N_MID, N_FAR)):
        h = max(um(it[1]) // it[3] + 580 if it[1] not in ("rppd", "rhigh") else um(it[3]) + 430
                for it in items if it[0] not in ("gap", "well"))
        y -= h
        xe, _, _ = place_row("nmos", y, items, "bot", rank)
        ch and print("row N%d: %.1f um long, %.1f um tall" % (rank, xe / NM, h / NM))
        if rank == 1:
            # the middle row lies within 10 um of the strip above it: no strip of its own
            right, y = max(right, xe), y - 1000
            continue
        ptap_strip(0, xe, y - 600 - 780, rank, "bot")
        right, y = max(right, xe), y - 600 - 780 - 1000
    ybot = y
    # capacitors beside the rows, their plates across the channel
    xc, extra, caps = right + 4000, {}, []
    for name, w, nt, nb in CAPS:
        for k, v in cmim_taps(xc, nt, nb).items():
            extra.setdefault(k, []).extend(v)
        caps.append((w, xc, nt, nb))
        xc += um(w) + 6500
    stubs = place_stubs()
    ys, ytop_ch = channel(stubs, 0, extra)
    for (w, x0, nt, nb) in caps:
        yc = min(max(ytop_ch // 2 - um(w) // 2, ybot), ytop - um(w))
        cmim(w, x0, yc, nt, nb, ys)
    ch and print("rows from %.1f to %.1f um, channel %.1f um" % (ybot / NM, ytop / NM, ytop_ch / NM))
    return ytop_ch


def main():
    need = build(0)
    assert build(need) == need, "the channel changed height between the two passes"
    save(globals().get("out", "build/layout/mapli_amp.gds"), globals().get("png"))


run(main)
