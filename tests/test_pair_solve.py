"""Transformer pair solve."""

import json
import math
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from coil import drawn, figures, filaments, geometry, greenhouse, kit as kitfile

ROOT = Path(__file__).resolve().parent.parent
SOLVED = ROOT / "build" / "coil" / "tcoil.json"
F_Q = 2.45e9
QUICK = (0.0, 1e9, F_Q)
REFINE = 0.5

# two square turns a winding on four rings, met4 and met5 stacked
WINDING = ("met4", "met5")
WIDTH = 8.0
SPACING = 2.0
RINGS = tuple(60.0 - ring * (WIDTH + SPACING) for ring in range(4))    # centre-line half-sizes
GAP = 10.0                  # pin centre lines at x = -GAP and x = GAP
LEAD = 5.0


@pytest.fixture(scope="module")
def kit():
    return kitfile.load()


def piece(stack, axis, offset, start, end, width=WIDTH):
    return geometry.Piece(tuple(stack), axis, float(offset), float(start), float(end),
                          float(width))


def moved(item, flip_x, flip_y):
    """A piece reflected about x = 0 (flip_x) and y = 0 (flip_y)."""
    across, along = (flip_y, flip_x) if item.axis == 0 else (flip_x, flip_y)
    return geometry.Piece(item.stack, item.axis, (-1 if across else 1) * item.offset + 0.0,
                          (-1 if along else 1) * item.start + 0.0,
                          (-1 if along else 1) * item.end + 0.0, item.width)


def traced(over):
    """P's PAD half with each crossing over or under as over(kind) says.

    The half climbs the left side on ring 0 below y = 0 and on ring 1 above, crosses its
    own RFO half at the top from ring 1 to ring 3, and comes down the right side on
    ring 3 and then ring 2 to its tap landing at the bottom of ring 2. N's crossings at
    y = 0 (kinds left and right) coincide with P's. A jog over runs on met5 alone and a
    jog under on met4 alone."""
    a0, a1, a2, a3 = RINGS

    def jog(kind, axis, offset, start, end):
        if over(kind):
            return piece(("met5",), axis, offset, start, end)
        return piece(("met4",), axis, offset, start, end)

    return [piece(WINDING, 1, -GAP, -a0 - WIDTH / 2 - LEAD, -a0),
            piece(WINDING, 0, -a0, -GAP, -a0),
            piece(WINDING, 1, -a0, -a0, 0.0),
            jog("left", 0, 0.0, -a0, -a1),
            piece(WINDING, 1, -a1, 0.0, a1),
            piece(WINDING, 0, a1, -a1, 0.0),
            jog("own", 1, 0.0, a1, a3),
            piece(WINDING, 0, a3, 0.0, a3),
            piece(WINDING, 1, a3, a3, 0.0),
            jog("right", 0, 0.0, a3, a2),
            piece(WINDING, 1, a2, 0.0, -a2),
            piece(WINDING, 0, -a2, a2, 0.0)]


def tap_lead(sign):
    """A met3 lead from the landing at (0, sign * ring 2) out past the outer ring."""
    return [geometry.Joint({"via3": 40}),
            piece(("met3",), 1, 0.0, sign * RINGS[2], sign * (RINGS[0] + WIDTH + LEAD), 8.0)]


def hand_pair(kit, turned=False):
    """P symmetric about x = 0 with its pins at the bottom, and N either P mirrored about
    y = 0 (pins on top, wound the other way) or P turned by half a turn.

    P holds ring 0 and ring 2 below y = 0 and ring 1 and ring 3 above, and N the others.
    PAD halves jog over at the left crossing and under at the right one, RFO halves the
    reverse, and N's halves the opposite of P's. Note that each winding's own crossing
    passes the other's tap landing, which the solve allows and a drawing would not."""
    p1 = traced(lambda kind: kind in ("left", "own"))
    p2 = [moved(item, True, False) for item in traced(lambda kind: kind == "left")]
    n1 = [moved(item, turned, True) for item in traced(lambda kind: kind in ("right",
                                                                                 "own"))]
    n2 = [moved(item, not turned, True) for item in traced(lambda kind: kind == "right")]
    spec = SimpleNamespace(width=WIDTH, spacing=SPACING, turns=2, metal="met4+met5",
                           transition_metal="met3", shield=None)
    return SimpleNamespace(spec=spec, winding=WINDING, transition=("met3",), over=WINDING,
                           halves=(p1, p2, n1, n2), leads=(tap_lead(-1), tap_lead(1)))


