# mapli_bias layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from prims import NM, stub, cv, um, box, pcell, via, mos, port, start, save, run  # noqa: E402

# ---- floor plan ----------------------------------------------------------------------------
# R1's column on the left, the full height of the cell. Right of it, from the bottom: a ptap
# ring round the NMOS row, a channel of Metal4 tracks (one height a net, or nets whose spans
# do not overlap), and an ntap ring round the PMOS row in one n-well. Every terminal reaches its
# track by a stub: Metal5 up from below the channel, Metal3 down from above it.
GAP = 700             # each side of a device
PITCH = 620           # between stubs of one side
RSEG, RPITCH = 16.2, 1680   # R1's segment length (um) and the segments' pitch (nm)

# a MOS: (name, w, l, ng, d, g, s); "dum" units have every terminal on VSS and LVS drops them.
# NMOS row: M1 and M2's four units in common centroid between dummies, M2C beside M2, then the
# VBNC leg (M6, M7), the VBPC leg's NMOS (M8, M8C) and the start-up's NMOS (MS2-MS4).
U2 = ("M2", 2, 2, 1, "N2", "VBN", "NR")
DUM = ("dum", 2, 2, 1, "VSS", "VSS", "VSS")
N_ROW = [DUM, U2, U2, ("M1", 2, 2, 1, "VBN", "VBN", "VSS"), U2, U2, DUM,
         ("M2C", 4, 2, 2, "VBP", "VBNC", "N2"),
         ("M6", 2, 1, 1, "VBNC", "VBNC", "N6"), ("M7", 0.15, 0.55, 1, "N6", "VBNC", "VSS"),
         ("M8", 2, 2, 1, "N8", "VBN", "VSS"), ("M8C", 2, 1, 1, "VBPC", "VBNC", "N8"),
         ("MS2", 2, 2, 1, "NS", "VBN", "VSS"), ("MS3", 1, 0.5, 1, "VBP", "NS", "VBN"),
         ("MS4", 0.5, 1, 1, "VBPC", "NS", "VSS")]
# PMOS row: M3C, M3 beside M4, M5 (the VBNC leg's source), the VBPC leg's PMOS (M9, M10) and
# the start-up's pull-up MS1. One finger each, as in the schematic: M4 is the amplifier's
# VBP unit, and a finger's width moves its threshold.
P_ROW = [("M3C", 4, 1, 1, "VBN", "VBPC", "N3"), ("M3", 4, 2, 1, "N3", "VBP", "VDD"),
         ("M4", 4, 2, 1, "VBP", "VBP", "VDD"), ("M5", 4, 2, 1, "VBNC", "VBP", "VDD"),
         ("M9", 4, 1, 1, "VBPC", "VBPC", "N9"), ("M10", 0.15, 0.3, 1, "N9", "VBPC", "VDD"),
         ("MS1", 0.15, 20, 1, "NS", "VSS", "VDD")]
# the channel's tracks from the top down; nets in one tuple share a height
TRACKS = [("VDD",), ("N3", "N9"), ("VBP",), ("VBPC",), ("NS",), ("VBN",), ("VBNC",), ("VSS",),
          ("N2", "N6", "N8"), ("NR",)]
WIDE = ("VDD", "VSS")
terms = []            # (net, x_lo, x_hi, y, metal, side)


