# Layouts for the rule script tests

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

# Wide-metal rules as layers, space, width, run and a narrow line width, um
WIDE = {
    "m1_e": ([METAL1], 0.22, 0.3, 1.0, 0.2),
    "m1_f": ([METAL1], 0.60, 10.0, 10.0, 0.2),
    "mn_e": ([METAL2, METAL3, METAL4, METAL5], 0.24, 0.39, 1.0, 0.2),
    "mn_f": ([METAL2, METAL3, METAL4, METAL5], 0.60, 10.0, 10.0, 0.2),
    "tm2_br": ([TOPMETAL2], 5.0, 5.0, 50.0, 2.0),
}

# Metal lines are drawn above the tie and the N+ area
METAL_Y = 30.0


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    # Draw a contacted substrate tie with its pSD
    def tie(self, left, bottom, right, top, cell=None):
        self.box(ACTIV, left, bottom, right, top, cell)
        self.box(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2, cell)
        self.box(CONT, left + 0.1, bottom + 0.1, left + 0.26, bottom + 0.26, cell)

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    # Draw a tie at the origin and an N+ area 3 um from it at its far edge
    def base(self):
        self.tie(0, 0, 1, 1)
        self.nplus(3, 0, 4, 1)

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.name + ".gds"))


def latchup_cases():
    cases = []

    # Clean: the base and two Metal1 lines well apart
    case = Case("clean")
    case.base()
    case.box(METAL1, 0, METAL_Y, 5, METAL_Y + 1)
    case.box(METAL1, 0, METAL_Y + 2, 5, METAL_Y + 2.2)
    cases.append(case)

    # Known distance: a 3 by 1 tie in a subcell turned by 90 degrees to
    # x 9 to 10 and y 20 to 23, and an N+ corner at 7.2 and 9.6 um from its corner
    case = Case("known")
    tie = case.layout.create_cell("tie")
    case.tie(0, 0, 3, 1, tie)
    case.top.insert(db.DCellInstArray(tie.cell_index(), db.DCplxTrans(1, 90, False, 10, 20)))
    case.nplus(12, 26, 17.2, 32.6)
    cases.append(case)

    # Limits: the far end of the N+ area 19.8 and 20.3 um from the tie
    for name, right in (("lub_inside", 20.8), ("lub_outside", 21.3)):
        case = Case(name)
        case.tie(0, 0, 1, 1)
        case.nplus(3, 0, right, 1)
        cases.append(case)

    # Interior: an N+ area inside a tie ring, 10 um from it along y = 10, which
    # is neither a vertex nor the centre of the area
    case = Case("interior")
    case.tie(-1, -1, 31, 0)
    case.tie(-1, 20, 31, 21)
    case.tie(-1, 0, 0, 20)
    case.tie(30, 0, 31, 20)
    case.nplus(2, 2, 24, 12)
    cases.append(case)

    # Two N+ areas 3 and 8 um from the tie, the farther one first or last
    for name, far_first in (("far_area_first", True), ("far_area_last", False)):
        case = Case(name)
        case.tie(0, 0, 1, 1)
        areas = [(7, 0, 9, 1), (3, 0, 4, 1)]
        for area in areas if far_first else reversed(areas):
            case.nplus(*area)
        cases.append(case)

    # Two ties, 3 and 7 um from the N+ area, the nearer one first or last
    for name, near_first in (("near_tie_first", True), ("near_tie_last", False)):
        case = Case(name)
        ties = [(0, 0, 1, 1), (10, 0, 11, 1)]
        for tie in ties if near_first else reversed(ties):
            case.tie(*tie)
        case.nplus(3, 0, 4, 1)
        cases.append(case)

    # An uncontacted P+ area beside the N+ area is no tie
    case = Case("uncontacted")
    case.base()
    case.box(ACTIV, 5, 0, 6, 1)
    case.box(PSD, 4.8, -0.2, 6.2, 1.2)
    cases.append(case)

    # A contacted P+ area in NWell is no tie, and N+ in NWell is no N+ area
    case = Case("nwell")
    case.base()
    case.box(NWELL, 4.6, -2, 7, 3)
    case.tie(5, 0, 6, 1)
    case.box(NWELL, 40, 0, 50, 10)
    case.nplus(42, 2, 44, 4)
    cases.append(case)

    case = Case("no_nplus")
    case.tie(0, 0, 1, 1)
    cases.append(case)

    case = Case("bare")
    case.box(METAL1, 0, 0, 1, 1)
    cases.append(case)

    case = Case("no_tie")
    case.nplus(3, 0, 4, 1)
    case.box(ACTIV, 0, 0, 1, 1)
    case.box(PSD, -0.2, -0.2, 1.2, 1.2)
    cases.append(case)

    return cases


