# Test layouts for rules.py
#
# Usage: $PYTHON_EXE tests/cases/rule_cases.py OUTDIR
# Writes OUTDIR/<case>.gds (top cell TOP, plain boxes, um) near each limit of scripts/rules.py:
# one that breaks the rule and one that keeps it. tests/rules.test holds the expected figures.

import os
import sys

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TM2 = (134, 0)


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def box(self, ld, x1, y1, x2, y2):
        li = self.layout.layer(ld[0], ld[1])
        self.top.shapes(li).insert(db.DBox(x1, y1, x2, y2))

    def nplus(self, *b):
        self.box(ACTIV, *b)

    def tie(self, *b):
        self.box(ACTIV, *b)
        self.box(PSD, *b)


def lub_line(length):
    # tie at x -1..0, N+ from x 10 to `length`, both 2 um tall: worst = length
    c = Case()
    c.tie(-1, 0, 0, 2)
    c.nplus(10, 0, length, 2)
    return c


def lub_diag(x, y):
    # tie -1..0 x -1..0, a 1 um N+ square whose far corner is (x, y): worst = hypot(x, y)
    c = Case()
    c.tie(-1, -1, 0, 0)
    c.nplus(x - 1, y - 1, x, y)
    return c


def lub_two(right, left):
    # one tie, N+ to its right reaching `right`, N+ to its left reaching -1 - `left`
    c = Case()
    c.tie(-1, 0, 0, 2)
    c.nplus(10, 0, right, 2)
    c.nplus(-1 - left, 0, -11, 2)
    return c


def lub_long(ties):
    # 60 um N+ (a long device); ties from: left end, right end, below the middle
    c = Case()
    c.nplus(0, 0, 60, 2)
    spots = {"left": (-1.5, 0, -0.5, 2), "right": (60.5, 0, 61.5, 2),
             "middle": (29.5, -1.5, 30.5, -0.5)}
    for t in ties:
        c.tie(*spots[t])
    return c


def lub_ring(inner):
    # 1 um tie ring around an inner square of side `inner`, 2 um N+ at its centre: worst = inner/2
    c = Case()
    c.tie(-1, -1, inner + 1, 0)
    c.tie(-1, inner, inner + 1, inner + 1)
    c.tie(-1, 0, 0, inner)
    c.tie(inner, 0, inner + 1, inner)
    h = inner / 2
    c.nplus(h - 1, h - 1, h + 1, h + 1)
    return c


def lub_excluded(layer):
    # N+ at 19 um in p-well, and a far N+ (40 um) that `layer` takes out of the rule
    c = lub_line(19)
    c.nplus(30, 0, 40, 2)
    c.box(layer, 29, -1, 41, 3)
    return c


def lub_tie_in_nwell():
    # P+ Activ in an n-well is no substrate tie: N+ reaches 25 um from the real tie
    c = lub_line(25)
    c.tie(26, 0, 27, 2)
    c.box(NWELL, 25.5, -1, 27.5, 3)
    return c


def wide_pair(ld, width, length, space, nwidth, nlength):
    # a line `width` x `length`, and beside it a neighbour `nwidth` x `nlength` at `space`
    c = Case()
    c.box(ld, 0, 0, width, length)
    c.box(ld, width + space, 0, width + space + nwidth, nlength)
    return c


def wide_two(ld, right, left):
    # a 0.5 um line with 0.2 um neighbours at `right` on its right and `left` on its left
    c = Case()
    c.box(ld, 0, 0, 0.5, 5)
    c.box(ld, 0.5 + right, 0, 0.7 + right, 5)
    c.box(ld, -0.2 - left, 0, -left, 5)
    return c


