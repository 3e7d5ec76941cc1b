"""Centroids and series via cuts of the matched groups of the drawn core.

Run with a Python that has the klayout module: $PYTHON_EXE tools/matching.py LAYOUT.gds [--netlist EXTRACTED.spice]
Exits 0 after printing the figures, 2 when the layout cannot be measured.
"""

import argparse
import math
import os
import sys
from collections import defaultdict, deque
from pathlib import Path

import klayout.db as db

# conducting layers from the bottom, each joined to the next by the cut of the same place
CONDUCTORS = {"Poly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
              "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
CUTS = {"Cont": (6, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
        "TopVia1": (125, 0), "TopVia2": (133, 0)}
REQUIRED = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0)}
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
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotMeasure(f"{path}: unreadable layout ({str(error).splitlines()[0]})") from None
    cell = layout.cell(name)
    if cell is None:
        raise CannotMeasure(f"{path}: no cell {name}")
    for layer, spec in REQUIRED.items():
        index = layout.find_layer(*spec)
        if index is None or cell.bbox_per_layer(index).empty():
            raise CannotMeasure(f"{path}: layer {layer} is missing")
    flat = layout.create_cell(f"{name}_flat")
    flat.copy_tree(cell)
    flat.flatten(True)
    return layout, cell, flat


