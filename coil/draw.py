"""Coil layout in GDS."""

from pathlib import Path

import gdstk

from . import geometry
from . import kit as kitfile

CELL = "tcoil"


def cut_centres(layout, kit):
    """Every cut centre of each kind, shared lattice, boxes that overlap drawn once."""
    centres = {}
    for name, x0, y0, x1, y1 in layout.cuts:
        cut = kit.cut(name)
        points = centres.setdefault(name, set())
        xs = geometry.lattice(x0, x1, cut)
        ys = geometry.lattice(y0, y1, cut)
        points.update((round(x, 4), round(y, 4)) for x in xs for y in ys)
    return centres


def cell(layout, kit=None, name=CELL):
    kit = kit or kitfile.load()
    top = gdstk.Cell(name)

    # boxes, merged on each layer
    for name in sorted({rect[0] for rect in layout.rects}):
        layer, datatype = kit.gds(name)
        boxes = [gdstk.rectangle((x0, y0), (x1, y1))
                 for metal, x0, y0, x1, y1 in layout.rects if metal == name]
        for polygon in gdstk.boolean(boxes, [], "or", layer=layer, datatype=datatype):
            top.add(polygon)

    # cuts on their lattice
    for name, points in sorted(cut_centres(layout, kit).items()):
        cut = kit.cut(name)
        layer, datatype = cut.layer
        half = cut.size / 2
        for x, y in sorted(points):
            top.add(gdstk.rectangle((geometry.snap(x - half), geometry.snap(y - half)),
                                    (geometry.snap(x + half), geometry.snap(y + half)),
                                    layer=layer, datatype=datatype))

    # pins
    for metal, text, x, y in layout.labels:
        layer, texttype = kit.text(metal)
        top.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))
    return top


def write(layout, path, kit=None, name=CELL):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell(layout, kit, name))
    library.write_gds(path)
    return path
