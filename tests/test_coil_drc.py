"""Drawn coil against the kit's KLayout deck."""

import gdstk
import pytest

from coil import draw, drc, geometry
from coil_cases import STACKS

@pytest.mark.parametrize("values", STACKS, ids=lambda values: values["metal"] + "/"
                         + values["transition_metal"] + f"/{values['turns']}"
                         + ("/shield" if values.get("shield") else ""))
def test_drawn_coil_is_clean(tmp_path, values):
    layout = geometry.build(geometry.Spec(**values))
    gds = draw.write(layout, tmp_path / "tcoil.gds")
    counts = drc.run(gds, tmp_path / "drc")
    print(f"{values}: {dict(counts) or 'no violation'}")
    assert sum(counts.values()) == 0


def test_dirty_layout_is_caught(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(draw.CELL)
    cell.add(gdstk.rectangle((0, 0), (20, 1.0), layer=72, datatype=20))
    library.write_gds(tmp_path / "tcoil.gds")
    counts = drc.run(tmp_path / "tcoil.gds", tmp_path / "drc")
    print(dict(counts))
    assert counts["m5.1"] == 1


def test_narrow_poly_slot_is_caught(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(draw.CELL)
    cell.add(gdstk.rectangle((0, 0), (2, 10), layer=66, datatype=20))
    cell.add(gdstk.rectangle((2.15, 0), (4, 10), layer=66, datatype=20))
    library.write_gds(tmp_path / "tcoil.gds")
    counts = drc.run(tmp_path / "tcoil.gds", tmp_path / "drc")
    print(dict(counts))
    assert counts == {"poly.2": 1}


def test_missing_layout_fails(tmp_path):
    with pytest.raises(drc.DrcError):
        drc.run(tmp_path / "none.gds", tmp_path / "drc")


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "tcoil.lyrdb"
    report.write_text("<report-database><items>")
    with pytest.raises(drc.DrcError):
        drc.violations(report)
