#!/usr/bin/env python3
"""Small GDS cases for layout/check_rules.py, written with their known answers to cases.json."""

import json
import os
import sys

import klayout.db as db

# the layer map of the check itself, so the cases draw on the layers that it reads
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "layout"))
from check_rules import LAYERS  # noqa: E402

CASES = []


class Case:
    def __init__(self, name, top="lna_core"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.top = self.layout.create_cell(top)

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*LAYERS[layer])
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    def place(self, cell, x, y, parent=None):
        (parent or self.top).insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def polygon(self, layer, points):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))


def add(case, expect, lu_b=0, wide=0, message=None, note=""):
    CASES.append({
        "name": case.name,
        "layout": case,
        "expect": expect,
        "lu_b_violations": lu_b,
        "wide_space_violations": wide,
        "message": message,
        "note": note,
    })


# LU.b pieces
def n_plus(case, left, bottom, right, top, cell=None):
    case.box("Activ", left, bottom, right, top, cell)


def tie(case, left, bottom, right, top, cell=None):
    case.box("Activ", left, bottom, right, top, cell)
    case.box("pSD", left - 0.03, bottom - 0.03, right + 0.03, top + 0.03, cell)


def ring_tie(case, size, width):
    ring = db.DPolygon(db.DBox(0, 0, size, size))
    ring.insert_hole(db.DBox(width, width, size - width, size - width))
    case.top.shapes(case.layout.layer(*LAYERS["Activ"])).insert(ring)
    margin = 0.03
    for left, bottom, right, top in [(0, 0, size, width), (0, size - width, size, size),
                                     (0, 0, width, size), (size - width, 0, size, size)]:
        case.box("pSD", left - margin, bottom - margin, right + margin, top + margin)


def straight_tie(name, reach, expect, lu_b):
    # The tie bar is measured from the far side of the N+ square, the part farthest from it.
    case = Case(name)
    n_plus(case, 0, 0, 2, 2)
    tie(case, reach, -1, reach + 1, 3)
    add(case, expect, lu_b=lu_b, note=f"far side of a 2 um N+ square {reach} um from a tie bar")


def diagonal_tie(name, offset, expect, lu_b):
    # A square grown tie would reach this corner out to 28 um, so the case tells a circle from a square.
    case = Case(name)
    n_plus(case, 0, 0, 0.5, 0.5)
    tie(case, offset, offset, offset + 1, offset + 1)
    add(case, expect, lu_b=lu_b, note=f"far corner of N+ {offset} um off a tie corner in x and y, "
                                       f"{offset * 2 ** 0.5:.3f} um away")


