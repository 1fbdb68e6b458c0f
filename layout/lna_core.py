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
    counts["tail_units"] = len(re.findall(r"^xnt\d ", text, re.M))
    counts["bias_units"] = len(re.findall(r"^xnb\d ", text, re.M))
    pmos = re.search(r'set pmos_unit "sg13_lv_pmos w=(\S+)u l=(\S+)u ng=(\d+)', text)
    sizes["mirror"] = (float(pmos[1]), float(pmos[2]), int(pmos[3]))
    for prefix in ("xq", "xre", "xce"):
        counts[prefix] = len(re.findall(rf"^{prefix}\d ", stage, re.M))
    counts["input_fingers"] = int(re.search(r"^xq1 .* Nx=(\d+)", stage, re.M)[1])
    for name in ("xcc", "xce1"):
        sizes[name] = float(re.search(rf"^{name} .* w=(\S+)u", stage, re.M)[1])
    return counts, sizes


COUNTS, SIZES = schematic_counts()

# unit counts
INPUT_DEVICES = COUNTS["xq"]
INPUT_FINGERS = COUNTS["input_fingers"]
QA_COUNT = COUNTS["qa_units"]
QB_COUNT = COUNTS["qb_units"]
QB_FINGERS = 10
RE_UNITS = COUNTS["xre"]
REF_UNITS = COUNTS["ref_units"]
PTAT_UNITS = COUNTS["ptat_units"]
TAIL_UNITS = COUNTS["tail_units"]
BIAS_UNITS = COUNTS["bias_units"]

# passives, um
CC_SIDE = SIZES["xcc"]
CE_SIDE = SIZES["xce1"]
CE_COUNT = COUNTS["xce"]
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


def vline(layer, x, y1, y2, width):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def hline(layer, y, x1, x2, width):
    box(layer, x1, y - width / 2, x2, y + width / 2)


# routing tracks on Metal4: {net: y}, filled in as each channel is laid out
TRACK_WIDTH = {"ch": 1.5, "vss": 1.5}


def track(net, y, x1, x2, width=None):
    hline(METAL4, y, x1, x2, width or TRACK_WIDTH.get(net, 0.5))


def riser(x, y1, y2, width=0.5):
    """A Metal3 line from y1 up to a Metal4 track at y2, with its via there."""
    vline(METAL3, x, y1, y2 + 0.15, width)
    via(2, x, y2)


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

    # base strips joined at the left end
    base_x = xs[0] - 4.6
    box(METAL1, base_x - 0.4, upper - 1.26, right, upper - 1.02)
    box(METAL1, base_x - 0.4, lower + 1.02, right, lower + 1.26)
    box(METAL1, base_x - 0.4, lower + 1.02, base_x + 0.4, upper - 1.02)
    label(METAL1, "b", base_x, (upper + lower) / 2)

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
    return tie_y