def narrow(kind, w, l, x0, y0, d, g, s):
    """One finger too narrow for mos()'s two bars: source and drain leave from the PCell's
    own contact strips on Metal1; the gate rises to a poly strap and Metal1 as in mos()."""
    c = pcell(kind, x0, y0, w="%gu" % w, l="%gu" % l, ng=1)
    strips = sorted({sh.bbox() for sh in c.shapes(cv.L["m1"]).each()}, key=lambda b: b.left)
    act, gate = c.bbox(cv.L["activ"]), c.bbox(cv.L["poly"])
    xs, xd = [x0 + b.center().x for b in strips]
    yt = y0 + strips[0].center().y
    gy = y0 + act.top + 180
    xc = x0 + gate.center().x
    box("poly", x0 + gate.left, y0 + gate.top - 100, x0 + gate.right, gy + 400)
    box("cont", xc - 80, gy + 120, xc + 80, gy + 280)
    xend = x0 + act.right
    for x in (xs, xd):
        box("m1", x - 160, yt - 150, x + 160, yt + 150)      # a contact strip's own Metal1 is under M1.d
    box("m1", x0 - 1100, gy + 95, xend + 1100, gy + 305)
    return xend, [(s, xs, xs, yt, 1), (d, xd, xd, yt, 1), (g, x0 - 950, xend + 950, gy + 200, 1)]


def place_row(kind, x, y0, items, side):
    """Places ITEMS from x at height y0; returns the row's end. A narrow device stands 0.6 um
    further from its neighbours, where its gate strap reaches out past its two strips."""
    for name, w, l, ng, d, g, s in items:
        if um(w) // ng >= 1120:
            xend, ts = mos(kind, w, l, ng, x + GAP, y0, d, g, s)
            x = xend + GAP
        else:
            xend, ts = narrow(kind, w, l, x + GAP + 600, y0, d, g, s)
            x = xend + GAP + 600
        terms.extend(t + (side,) for t in ts if t)
    return x


