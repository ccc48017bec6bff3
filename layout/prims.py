# Layout primitives

import os
import sys
import traceback

import klayout.db as db

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
          "nwell": (31, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
          "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0),
          "tm1": (126, 0), "m1t": (8, 25), "m2t": (10, 25), "m3t": (30, 25), "m4t": (50, 25),
          "m5t": (67, 25), "m1p": (8, 2), "m2p": (10, 2), "m3p": (30, 2), "m4p": (50, 2),
          "m5p": (67, 2)}


class Canvas:
    """The layout being drawn and its one top cell; start() makes a new one."""
    ly = top = L = None


cv = Canvas()


def start(name):
    cv.ly = db.Layout()
    cv.ly.dbu = 1.0 / NM
    cv.top = cv.ly.create_cell(name)
    cv.L = {n: cv.ly.layer(*ld) for n, ld in LAYERS.items()}
    return cv.top


NM = 1000                                   # dbu a um (dbu = 1 nm)


def um(x):
    return int(round(x * NM))


def box(layer, x1, y1, x2, y2):
    cv.top.shapes(cv.L[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, x, y, **params):
    c = cv.ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    assert c is not None, "PCell %s %s not made" % (name, params)
    cv.top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, y)))
    return c


# ---- vias: 0.19 um cuts with the kit's enclosures; 0.4 um pads on Metal2..Metal5 so that no
# pad of a via stack breaks the minimum area
def via(x, y, lo, hi):
    for m in range(lo, hi + 1):
        if m == 1:
            box("m1", x - 145, y - 105, x + 145, y + 105)
        else:
            box("m%d" % m, x - 200, y - 200, x + 200, y + 200)
    for m in range(lo, hi):
        box("v%d" % m, x - 95, y - 95, x + 95, y + 95)


# a terminal at (x, y0) on Metal m joined to a Metal4 track at yt: on Metal3 for a device above
# the track channel ("top"), on Metal5 for one below it
def stub(x, y0, m, yt, side):
    if side == "top":
        via(x, y0, m, 3)
        box("m3", x - 120, yt, x + 120, y0)
        via(x, yt, 3, 4)
    else:
        via(x, y0, m, 5)
        box("m5", x - 120, y0, x + 120, yt)
        via(x, yt, 4, 5)


# ---- one MOS: the PCell, Metal2 bars for source and drain, the gate strap -------------------
# The PCell's fingers stand upright: strip i (Metal1 over its contacts) at x0 + i p + 0.15 um,
# p = l + 0.38 um; even strips are the source, odd the drain. Source bar low on the fingers and
# reaching left of the device, drain bar high and reaching right, gate strap (poly, contacts,
# Metal1) above the fingers. Returns the three terminals as (net, x_lo, x_hi, y, metal): a
# stub may leave the terminal anywhere in [x_lo, x_hi] at height y from that metal.
def mos(kind, w, l, ng, x0, y0, d, g, s):
    wf, p = um(w) // ng, um(l) + 380
    assert wf >= 1120 and wf % 10 == 0, "finger too narrow for two bars: %s" % ((w, ng),)
    pcell(kind, x0, y0, w="%gu" % w, l="%gu" % l, ng=ng)
    xs = [x0 + i * p + 150 for i in range(ng + 1)]
    ys, yd = y0 + 250, y0 + wf - 250
    for i, x in enumerate(xs):
        via(x, ys if i % 2 == 0 else yd, 1, 2)
    xend = x0 + ng * p + 300
    box("m2", x0 - 700, ys - 200, xs[-1 if ng % 2 == 0 else -2] + 200, ys + 200)
    box("m2", xs[1] - 200, yd - 200, xend + 700, yd + 200)
    # gate strap: poly joining the fingers' ends, a contact over each finger, Metal1 along it
    gy = y0 + wf + 180
    xc = [x0 + 340 + k * p + um(l) // 2 for k in range(ng)]
    box("poly", min(x0 + 340, xc[0] - 160), gy, max(x0 + 340 + (ng - 1) * p + um(l), xc[-1] + 160),
        gy + 400)
    for x in xc:
        box("cont", x - 80, gy + 120, x + 80, gy + 280)
    xend = x0 + ng * p + 300
    gx1, gx2 = min(xc[0] - 445, x0 + 150), max(xc[-1] + 445, xend - 150)
    box("m1", gx1, gy + 95, gx2, gy + 305)
    if d == g == s:
        # a dummy: every strip runs up into a gate bar that spans them all
        for x in xs:
            box("m1", x - 80, y0, x + 80, gy + 305)
        box("m1", xs[0] - 80, gy + 95, xs[-1] + 80, gy + 305)
        return (xend, [(s, x0 - 600, xs[0], ys, 2), None, None])
    return (xend, [(s, x0 - 600, xs[-1 if ng % 2 == 0 else -2], ys, 2), (d, xs[1], xend + 600, yd, 2),
                   (g, gx1 + 145, gx2 - 145, gy + 200, 1)])


# ---- one poly resistor (rppd or rhigh), upright. With no bend its lower end's Metal1 runs out
# to the left and its upper end's to the right; with an odd number of bends (an even number of
# segments, 0.68 um apart) both ends are at the bottom, the first run out left, the last right.
def res(kind, w, l, b, x0, y0, a, bnet):
    pcell(kind, x0, y0, w="%gu" % w, l="%gu" % l, b=b)
    wl, ll = um(w), um(l)
    box("m1", x0 - 1100, y0 - 430, x0 + wl - 20, y0 - 130)
    if b == 0:
        box("m1", x0 + 20, y0 + ll + 130, x0 + wl + 1100, y0 + ll + 430)
        return (x0 + wl + 600, [(a, x0 - 950, x0 - 150, y0 - 280, 1),
                                (bnet, x0 + wl + 150, x0 + wl + 950, y0 + ll + 280, 1)])
    assert b % 2 == 1, "an even number of bends would put the second end on top"
    xr = x0 + b * 680
    box("m1", xr + 20, y0 - 430, xr + wl + 1100, y0 - 130)
    return (xr + wl + 600, [(a, x0 - 950, x0 - 150, y0 - 280, 1),
                            (bnet, xr + wl + 150, xr + wl + 950, y0 - 280, 1)])


# ---- a port: its label on METAL's text layer and a small pin shape under it
def port(net, metal, x, y):
    cv.top.shapes(cv.L["m%dt" % metal]).insert(db.Text(net, db.Trans(x, y)))
    box("m%dp" % metal, x - 200, y - 120, x + 200, y + 120)


# ---- writes the layout, prints its size; with png, a picture of it for the datasheet
def save(out, png=None):
    cv.ly.write(out)
    bb = cv.top.bbox()
    print("%s: %.1f x %.1f um = %.0f um2 -> %s" % (
        cv.top.name, bb.width() / NM, bb.height() / NM, bb.width() * bb.height() / NM / NM, out))
    if png:
        import klayout.lay as lay
        view = lay.LayoutView()
        view.load_layout(out)
        view.max_hier()
        view.load_layer_props(os.environ["KLAYOUT_PATH"] + "/tech/sg13g2.lyp")
        view.zoom_fit()
        view.save_image(png, 1200, int(1200 * bb.height() / bb.width()) + 40)
        print("picture -> %s" % png)
    sys.stdout.flush()


# ---- runs a layout script's body: KLayout's batch mode would hide an exception and exit 0
def run(body):
    try:
        body()
    except Exception:
        traceback.print_exc()
        sys.stderr.flush()
        os._exit(1)
