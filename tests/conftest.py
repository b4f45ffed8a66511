"""Test paths."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in ("benches", "design", "crossings", "layout"):
    sys.path.insert(0, str(ROOT / folder))


def one_box_gds(path, cell, box, layer=(72, 20)):
    """Write a GDS file holding one cell with one box on a layer, for the checks' tests."""
    import gdstk

    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.new_cell(cell).add(gdstk.rectangle(box[:2], box[2:], layer=layer[0],
                                               datatype=layer[1]))
    library.write_gds(str(path))
    return path
