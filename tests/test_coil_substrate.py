"""Substrate loss under the coil against limits and independent routes."""

import math

import numpy as np
import pytest
from scipy import integrate

from coil import geometry, kit, spiral, substrate
from coil.substrate import SubstrateError

OMEGA = 2 * math.pi * 2.45e9
MU0 = 4e-7 * math.pi
C_OX = 280e-15
RADIUS = 100.0
DISC = (math.pi * RADIUS ** 2, 2 * math.pi * RADIUS)
DRAWN = dict(outer=161.3, width=8, spacing=3, turns=4, transition=17.76, metal="met4+met5",
             transition_metal="met3", tap_width=17.76, tc=3.9e-3, frequency=2.45e9)


@pytest.fixture(scope="module")
def drawn():
    report = spiral(**DRAWN)
    return report, geometry.build(report.spec, kit.load())


def total_admittance(network):
    return complex(network.admittance().sum())


# shunt network against hand figures and its limits

def test_disc_silicon_by_hand():
    # rho / (4 a) = 0.01 ohm m / 400 um = 25 ohm, eps_si 4 a = 41.44 fF
    network = substrate.shunt(C_OX, 1.0, *DISC)
    print(f"R_si at PAD {network.r_si[0]:.2f} ohm, C_si {network.c_si[0] * 1e15:.3f} fF")
    assert network.r_si == pytest.approx((100.0, 50.0, 100.0), rel=1e-9)
    assert sum(network.c_si) == pytest.approx(41.44e-15, rel=1e-3)
    assert network.c_ox == pytest.approx((70e-15, 140e-15, 70e-15), rel=1e-12)
    for resistance, capacitance in zip(network.r_si, network.c_si):
        assert resistance * capacitance == pytest.approx(0.01 * substrate.EPS_SI, rel=1e-12)


def test_limits_and_peak():
    _, c_si = substrate.silicon(1.0, *DISC)
    peak = OMEGA * C_OX ** 2 / (2 * (C_OX + c_si))

    print("high resistivity: C_ox in series with C_si")
    high = total_admittance(substrate.shunt(C_OX, 1e9, *DISC))
    assert high.real < 1e-6 * peak
    assert high.imag == pytest.approx(OMEGA * C_OX * c_si / (C_OX + c_si), rel=1e-6)

    print("low resistivity: C_ox alone")
    low = total_admittance(substrate.shunt(C_OX, 1e-9, *DISC))
    assert low.real < 1e-6 * peak
    assert low.imag == pytest.approx(OMEGA * C_OX, rel=1e-6)

    print("peak where R_si = 1 / (omega (C_ox + C_si)), within 1%")
    rhos = np.geomspace(1e-2, 1e3, 4001)
    costs = [substrate.shunt(C_OX, rho, *DISC).conductance() for rho in rhos]
    best = int(np.argmax(costs))
    assert 0 < best < len(rhos) - 1
    r_si, _ = substrate.silicon(rhos[best], *DISC)
    print(f"peak {costs[best] * 1e3:.4f} mS at R_si {r_si:.1f} ohm")
    assert r_si == pytest.approx(1 / (OMEGA * (C_OX + c_si)), rel=0.01)
    assert costs[best] == pytest.approx(peak, rel=1e-4)


# worst over the range

def test_worst_beats_the_grid_in_both_orders():
    for bounds in ((1.0, 20.0), (20.0, 1.0)):
        network = substrate.worst(C_OX, *DISC, rho_range=bounds)
        cost = network.conductance()
        grid = [substrate.shunt(C_OX, rho, *DISC).conductance()
                for rho in substrate.grid(bounds)]
        print(f"range {bounds}: worst {network.rho:.3f} ohm cm, {cost * 1e3:.4f} mS")
        assert cost >= max(grid)
        assert cost >= substrate.shunt(C_OX, 1.0, *DISC).conductance()
        assert cost >= substrate.shunt(C_OX, 20.0, *DISC).conductance()

        # the peak lies inside, where R_si = 1 / (omega (C_ox + C_si))
        _, c_si = substrate.silicon(1.0, *DISC)
        rho = 4 * RADIUS * 1e-6 / (OMEGA * (C_OX + c_si)) * 100
        assert network.rho == pytest.approx(rho, rel=1e-4)


