"""Whole pad strike paths and drawn loads against hand figures."""

import gdstk
import pytest

import core
import pad
from coil import kit as kitfile


@pytest.fixture(scope="module")
def kit():
    return kitfile.load()


class Boxes:
    """A lead as pad.Lead keeps it, without a cell."""

    def __init__(self, net, boxes):
        self.net, self.boxes = net, boxes

    def polygons(self, metal):
        return [gdstk.rectangle(box[:2], box[2:]) for name, box in self.boxes if name == metal]


# strike widths

@pytest.mark.parametrize("metals, width", [(("met5",), 12.0), (("met3",), 17.8),
                                           (("met3", "met4", "met5"), 5.1)])
def test_strike_width_by_hand(kit, metals, width):
    found = pad.strike_width(kit, metals)
    print(f"{'+'.join(metals)}: {found} um for 1.5 A at 0.1 A/um^2")
    assert found == pytest.approx(width)


# side walls

def test_sidewall_of_two_facing_boxes_by_hand(kit):
    metal = kit.metals["met5"]
    first = Boxes("PAD", [("met5", (0.0, 0.0, 100.0, 12.0))])
    second = Boxes("RFO", [("met5", (20.0, 16.0, 60.0, 28.0))])
    expected = metal.sidewall_cap * 40.0 / (4.0 + metal.sidewall_offset)
    for leads in ([first, second], [second, first]):
        found = pad.sidewalls(leads, kit)
        print(f"{[lead.net for lead in leads]}: {found}")
        assert found == {("PAD", "RFO"): pytest.approx(expected, rel=1e-12)}


@pytest.mark.parametrize("second, why", [
    (Boxes("PAD", [("met5", (0.0, 16.0, 60.0, 28.0))]), "one net"),
    (Boxes("RFO", [("met4", (0.0, 16.0, 60.0, 28.0))]), "another metal"),
    (Boxes("RFO", [("met5", (0.0, 23.0, 60.0, 35.0))]), "beyond reach"),
    (Boxes("RFO", [("met5", (200.0, 16.0, 260.0, 28.0))]), "not facing"),
])
def test_sidewall_left_out(kit, second, why):
    first = Boxes("PAD", [("met5", (0.0, 0.0, 100.0, 12.0))])
    print(why)
    assert pad.sidewalls([first, second], kit) == {}


# lowest metal of a lead

def test_lowest_metal_takes_the_area_no_lower_metal_covers(kit):
    lead = Boxes("CT", [("met3", (0.0, 0.0, 10.0, 10.0)), ("met5", (5.0, 0.0, 25.0, 10.0))])
    parts = pad.lowest(lead, kit)
    areas = {name: pad.area(polygons) for name, polygons in parts.items()}
    print(areas)
    assert areas["met3"] == pytest.approx(100.0)
    assert areas["met5"] == pytest.approx(150.0)
    assert areas["met4"] == 0.0


# sheet and column sums

def test_uniform_sheet_fed_from_one_edge_is_a_third(kit):
    found = pad.sheet_path(60.0, 30.0, 30.0, 0.0, [], 4.0, 1.5)
    whole = core.sheet(("met5",), 60.0, 30.0)
    print(f"{found * 1e3:.3f} mohm against a third of {whole * 1e3:.3f} mohm")
    assert found == pytest.approx(whole / 3, rel=1e-3)


def test_gap_and_narrow_neck_add_resistance(kit):
    plain = pad.sheet_path(60.0, 30.0, 30.0, 0.0, [], 4.0, 1.5)
    gapped = pad.sheet_path(60.0, 30.0, 30.0, 0.0, [(20.0, 28.0)], 4.0, 1.5)
    necked = pad.sheet_path(60.0, 30.0, 10.0, 0.0, [], 4.0, 1.5)
    print(f"plain {plain * 1e3:.2f}, gapped {gapped * 1e3:.2f}, necked {necked * 1e3:.2f} mohm")
    assert gapped > plain and necked > plain


def test_column_at_one_width_is_its_squares(kit):
    stack = ("met3", "met4", "met5")
    found = pad.narrowing(stack, 14.0, 20.0, 20.0)
    assert found == pytest.approx(core.sheet(stack, 14.0, 20.0), rel=1e-9)
    assert pad.narrowing(stack, 14.0, 40.0, 20.0) < found


# the kit's bare pad

def test_bare_pad_from_the_kit(kit):
    (width, height), cover = pad.bare_pad(kit)
    print(f"opening {width:g} x {height:g} um, met5 {cover:g} um wider")
    assert (width, height, cover) == pytest.approx((60.0, 70.0, 2.7))


def test_bare_pad_with_two_openings_fails(kit, tmp_path):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell(pad.BARE_PAD)
    for x in (0.0, 70.0):
        cell.add(gdstk.rectangle((x, 0), (x + 60, 70), layer=pad.PAD_LAYER[0],
                                 datatype=pad.PAD_LAYER[1]))
    cell.add(gdstk.rectangle((-3, -3), (133, 73), layer=72, datatype=20))
    path = tmp_path / "two.gds"
    library.write_gds(str(path))
    with pytest.raises(ValueError) as caught:
        pad.bare_pad(kit, path)
    print(caught.value)
    assert "expected one polygon" in str(caught.value)


def test_bare_pad_without_its_cell_fails(kit, tmp_path):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.new_cell("other")
    path = tmp_path / "other.gds"
    library.write_gds(str(path))
    with pytest.raises(ValueError) as caught:
        pad.bare_pad(kit, path)
    assert "no cell" in str(caught.value)