def latchup_cases():
    straight_tie("lu_tie_19p9", 19.9, "pass", 0)
    straight_tie("lu_tie_20p0", 20.0, "pass", 0)
    straight_tie("lu_tie_20p1", 20.1, "fail", 1)
    diagonal_tie("lu_diagonal_19p9", 14.07, "pass", 0)
    diagonal_tie("lu_diagonal_20p1", 14.22, "fail", 1)

    # a tie with a 45 degree edge, the N+ square's far corner off its middle
    for name, corner, expect, lu_b in [("lu_slant_tie_19p9", 19.071, "pass", 0),
                                       ("lu_slant_tie_20p1", 19.213, "fail", 1)]:
        case = Case(name)
        case.polygon("Activ", [(0, 0), (10, 0), (0, 10)])
        case.box("pSD", -0.03, -0.03, 10.03, 10.03)
        n_plus(case, corner - 0.5, corner - 0.5, corner, corner)
        reach = (2 * corner - 10) / 2 ** 0.5
        add(case, expect, lu_b=lu_b, note=f"far corner of N+ {reach:.3f} um off the slanted edge of a tie")

    case = Case("lu_strip_one_end")
    n_plus(case, 0, 0, 38.8, 1)
    tie(case, -1.5, 0, -0.5, 1)
    add(case, "fail", lu_b=1, note="38.8 um N+ strip tied at one end only")

    case = Case("lu_strip_both_ends")
    n_plus(case, 0, 0, 38.8, 1)
    tie(case, -1.5, 0, -0.5, 1)
    tie(case, 39.3, 0, 40.3, 1)
    add(case, "pass", note="38.8 um N+ strip tied at both ends, its middle 19.9 um from each")

    # guard rings, which the tie reach has to grow inwards as well
    case = Case("lu_ring_small")
    ring_tie(case, 30, 2)
    n_plus(case, 14, 14, 16, 16)
    add(case, "pass", note="2 um N+ square in the middle of a 30 um guard ring, its centre 13 um from it")

    case = Case("lu_ring_large")
    ring_tie(case, 60, 2)
    n_plus(case, 29, 29, 31, 31)
    add(case, "fail", lu_b=1,
        note="2 um N+ square in the middle of a 60 um guard ring, its centre 28 um from it")

    case = Case("lu_nplus_in_nwell")
    n_plus(case, 0, 0, 2, 2)
    case.box("NWell", -0.5, -0.5, 2.5, 2.5)
    add(case, "pass", note="N+ only inside NWell (an NWell tie), no substrate tie needed")

    case = Case("lu_nsd_block")
    n_plus(case, 0, 0, 2, 2)
    case.box("nSD.block", -0.5, -0.5, 2.5, 2.5)
    add(case, "pass", note="Activ under nSD.block is not N+")

    case = Case("lu_pplus_in_nwell")
    n_plus(case, 0, 0, 2, 2)
    tie(case, 7, 0, 8, 1)
    case.box("NWell", 6, -1, 9, 2)
    tie(case, 32, 0, 33, 1)
    add(case, "fail", lu_b=1, note="P+ Activ in NWell 5 um away is no tie, the real one is 30 um away")

    case = Case("lu_tie_under_pwell_block")
    n_plus(case, 0, 0, 2, 2)
    tie(case, 7, 0, 8, 1)
    case.box("PWell.block", 6, -1, 9, 2)
    tie(case, 32, 0, 33, 1)
    add(case, "fail", lu_b=1, note="tie under PWell.block 5 um away does not count")

    case = Case("lu_nplus_under_pwell_block")
    n_plus(case, 0, 0, 2, 2)
    case.box("PWell.block", -1, -1, 3, 3)
    tie(case, 32, 0, 33, 1)
    add(case, "fail", lu_b=1, note="N+ under PWell.block is still outside NWell")

    case = Case("lu_activ_in_trans")
    n_plus(case, 0, 0, 2, 2)
    tie(case, 7, 0, 8, 1)
    case.box("TRANS", 6, -1, 9, 2)
    tie(case, 32, 0, 33, 1)
    add(case, "fail", lu_b=1, note="P+ Activ inside TRANS belongs to the HBT and is no tie")

    case = Case("lu_hierarchy")
    device = case.cell("nfet")
    n_plus(case, 0, 0, 2, 2, device)
    case.place(device, 0, 0)
    case.place(device, 50, 0)
    tie(case, 5, 0, 6, 1)
    add(case, "fail", lu_b=1, note="one N+ cell placed twice, the second 44 um from the only tie")

    case = Case("lu_no_psd")
    n_plus(case, 0, 0, 2, 2)
    add(case, "error", message="pSD", note="N+ Activ with no pSD layer")

    case = Case("lu_no_tie")
    n_plus(case, 0, 0, 2, 2)
    tie(case, 5, 0, 6, 1)
    case.box("NWell", 4, -1, 7, 2)
    add(case, "error", message="no substrate tie", note="pSD only in NWell")

    case = Case("lu_trans_without_activ")
    case.box("TRANS", 0, 0, 5, 5)
    case.box("Metal1", 0, 0, 1, 1)
    add(case, "error", message="TRANS", note="TRANS drawn with no Activ")