@pytest.fixture(scope="module")
def mirrored(kit):
    started = time.time()
    found = filaments.solve_pair(hand_pair(kit), kit, QUICK, refine=REFINE, check=False)
    print(f"mirrored pair: {found.halves.count} filaments, {time.time() - started:.1f} s")
    return found


@pytest.fixture(scope="module")
def turned(kit):
    started = time.time()
    found = filaments.solve_pair(hand_pair(kit, turned=True), kit, QUICK, refine=REFINE,
                                 check=False)
    print(f"turned pair: {found.halves.count} filaments, {time.time() - started:.1f} s")
    return found


def show(name, found):
    table = filaments.pair_figures(found)
    for at, frequency in enumerate(found.frequencies):
        l = found.inductance[at] * 1e9
        print(f"{name} at {frequency / 1e9:g} GHz: L_P1 {l[0, 0]:.4f} nH, M_P1P2 "
              f"{l[0, 1]:.4f}, M_P1N1 {l[0, 2]:.4f}, M_P1N2 {l[0, 3]:.4f}; L_d "
              f"{table.l_d[at] * 1e9:.4f} k_d {table.k_d[at]:.4f}, L_c {table.l_c[at] * 1e9:.4f}"
              f" k_c {table.k_c[at]:.4f}, R_d {table.r_d[at]:.4f} ohm, Q_d {table.q_d[at]:.3f}")


# the solve

def test_halves_of_p_and_n_agree(mirrored):
    show("mirrored", mirrored)
    for at, frequency in enumerate(mirrored.frequencies):
        r, l = mirrored.r_halves[at], mirrored.l_halves[at]
        print(f"{frequency / 1e9:g} GHz: R {np.round(r, 4)} ohm, L {np.round(l * 1e9, 4)} nH")
        for values in (r, l):
            assert values[2] == pytest.approx(values[0], rel=0.01)
            assert values[3] == pytest.approx(values[1], rel=0.01)

        # RFO halves dive at two crossings and PAD halves at one
        assert l[1] == pytest.approx(l[0], rel=0.01)
        assert r[1] > r[0] and r[3] > r[2]


def test_matrices_are_symmetric_and_positive_definite(mirrored, turned):
    for name, found in (("mirrored", mirrored), ("turned", turned)):
        for at, frequency in enumerate(found.frequencies):
            for kind, matrix in (("L", found.inductance[at]), ("R", found.resistance[at])):
                lowest = np.linalg.eigvalsh(0.5 * (matrix + matrix.T)).min()
                skew = np.abs(matrix - matrix.T).max() / np.abs(matrix).max()
                print(f"{name} {kind} at {frequency / 1e9:g} GHz: least eigenvalue "
                      f"{lowest:.3e}, asymmetry {skew:.1e}")
                assert skew < 1e-9
                assert lowest > 0


def test_dc_against_greenhouse(kit, mirrored):
    layout = hand_pair(kit)
    expected = figures.pair_inductances(layout, kit)
    found = mirrored.inductance[0]
    print("filaments at DC, nH:\n", np.round(found * 1e9, 4))
    print("Greenhouse, nH:\n", np.round(expected * 1e9, 4))
    assert mirrored.frequencies[0] == 0
    np.testing.assert_allclose(found, expected, rtol=0.02)


def test_mirrored_windings_aid_for_differential_current(mirrored):
    l = mirrored.inductance
    table = filaments.pair_figures(mirrored)
    for at in range(len(mirrored.frequencies)):
        assert l[at, 0, 2] < 0 and l[at, 0, 3] < 0
        assert table.l_d[at] > l[at, 0, 0] > table.l_c[at]
        assert table.k_d[at] > table.k_c[at]
    filaments.check_pair(mirrored)
    print("the sign check passes")


