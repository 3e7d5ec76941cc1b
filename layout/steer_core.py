"""Draws the steer_core layout: the npn divider array, the collector cascodes,
the rhigh loads and the OTA input pair, with their straps and substrate ties.

Run with the KLayout Python module: $PYTHON_EXE layout/steer_core.py OUT.gds
"""

import os
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "tgo": (44, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0),
    "via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0),
}
PINS = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUT, CUT_PITCH, PAD = 0.19, 0.41, 0.42

# npn array: four rows of twenty units and a dummy at each end
NPN_PITCH = 6.7
ROW_Y = [0.0, 6.66, 14.22, 20.88]
ROW_MIRRORED = [True, False, True, False]
ROW_PATTERN = [
    "DaAAaaAAaaAAaaAAaaAAaD",
    "DbBBbbBBbbBBbbBBbbBBbD",
    "DBbbBBbbBBbbBBbbBBbbBD",
    "DAaaAAaaAAaaAAaaAAaaAD",
]
UNITS = {
    "a": ("collect_a_ref", "ref", "taila"),
    "A": ("collect_a_tap", "tap", "taila"),
    "b": ("collect_b_ref", "ref", "tailb"),
    "B": ("collect_b_tap", "tap", "tailb"),
}
# unit pads in the cell's own frame, before mirroring
COLLECTOR_PAD = (1.02, 1.26)
BASE_PAD = (-1.25, -1.01)
# (lower row, upper row, track next to the lower row, track next to the upper row)
CHANNELS = [
    (None, 0, "collect_a_tap", "collect_a_ref"),
    (0, 1, "ref", "tap"),
    (1, 2, "collect_b_ref", "collect_b_tap"),
    (2, 3, "ref", "tap"),
    (3, None, "collect_a_ref", "collect_a_tap"),
]
TRACK_OFFSET, FAR_TRACK_OFFSET = 1.25, 2.91
LEFT_TRUNKS = ["collect_a_ref", "collect_a_tap", "collect_b_ref", "collect_b_tap"]
RIGHT_TRUNKS = ["ref", "tap", "taila", "tailb"]
TRUNK_X = [-2.25, -0.75, 0.75, 2.25]

# lower strip: buses at the bottom, devices above them, tie bar on top
# lb sits 1 um above la so that the two load exits, one row and one column
# apart, have the same length
BUS_Y = {"vcc": 1.8, "la": 3.0, "lb": 4.0, "VDD": 5.4}
STRIP_TIE_Y = 27.0
ARRAY_Y = 32.5
ARRAY_X = 1.6
RING = 0.6

CASCODES = [
    ("xca_ref", "20u", 2, "collect_a_ref", "la"),
    ("xca_tap", "20u", 2, "collect_a_tap", "VDD"),
    ("xcb_ref", "40u", 4, "collect_b_ref", "VDD"),
    ("xcb_tap", "20u", 2, "collect_b_tap", "lb"),
]
CASCODE_X, CASCODE_Y, CASCODE_GAP = 2.0, 8.6, 2.4
JOG_Y = {"collect_a_ref": 20.6, "collect_a_tap": 21.8, "collect_b_ref": 23.0, "collect_b_tap": 24.2}

# input pair: two units a side, common centroid, a dummy at each end
INPUT_PATTERN = "DPMMPD"
INPUT_SIDES = {"P": ("dp", "lb", "sp"), "M": ("dn", "la", "sn")}
INPUT_Y, INPUT_PITCH = 8.0, 10.0
INPUT_TRACK_Y = {"sp": 21.0, "sn": 22.0, "dp": 23.0, "dn": 24.0}

# loads: rhigh segments across in common centroid, a b b a a b b a from the
# bottom, numbered from VDD along each chain, with a dummy at each end
LOAD_PATTERN = ["D", "a4", "b4", "b1", "a2", "a3", "b3", "b2", "a1", "D"]
LOAD_Y, LOAD_PITCH = 7.2, 2.0
LOAD_LENGTH = 26.5
# (first, second, side, column): each chain has two right joins four rows long
# and one left join of one row; the right columns pair up so that both chains
# carry the same length of first metal
LOAD_JOINS = [
    ("a1", "a2", 1, 4), ("a2", "a3", 0, 1), ("a3", "a4", 1, 1),
    ("b1", "b2", 1, 3), ("b2", "b3", 0, 1), ("b3", "b4", 1, 2),
]
# left columns, counted outwards from the pads: joins, lb exit, la exit, the
# VDD spine that feeds both first segments from its middle, and its riser
LOAD_EXITS = {"lb": 2, "la": 3}
SPINE, RISER, LEFT_TIE, RIGHT_TIE = 4, 5, 6, 5
COLUMN_PITCH = 1.0


