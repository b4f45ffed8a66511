"""Coil connectivity from the GDS."""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

from . import draw
from . import geometry
from . import kit as kitfile
from . import transformer

PINS = ("PAD", "RFO", "CT")
PAIR_PINS = ("PADP", "RFOP", "CTP", "PADN", "RFON", "CTN")
PAIR_CELL = "tpair"
GROUND = "VSS"
FIELDS = {"outer": float, "width": float, "spacing": float, "turns": int,
          "transition": float, "metal": str, "transition_metal": str, "tap_width": float}
OPTIONAL = {"shield": str}
PAIR_OPTIONAL = {"shield": str, "pattern": list}
KINDS = {float: "a number", int: "an integer", str: "a string", list: "a list"}
INSET = 0.001       # um, keeps a cut's sample points off the edges it shares with metal
TOLERANCE = 1e-6
CLOSE = 0.001       # um


class ConnectError(RuntimeError):
    """A coil drawing or spiral file that can't be checked."""


@dataclass
class Shape:
    metal: str
    polygon: gdstk.Polygon

    def describe(self):
        (x0, y0), (x1, y1) = self.polygon.bounding_box()
        return f"{self.metal} ({x0:g}, {y0:g}) to ({x1:g}, {y1:g})"


@dataclass
class Nets:
    shapes: list
    net: list               # net index of each shape
    pins: dict              # label text -> net index
    removed: dict           # cut name -> count taken out

    def members(self, index):
        return [shape for shape, net in zip(self.shapes, self.net) if net == index]

    def labelled(self, index):
        return [text for text, net in self.pins.items() if net == index]

    @property
    def count(self):
        return len(set(self.net))


def read_table(path, kind, optional):
    """The [kind] table of a TOML file, checked against FIELDS and optional."""
    path = Path(path)
    if not path.is_file():
        raise ConnectError(f"{kind} file {path} is not there")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConnectError(f"{kind} file {path} is not TOML: {error}") from None
    table = data.get(kind)
    if not isinstance(table, dict):
        raise ConnectError(f"{kind} file {path} has no [{kind}] table")

    values = {}
    for name, type_ in {**FIELDS, **optional}.items():
        if name not in table:
            if name in optional:
                continue
            raise ConnectError(f"{kind} file {path}: [{kind}] has no {name}")
        value = table[name]
        allowed = (int, float) if type_ is float else type_
        if not isinstance(value, allowed) or isinstance(value, bool):
            raise ConnectError(f"{kind} file {path}: [{kind}] {name} = {value!r} is not "
                               f"{KINDS[type_]}")
        values[name] = float(value) if type_ is float else value
    return values


def read_spec(path):
    """The [spiral] table of a TOML file as a geometry.Spec."""
    return geometry.Spec(**read_table(path, "spiral", OPTIONAL))


def read_pair(path):
    """The [pair] table of a TOML file as a transformer.PairSpec."""
    values = read_table(path, "pair", PAIR_OPTIONAL)
    if "pattern" in values:
        values["pattern"] = tuple(values["pattern"])
    return transformer.PairSpec(**values)


def open_cell(path, name=draw.CELL):
    """One named cell of a GDS file, the coil's by default."""
    path = Path(path)
    if not path.is_file():
        raise ConnectError(f"GDS {path} is not there")
    try:
        library = gdstk.read_gds(str(path))
    except (RuntimeError, OSError, ValueError) as error:
        raise ConnectError(f"GDS {path} can't be read: {error}") from None
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise ConnectError(f"GDS {path} has no cell {name}")
    return cells[name]


def read_labels(cell, kit, texts, layers):
    """Places of each text on the label layers of layers, as (layer, point)."""
    labels = {text: [] for text in texts}
    for name in layers:
        layer, texttype = kit.text(name)
        for label in cell.get_labels(layer=layer, texttype=texttype):
            if label.text in labels:
                labels[label.text].append((name, tuple(label.origin)))
    return labels


def shield_layers(kit):
    """The layers from poly up to met2 that carry a net."""
    return [name for name, layer in kit.layers.items() if layer.label is not None]


