"""Centroids and series via cuts of the matched groups of the drawn core.

Run with a Python that has the klayout module: $PYTHON_EXE tools/matching.py LAYOUT.gds
Exits 0 after printing the figures, 2 when the layout cannot be measured.
"""

import argparse
import math
import sys
from collections import defaultdict, deque
from pathlib import Path

import klayout.db as db

# conducting layers from the bottom, and the cut between each and the next
CONDUCTORS = {"Poly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
              "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
CUTS = {"Cont": (6, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
        "TopVia1": (125, 0), "TopVia2": (133, 0)}
REQUIRED = ["Metal1", "Via1", "Metal2"]
LABEL_DATATYPES = (0, 2, 25)
DEVICE_TEXT = (63, 0)
GRID = 2000

PAIRS = {"pair_a": "taila", "pair_b": "tailb"}
LOADS = ("la", "lb")


class CannotMeasure(Exception):
    pass


def read(path, name):
    if not Path(path).is_file():
        raise CannotMeasure(f"{path}: no such file")
    layouts = []
    for _ in range(2):
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise CannotMeasure(f"{path}: unreadable layout ({str(error).splitlines()[0]})") from None
        if layout.cell(name) is None:
            raise CannotMeasure(f"{path}: no cell {name}")
        layouts.append(layout)
    for layer in REQUIRED:
        index = layouts[0].find_layer(*CONDUCTORS.get(layer, CUTS.get(layer)))
        if index is None or layouts[0].cell(name).bbox_per_layer(index).empty():
            raise CannotMeasure(f"{path}: layer {layer} is missing")
    flat = layouts[1].cell(name)
    flat.flatten(True)
    return layouts[0], layouts[0].cell(name), layouts[1], flat


class Wiring:
    """Merged conductor polygons joined by cuts, with the nets that labels name."""

    def __init__(self, layout, cell):
        self.nodes, self.grids, self.layer_of = [], {}, []
        for name, spec in CONDUCTORS.items():
            index = layout.find_layer(*spec)
            region = db.Region(cell.shapes(index)).merged() if index is not None else db.Region()
            grid = defaultdict(list)
            for polygon in region.each():
                number = len(self.nodes)
                self.nodes.append(polygon)
                self.layer_of.append(name)
                box = polygon.bbox()
                for gx in range(box.left // GRID, box.right // GRID + 1):
                    for gy in range(box.bottom // GRID, box.top // GRID + 1):
                        grid[gx, gy].append(number)
            self.grids[name] = grid

        self.edges = defaultdict(list)
        layers = list(CONDUCTORS)
        for (cut, spec), low, high in zip(CUTS.items(), layers, layers[1:]):
            index = layout.find_layer(*spec)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                centre = shape.bbox().center()
                ends = self.find(low, centre), self.find(high, centre)
                if None not in ends:
                    self.edges[ends[0]].append(ends[1])
                    self.edges[ends[1]].append(ends[0])

        self.net = [None] * len(self.nodes)
        for start in range(len(self.nodes)):
            if self.net[start] is None:
                for node in self.reach([start]):
                    self.net[node] = start

        self.labels = defaultdict(set)
        self.names = defaultdict(set)
        for name, (number, _) in CONDUCTORS.items():
            for datatype in LABEL_DATATYPES:
                index = layout.find_layer(number, datatype)
                if index is None:
                    continue
                for shape in cell.shapes(index).each():
                    if shape.is_text():
                        node = self.find(name, shape.text_pos)
                        if node is None:
                            raise CannotMeasure(f"label {shape.text_string} lies on no {name} shape")
                        self.labels[self.net[node]].add(node)
                        self.names[self.net[node]].add(shape.text_string)

    def find(self, layer, point):
        for number in self.grids[layer].get((point.x // GRID, point.y // GRID), []):
            if self.nodes[number].inside(point):
                return number
        return None

    def reach(self, starts):
        """Fewest cuts from the nearest start to every node that it reaches."""
        distance = {node: 0 for node in starts}
        queue = deque(starts)
        while queue:
            node = queue.popleft()
            for other in self.edges[node]:
                if other not in distance:
                    distance[other] = distance[node] + 1
                    queue.append(other)
        return distance

    def name(self, node):
        names = self.names[self.net[node]]
        return next(iter(names)) if len(names) == 1 else None


class Device:
    def __init__(self, kind, instance, layout, wiring):
        self.kind, self.wiring = kind, wiring
        transform = instance.dcplx_trans
        cell = layout.cell(instance.cell_index)
        metal1 = layout.find_layer(*CONDUCTORS["Metal1"])
        self.centre = transform * cell.dbbox_per_layer(metal1).center()
        self.terminals = {}
        where = []
        if kind == "npn13G2":
            text = layout.find_layer(*DEVICE_TEXT)
            for item in cell.begin_shapes_rec(text).each() if text is not None else []:
                shape = item.shape()
                if shape.is_text() and shape.text_string in ("C", "B", "E"):
                    where.append((shape.text_string, "Metal1", item.dtrans() * db.DPoint(shape.dtext.x, shape.dtext.y)))
            if len(where) != 3:
                raise CannotMeasure(f"npn13G2 at {self.place()} lacks its C, B and E texts")
        else:
            for number, item in enumerate(cell.begin_shapes_rec(metal1).each()):
                where.append((f"m{number}", "Metal1", (item.dtrans() * item.shape().dbbox()).center()))
            poly = layout.find_layer(*CONDUCTORS["Poly"])
            if kind == "nmosHV" and poly is not None:
                for item in cell.begin_shapes_rec(poly).each():
                    where.append(("G", "Poly", (item.dtrans() * item.shape().dbbox()).center()))
                    break
        for name, layer, point in where:
            node = wiring.find(layer, (transform * point).to_itype(layout.dbu))
            if node is None:
                raise CannotMeasure(f"{kind} at {self.place()}: terminal {name} lies on no {layer} shape")
            self.terminals[name] = node

    def nets(self):
        return [self.wiring.net[node] for node in self.terminals.values()]

    def place(self):
        return f"({self.centre.x:.3f}, {self.centre.y:.3f})"


def chain(resistors, wiring, port):
    """The resistors in series from the net named port to the next named net."""
    nets = {net for net, names in wiring.names.items() if port in names}
    found = []
    while True:
        step = [device for device in resistors if device not in found and nets & set(device.nets())]
        if len(step) != 1:
            raise CannotMeasure(f"the {port} load chain cannot be traced: {len(step)} resistors follow its link {len(found)}")
        found.append(step[0])
        ahead = [net for net in step[0].nets() if net not in nets]
        if len(ahead) != 1:
            raise CannotMeasure(f"the {port} load chain cannot be traced: resistor at {step[0].place()} is shorted")
        nets = set(ahead)
        if wiring.names[ahead[0]]:
            return found


def series_cuts(half, group, wiring):
    """Cuts from each terminal to its net's label, or on an unnamed net to a device outside the group;
    a join between the half's own devices counts once."""
    outside = defaultdict(list)
    members = {id(device) for device in group}
    for device in wiring.devices:
        if id(device) not in members:
            for node in device.terminals.values():
                outside[wiring.net[node]].append(node)
    joins, total = defaultdict(list), 0
    for device in half:
        for node in device.terminals.values():
            net = wiring.net[node]
            anchors = list(wiring.labels[net]) or outside[net]
            if anchors:
                total += wiring.reach(anchors)[node]
            else:
                joins[net].append(node)
    for first, *rest in joins.values():
        distance = wiring.reach([first])
        total += sum(distance[node] for node in rest)
    return total


def groups(devices, wiring):
    npn = defaultdict(list)
    for device in devices:
        if device.kind == "npn13G2":
            npn[wiring.name(device.terminals["B"]), wiring.name(device.terminals["E"])].append(device)
    found = {}
    for pair, tail in PAIRS.items():
        found[pair] = ("ref", npn["ref", tail]), ("tap", npn["tap", tail])
    found["pairs"] = ("a", npn["ref", "taila"] + npn["tap", "taila"]), ("b", npn["ref", "tailb"] + npn["tap", "tailb"])
    resistors = [device for device in devices if device.kind == "rhigh"]
    found["loads"] = tuple((port, chain(resistors, wiring, port)) for port in LOADS)
    gates = defaultdict(list)
    for device in devices:
        if device.kind == "nmosHV" and "G" in device.terminals:
            gates[wiring.name(device.terminals["G"])].append(device)
    found["input"] = tuple((port, gates[port]) for port in LOADS)
    return found


def measure(path, name):
    layout, cell, flat_layout, flat = read(path, name)
    wiring = Wiring(flat_layout, flat)
    wiring.devices = []
    for instance in cell.each_inst():
        kind = layout.cell(instance.cell_index).name.split("$")[0]
        if kind in ("npn13G2", "nmosHV", "rhigh"):
            wiring.devices.append(Device(kind, instance, layout, wiring))

    results = []
    for group, halves in groups(wiring.devices, wiring).items():
        centres, cuts = [], []
        for side, half in halves:
            if not half:
                raise CannotMeasure(f"group {group} has no {side} half")
            centres.append(db.DPoint(sum(d.centre.x for d in half) / len(half), sum(d.centre.y for d in half) / len(half)))
            cuts.append(series_cuts(half, [d for _, h in halves for d in h], wiring))
        offset = centres[0] - centres[1]
        results.append((group, halves, centres, cuts, offset))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Centroid offsets and series via cuts of the matched groups.")
    parser.add_argument("layout")
    parser.add_argument("--cell", default="steer_core")
    arguments = parser.parse_args(argv)
    try:
        results = measure(arguments.layout, arguments.cell)
    except CannotMeasure as error:
        print(f"matching: cannot measure: {error}")
        return 2

    for group, halves, centres, cuts, offset in results:
        sides = ", ".join(f"{side} {len(half)} at ({centre.x:.3f}, {centre.y:.3f}) with {count} series cuts"
                          for (side, half), centre, count in zip(halves, centres, cuts))
        print(f"{group}: {sides}")
        print(f"{group}_dx_um = {offset.x:.3f}")
        print(f"{group}_dy_um = {offset.y:.3f}")
        print(f"{group}_via_difference = {cuts[0] - cuts[1]}")
    print(f"centroid_um = {max(math.hypot(o.x, o.y) for *_, o in results):.3f}")
    print(f"via_difference = {max(abs(c[0] - c[1]) for _, _, _, c, _ in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
