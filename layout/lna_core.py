"""Layout of lna_core from the kit's PCells, written to build/layout/lna_core.gds."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
for folder in ("python", "python/pycell4klayout-api/source/python"):
    if str(KIT / folder) not in sys.path:
        sys.path.append(str(KIT / folder))

import klayout.db as db

if db.Library.library_by_name("SG13_dev") is None:
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


def schematic_counts():
    """Unit counts and sizes, read from cb_input.spice and from the generator of ptat_core.spice."""
    stage = (ROOT / "circuits/cb_input.spice").read_text()
    text = (ROOT / "circuits/ptat_core.tcl").read_text()
    counts = {name: int(re.search(rf"set {name} (\d+)", text)[1]) for name in ("ptat_units", "ref_units", "qa_units", "qb_units")}
    sizes = {}
    for name in ("xm1", "xml1", "xptail", "xnb1", "xnt0", "xtailon", "xoffea", "xofftail", "xoffna"):
        match = re.search(rf"^{name} .*? w=(\S+)u l=(\S+)u ng=(\d+)", text, re.M)
        sizes[name] = (float(match[1]), float(match[2]), int(match[3]))
    for name in ("qa", "qb"):
        counts[f"{name}_fingers"] = int(re.search(rf"x{name}\$index .*? Nx=(\d+)", text)[1])
    counts["tail_units"] = len(re.findall(r"^xnt\d ", text, re.M))
    counts["bias_units"] = len(re.findall(r"^xnb\d ", text, re.M))
    pmos = re.search(r'set pmos_unit "sg13_lv_pmos w=(\S+)u l=(\S+)u ng=(\d+)', text)
    sizes["mirror"] = (float(pmos[1]), float(pmos[2]), int(pmos[3]))
    for prefix in ("xq", "xre", "xce"):
        counts[prefix] = len(re.findall(rf"^{prefix}\d ", stage, re.M))
    counts["input_fingers"] = int(re.search(r"^xq1 .* Nx=(\d+)", stage, re.M)[1])
    for name in ("xcc", "xce1", "xcb1"):
        sizes[name] = float(re.search(rf"^{name} .* w=(\S+)u", stage, re.M)[1])
    counts["xcb"] = len(re.findall(r"^xcb\d ", stage, re.M))
    feed = re.search(r"^xrb .* rsil w=(\S+)u l=(\S+)u", stage, re.M)
    sizes["xrb"] = (float(feed[1]), float(feed[2]))
    return counts, sizes


COUNTS, SIZES = schematic_counts()

# unit counts
INPUT_DEVICES = COUNTS["xq"]
INPUT_FINGERS = COUNTS["input_fingers"]
QA_COUNT = COUNTS["qa_units"]
QB_COUNT = COUNTS["qb_units"]
QA_FINGERS = COUNTS["qa_fingers"]
QB_FINGERS = COUNTS["qb_fingers"]
RE_UNITS = COUNTS["xre"]
REF_UNITS = COUNTS["ref_units"]
PTAT_UNITS = COUNTS["ptat_units"]
TAIL_UNITS = COUNTS["tail_units"]
BIAS_UNITS = COUNTS["bias_units"]

# passives, um
CC_SIDE = SIZES["xcc"]
CE_SIDE = SIZES["xce1"]
CE_COUNT = COUNTS["xce"]
CB_SIDE = SIZES["xcb1"]
CB_COUNT = COUNTS["xcb"]
FEED_W, FEED_L = SIZES["xrb"]
CNA_SIDE = 18.0
RSIL_W = 2.0
RSIL_L = 7.0

# error amplifier sizes (w, l, ng), um
PAIR = SIZES["xm1"]
LOAD = SIZES["xml1"]
MIRROR = SIZES["mirror"]
TAIL_COPY = SIZES["xptail"]
BIAS = SIZES["xnb1"]
TAIL = SIZES["xnt0"]
TAIL_SWITCH = SIZES["xtailon"]
CLAMP_P = SIZES["xoffea"]
CLAMP_TAIL = SIZES["xofftail"]
CLAMP_BRANCH = SIZES["xoffna"]

# layers
GATPOLY, CONT, METAL1, VIA1, METAL2 = (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, NWELL = (125, 0), (126, 0), (31, 0)
TOPVIA2, TOPMETAL2 = (133, 0), (134, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_core")
pcells = {}


def nm(value):
    """um to nm, on the kit's 5 nm grid."""
    return 5 * int(round(value * 200))


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(layer, text, x, y):
    top.shapes(layout.layer(layer[0], 25)).insert(db.Text(text, nm(x), nm(y)))


def place(name, x, y, mirror=False, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", dict(params))
        if pcells[key] is None:
            raise SystemExit(f"SG13_dev has no PCell {name}")
    trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, db.Vector(nm(x), nm(y)))
    top.insert(db.CellInstArray(pcells[key].cell_index(), trans))


def via(level, x, y):
    """One via between METALS[level] and the metal above, with both metals around it."""
    half = 0.095
    box(VIAS[level], x - half, y - half, x + half, y + half)
    for metal in (METALS[level], METALS[level + 1]):
        # 0.3 by 0.5 meets the minimum area of Metal2 and up
        box(metal, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)