def test_worst_at_an_end_when_the_peak_lies_outside():
    for bounds, end in (((1.0, 3.0), 3.0), ((3.0, 1.0), 3.0), ((30.0, 50.0), 30.0),
                        ((50.0, 30.0), 30.0)):
        network = substrate.worst(C_OX, *DISC, rho_range=bounds)
        print(f"range {bounds}: worst {network.rho:.4f} ohm cm")
        assert network.rho == pytest.approx(end, rel=1e-9)


# Q of a half

def test_q_never_above_metal_q(drawn):
    report, _ = drawn
    outer = report.spec.outer
    metal = substrate.half_q(report.r_dc_27, report.l_half)
    assert metal == pytest.approx(OMEGA * report.l_half / report.r_dc_27, rel=1e-12)
    for rho in substrate.grid():
        network = substrate.shunt(report.c_sub, rho, outer ** 2, 4 * outer)
        assert substrate.half_q(report.r_dc_27, report.l_half, network) < metal
    print(f"metal-only Q {metal:.3f}, every grid point below it")


def test_q_against_yue_wong_closed_form():
    # Q = (wL/R) Rp / (Rp + ((wL/R)^2 + 1) R) (1 - R^2 Cp / L - w^2 L Cp), Cp and Rp
    # the parallel form of the PAD branch
    resistance, inductance = 2.0, 0.8e-9
    network = substrate.shunt(C_OX, 7.0, *DISC)
    branch = complex(network.admittance()[0])
    r_p, c_p = 1 / branch.real, branch.imag / OMEGA
    ratio = OMEGA * inductance / resistance
    by_hand = (ratio * r_p / (r_p + (ratio ** 2 + 1) * resistance)
               * (1 - resistance ** 2 * c_p / inductance - OMEGA ** 2 * inductance * c_p))
    found = substrate.half_q(resistance, inductance, network)
    print(f"Q {found:.4f}, {by_hand:.4f} by Yue and Wong's form")
    assert found == pytest.approx(by_hand, rel=1e-9)


# eddy loss

def test_straight_piece_potential_against_quadrature():
    pieces = np.array([[0, 3.0, -40.0, 60.0], [1, -5.0, 20.0, -30.0]])
    point = (7.0, -11.0, -4.0)
    a_x, a_y = substrate.vector_potential(pieces, 5.0, *point)

    def inverse(s, axis, offset):
        x, y, z = point
        dx, dy = (s - x, offset - y) if axis == 0 else (offset - x, s - y)
        return 1 / math.sqrt(dx * dx + dy * dy + (5.0 - z) ** 2)

    along_x = integrate.quad(inverse, -40.0, 60.0, args=(0, 3.0))[0]
    along_y = -integrate.quad(inverse, -30.0, 20.0, args=(1, -5.0))[0]
    print(f"A_x {a_x:.5e}, A_y {a_y:.5e} T m a A")
    assert a_x == pytest.approx(MU0 / (4 * math.pi) * along_x, rel=1e-9)
    assert a_y == pytest.approx(MU0 / (4 * math.pi) * along_y, rel=1e-9)


