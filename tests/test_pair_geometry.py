"""Symmetric transformer geometry, drawing and DRC."""

import dataclasses
import tomllib
from pathlib import Path

import pytest

from coil import connect, draw, drc, figures, geometry, kit, transformer
from coil.geometry import Joint, Piece

ROOT = Path(__file__).resolve().parent.parent
CHOSEN = ROOT / "coil" / "tpair.toml"
SMALL = transformer.PairSpec(218.0, 8.0, 2.0, 2, 17.76, "met3+met4+met5", "met3")
TOLERANCE = 1e-6


@pytest.fixture(scope="module")
def kit_values():
    return kit.load()


def chosen():
    return connect.read_pair(CHOSEN)


# validation

@pytest.mark.parametrize("change, parameter", [
    ({"turns": 0}, "turns"),
    ({"turns": 2.0}, "turns"),
    ({"metal": "met2"}, "metal"),
    ({"transition_metal": "met4"}, "transition_metal"),
    ({"width": 4.0}, "width"),
    ({"spacing": 0.1}, "spacing"),
    ({"transition": 9.0}, "transition"),
    ({"outer": 90.0}, "outer"),
    ({"tap_width": 8.0}, "tap_width"),
    ({"shield": "met1"}, "shield"),
    ({"pattern": (0, 1, 2)}, "pattern"),
    ({"pattern": (0, 1, 1, 3)}, "pattern"),
    ({"pattern": (1, 0, 2, 3)}, "pattern"),
    ({"pattern": [0, 1, 2, 3]}, "pattern"),
    ({"pattern": (0, 2, 1, 3)}, "pattern"),
])
def test_bad_parameter_is_named(kit_values, change, parameter):
    spec = dataclasses.replace(SMALL, **change)
    with pytest.raises(geometry.GeometryError) as caught:
        transformer.build(spec, kit_values)
    print(f"{change}: {caught.value.parameter}: {caught.value}")
    assert caught.value.parameter == parameter
    assert parameter in str(caught.value)


def test_wrong_orientation_is_refused(kit_values):
    with pytest.raises(ValueError, match="orientation"):
        transformer.build(SMALL, kit_values, orientation="rotated")


# drawn paths

def covers(layout, metal, net, x, y):
    return any(name == metal and owner == net and x0 - TOLERANCE <= x <= x1 + TOLERANCE
               and y0 - TOLERANCE <= y <= y1 + TOLERANCE
               for (name, x0, y0, x1, y1), owner in zip(layout.rects, layout.nets))


def places(piece):
    for fraction in (0.0, 0.25, 0.5, 0.75, 1.0):
        along = piece.start + fraction * (piece.end - piece.start)
        yield (along, piece.offset) if piece.axis == 0 else (piece.offset, along)


@pytest.mark.parametrize("spec", [SMALL, chosen(),
                                  dataclasses.replace(SMALL, outer=250.0, turns=3,
                                                      tap_width=33.22)],
                         ids=("small", "chosen", "three turns"))
def test_halves_follow_the_drawn_boxes(kit_values, spec):
    layout = transformer.build(spec, kit_values)
    assert len(layout.nets) == len(layout.rects)
    for name, path in zip(transformer.HALVES, layout.halves):
        pieces = [item for item in path if isinstance(item, Piece)]
        print(f"{name}: {len(pieces)} pieces, "
              f"{sum(isinstance(item, Joint) for item in path)} joints")
        for piece in pieces:
            for x, y in places(piece):
                for metal in piece.stack:
                    assert covers(layout, metal, name[0], x, y), (name, piece, metal, x, y)

    # both halves of each winding end on one point of its tap landing
    for winding, first, second in (("P", 0, 1), ("N", 2, 3)):
        ends = [[item for item in layout.halves[index] if isinstance(item, Piece)][-1]
                for index in (first, second)]
        points = [(piece.end, piece.offset) if piece.axis == 0 else (piece.offset, piece.end)
                  for piece in ends]
        assert max(abs(a - b) for a, b in zip(*points)) < TOLERANCE
        landing = next(item for item in layout.landings if item.name == f"{winding} centre tap")
        x0, y0, x1, y1 = landing.box
        assert x0 <= points[0][0] <= x1 and y0 <= points[0][1] <= y1
        print(f"{winding} halves end at {points[0]} on {landing.name}")