# wide-line spacing
def wide_pair(name, layer, width, gap, run, expect, wide=0, neighbour=0.2):
    # A wide line along y, 4 um longer than the run, with its neighbour to the right from y = 2.
    case = Case(name)
    case.box(layer, 0, 0, width, run + 4)
    case.box(layer, width + gap, 2, width + gap + neighbour, 2 + run)
    add(case, expect, wide=wide, note=f"{layer} line {width} um wide, neighbour at {gap} um over {run} um")


def spacing_cases():
    wide_pair("m1_space_0p22", "Metal1", 0.5, 0.22, 5, "pass")
    wide_pair("m1_space_0p21", "Metal1", 0.5, 0.21, 5, "fail", 1)
    wide_pair("m1_width_0p30", "Metal1", 0.30, 0.21, 5, "pass")
    wide_pair("m1_width_0p31", "Metal1", 0.31, 0.21, 5, "fail", 1)
    wide_pair("m1_run_1p01", "Metal1", 0.5, 0.21, 1.01, "fail", 1)
    wide_pair("m1_run_1p00", "Metal1", 0.5, 0.21, 1.00, "pass")
    wide_pair("m1_run_0p99", "Metal1", 0.5, 0.21, 0.99, "pass")
    wide_pair("m1_wide10_space_0p60", "Metal1", 10.01, 0.60, 10.01, "pass")
    wide_pair("m1_wide10_space_0p59", "Metal1", 10.01, 0.59, 10.01, "fail", 1)
    wide_pair("m1_width_10p00_space_0p59", "Metal1", 10.00, 0.59, 10.01, "pass")
    wide_pair("m1_run_10p00_space_0p59", "Metal1", 10.01, 0.59, 10.00, "pass")
    wide_pair("m1_wide10_space_0p21", "Metal1", 10.01, 0.21, 10.01, "fail", 2)

    wide_pair("m2_space_0p24", "Metal2", 0.5, 0.24, 5, "pass")
    wide_pair("m2_space_0p23", "Metal2", 0.5, 0.23, 5, "fail", 1)
    wide_pair("m2_width_0p39", "Metal2", 0.39, 0.23, 5, "pass")
    wide_pair("m2_width_0p40", "Metal2", 0.40, 0.23, 5, "fail", 1)
    wide_pair("m2_run_1p01", "Metal2", 0.5, 0.23, 1.01, "fail", 1)
    wide_pair("m2_run_0p99", "Metal2", 0.5, 0.23, 0.99, "pass")
    wide_pair("m3_space_0p23", "Metal3", 0.5, 0.23, 5, "fail", 1)
    wide_pair("m3_wide10_space_0p60", "Metal3", 10.01, 0.60, 10.01, "pass")
    wide_pair("m3_wide10_space_0p59", "Metal3", 10.01, 0.59, 10.01, "fail", 1)
    wide_pair("m4_space_0p23", "Metal4", 0.5, 0.23, 5, "fail", 1)
    wide_pair("m4_space_0p24", "Metal4", 0.5, 0.24, 5, "pass")
    wide_pair("m5_space_0p23", "Metal5", 0.5, 0.23, 5, "fail", 1)
    wide_pair("m5_width_10p00_space_0p59", "Metal5", 10.00, 0.59, 10.01, "pass")
    wide_pair("m5_run_10p01_space_0p59", "Metal5", 10.01, 0.59, 10.01, "fail", 1)

    wide_pair("tm2_space_5p00", "TopMetal2", 5.01, 5.00, 55, "pass", neighbour=2.0)
    wide_pair("tm2_space_4p99", "TopMetal2", 5.01, 4.99, 55, "fail", 1, neighbour=2.0)
    wide_pair("tm2_width_5p00", "TopMetal2", 5.00, 4.99, 55, "pass", neighbour=2.0)
    wide_pair("tm2_run_50p00", "TopMetal2", 5.01, 4.99, 50.00, "pass", neighbour=2.0)
    wide_pair("tm2_run_50p01", "TopMetal2", 5.01, 4.99, 50.01, "fail", 1, neighbour=2.0)

    # a 0.21 um slot in one polygon, between two 0.5 um arms
    case = Case("m1_notch")
    case.polygon("Metal1", [(0, 0), (1.21, 0), (1.21, 5), (0.71, 5), (0.71, 1), (0.5, 1), (0.5, 5), (0, 5)])
    add(case, "fail", wide=1, note="0.21 um slot between two 0.5 um Metal1 arms, 4 um deep")

    # The right edge is one straight edge, but only its lowest 0.5 um belongs to a wide line.
    case = Case("m1_short_wide_part")
    case.polygon("Metal1", [(0, 0), (0.5, 0), (0.5, 10), (0.3, 10), (0.3, 0.5), (0, 0.5)])
    case.box("Metal1", 0.71, 0, 0.91, 10)
    add(case, "pass",
        note="Metal1 0.5 um wide for its first 0.5 um then 0.2 um, neighbour at 0.21 um along all of it")

    case = Case("m2_hierarchy")
    strap = case.cell("strap")
    case.box("Metal2", 0, 0, 0.5, 10, strap)
    case.place(strap, 0, 0)
    case.place(strap, 20, 0)
    case.box("Metal2", 20.73, 2, 20.93, 8)
    add(case, "fail", wide=1,
        note="wide Metal2 in a subcell, neighbour at 0.23 um in the top cell beside the second copy")

    case = Case("via_without_metal")
    case.box("Metal1", 0, 0, 1, 1)
    case.box("Via1", 0.3, 0.3, 0.49, 0.49)
    add(case, "error", message="Metal2", note="Via1 drawn with no Metal2")