def test_go_and_return_pair_against_plane_integral():
    # long pair 20 um apart, 5 um over the silicon; per length A = mu0 I / 2 pi ln(r2 / r1)
    half, apart, height = 50000.0, 20.0, 5.0
    pieces = np.array([[0, apart / 2, -half, half], [0, -apart / 2, half, -half]])
    box = (-50.0, 50.0, -150.0, 150.0, 150.0)
    found = substrate.field_integral(pieces, height, box)

    def squared(depth, y):
        up = (height + depth) ** 2
        ratio = ((y + apart / 2) ** 2 + up) / ((y - apart / 2) ** 2 + up)
        return (MU0 / (4 * math.pi) * math.log(ratio)) ** 2

    plane = integrate.dblquad(squared, -150.0, 150.0, 0.0, 150.0, epsabs=0, epsrel=1e-8)[0]
    by_plane = plane * 100.0 * 1e-18
    print(f"integral of |A|^2 {found:.5e}, {by_plane:.5e} from the plane")
    assert found == pytest.approx(by_plane, rel=0.05)

    print("doubling sigma doubles the power, doubling the current quadruples it")
    base = substrate.eddy_loss(pieces, height, 2.0, box)
    assert substrate.eddy_loss(pieces, height, 1.0, box) == pytest.approx(2 * base, rel=1e-12)
    assert substrate.eddy_loss(pieces, height, 2.0, box, current=2.0) == pytest.approx(
        4 * base, rel=1e-12)
    sigma = 1 / 0.02
    assert base == pytest.approx(0.5 * sigma * OMEGA ** 2 * found, rel=1e-9)


def test_eddy_settled_when_the_box_doubles(drawn):
    report, layout = drawn
    base = substrate.eddy(layout, 1.0)
    double = substrate.eddy(layout, 1.0, extent=2 * substrate.EXTENT)
    print(f"R_eddy {base.r_eddy * 1e3:.3f} mohm, {double.r_eddy * 1e3:.3f} mohm in twice the "
          f"box, {base.power_box * 2e3:.3f} mohm inside the box alone")
    assert double.r_eddy == pytest.approx(base.r_eddy, rel=0.01)
    assert base.r_half == pytest.approx(base.r_eddy / 2, rel=1e-12)
    assert base.r_eddy == pytest.approx(2 * base.power, rel=1e-12)


def test_skin_depth_large_against_the_coil(drawn):
    # sqrt(2 rho / (omega mu0)) at 1 ohm cm and 2.45 GHz: 1.0168 mm by hand
    report, layout = drawn
    assert substrate.skin_depth(1.0) == pytest.approx(1.0168e-3, rel=1e-4)
    for rho in substrate.grid():
        assert substrate.skin_depth(rho) > substrate.SKIN_MARGIN * report.spec.outer * 1e-6
    print(f"least skin depth {substrate.skin_depth(1.0) * 1e6:.0f} um "
          f"against a {report.spec.outer} um coil")
    with pytest.raises(SubstrateError) as caught:
        substrate.eddy(layout, 0.01)
    assert caught.value.parameter == "rho"


# patterned ground shield

def test_shield_rows_from_the_kit():
    shields = kit.load().shields
    print("met4 over poly 10.01 aF/um^2 and 38.11 aF/um, over met1 15.03 aF/um^2")
    assert shields["poly"].overlap["met4"] == pytest.approx(10.01e-18)
    assert shields["poly"].fringe["met4"] == pytest.approx(38.11e-18)
    assert shields["met1"].overlap["met4"] == pytest.approx(15.03e-18)
    assert shields["poly"].sheet == pytest.approx(48.2)
    assert shields["met1"].sheet == pytest.approx(0.125)


def test_strip_resistance_against_a_strip_sum():
    sheet, outer, band, strip, slot = 48.2, 160.0, 40.0, 2.0, 0.5
    pitch = strip + slot
    places = np.arange(-outer / 2 + pitch / 2, outer / 2, pitch)
    covered = np.minimum(band, outer / 2 - np.abs(places))
    shares = covered / covered.sum()
    triangle = np.sum(shares ** 2 * sheet * covered / (3 * strip))
    found = substrate.strip_resistance(sheet, outer, band, strip, slot)
    print(f"shield {found:.4f} ohm, {triangle / 4:.4f} ohm by the strip sum")
    assert found == pytest.approx(triangle / 4, rel=0.02)

    # a band over the whole footprint: sheet (strip + slot) / (6 strip) a triangle
    whole = substrate.strip_resistance(sheet, outer, outer / 2, strip, slot)
    assert whole == pytest.approx(sheet * pitch / (6 * strip) / 4, rel=1e-12)


def strip_sum(sheet, strip, margin, covered):
    """Four triangles of strips sharing current by covered length, each strip carrying its
    share over margin and taking it in evenly over its covered length."""
    shares = covered / covered.sum()
    return np.sum(shares ** 2 * sheet * (margin + covered / 3) / strip) / 4


