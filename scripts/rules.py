# Latch-up and wide-metal rules

import math
import os
import sys

import klayout.db as db

LUB_LIMIT_UM = 20.0
DISC_POINTS = 512                     # short of a circle by 2 nm at 100 um

# (name, layer, datatype, width above um, run above um, space um)
METAL_RULES = [
    ("m1_e", 8, 0, 0.3, 1.0, 0.22), ("m1_f", 8, 0, 10.0, 10.0, 0.6),
    ("m2_e", 10, 0, 0.39, 1.0, 0.24), ("m2_f", 10, 0, 10.0, 10.0, 0.6),
    ("m3_e", 30, 0, 0.39, 1.0, 0.24), ("m3_f", 30, 0, 10.0, 10.0, 0.6),
    ("m4_e", 50, 0, 0.39, 1.0, 0.24), ("m4_f", 50, 0, 10.0, 10.0, 0.6),
    ("m5_e", 67, 0, 0.39, 1.0, 0.24), ("m5_f", 67, 0, 10.0, 10.0, 0.6),
    ("tm2_br", 134, 0, 5.0, 50.0, 5.0),
]
BASE_LAYERS = {"activ": (1, 0), "psd": (14, 0), "nsd_block": (7, 21), "nwell": (31, 0),
               "pwell_block": (46, 21)}


class CannotRun(Exception):
    pass


def load(path, topname):
    if not os.path.isfile(path):
        raise CannotRun("no such file: %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as e:
        raise CannotRun("cannot read %s: %s" % (path, str(e).splitlines()[0]))
    if topname:
        if not layout.has_cell(topname):
            raise CannotRun("no cell %s in %s" % (topname, path))
        top = layout.cell(topname)
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise CannotRun("%d top cells in %s; name one: %s"
                            % (len(tops), path, " ".join(c.name for c in tops)))
        top = tops[0]
    return layout, top


def region(layout, top, ld):
    li = layout.find_layer(ld[0], ld[1])
    if li is None:
        return db.Region()
    r = db.Region(top.begin_shapes_rec(li))
    r.merge()
    return r


def disc(r):
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / DISC_POINTS)),
                                round(r * math.sin(2 * math.pi * k / DISC_POINTS)))
                       for k in range(DISC_POINTS)])


def grown(ties, r):
    """Ties grown by r (dbu): each tie, a band of half-width r along each edge and a disc on each
    vertex. Everything here is within r of a tie and misses at most r(1 - cos(pi/512))."""
    out = ties.dup()
    d = disc(r)
    for poly in ties.each():
        for e in poly.each_edge():
            dx, dy = e.dx(), e.dy()
            k = r / math.hypot(dx, dy)
            nx, ny = -dy * k, dx * k
            out.insert(db.Polygon([db.Point(round(e.p1.x + nx), round(e.p1.y + ny)),
                                   db.Point(round(e.p2.x + nx), round(e.p2.y + ny)),
                                   db.Point(round(e.p2.x - nx), round(e.p2.y - ny)),
                                   db.Point(round(e.p1.x - nx), round(e.p1.y - ny))]))
            out.insert(d.moved(e.p1.x, e.p1.y))
    return out.merged()


def beyond(nplus, ties, r):
    """The part of nplus farther than r (dbu) from every tie."""
    if r <= 0:
        return nplus - ties
    return nplus - grown(ties, r)


