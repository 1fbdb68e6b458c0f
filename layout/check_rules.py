#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-line spacing on a drawn SG13G2 layout."""

import argparse
import math
import os
import sys

import klayout.db as db

DEFAULT_GDS = "build/layout/lna_core.gds"
DEFAULT_TOP = "lna_core"

# GDS layer/datatype, from the kit's sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "TRANS": (26, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell.block": (46, 21),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# LU.b
TIE_REACH_UM = 20.0

# The tie reach is grown with a 256-point circle whose points are rounded towards its centre, so a
# point off a tie's corner can read up to about 2 nm farther than it is, never nearer.
CIRCLE_POINTS = 256

# wide-line spacing: layer, rule, wider than, run above, space (um)
WIDE_SPACING = [
    ("Metal1", "M1.e", 0.30, 1.0, 0.22),
    ("Metal1", "M1.f", 10.0, 10.0, 0.60),
]
for level in range(2, 6):
    WIDE_SPACING += [
        (f"Metal{level}", f"M{level}.e", 0.39, 1.0, 0.24),
        (f"Metal{level}", f"M{level}.f", 10.0, 10.0, 0.60),
    ]
# The kit lists TM2.bR as recommended and leaves IND regions out of it. We check it
# everywhere, inductors included, because our spec sets the 5 um space without exceptions.
WIDE_SPACING.append(("TopMetal2", "TM2.bR", 5.0, 50.0, 5.0))

# a cut layer needs the metals it joins
CUTS = [
    ("Cont", ["Metal1"]),
    ("Via1", ["Metal1", "Metal2"]),
    ("Via2", ["Metal2", "Metal3"]),
    ("Via3", ["Metal3", "Metal4"]),
    ("Via4", ["Metal4", "Metal5"]),
    ("TopVia1", ["Metal5", "TopMetal1"]),
    ("TopVia2", ["TopMetal1", "TopMetal2"]),
]


class CheckError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise CheckError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")

    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path} has no top cell")
    named = layout.cell(top_name) if top_name else None
    if named is not None:
        return layout, named
    if top_name and top_name != DEFAULT_TOP:
        raise CheckError(f"{path} has no cell {top_name}")
    if len(tops) > 1:
        names = sorted(cell.name for cell in tops)
        listed = ", ".join(names[:4]) + (f" and {len(names) - 4} more" if len(names) > 4 else "")
        raise CheckError(f"{path} has no cell {DEFAULT_TOP} and {len(names)} top cells ({listed}), "
                         f"so name one with --top")
    return layout, tops[0]


def flat_layers(layout, top):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[name] = region
    return regions


def um(value, dbu):
    return f"{value * dbu:.3f}"


def box_text(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}; {um(box.right, dbu)}, {um(box.top, dbu)}) um"


