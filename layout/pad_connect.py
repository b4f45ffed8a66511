"""Whole pad lead connectivity."""

import sys
import time
from pathlib import Path

import gdstk
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from coil.connect import ConnectError, open_cell  # noqa: E402

TOP, COIL, CORE = "daupad", "tcoil", "daupad_core"
METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
LAYERS = {**{name: (number, 20) for name, number in METALS.items()},
          "capm": (89, 44), "cap2m": (97, 44)}
TEXT = 5
# A via3 over a MIM's capm lands on its top plate, not on the met3 bottom plate under
# it, so capm is read as a conductor that only via3 reaches (cap2m and via4 alike).
CUTS = {"mcon": ((67, 44), ("li1",), "met1"), "via": ((68, 44), ("met1",), "met2"),
        "via2": ((69, 44), ("met2",), "met3"), "via3": ((70, 44), ("capm", "met3"), "met4"),
        "via4": ((71, 44), ("cap2m", "met4"), "met5")}
PINS = ("PAD", "RFO", "CT", "VDD", "VSS")
LAYER_NAME = {number: name for name, number in METALS.items()}


def open_gds(path):
    """The top cell of the pad."""
    return open_cell(path, TOP)


def reference(top, name):
    found = [item for item in top.references if item.cell.name == name]
    if len(found) != 1:
        raise ConnectError(f"{TOP} places {name} {len(found)} times, not once")
    return found[0]


def owners(polygons, points):
    """Index of the polygon that holds each point, -1 where none does."""
    owner = np.full(len(points), -1)
    if len(points) == 0:
        return owner
    order = np.argsort(points[:, 0], kind="stable")
    xs = points[order, 0]
    for index, polygon in enumerate(polygons):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        near = order[np.searchsorted(xs, x0, "left"):np.searchsorted(xs, x1, "right")]
        near = near[(points[near, 1] >= y0) & (points[near, 1] <= y1)]
        if len(near):
            inside = np.array(gdstk.inside(points[near], [polygon]), dtype=bool)
            owner[near[inside]] = index
    return owner


