# mapli_taps layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import prims  # noqa: E402
from prims import box, pcell, via, mos, res, port, start, save, run  # noqa: E402

# ---- the unit tile (nm, from its lower left corner; odd rows mirror it about its middle) ----
# A ptap strip at the foot; the tap switch (sg13_lv_nmos 2/0.5) at the left, over the unit's
# lower Metal1 run-out; the rhigh unit (10 x 1.3 um) at the right. The unit's lower end (its
# tap) runs out left under the switch and up on Metal2 to the switch's source bar; its upper
# end runs out right into the next tile's switch source, so that neighbours in a row are
# joined through the switch between them. The drain bar rises on Metal3 to the column line over
# the unit's middle, the gate strap to the ROW line on Metal4.
P, PY = 12400, 4620                 # tile pitch
X0 = 400                            # switch: Activ from X0 to X0 + 1.18 um
YR = 1730                           # unit body from YR, 1.3 um; its implant 0.31 um off the strip
Y0 = YR + 60                        # switch Activ from Y0, 0.19 um over the lower run-out
XR = X0 + 1180 + 400 + 200          # unit poly from XR: 0.4 um from Activ to the implant
XC = P // 2                         # column line, over the unit in both orientations
YG = Y0 + 2380                      # gate strap and ROW line
YD = Y0 + 1750                      # drain bar
YT, YF = YR - 280, YR + 1580        # the unit's tap bar and far bar
STRIP_L = 780                       # ptap strip, 0.78 um of Activ


def tile(ly, name, kind):
    """Draws a tile into its own cell: kind "unit", or a dummy ("dummy", "bare" without a
    switch) with every terminal on VSS and the PCell's bars alone (no run-outs)."""
    top = prims.cv.top
    prims.cv.top = cell = ly.create_cell(name)
    if kind == "unit":
        mos("nmos", 2, 0.5, 1, X0, Y0, "CL", "ROW", "T")
        res("rhigh", 10, 1.3, 0, XR, YR, "T", "T1")
        via(X0 + 1000, YT, 1, 2)                                # the tap up to the source bar
        box("m2", X0 - 700, YT - 200, X0 + 1200, Y0 + 450)
        via(X0 + 1680, YD, 2, 3)                                # drain to the column line
        box("m3", X0 + 1680, YD - 150, XC + 150, YD + 150)
        via(X0 + 590, YG, 1, 4)                                 # gate to the ROW line
    else:
        pcell("rhigh", XR, YR, w="10u", l="1.3u", b=0)
        box("m1", 7000, 600, 7300, YR - 150)                    # bars to the strips below
        box("m1", 7000, YR + 1450, 7300, PY + 300)              # and above
        if kind == "dummy":
            mos("nmos", 2, 0.5, 1, X0, Y0, "VSS", "VSS", "VSS")
            box("m1", X0 + 70, 600, X0 + 230, Y0 + 100)         # its source strip to the strip
    prims.cv.top = top
    return cell


def place(cell, c, r):
    """Column c, row r: odd rows mirrored about the tile's middle."""
    t = db.Trans(db.Trans.M90, c * P + P, r * PY) if r % 2 else db.Trans(c * P, r * PY)
    prims.cv.top.insert(db.CellInstArray(cell.cell_index(), t))


def at(c, r, x):
    """Absolute x of a tile's local x in column c, row r."""
    return c * P + (P - x if r % 2 else x)


def strip(x1, x2, y):
    pcell("ptap1", x1, y, w="%gu" % ((x2 - x1) / 1000), l="%gu" % (STRIP_L / 1000))


# ---- the MIMs at the string's ends: the PCell's TopMetal1 plate on the reference, reached by a
# TopMetal1 arm and a TopVia1 right of the Metal5 plate; the Metal5 plate to VSS by an arm
def cmim(xm, ym, yv, xv, ys, xs):
    pcell("cmim", xm, ym, w="36.5u", l="36.5u")
    box("tm1", xm + 36000, yv - 820, xv + 1000, yv + 820)
    box("m5", xv - 310, yv - 310, xv + 310, yv + 310)
    box("tv1", xv - 210, yv - 210, xv + 210, yv + 210)
    via(xv, yv, 3, 5)
    box("m5", xm + 36000, ys - 500, xs + 200, ys + 500)
    via(xs, ys, 1, 5)


