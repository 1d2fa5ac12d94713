# Test layouts for the kit-rule measure

import os
import sys

import klayout.db as db

# Layers as numbered in the kit's KLayout layer table (layers_def.drc)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def pair(self, layer, width, length, space, x=0.0, y=0.0):
        """Two parallel lines of the same width, side by side."""
        self.box(layer, x, y, x + width, y + length)
        self.box(layer, x + width + space, y, x + 2 * width + space, y + length)

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, name + ".gds"))


def latchup_cases(folder):
    # Tie and N+ 14 um apart, clean
    case = Case()
    case.tie(0, 0, 2, 2)
    case.nplus(14, 0, 16, 2)
    case.write(folder, "lu_clean")

    # N+ 25 um from its tie
    case = Case()
    case.tie(0, 0, 2, 2)
    case.nplus(25, 0, 27, 2)
    case.write(folder, "lu_far")

    # Near and far N+, both orders
    for name, places in (("lu_near_far", (6, 15)), ("lu_far_near", (15, 6))):
        case = Case()
        case.tie(0, 0, 2, 2)
        for left in places:
            case.nplus(left, 0, left + 2, 2)
        case.write(folder, name)

    # Diagonal, 10 um by 10 um from corner to corner
    case = Case()
    case.tie(0, 0, 1, 1)
    case.nplus(10, 10, 11, 11)
    case.write(folder, "lu_diagonal")

    # N+ inside an NWell far away counts as no N+
    case = Case()
    case.tie(0, 0, 2, 2)
    case.nplus(14, 0, 16, 2)
    case.box(NWELL, 38, -2, 46, 6)
    case.nplus(40, 0, 44, 4)
    case.write(folder, "lu_ntap")

    # P+ inside an NWell is no tie
    case = Case()
    case.tie(0, 0, 2, 2)
    case.nplus(30, 0, 32, 2)
    case.box(NWELL, 24, -2, 29, 4)
    case.tie(25, 0, 27, 2)
    case.write(folder, "lu_well_tie")

    # N+ and no tie at all
    case = Case()
    case.nplus(0, 0, 2, 2)
    case.write(folder, "lu_no_tie")


def spacing_cases(folder):
    # Every tier at a legal space, one pair inside a subcell
    case = Case()
    case.tie(0, -20, 2, -18)
    case.nplus(5, -20, 7, -18)
    child = case.layout.create_cell("pairs")
    case.box(METAL1, 0, 0, 0.5, 3, cell=child)
    case.box(METAL1, 0.75, 0, 1.25, 3, cell=child)
    case.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, 0)))
    case.pair(METAL1, 11, 12, 0.7, x=10)
    case.pair(METAL3, 0.5, 3, 0.3, x=40)
    case.pair(METAL5, 11, 12, 0.7, x=50)
    case.pair(TOPMETAL2, 6, 60, 6, x=80)
    case.write(folder, "space_clean")

    # Lines of exactly the threshold width are not wide
    case = Case()
    case.pair(METAL1, 0.3, 3, 0.19)
    case.pair(METAL2, 0.39, 3, 0.22, x=5)
    case.write(folder, "space_narrow")

    # Wide lines side by side for less than the run
    case = Case()
    case.pair(METAL1, 0.5, 0.8, 0.2)
    case.write(folder, "space_short_run")

    # One violation for each tier
    case = Case()
    case.pair(METAL1, 0.5, 3, 0.2)
    case.write(folder, "space_m1_wide")

    case = Case()
    case.pair(METAL1, 11, 12, 0.5)
    case.write(folder, "space_m1_very_wide")

    case = Case()
    case.pair(METAL3, 0.5, 3, 0.22)
    case.write(folder, "space_mn_wide")

    case = Case()
    case.pair(METAL5, 11, 12, 0.5)
    case.write(folder, "space_mn_very_wide")

    # A narrow line beside a wide one
    case = Case()
    case.box(METAL2, 0, 0, 0.5, 3)
    case.box(METAL2, 0.72, 0, 0.92, 3)
    case.write(folder, "space_wide_narrow")

    case = Case()
    case.pair(TOPMETAL2, 6, 60, 3)
    case.write(folder, "space_tm2_wide")

    # Near and far pair on Metal2, both orders
    for name, spaces in (("space_near_far", (0.3, 0.5)), ("space_far_near", (0.5, 0.3))):
        case = Case()
        for row, space in enumerate(spaces):
            case.pair(METAL2, 0.5, 3, space, y=10 * row)
        case.write(folder, name)


def main(folder):
    os.makedirs(folder, exist_ok=True)
    latchup_cases(folder)
    spacing_cases(folder)

    # Write a file that is no layout
    with open(os.path.join(folder, "garbled.gds"), "w") as handle:
        handle.write("this is not a GDS stream\n")
    print(f"rule_layouts: wrote {len(os.listdir(folder))} files to {folder}")


if __name__ == "__main__":
    main(sys.argv[1])