def cases():
    m1 = METAL[1]
    yield "lub_19", lub_line(19)
    yield "lub_21", lub_line(21)
    yield "lub_diag_19p2", lub_diag(12, 15)
    yield "lub_diag_20p5", lub_diag(15, 14)
    yield "lub_two_19_21", lub_two(19, 21)
    yield "lub_two_21_19", lub_two(21, 19)
    yield "lub_long_one_end", lub_long(["left"])
    yield "lub_long_two_ends", lub_long(["left", "right"])
    yield "lub_long_ends_middle", lub_long(["left", "right", "middle"])
    yield "lub_ring_38", lub_ring(38)
    yield "lub_ring_42", lub_ring(42)
    yield "lub_nwell", lub_excluded(NWELL)
    yield "lub_pwell_block", lub_excluded(PWELL_BLOCK)
    yield "lub_nsd_block", lub_excluded(NSD_BLOCK)
    yield "lub_tie_in_nwell", lub_tie_in_nwell()
    yield "m1_e_0p21", wide_pair(m1, 0.5, 5, 0.21, 0.2, 5)
    yield "m1_e_0p23", wide_pair(m1, 0.5, 5, 0.23, 0.2, 5)
    yield "m1_e_w0p30", wide_pair(m1, 0.30, 5, 0.21, 0.2, 5)
    yield "m1_e_w0p31", wide_pair(m1, 0.31, 5, 0.21, 0.2, 5)
    yield "m1_e_run1p0", wide_pair(m1, 0.5, 5, 0.21, 0.2, 1.0)
    yield "m1_e_run1p1", wide_pair(m1, 0.5, 5, 0.21, 0.2, 1.1)
    yield "m1_e_two_21_23", wide_two(m1, 0.21, 0.23)
    yield "m1_e_two_23_21", wide_two(m1, 0.23, 0.21)
    for n in (2, 3, 4, 5):
        yield "m%d_e_0p23" % n, wide_pair(METAL[n], 0.5, 5, 0.23, 0.2, 5)
        yield "m%d_e_0p25" % n, wide_pair(METAL[n], 0.5, 5, 0.25, 0.2, 5)
    for n in (1, 2, 3, 4, 5):
        yield "m%d_f_0p59" % n, wide_pair(METAL[n], 12, 20, 0.59, 1, 20)
        yield "m%d_f_0p61" % n, wide_pair(METAL[n], 12, 20, 0.61, 1, 20)
    yield "m1_f_run10", wide_pair(m1, 12, 20, 0.59, 1, 10)
    yield "tm2_4p9", wide_pair(TM2, 6, 60, 4.9, 2, 60)
    yield "tm2_5p1", wide_pair(TM2, 6, 60, 5.1, 2, 60)
    yield "tm2_run50", wide_pair(TM2, 6, 60, 4.9, 2, 50)
    # both lines wide, each near its limit
    yield "m1_e_both_0p21", wide_pair(m1, 0.5, 5, 0.21, 0.5, 5)
    yield "m1_e_both_0p23", wide_pair(m1, 0.5, 5, 0.23, 0.5, 5)
    for n in (2, 3, 4, 5):
        yield "m%d_e_both_0p23" % n, wide_pair(METAL[n], 0.5, 5, 0.23, 0.5, 5)
        yield "m%d_e_both_0p25" % n, wide_pair(METAL[n], 0.5, 5, 0.25, 0.5, 5)
    for n in (1, 2, 3, 4, 5):
        yield "m%d_f_both_0p59" % n, wide_pair(METAL[n], 12, 20, 0.59, 12, 20)
        yield "m%d_f_both_0p61" % n, wide_pair(METAL[n], 12, 20, 0.61, 12, 20)
    yield "tm2_both_4p9", wide_pair(TM2, 6, 60, 4.9, 6, 60)
    yield "tm2_both_5p1", wide_pair(TM2, 6, 60, 5.1, 6, 60)
    yield "empty", Case()


def main(argv):
    if len(argv) != 2:
        print("usage: rule_cases.py OUTDIR", file=sys.stderr)
        return 2
    os.makedirs(argv[1], exist_ok=True)
    for name, c in cases():
        c.layout.write(os.path.join(argv[1], name + ".gds"))
        print(name)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