def test_turned_windings_fail_the_sign_check(kit, turned):
    show("turned", turned)
    l = turned.inductance
    assert np.all(l[:, 0, 2] > 0) and np.all(l[:, 0, 3] > 0)
    with pytest.raises(filaments.FilamentError, match="aid for current from PAD to RFO"):
        filaments.check_pair(turned)
    print("the solve itself refuses the turned pair")
    with pytest.raises(filaments.FilamentError, match="oppose for differential current"):
        filaments.solve_pair(hand_pair(kit, turned=True), kit, (0.0, F_Q), refine=REFINE)


def test_the_spiral_solve_is_unchanged(kit):
    if not SOLVED.exists():
        pytest.fail(f"{SOLVED.relative_to(ROOT)} is missing; run make coil first")
    recorded = json.loads(SOLVED.read_text())
    spec = drawn.read_chosen()
    if recorded["spec"] != {key: getattr(spec, key) for key in drawn.spec_keys(spec)}:
        pytest.fail(f"{SOLVED.relative_to(ROOT)} is not the solve of coil/tcoil.toml")

    # mesh for the highest frequency make coil solves, as it does
    layout = geometry.build(spec, kit)
    started = time.time()
    found = filaments.solve(layout, kit, (0.0,), mesh_frequency=max(drawn.FREQUENCIES))
    print(f"spiral at DC in {time.time() - started:.1f} s: L {found.l_halves[0] * 1e9} nH, "
          f"k {found.k[0]:.5f}; recorded {recorded['l_half_nh']['dc']} nH, k "
          f"{recorded['k']['dc']:.5f}")
    np.testing.assert_allclose(found.l_halves[0] * 1e9, recorded["l_half_nh"]["dc"], rtol=1e-3)
    np.testing.assert_allclose(found.r_halves[0], recorded["r_half_ohm"]["dc"], rtol=1e-3)
    assert found.k[0] == pytest.approx(recorded["k"]["dc"], rel=1e-3)


# figures and the sign check on known matrices

def known(mutuals, frequencies=(0.0, F_Q)):
    """A solution whose L and R matrices are given: L_P1 1 nH, M_P1P2 0.4 nH, and
    M_P1N1 and M_P1N2 at each frequency; R 2 ohm, 0.1 ohm between halves of a winding,
    and -0.05 and 0.02 ohm to N1 and N2."""
    count = len(frequencies)
    inductance = np.zeros((count, 4, 4))
    resistance = np.zeros((count, 4, 4))
    for at, (m_n1, m_n2) in enumerate(mutuals):
        block = np.array([[1.0, 0.4], [0.4, 1.0]])
        cross = np.array([[m_n1, m_n2], [m_n2, m_n1]])
        inductance[at] = np.block([[block, cross], [cross.T, block]]) * 1e-9
        loss = np.array([[2.0, 0.1], [0.1, 2.0]])
        cross = np.array([[-0.05, 0.02], [0.02, -0.05]])
        resistance[at] = np.block([[loss, cross], [cross.T, loss]])
    return filaments.PairSolution(
        frequencies=np.asarray(frequencies, dtype=float),
        r_halves=np.diagonal(resistance, axis1=1, axis2=2).copy(),
        l_halves=np.diagonal(inductance, axis1=1, axis2=2).copy(), resistance=resistance,
        inductance=inductance, r_leads=np.zeros((count, 2)), l_leads=np.zeros((count, 2)),
        halves=None, leads=())


def test_figures_by_hand():
    table = filaments.pair_figures(known([(-0.3, -0.1), (-0.3, -0.1)]))
    omega = 2 * math.pi * F_Q
    r_d = 2.0 + 0.05 + 0.1 - 0.02
    r_c = 2.0 - 0.05 + 0.1 + 0.02
    print(f"L_d {table.l_d[1] * 1e9:.3f} nH, k_d {table.k_d[1]:.4f}, R_d {table.r_d[1]:.3f} "
          f"ohm, Q_d {table.q_d[1]:.3f}; L_c {table.l_c[1] * 1e9:.3f} nH, k_c "
          f"{table.k_c[1]:.4f}, Q_c {table.q_c[1]:.3f}")
    assert table.l_d[1] == pytest.approx(1.3e-9)
    assert table.m_d[1] == pytest.approx(0.5e-9)
    assert table.k_d[1] == pytest.approx(0.5 / 1.3)
    assert table.l_c[1] == pytest.approx(0.7e-9)
    assert table.k_c[1] == pytest.approx(0.3 / 0.7)
    assert table.r_d[1] == pytest.approx(r_d)
    assert table.q_d[1] == pytest.approx(omega * 1.3e-9 / r_d)
    assert table.r_c[1] == pytest.approx(r_c)
    assert table.q_halves[1] == pytest.approx(np.full(4, omega * 1e-9 / 2.1))
    assert table.q_d[0] == 0.0