def read_cell(path, kit, shield=False, name=draw.CELL, pins=PINS):
    """Merged polygons of each metal, cut boxes of each cut and the pin labels of a coil cell.

    With shield, the layers from poly up to met2, their contacts and VSS are read too."""
    cell = open_cell(path, name)
    layers = list(kit.metals) + (shield_layers(kit) if shield else [])
    cut_names = list(kit.cuts) + (list(kit.contacts) if shield else [])

    # metals merged, one shape a polygon
    shapes = []
    for name in layers:
        layer, datatype = kit.gds(name)
        drawn = cell.get_polygons(layer=layer, datatype=datatype)
        shapes += [Shape(name, polygon) for polygon in merged(drawn)]

    # cuts as boxes
    cuts = {}
    for name in cut_names:
        layer, datatype = kit.gds(name)
        boxes = [np.ravel(polygon.bounding_box())
                 for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
        cuts[name] = np.array(boxes, dtype=float).reshape(-1, 4)

    # pins on the label layers
    labels = read_labels(cell, kit, pins + ((GROUND,) if shield else ()), layers)
    return shapes, cuts, labels


def merged(polygons):
    """Polygons of one layer merged, touching ones joined.

    gdstk's union can leave a comb of strips apart from the bar they abut, so the shapes
    are grown by CLOSE, united and shrunk back. No legal gap is as small as 2 CLOSE."""
    if not polygons:
        return []
    grown = gdstk.offset(polygons, CLOSE, join="miter", use_union=True)
    return gdstk.offset(grown, -CLOSE, join="miter")


def touching(shapes, boxes):
    """For each shape, the indices of the boxes that overlap it."""
    e = INSET
    x0, y0, x1, y1 = boxes.T
    points = np.stack([np.stack([x0 + e, y0 + e], 1), np.stack([x1 - e, y0 + e], 1),
                       np.stack([x0 + e, y1 - e], 1), np.stack([x1 - e, y1 - e], 1),
                       np.stack([(x0 + x1) / 2 + 0.7 * e, (y0 + y1) / 2 + 0.3 * e], 1)], 1)
    points = points.reshape(-1, 2)
    found = []
    for shape in shapes:
        (low_x, low_y), (high_x, high_y) = shape.polygon.bounding_box()
        near = np.flatnonzero((points[:, 0] >= low_x) & (points[:, 0] <= high_x)
                              & (points[:, 1] >= low_y) & (points[:, 1] <= high_y))
        if len(near) == 0:
            found.append(near)
            continue
        inside = np.array(gdstk.inside(points[near], [shape.polygon]), dtype=bool)
        found.append(np.unique(near[inside] // 5))
    return found


def nets(shapes, cuts, labels, kit, opened=None):
    """Shapes joined by the cuts that overlap them, with the cuts inside opened taken out."""
    parent = list(range(len(shapes)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    # join through each kind of cut
    removed = {}
    for name, boxes in cuts.items():
        if opened is not None:
            inside = np.zeros(len(boxes), dtype=bool)
            for x0, y0, x1, y1 in ([opened] if np.ndim(opened[0]) == 0 else opened):
                inside |= ((boxes[:, 0] >= x0 - TOLERANCE) & (boxes[:, 1] >= y0 - TOLERANCE)
                           & (boxes[:, 2] <= x1 + TOLERANCE) & (boxes[:, 3] <= y1 + TOLERANCE))
            removed[name] = int(inside.sum())
            boxes = boxes[~inside]
        cut = kit.cut(name)
        anchor = np.full(len(boxes), -1)
        members = [index for index, shape in enumerate(shapes)
                   if shape.metal in (cut.below, cut.above)]
        for index, hits in zip(members, touching([shapes[i] for i in members], boxes)):
            fresh = hits[anchor[hits] < 0]
            anchor[fresh] = index
            for other in np.unique(anchor[hits]):
                parent[find(int(other))] = find(index)

    # number the nets in shape order, then place the pins
    roots = [find(index) for index in range(len(shapes))]
    order = {root: number for number, root in enumerate(dict.fromkeys(roots))}
    net = [order[root] for root in roots]
    pins = {}
    for text, places in labels.items():
        if not places:
            raise ConnectError(f"no {text} label on any label layer read")
        if len(places) > 1:
            raise ConnectError(f"{len(places)} {text} labels, one expected")
        metal, point = places[0]
        for index, shape in enumerate(shapes):
            if shape.metal == metal and gdstk.inside([point], [shape.polygon])[0]:
                pins[text] = net[index]
                break
        else:
            raise ConnectError(f"{text} label at ({point[0]:g}, {point[1]:g}) lies on no {metal}")
    return Nets(shapes, net, pins, removed)


def counted(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def describe(found, out):
    for index in sorted(set(found.net)):
        names = ", ".join(found.labelled(index)) or "no label"
        out(f"  net {index + 1}: {names} ({counted(len(found.members(index)), 'shape')})")


def drawing(spec_path, kit, read, build, kind):
    """The spec in a file and the layout it draws."""
    spec = read(spec_path)
    try:
        return spec, build(spec, kit)
    except geometry.GeometryError as error:
        raise ConnectError(f"{kind} file {spec_path} doesn't draw: {error}") from None


def check(gds, spec_path, kit=None, out=print):
    """Failures of the coil cell's connectivity; found nets are printed through out."""
    kit = kit or kitfile.load()
    spec, layout = drawing(spec_path, kit, read_spec, geometry.build, "spiral")
    landing = next(item for item in layout.landings if item.name == "centre tap")
    shielded = spec.shield is not None
    shapes, cuts, labels = read_cell(gds, kit, shielded)
    out(f"{gds}: {len(shapes)} shapes, "
        + ", ".join(f"{len(boxes)} {name}" for name, boxes in cuts.items()))
    out(f"spiral: {spec.turns} turns of {spec.width:g} um {spec.metal} at {spec.spacing:g} um, "
        f"{spec.outer:g} um outside, transition {spec.transition_metal}, "
        + (f"{spec.shield} shield" if shielded else "no shield"))
    failures = []

    # refuse a VSS pin on a spiral without a shield
    if not shielded:
        stray = stray_ground(gds, kit, draw.CELL)
        if stray:
            failures.append(f"a {GROUND} label on {stray[0][0]}, but the spiral has no shield")

    # as drawn, every coil pin on one net
    whole = nets(shapes, cuts, labels, kit)
    out(f"as drawn: {counted(whole.count, 'net')}")
    describe(whole, out)
    if len({whole.pins[pin] for pin in PINS}) != 1:
        failures.append("as drawn, PAD, RFO and CT are not one net")

    # with the tap landing's cuts taken out, the lead stands alone
    found = nets(shapes, cuts, labels, kit, opened=landing.box)
    x0, y0, x1, y1 = landing.box
    taken = " and ".join(f"{count} {name}" for name, count in found.removed.items() if count)
    out(f"tap landing ({x0:g}, {y0:g}) to ({x1:g}, {y1:g}) opened, {taken or 'no cut'} "
        f"taken out: {counted(found.count, 'net')}")
    describe(found, out)
    if not taken:
        failures.append("no cut lies inside the tap landing's box")
    if found.pins["PAD"] != found.pins["RFO"]:
        failures.append("PAD and RFO are not one net")
    lead = found.pins["CT"]
    if lead in (found.pins["PAD"], found.pins["RFO"]):
        failures.append("with the tap landing opened, CT is still on the winding's net")
    out("  CT net: " + "; ".join(shape.describe() for shape in found.members(lead)))
    strays = sorted({shape.metal for shape in found.members(lead)}
                    - set(layout.transition))
    if strays:
        failures.append(f"the CT net holds {', '.join(strays)}, which the tap lead is not on")

    states = (("as drawn", whole), ("with the tap landing opened", found))
    return failures + common(states, PINS, shielded, out)


def common(states, pins, shielded, out):
    """Failures of the shield and of loose shapes in each (state, nets)."""
    failures = []

    # keep the shield's ring and strips on VSS alone
    if shielded:
        for state, result in states:
            ground = result.pins[GROUND]
            joined = [pin for pin in pins if result.pins[pin] == ground]
            if joined:
                failures.append(f"{state}, the shield's {GROUND} net holds "
                                f"{', '.join(joined)}")
            off = [shape for shape, net in zip(result.shapes, result.net)
                   if shape.metal in geometry.RING_LAYERS and net != ground]
            if off:
                failures.append(f"{state}, {counted(len(off), 'shape')} of the shield off the "
                                f"{GROUND} net, first {off[0].describe()}")
        last = states[-1][1]
        out(f"  {GROUND} net: {counted(len(last.members(last.pins[GROUND])), 'shape')} on "
            + ", ".join(sorted({shape.metal for shape in last.members(last.pins[GROUND])})))

    # every shape belongs to a pin's net
    for state, result in states:
        loose = [shape for shape, net in zip(result.shapes, result.net)
                 if net not in result.pins.values()]
        if loose:
            failures.append(f"{state}, {counted(len(loose), 'shape')} on no pin's net, "
                            f"first {loose[0].describe()}")
    return failures


def stray_ground(gds, kit, cell):
    """Where a VSS label lies on a drawing that should have none."""
    layers = list(kit.metals) + shield_layers(kit)
    return read_labels(open_cell(gds, cell), kit, (GROUND,), layers)[GROUND]


def check_pair(gds, spec_path, kit=None, out=print):
    """Failures of the transformer cell's connectivity; found nets are printed through out."""
    kit = kit or kitfile.load()
    spec, layout = drawing(spec_path, kit, read_pair, transformer.build, "pair")
    landings = [item for item in layout.landings if item.name.endswith("centre tap")]
    shielded = spec.shield is not None
    shapes, cuts, labels = read_cell(gds, kit, shielded, PAIR_CELL, PAIR_PINS)
    out(f"{gds}: {len(shapes)} shapes, "
        + ", ".join(f"{len(boxes)} {name}" for name, boxes in cuts.items()))
    out(f"pair: {spec.turns} turns a winding of {spec.width:g} um {spec.metal} at "
        f"{spec.spacing:g} um, {spec.outer:g} um outside, pattern {spec.order}, transition "
        f"{spec.transition_metal}, " + (f"{spec.shield} shield" if shielded else "no shield"))
    failures = []
    if not shielded:
        stray = stray_ground(gds, kit, PAIR_CELL)
        if stray:
            failures.append(f"a {GROUND} label on {stray[0][0]}, but the pair has no shield")

    # as drawn, each winding's three pins on one net, and P apart from N
    whole = nets(shapes, cuts, labels, kit)
    out(f"as drawn: {counted(whole.count, 'net')}")
    describe(whole, out)
    for winding, pins in (("P", PAIR_PINS[:3]), ("N", PAIR_PINS[3:])):
        if len({whole.pins[pin] for pin in pins}) != 1:
            failures.append(f"as drawn, {', '.join(pins)} are not one net")
    if whole.pins["PADP"] == whole.pins["PADN"]:
        failures.append("as drawn, P and N are one net")

    # with both tap landings' cuts taken out, each tap lead stands alone
    found = nets(shapes, cuts, labels, kit, opened=[item.box for item in landings])
    taken = " and ".join(f"{count} {name}" for name, count in found.removed.items() if count)
    out(f"tap landings opened, {taken or 'no cut'} taken out: {counted(found.count, 'net')}")
    describe(found, out)
    for item in landings:
        alone = nets(shapes, cuts, labels, kit, opened=item.box)
        if not any(alone.removed.values()):
            failures.append(f"no cut lies inside the {item.name}'s box")
    for pad, rfo in (("PADP", "RFOP"), ("PADN", "RFON")):
        if found.pins[pad] != found.pins[rfo]:
            failures.append(f"{pad} and {rfo} are not one net")
    places = {pin: found.pins[pin] for pin in ("PADP", "CTP", "PADN", "CTN")}
    for pin in ("CTP", "CTN"):
        others = [other for other, net in places.items() if other != pin
                  and net == places[pin]]
        if others:
            failures.append(f"with the tap landings opened, {pin} shares its net with "
                            f"{', '.join(others)}")
        out(f"  {pin} net: " + "; ".join(shape.describe()
                                         for shape in found.members(found.pins[pin])))
        strays = sorted({shape.metal for shape in found.members(found.pins[pin])}
                        - set(layout.transition))
        if strays:
            failures.append(f"the {pin} net holds {', '.join(strays)}, which the tap lead is "
                            "not on")
    if found.pins["PADP"] == found.pins["PADN"]:
        failures.append("with the tap landings opened, P and N are one net")

    states = (("as drawn", whole), ("with the tap landings opened", found))
    return failures + common(states, PAIR_PINS, shielded, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    kind = parser.add_mutually_exclusive_group(required=True)
    kind.add_argument("--spec", type=Path, help="TOML file with [spiral], for cell tcoil")
    kind.add_argument("--pair", type=Path, help="TOML file with [pair], for cell tpair")
    args = parser.parse_args()
    try:
        if args.pair:
            failures = check_pair(args.gds, args.pair)
            shielded = read_pair(args.pair).shield is not None
        else:
            failures = check(args.gds, args.spec)
            shielded = read_spec(args.spec).shield is not None
    except (ConnectError, kitfile.KitError) as error:
        sys.exit(f"coil connect: {error}")
    if failures:
        sys.exit("coil connect: FAIL\n" + "\n".join(f"  {failure}" for failure in failures))
    ground = f", the shield alone on {GROUND}" if shielded else ""
    if args.pair:
        print("coil connect: PADP, RFOP and CTP one net and PADN, RFON and CTN another as "
              "drawn, each CT alone with the tap landings opened" + ground)
    else:
        print("coil connect: PAD and RFO one net, CT alone with the tap landing opened, "
              "all one net as drawn" + ground)


if __name__ == "__main__":
    main()