def main():
    start("mapli_taps")
    ly = prims.cv.ly
    cells = {k: tile(ly, "mapli_taps_" + k, k) for k in ("unit", "dummy", "bare")}
    # 16 x 16 units in a ring of dummies; where a row's last unit runs out into the ring, the
    # dummy there has no switch
    for r in range(-1, 17):
        for c in range(-1, 17):
            if 0 <= r < 16 and 0 <= c < 16:
                kind = "unit"
            elif 0 <= r < 16 and c == (-1 if r % 2 else 16):
                kind = "bare"
            else:
                kind = "dummy"
            place(cells[kind], c, r)
    # ptap strips under every tile row and over the top one; VSS bars join them at both ends
    xl, xr = -P - 900, 17 * P + 900
    for r in range(-1, 18):
        strip(xl, xr, r * PY)
    # the foot: column switches under the column lines, a strip under them
    yk = -PY - 2880
    strip(xl, xr, yk - 1360)
    box("m1", xl, yk - 1360 + 90, xl + 600, 17 * PY + 690)
    box("m1", xr - 600, yk - 1360 + 90, xr, 17 * PY + 690)
    port("VSS", 1, xl + 300, 17 * PY + 400)
    xe = 17 * P + 2000
    for c in range(16):
        xk = c * P + XC - 1355
        mos("nmos", 2, 0.5, 1, xk, yk, "CL%d" % c, "COL%d" % c, "DACV")
        via(c * P + XC, yk + 1750, 2, 3)
        box("m3", c * P + XC - 150, yk + 1750, c * P + XC + 150, 17 * PY)
        via(xk - 450, yk + 250, 2, 3)
        via(xk + 590, yk + 2380, 1, 4)
        box("m4", xk + 590 - 200, yk - 2200, xk + 590 + 200, yk + 2380)
        port("COL%d" % c, 4, xk + 590, yk - 2000)
    box("m3", XC - 1355 - 650, yk + 100, xe, yk + 400)
    port("DACV", 3, xe - 300, yk + 250)
    # the serpentine: in a row the tiles join themselves; at a row's end the last unit's far bar
    # goes up on Metal2 to the tap bar above
    for r in range(16):
        y = r * PY
        if r < 15:
            x = at(0 if r % 2 else 15, r, 9000)
            via(x, y + YF, 1, 2)
            via(x, y + PY + YT, 1, 2)
            box("m2", x - 200, y + YF, x + 200, y + PY + YT)
        # the ROW line across the row
        box("m4", -P, y + YG - 150, xe, y + YG + 150)
        port("ROW%d" % r, 4, xe - 300, y + YG)
    # the string's ends on Metal3 to their MIMs at the left: VREFL at tap 0 (row 0, column 0,
    # tap bar), VREFH at unit 256's far bar (row 15, column 0)
    xv = -P - 2000
    yl, yh = YT, 15 * PY + YF
    via(at(0, 0, XR + 300), yl, 1, 3)
    via(at(0, 15, 12000), yh, 1, 3)
    box("m3", xv, yl - 150, at(0, 0, XR + 300), yl + 150)
    box("m3", xv, yh - 150, at(0, 15, 12000), yh + 150)
    port("VREFL", 3, xv + 800, yl)
    port("VREFH", 3, xv + 800, yh)
    xm = xv - 1000 - 310 - 37100
    # the VSS arms at a height where the dummies' Metal2 leaves room (between their source and
    # drain bars)
    cmim(xm, yk - 1360 + 600, yl, xv, 2 * PY + 2790, xl + 300)
    cmim(xm, 17 * PY + 780 - 600 - 36500, yh, xv, 11 * PY + 2790, xl + 300)
    save(globals().get("out", "build/layout/mapli_taps.gds"), globals().get("png"))


run(main)
