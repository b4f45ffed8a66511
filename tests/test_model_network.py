"""Pad model network."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import network as nw  # noqa: E402
from model.coilfile import COIL  # noqa: E402
from model.predict import bond_values, coil_values, response  # noqa: E402
from spice import coil_admittances  # noqa: E402

F0 = 1e9
C_UNIT = 1 / (2 * math.pi * F0 * 50)  # 50 ohm of reactance at F0


# RC ladders with S-parameters worked out by hand

def test_one_section_ladder():
    # series 50 ohm, then 50 ohm of shunt reactance at port 2:
    # normalised y = [[1, -1], [-1, 1 + j]], and S = (1 - y)(1 + y)^-1
    y = nw.between(1 / 50, 0, 1, nodes=2) + nw.to_ground(0, nw.capacitor(F0, C_UNIT))
    s = nw.s_from_y(y)
    print("one section:", np.round(s, 4).tolist())
    assert s[0, 0] == pytest.approx((3 - 2j) / 13, abs=1e-12)
    assert s[1, 0] == pytest.approx((6 - 4j) / 13, abs=1e-12)
    assert s[0, 1] == pytest.approx((6 - 4j) / 13, abs=1e-12)
    assert s[1, 1] == pytest.approx((-1 - 8j) / 13, abs=1e-12)


def test_two_section_ladder_through_its_middle_node():
    # 50 ohm, shunt 50 ohm reactance, 50 ohm: Zin = 50 (1.4 - 0.8j), and every
    # entry of S comes to (1 - j) / 4
    y = (nw.between(1 / 50, 0, 1) + nw.between(1 / 50, 1, 2)
         + nw.to_ground(0, nw.capacitor(F0, C_UNIT), 0))
    s = nw.s_from_y(nw.reduce(y, (0, 2)))
    print("two sections:", np.round(s, 4).tolist())
    assert s == pytest.approx(np.full((2, 2), (1 - 1j) / 4), abs=1e-12)


def test_ladder_agrees_with_scikit_rf():
    y = nw.between(1 / 50, 0, 1, nodes=2) + nw.to_ground(0, nw.capacitor(F0, C_UNIT))
    assert nw.s_from_y(y) == pytest.approx(skrf.network.y2s(y[None], 50)[0], abs=1e-12)


def test_ladder_broadcasts_over_a_sweep():
    resistance = np.array([[50.0], [100.0]])
    freq = np.array([0.5e9, F0, 2e9])
    y = (nw.between(1 / resistance, 0, 1, nodes=2)
         + nw.to_ground(np.zeros(3), nw.capacitor(freq, C_UNIT)))
    s = nw.s_from_y(y)
    assert s.shape == (2, 3, 2, 2)
    assert s[0, 1, 0, 0] == pytest.approx((3 - 2j) / 13, abs=1e-12)
    assert abs(s[1, 1, 0, 0] - s[0, 1, 0, 0]) > 0.1


# coupled halves

def test_halves_aid_from_pad_to_rfo():
    # with CT open the series inductance is L1 + L2 + 2M, not L1 + L2 - 2M
    l_first, l_second, k = 0.8e-9, 1.1e-9, 0.5
    y = nw.reduce(nw.coupled_halves(F0, l_first, l_second, k, 1.0, 2.0), (nw.PAD, nw.RFO))
    z = -1 / y[0, 1]
    series = l_first + l_second + 2 * k * math.sqrt(l_first * l_second)
    print(f"series: {z.real:.3f} ohm, {z.imag / (2 * math.pi * F0) * 1e9:.3f} nH")
    assert z.real == pytest.approx(3.0, rel=1e-9)
    assert z.imag / (2 * math.pi * F0) == pytest.approx(series, rel=1e-9)


def unequal_coil(first, second, freq=2.45e9):
    """Halves (L, Q) with a winding and substrate capacitance and a 600 fF tap."""
    (l_first, q_first), (l_second, q_second) = first, second
    w = 2 * math.pi * freq
    y = nw.coupled_halves(freq, l_first, l_second, 0.5, w * l_first / q_first,
                          w * l_second / q_second)
    y = y + nw.between(nw.capacitor(freq, 35e-15), nw.PAD, nw.RFO)
    y = y + nw.to_ground(nw.capacitor(freq, 130e-15), nw.capacitor(freq, 860e-15),
                         nw.capacitor(freq, 130e-15))
    return nw.s_from_y(nw.two_port(y))


def test_swapped_halves_exchange_s11_and_s22():
    forward = unequal_coil((0.8e-9, 8), (1.1e-9, 12))
    swapped = unequal_coil((1.1e-9, 12), (0.8e-9, 8))
    print("S11, S22 forward:", np.round([forward[0, 0], forward[1, 1]], 4).tolist())
    print("S11, S22 swapped:", np.round([swapped[0, 0], swapped[1, 1]], 4).tolist())
    assert abs(forward[0, 0] - forward[1, 1]) > 0.05
    assert swapped[0, 0] == pytest.approx(forward[1, 1], abs=1e-12)
    assert swapped[1, 1] == pytest.approx(forward[0, 0], abs=1e-12)
    assert swapped[1, 0] == pytest.approx(forward[1, 0], abs=1e-12)
    assert forward[0, 1] == pytest.approx(forward[1, 0], abs=1e-12)


# tap lead

W0 = 1e9                    # rad/s, so that reactances read in ohm per nH
F_W0 = W0 / (2 * math.pi)


def test_tap_lead_adds_to_the_common_path():
    # PAD and RFO tied and driven against CT: each half less its mutual, in parallel,
    # (2 + 1j - 0.5j) / 2, then the lead's 0.3 + 0.1j in series
    y = nw.tcoil(F_W0, 1e-9, 0.5, 2.0, 0.0, 0.0, 0.0, 0.3, 0.1e-9)
    tied = y[nw.PAD, nw.PAD] + y[nw.PAD, nw.RFO] + y[nw.RFO, nw.PAD] + y[nw.RFO, nw.RFO]
    print(f"tied ends to CT: {1 / tied:.6f} ohm")
    assert 1 / tied == pytest.approx(1.3 + 0.35j, abs=1e-12)
    assert y[nw.CT].sum() == pytest.approx(0, abs=1e-12)


def test_tap_lead_against_a_nodal_answer():
    # PAD and RFO grounded, looking into CT: halves as above to the winding's tap,
    # half of c_sub there (0.5 S), the lead, then c_lead on CT (0.25 S)
    y = nw.tcoil(F_W0, 1e-9, 0.5, 2.0, 0.1e-9, 1e-9, 0.25e-9, 0.3, 0.1e-9)
    tap = 1 / (1 / ((2 + 0.5j) / 2) + 0.5j)
    expected = 1 / (tap + 0.3 + 0.1j) + 0.25j
    print(f"into CT: {y[nw.CT, nw.CT]:.6f} S, by hand {expected:.6f} S")
    assert y[nw.CT, nw.CT] == pytest.approx(expected, abs=1e-12)

    # the tap divides from CT across the lead, and each half carries its share to PAD
    v_tap = tap / (tap + 0.3 + 0.1j)
    assert -y[nw.PAD, nw.CT] == pytest.approx(v_tap / (2 + 0.5j), abs=1e-12)


def test_zero_lead_is_a_short():
    freq = np.array([1e9, 2.45e9])
    y = nw.coupled_halves(freq, 0.8e-9, 0.8e-9, 0.7, 1.5, 1.5)
    assert np.array_equal(nw.series_tap(y, np.zeros(2)), y)


def test_lead_reduction_agrees_with_kron():
    freq = np.array([1e9, 2.45e9])
    y = nw.coupled_halves(freq, 0.8e-9, 0.9e-9, 0.7, 1.5, 1.8)
    y = y + nw.to_ground(*(nw.capacitor(freq, c) for c in (70e-15, 140e-15, 60e-15)))
    z_lead = 0.2 + 1j * nw.omega(freq) * 57e-12

    # nodes PAD, CT, RFO and the winding's tap, the lead from the tap to CT
    four = np.zeros((2, 4, 4), dtype=complex)
    order = [nw.PAD, 3, nw.RFO]
    four[(slice(None),) + np.ix_(order, order)] = y
    four = four + nw.between(1 / z_lead, 3, nw.CT, 4)
    assert nw.series_tap(y, z_lead) == pytest.approx(nw.reduce(four, (0, 1, 2)), abs=1e-12)


def test_lead_is_heated_like_the_halves(monkeypatch):
    taken = {}
    real = nw.tcoil

    def spy(freq, l_half, k_coil, r_half, c_wind, c_sub, c_lead, lead_r, lead_l):
        taken.update(r_half=r_half, lead_r=lead_r, lead_l=lead_l)
        return real(freq, l_half, k_coil, r_half, c_wind, c_sub, c_lead, lead_r, lead_l)

    monkeypatch.setattr(nw, "tcoil", spy)
    freq = np.array([2.45e9])
    core = nw.to_ground(0, nw.capacitor(freq, 840e-15), 0)
    y_port = np.full((2, 1), 1 / 50 + 0j)
    coil = dict(coil_values(), lead_r=0.3, lead_l=60e-12, tc_al=3.9e-3)
    response(freq, [27, 125], coil, bond_values(), np.stack([core, core]), y_port, y_port)
    print("lead at 27 and 125 C:", taken["lead_r"].ravel())
    assert taken["lead_r"].ravel() == pytest.approx([0.3, 0.3 * (1 + 3.9e-3 * 98)], rel=1e-12)
    assert taken["lead_l"] == 60e-12
    assert np.allclose(taken["lead_r"] / taken["r_half"], 0.3 / coil["r_half"], rtol=1e-12)


@pytest.mark.parametrize("temp", [27, 125])
def test_lumped_netlist_matches_the_model(tmp_path, temp):
    coil = coil_values()
    freq, y_spice = coil_admittances(tmp_path, COIL, "tcoil", temp)
    y_model = nw.tcoil(freq, coil["l_half"], coil["k_coil"],
                       nw.heated(coil["r_half"], coil["tc_al"], temp), coil["c_wind"],
                       coil["c_sub"], coil["c_lead"],
                       nw.heated(coil["lead_r"], coil["tc_al"], temp), coil["lead_l"])
    error = np.abs(y_model - y_spice).max() / np.abs(y_spice).max()
    print(f"{temp} C: largest difference {error:.2e} of the largest admittance")
    assert error < 1e-6


def test_heated_winding():
    assert nw.heated(2.0, 3.9e-3, 27) == pytest.approx(2.0)
    assert nw.heated(2.0, 3.9e-3, 125) == pytest.approx(2.0 * (1 + 3.9e-3 * 98))
    assert nw.heated(2.0, 3.9e-3, -40) == pytest.approx(2.0 * (1 - 3.9e-3 * 67))


# loss into the far-port resistors

def test_matched_through_loses_nothing():
    assert nw.loss_db(0.5, 1 / 50) == pytest.approx(0.0, abs=1e-12)
    assert nw.loss_db(-0.5j, 1 / 50) == pytest.approx(0.0, abs=1e-12)


def test_half_the_conductance_is_three_db():
    assert nw.loss_db(0.5, 1 / 100) == pytest.approx(10 * math.log10(2), abs=1e-12)


def test_reactive_part_of_the_bank_carries_no_power():
    assert nw.loss_db(0.5, 1 / 50 + 0.05j) == pytest.approx(0.0, abs=1e-12)


def test_reversed_bank_fails():
    with pytest.raises(ValueError):
        nw.loss_db(0.5, -1 / 50)


def test_reflection_of_known_loads():
    for load in (100.0, 25.0, 50 + 50j):
        v_pad = load / (load + 50)
        assert nw.reflection(v_pad) == pytest.approx((load - 50) / (load + 50), abs=1e-12)


# noise figure of passive two-ports

def attenuator(loss_db):
    """Matched pi attenuator between 50 ohm ports."""
    ratio = 10 ** (loss_db / 20)
    shunt = 50 * (ratio + 1) / (ratio - 1)
    series = 50 * (ratio * ratio - 1) / (2 * ratio)
    return nw.between(1 / series, 0, 1, nodes=2) + nw.to_ground(1 / shunt, 1 / shunt)


@pytest.mark.parametrize("loss_db", [1.0, 3.0, 10.0])
def test_matched_attenuator_noise_figure_is_its_loss(loss_db):
    s = nw.s_from_y(attenuator(loss_db))
    gain = nw.available_gain(s)
    figure = nw.noise_figure_db(gain, 290.0)
    print(f"{loss_db:g} dB pad: |S11| {abs(s[0, 0]):.2e}, NF {figure:.4f} dB")
    assert abs(s[0, 0]) < 1e-12
    assert gain == pytest.approx(10 ** (-loss_db / 10), rel=1e-12)
    assert figure == pytest.approx(loss_db, abs=1e-9)


def test_hot_attenuator_is_noisier():
    gain = nw.available_gain(nw.s_from_y(attenuator(3.0)))
    linear = 10 ** 0.3
    assert nw.noise_figure_db(gain, 580.0) == pytest.approx(
        10 * math.log10(1 + 2 * (linear - 1)), abs=1e-9)


def test_lossless_two_port_adds_no_noise():
    # an ideal series reactance, mismatched but lossless
    s = nw.s_from_y(nw.between(1 / 30j, 0, 1, nodes=2))
    assert nw.noise_figure_db(nw.available_gain(s), 400.0) == pytest.approx(0.0, abs=1e-9)


# temperature fit

def test_quadratic_comes_back_exactly():
    temps = np.array([-40.0, 27.0, 125.0])
    values = (1 + 2j) + (3e-3 - 1e-3j) * temps[:, None] + 4e-6 * temps[:, None] ** 2
    coeffs = nw.fit(temps, values)
    at_85 = nw.at_temperature(coeffs, [85.0])[0, 0]
    assert at_85 == pytest.approx((1 + 2j) + (3e-3 - 1e-3j) * 85 + 4e-6 * 85 ** 2, abs=1e-12)


def test_fit_keeps_the_shape_of_each_element():
    values = np.arange(3 * 2 * 3 * 3).reshape(3, 2, 3, 3).astype(complex)
    coeffs = nw.fit([-40, 27, 125], values)
    assert nw.at_temperature(coeffs, [-40, 0, 125]).shape == (3, 2, 3, 3)
    assert nw.at_temperature(coeffs, [125])[0] == pytest.approx(values[2])


def test_two_temperatures_cannot_fix_a_quadratic():
    with pytest.raises(ValueError):
        nw.fit([-40, 125], np.ones((2, 3)))


# the pad as it stands: coil and bond pad from their files, core and far port as stand-ins

def stand_in_pad(extra_rfo):
    freq = np.array([2.45e9])
    core = nw.to_ground(0, nw.capacitor(freq, 840e-15), nw.capacitor(freq, extra_rfo))
    core = core + nw.between(nw.capacitor(freq, 117e-15), nw.PAD, nw.RFO)
    y_port = 1 / 50 + nw.capacitor(freq, 96e-15)
    return response(freq, [27], coil_values(), bond_values(), core[None], y_port[None],
                    np.full((1, 1), 1 / 50 + 0j))


def test_300_ff_at_rfo_moves_s11():
    before = stand_in_pad(0.0)["s11"][0, 0]
    after = stand_in_pad(300e-15)["s11"][0, 0]
    change = abs(after - before)
    print(f"S11 {before:.4f} -> {after:.4f}, complex change {change:.4f}, "
          f"magnitude change {abs(after) - abs(before):+.4f}")
    assert abs(before) < 10 ** (-12 / 20)
    assert change > 0.05
    assert 0.08 < change < 0.13


def test_added_bridge_sits_between_pad_and_rfo():
    freq = np.array([2.45e9])
    tap = nw.to_ground(0, nw.capacitor(freq, 840e-15), 0)
    drawn = tap + nw.between(nw.capacitor(freq, 117e-15), nw.PAD, nw.RFO)
    y_port = np.full((1, 1), 1 / 50 + 0j)
    common = (coil_values(), bond_values())
    added = response(freq, [27], *common, tap[None], y_port, y_port, bridge=117e-15)
    inside = response(freq, [27], *common, drawn[None], y_port, y_port)
    without = response(freq, [27], *common, tap[None], y_port, y_port)
    assert added["s11"] == pytest.approx(inside["s11"], abs=1e-12)
    assert abs(added["s11"][0, 0] - without["s11"][0, 0]) > 0.01


def test_coil_resistance_override_raises_the_loss():
    freq = np.array([2.45e9])
    core = nw.to_ground(0, nw.capacitor(freq, 840e-15), 0)[None]
    y_port = np.full((1, 1), 1 / 50 + 0j)
    coil = coil_values()
    lossy = coil_values(r_half=2 * coil["r_half"])
    base = response(freq, [27], coil, bond_values(), core, y_port, y_port)["loss_db"][0, 0]
    worse = response(freq, [27], lossy, bond_values(), core, y_port, y_port)["loss_db"][0, 0]
    print(f"loss {base:.3f} dB at r_half {coil['r_half']:.3f} ohm, {worse:.3f} dB at twice that")
    assert 0.1 < worse - base < 0.6


def test_bad_resistance_override_fails():
    with pytest.raises(ValueError):
        coil_values(r_half=-1.0)


def test_response_broadcasts_over_a_coil_sweep():
    freq = np.array([2.4e9, 2.45e9, 2.5e9])
    core = np.broadcast_to(nw.to_ground(0, nw.capacitor(freq, 840e-15), 0), (2, 3, 3, 3))
    y_port = np.full((2, 3), 1 / 50 + 0j)
    coil = coil_values()
    swept = dict(coil, l_half=np.array([0.9e-9, 1.0e-9])[:, None, None])
    result = response(freq, [-40, 125], swept, bond_values(), core, y_port, y_port,
                      bridge=np.array([50e-15, 100e-15])[:, None, None])
    assert result["s11"].shape == (2, 2, 3)
    one = response(freq, [-40, 125], dict(coil, l_half=1.0e-9), bond_values(), core,
                   y_port, y_port, bridge=100e-15)
    assert result["s11"][1] == pytest.approx(one["s11"], abs=1e-12)
    assert result["loss_db"][1] == pytest.approx(one["loss_db"], abs=1e-12)
    assert result["nf_db"][1] == pytest.approx(one["nf_db"], abs=1e-12)