# Draw a wide line and a narrow line facing it, in either order
def pair(name, layer, gap, width, run, narrow, wide_first=True, shift=0.0):
    case = Case(name)
    case.base()
    lines = [
        (0, METAL_Y, run, METAL_Y + width),
        (shift, METAL_Y + width + gap, shift + run, METAL_Y + width + gap + narrow),
    ]
    for line in lines if wide_first else reversed(lines):
        case.box(layer, *line)
    return case


def wide_cases():
    cases = []
    for rule, (layers, space, width, run, narrow) in WIDE.items():
        step = 0.01
        over, beyond = width + step, run + step

        # Violations in both orders and on every layer of the rule
        cases.append(pair(f"{rule}_wide_first", layers[0], space - step, over, beyond, narrow))
        cases.append(pair(f"{rule}_narrow_first", layers[-1], space - step, over, beyond, narrow, False))
        for number, layer in enumerate(layers[1:-1], 3):
            cases.append(pair(f"{rule}_metal{number}", layer, space - step, over, beyond, narrow))

        # Limits of the gap, the width and the run
        cases.append(pair(f"{rule}_gap_at", layers[0], space, over, beyond, narrow))
        cases.append(pair(f"{rule}_width_under", layers[0], space - step, width - step, beyond, narrow))
        cases.append(pair(f"{rule}_width_at", layers[0], space - step, width, beyond, narrow))
        cases.append(pair(f"{rule}_run_under", layers[0], space - step, over, run - step, narrow))

        # Lines longer than the run that overlap by just less than it
        cases.append(pair(f"{rule}_overlap_under", layers[0], space - step, over, run + 2, narrow, True, 2 + step))

    # Two wide lines facing each other make one pair
    cases.append(pair("m1_e_both_wide", METAL1, 0.2, 0.5, 2, 0.5))

    # A gap under both Metal1 spaces breaks M1.e and M1.f with one pair
    cases.append(pair("m1_ef_one_pair", METAL1, 0.2, 10.01, 10.01, 0.2))

    # A notch between the arms of one wide U counts
    case = Case("m1_e_notch")
    case.base()
    case.box(METAL1, 0, METAL_Y, 2, METAL_Y + 0.5)
    case.box(METAL1, 0, METAL_Y + 0.7, 2, METAL_Y + 1.2)
    case.box(METAL1, 2, METAL_Y, 2.5, METAL_Y + 1.2)
    cases.append(case)

    # TopMetal2 inside IND and TopMetal1 are not checked
    case = pair("tm2_br_ind", TOPMETAL2, 4.99, 5.01, 50.01, 2.0)
    case.box(IND, -1, METAL_Y - 1, 51.01, METAL_Y + 13)
    cases.append(case)
    cases.append(pair("tm1_not_checked", TOPMETAL1, 1.64, 5.01, 50.01, 2.0))

    return cases


# Write files that must not be measured
def broken_files(folder):
    with open(os.path.join(folder, "text.gds"), "w") as stream:
        stream.write("this is not a layout\n")
    with open(os.path.join(folder, "clean.gds"), "rb") as stream:
        head = stream.read(64)
    with open(os.path.join(folder, "garbled.gds"), "wb") as stream:
        stream.write(head + bytes(range(7, 250, 3)) * 4)
    empty = db.Layout()
    empty.write(os.path.join(folder, "no_cell.gds"))


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: rules_cases.py FOLDER")
    folder = argv[1]
    os.makedirs(folder, exist_ok=True)
    cases = latchup_cases() + wide_cases()
    for case in cases:
        case.write(folder)
    broken_files(folder)
    print(f"rules_cases: wrote {len(cases)} layouts and 3 broken files to {folder}")


if __name__ == "__main__":
    main(sys.argv)