def um(value):
    return round(value * 1000)


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*spec) for name, spec in (LAYERS | {f"{k}.pin": v for k, v in PINS.items()}).items()}
        self.drops = defaultdict(list)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def hwire(self, layer, x1, x2, y, width):
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def cut(self, layer, x, y):
        self.box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def via(self, x, y, low, high):
        """A single-cut stack from metal low to metal high, with square pads."""
        for level in range(METALS.index(low), METALS.index(high)):
            self.cut(f"via{level + 1}", x, y)
        for metal in METALS[METALS.index(low):METALS.index(high) + 1]:
            self.box(metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def drop(self, net, x, y, start="m1"):
        """From first metal (or second) at (x, y) down to the net's bus in the lower strip."""
        if start == "m1":
            self.via(x, y, "m1", "m2")
        self.vwire("m2", x, y, BUS_Y[net], 0.3)
        self.via(x, BUS_Y[net], "m2", "m3")
        self.drops[net].append(x)

    def contacts(self, x1, y1, x2, y2, pitch=0.36):
        """A row or column of contacts centred in the box."""
        along_x = (x2 - x1) >= (y2 - y1)
        length = (x2 - x1) if along_x else (y2 - y1)
        count = max(1, int((length - 0.16) / pitch) + 1)
        start = ((x1 + x2) if along_x else (y1 + y2)) / 2 - (count - 1) * pitch / 2
        for n in range(count):
            x, y = (start + n * pitch, (y1 + y2) / 2) if along_x else ((x1 + x2) / 2, start + n * pitch)
            self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def label(self, metal, text, x, y):
        self.box(f"{metal}.pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.cell.shapes(self.index[f"{metal}.pin"]).insert(db.Text(text, um(x), um(y)))

    def place(self, child, x, y, rotation=0, mirror=False):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, rotation, mirror, x, y)))
        return db.DCplxTrans(1, rotation, mirror, x, y)

    def tie(self, x1, y1, x2, y2):
        """A straight substrate tie: p+ active, a contact row and first metal."""
        self.box("activ", x1, y1, x2, y2)
        self.box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        self.box("m1", x1, y1, x2, y2)
        if (x2 - x1) >= (y2 - y1):
            self.contacts(x1 + 0.1, y1, x2 - 0.1, y2)
        else:
            self.contacts(x1, y1 + 0.1, x2, y2 - 0.1)


def shapes_of(cell, layer, transform):
    index = cell.layout().find_layer(*LAYERS[layer])
    found = [item.shape().dbox.transformed(transform * item.dtrans()) for item in cell.begin_shapes_rec(index).each()]
    return sorted(found, key=lambda box: (box.left, box.bottom))