# LU.b with the deck's areas: N+ = Activ not pSD nor nSD block, p-well = the extent not NWell
# nor PWell block, tie = Activ and pSD in p-well. Every N+ point is measured (the deck passes an
# N+ region if any part of it is near a tie); the worst distance is found by bisection to 1 nm.
def lub(layout, top, dbu, extent):
    L = {k: region(layout, top, v) for k, v in BASE_LAYERS.items()}
    pwell = db.Region(extent) - L["nwell"] - L["pwell_block"]
    nplus = ((L["activ"] - L["psd"] - L["nsd_block"]) & pwell).merged()
    ties = (L["activ"] & L["psd"] & pwell).merged()
    limit = round(LUB_LIMIT_UM / dbu)
    fig = {"lub_limit_um": "%g" % LUB_LIMIT_UM, "lub_nplus_areas": nplus.count(),
           "lub_ties": ties.count()}
    if nplus.is_empty():
        fig.update(lub_worst_um="none", lub_violating_areas=0)
        return fig, True
    if ties.is_empty():
        fig.update(lub_worst_um="none (no substrate tie)", lub_violating_areas=nplus.count())
        return fig, False
    far = beyond(nplus, ties, limit)
    fig["lub_violating_areas"] = nplus.overlapping(far).count() if not far.is_empty() else 0
    # worst distance: the smallest r (dbu) at which nothing lies beyond, by bisection
    b = nplus.bbox() + ties.bbox()
    top_r = int(math.hypot(b.width(), b.height())) + 2
    lo, hi = 0, limit
    if not far.is_empty():
        lo = hi
        hi = min(2 * hi, top_r)
        while not beyond(nplus, ties, hi).is_empty():
            if hi >= top_r:
                raise CannotRun("LU.b: N+ not covered at the layout's diagonal")
            lo, hi = hi, min(2 * hi, top_r)
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if beyond(nplus, ties, mid).is_empty():
            hi = mid
        else:
            lo = mid
    fig["lub_worst_um"] = "%.3f" % (hi * dbu)
    return fig, fig["lub_violating_areas"] == 0


# wide-metal spacing: the wide part of a layer survives shrinking and regrowing by half the width
# limit; a space below the limit between the wide part and any shape over a parallel run above
# the run limit (Euclidean) is a violation. Two checks: wide part against the whole layer
# (separation), which misses a shape that is itself wide (its own edge, lying on the wide
# part's, shields the space), and the wide part against itself (space), which catches those
def metal(layout, top, dbu):
    fig, failed = {}, []
    for name, ln, dt, width, run, space in METAL_RULES:
        m = region(layout, top, (ln, dt))
        half = round(width / 2 / dbu)
        wide = m.sized(-half).sized(half)
        min_proj = round(run / dbu) + 1
        sp = round(space / dbu)

        def pairs(d):
            return (m.separation_check(wide, d, False, db.Region.Euclidian, None, min_proj, None),
                    wide.space_check(d, False, db.Region.Euclidian, None, min_proj, None))
        beside, between = pairs(sp)
        dists = [ep.distance() for e in pairs(2 * sp) for ep in e.each()]
        fig[name + "_limit_um"] = "%g" % space
        fig[name + "_wide_areas"] = wide.count()
        fig[name + "_violations"] = beside.count() + between.count()
        fig[name + "_wide_wide_violations"] = between.count()
        fig[name + "_min_space_um"] = "%.3f" % (min(dists) * dbu) if dists else "none"
        if beside.count() or between.count():
            failed.append(name)
    return fig, failed


def main(argv):
    if len(argv) not in (2, 3):
        raise CannotRun("usage: rules.py GDS [TOPCELL]")
    layout, top = load(argv[1], argv[2] if len(argv) == 3 else None)
    dbu = layout.dbu
    used = list(BASE_LAYERS.values()) + [(r[1], r[2]) for r in METAL_RULES]
    if all(region(layout, top, ld).is_empty() for ld in used):
        raise CannotRun("nothing to measure: %s has no shape on the layers read here" % top.name)
    extent = top.bbox()
    print("rules.py: %s, top cell %s" % (argv[1], top.name))
    figs, lub_ok = lub(layout, top, dbu, extent)
    mfig, mfailed = metal(layout, top, dbu)
    figs.update(mfig)
    for k, v in figs.items():
        print("%s = %s" % (k, v))
    failed = ([] if lub_ok else ["lub"]) + mfailed
    print("verdict: " + ("FAIL " + " ".join(failed) if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except CannotRun as e:
        print("rules.py: cannot run: %s" % e, file=sys.stderr)
        sys.exit(2)
    except Exception as e:  # any other fault is "cannot run", never a verdict
        print("rules.py: cannot run: %s: %s" % (type(e).__name__, str(e).split("\n")[0]),
              file=sys.stderr)
        sys.exit(2)