# top cell choice and empty layouts
def layout_cases():
    case = Case("top_named_among_two")
    case.box("Metal1", 0, 0, 0.5, 10)
    other = case.cell("scrap")
    case.box("Metal1", 0, 0, 0.5, 10, other)
    case.box("Metal1", 0.71, 2, 0.91, 8, other)
    add(case, "pass", note="lna_core is clean, a second top cell with a violation is not read")

    case = Case("two_tops_no_core", top="left")
    case.box("Metal1", 0, 0, 0.5, 10)
    other = case.cell("right")
    case.box("Metal1", 0, 0, 0.5, 10, other)
    add(case, "error", message="2 top cells", note="no lna_core and two top cells")

    case = Case("only_top_other_name", top="lna_core_v2")
    case.box("Metal1", 0, 0, 0.5, 10)
    case.box("Metal1", 0.71, 2, 0.91, 8)
    add(case, "fail", wide=1, note="the only top cell is read whatever its name")

    case = Case("empty_cell")
    add(case, "error", message="no shapes", note="one top cell, nothing drawn")

    layout = db.Layout()
    layout.dbu = 0.001
    CASES.append({"name": "no_cells", "layout": layout, "expect": "error", "lu_b_violations": 0,
                  "wide_space_violations": 0, "message": "no top cell", "note": "a GDS with no cell at all"})


def main():
    if len(sys.argv) != 2:
        print("usage: rule_cases.py OUTPUT_FOLDER", file=sys.stderr)
        return 2
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    latchup_cases()
    spacing_cases()
    layout_cases()

    manifest = []
    for entry in CASES:
        layout = entry.pop("layout")
        layout = layout.layout if isinstance(layout, Case) else layout
        path = os.path.join(folder, entry["name"] + ".gds")
        layout.write(path)
        entry["gds"] = path
        manifest.append(entry)
    with open(os.path.join(folder, "cases.json"), "w") as stream:
        json.dump(manifest, stream, indent=1)
    print(f"{len(manifest)} cases in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