def via_array(level, x1, y1, x2, y2):
    """Vias of one level filling a rectangle that both metals already cover, 0.1 um in from its edges."""
    pitch = 0.48
    columns = max(1, int((x2 - x1 - 0.2 - 0.19) / pitch) + 1)
    rows = max(1, int((y2 - y1 - 0.2 - 0.19) / pitch) + 1)
    left = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    bottom = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            cx, cy = nm(left + column * pitch) / 1000, nm(bottom + row * pitch) / 1000
            box(VIAS[level], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def top_via_array(layer, size, pitch, inset, x1, y1, x2, y2):
    """TopVia1 or TopVia2 filling a rectangle, inset from its edges by the metals' enclosure."""
    columns = max(1, int((x2 - x1 - 2 * inset - size) / pitch) + 1)
    rows = max(1, int((y2 - y1 - 2 * inset - size) / pitch) + 1)
    left = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    bottom = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            cx, cy = nm(left + column * pitch) / 1000, nm(bottom + row * pitch) / 1000
            box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def up_to_topmetal2(x1, y1, x2, y2):
    """Metal5 to TopMetal2 over a rectangle: TopMetal1 and TopMetal2 plates with full via arrays."""
    for layer in (METAL5, TOPMETAL1, TOPMETAL2):
        box(layer, x1, y1, x2, y2)
    top_via_array(TOPVIA1, 0.42, 0.84, 0.42, x1, y1, x2, y2)
    top_via_array(TOPVIA2, 0.9, 1.96, 0.5, x1, y1, x2, y2)


def vline(layer, x, y1, y2, width):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def hline(layer, y, x1, x2, width):
    box(layer, x1, y - width / 2, x2, y + width / 2)


# routing tracks on Metal4: {net: y}, filled in as each channel is laid out
# na, nb and nq carry the PTAT branch currents, and their wire adds to R_PTAT's loop
# ch carries C_E's current at baseband, so its wire adds to C_E's series resistance
TRACK_WIDTH = {"ch": 5.0, "vss": 3.0, "na": 1.2, "nb": 1.2, "nq": 4.0}


def track(net, y, x1, x2, width=None):
    hline(METAL4, y, x1, x2, width or TRACK_WIDTH.get(net, 0.5))


def riser(x, y1, y2, width=0.5, track_width=0.5):
    """A Metal3 line from y1 up to a Metal4 track at y2, with its vias there."""
    if width < 0.9:
        vline(METAL3, x, y1, y2 + 0.15, width)
        via(2, x, y2)
    else:
        vline(METAL3, x, y1, y2 + track_width / 2, width)
        via_array(2, x - width / 2, y2 - track_width / 2, x + width / 2, y2 + track_width / 2)


# ---------------------------------------------------------------- npn13G2 geometry
FINGER_PITCH = 1.85
RING_PITCH_Y = 6.21


def npn_width(fingers):
    """Origin to origin when two npn13G2 share their substrate ring."""
    return (fingers - 1) * FINGER_PITCH + 5.8


def npn_last(fingers):
    return (fingers - 1) * FINGER_PITCH


# ---------------------------------------------------------------- input stage and C_C
def input_stage(x0, y_cap):
    """C_C with its MIM corner at (x0, y_cap), and the input devices in two rows under it."""
    place("cmim", x0, y_cap, w=f"{CC_SIDE:g}u", l=f"{CC_SIDE:g}u")
    label(METAL5, "rfin", x0 + CC_SIDE / 2, y_cap + CC_SIDE / 2)

    per_row = INPUT_DEVICES // 2
    pitch = npn_width(INPUT_FINGERS)
    last = npn_last(INPUT_FINGERS)
    xs = [x0 + 3.35 + k * pitch for k in range(per_row)]
    upper = y_cap - 7.0
    lower = upper - 5.76
    for x in xs:
        place("npn13G2", x, upper, Nx=INPUT_FINGERS)
        place("npn13G2", x, lower, mirror=True, Nx=INPUT_FINGERS)
    left, right = xs[0] - 0.975, xs[-1] + last + 0.975

    # emitter bars of each row joined; the lower row is mirrored
    for y, low, high in ((upper, -0.785, 0.77), (lower, -0.77, 0.785)):
        box(METAL2, left + 0.05, y + low, right - 0.05, y + high)

    # collector buses, widened for 0.6 mA, joined at the right end
    stack_x = xs[-1] + last + 4.6
    box(METAL1, left + 0.05, upper + 1.02, stack_x + 0.8, upper + 2.22)
    box(METAL1, left + 0.05, lower - 2.22, stack_x + 0.8, lower - 1.02)
    for y1, y2 in ((upper + 1.02, upper + 2.22), (lower - 2.22, lower - 1.02)):
        box(METAL2, stack_x - 0.8, y1, stack_x + 0.8, y2)
        via_array(0, stack_x - 0.8, y1, stack_x + 0.8, y2)
        via_array(1, stack_x - 0.8, y1, stack_x + 0.8, y2)
    box(METAL3, stack_x - 0.8, lower - 2.22, stack_x + 0.8, upper + 2.22)
    label(METAL3, "c", stack_x, (upper + lower) / 2)

    # base strips joined at the left end on a 2 um bus, stacked to Metal5 there
    base_x = xs[0] - 4.6
    box(METAL1, base_x - 0.4, upper - 1.26, right, upper - 1.02)
    box(METAL1, base_x - 0.4, lower + 1.02, right, lower + 1.26)
    bus = (base_x - 1.6, lower - 2.6, base_x + 0.4, upper - 1.02)
    box(METAL1, *bus)
    # the stack stays below the vss track, which runs on over this corner to the base bypass
    stack_y = (lower - 2.5, lower + 2.0)
    for level in range(4):
        box(METALS[level + 1], bus[0], stack_y[0], bus[2], stack_y[1])
        via_array(level, bus[0], stack_y[0], bus[2], stack_y[1])

    # the feed from the base buffer: one rsil unit from the b pin down to the bus
    feed_x, feed_y = base_x - 6.0, lower - 1.8
    place("rsil", feed_x, feed_y, w=f"{FEED_W:g}u", l=f"{FEED_L:g}u")
    box(METAL1, feed_x + 0.02, lower - 2.6, bus[0], feed_y - 0.07)
    box(METAL1, feed_x + 0.02, feed_y + FEED_L + 0.07, feed_x + FEED_W - 0.02, feed_y + FEED_L + 1.5)
    label(METAL1, "b", feed_x + FEED_W / 2, feed_y + FEED_L + 0.2)

    # local base bypass: C_B units two abreast left of the feed, top plates on TopMetal1 joined at the right
    cap_right = feed_x - 5.0
    columns = 2 if CB_COUNT > 1 else 1
    cap_xs = [cap_right - CB_SIDE - column * (CB_SIDE + 3.0) for column in range(columns)]
    cap_x = min(cap_xs)
    rows = math.ceil(CB_COUNT / columns)
    cap_ys = [upper + 2.0 + CC_SIDE - (row + 1) * CB_SIDE - row * 3.0 for row in range(rows)]
    for index in range(CB_COUNT):
        cx, cy = cap_xs[index % columns], cap_ys[index // columns]
        place("cmim", cx, cy, w=f"{CB_SIDE:g}u", l=f"{CB_SIDE:g}u")
        # top plates reach the right bus across the gap, bottom plates the ground strip at the left
        box(TOPMETAL1, cx + CB_SIDE - 1.0, cy + CB_SIDE / 2 - 4.0, cap_right + 0.5, cy + CB_SIDE / 2 + 4.0)
        if cx > cap_x:
            box(METAL5, cx - 3.5, cy, cx, cy + CB_SIDE)
    # TopMetal1 stops 2.5 um short of C_C's plate
    box(TOPMETAL1, cap_right - 1.0, min(cap_ys), -2.5, max(cap_ys) + CB_SIDE)
    box(METAL5, cap_right + 1.5, stack_y[0], bus[2], stack_y[1])
    topvia_x = cap_right + 2.0
    while topvia_x + 0.42 < -3.0:
        for cy in (stack_y[0] + 0.5, stack_y[1] - 0.92):
            box(TOPVIA1, topvia_x, cy, topvia_x + 0.42, cy + 0.42)
        topvia_x += 0.84
    label(METAL1, "xin_bi", base_x - 0.6, (upper + lower) / 2)
    # bottom plates joined on Metal5 at the left, down to the vss track
    ground = (cap_x - 8.0, cap_x - 0.2, min(cap_ys) - 0.6, max(cap_ys) + CB_SIDE + 0.6)
    box(METAL5, ground[0], ground[2], ground[1], ground[3])

    # emitter: Metal3 straps from both rows up to the top plate of C_C
    tab_bottom = y_cap - 3.7
    landing = y_cap - 2.7
    box(TOPMETAL1, xs[0] - 1.0, tab_bottom, xs[-1] + last + 1.0, y_cap + 1.0)
    for x in xs:
        cx = x + last / 2
        box(METAL2, cx - 1.0, upper - 0.785, cx + 1.0, upper + 0.77)
        via_array(1, cx - 1.0, upper - 0.785, cx + 1.0, upper + 0.77)
        via_array(1, cx - 1.0, lower - 0.77, cx + 1.0, lower + 0.785)
        box(METAL3, cx - 1.0, lower - 0.77, cx + 1.0, landing + 0.6)
        box(METAL4, cx - 1.0, landing - 0.6, cx + 1.0, landing + 0.6)
        box(METAL5, cx - 1.0, landing - 0.6, cx + 1.0, landing + 0.6)
        via_array(2, cx - 1.0, landing - 0.6, cx + 1.0, landing + 0.6)
        via_array(3, cx - 1.0, landing - 0.6, cx + 1.0, landing + 0.6)
        for offset in (-0.45, 0.45):
            box(TOPVIA1, cx + offset - 0.21, landing - 0.21, cx + offset + 0.21, landing + 0.21)
    label(TOPMETAL1, "e", xs[0] + 1.0, tab_bottom + 0.8)

    # substrate ties under both rows, taken to vss at the channel
    tie_y = lower - 5.6
    tie(base_x - 0.6, tie_y, stack_x + 1.0)
    return tie_y, ground


# ---------------------------------------------------------------- caps on ch and na
# C_E's bottom-plate feet on TopMetal2, filled in by mim_row for the return to the star
CE_FEET = []


def mim_row(x0, y_cap, tracks):
    """C_E units on ch and the start-up cap on na, top plates brought down to their Metal4 tracks."""
    x = x0
    taps = []
    # the na cap sits in the row over the PTAT core, to keep the na track short
    units = [(CE_SIDE, "ch")] * CE_COUNT
    units.insert(3, (CNA_SIDE, "na"))
    for side, net in units:
        place("cmim", x, y_cap, w=f"{side:g}u", l=f"{side:g}u")
        # top plate: a TopMetal1 tab and TopVia1 onto a Metal5 strip down to the net's track
        tab_x = x + side * 0.25
        box(TOPMETAL1, tab_x - 1.2, y_cap - 3.2, tab_x + 1.2, y_cap + 1.0)
        for offset in (-0.45, 0.45):
            cy = y_cap - 2.2
            box(TOPVIA1, tab_x + offset - 0.21, cy - 0.21, tab_x + offset + 0.21, cy + 0.21)
        half = TRACK_WIDTH.get(net, 0.5) / 2
        box(METAL5, tab_x - 0.8, tracks[net] - half, tab_x + 0.8, y_cap - 1.6)
        via_array(3, tab_x - 0.8, tracks[net] - half, tab_x + 0.8, tracks[net] + half)
        # bottom plate: its Metal5 carried down to vss, and up to TopMetal2 for the return to the star
        foot_x = x + side * 0.7
        box(METAL5, foot_x - 1.5, tracks["vss"] - 0.75, foot_x + 1.5, y_cap - 0.6)
        via_array(3, foot_x - 1.5, tracks["vss"] - 0.75, foot_x + 1.5, tracks["vss"] + 0.75)
        if net == "ch":
            # TopMetal1 keeps 1.64 um from the cap's own TopMetal1
            up_to_topmetal2(foot_x - 1.5, tracks["vss"] - 0.75, foot_x + 1.5, y_cap - 1.8)
            CE_FEET.append((foot_x - 1.5, tracks["vss"] - 0.75, foot_x + 1.5, y_cap - 1.8))
        taps += [(net, tab_x), ("vss", foot_x)]
        x += side + 2.4
    return taps


# ---------------------------------------------------------------- Qa and Qb array
def ptat_array(x0, y0):
    """Qa and Qb in one common-centroid array: every row reads D Qb Qa Qb Qb Qa Qb D, with a dummy row above and below.

    Returns the risers to the routing channel, the array's top and its right edge."""
    rows = QA_COUNT // 2
    assert QA_COUNT == 2 * rows and QB_COUNT == 4 * rows, "the array holds Qa and Qb in rows of 2 and 4"
    pattern = ["D", "Qb", "Qa", "Qb", "Qb", "Qa", "Qb", "D"]
    fingers = {"D": 1, "Qa": QA_FINGERS, "Qb": QB_FINGERS}
    xs, x = [], x0
    for kind in pattern:
        xs.append(x)
        x += npn_width(fingers[kind])
    right_end = xs[-1] + 3.35
    ys = [y0 + 3.35 + row * RING_PITCH_Y for row in range(rows + 2)]
    risers = []
    for row, y in enumerate(ys):
        dummy_row = row in (0, rows + 1)
        for kind, x in zip(pattern, xs):
            # The dummy places around the array stay empty. Drawn as npn13G2 with every terminal on vss, the
            # dummies left internal nodes with no conductance at zero bias, and gmin stepping failed on them.
            if dummy_row or kind == "D":
                continue
            place("npn13G2", x, y, Nx=fingers[kind])
            cx = x + npn_last(fingers[kind]) / 2
            # collector and base pads, out past the strips, which are only 0.24 um wide on a single emitter
            box(METAL1, cx - 0.3, y - 1.6, cx + 0.3, y - 1.02)
            box(METAL1, cx - 0.3, y + 1.01, cx + 0.3, y + 1.6)
            box(METAL2, cx - 0.3, y - 1.6, cx + 0.3, y - 1.03)
            box(METAL2, cx - 0.3, y + 1.03, cx + 0.3, y + 1.6)
            for cy in (y - 1.315, y + 1.315):
                box(VIA1, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
            for cy in (y - 1.315, y + 1.315):
                box(VIA2, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        # emitters to vss along the row, out to both sides
        box(METAL2, x0 - 4.5, y - 0.785, right_end + 4.5, y + 0.77)
        for side in (x0 - 4.0, right_end + 4.0):
            box(VIA2, side - 0.095, y - 0.095, side + 0.095, y + 0.095)
    # The shared substrate rings are contacted along every row boundary, because the middle rows lie more than
    # 20 um from the ties above and below the array.
    for ring_y in [y - 2.88 for y in ys[1:-1]] + [ys[-2] + 3.33]:
        contact_x = xs[1] - 2.4
        while contact_x < xs[-2] + npn_last(fingers[pattern[-2]]) + 2.4:
            box(CONT, contact_x - 0.08, ring_y - 0.08, contact_x + 0.08, ring_y + 0.08)
            contact_x += 1.0
        box(METAL1, x0 - 4.5, ring_y - 0.13, right_end + 4.5, ring_y + 0.13)
        for side in (x0 - 4.0, right_end + 4.0):
            stack(side, ring_y, 0, 2)

    top_y = ys[-1] + 3.8
    for kind, x in zip(pattern, xs):
        if kind != "D":
            cx = x + npn_last(fingers[kind]) / 2
            vline(METAL3, cx, ys[1] - 1.6, top_y, 1.0)
            risers.append(("na" if kind == "Qa" else "nq", cx, top_y, 1.0))
            # the amplifier's na sense taps the first Qa column, under the track that feeds it
            if kind == "Qa" and not any(net == "nas" for net, *_ in risers):
                risers.append(("nas", cx, top_y, 1.0))
    for side in (x0 - 4.0, right_end + 4.0):
        vline(METAL3, side, y0 - 2.0, top_y, 0.6)
        risers.append(("vss", side, top_y))
    # substrate ties under the array
    tie(x0 - 4.5, y0 - 2.4, right_end + 4.5)
    for side in (x0 - 4.0, right_end + 4.0):
        stack(side, y0 - 2.0, 0, 2)
    return risers, top_y, right_end + 4.5


def tie(x1, y, x2, width=0.78):
    """A row of ptap1 units from x1 to x2 at y, their Metal1 joined."""
    unit = 20.0
    x = x1
    while x < x2 - 0.5:
        length = min(unit, x2 - x)
        place("ptap1", x, y, w=f"{length:.2f}u", l=f"{width:g}u")
        x += length
    box(METAL1, x1 + 0.16, y + 0.14, x2 - 0.16, y + width - 0.14)


# ---------------------------------------------------------------- resistor array
# the star's plate and vss riser, filled in by resistor_array for the base bypass's return
STAR = {}

RES_PITCH_X = 3.0
RES_PITCH_Y = 10.0
TOP_DUMMY_GAP = 2.0


def resistor_array(x0, y0):
    """R_PTAT, R_REF and R_E as equal rsil units in one array, ringed by dummies.

    R_REF is one column in the middle, its units joined pad to pad. R_PTAT snakes up and down the columns on both
    sides, joined pad to pad, with one bridge over R_REF's column. R_E lies under R_REF's foot, so R_REF and R_E
    meet at one point, the star where vss is labelled, and ch is labelled on R_E's own bar. Every net that leaves
    the array is tapped at a unit's pad by its own via stack. Returns the risers, the array's top and its right edge."""
    rows = REF_UNITS
    ptat_columns = math.ceil(PTAT_UNITS / rows)
    left = ptat_columns // 2
    if left % 2 == 0:
        left -= 1
    assert left >= 1 and ptat_columns - left >= 1, "R_PTAT needs columns on both sides of R_REF"
    assert RE_UNITS in (1, 2), "R_E is one or two units under R_REF's foot"

    # physical columns: dummy, R_PTAT, R_REF, R_PTAT, dummy
    ref_column = left + 1
    ptat_physical = list(range(1, left + 1)) + list(range(left + 2, ptat_columns + 2))
    last_column = ptat_columns + 2
    re_columns = [ref_column, ref_column + 1][:RE_UNITS]

    def origin(row, column):
        y = y0 + row * RES_PITCH_Y + (TOP_DUMMY_GAP if row == rows else 0.0)
        return x0 + column * RES_PITCH_X, y

    # the R_PTAT chain: up the first column, down the next, and so on
    ptat_order = []
    for index, column in enumerate(ptat_physical):
        span = range(rows) if index % 2 == 0 else reversed(range(rows))
        for row in span:
            if len(ptat_order) < PTAT_UNITS:
                ptat_order.append((row, column))
    used = set(ptat_order) | {(row, ref_column) for row in range(rows)} | {(-1, column) for column in re_columns}

    # units, with every dummy's ends tied
    for row in range(-1, rows + 1):
        for column in range(last_column + 1):
            x, y = origin(row, column)
            place("rsil", x, y, w=f"{RSIL_W:g}u", l=f"{RSIL_L:g}u")
            if (row, column) not in used:
                box(METAL1, x + 0.02, y - 0.33, x + 1.98, y + RSIL_L + 0.33)

    def pad(row, column, end):
        """The Metal1 of a unit's contact row: (x1, y1, x2, y2)."""
        x, y = origin(row, column)
        if end == "bottom":
            return x + 0.02, y - 0.33, x + 1.98, y - 0.07
        return x + 0.02, y + RSIL_L + 0.07, x + 1.98, y + RSIL_L + 0.33

    def join_vertical(low, high):
        """Top pad of one unit to the bottom pad of the unit above, one Metal1 bar the unit's width."""
        x1, y1, x2, _ = pad(*low, "top")
        _, _, _, y2 = pad(*high, "bottom")
        box(METAL1, x1, y1, x2, y2)

    def join_across(first, second, end, reach=1.5):
        """Two neighbouring units' pads at the same end, one Metal1 bar reaching past the pads."""
        ax1, ay1, ax2, ay2 = pad(*first, end)
        bx1, by1, bx2, by2 = pad(*second, end)
        if end == "top":
            box(METAL1, min(ax1, bx1), ay1, max(ax2, bx2), ay2 + reach)
        else:
            box(METAL1, min(ax1, bx1), ay1 - reach, max(ax2, bx2), ay2)

    def land(x1, y1, x2, y2, high):
        """Metal1 up to METALS[high] over a rectangle, a via array at every level."""
        for level in range(high):
            box(METALS[level + 1], x1, y1, x2, y2)
            via_array(level, x1, y1, x2, y2)

    # R_PTAT joins; the bridge over R_REF runs on Metal2
    bridge = None
    for index in range(len(ptat_order) - 1):
        (row, column), (next_row, next_column) = ptat_order[index], ptat_order[index + 1]
        if column == next_column:
            join_vertical(min(ptat_order[index], ptat_order[index + 1]), max(ptat_order[index], ptat_order[index + 1]))
        elif next_column == column + 1:
            # the turn beside the star keeps clear of its plate
            reach = 0.6 if column == ref_column + 1 and row == 0 else 1.5
            join_across(ptat_order[index], ptat_order[index + 1], "top" if row == rows - 1 else "bottom", reach)
        else:
            bridge = (ptat_order[index], ptat_order[index + 1])
    assert bridge is not None and bridge[0][0] == rows - 1, "the chain crosses R_REF at the top"
    bridge_y = pad(rows - 1, 0, "top")[3]
    for spot in bridge:
        x1, y1, x2, _ = pad(*spot, "top")
        box(METAL1, x1, y1, x2, bridge_y + 1.4)
        box(METAL2, x1, y1, x2, bridge_y + 1.4)
        via_array(0, x1, y1, x2, bridge_y + 1.4)
    box(METAL2, pad(*bridge[0], "top")[0], bridge_y + 0.2, pad(*bridge[1], "top")[2], bridge_y + 1.4)

    # R_REF joins, and its top pad carried up past the bridge to its vref tap
    for row in range(rows - 1):
        join_vertical((row, ref_column), (row + 1, ref_column))
    rx, _ = origin(0, ref_column)
    vref_y1, vref_y2 = bridge_y + 1.7, bridge_y + 2.9
    box(METAL1, rx + 1.05, pad(rows - 1, ref_column, "top")[1], rx + 1.98, vref_y2)
    land(rx + 1.05, vref_y1, rx + 1.98, vref_y2, 2)
    label(METAL1, "vref", rx + 1.5, pad(rows - 1, ref_column, "top")[1] + 0.13)

    # the star: R_REF's foot and R_E's vss ends on one plate, vss labelled at R_REF's pad
    _, foot_y1, _, foot_y2 = pad(0, ref_column, "bottom")
    _, re_top_y1, _, _ = pad(-1, ref_column, "top")
    star_right = origin(0, re_columns[-1])[0] + 1.98
    box(METAL1, rx + 0.02, re_top_y1, rx + 1.98, foot_y2)
    box(METAL1, rx + 0.02, re_top_y1, star_right, foot_y1 - 0.9)
    label(METAL1, "vss", rx + 1.5, foot_y1 + 0.13)
    star_tap = (rx + 0.05, re_top_y1 + 0.1, rx + 0.75, foot_y1 - 0.3)
    land(*star_tap, 2)
    # the plate that the base bypass returns to, up to Metal3 beside the vss riser and clear of ch's riser
    land(rx + 0.75, re_top_y1 + 0.1, rx + 2.75, foot_y1 - 1.0, 2)
    STAR.update(plate=(rx + 0.05, re_top_y1 + 0.1, rx + 2.75, foot_y1 - 1.0), riser=(rx + 0.05, rx + 0.75, foot_y1 + 0.2), x=rx)

    # R_E's ch ends on one bar, labelled ch
    # The bar runs under the next column's pad even for a single R_E unit, so ch always rises there.
    _, re_bottom_y1, _, re_bottom_y2 = pad(-1, ref_column, "bottom")
    bar_right = origin(0, ref_column + 1)[0] + 1.98
    # Via1 and Via2 are 9 ohm a cut in Magic's rules, so the bar is deep enough for a 9 by 3 array at each level:
    # C_E's current at baseband flows through it
    box(METAL1, rx + 0.02, re_bottom_y1 - 2.2, bar_right, re_bottom_y1 - 0.2)
    for column in re_columns:
        x1, y1, x2, y2 = pad(-1, column, "bottom")
        box(METAL1, x1, re_bottom_y1 - 1.2, x2, y2)
    label(METAL1, "ch", rx + 1.0, re_bottom_y1 + 0.13)
    land(rx + 0.1, re_bottom_y1 - 2.1, bar_right - 0.1, re_bottom_y1 - 0.3, 2)
    ch_tap = (bar_right - 1.9, re_bottom_y1 - 2.1, bar_right - 0.1, re_bottom_y1 - 0.3)

    # taps at R_PTAT's ends: nb force and sense on the first unit's foot, nq on the last unit's free end
    first, last = ptat_order[0], ptat_order[-1]
    fx1, fy1, fx2, fy2 = pad(*first, "bottom")
    box(METAL1, fx1, fy1 - 1.0, fx2, fy2)
    land(fx1 + 0.9, fy1 - 0.9, fx2, fy2 - 0.1, 2)
    land(fx1, fy1 - 0.9, fx1 + 0.6, fy2 - 0.1, 2)
    column_index = ptat_physical.index(last[1])
    last_end = "top" if column_index % 2 == 0 else "bottom"
    lx1, ly1, lx2, ly2 = pad(*last, last_end)
    # nq's wire adds straight to R_PTAT, so its tap is a large via array and its riser spills over the gap
    if last_end == "bottom":
        box(METAL1, lx1, ly1 - 2.0, lx2, ly2)
        nq_tap = (lx1 + 0.1, ly1 - 1.9, lx2 - 0.1, ly2 - 0.1)
    else:
        box(METAL1, lx1, ly1, lx2, ly2 + 2.0)
        nq_tap = (lx1 + 0.1, ly1 + 0.1, lx2 - 0.1, ly2 + 1.9)
    land(*nq_tap, 2)

    # Metal3 risers from every tap to the array's top
    top_y = origin(rows, 0)[1] + RSIL_L + 2.0
    risers = []
    for net, x1, x2, y in (("nb", fx1 + 0.9, fx2, fy1 - 0.9), ("nbs", fx1, fx1 + 0.6, fy1 - 0.9),
                           ("nq", nq_tap[0], nq_tap[2] + 1.5, nq_tap[1]), ("vref", rx + 1.0, rx + 1.98, vref_y1),
                           ("vss", star_tap[0], star_tap[2], star_tap[1]), ("ch", ch_tap[0], ch_tap[2], ch_tap[1])):
        box(METAL3, x1, y, x2, top_y)
        risers.append((net, (x1 + x2) / 2, top_y, x2 - x1))

    # substrate ties under the array, taken to vss at its left end
    tie_y = pad(-1, 0, "bottom")[1] - 3.2
    right_edge = origin(0, last_column)[0] + 3.0
    tie(x0, tie_y, right_edge - 1.0)
    stack(x0 + 0.5, tie_y + 0.39, 0, 2)
    box(METAL3, x0 + 0.2, tie_y + 0.2, x0 + 0.8, top_y)
    risers.append(("vss", x0 + 0.5, top_y, 0.6))
    return risers, top_y, right_edge


# ---------------------------------------------------------------- error amplifier and mirrors
def strip_x(l, index):
    return 0.15 + index * (l + 0.38)


def mos(kind, x0, y0, size, drain, gate, source, gate_side):
    """One MOS PCell with a contacted gate bar on gate_side ('top' or 'bottom') and its source and drain strips
    gathered on Metal2. Returns {net: [(x, y)]}, the points where each terminal's Metal3 line starts."""
    w, l, ng = size
    finger = w / ng
    place(kind, x0, y0, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    pins = {}

    # gate bar: poly across the fingers, contacts, Metal1, out to the left
    first_gate, last_gate = x0 + 0.34, x0 + 0.34 + (ng - 1) * (l + 0.38) + l
    if gate_side == "top":
        poly = (y0 + finger + 0.10, y0 + finger + 0.60)
    else:
        poly = (y0 - 0.60, y0 - 0.10)
    box(GATPOLY, first_gate - 0.1, poly[0], last_gate + 0.1, poly[1])
    cy = (poly[0] + poly[1]) / 2
    for index in range(ng):
        gx = x0 + 0.34 + index * (l + 0.38)
        spots = max(1, int((l - 0.14) / 0.5))
        for spot in range(spots):
            cx = gx + l / 2 + (spot - (spots - 1) / 2) * 0.5
            box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    box(METAL1, x0 - 1.2, cy - 0.13, last_gate + 0.15, cy + 0.13)
    stack(x0 - 0.8, cy, 0, 2)
    pins.setdefault(gate, []).append((x0 - 0.8, cy))

    # source (even strips) and drain (odd strips)
    for parity, net in ((0, source), (1, drain)):
        strips = [strip_x(l, index) + x0 for index in range(parity, ng + 1, 2)]
        if finger < 1.5:
            y = y0 + finger / 2
        else:
            y = y0 + finger * (0.3 if parity == 0 else 0.7)
        for sx in strips:
            box(METAL1, sx - 0.15, y - 0.15, sx + 0.15, y + 0.15)
            box(VIA1, sx - 0.095, y - 0.095, sx + 0.095, y + 0.095)
        box(METAL2, strips[0] - 0.15, y - 0.25, strips[-1] + 0.15, y + 0.25)
        box(VIA2, strips[0] - 0.095, y - 0.095, strips[0] + 0.095, y + 0.095)
        box(METAL3, strips[0] - 0.15, y - 0.25, strips[0] + 0.15, y + 0.25)
        pins.setdefault(net, []).append((strips[0], y))
    width = ng * (l + 0.38) + 0.30
    return pins, width


def amplifier(x0, y0):
    """NMOS row, a two-part Metal4 channel, PMOS row in one NWell. Returns the risers, the top and the right end."""
    nmos_top = y0 + 12.0
    # The branch clamps sit next to the zone, because Magic ties Qa, whose wires it does not extract, to na at the
    # clamp's drain, and there the tie coincides with the zone where the amplifier senses na.
    n_devices = [(CLAMP_BRANCH, "na", "pd", "vss"), (CLAMP_BRANCH, "nb", "pd", "vss")]
    # input pair as ABBA, each half one finger
    half = (PAIR[0] / PAIR[2], PAIR[1], 1)
    for _ in range(PAIR[2] // 2):
        n_devices += [(half, "mirror", "nb", "tail"), (half, "ea", "na", "tail"),
                      (half, "ea", "na", "tail"), (half, "mirror", "nb", "tail")]
    n_devices += [(BIAS, "tailbias", "tailbias", "vss")] * BIAS_UNITS
    n_devices += [(TAIL, "tail", "tailbias", "tailfoot")] * TAIL_UNITS
    n_devices += [(TAIL_SWITCH, "tailfoot", "pdb", "vss"), (CLAMP_TAIL, "tailbias", "pd", "vss")]
    p_devices = [(TAIL_COPY, "tailbias", "pgate", "vdd"), (MIRROR, "na", "pgate", "vdd"), (MIRROR, "nb", "pgate", "vdd"),
                 (MIRROR, "vref", "pgate", "vdd"), (LOAD, "mirror", "mirror", "vdd"), (LOAD, "ea", "mirror", "vdd"),
                 (CLAMP_P, "ea", "pdb", "vdd"), (CLAMP_P, "pgate", "pdb", "vdd")]
    lower_nets = ["vss", "tailfoot", "tail", "pd", "pdb", "ea", "mirror", "tailbias", "nb", "na"]
    upper_nets = ["na", "nb", "tailbias", "mirror", "ea", "pdb", "vref", "pgate", "vdd"]
    # zone columns: (net, halves joined, channel track); the drain and gate halves of na and nb rise apart, so
    # that the amplifier senses nb at R_PTAT's pad and na at Qa, not through the wires that carry the branch currents
    zone = [("na", ("upper",), "na"), ("na", ("lower",), "nas"), ("nb", ("upper",), "nb"), ("nb", ("lower",), "nbs"),
            ("vref", ("upper",), "vref"), ("vss", ("lower",), "vss")]
    zone += [(net, ("lower", "upper"), None) for net in ("tailbias", "mirror", "ea", "pdb")]
    device_x0 = x0 + len(zone) * 1.0 + 2.0

    lower_y = {net: nmos_top + 2.0 + index * 1.0 for index, net in enumerate(lower_nets)}
    upper_base = lower_y[lower_nets[-1]] + 2.0
    upper_y = {net: upper_base + index * 1.0 for index, net in enumerate(upper_nets)}
    pmos_bottom = upper_y[upper_nets[-1]] + 2.5

    x = device_x0
    n_pins = []
    for size, drain, gate, source in n_devices:
        finger = size[0] / size[2]
        pins, width = mos("nmos", x + 1.2, nmos_top - finger, size, drain, gate, source, "top")
        n_pins.append(pins)
        x += width + 3.0
    n_right = x
    x = device_x0
    p_pins = []
    for size, drain, gate, source in p_devices:
        pins, width = mos("pmos", x + 1.2, pmos_bottom, size, drain, gate, source, "bottom")
        p_pins.append(pins)
        x += width + 3.0
    p_right = x
    right = max(n_right, p_right) + 4.0

    for pins in n_pins:
        for net, points in pins.items():
            for px, py in points:
                riser(px, py - 0.15, lower_y[net], 0.3)
    for pins in p_pins:
        for net, points in pins.items():
            for px, py in points:
                vline(METAL3, px, upper_y[net] - 0.15, py + 0.15, 0.3)
                via(2, px, upper_y[net])
    for net, y in [*lower_y.items(), *upper_y.items()]:
        track(net, y, x0, right, 0.5)

    # wells and ties
    p_height = max(size[0] / size[2] for size, *_ in p_devices)
    ntap_y = pmos_bottom + p_height + 1.2
    box(NWELL, device_x0 - 0.5, pmos_bottom - 1.2, p_right, ntap_y + 1.3)
    place("ntap1", device_x0, ntap_y, w=f"{p_right - device_x0 - 1.0:.2f}u", l="1u")
    n_low = nmos_top - max(size[0] / size[2] for size, *_ in n_devices)
    ptap_y = n_low - 2.0
    tie(device_x0, ptap_y, right)

    # vdd from the ntap row, vss from the ptap row, at the right end
    tap_x = p_right + 1.0
    stack(tap_x - 1.5, ntap_y + 0.5, 0, 2)
    box(METAL1, p_right - 2.0, ntap_y + 0.2, tap_x - 1.2, ntap_y + 0.8)
    vline(METAL3, tap_x - 1.5, upper_y["vdd"] - 0.15, ntap_y + 0.65, 0.3)
    via(2, tap_x - 1.5, upper_y["vdd"])
    stack(right - 1.0, ptap_y + 0.39, 0, 2)
    riser(right - 1.0, ptap_y + 0.25, lower_y["vss"], 0.3)

    # the zone at the left joins the two halves and rises to the routing channel
    top_y = ntap_y + 2.5
    risers = []
    for index, (net, halves, channel) in enumerate(zone):
        zx = x0 + 0.5 + index * 1.0
        ys = [{"lower": lower_y, "upper": upper_y}[half][net] for half in halves]
        vline(METAL3, zx, min(ys) - 0.15, top_y if channel else max(ys) + 0.15, 0.5)
        for y in ys:
            via(2, zx, y)
        if channel:
            risers.append((channel, zx, top_y))
    for net in ("pgate", "ea", "pd", "pdb", "vdd"):
        y = upper_y.get(net, lower_y.get(net))
        label(METAL4, net, right - 0.5, y)
    return risers, top_y, right


# ---------------------------------------------------------------- the cell
def build():
    x_blocks = CC_SIDE + 8.0
    risers = []
    res_risers, res_top, res_right = resistor_array(x_blocks, 0.0)
    risers += res_risers
    q_risers, q_top, q_right = ptat_array(res_right + 8.0, 0.0)
    risers += q_risers
    amp_risers, amp_top, amp_right = amplifier(q_right + 6.0, -8.0)
    risers += amp_risers

    # routing channel over the blocks, just below the caps
    # vss on top, next to the caps, so that the input stage's base stack stays under it
    channel = ["vref", "nbs", "nas", "nq", "nb", "na", "ch", "vss"]
    tracks, y = {}, max(res_top, q_top, amp_top) + 1.5
    for net in channel:
        y += TRACK_WIDTH.get(net, 0.5) / 2
        tracks[net] = y
        y += TRACK_WIDTH.get(net, 0.5) / 2 + 0.8
    y_cap = y + 4.0
    tie_y, base_ground = input_stage(0.0, y_cap)
    tie_x = x_blocks - 1.8
    box(METAL1, CC_SIDE - 2.0, tie_y + 0.14, tie_x + 0.3, tie_y + 0.64)
    stack(tie_x, tie_y + 0.39, 0, 2)
    risers.append(("vss", tie_x, tie_y + 0.39))
    taps = mim_row(x_blocks, y_cap, tracks)
    # the base bypass returns on the vss track, which runs on under the input stage to it
    via_array(3, base_ground[0], tracks["vss"] - TRACK_WIDTH["vss"] / 2, base_ground[1], tracks["vss"] + TRACK_WIDTH["vss"] / 2)
    taps.append(("vss", base_ground[0]))
    bypass_return(base_ground)

    risers = [entry if len(entry) == 4 else (*entry, 0.7 if entry[0] in ("ch", "vss") else 0.5) for entry in risers]
    for net, x, y, width in risers:
        riser(x, y, tracks[net], width, TRACK_WIDTH.get(net, 0.5))
    for net, y in tracks.items():
        ends = [(x - width / 2, x + width / 2) for name, x, _, width in risers if name == net]
        ends += [(x, x) for name, x in taps if name == net]
        track(net, y, min(low for low, _ in ends) - 1.0, max(high for _, high in ends) + 1.6)

    # Magic gives the wires to an npn13G2 no resistance and ties its terminals to one point of the net, the
    # label where there is one, so Qa is labelled at the na sense tap and Qb at the mean place of its columns.
    qa_x = next(x for net, x, *_ in risers if net == "nas")
    label(METAL3, "xptat_na", qa_x, tracks["nas"])
    qb_xs = [x for net, x, *_ in q_risers if net == "nq"]
    label(METAL4, "xptat_nq", sum(qb_xs) / len(qb_xs), tracks["nq"])


def bypass_return(ground):
    """The base bypass's own return to the star, on TopMetal2 (the note on the base bypass's return).

    The bottom plates' Metal5 strip rises to TopMetal2 at its outer half; a 20 um TopMetal2 strap runs over the
    caps and the input stage to the resistor array and down over the star, where Metal3 to Metal5 plates with full
    via arrays take it to the star's plate and the first rows of the vss riser."""
    gx1, gx2, gy1, gy2 = ground
    strap = 20.0
    up_to_topmetal2(gx1, gy1, gx1 + 5.0, gy2)
    sx1, sy1, sx2, sy2 = STAR["plate"]
    drop = (STAR["x"] - 3.0, sy1, STAR["x"] + 9.0, sy1 + 14.0)
    # Metal3 plate and riser to Metal4, then Metal4 and Metal5 over the whole drop
    via_array(2, sx1, sy1, sx2, sy2)
    rx1, rx2, ry1 = STAR["riser"]
    via_array(2, rx1, ry1, rx2, drop[3] - 0.2)
    box(METAL4, *drop)
    via_array(3, *drop)
    up_to_topmetal2(*drop)
    box(TOPMETAL2, gx1, gy1, drop[2], gy1 + strap)
    # C_E's feet joined along their row, and the drop carried up to them
    feet_y1, feet_y2 = CE_FEET[0][1], CE_FEET[0][3]
    box(TOPMETAL2, min(drop[0], CE_FEET[0][0]), feet_y1, CE_FEET[-1][2], feet_y2)
    box(TOPMETAL2, drop[0], drop[1], drop[0] + 12.0, max(gy1 + strap, feet_y2))


def main():
    build()
    out = ROOT / "build/layout/lna_core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"wrote {out}")


main()