@pytest.mark.parametrize("mutuals, word", [
    ([(-0.3, 0.1), (-0.3, 0.1)], "at DC the windings aid"),
    ([(0.1, -0.3), (0.1, -0.3)], "at DC the windings aid"),
    ([(-0.3, -0.1), (-0.3, 0.1)], "at 2.45 GHz the windings aid"),
    ([(-0.3, 0.1), (-0.3, -0.1)], "at DC the windings aid"),
])
def test_sign_check_takes_each_mutual_at_each_frequency(mutuals, word):
    print(f"M_P1N1 and M_P1N2 at DC and 2.45 GHz {mutuals} nH: expect '{word}'")
    with pytest.raises(filaments.FilamentError, match=word):
        filaments.check_pair(known(mutuals))


def test_sign_check_needs_both_frequencies():
    print("a solve without 2.45 GHz can't be checked")
    with pytest.raises(filaments.FilamentError, match="lacks"):
        filaments.check_pair(known([(-0.3, -0.1), (-0.3, -0.1)], (0.0, 1e9)))
    print("a solve without DC can't be checked")
    with pytest.raises(filaments.FilamentError, match="lacks"):
        filaments.check_pair(known([(-0.3, -0.1), (-0.3, -0.1)], (1e9, F_Q)))


def test_garbled_pair_fails(kit):
    layout = hand_pair(kit)
    cases = [
        ("three halves", SimpleNamespace(halves=layout.halves[:3], leads=layout.leads),
         "four halves"),
        ("one lead", SimpleNamespace(halves=layout.halves, leads=layout.leads[:1]),
         "two leads"),
        ("N's RFO half on P's landing",
         SimpleNamespace(halves=layout.halves[:3] + (layout.halves[1],), leads=layout.leads),
         "N halves end"),
        ("a lead without its joint",
         SimpleNamespace(halves=layout.halves, leads=(layout.leads[0], layout.leads[1][1:])),
         "N tap lead does not begin"),
    ]
    for name, garbled, word in cases:
        print(f"{name}: expect an error naming '{word}'")
        with pytest.raises(filaments.FilamentError, match=word):
            filaments.solve_pair(garbled, kit, (0.0,), refine=REFINE, check=False)


# capacitances from known boxes

def boxed_pair(shield=None, extra=()):
    """P on met5 from x = 0 to 20 with its landing at x = 10, N on met5 2 um above it, and
    N's tap lead on met4 crossing under P from x = 8 to 12. A VSS box lies apart."""
    met5, met4 = ("met5",), ("met4",)
    rects = [("met5", 0.0, 0.0, 20.0, 4.0), ("met5", 0.0, 6.0, 20.0, 10.0),
             ("met4", 8.0, -5.0, 12.0, 2.0), ("met1", -30.0, -30.0, -25.0, -25.0)]
    nets = ["P", "N", "N", "VSS"]
    for metal, net, box in extra:
        rects.append((metal, *box))
        nets.append(net)
    halves = ([piece(met5, 0, 2.0, 0.0, 10.0, 4.0)], [piece(met5, 0, 2.0, 20.0, 10.0, 4.0)],
              [piece(met5, 0, 8.0, 0.0, 10.0, 4.0)], [piece(met5, 0, 8.0, 20.0, 10.0, 4.0)])
    leads = ([geometry.Joint({"via4": 4}), piece(met4, 1, 10.0, 2.0, 30.0, 4.0)],
             [geometry.Joint({"via4": 4}), piece(met4, 1, 10.0, 8.0, -5.0, 4.0)])
    return SimpleNamespace(spec=SimpleNamespace(shield=shield), rects=rects, nets=nets,
                           halves=halves, leads=leads)