def test_strip_resistance_with_a_margin_against_a_strip_sum():
    sheet, outer, band, strip, slot, margin = 48.2, 160.0, 40.0, 2.0, 0.5, 5.0
    places = np.arange(-outer / 2 + (strip + slot) / 2, outer / 2, strip + slot)
    covered = np.minimum(band, outer / 2 - np.abs(places))
    found = substrate.strip_resistance(sheet, outer, band, strip, slot, margin)
    by_sum = strip_sum(sheet, strip, margin, covered)
    print(f"shield {found:.4f} ohm, {by_sum:.4f} ohm by the strip sum")
    assert found == pytest.approx(by_sum, rel=0.02)

    # the margin alone: sheet (strip + slot) / strip margin (outer - 4 band / 3) / (outer - band)^2
    without = substrate.strip_resistance(sheet, outer, band, strip, slot)
    by_hand = 48.2 * 1.25 * 5.0 * (160 - 160 / 3) / 120 ** 2 / 4
    assert found - without == pytest.approx(by_hand, rel=1e-12)
    with pytest.raises(SubstrateError) as caught:
        substrate.strip_resistance(sheet, outer, band, strip, slot, -1.0)
    assert caught.value.parameter == "margin"


def test_strip_resistance_against_the_drawn_strips():
    spec = geometry.Spec(outer=162.4, width=9, spacing=1.6, turns=4, transition=17.76,
                         metal="met4+met5", transition_metal="met3", tap_width=17.76,
                         shield="poly")
    layout = geometry.build(spec)
    pattern = layout.shield
    band = (spec.outer - spec.opening) / 2

    # covered length of each bottom strip: under the winding's band, to the strip's end
    covered = []
    for triangle, (x0, y0, x1, y1) in pattern.strips:
        if triangle == "bottom":
            under = min(y1, -spec.outer / 2 + band) - (-spec.outer / 2)
            covered.append(max(min(under, band), 0.0))
    covered = np.array(covered)
    by_sum = strip_sum(48.2, pattern.strip, pattern.margin, covered[covered > 0])
    found = substrate.strip_resistance(48.2, spec.outer, band, margin=pattern.margin)
    print(f"{len(covered)} strips a triangle, {found:.4f} ohm, {by_sum:.4f} ohm over the "
          f"drawn strips")
    assert found == pytest.approx(by_sum, rel=0.03)


def test_ring_resistance_by_hand():
    # met1 alone, 8 (100 + 2.5) - 0.5 um round the middle of a 5 um ring:
    # 0.125 x 819.5 / 5 / 12 = 1.7073 ohm
    assert substrate.ring_resistance([0.125], 100.0, 5.0, 0.5) == pytest.approx(1.70729, rel=1e-4)
    both = substrate.ring_resistance([0.125, 0.125], 100.0, 5.0, 0.5)
    assert both == pytest.approx(1.70729 / 2, rel=1e-4)
    with pytest.raises(SubstrateError) as caught:
        substrate.ring_resistance([0.125], 100.0, 0.0, 0.5)
    assert caught.value.parameter == "width"


def test_drawn_shield_network():
    values = dict(outer=162.4, width=9, spacing=1.6, turns=4, transition=17.76,
                  metal="met4+met5", transition_metal="met3", tap_width=17.76)
    plain = geometry.build(geometry.Spec(**values))
    layout = geometry.build(geometry.Spec(**values, shield="poly"))
    drawn_network = substrate.shield(layout)
    estimate = substrate.shield(plain)
    print(f"drawn: {drawn_network.elements()}")
    assert drawn_network.drawn and not estimate.drawn
    assert drawn_network.footprint == pytest.approx(2 * layout.shield.inner)
    assert (drawn_network.strip, drawn_network.slot) == (2.0, 0.5)
    assert drawn_network.r_strip == pytest.approx(estimate.r_strip, rel=1e-12)
    assert drawn_network.r_ring == pytest.approx(estimate.r_ring, rel=1e-12)
    assert drawn_network.c_ox == pytest.approx(estimate.c_ox, rel=1e-12)
    assert drawn_network.r_ring[1] == pytest.approx(drawn_network.r_ring[0] / 2, rel=1e-12)

    # a strip or layer other than the drawn one
    with pytest.raises(SubstrateError) as caught:
        substrate.shield(layout, strip=3.0)
    assert caught.value.parameter == "strip"
    with pytest.raises(SubstrateError) as caught:
        substrate.shield(layout, "met1")
    assert caught.value.parameter == "layer"

    # a wider strip lowers the estimate for a spiral drawn without one
    wide = substrate.shield(plain, strip=4.0)
    assert wide.r_strip[0] < estimate.r_strip[0]


