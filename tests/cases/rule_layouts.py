"""Writes the test layouts for layout/rules.py into the folder given."""

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


def box(cell, layer, left, bottom, right, top):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


# 1 x 1 um P+ tie with its lower left corner at (x, y)
def tie(cell, x=0.0, y=0.0, contacted=True):
    box(cell, ACTIV, x, y, x + 1, y + 1)
    box(cell, PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    if contacted:
        box(cell, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)


# 1 x 1 um N+ area whose near edge is gap um right of the tie
def nplus(cell, gap, y=0.0):
    box(cell, ACTIV, 1 + gap, y, 2 + gap, y + 1)


def lu_gap(gap):
    return lambda cell: (tie(cell), nplus(cell, gap))


def lu_uncontacted(cell):
    tie(cell, contacted=False)
    nplus(cell, 2)


def lu_nwell(cell):
    tie(cell)
    nplus(cell, 25)
    box(cell, NWELL, 24, -2, 30, 3)


# 1 x 1 um N+ area off the tie's upper right corner, far corner at (far, far)
def lu_diagonal(far):
    return lambda cell: (tie(cell), box(cell, ACTIV, far - 1, far - 1, far, far))


def lu_pair(first, second):
    return lambda cell: (tie(cell), nplus(cell, first, 0), nplus(cell, second, 3))


# Metal lines side by side along y, each (width, space to the previous line)
def lines(layer, run, widths_and_spaces):
    def draw(cell):
        tie(cell)
        nplus(cell, 2)
        x = 0.0
        for width, space in widths_and_spaces:
            x += space
            box(cell, layer, x, 10, x + width, 10 + run)
            x += width
    return draw


CASES = {
    "lu_18": lu_gap(18),
    "lu_25": lu_gap(25),
    "lu_diagonal_2051": lu_diagonal(15.5),
    "lu_diagonal_1945": lu_diagonal(14.75),
    "lu_uncontacted": lu_uncontacted,
    "lu_nwell": lu_nwell,
    "lu_worst_first": lu_pair(35, 25),
    "lu_worst_last": lu_pair(25, 35),
    "m2_space_05": lines(METAL2, 12, [(12, 0), (12, 0.5)]),
    "m2_space_07": lines(METAL2, 12, [(12, 0), (12, 0.7)]),
    "m2_worst_first": lines(METAL2, 12, [(12, 0), (12, 0.3), (12, 0.5)]),
    "m2_worst_last": lines(METAL2, 12, [(12, 0), (12, 0.5), (12, 0.3)]),
    "m1_space_020": lines(METAL1, 2, [(0.4, 0), (0.4, 0.2)]),
    "m1_space_025": lines(METAL1, 2, [(0.4, 0), (0.4, 0.25)]),
    "m1_narrow_neighbour": lines(METAL1, 2, [(0.4, 0), (0.2, 0.2)]),
    "m1_run_10": lines(METAL1, 1.0, [(0.4, 0), (0.4, 0.2)]),
    "m1_run_12": lines(METAL1, 1.2, [(0.4, 0), (0.4, 0.2)]),
    "tm2_space_4": lines(TOPMETAL2, 60, [(6, 0), (6, 4)]),
    "tm2_space_6": lines(TOPMETAL2, 60, [(6, 0), (6, 6)]),
    "empty": lambda cell: None,
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, draw in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout.create_cell("top"))
        layout.write(os.path.join(folder, name + ".gds"))
    with open(os.path.join(folder, "garbled.gds"), "w") as garbled:
        garbled.write("this is a text file, not GDS\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rule_layouts.py FOLDER")
    main(sys.argv[1])
