"""Filament solve against known answers."""

import math
from types import SimpleNamespace

import numpy as np
import pytest
import scipy.special

from coil import figures, filaments, geometry, kit as kitfile
from test_coil_inductance import grover_bar, grover_filaments

PICK = geometry.Spec(outer=161.3, width=8, spacing=3, turns=4, transition=17.76,
                     metal="met4+met5", transition_metal="met3", tap_width=17.76)
F_Q = 2.45e9


@pytest.fixture(scope="module")
def kit():
    return kitfile.load()


@pytest.fixture(scope="module")
def pick(kit):
    layout = geometry.build(PICK, kit)
    print(f"solving {PICK.turns} turns of {PICK.width:g} um, {PICK.outer:g} um outer")
    return layout, filaments.solve(layout, kit, filaments.FREQUENCIES)


def path(*items):
    return list(items)


def hand_layout(pad, rfo, lead):
    return SimpleNamespace(halves=(pad, rfo), lead=lead)


# a round wire against the Bessel-function internal impedance

def round_wire(radius, cells, resistivity):
    side = 2 * radius / cells
    grid = (np.arange(cells) + 0.5) * side - radius
    x, y = np.meshgrid(grid, grid, indexing="ij")
    inside = x * x + y * y <= radius * radius
    count = int(inside.sum())
    bundle = filaments.Bundle(axis=0, start=0.0, end=1000.0, across=x[inside],
                              middle=y[inside], width=np.full(count, side),
                              thickness=np.full(count, side),
                              resistivity=np.full(count, resistivity))
    return bundle, math.sqrt(count * side * side / math.pi)


@pytest.mark.parametrize("ratio", [1, 2, 4])
def test_round_wire_against_bessel(ratio):
    resistivity = 0.029 * 1.26
    bundle, radius = round_wire(10.0, 24, resistivity)
    delta = radius / ratio
    frequency = resistivity * 1e-6 / (math.pi * filaments.MU0 * (delta * 1e-6) ** 2)
    network = filaments.Network()
    first, second = network.node(), network.node()
    network.add_bundle(bundle, first, second)
    network.add_port(first, second)
    solution = filaments.impedance(network, [0.0, frequency])

    # take Bessel's impedance over the wire's length
    sigma = 1 / (resistivity * 1e-6)
    a, length = radius * 1e-6, 1000e-6
    k = (1 - 1j) / (delta * 1e-6)
    internal = (k / (2 * math.pi * a * sigma) * scipy.special.jv(0, k * a)
                / scipy.special.jv(1, k * a) * length)
    r_dc = length / (sigma * math.pi * a * a)

    # add the rise of L over DC to the internal mu0 / 8 pi a length at DC
    omega = 2 * math.pi * frequency
    r = solution.resistance[:, 0, 0]
    l_total = solution.inductance[:, 0, 0]
    reactance = omega * (l_total[1] - l_total[0] + filaments.MU0 * length / (8 * math.pi))
    print(f"a / delta {ratio}, {bundle.count} filaments at {frequency / 1e9:.3f} GHz: "
          f"R / R_dc {r[1] / r[0]:.4f} (Bessel {internal.real / r_dc:.4f}), X_int "
          f"{reactance * 1e3:.3f} mohm (Bessel {internal.imag * 1e3:.3f})")
    assert r[0] == pytest.approx(r_dc, rel=1e-9)
    assert r[1] / r[0] == pytest.approx(internal.real / r_dc, rel=0.05)
    assert r[1] / r[0] - 1 == pytest.approx(internal.real / r_dc - 1, rel=0.05)
    assert reactance == pytest.approx(internal.imag, rel=0.05)


# a go-and-return pair of bars

def go_and_return(kit, gap, length=500.0, width=10.0):
    metal = kit.metals["met5"]
    network = filaments.Network()
    a, b, c, d = (network.node() for _ in range(4))
    network.add_bar(filaments.Bar(0, 0.0, metal.height, width, metal.thickness, 0.0, length,
                                  metal.sheet), a, b)
    network.add_bar(filaments.Bar(0, width + gap, metal.height, width, metal.thickness, length,
                                  0.0, metal.sheet), c, d)
    network.add_short(b, c)
    network.add_port(a, d)
    return network