class Wiring:
    """Merged conductor polygons joined by cuts, and the names that labels give their nets."""

    def __init__(self, layout, cell):
        self.nodes, self.grids, self.devices = [], {}, []
        for name, spec in CONDUCTORS.items():
            self.grids[name] = defaultdict(list)
            for polygon in db.Region(cell.shapes(layout.layer(*spec))).merged().each():
                box = polygon.bbox()
                for gx in range(box.left // GRID, box.right // GRID + 1):
                    for gy in range(box.bottom // GRID, box.top // GRID + 1):
                        self.grids[name][gx, gy].append(len(self.nodes))
                self.nodes.append(polygon)

        self.edges = defaultdict(list)
        for spec, low, high in zip(CUTS.values(), CONDUCTORS, list(CONDUCTORS)[1:]):
            for shape in cell.shapes(layout.layer(*spec)).each():
                ends = self.find(low, shape.bbox().center()), self.find(high, shape.bbox().center())
                if None not in ends:
                    self.edges[ends[0]].append(ends[1])
                    self.edges[ends[1]].append(ends[0])

        self.net = [None] * len(self.nodes)
        for start in range(len(self.nodes)):
            if self.net[start] is None:
                for node in self.reach([start]):
                    self.net[node] = start

        self.labels, self.names = defaultdict(set), defaultdict(set)
        for name, (number, _) in CONDUCTORS.items():
            for datatype in LABEL_DATATYPES:
                for shape in cell.shapes(layout.layer(number, datatype)).each():
                    if shape.is_text():
                        node = self.find(name, shape.text_pos)
                        if node is None:
                            raise CannotMeasure(f"label {shape.text_string} lies on no {name} shape")
                        self.labels[self.net[node]].add(node)
                        self.names[self.net[node]].add(shape.text_string)

    def find(self, layer, point):
        return next((n for n in self.grids[layer].get((point.x // GRID, point.y // GRID), []) if self.nodes[n].inside(point)), None)

    def reach(self, starts):
        """Fewest cuts from the nearest start to every node that it reaches."""
        distance, queue = {node: 0 for node in starts}, deque(starts)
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


def places(layout, cell, spec, texts=False):
    """Centres of a device cell's shapes on one layer, or its texts with their places."""
    found = []
    for item in cell.begin_shapes_rec(layout.layer(*spec)).each():
        shape = item.shape()
        if texts and shape.is_text():
            found.append((shape.text_string, item.dtrans() * db.DPoint(shape.dtext.x, shape.dtext.y)))
        elif not texts:
            found.append((f"m{len(found)}", (item.dtrans() * shape.dbbox()).center()))
    return found


class Device:
    """A kit device placed in the top cell: its place is the centre of its own first metal."""

    def __init__(self, kind, instance, layout, wiring):
        self.kind, self.wiring, self.fingers, self.terminals = kind, wiring, 1, {}
        cell, move = layout.cell(instance.cell_index), instance.dcplx_trans
        self.centre = move * cell.dbbox_per_layer(layout.find_layer(*CONDUCTORS["Metal1"])).center()
        if kind == "npn13G2":
            where = [(name, "Metal1", place) for name, place in places(layout, cell, DEVICE_TEXT, True) if name in ("C", "B", "E")]
            if sorted(name for name, *_ in where) != ["B", "C", "E"]:
                raise CannotMeasure(f"npn13G2 at {self.place()} lacks its C, B and E texts")
        else:
            where = [(name, "Metal1", place) for name, place in places(layout, cell, CONDUCTORS["Metal1"])]
        if kind == "nmosHV":
            gates = places(layout, cell, CONDUCTORS["Poly"])
            self.fingers = max(1, len(gates))
            where += [("G", "Poly", place) for _, place in gates[:1]]
        for name, layer, point in where:
            node = wiring.find(layer, (move * point).to_itype(layout.dbu))
            if node is None:
                raise CannotMeasure(f"{kind} at {self.place()}: terminal {name} lies on no {layer} shape")
            self.terminals[name] = node

    def nets(self):
        return [self.wiring.net[node] for node in self.terminals.values()]

    def place(self):
        return f"({self.centre.x:.3f}, {self.centre.y:.3f})"


def chain(resistors, wiring, port):
    """The resistors in series from the net named port to the next named net."""
    nets, found = {net for net, names in wiring.names.items() if port in names}, []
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
    """Cuts from each terminal to its net's label, or on a net with none to a device outside the
    group; a join between the half's own devices counts once."""
    outside, joins, total = defaultdict(list), defaultdict(list), 0
    for device in wiring.devices:
        if all(device is not member for member in group):
            for node in device.terminals.values():
                outside[wiring.net[node]].append(node)
    for node in (node for device in half for node in device.terminals.values()):
        anchors = list(wiring.labels[wiring.net[node]]) or outside[wiring.net[node]]
        if anchors:
            total += wiring.reach(anchors)[node]
        else:
            joins[wiring.net[node]].append(node)
    for first, *rest in joins.values():
        total += sum(wiring.reach([first])[node] for node in rest)
    return total


def groups(wiring):
    npn, gates = defaultdict(list), defaultdict(list)
    for device in wiring.devices:
        if device.kind == "npn13G2":
            npn[wiring.name(device.terminals["B"]), wiring.name(device.terminals["E"])].append(device)
        elif device.kind == "nmosHV" and "G" in device.terminals:
            gates[wiring.name(device.terminals["G"])].append(device)
    found = {pair: (("ref", npn["ref", tail]), ("tap", npn["tap", tail])) for pair, tail in PAIRS.items()}
    found["pairs"] = tuple((pair[-1], npn["ref", tail] + npn["tap", tail]) for pair, tail in PAIRS.items())
    resistors = [device for device in wiring.devices if device.kind == "rhigh"]
    found["loads"] = tuple((port, chain(resistors, wiring, port)) for port in LOADS)
    found["input"] = tuple((port, gates[port]) for port in LOADS)
    return found


def measure(path, name):
    layout, cell, flat = read(path, name)
    wiring = Wiring(layout, flat)
    for instance in cell.each_inst():
        kind = layout.cell(instance.cell_index).name.split("$")[0]
        if kind in ("npn13G2", "nmosHV", "rhigh"):
            wiring.devices.append(Device(kind, instance, layout, wiring))
    results = []
    for group, halves in groups(wiring).items():
        for side, half in halves:
            if not half:
                raise CannotMeasure(f"group {group} has no {side} half")
        centres = [db.DPoint(sum(d.centre.x for d in half) / len(half), sum(d.centre.y for d in half) / len(half)) for _, half in halves]
        cuts = [series_cuts(half, [d for _, h in halves for d in h], wiring) for _, half in halves]
        results.append((group, halves, centres, cuts, centres[0] - centres[1]))
    return results


def netlist_counts(path):
    """Devices of each half in the extracted netlist, a MOS finger counting as one."""
    if not Path(path).is_file():
        raise CannotMeasure(f"{path}: no such netlist")
    devices, ports, counts = [], set(), defaultdict(int)
    for tokens in (line.split() for line in Path(path).read_text().lower().splitlines()):
        if tokens[:1] == [".subckt"]:
            ports |= set(tokens[2:])
        elif tokens and tokens[0][0] == "x":
            end = next((n for n, token in enumerate(tokens) if "=" in token), len(tokens)) - 1
            devices.append((tokens[end], tokens[1:end]))
    for model, nodes in devices:
        if model == "npn13g2" and nodes[1] in ("ref", "tap") and nodes[2] in PAIRS.values():
            counts[f"pair_{nodes[2][-1]}", nodes[1]] += 1
            counts["pairs", nodes[2][-1]] += 1
        elif model == "sg13_hv_nmos" and nodes[1] in LOADS:
            counts["input", nodes[1]] += 1
    for port in LOADS:
        net, seen = port, []
        while not seen or net not in ports:
            step = [n for n, (model, nodes) in enumerate(devices) if model == "rhigh" and n not in seen and net in nodes[:2]]
            if len(step) != 1:
                raise CannotMeasure(f"{path}: the {port} load chain cannot be traced")
            seen.append(step[0])
            net = next(node for node in devices[step[0]][1][:2] if node != net)
        counts["loads", port] = len(seen)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Centroid offsets and series via cuts of the matched groups.")
    parser.add_argument("layout")
    parser.add_argument("--cell", default="steer_core")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist whose halves must hold the same devices (default $SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)
    try:
        results = measure(arguments.layout, arguments.cell)
        counts = netlist_counts(arguments.netlist) if arguments.netlist else None
        for group, halves, *_ in results if counts is not None else []:
            for side, half in halves:
                if sum(device.fingers for device in half) != counts[group, side]:
                    raise CannotMeasure(f"{group} {side} has {sum(d.fingers for d in half)} devices in the layout"
                                        f" and {counts[group, side]} in {arguments.netlist}")
    except CannotMeasure as error:
        print(f"matching: cannot measure: {error}")
        return 2

    for group, halves, centres, cuts, offset in results:
        print(f"{group}: " + ", ".join(f"{side} {len(half)} at ({centre.x:.3f}, {centre.y:.3f}) with {count} series cuts"
                                       for (side, half), centre, count in zip(halves, centres, cuts)))
        print(f"{group}_dx_um = {offset.x:.3f}\n{group}_dy_um = {offset.y:.3f}\n{group}_via_difference = {cuts[0] - cuts[1]}")
    print(f"centroid_um = {max(math.hypot(o.x, o.y) for *_, o in results):.3f}")
    print(f"via_difference = {max(abs(c[0] - c[1]) for _, _, _, c, _ in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