def test_windings_are_alike(kit_values):
    layout = transformer.build(chosen(), kit_values)

    def length(paths):
        return sum(abs(item.end - item.start) for path in paths for item in path
                   if isinstance(item, Piece))

    def count(paths):
        return sum(isinstance(item, Piece) for path in paths for item in path)

    p, n = layout.halves[:2], layout.halves[2:]
    print(f"P {length(p):.2f} um in {count(p)} pieces, N {length(n):.2f} um in {count(n)}")
    assert abs(length(p) - length(n)) < TOLERANCE
    assert count(p) == count(n)


def test_leads_start_on_their_landings(kit_values):
    spec = chosen()
    layout = transformer.build(spec, kit_values)
    labels = {text: (x, y) for metal, text, x, y in layout.labels}
    for winding, lead in zip("PN", layout.leads):
        assert isinstance(lead[0], Joint)
        first, last = lead[1], lead[-1]
        start = (first.start, first.offset) if first.axis == 0 else (first.offset, first.start)
        end = (last.end, last.offset) if last.axis == 0 else (last.offset, last.end)
        halves = layout.halves[:2] if winding == "P" else layout.halves[2:]
        tip = [item for item in halves[0] if isinstance(item, Piece)][-1]
        assert start == ((tip.end, tip.offset) if tip.axis == 0 else (tip.offset, tip.end))
        pin = labels[transformer.TAPS[winding]]
        assert abs(end[0] - pin[0]) < TOLERANCE
        print(f"CT{winding} lead from {start} to {end}, pin at {pin}")

    # each lead on its own side, within its budget
    assert layout.leads[0][-1].end < 0 < layout.leads[1][-1].end
    ohms = transformer.lead_resistances(layout, kit_values)
    print(f"tap leads {ohms[0]:.4f} and {ohms[1]:.4f} ohm")
    assert max(ohms) <= figures.LEAD_BUDGET


def test_ports_are_mirror_images(kit_values):
    layout = transformer.build(chosen(), kit_values)
    labels = {text: (x, y) for metal, text, x, y in layout.labels}
    print(labels)
    for p, n in (("PADP", "PADN"), ("RFOP", "RFON"), ("CTP", "CTN")):
        assert labels[p][0] == labels[n][0] and labels[p][1] == -labels[n][1]
    assert labels["PADP"][0] < 0 < labels["RFOP"][0]
    assert {owner for owner in layout.nets} == {"P", "N", "VSS"}


# coupling signs by Greenhouse's sums over the halves' centre lines

def test_mirrored_windings_aid_for_differential_current(kit_values):
    sums = {}
    for orientation in transformer.ORIENTATIONS:
        layout = transformer.build(SMALL, kit_values, orientation=orientation)
        found = transformer.inductances(layout, kit_values) * 1e9
        sums[orientation] = found
        print(f"{orientation}: L P1 {found[0, 0]:.3f} nH, M P1N1 {found[0, 2]:+.3f} nH, "
              f"M P1N2 {found[0, 3]:+.3f} nH, M P1P2 {found[0, 1]:+.3f} nH")
    mirrored, turned = sums["mirrored"], sums["turned"]
    assert mirrored[0, 2] < 0 and mirrored[0, 3] < 0
    assert turned[0, 2] > 0 and turned[0, 3] > 0
    assert mirrored[0, 1] > 0 and mirrored[2, 3] > 0
    assert abs(mirrored[0, 0] - mirrored[2, 2]) < 1e-6


# DRC, the chosen pair and two others

OTHERS = {
    "chosen": None,
    "three turns": {"turns": 3, "shield": None, "tap_width": 33.22, "pattern": None},
    "met5 over met4": {"outer": 300.0, "width": 12.0, "transition": 26.0, "metal": "met5",
                       "transition_metal": "met4", "tap_width": 38.72},
}


@pytest.mark.parametrize("name", OTHERS)
def test_drawn_pair_is_drc_clean(tmp_path, kit_values, name):
    spec = chosen() if OTHERS[name] is None else dataclasses.replace(chosen(), **OTHERS[name])
    layout = transformer.build(spec, kit_values)
    gds = draw.write(layout, tmp_path / "tpair.gds", kit_values, connect.PAIR_CELL)
    print(f"{name}: {spec}")
    counts = drc.run(gds, tmp_path / "drc", top=connect.PAIR_CELL)
    for rule, count in sorted(counts.items()):
        print(f"  {rule}: {count}")
    print(f"  {sum(counts.values())} violations")
    assert sum(counts.values()) == 0


def test_chosen_pair_file_reads():
    table = tomllib.loads(CHOSEN.read_text())["pair"]
    spec = chosen()
    print(spec)
    assert spec.order == tuple(table["pattern"]) and spec.turns == 2