def circle(radius):
    return db.Polygon([
        db.Point(math.trunc(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 math.trunc(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])


def grown(ties, radius):
    # A Manhattan tie grown by a circle is the tie stretched along x, the tie stretched
    # along y, and a circle on every corner. That is far quicker than KLayout's Minkowski
    # sum and gives the same area, which we keep for ties with other edges.
    disk = circle(radius)
    manhattan = db.Region()
    other = db.Region()
    for polygon in ties.each():
        (manhattan if polygon.is_rectilinear() else other).insert(polygon)

    result = manhattan.sized(radius, 0) + manhattan.sized(0, radius)
    for polygon in manhattan.each():
        corners = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            corners += list(polygon.each_point_hole(hole))
        for corner in corners:
            result.insert(disk.moved(corner.x, corner.y))
    if not other.is_empty():
        result += other.minkowski_sum(disk)
    return result


def beyond(area, ties, radius):
    if radius <= 0:
        return area - ties
    # Only ties that can reach the area take part.
    near = ties.interacting(area.sized(radius + 1))
    return area - grown(near, radius)


# LU.b areas
def latchup_areas(layers, extent):
    # Kit definitions (section 4.2): nSD = NOT (pSD OR nSD:block) OR nSD:drawing,
    # PWell = NOT (NWell OR PWell:block) OR PWell:drawing.
    nsd = (extent - (layers["pSD"] + layers["nSD.block"])) + layers["nSD"]
    pwell = (extent - (layers["NWell"] + layers["PWell.block"])) + layers["PWell"]

    # The kit's LU.b takes N+Activ inside PWell. Our spec says outside NWell, which
    # also takes N+Activ under PWell:block, and we follow the spec.
    n_plus = (layers["Activ"] & nsd) - layers["NWell"]

    # Activ inside TRANS belongs to the HBT, whose own tie is the Activ AND pSD ring
    # around TRANS (npnG2.a, npnG2.b), so only that ring counts.
    ties = ((layers["Activ"] & layers["pSD"]) & pwell) - layers["TRANS"]
    return n_plus, ties


def worst_reach(n_plus, ties, limit, ceiling):
    # Bisect on the radius, in database units, for the least one that covers every N+ part.
    # The part left beyond a radius that falls short is all that a larger one has to cover.
    left = beyond(n_plus, ties, limit)
    if left.is_empty():
        low, high, left = 0, limit, n_plus
    else:
        low, high = limit, max(ceiling, limit + 1)
    for _ in range(64):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        short = beyond(left, ties, middle)
        if short.is_empty():
            high = middle
        else:
            low, left = middle, short
    return high


def check_latchup(layers, extent, dbu, report):
    n_plus, ties = latchup_areas(layers, extent)
    report.figure("activ_shapes", layers["Activ"].count())
    report.figure("nplus_shapes", n_plus.count())
    report.figure("tie_shapes", ties.count())

    if layers["TRANS"].count() and (layers["Activ"].is_empty() or layers["pSD"].is_empty()):
        raise CheckError("TRANS is drawn but Activ or pSD is absent, so the HBT has no substrate tie ring")
    if n_plus.is_empty():
        report.figure("lu_b_worst_um", 0.0)
        report.figure("lu_b_violations", 0)
        return 0
    if layers["pSD"].is_empty():
        raise CheckError("N+ Activ is drawn outside NWell but layer pSD (14/0) is absent, "
                         "so no substrate tie can exist")
    if ties.is_empty():
        raise CheckError("N+ Activ is drawn outside NWell but there is no substrate tie "
                         "(Activ AND pSD in PWell)")

    limit = round(TIE_REACH_UM / dbu)
    ceiling = round(math.hypot(extent.bbox().width(), extent.bbox().height()))
    worst = worst_reach(n_plus, ties, limit, ceiling)
    report.figure("lu_b_worst_um", float(um(worst, dbu)))

    # The kit's deck flags only N+ shapes that no grown tie touches at all. We flag every
    # part beyond the reach, because our spec asks for every part to be within it.
    far = beyond(n_plus, ties, limit)
    far.merge()
    report.figure("lu_b_violations", far.count())
    for part in far.each():
        report.violation(f"LU.b Activ {LAYERS['Activ'][0]}/{LAYERS['Activ'][1]} N+ area more than "
                         f"{TIE_REACH_UM:g} um from a substrate tie at {box_text(part.bbox(), dbu)}")
    return far.count()


# wide-line spacing
def wide_part(metal, width):
    # An opening by half the width keeps the parts strictly wider than the bound.
    half = round(width / 2)
    return metal.sized(-half).sized(half)


def check_wide_spacing(layers, dbu, report):
    for name in dict.fromkeys(rule[0] for rule in WIDE_SPACING):
        report.figure(f"{name.lower()}_shapes", layers[name].count())

    for cut, metals in CUTS:
        if layers[cut].is_empty():
            continue
        for metal in metals:
            if layers[metal].is_empty():
                layer, datatype = LAYERS[metal]
                raise CheckError(f"{cut} is drawn but {metal} {layer}/{datatype} is absent")

    total = 0
    for name, rule, width_um, run_um, space_um in WIDE_SPACING:
        metal = layers[name]
        if metal.is_empty():
            continue
        wide = wide_part(metal, round(width_um / dbu))
        if wide.is_empty():
            continue

        # Shielding is off because the wide part's own edges would otherwise hide a notch
        # beside a wide line. The extra pairs it lets through lie behind a nearer violation.
        pairs = metal.separation_check(wide, round(space_um / dbu), False, db.Metrics.Euclidian,
                                       None, round(run_um / dbu) + 1, None, False)
        if pairs.is_empty():
            continue

        # One marker per gap, since a notch is found from both of its sides
        markers = pairs.polygons()
        markers.merge()
        for marker in markers.each():
            touching = [pair for pair in pairs.each() if marker.touches(pair.bbox())]
            nearest = min(pair.distance() for pair in touching)
            report.violation(f"{rule} {name} {LAYERS[name][0]}/{LAYERS[name][1]} space {um(nearest, dbu)} um "
                             f"< {space_um:.2f} um beside a line wider than {width_um:g} um over a run above "
                             f"{run_um:g} um at {box_text(marker.bbox(), dbu)}")
        total += markers.count()
    report.figure("wide_space_violations", total)
    return total


class Report:
    def __init__(self):
        self.figures = []
        self.violations = []

    def figure(self, name, value):
        text = f"{value:.3f}" if isinstance(value, float) else str(value)
        self.figures.append(f"{name} = {text}")

    def violation(self, text):
        self.violations.append(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=DEFAULT_GDS)
    parser.add_argument("--top", default=DEFAULT_TOP,
                        help="cell to check (default lna_core, else the only top cell)")
    arguments = parser.parse_args()

    report = Report()
    try:
        layout, top = load(arguments.gds, arguments.top)
        dbu = layout.dbu
        layers = flat_layers(layout, top)
        if all(region.is_empty() for region in layers.values()):
            raise CheckError(f"cell {top.name} has no shapes on any layer the rules read")
        extent = db.Region(top.bbox().enlarged(1))

        print(f"check_rules: {arguments.gds}, cell {top.name}")
        latchup = check_latchup(layers, extent, dbu, report)
        spacing = check_wide_spacing(layers, dbu, report)
    except CheckError as error:
        for line in report.figures:
            print(line)
        print(f"ERROR: {error}", file=sys.stderr)
        return 2

    for line in report.figures:
        print(line)
    for text in report.violations:
        print(f"violation {text}")
    if latchup or spacing:
        print(f"FAIL: {latchup + spacing} violations")
        return 1
    print("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