@pytest.mark.parametrize("gap", [30.0, 100.0])
def test_go_and_return_against_grover(kit, gap):
    length, width = 500.0, 10.0
    solution = filaments.impedance(go_and_return(kit, gap, length, width), [0.0])
    found = solution.l_dc[0, 0]
    expected = 2 * (grover_bar(length, width, kit.metals["met5"].thickness)
                    - grover_filaments(length, width + gap))
    print(f"{gap:g} um gap: {found * 1e12:.2f} pH, Grover {expected * 1e12:.2f} pH")
    assert found == pytest.approx(expected, rel=0.01)
    assert solution.resistance[0, 0, 0] == pytest.approx(
        2 * length / width * kit.metals["met5"].sheet, rel=1e-9)


def test_proximity_raises_resistance_as_the_gap_shrinks(kit):
    gaps = (1.6, 3.0, 10.0, 30.0)
    resistances = []
    for gap in gaps:
        solution = filaments.impedance(go_and_return(kit, gap), [0.0, F_Q])
        resistances.append(solution.resistance[1, 0, 0])
        print(f"{gap:g} um gap: R {solution.resistance[0, 0, 0]:.4f} ohm at DC, "
              f"{resistances[-1]:.4f} ohm at {F_Q / 1e9:g} GHz")
        assert resistances[-1] > solution.resistance[0, 0, 0]
    assert all(near > far for near, far in zip(resistances[:-1], resistances[1:]))
    assert resistances[0] / resistances[-1] > 1.05


# hand-made paths

def test_hand_made_path_dc_resistance(kit):
    print("a met5 run that steps up to met4+met5, and a lead through a via3 joint")
    m3, m4, m5 = (kit.metals[name] for name in ("met3", "met4", "met5"))
    stacked = geometry.Piece(("met4", "met5"), 0, 0.0, -40.0, 0.0, 10.0)
    pad = path(geometry.Piece(("met5",), 0, 0.0, -100.0, -40.0, 10.0), stacked)
    rfo = path(geometry.Piece(("met4", "met5"), 1, 0.0, 80.0, 0.0, 10.0))
    lead = path(geometry.Joint({"via3": 100}), geometry.Piece(("met3",), 1, 0.0, 0.0, -50.0, 10.0))
    found = filaments.solve(hand_layout(pad, rfo, lead), kit, [0.0])

    # met4 of the stacked run joins met5 at its near end through half its via4
    via4 = kit.cuts["via4"]
    stitch = via4.resistance / (geometry.cut_count((-40.0, -5.0, 0.0, 5.0), via4) / 2)
    lower, upper = 4 * m4.sheet + stitch, 4 * m5.sheet
    expected_pad = 6 * m5.sheet + lower * upper / (lower + upper)
    expected_rfo = 8 * m4.sheet * m5.sheet / (m4.sheet + m5.sheet)
    expected_lead = kit.cuts["via3"].resistance / 100 + 5 * m3.sheet
    print(f"PAD {found.r_halves[0, 0]:.5f} ohm (by hand {expected_pad:.5f}), RFO "
          f"{found.r_halves[0, 1]:.5f} ({expected_rfo:.5f}), lead {found.r_lead[0]:.5f} "
          f"({expected_lead:.5f})")
    assert found.r_halves[0, 0] == pytest.approx(expected_pad, rel=1e-6)
    assert found.r_halves[0, 1] == pytest.approx(expected_rfo, rel=1e-6)
    assert found.r_lead[0] == pytest.approx(expected_lead, rel=1e-6)


@pytest.mark.parametrize("folded", [False, True])
def test_coupling_sign_of_hand_made_halves(kit, folded):
    # PAD runs up x = 0 into the landing; RFO either carries on up x = 0 (aiding) or
    # comes back down x = 20 (opposing)
    pad = path(geometry.Piece(("met5",), 1, 0.0, -100.0, 0.0, 1.6))
    if folded:
        rfo = path(geometry.Piece(("met5",), 1, 20.0, -100.0, 0.0, 1.6),
                   geometry.Piece(("met5",), 0, 0.0, 20.0, 0.0, 1.6))
    else:
        rfo = path(geometry.Piece(("met5",), 1, 0.0, 100.0, 0.0, 1.6))
    lead = path(geometry.Joint({"via4": 4}), geometry.Piece(("met4",), 0, 0.0, 0.0, 30.0, 1.6))
    found = filaments.solve(hand_layout(pad, rfo, lead), kit, [0.0])
    mutual = found.mutual[0]
    print(f"{'folded' if folded else 'straight'}: M {mutual * 1e12:.3f} pH, k {found.k[0]:.4f}")
    if folded:
        assert mutual == pytest.approx(-grover_filaments(100, 20), rel=0.01)
    else:
        assert 0 < found.k[0] < 0.5


