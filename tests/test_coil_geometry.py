"""Coil geometry checks, resistance and solved Q."""

import dataclasses
import math

import numpy as np
import pytest

from coil import GeometryError, draw, figures, geometry, kit, search, spiral

FIGURES = {"tc": 3.9e-3, "frequency": 2.45e9}

# a drawable 3-turn met5 coil, varied one parameter at a time
GOOD = {"outer": 400, "width": 20, "spacing": 2, "turns": 3, "transition": 24,
        "metal": "met5", "transition_metal": "met4"}


def rejected(parameter, **change):
    values = dict(GOOD, **change)
    with pytest.raises(GeometryError) as caught:
        spiral(**values, **FIGURES)
    print(f"{change}: {caught.value}")
    assert caught.value.parameter == parameter
    assert parameter in str(caught.value)
    return caught.value


def test_good_coil_draws():
    report = spiral(**GOOD, **FIGURES)
    print(f"L {report.l_half * 1e9:.3f} nH, k {report.k:.3f}, DC Q {report.q_dc:.2f}")
    assert report.l_half > 0 and 0 < report.k < 1


# what can't be drawn

@pytest.mark.parametrize("turns", [0, -1])
def test_turns_below_one(turns):
    rejected("turns", turns=turns)


def test_fractional_turns():
    rejected("turns", turns=2.5)


@pytest.mark.parametrize("transition", [22, 20])
def test_transition_not_above_width_plus_spacing(transition):
    rejected("transition", transition=transition)


def test_opening_closes():
    error = rejected("outer", outer=150)
    assert "opening" in str(error)


def test_opening_too_small_for_the_crossings():
    rejected("outer", outer=150, turns=3)


@pytest.mark.parametrize("metal", ["met6", "met3", "met4"])
def test_unknown_winding_metal(metal):
    rejected("metal", metal=metal)


@pytest.mark.parametrize("metal, transition_metal",
                         [("met5", "met2"), ("met5", "met5"), ("met4+met5", "met4")])
def test_transition_not_one_level_below(metal, transition_metal):
    rejected("transition_metal", metal=metal, transition_metal=transition_metal)


def test_spacing_below_the_kit():
    rejected("spacing", spacing=1.0)


def test_width_off_grid():
    rejected("width", width=20.005)


# the strike's width rule, on each side of its limit

def test_winding_rule():
    error = rejected("width", width=11.9, transition=17.8)
    assert error.piece == "winding"
    spiral(**dict(GOOD, width=11.91, transition=17.76, outer=520), **FIGURES)


def test_stacked_winding_rule():
    error = rejected("width", width=7.12, metal="met4+met5", transition_metal="met3",
                     transition=17.76, outer=600)
    assert error.piece == "winding"


def test_underpass_rule():
    error = rejected("transition", width=12, transition=17.7, outer=520)
    assert error.piece == "crossing underpass"
    spiral(**dict(GOOD, width=12, transition=17.76, outer=520), **FIGURES)


def test_underpass_rule_on_its_height():
    error = rejected("width", width=7.2, metal="met4+met5", transition_metal="met3",
                     transition=20, outer=600)
    assert error.piece == "crossing underpass"


def test_stacked_underpass_rule():
    error = rejected("transition", width=12, transition=8.8, spacing=2,
                     transition_metal="met3+met4", tap_width=8.88)
    assert error.parameter == "transition"


def test_underpass_arm_rule():
    error = rejected("transition", width=17, spacing=2, transition=19.5, outer=440)
    assert error.piece == "underpass arm"
    spiral(**dict(GOOD, width=17, transition=21, outer=440), **FIGURES)


def test_tap_lead_rule():
    error = rejected("tap_width", tap_width=17.7)
    assert error.piece == "tap lead"
    spiral(**dict(GOOD, tap_width=17.76), **FIGURES)


def test_via_array_rule():
    # The strike's cut rating leaves every drawable landing long enough, so the
    # rule is shown with the kit's far lower average-current rating in its place.
    base = kit.load()
    weak = dataclasses.replace(base, cuts={name: dataclasses.replace(cut, rating=cut.dc_rating)
                                           for name, cut in base.cuts.items()})
    spec = geometry.Spec(outer=300, width=12, spacing=2, turns=3, transition=17.76,
                         metal="met5", transition_metal="met4", tap_width=17.76)
    geometry.build(spec, base)
    with pytest.raises(GeometryError) as caught:
        geometry.build(spec, weak)
    print(caught.value)
    assert caught.value.piece == "via array"
    assert caught.value.parameter == "outer"
    assert "via" in str(caught.value)