class Pad:
    """Nets of the pad's own metal and the core's, the coil left out."""

    def __init__(self, path):
        top = open_gds(path)
        self.coil, self.core = reference(top, COIL), reference(top, CORE)
        parts = [item for item in top.references if item is not self.coil]

        # merge each metal, the coil's left out
        def drawn(layer, datatype):
            polygons = top.get_polygons(depth=0, layer=layer, datatype=datatype)
            for item in parts:
                polygons += item.get_polygons(layer=layer, datatype=datatype)
            return polygons

        self.shapes = {name: gdstk.boolean(drawn(*layer), [], "or")
                       for name, layer in LAYERS.items()}
        first, start = {}, 0
        for name, polygons in self.shapes.items():
            first[name], start = start, start + len(polygons)
        self.first = first
        parent = np.arange(start)

        def find(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        # join the metals each cut lands on
        self.cuts = {}
        for name, (layer, below, above) in CUTS.items():
            boxes = np.array([np.ravel(polygon.bounding_box()) for polygon in drawn(*layer)])
            centres = boxes.reshape(-1, 2, 2).mean(axis=1)
            low = np.full(len(centres), -1)
            for metal in reversed(below):
                found = owners(self.shapes[metal], centres)
                low = np.where(found >= 0, found + first[metal], low)
            high = owners(self.shapes[above], centres)
            landed = (low >= 0) & (high >= 0)
            self.cuts[name] = (len(centres), int(landed.sum()))
            for lower, upper in set(zip(low[landed].tolist(), high[landed].tolist())):
                parent[find(lower)] = find(first[above] + upper)
        self.net = np.array([find(index) for index in range(start)])

        # core pins from the core's own labels, in the top cell's frame
        self.pins = {}
        for label in self.core.get_labels(depth=0):
            if label.text in PINS and label.texttype == TEXT and label.layer in LAYER_NAME:
                if label.text in self.pins:
                    raise ConnectError(f"{CORE} has two {label.text} labels")
                self.pins[label.text] = self.at(LAYER_NAME[label.layer], label.origin,
                                                f"{CORE}'s {label.text} label")
        missing = [pin for pin in PINS if pin not in self.pins]
        if missing:
            raise ConnectError(f"{CORE} has no label for {', '.join(missing)}")
        self.top_labels = {}
        for label in top.get_labels(depth=0):
            if label.texttype == TEXT and label.layer in LAYER_NAME:
                self.top_labels.setdefault(label.text, []).append(label)
        self.coil_labels = {label.text: label for label in self.coil.get_labels(depth=0)
                            if label.texttype == TEXT and label.layer in LAYER_NAME}

    def at(self, metal, point, what):
        """Net of the shape on metal under point."""
        owner = owners(self.shapes[metal], np.array([point], dtype=float))[0]
        if owner < 0:
            x, y = point
            raise ConnectError(f"{what} at ({x:g}, {y:g}) is on no {metal}")
        return self.net[self.first[metal] + owner]

    def touching(self, metal, polygon):
        """Nets of the shapes on metal that overlap polygon."""
        found = set()
        for index, shape in enumerate(self.shapes[metal]):
            if gdstk.boolean(shape, polygon, "and"):
                found.add(self.net[self.first[metal] + index])
        return found

    def label(self, text):
        labels = self.top_labels.get(text, [])
        if len(labels) != 1:
            raise ConnectError(f"{TOP} has {len(labels)} {text} labels, not one")
        label = labels[0]
        return self.at(LAYER_NAME[label.layer], label.origin, f"{TOP}'s {text} label")

    def coil_pin(self, text):
        label = self.coil_labels.get(text)
        if label is None:
            raise ConnectError(f"{COIL} has no {text} label")
        return LAYER_NAME[label.layer], label.origin

    def starts(self):
        """Each lead's net at its own end: the bond pad, the RFO edge label, the tap lead
        under the coil's CT pin and the VSS lead on the shield's ring."""
        ct_metal, ct_point = self.coil_pin("CT")
        ring_metal, ring_point = self.coil_pin("VSS")
        layer, datatype = LAYERS[ring_metal]
        rings = self.coil.get_polygons(layer=layer, datatype=datatype)
        ring = [shape for shape in gdstk.boolean(rings, [], "or")
                if gdstk.inside([ring_point], [shape])[0]]
        vss = self.touching(ring_metal, ring)
        if len(vss) != 1:
            raise ConnectError(f"{len(vss)} nets land on the shield's ring, not one")
        return {"PAD": self.label("PAD"), "RFO": self.label("RFO"),
                "CT": self.at(ct_metal, ct_point, "the tap lead under the coil's CT pin"),
                "VSS": vss.pop()}


def check(path, out=print):
    """Lines that say what is wrong, after each lead's pins are printed."""
    began = time.time()
    pad = Pad(path)
    for name, (count, landed) in pad.cuts.items():
        out(f"{name}: {landed} of {count} cuts land on metal both sides")
    out(f"{sum(len(shapes) for shapes in pad.shapes.values())} metal shapes, "
        f"{len(set(pad.net.tolist()))} nets, the coil left out")

    problems = []
    for lead, net in pad.starts().items():
        reached = [pin for pin in PINS if pad.pins[pin] == net]
        out(f"{lead} lead reaches {', '.join(reached) or 'no pin'} of the core")
        if lead not in reached:
            problems.append(f"the {lead} lead misses the core's {lead} pin")
        others = [pin for pin in reached if pin != lead]
        if others:
            problems.append(f"the {lead} lead touches the core's {', '.join(others)}")
    out(f"checked in {time.time() - began:.1f} s")
    return problems


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python layout/pad_connect.py GDS")
    print(f"reading {sys.argv[1]}")
    try:
        problems = check(sys.argv[1])
    except ConnectError as error:
        sys.exit(f"pad connectivity: {error}")
    if problems:
        for problem in problems:
            print(f"FAIL: {problem}", file=sys.stderr)
        sys.exit(1)
    print("every lead reaches its own pin of the core and no other")


if __name__ == "__main__":
    main()