# the drawn spiral

def test_spiral_dc_against_greenhouse(kit, pick):
    layout, found = pick
    l_pad, l_rfo, mutual = figures.inductances(layout, kit)
    print(f"{found.halves.count} filaments, {found.halves.seconds:.1f} s for "
          f"{len(found.frequencies)} frequencies")
    print(f"DC: L {found.l_halves[0, 0] * 1e9:.4f} and {found.l_halves[0, 1] * 1e9:.4f} nH, "
          f"M {found.mutual[0] * 1e9:.4f} nH; Greenhouse L {l_pad * 1e9:.4f} and "
          f"{l_rfo * 1e9:.4f} nH, M {mutual * 1e9:.4f} nH")
    assert found.frequencies[0] == 0
    assert found.l_halves[0, 0] == pytest.approx(l_pad, rel=0.02)
    assert found.l_halves[0, 1] == pytest.approx(l_rfo, rel=0.02)
    assert found.mutual[0] == pytest.approx(mutual, rel=0.02)
    assert found.k[0] > 0


def test_doubling_the_filaments_moves_a_half_little(kit):
    layout = geometry.build(PICK, kit)
    coarse = filaments.solve(layout, kit, [F_Q])
    fine = filaments.solve(layout, kit, [F_Q], refine=math.sqrt(2))
    print(f"{coarse.halves.count} filaments: R {coarse.r_halves[0, 0]:.4f} ohm, L "
          f"{coarse.l_halves[0, 0] * 1e9:.4f} nH; {fine.halves.count}: R "
          f"{fine.r_halves[0, 0]:.4f} ohm, L {fine.l_halves[0, 0] * 1e9:.4f} nH")
    assert fine.halves.count >= 2 * coarse.halves.count
    assert fine.r_halves[0] == pytest.approx(coarse.r_halves[0], rel=0.02)
    assert fine.l_halves[0] == pytest.approx(coarse.l_halves[0], rel=0.02)


def test_halves_match_and_the_two_port_is_reciprocal(pick):
    _, found = pick
    at = list(found.frequencies).index(F_Q)
    z = found.halves.z
    r, l = found.r_halves[at], found.l_halves[at]
    print(f"{F_Q / 1e9:g} GHz: R {r[0]:.4f} and {r[1]:.4f} ohm, L {l[0] * 1e9:.4f} and "
          f"{l[1] * 1e9:.4f} nH, k {found.k[at]:.4f}")
    assert l[1] == pytest.approx(l[0], rel=0.01)
    assert np.abs(z[:, 0, 1] - z[:, 1, 0]).max() <= 1e-9 * np.abs(z[:, 0, 1]).max()


def test_odd_turns_give_equal_halves(kit):
    # Every crossing has one half below, so equal R needs an even count of crossings.
    spec = geometry.Spec(outer=200, width=8, spacing=3, turns=3, transition=17.76,
                         metal="met4+met5", transition_metal="met3", tap_width=17.76)
    found = filaments.solve(geometry.build(spec, kit), kit, [F_Q])
    r, l = found.r_halves[0], found.l_halves[0]
    print(f"3 turns: R {r[0]:.4f} and {r[1]:.4f} ohm, L {l[0] * 1e9:.4f} and "
          f"{l[1] * 1e9:.4f} nH")
    assert r[1] == pytest.approx(r[0], rel=0.01)
    assert l[1] == pytest.approx(l[0], rel=0.01)