def test_cut_rating_follows_the_strike_density():
    for cut in kit.load().cuts.values():
        print(f"{cut.name}: {cut.rating * 1e3:.1f} mA a cut, {cut.dc_rating * 1e3:.2f} mA average")
        assert cut.rating == pytest.approx(geometry.DENSITY * cut.size ** 2)
        assert cut.dc_rating < cut.rating


def test_landings_carry_the_strike():
    report = spiral(**GOOD, **FIGURES)
    cuts = kit.load().cuts
    for landing in report.landings:
        for name, current in landing.needs.items():
            print(f"{landing.name}: {landing.counts[name]} {name} for {current:.2f} A")
            assert landing.counts[name] * cuts[name].rating >= current
    assert len(report.landings) == 2 * (GOOD["turns"] - 1) + 1


# resistance against figures worked by hand, and the solved Q

def test_one_turn_resistance():
    # PAD half centre-line: 15 + 168 + 380 + 190 = 753 um of 20 um met5 at 29 mohm
    report = spiral(**dict(GOOD, turns=1), **FIGURES)
    by_hand = 0.029 * 753 / 20
    print(f"PAD half {report.r_dc_halves_27[0]:.4f} ohm, {by_hand:.4f} ohm by hand")
    assert report.r_dc_halves_27[0] == pytest.approx(by_hand, rel=0.08)
    assert report.r_dc_halves_27[1] == pytest.approx(report.r_dc_halves_27[0], rel=1e-9)


def test_hot_resistance_follows_tc():
    report = spiral(**GOOD, **FIGURES)
    for cold, hot in zip(report.r_dc_halves_27, report.r_dc_halves_125):
        assert hot / cold == pytest.approx(1 + 3.9e-3 * 98, rel=1e-9)


def test_solved_q_below_dc_q():
    layout = geometry.build(geometry.Spec(**GOOD))
    report = figures.report(layout, **FIGURES)
    solved = figures.q_solved(layout, frequency=2.45e9)
    print(f"Q solved {solved[0]:.2f} and {solved[1]:.2f}, DC {report.q_dc:.2f}")
    assert all(0.5 * report.q_dc < q < report.q_dc for q in solved)


def test_wider_spacing_lowers_bridge_capacitance():
    close = spiral(**GOOD, **FIGURES)
    wide = spiral(**dict(GOOD, spacing=6, transition=32, outer=420), **FIGURES)
    print(f"c_wind {close.c_wind * 1e15:.1f} fF at 2 um, {wide.c_wind * 1e15:.1f} fF at 6 um")
    assert wide.c_wind < close.c_wind
    assert 0 < close.c_sub and 0 < close.c_wind < close.c_sub


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    kit.load.cache_clear()
    try:
        with pytest.raises(kit.KitError):
            kit.load()
    finally:
        monkeypatch.undo()
        kit.load.cache_clear()


# drawn current paths

def ends(piece):
    if piece.axis == 0:
        return (piece.start, piece.offset), (piece.end, piece.offset)
    return (piece.offset, piece.start), (piece.offset, piece.end)


@pytest.mark.parametrize("metal", ["met4+met5", "met3+met4+met5"])
@pytest.mark.parametrize("turns", [2, 3, 4])
def test_halves_run_unbroken_from_pin_to_landing(turns, metal):
    spec = geometry.Spec(outer=250, width=10, spacing=3, turns=turns, transition=17.76,
                         metal=metal, transition_metal="met3")
    layout = geometry.build(spec)
    landing = (0.0, spec.tap_side * spec.ring(turns - 1))
    for name, half, pin_x in zip(("PAD", "RFO"), layout.halves, (-1, 1)):
        pieces = [item for item in half if isinstance(item, geometry.Piece)]
        start, _ = ends(pieces[0])
        _, last = ends(pieces[-1])
        assert math.copysign(1, start[0]) == pin_x and start[1] < -spec.outer / 2
        assert last == pytest.approx(landing)
        for first, second in zip(pieces[:-1], pieces[1:]):
            assert ends(first)[1] == pytest.approx(ends(second)[0])
        length = sum(abs(piece.end - piece.start) for piece in pieces)
        print(f"{turns} turns, {name} half: {len(pieces)} pieces, {length:.2f} um")
        assert length == pytest.approx(figures.path_length(layout.pad_path))