def pcell(layout, name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    if cell is None:
        raise SystemExit(f"the kit has no PCell {name}; is KLAYOUT_PATH set to the kit's klayout folder?")
    return cell


def load_kit():
    klayout = KIT / "libs.tech" / "klayout"
    sys.path += [str(klayout / "python"), str(klayout / "python" / "pycell4klayout-api" / "source" / "python")]
    import pya  # noqa: F401
    import sg13g2_pycell_lib  # noqa: F401

    fixed = db.Layout()
    fixed.read(str(KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"))
    return fixed


# npn array

def column_x(column):
    return ARRAY_X + 3.35 + column * NPN_PITCH


def row_y(row):
    return ARRAY_Y + ROW_Y[row]


def pad_span(row, pad):
    low, high = pad
    return (-high, -low) if ROW_MIRRORED[row] else (low, high)


def draw_array(canvas, npn):
    trunks = {net: column_x(0) + dx for net, dx in zip(LEFT_TRUNKS, TRUNK_X)}
    trunks |= {net: column_x(len(ROW_PATTERN[0]) - 1) + dx for net, dx in zip(RIGHT_TRUNKS, TRUNK_X)}
    reach = {net: [] for net in trunks}
    last = len(ROW_PATTERN[0]) - 1
    span = (column_x(1) - 0.6, column_x(last - 1) + 0.6)

    for row, pattern in enumerate(ROW_PATTERN):
        y = row_y(row)
        for column, unit in enumerate(pattern):
            x = column_x(column)
            canvas.place(npn, x, y, mirror=ROW_MIRRORED[row])
            if unit == "D":
                canvas.box("m1", x - 0.35, y - 1.26, x + 0.35, y + 1.26)
                ring = ring_box().left + RING / 2 if column == 0 else ring_box().right - RING / 2
                canvas.hwire("m1", x, ring, y, 0.6)

        # emitter bus through the row
        net = UNITS[pattern[1]][2]
        for column, unit in enumerate(pattern):
            if unit != "D":
                for dx in (-CUT_PITCH / 2, CUT_PITCH / 2):
                    for dy in (-CUT_PITCH / 2, CUT_PITCH / 2):
                        canvas.cut("via2", column_x(column) + dx, y + dy)
        canvas.hwire("m3", min(span[0], trunks[net]), max(span[1], trunks[net]), y, 0.8)
        reach[net].append(y)

    for lower, upper, low_net, high_net in CHANNELS:
        if lower is None:
            edge = row_y(upper) + pad_span(upper, COLLECTOR_PAD)[0]
            tracks = {high_net: edge - TRACK_OFFSET, low_net: edge - FAR_TRACK_OFFSET}
        elif upper is None:
            edge = row_y(lower) + pad_span(lower, COLLECTOR_PAD)[1]
            tracks = {low_net: edge + TRACK_OFFSET, high_net: edge + FAR_TRACK_OFFSET}
        else:
            tracks = {low_net: row_y(lower) + max(pad_span(lower, COLLECTOR_PAD)[1], pad_span(lower, BASE_PAD)[1]) + TRACK_OFFSET,
                      high_net: row_y(upper) + min(pad_span(upper, COLLECTOR_PAD)[0], pad_span(upper, BASE_PAD)[0]) - TRACK_OFFSET}
        for net, track in tracks.items():
            canvas.hwire("m3", min(span[0], trunks[net]), max(span[1], trunks[net]), track, 0.5)
            reach[net].append(track)
        for row, going_up in ((lower, True), (upper, False)):
            if row is None:
                continue
            y = row_y(row)
            for column, unit in enumerate(ROW_PATTERN[row]):
                if unit == "D":
                    continue
                collector, base, _ = UNITS[unit]
                is_collector = (pad_span(row, COLLECTOR_PAD)[0] > 0) == going_up
                net = collector if is_collector else base
                x = column_x(column) + (-0.5 if going_up else 0.5)
                pad = pad_span(row, COLLECTOR_PAD if is_collector else BASE_PAD)
                canvas.vwire("m1", x, y + sum(pad) / 2, tracks[net], 0.3)
                canvas.via(x, tracks[net], "m1", "m3")

    for net, x in trunks.items():
        ys = reach[net]
        if net in LEFT_TRUNKS:
            ys = ys + [JOG_Y[net]]
        canvas.vwire("m4", x, min(ys), max(ys), 0.6)
        for y in reach[net]:
            canvas.via(x, y, "m3", "m4")
    return trunks


# cascodes

def draw_cascodes(canvas, layout, trunks):
    x = CASCODE_X
    for name, width, fingers, source_net, drain_net in CASCODES:
        device = pcell(layout, "nmosHV", w=width, l="1u", ng=fingers)
        move = canvas.place(device, x, CASCODE_Y)
        strips = shapes_of(device, "m1", move)
        gates = shapes_of(device, "poly", move)
        top, bottom = strips[0].top, strips[0].bottom

        sources, drains = strips[0::2], strips[1::2]
        for strip in sources:
            canvas.box("m1", strip.left, top, strip.right, top + 0.65)
        canvas.box("m1", sources[0].left, top + 0.44, sources[-1].right, top + 0.86)
        for strip in drains:
            canvas.box("m1", strip.left, bottom - 0.65, strip.right, bottom)
        drain_x = drains[0].center().x
        canvas.box("m1", min(drains[0].left, drain_x - 0.3), bottom - 0.86, max(drains[-1].right, drain_x + 0.3), bottom - 0.44)

        for gate in gates:
            canvas.box("poly", gate.left, bottom - 1.9, gate.right, gate.bottom)
            canvas.contacts(gate.left + 0.1, bottom - 1.75, gate.right - 0.1, bottom - 1.59)
        canvas.box("poly", gates[0].left, bottom - 1.9, gates[-1].right, bottom - 1.44)
        canvas.box("m1", gates[0].left, bottom - 1.95, gates[-1].right, bottom - 1.39)
        canvas.box("tgo", x - 0.6, bottom - 2.5, strips[-1].right + 0.6, top + 0.8)

        source_x = sources[0].center().x + 0.3
        canvas.via(source_x, top + 0.65, "m1", "m2")
        canvas.vwire("m2", source_x, top + 0.65, JOG_Y[source_net], 0.3)
        canvas.via(source_x, JOG_Y[source_net], "m2", "m3")
        canvas.hwire("m3", source_x, trunks[source_net], JOG_Y[source_net], 0.5)
        canvas.via(trunks[source_net], JOG_Y[source_net], "m3", "m4")

        canvas.drop(drain_net, drain_x, bottom - 0.65)
        canvas.drop("vcc", gates[-1].center().x, bottom - 1.67)
        x = strips[-1].right + CASCODE_GAP
    return x - CASCODE_GAP + 0.6


# input pair

def draw_input_pair(canvas, layout, start):
    unit = pcell(layout, "nmosHV", w="24u", l="4u", ng=2)
    reach = {net: [] for net in INPUT_TRACK_Y}
    for index, side in enumerate(INPUT_PATTERN):
        move = canvas.place(unit, start + index * INPUT_PITCH, INPUT_Y)
        strips = shapes_of(unit, "m1", move)
        gates = shapes_of(unit, "poly", move)
        top, bottom = strips[0].top, strips[0].bottom

        for gate in gates:
            canvas.box("poly", gate.left, bottom - 1.3, gate.right, gate.bottom)
        canvas.box("poly", gates[0].left, bottom - 1.3, gates[-1].right, bottom - 0.8)
        canvas.contacts(gates[0].left + 0.2, bottom - 1.13, gates[-1].right - 0.2, bottom - 0.97)
        pad_left = strips[0].left if side == "D" else gates[0].left
        canvas.box("m1", pad_left, bottom - 1.35, gates[-1].right, bottom - 0.75)

        if side == "D":
            canvas.box("m1", strips[0].left, bottom - 1.0, strips[0].right, bottom)
            for strip in strips:
                canvas.box("m1", strip.left, top, strip.right, STRIP_TIE_Y + RING / 2)
            continue

        drain_net, gate_net, source_net = INPUT_SIDES[side]
        for number, strip in enumerate(strips):
            net = drain_net if number % 2 else source_net
            x = strip.center().x
            canvas.vwire("m1", x, top - 0.15, INPUT_TRACK_Y[net], 0.3)
            canvas.via(x, INPUT_TRACK_Y[net], "m1", "m2")
            reach[net].append(x)
        canvas.drop(gate_net, strips[1].center().x, bottom - 1.05)

    end = strips[-1].right + 0.6
    canvas.box("tgo", start - 0.6, INPUT_Y - 2.0, end, INPUT_Y + 12.8)
    for net, xs in reach.items():
        canvas.hwire("m2", min(xs), max(xs), INPUT_TRACK_Y[net], 0.4)
        canvas.label("m2", net, min(xs), INPUT_TRACK_Y[net])
    return end


# loads

def draw_loads(canvas, layout, start):
    segment = pcell(layout, "rhigh", w="1u", l=f"{LOAD_LENGTH}u")
    ends = {}
    for row, name in enumerate(LOAD_PATTERN):
        y = LOAD_Y + row * LOAD_PITCH
        move = canvas.place(segment, start + 0.8 + COLUMN_PITCH * LEFT_TIE + LOAD_LENGTH, y - 0.5, rotation=90)
        left, right = shapes_of(segment, "m1", move)
        ends[name] = (left.center(), right.center())

    left_x = ends["a1"][0].x
    right_x = ends["a1"][1].x

    def column(side, number):
        return right_x + 0.2 + number * COLUMN_PITCH if side else left_x - 0.2 - number * COLUMN_PITCH

    def stub(name, side, x):
        canvas.hwire("m1", ends[name][side].x, x, ends[name][side].y, 0.3)

    # joins: a first-metal stub from each end to the column, then second metal
    for first, second, side, number in LOAD_JOINS:
        x = column(side, number)
        for name in (first, second):
            stub(name, side, x)
            canvas.via(x, ends[name][side].y, "m1", "m2")
        canvas.vwire("m2", x, ends[first][side].y, ends[second][side].y, 0.3)

    # VDD reaches both chains from the middle of a spine, so each path is the same length
    spine, riser = column(0, SPINE), column(0, RISER)
    middle = (ends["a1"][0].y + ends["b1"][0].y) / 2
    for name in ("a1", "b1"):
        stub(name, 0, spine)
        canvas.via(spine, ends[name][0].y, "m1", "m2")
    canvas.vwire("m2", spine, ends["a1"][0].y, ends["b1"][0].y, 0.3)
    canvas.hwire("m2", riser, spine, middle, 0.3)
    canvas.drop("VDD", riser, middle, start="m2")

    for net, number in LOAD_EXITS.items():
        name = f"{net[1]}4"
        stub(name, 0, column(0, number))
        canvas.drop(net, column(0, number), ends[name][0].y)

    dummies = [LOAD_Y, LOAD_Y + (len(LOAD_PATTERN) - 1) * LOAD_PITCH]
    for x, tie_x in ((left_x, column(0, LEFT_TIE)), (right_x, column(1, RIGHT_TIE))):
        for y in dummies:
            canvas.hwire("m1", x, tie_x, y, 0.3)
        canvas.vwire("m1", tie_x, dummies[0], STRIP_TIE_Y + RING / 2, 0.3)
    return column(1, RIGHT_TIE)


# ties and ports

def ring_box():
    right = column_x(len(ROW_PATTERN[0]) - 1) + 3.35 + 1.0 + RING
    top = row_y(3) + 5.2 + RING
    return db.DBox(0, 0, right, top)


def draw_ties(canvas):
    ring = ring_box()
    for y in (ring.bottom, STRIP_TIE_Y, ring.top - RING):
        canvas.tie(ring.left, y, ring.right, y + RING)
    for x in (ring.left, ring.right - RING):
        for low, high in ((ring.bottom + RING, STRIP_TIE_Y), (STRIP_TIE_Y + RING, ring.top - RING)):
            canvas.box("activ", x, low, x + RING, high)
            canvas.box("psd", x - 0.1, low, x + RING + 0.1, high)
            canvas.box("m1", x, low, x + RING, high)
            canvas.contacts(x, low + 0.3, x + RING, high - 0.3)
    canvas.label("m1", "VSS", ring.left + RING / 2, ring.bottom + RING / 2)


def draw_buses(canvas):
    for net, y in BUS_Y.items():
        xs = canvas.drops[net]
        canvas.hwire("m3", min(xs), max(xs), y, 0.6)
        canvas.label("m3", net, min(xs), y)


def build(path):
    fixed = load_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("steer_core")
    canvas = Canvas(layout, top)

    npn = layout.create_cell("npn13G2")
    npn.copy_tree(fixed.cell("npn13G2"))

    trunks = draw_array(canvas, npn)
    x = draw_cascodes(canvas, layout, trunks)
    x = draw_loads(canvas, layout, x)
    draw_input_pair(canvas, layout, x + 3.0)
    draw_ties(canvas)
    draw_buses(canvas)
    for net in RIGHT_TRUNKS:
        canvas.label("m4", net, trunks[net], row_y(1))

    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    options.format = "GDS2"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    # written beside and renamed, so a sign-off step reading the GDS never sees half a file
    partial = f"{path}.part"
    layout.write(partial, options)
    os.replace(partial, path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: steer_core.py OUT.gds")
    build(sys.argv[1])