def test_shield_cuts_the_loss(drawn):
    report, layout = drawn
    outer = report.spec.outer
    bare = substrate.worst(report.c_sub, outer ** 2, 4 * outer)
    for layer in ("poly", "met1"):
        guard = substrate.shield(layout, layer)
        print(f"{layer} shield {sum(guard.c_ox) * 1e15:.1f} fF, "
              f"{guard.conductance() * 1e6:.2f} uS against {bare.conductance() * 1e6:.1f} uS")
        assert sum(guard.c_ox) > report.c_sub
        assert guard.conductance() < 0.1 * bare.conductance()
        assert guard.r_strip[1] == pytest.approx(guard.r_strip[0] / 2, rel=1e-12)
    with pytest.raises(SubstrateError) as caught:
        substrate.shield(layout, "met2")
    assert caught.value.parameter == "layer"


# garbled input

@pytest.mark.parametrize("arguments, parameter", [
    ((C_OX, 5.0, 0.0, 100.0), "area"),
    ((C_OX, 5.0, -400.0, 100.0), "area"),
    ((float("nan"), 5.0, *DISC), "c_ox"),
    ((C_OX, float("nan"), *DISC), "rho"),
    ((C_OX, 5.0, DISC[0], 10.0), "outline"),
    ((C_OX, 5.0, 1e4, 4e3), "outline"),
])
def test_garbled_shunt_input_fails(arguments, parameter):
    with pytest.raises(SubstrateError) as caught:
        substrate.shunt(*arguments)
    print(caught.value)
    assert caught.value.parameter == parameter
    assert parameter in str(caught.value)


@pytest.mark.parametrize("bounds", [(0.0, 20.0), (1.0, -20.0), (-1.0, 20.0)])
def test_garbled_range_fails(bounds):
    with pytest.raises(SubstrateError) as caught:
        substrate.worst(C_OX, *DISC, rho_range=bounds)
    print(caught.value)
    assert caught.value.parameter == "rho_range"


def test_garbled_half_fails():
    with pytest.raises(SubstrateError) as caught:
        substrate.half_q(0.0, 1e-9)
    assert caught.value.parameter == "r_half"
    with pytest.raises(SubstrateError) as caught:
        substrate.half_q(2.0, float("nan"))
    assert caught.value.parameter == "l_half"


def test_shield_rows_read_from_an_extract_section(tmp_path):
    print("nominal rows kept, a corner variant's dropped")
    tech = tmp_path / "small.tech"
    tech.write_text("extract\n variants ()\n"
                    " height allm4 4.0211 0.845\n"
                    " resist (allpolynonres)/active 48200\n"
                    " defaultoverlap allm4 metal4 allpolynonres active 10.01\n"
                    " defaultsideoverlap allm4 metal4 allm1 metal1 42.56\n"
                    " variants (hrlc)\n"
                    " defaultoverlap allm4 metal4 allpolynonres active 99\n"
                    "end\n")
    values = kit.magic_extract(tech)
    assert values["height"]["met4"] == pytest.approx((4.0211, 0.845))
    assert values["shield_resist"]["poly"] == pytest.approx(48.2)
    assert values["shield_overlap"][("met4", "poly")] == pytest.approx(10.01e-18)
    assert values["shield_fringe"][("met4", "met1")] == pytest.approx(42.56e-18)