@pytest.mark.parametrize("metal", ["met4+met5", "met3+met4+met5"])
def test_each_half_dives_at_alternate_crossings(metal):
    spec = geometry.Spec(outer=250, width=10, spacing=3, turns=4, transition=17.76,
                         metal=metal, transition_metal="met3")
    layout = geometry.build(spec)
    for half, dives in zip(layout.halves, (1, 2)):
        joints = [item for item in half if isinstance(item, geometry.Joint)]
        assert len(joints) == 2 * dives
        assert all(set(joint.cuts) == {"via3"} for joint in joints)
    lead = layout.lead
    assert isinstance(lead[0], geometry.Joint) and lead[-1].stack == ("met3",)


# three-metal winding, met3 cut back from the transition

THREE = {"outer": 200, "width": 12, "spacing": 3, "turns": 3, "transition": 18,
         "metal": "met3+met4+met5", "transition_metal": "met3", "tap_width": 17.76}


@pytest.mark.parametrize("width, piece", [(5.0, "winding"), (7.12, "winding over a met3 cut")])
def test_three_metal_rule(width, piece):
    # 5.09 um of all three metals, 7.13 um of met4 and met5 over a cut
    error = rejected("width", **dict(THREE, width=width, spacing=3.6, transition=17.76))
    assert error.piece == piece
    spiral(**dict(THREE, width=7.13, spacing=3.5, transition=17.76), **FIGURES)


def test_met3_share_worked_figure():
    # 1.5 A x (1 / 47 mohm) / (2 / 47 mohm + 1 / 29 mohm) = 0.4143 A, 104 via3 of 4 mA
    layout = geometry.build(geometry.Spec(**THREE))
    assert layout.rejoins
    for rejoin in layout.rejoins:
        assert rejoin.needs["via3"] == pytest.approx(0.4143, rel=1e-3)
        assert rejoin.counts["via3"] >= 104
    least = min(layout.rejoins, key=lambda rejoin: rejoin.counts["via3"])
    print(f"{len(layout.rejoins)} via3 arrays beside the cuts, least {least.counts['via3']} "
          f"({least.name})")


def test_rejoin_rule():
    # the innermost turn's stretch beside the lead is too short for 104 via3
    error = rejected("outer", **dict(THREE, outer=75.96, width=8.1, spacing=1.6,
                                     transition=17.76))
    assert error.piece == "via3 array" and "tap lead" in str(error)
    spiral(**dict(THREE, outer=80, width=8.1, spacing=1.6, transition=17.76), **FIGURES)


def test_pieces_over_the_cuts():
    # PAD half: over crossing 1's column 9.4 + 15 + 9.4 um, over the lead 18.56 um,
    # into crossing 2's landings 3.6 + 3.6 um and up to the tap 9.28 um.
    # RFO half: the lead twice, crossing 1's landings, crossing 2's column and the tap.
    layout = geometry.build(geometry.Spec(**THREE))
    for half, by_hand in zip(layout.halves, (68.84, 87.4)):
        pieces = [item for item in half if isinstance(item, geometry.Piece)]
        over = sum(abs(piece.end - piece.start) for piece in pieces
                   if piece.stack == ("met4", "met5"))
        print(f"{over:.2f} um on met4 and met5 alone, {by_hand} um by hand")
        assert over == pytest.approx(by_hand, abs=1e-6)
        assert {piece.stack for piece in pieces} == {("met3", "met4", "met5"), ("met4", "met5"),
                                                     ("met3",)}


def test_three_metal_one_turn_resistance():
    # PAD half: 11 + 29 + 88 + 44 = 172 um of 12 um less 3 corners, 13.013 squares at
    # 12.98 mohm, and 6.08 um from the tap landing's edge to the met3 cut on met4 and
    # met5 alone at 17.93 mohm. The RFO half adds the lead's 18.56 um cut.
    report = spiral(**dict(THREE, outer=100, turns=1), **FIGURES)
    pad, rfo = report.r_dc_halves_27
    print(f"PAD half {pad:.4f} ohm, RFO half {rfo:.4f} ohm")
    assert pad == pytest.approx(0.1714, rel=1e-3)
    assert rfo == pytest.approx(0.1791, rel=1e-3)