# ---------------------------------------------------------------- caps on ch and na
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
        box(METAL5, tab_x - 0.8, tracks[net] - 0.25, tab_x + 0.8, y_cap - 1.6)
        for offset in (-0.45, 0.45):
            cy = y_cap - 2.2
            box(TOPVIA1, tab_x + offset - 0.21, cy - 0.21, tab_x + offset + 0.21, cy + 0.21)
        via_array(3, tab_x - 0.8, tracks[net] - 0.25, tab_x + 0.8, tracks[net] + 0.25)
        # bottom plate: its Metal5 carried down to vss
        foot_x = x + side * 0.7
        box(METAL5, foot_x - 1.5, tracks["vss"] - 0.75, foot_x + 1.5, y_cap - 0.6)
        via_array(3, foot_x - 1.5, tracks["vss"] - 0.75, foot_x + 1.5, tracks["vss"] + 0.75)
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
    fingers = {"D": 1, "Qa": 1, "Qb": QB_FINGERS}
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
            place("npn13G2", x, y, Nx=fingers[kind])
            cx = x + npn_last(fingers[kind]) / 2
            # collector and base pads, out past the strips, which are only 0.24 um wide on a single emitter
            box(METAL1, cx - 0.3, y - 1.6, cx + 0.3, y - 1.02)
            box(METAL1, cx - 0.3, y + 1.01, cx + 0.3, y + 1.6)
            box(METAL2, cx - 0.3, y - 1.6, cx + 0.3, y - 1.03)
            box(METAL2, cx - 0.3, y + 1.03, cx + 0.3, y + 1.6)
            for cy in (y - 1.315, y + 1.315):
                box(VIA1, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
            if dummy_row or kind == "D":
                box(METAL2, cx - 0.3, y - 1.6, cx + 0.3, y + 1.6)
            else:
                for cy in (y - 1.315, y + 1.315):
                    box(VIA2, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        # emitters to vss along the row, out to both sides
        box(METAL2, x0 - 4.5, y - 0.785, right_end + 4.5, y + 0.77)
        for side in (x0 - 4.0, right_end + 4.0):
            box(VIA2, side - 0.095, y - 0.095, side + 0.095, y + 0.095)
    # The shared substrate rings are contacted along every row boundary, because the middle rows lie more than
    # 20 um from the ties above and below the array.
    for ring_y in [y - 2.88 for y in ys] + [ys[-1] + 3.33]:
        contact_x = xs[0] - 2.9
        while contact_x < xs[-1] + 2.9:
            box(CONT, contact_x - 0.08, ring_y - 0.08, contact_x + 0.08, ring_y + 0.08)
            contact_x += 1.0
        box(METAL1, x0 - 4.5, ring_y - 0.13, right_end + 4.5, ring_y + 0.13)
        for side in (x0 - 4.0, right_end + 4.0):
            stack(side, ring_y, 0, 2)

    top_y = ys[-1] + 3.8
    for kind, x in zip(pattern, xs):
        if kind != "D":
            cx = x + npn_last(fingers[kind]) / 2
            vline(METAL3, cx, ys[1] - 1.6, top_y, 0.6)
            risers.append(("na" if kind == "Qa" else "nq", cx, top_y))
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
RES_PITCH_X = 3.0
RES_PITCH_Y = 10.0
RES_COLUMNS = 13


def resistor_array(x0, y0):
    """R_PTAT, R_REF and R_E as equal rsil units in one array, dummies at the ends of every row.

    R_E sits in the middle column of rows 1 and 3, R_REF in columns 3 and 9 of the even rows (down one, back up
    the other), R_PTAT everywhere else, snaking through the rows as one chain. Returns the risers, the array's top and its right edge."""
    total = PTAT_UNITS + REF_UNITS + RE_UNITS
    rows = max(5, math.ceil(total / RES_COLUMNS))
    even_rows = list(range(0, rows, 2))
    ref_columns = (3, RES_COLUMNS - 4)
    down, up = (REF_UNITS + 1) // 2, REF_UNITS // 2
    assert down <= len(even_rows), "R_REF takes two columns of the even rows"
    kinds = {}
    ref_order = [(row, ref_columns[0]) for row in even_rows[:down]]
    ref_order += [(row, ref_columns[1]) for row in reversed(even_rows[:up])]
    for spot in ref_order:
        kinds[spot] = "ref"
    re_spots = [(1, RES_COLUMNS // 2), (3, RES_COLUMNS // 2)][:RE_UNITS]
    for spot in re_spots:
        kinds[spot] = "re"
    ptat_order = []
    for row in range(rows):
        columns = range(RES_COLUMNS) if row % 2 == 0 else reversed(range(RES_COLUMNS))
        for column in columns:
            if (row, column) not in kinds:
                if len(ptat_order) < PTAT_UNITS:
                    kinds[(row, column)] = "ptat"
                    ptat_order.append((row, column))
                else:
                    kinds[(row, column)] = "dummy"

    def origin(row, column):
        return x0 + (column + 1) * RES_PITCH_X, y0 + row * RES_PITCH_Y

    def pad_y(row, end):
        return origin(row, 0)[1] + (-0.4 if end == "bottom" else RSIL_L + 0.4)

    def lane_y(row, end):
        return origin(row, 0)[1] + (-1.1 if end == "bottom" else RSIL_L + 1.1)

    for row in range(rows):
        for column in range(-1, RES_COLUMNS + 1):
            x, y = origin(row, column)
            place("rsil", x, y, w=f"{RSIL_W:g}u", l=f"{RSIL_L:g}u")
            if column in (-1, RES_COLUMNS) or kinds[(row, column)] == "dummy":
                box(METAL1, x + 0.02, y - 0.33, x + 1.98, y + RSIL_L + 0.33)
            else:
                box(METAL1, x + 0.02, y - 0.6, x + 1.98, y - 0.07)
                box(METAL1, x + 0.02, y + RSIL_L + 0.07, x + 1.98, y + RSIL_L + 0.6)

    def pad_via(row, column, end, offset, up_to):
        """Vias from a unit's pad up to Metal2 (up_to 1) or Metal3 (up_to 2), offset in um from its left edge."""
        x, _ = origin(row, column)
        y = pad_y(row, end)
        box(VIA1, x + offset - 0.095, y - 0.095, x + offset + 0.095, y + 0.095)
        box(METAL2, x + offset - 0.25, y - 0.15, x + offset + 0.25, y + 0.15)
        if up_to == 2:
            box(VIA2, x + offset - 0.095, y - 0.095, x + offset + 0.095, y + 0.095)
        return x + offset, y

    # R_PTAT chain on Metal2 lanes beyond the pads
    def stub(row, column, end):
        cx, y = pad_via(row, column, end, 1.0, 1)
        lane = lane_y(row, end)
        box(METAL2, cx - 0.2, min(y, lane), cx + 0.2, max(y, lane))
        return cx, lane

    ends = []
    for index, (row, column) in enumerate(ptat_order):
        if index == 0 or ptat_order[index - 1][0] != row:
            entry = "bottom"
        else:
            entry = ends[-1][1]
        ends.append((entry, "top" if entry == "bottom" else "bottom"))
    for index in range(len(ptat_order) - 1):
        (row, column), (next_row, next_column) = ptat_order[index], ptat_order[index + 1]
        out_end, in_end = ends[index][1], ends[index + 1][0]
        x1, lane1 = stub(row, column, out_end)
        x2, lane2 = stub(next_row, next_column, in_end)
        if row == next_row:
            hline(METAL2, lane1, min(x1, x2) - 0.2, max(x1, x2) + 0.2, 0.3)
        else:
            # round the row's end, between the last unit and the dummy
            side = 1 if row % 2 == 0 else -1
            gap_x = origin(row, RES_COLUMNS - 1 if side > 0 else 0)[0] + (2.5 if side > 0 else -0.5)
            hline(METAL2, lane1, min(x1, gap_x) - 0.2, max(x1, gap_x) + 0.2, 0.3)
            hline(METAL2, lane2, min(x2, gap_x) - 0.2, max(x2, gap_x) + 0.2, 0.3)
            vline(METAL2, gap_x, min(lane1, lane2) - 0.15, max(lane1, lane2) + 0.15, 0.3)

    top_y = y0 + (rows - 1) * RES_PITCH_Y + RSIL_L + 2.0
    risers = []
    first, last = ptat_order[0], ptat_order[-1]
    cx, y = pad_via(*first, ends[0][0], 1.0, 2)
    vline(METAL3, cx, y - 0.15, top_y, 0.5)
    risers.append(("nb", cx, top_y))
    cx, y = pad_via(*last, ends[-1][1], 1.0, 2)
    vline(METAL3, cx, y - 0.15, top_y, 0.5)
    risers.append(("nq", cx, top_y))

    # R_REF: right-hand lines join the chain down each column, left-hand lines rise to vref and vss
    right, left = 1.5, 0.5
    for index in range(len(ref_order) - 1):
        (row, column), (next_row, next_column) = ref_order[index], ref_order[index + 1]
        if column == next_column:
            low, high = sorted([(row, column), (next_row, next_column)])
            x, y1 = pad_via(*low, "top", right, 2)
            _, y2 = pad_via(*high, "bottom", right, 2)
            vline(METAL3, x, y1 - 0.15, y2 + 0.15, 0.7)
        else:
            xa, ya = pad_via(row, column, "top", right, 2)
            xb, yb = pad_via(next_row, next_column, "top", right, 2)
            bridge = top_y - 0.8
            vline(METAL3, xa, ya - 0.15, bridge + 0.15, 0.7)
            vline(METAL3, xb, yb - 0.15, bridge + 0.15, 0.7)
            via(2, xa, bridge)
            via(2, xb, bridge)
            hline(METAL4, bridge, xa - 0.15, xb + 0.15, 0.5)
    for spot, net in ((ref_order[0], "vref"), (ref_order[-1], "vss")):
        x, y = pad_via(*spot, "bottom", left, 2)
        vline(METAL3, x, y - 0.15 if net == "vref" else y0 - 2.0, top_y, 0.7)
        risers.append((net, x, top_y))
        if net == "vss":
            stack(x, y0 - 2.0, 0, 2)

    # R_E: tops to ch on the right-hand line, bottoms to vss on the left-hand line, both rising past the array
    # Two vias at each pad, because a unit carries up to 0.33 mA (slow corner) against 0.4 mA a via.
    for spot in re_spots:
        pad_via(*spot, "top", right + 0.21, 2)
        pad_via(*spot, "bottom", left - 0.21, 2)
    tops = [pad_via(*spot, "top", right - 0.21, 2) for spot in re_spots]
    bottoms = [pad_via(*spot, "bottom", left + 0.21, 2) for spot in re_spots]
    tops = [(x + 0.21, y) for x, y in tops]
    bottoms = [(x - 0.21, y) for x, y in bottoms]
    vline(METAL3, tops[0][0], tops[0][1] - 0.15, top_y, 0.7)
    vline(METAL3, bottoms[0][0], bottoms[0][1] - 0.15, top_y, 0.7)
    risers += [("ch", tops[0][0], top_y), ("vss", bottoms[0][0], top_y)]

    tie(x0, y0 - 2.4, x0 + (RES_COLUMNS + 2) * RES_PITCH_X - 1.0)
    return risers, top_y, x0 + (RES_COLUMNS + 2) * RES_PITCH_X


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
    n_devices = []
    # input pair as ABBA, each half one finger
    half = (PAIR[0] / PAIR[2], PAIR[1], 1)
    for _ in range(PAIR[2] // 2):
        n_devices += [(half, "mirror", "nb", "tail"), (half, "ea", "na", "tail"),
                      (half, "ea", "na", "tail"), (half, "mirror", "nb", "tail")]
    n_devices += [(BIAS, "tailbias", "tailbias", "vss")] * BIAS_UNITS
    n_devices += [(TAIL, "tail", "tailbias", "tailfoot")] * TAIL_UNITS
    n_devices += [(TAIL_SWITCH, "tailfoot", "pdb", "vss"), (CLAMP_TAIL, "tailbias", "pd", "vss"),
                  (CLAMP_BRANCH, "na", "pd", "vss"), (CLAMP_BRANCH, "nb", "pd", "vss")]
    p_devices = [(TAIL_COPY, "tailbias", "pgate", "vdd"), (MIRROR, "na", "pgate", "vdd"), (MIRROR, "nb", "pgate", "vdd"),
                 (MIRROR, "vref", "pgate", "vdd"), (LOAD, "mirror", "mirror", "vdd"), (LOAD, "ea", "mirror", "vdd"),
                 (CLAMP_P, "ea", "pdb", "vdd"), (CLAMP_P, "pgate", "pdb", "vdd")]
    lower_nets = ["vss", "tailfoot", "tail", "pd", "pdb", "ea", "mirror", "tailbias", "nb", "na"]
    upper_nets = ["na", "nb", "tailbias", "mirror", "ea", "pdb", "vref", "pgate", "vdd"]
    zone_nets = ["na", "nb", "vref", "vss", "tailbias", "mirror", "ea", "pdb"]
    device_x0 = x0 + len(zone_nets) * 1.0 + 2.0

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
    for index, net in enumerate(zone_nets):
        zx = x0 + 0.5 + index * 1.0
        ys = [y for y in (lower_y.get(net), upper_y.get(net)) if y is not None]
        global_net = net in ("na", "nb", "vref", "vss")
        vline(METAL3, zx, min(ys) - 0.15, top_y if global_net else max(ys) + 0.15, 0.5)
        for y in ys:
            via(2, zx, y)
        if global_net:
            risers.append((net, zx, top_y))
    for net in ("pgate", "ea", "pd", "pdb", "vdd", "vref"):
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
    channel = ["vref", "nq", "nb", "na", "vss", "ch"]
    tracks, y = {}, max(res_top, q_top, amp_top) + 1.5
    for net in channel:
        y += TRACK_WIDTH.get(net, 0.5) / 2
        tracks[net] = y
        y += TRACK_WIDTH.get(net, 0.5) / 2 + 0.8
    y_cap = y + 4.0
    tie_y = input_stage(0.0, y_cap)
    tie_x = x_blocks - 1.8
    box(METAL1, CC_SIDE - 2.0, tie_y + 0.14, tie_x + 0.3, tie_y + 0.64)
    stack(tie_x, tie_y + 0.39, 0, 2)
    risers.append(("vss", tie_x, tie_y + 0.39))
    taps = mim_row(x_blocks, y_cap, tracks)

    for net, x, y in risers:
        riser(x, y, tracks[net], 0.7 if net in ("ch", "vss") else 0.5)
    for net, y in tracks.items():
        xs = [x for name, x, _ in risers if name == net] + [x for name, x in taps if name == net]
        track(net, y, min(xs) - 1.0, max(xs) + 1.6)
    label(METAL4, "ch", min(x for name, x in taps if name == "ch"), tracks["ch"])
    label(METAL4, "vss", tie_x, tracks["vss"])


def main():
    build()
    out = ROOT / "build/layout/lna_core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"wrote {out}")


main()