def test_the_extra_dive_sets_the_halves_apart(kit, pick):
    layout, found = pick
    m3 = kit.metals["met3"]
    winding = geometry.sheet(kit, layout.winding)
    w, pitch, t = PICK.width, PICK.pitch, PICK.transition

    # weigh one dive (met3 row ends, column and two via3 arrays) against the winding's
    # row ends and jog with its two bends, since RFO dives at two crossings and PAD at one
    landing = next(item for item in layout.landings if item.name.startswith("crossing"))
    reach = w / 2 + PICK.spacing + (landing.box[2] - landing.box[0]) / 2
    below = (m3.sheet * (2 * reach / w + pitch / t)
             + 2 * kit.cuts["via3"].resistance / landing.counts["via3"])
    above = winding * ((2 * reach + pitch) / w - 2 * (1 - geometry.CORNER))
    difference = found.r_halves[0, 1] - found.r_halves[0, 0]
    print(f"RFO less PAD at DC: {difference * 1e3:.1f} mohm, one dive by hand "
          f"{(below - above) * 1e3:.1f} mohm")
    assert difference == pytest.approx(below - above, rel=0.1)


def test_lead_is_solved_apart(kit, pick):
    layout, found = pick
    m3 = kit.metals["met3"]
    inner = PICK.ring(PICK.turns - 1)
    squares = (inner + PICK.outer / 2 + geometry.LEAD) / PICK.tap - (1 - geometry.CORNER)
    landing = next(item for item in layout.landings if item.name == "centre tap")
    expected = m3.sheet * squares + kit.cuts["via3"].resistance / landing.counts["via3"]
    print(f"lead: R {found.r_lead[0]:.4f} ohm at DC (by hand {expected:.4f}), "
          f"L {found.l_lead[0] * 1e12:.1f} pH")
    assert found.r_lead[0] == pytest.approx(expected, rel=1e-6)
    assert found.l_lead[0] > 0


# garbled input

def test_garbled_input_fails(kit):
    good = geometry.Piece(("met5",), 1, 0.0, -100.0, 0.0, 10.0)
    rfo = path(geometry.Piece(("met5",), 1, 0.0, 100.0, 0.0, 10.0))
    lead = path(geometry.Joint({"via4": 4}), geometry.Piece(("met4",), 0, 0.0, 0.0, 30.0, 10.0))
    cases = [
        ("zero width", path(geometry.Piece(("met5",), 1, 0.0, -100.0, 0.0, 0.0)), lead,
         "width"),
        ("off axis", path(geometry.Piece(("met5",), 2, 0.0, -100.0, 0.0, 10.0)), lead, "axis"),
        ("unknown metal", path(geometry.Piece(("met9",), 1, 0.0, -100.0, 0.0, 10.0)), lead,
         "met9"),
        ("unknown cut", path(good), path(geometry.Joint({"via7": 4}), lead[1]), "via7"),
        ("cut joining neither stack", path(good), path(geometry.Joint({"via3": 4}), lead[1]),
         "via3 joins neither"),
        ("broken path", path(geometry.Piece(("met5",), 1, 0.0, -100.0, -10.0, 10.0),
                             geometry.Piece(("met5",), 1, 0.0, -5.0, 0.0, 10.0)), lead,
         "from where the piece before ends"),
    ]
    for name, pad, tap, word in cases:
        print(f"{name}: expect an error naming {word}")
        with pytest.raises(filaments.FilamentError, match=word):
            filaments.solve(hand_layout(pad, rfo, tap), kit, [0.0, F_Q])

    print("a bar of zero width")
    network = filaments.Network()
    with pytest.raises(filaments.FilamentError, match="width"):
        network.add_bar(filaments.Bar(0, 0.0, 5.0, 0.0, 1.0, 0.0, 10.0, 0.03), 0, 1)

    print("too many filaments")
    layout = geometry.build(PICK, kit)
    with pytest.raises(filaments.FilamentError, match=r"\d+ filaments exceed the limit of 3000"):
        filaments.solve(layout, kit, [F_Q], refine=4)

    print("a negative frequency")
    with pytest.raises(filaments.FilamentError, match="frequencies"):
        filaments.solve(hand_layout(path(good), rfo, lead), kit, [0.0, -F_Q])

    print("no drawn path")
    with pytest.raises(filaments.FilamentError, match="drawn current paths"):
        filaments.solve(SimpleNamespace(), kit, [F_Q])