def test_three_metal_beats_two():
    three = spiral(**THREE, **FIGURES)
    two = spiral(**dict(THREE, metal="met4+met5"), **FIGURES)
    print(f"R a half {three.r_dc_27:.4f} ohm on three metals, {two.r_dc_27:.4f} on two")
    assert 0.72 < three.r_dc_27 / two.r_dc_27 < 0.80


# patterned ground shield

SHIELDED = {"outer": 162.4, "width": 9, "spacing": 1.6, "turns": 4, "transition": 17.76,
            "metal": "met4+met5", "transition_metal": "met3", "tap_width": 17.76}


def shielded(values=SHIELDED):
    return geometry.build(geometry.Spec(**values, shield="poly"))


def test_shield_layers_from_the_kit():
    values = kit.load()
    poly, npc = values.layers["poly"], values.layers["npc"]
    licon, mcon = values.contacts["licon"], values.contacts["mcon"]
    print(f"poly {poly.min_width}/{poly.min_spacing} um on {poly.layer}, licon {licon.size} um "
          f"at {licon.spacing} um in {licon.margin} um, npc {licon.cover} um round it")
    assert (poly.min_width, poly.min_spacing, poly.layer) == (0.15, 0.21, (66, 20))
    assert (licon.size, licon.spacing, licon.margin, licon.cover) == (0.17, 0.17, 0.08, 0.1)
    assert licon.layer == (66, 44) and npc.layer == (95, 20) and npc.min_spacing == 0.27
    assert (mcon.size, mcon.spacing, mcon.margin, mcon.layer) == (0.17, 0.19, 0.06, (67, 44))
    assert values.layers["met1"].label == (68, 5) and values.layers["met1"].min_spacing == 0.28
    assert values.layers["li1"].sheet == pytest.approx(12.8)


def test_magic_rules_read_and_missing(tmp_path):
    tech = tmp_path / "small.tech"
    tech.write_text("drc\n style drc variants (fast)\n scalefactor 10\n"
                    " width allpoly,polyfill 150 \"poly width < %d (poly.1a)\"\n"
                    " surround pc/a *poly,mrp1 50 absence_illegal \\\n"
                    "\t\"poly overlap of poly contact < %d (licon.8)\"\n"
                    " surround pc/a *poly,mrp1 80 directional \\\n"
                    "\t\"poly overlap of poly contact < %d in one direction (licon.8a)\"\n"
                    "end\n")
    rows, unit = kit.magic_drc(tech, 0.01)
    assert unit == pytest.approx(0.001)
    assert kit.magic_rule(rows, unit, "width", "allpoly") == pytest.approx(0.15)
    assert kit.magic_rule(rows, unit, "surround", "pc/a", "*poly") == pytest.approx(0.08)
    with pytest.raises(kit.KitError) as caught:
        kit.magic_rule(rows, unit, "spacing", "allpoly", "allpoly", path=tech)
    print(caught.value)
    assert "spacing rule for allpoly" in str(caught.value)
    with pytest.raises(kit.KitError) as caught:
        kit.magic_cif(tech)
    assert "no cifoutput section" in str(caught.value)


def test_unknown_shield():
    with pytest.raises(GeometryError) as caught:
        geometry.build(geometry.Spec(**SHIELDED, shield="met1"))
    print(caught.value)
    assert caught.value.parameter == "shield" and "met1" in str(caught.value)


def test_no_shield_by_default():
    layout = geometry.build(geometry.Spec(**SHIELDED))
    assert layout.shield is None
    assert {rect[0] for rect in layout.rects} == {"met3", "met4", "met5"}
    assert {label[1] for label in layout.labels} == {"PAD", "RFO", "CT"}


def test_shield_leaves_the_coil_as_it_was():
    plain = geometry.build(geometry.Spec(**SHIELDED))
    layout = shielded()
    print(f"{len(layout.rects) - len(plain.rects)} shield boxes added")
    assert layout.halves == plain.halves and layout.lead == plain.lead
    assert layout.pad_path == plain.pad_path
    coil = [rect for rect in layout.rects if rect[0] in geometry.WINDINGS["met3+met4+met5"]]
    assert coil == plain.rects
    assert [cut for cut in layout.cuts if cut[0] in kit.load().cuts] == plain.cuts