def ring(kind, x1, y1, x2, y2, t, net, side):
    """A tap ring of four strips (t nm wide), the side strips 0.3 um short of the end strips
    (abutting, the PCells' contacts came 0.16 um apart: Cnt.b), their Metal1 run on into the
    end strips' so that the corners join; one terminal on the strip that faces the channel."""
    g = 300
    for (a, b, c, d) in ((x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2),
                         (x1, y1 + t + g, x1 + t, y2 - t - g), (x2 - t, y1 + t + g, x2, y2 - t - g)):
        m1 = pcell(kind, a, b, w="%gu" % ((c - a) / NM), l="%gu" % ((d - b) / NM)).bbox(cv.L["m1"])
        if c - a == t:
            box("m1", a + m1.left, y1 + t // 2, a + m1.right, y2 - t // 2)
            if kind == "ptap1":                 # one pSD across the gaps (pSD.b)
                box("psd", a - 30, y1, c + 30, y2)
    yf = y2 - t // 2 if side == "bot" else y1 + t // 2
    terms.append((net, x1 + 400, x2 - 400, yf, 1, side))


def resistor_column(x0, y0):
    """R1 as six equal rppd segments in series (NR at the second segment's foot, VSS at the
    seventh's), joined head to head by Metal1, between two dummy segments shorted by Metal1
    along their length; both dummies are on VSS."""
    ll = um(RSEG)
    xs = [x0 + i * RPITCH for i in range(8)]
    for x in xs:
        pcell("rppd", x, y0, w="1u", l="%gu" % RSEG, b=0)
    # one salicide block, one EXTBlock and one pSD over the column, as the PCell draws over
    # a bent resistor's segments (apart, the segments' own break Sal.b, EXTB.b and EXTB.c)
    for name, ld, dx, dy in (("sal", (28, 0), 200, 0), ("extb", (111, 0), 200, 610),
                             ("psd", (14, 0), 180, 610)):
        cv.L[name] = cv.ly.layer(*ld)
        box(name, xs[0] - dx, y0 - dy, xs[7] + 1000 + dx, y0 + ll + dy)
    foot, head = (y0 - 430, y0 - 130), (y0 + ll + 130, y0 + ll + 430)
    for i in (1, 3, 5):
        box("m1", xs[i] + 20, head[0], xs[i + 1] + 980, head[1])
    for i in (2, 4, 6):
        box("m1", xs[i] + 20, foot[0], xs[i + 1] + 980, foot[1])
    for i in (0, 7):
        box("m1", xs[i] + 20, foot[0], xs[i] + 980, head[1])
    terms.append(("NR", xs[1] + 500, xs[1] + 500, y0 - 280, 1, "bot"))
    terms.append(("VSS", xs[0] + 500, xs[0] + 500, y0 + ll + 280, 1, "top"))
    return xs[7] + 1200, (xs[6] + 20, foot[0], foot[1])


def place_stubs():
    """Each terminal's stub where it stands PITCH from every stub already placed on its side,
    as near its middle as that allows; point terminals first."""
    taken, out = {"top": [], "bot": []}, []
    for (net, lo, hi, y, m, side) in sorted(terms, key=lambda t: t[2] - t[1]):
        mid = (lo + hi) // 2 // 5 * 5
        for x in sorted(range(lo // 5 * 5, hi + 1, 5), key=lambda x: abs(x - mid)):
            if all(abs(x - o) >= PITCH for o in taken[side]):
                break
        else:
            raise RuntimeError("no room for a stub of %s at y %d between %d and %d" % (net, y, lo, hi))
        taken[side].append(x)
        out.append((net, x, y, m, side))
    return out


def channel(stubs, ytop):
    """The tracks of TRACKS from ytop down, each from its net's first stub to its last, with
    the net's label at its left end; the stubs to them. Returns the channel's bottom."""
    span = {}
    for (n, x, _, _, _) in stubs:
        span.setdefault(n, []).append(x)
    ys, y = {}, ytop
    for nets in TRACKS:
        wide = any(n in WIDE for n in nets)
        y -= 500 if wide else 350
        for n in nets:
            ys[n] = y
        spans = sorted((min(span[n]) - 1200, max(span[n]) + 200) for n in nets)
        assert all(a[1] + 600 < b[0] for a, b in zip(spans, spans[1:])), "tracks overlap: %s" % (nets,)
        for n in nets:
            hw = 300 if wide else 120
            box("m4", min(span[n]) - 1200, y - hw, max(span[n]) + 200, y + hw)
            if n in PORTS:
                port(n, 4, min(span[n]) - 1000, y)
        y -= 500 if wide else 350
    for (net, x, y0, m, side) in stubs:
        stub(x, y0, m, ys[net], side)
    return y


PORTS = ("VDD", "VSS", "VBP", "VBPC", "VBN", "VBNC")


def channel_height():
    n_wide = sum(any(n in WIDE for n in t) for t in TRACKS)
    return n_wide * 1000 + (len(TRACKS) - n_wide) * 700


def main():
    start("mapli_bias")
    # R1's column; its foot level with the ptap ring's lower strip
    xr, (xj, fy0, fy1) = resistor_column(0, 600)
    xl = xr + 1500
    # NMOS row in its ptap ring
    yn0 = 780 + 600
    xn = place_row("nmos", xl + 780, yn0, N_ROW, "bot")
    # PMOS row in its ntap ring and n-well, above the channel
    ych0 = yn0 + 2000 + 580 + 600 + 780 + 300
    yp = ych0 + channel_height() + 300
    yp0 = yp + 1000 + 600
    hp = 4000 + 580                       # the PMOS row's height: 4 um fingers and the strap
    xp = place_row("pmos", xl + 1000, yp0, P_ROW, "top")
    xright = max(xn, xp) + 1000
    ring("ptap1", xl, 0, xright, yn0 + 2580 + 600 + 780, 780, "VSS", "bot")
    ytop = yp0 + hp + 600 + 1000
    ring("ntap1", xl, yp, xright, ytop, 1000, "VDD", "top")
    box("nwell", xl - 240, yp - 240, xright + 240, ytop + 240)
    # R1's VSS end and the right dummy join the ptap ring's lower strip
    box("m1", xj, fy0, xl + 600, fy1)
    ybot = channel(place_stubs(), yp - 300)
    assert ybot >= yn0 + 2580 + 600 + 780 + 200, "the channel runs into the ptap ring"
    save(globals().get("out", "build/layout/mapli_bias.gds"), globals().get("png"))


run(main)