@pytest.mark.parametrize("shield", [None, "poly"])
def test_pair_capacitances_by_hand(kit, shield):
    found = figures.pair_capacitances(boxed_pair(shield), kit)
    met4, met5 = kit.metals["met4"], kit.metals["met5"]
    if shield:
        plate = kit.shields[shield]
        area4, area5, fringe4, fringe5 = (plate.overlap["met4"], plate.overlap["met5"],
                                          plate.fringe["met4"], plate.fringe["met5"])
    else:
        area4, area5, fringe4, fringe5 = (met4.area_cap, met5.area_cap, met4.fringe_cap,
                                          met5.fringe_cap)

    # P gives up 8 um^2 to N's lead below it, and its outline is 44 um
    ground_p = 72 * area5 + 44 * fringe5
    ground_n = 80 * area5 + 48 * fringe5
    lead_n = 28 * area4 + 14 * fringe4

    # the overlap lies at places 0.4 to 0.6 along P, on N's CT; the sidewall runs the
    # whole length of both at equal places
    overlap = kit.overlap[("met5", "met4")] * 8
    side = met5.sidewall_cap * 20 / (2 + met5.sidewall_offset)
    between = side * np.array([[1 / 6, 1 / 12, 0], [1 / 12, 1 / 3, 1 / 12], [0, 1 / 12, 1 / 6]])
    between[:, 1] += overlap * np.array([0.05, 0.9, 0.05])

    print(f"{shield or 'no'} shield: ground P {sum(found.ground['P']) * 1e15:.3f} fF (by hand "
          f"{ground_p * 1e15:.3f}), N {sum(found.ground['N']) * 1e15:.3f} ({ground_n * 1e15:.3f}),"
          f" N's lead {found.lead['N'] * 1e15:.3f} ({lead_n * 1e15:.3f})")
    print("P by N, fF:\n", np.round(found.between * 1e15, 4), "\nby hand:\n",
          np.round(between * 1e15, 4))
    assert sum(found.ground["P"]) == pytest.approx(ground_p, rel=1e-9)
    assert sum(found.ground["N"]) == pytest.approx(ground_n, rel=1e-9)
    assert found.ground["P"] == pytest.approx(tuple(ground_p * share for share in
                                                    (0.25, 0.5, 0.25)), rel=1e-9)
    assert found.lead["N"] == pytest.approx(lead_n, rel=1e-9)
    assert found.lead["P"] == 0.0
    assert found.between.sum() == pytest.approx(side + overlap, rel=1e-9)
    np.testing.assert_allclose(found.between, between, rtol=0.01, atol=1e-4 * between.max())
    assert found.bridge == {"P": 0.0, "N": 0.0}


def test_pair_capacitances_bridge_a_winding_across_its_turns(kit):
    # a second P box 3 um below P, on the far end of P's RFO half
    layout = boxed_pair(extra=[("met5", "P", (0.0, -7.0, 20.0, -3.0))])
    layout.halves = (layout.halves[0], layout.halves[1] + [piece(("met5",), 1, 10.0, 2.0, -5.0,
                                                                 4.0)])
    print("P's turns 3 um apart on met5")
    found = figures.pair_capacitances(layout, kit)
    print(f"bridge P {found.bridge['P'] * 1e15:.4f} fF, N {found.bridge['N'] * 1e15:.4f} fF")
    assert found.bridge["P"] > 0 and found.bridge["N"] == 0.0


def test_garbled_boxes_fail(kit):
    cases = [
        ("P over N on met5", [("met5", "P", (0.0, 5.0, 20.0, 7.0))], "overlap on met5"),
        ("P touching N on met5", [("met5", "P", (0.0, 4.0, 20.0, 6.0))], "touch on met5"),
        ("an unknown net", [("met5", "Q", (40.0, 0.0, 50.0, 4.0))], "'Q'"),
    ]
    for name, extra, word in cases:
        print(f"{name}: expect an error naming {word}")
        with pytest.raises(ValueError, match=word):
            figures.pair_capacitances(boxed_pair(extra=extra), kit)
    print("a box without its net")
    layout = boxed_pair()
    layout.nets = layout.nets[:-1]
    with pytest.raises(ValueError, match="3 nets for 4 boxes"):
        figures.pair_capacitances(layout, kit)