def test_strips_by_hand():
    # 172.4 um square: strip k from 0.25 + 2.5 k to 2.25 + 2.5 k stops 0.355 um short of
    # the diagonal and is kept while at least 2 um long, k = -33 to 32 on each side
    layout = shielded()
    pattern = layout.shield
    assert (pattern.inner, pattern.margin, pattern.strip, pattern.slot) == (86.2, 5.0, 2.0, 0.5)
    for triangle in ("bottom", "top", "left", "right"):
        boxes = [box for name, box in pattern.strips if name == triangle]
        assert len(boxes) == 66
        across = 0 if triangle in ("bottom", "top") else 1
        along = 1 - across
        boxes.sort(key=lambda box: box[across])
        for first, second in zip(boxes[:-1], boxes[1:]):
            assert second[across] - first[across + 2] == pytest.approx(0.5)
            assert first[across + 2] - first[across] == pytest.approx(2.0)
        longest = max(box[along + 2] - box[along] for box in boxes)
        assert longest == pytest.approx(86.2 - 2.25 - 0.355)

        # each strip starts at the ring's inner edge
        edge = {"bottom": -86.2, "left": -86.2, "top": 86.2, "right": 86.2}[triangle]
        assert all(edge in (box[along], box[along + 2]) for box in boxes)


def test_triangles_meet_only_through_the_ring():
    pattern = shielded().shield
    boxes = np.array([box for _, box in pattern.strips])
    names = np.array([name for name, _ in pattern.strips])
    dx = np.maximum(np.maximum(boxes[:, None, 0] - boxes[None, :, 2],
                               boxes[None, :, 0] - boxes[:, None, 2]), 0)
    dy = np.maximum(np.maximum(boxes[:, None, 1] - boxes[None, :, 3],
                               boxes[None, :, 1] - boxes[:, None, 3]), 0)
    distance = np.hypot(dx, dy)
    other = names[:, None] != names[None, :]
    print(f"least distance between triangles {distance[other].min():.4f} um")
    assert distance[other].min() >= 0.5 - 1e-9
    same = ~other & ~np.eye(len(boxes), dtype=bool)
    assert distance[same].min() == pytest.approx(0.5)


def test_ring_cut_once_and_no_loop_round_the_coil():
    layout = shielded()
    pattern = layout.shield
    outer = pattern.inner + pattern.ring

    # no box of the shield crosses the line from the centre out through the cut
    ray = (0.0, 0.0, outer + 1, 0.0)
    crossing = [rect for rect in layout.rects if rect[0] in geometry.RING_LAYERS
                and rect[1] < ray[2] and rect[3] > ray[0] and rect[2] < 0 < rect[4]]
    assert crossing == []
    assert pattern.gap == (86.2, -0.25, 91.2, 0.25)

    # the ring reaches round every other side, and VSS sits opposite the cut
    for x, y in ((-88.7, 0.0), (0.0, 88.7), (0.0, -88.7), (88.7, 50.0), (88.7, -50.0)):
        for name in geometry.RING_LAYERS:
            assert any(rect[0] == name and rect[1] <= x <= rect[3] and rect[2] <= y <= rect[4]
                       for rect in layout.rects), (name, x, y)
    assert ("met1", "VSS", -88.7, 0.0) in layout.labels


def test_shield_covers_the_coil():
    layout = shielded(dict(SHIELDED, metal="met3+met4+met5", width=14, outer=198.4))
    inner = layout.shield.inner
    coil = [rect for rect in layout.rects if rect[0].startswith("met") and rect[0] != "met1"]
    assert max(max(abs(value) for value in rect[1:]) for rect in coil) == pytest.approx(inner)
    # the ring's 5 um and npc's 0.1 um beyond it
    assert layout.bbox == pytest.approx((-inner - 5.1, -inner - 5.1, inner + 5.1, inner + 5.1))


def test_ring_contacts_on_the_kit_rules():
    values = kit.load()
    layout = shielded()
    centres = draw.cut_centres(layout, values)
    bands = {name: [rect[1:] for rect in layout.rects if rect[0] == name]
             for name in geometry.RING_LAYERS + ("npc",)}

    def inside(point, boxes, margin):
        x, y = point
        return any(x0 + margin <= x <= x1 - margin and y0 + margin <= y <= y1 - margin
                   for x0, y0, x1, y1 in boxes)

    for name in geometry.RING_CONTACTS:
        contact = values.contacts[name]
        half = contact.size / 2
        print(f"{len(centres[name])} {name}")
        assert len(centres[name]) > 25000
        for point in centres[name]:
            for layer in (contact.below, contact.above):
                assert inside(point, bands[layer], half + contact.margin - 1e-9)
            if contact.cover:
                assert inside(point, bands["npc"], half + contact.cover - 1e-9)


@pytest.mark.parametrize("layer, change, word", [
    ("poly", {"min_spacing": 0.6}, "slot 0.5 um is below poly's minimum spacing"),
    ("poly", {"min_width": 2.5}, "strip 2.0 um is below poly's minimum width"),
    ("npc", {"min_spacing": 0.35}, "leaves npc 0.300 um apart"),
    ("met1", {"min_spacing": 0.55}, "below met1's minimum spacing"),
])
def test_shield_against_a_stricter_kit(layer, change, word):
    base = kit.load()
    strict = dataclasses.replace(base, layers=dict(
        base.layers, **{layer: dataclasses.replace(base.layers[layer], **change)}))
    with pytest.raises(GeometryError) as caught:
        geometry.build(geometry.Spec(**SHIELDED, shield="poly"), strict)
    print(caught.value)
    assert caught.value.parameter == "shield" and word in str(caught.value)


# tap lead on the core path's footing

def test_lead_resistance_by_hand():
    spec = geometry.Spec(outer=163.8, width=9, spacing=1.6, turns=4, transition=17.76,
                         metal="met3+met4+met5", transition_metal="met3", tap_width=30)
    layout = geometry.build(spec)
    inner = spec.ring(spec.turns - 1)
    landing = next(item for item in layout.landings if item.name == "centre tap")

    # met3 at 56 mohm a square and 125 C, one bend, and the landing's via3 at 8 ohm a cut
    squares = (inner + spec.outer / 2 + geometry.LEAD) / 30 - (1 - geometry.CORNER)
    by_hand = 0.056 * (1 + 3.9e-3 * 98) * squares + 8.0 / landing.counts["via3"]
    found = figures.lead_resistance(layout, tc=3.9e-3)
    print(f"tap lead {found:.4f} ohm, {by_hand:.4f} by hand")
    assert found == pytest.approx(by_hand, rel=1e-9)


def test_lead_width_meets_its_budget():
    spec = geometry.Spec(outer=163.8, width=9, spacing=1.6, turns=4, transition=17.76,
                         metal="met3+met4+met5", transition_metal="met3", tap_width=17.76)
    width = search.lead_width(spec)
    at = figures.lead_resistance(geometry.build(dataclasses.replace(spec, tap_width=width)))
    below = figures.lead_resistance(geometry.build(
        dataclasses.replace(spec, tap_width=round(width - 0.01, 2))))
    print(f"{width} um: {at:.4f} ohm, {width - 0.01:.2f} um: {below:.4f} ohm")
    assert at <= figures.LEAD_BUDGET < below


def test_lead_budget_out_of_reach_fails():
    spec = geometry.Spec(outer=163.8, width=9, spacing=1.6, turns=4, transition=17.76,
                         metal="met3+met4+met5", transition_metal="met3", tap_width=17.76)
    with pytest.raises(search.SearchError) as caught:
        search.lead_width(spec, budget=0.0)
    print(caught.value)


# stretch of a piece over no landing, as the three-metal resistance counts it

@pytest.mark.parametrize("start, end", [(0.0, 10.0), (10.0, 0.0)])
def test_bare_length_by_hand(start, end):
    boxes = [(2.0, -1.0, 4.0, 1.0), (3.0, -1.0, 6.0, 1.0),     # overlap: 2 to 6 covered
             (8.0, 2.0, 9.0, 3.0),                             # beside the line, not over it
             (-5.0, -1.0, 1.0, 1.0)]                           # past the start: 0 to 1
    along_x = geometry.Piece(("met4", "met5"), 0, 0.0, start, end, 9.0)
    assert figures.bare_length(along_x, boxes) == pytest.approx(5.0, abs=1e-12)

    # the same along y, with the boxes turned
    turned = [(y0, x0, y1, x1) for x0, y0, x1, y1 in boxes]
    along_y = geometry.Piece(("met4", "met5"), 1, 0.0, start, end, 9.0)
    assert figures.bare_length(along_y, turned) == pytest.approx(5.0, abs=1e-12)
    assert figures.bare_length(along_y, []) == pytest.approx(10.0, abs=1e-12)
