"""Transformer netlists of the pair."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import pair_cases  # noqa: E402
from coil import netlist  # noqa: E402
from coil import pair_netlist  # noqa: E402
from model import network as nw  # noqa: E402
from model.coilfile import read_pair, read_pair_drawn  # noqa: E402
from spice import pin_admittances  # noqa: E402

F_Q = 2.45e9


# lumped transformer

def test_lumped_cell_and_pins(tmp_path):
    path = pair_netlist.write_lumped(tmp_path / "tpair.sp", pair_cases.solve())
    text = path.read_text()
    print(text.splitlines()[0])
    assert text.startswith("* tpair lumped symmetric transformer\n")
    assert ".subckt tpair PADP CTP RFOP PADN CTN RFON VSS\n" in text
    assert text.rstrip().endswith(".ends tpair")


def test_lumped_resistance_is_q_8_on_the_differential_half(tmp_path):
    solve = pair_cases.solve()
    pair = read_pair(pair_netlist.write_lumped(tmp_path / "tpair.sp", solve))
    inductance = solve.l_matrix[solve.at(F_Q)]
    l_diff = inductance[0, 0] - inductance[0, 2]
    print(f"L_d {l_diff * 1e9:.4f} nH from the solve, {pair['l_diff'] * 1e9:.4f} nH read; "
          f"r_half {pair['r_half']:.4f} ohm")
    assert pair["r_half"] == pytest.approx(2 * math.pi * F_Q * pair["l_diff"] / 8, rel=1e-12)
    assert pair["l_diff"] == pytest.approx(l_diff, rel=2e-5)
    assert pair["r_half"] == pytest.approx(2 * math.pi * F_Q * l_diff / 8, rel=2e-5)

    # not Q 8 on a half's own inductance
    assert pair["r_half"] > 1.5 * 2 * math.pi * F_Q * pair["l_p1"] / 8
    assert pair["tc_al"] == pytest.approx(3.9e-3)


def test_lumped_values_are_the_solve_at_2_45_ghz(tmp_path):
    solve = pair_cases.solve()
    pair = read_pair(pair_netlist.write_lumped(tmp_path / "tpair.sp", solve))
    inductance = solve.l_matrix[solve.at(F_Q)]
    rebuilt = nw.pair_inductance([pair[f"l_{half}"] for half in nw.PAIR_HALVES],
                                 lambda first, second: pair[f"k_{first}{second}"])
    print("largest miss of the 4 x 4:", np.abs(rebuilt / inductance - 1).max())
    assert rebuilt == pytest.approx(inductance, rel=2e-5)
    assert pair["c_p_tap"] == pytest.approx(140e-15)
    assert pair["c_pn_rfo"] == pytest.approx(20e-15)
    assert pair["lead_n_r"] == pytest.approx(0.2)
    assert pair["lead_p_c"] == pytest.approx(190e-15)


# drawn transformer

def test_drawn_cell_and_pins(tmp_path):
    path = pair_netlist.write(tmp_path / "tpair_drawn.sp", pair_cases.solve())
    text = path.read_text()
    print(text.splitlines()[0])
    assert text.startswith("* tpair_drawn drawn symmetric transformer\n")
    assert ".subckt tpair_drawn PADP CTP RFOP PADN CTN RFON VSS\n" in text
    assert "csi stands in for the" in text
    assert text.count("\nk_") == 6


def test_ladders_follow_the_differential_drive():
    solve = pair_cases.solve()
    fitted, errors = pair_netlist.ladders(solve)
    through = pair_netlist.through_resistance(solve)
    rf, dc = solve.at(F_Q), solve.at(0.0)
    for index, half in enumerate(nw.PAIR_HALVES):
        z = netlist.ladder_impedance(fitted[half], F_Q)
        print(f"{half}: {z.real:.4f} ohm, {z.imag / (2 * math.pi * F_Q) * 1e9:.4f} nH, "
              f"band miss {max(errors[half].values()):.2e}")
        assert z.real == pytest.approx(through[rf, index], rel=1e-12)
        assert z.imag / (2 * math.pi * F_Q) == pytest.approx(solve.l_matrix[rf, index, index],
                                                             rel=1e-12)
        assert fitted[half]["r0"] == pytest.approx(solve.r_halves[dc, index])

    # P1 sees P2's mutual resistance with it and N's against it
    r = solve.r_matrix[rf]
    assert through[rf, 0] == pytest.approx(solve.r_halves[rf, 0] + r[0, 1] - r[0, 2] - r[0, 3])


def test_drawn_couplings_carry_the_solved_mutuals(tmp_path):
    solve = pair_cases.solve()
    pair = read_pair_drawn(pair_netlist.write(tmp_path / "tpair_drawn.sp", solve))
    inductance = solve.l_matrix[solve.at(F_Q)]
    for first, second in nw.PAIR_COUPLINGS:
        i, j = nw.PAIR_HALVES.index(first), nw.PAIR_HALVES.index(second)
        mutual = pair[f"k_{first}{second}"] * math.sqrt(pair[f"{first}_l0"] * pair[f"{second}_l0"])
        assert mutual == pytest.approx(inductance[i, j], rel=2e-5)


# solves the writers refuse

def not_definite():
    solve = pair_cases.solve()
    inductance = solve.l_matrix.copy()
    inductance[:, 0, 2] = inductance[:, 2, 0] = -0.45e-9
    return pair_cases.replaced(solve, l_matrix=inductance)


def ladders_not_definite():
    # a large mutual resistance makes L1 large and leaves the series inductors too small
    # for the solved couplings
    strong = {pair: 4 * value for pair, value in pair_cases.MUTUAL_R.items()}
    return pair_cases.solve(mutual_r=strong)


def coupling_above_one():
    # k 0.96 on the solved halves, above 1 on the ladders' series inductors
    return pair_cases.solve(mutual={(0, 1): 0.48e-9, (2, 3): 0.15e-9}, mutual_r={})


def falling_resistance():
    solve = pair_cases.solve()
    resistance = solve.r_halves.copy()
    resistance[:, 3] = resistance[0, 3] * (1 - 0.1 * (solve.frequencies / F_Q) ** 2)
    return pair_cases.replaced(solve, r_halves=resistance)


def band_missed():
    solve = pair_cases.solve()
    resistance = solve.r_halves.copy()
    for frequency in (2.3e9, 2.5e9):
        resistance[solve.at(frequency), 1] *= 1.05
    return pair_cases.replaced(solve, r_halves=resistance)


def wrong_shape():
    solve = pair_cases.solve()
    return pair_cases.replaced(solve, lead_r=solve.lead_r[:, 0])


@pytest.mark.parametrize("case, message", [
    (not_definite, "positive definite"),
    (ladders_not_definite, "positive definite"),
    (coupling_above_one, "within -1 to 1"),
    (falling_resistance, "N2 half"),
    (band_missed, "P2 half's ladder misses"),
    (wrong_shape, "lead_r"),
])
@pytest.mark.parametrize("writer", ["write", "write_lumped"])
def test_writers_refuse(tmp_path, case, message, writer):
    path = tmp_path / "tpair.sp"
    solve = case()
    if writer == "write_lumped" and case in (ladders_not_definite, coupling_above_one,
                                             falling_resistance, band_missed):
        # the lumped coil has no ladders, so these solves are fine for it
        getattr(pair_netlist, writer)(path, solve)
        return
    with pytest.raises(pair_netlist.PairError) as caught:
        getattr(pair_netlist, writer)(path, solve)
    print(f"{case.__name__}, {writer}: {caught.value}")
    assert message in str(caught.value)
    assert not path.exists()


# netlists against the model's network, with ngspice driving each pin

@pytest.mark.parametrize("temp", [27, 125])
@pytest.mark.parametrize("cell", ["tpair", "tpair_drawn"])
def test_model_matches_the_netlist(tmp_path, cell, temp):
    solve = pair_cases.solve()
    if cell == "tpair":
        pair = read_pair(pair_netlist.write_lumped(tmp_path / "tpair.sp", solve))
        model = nw.differential_tcoil
    else:
        pair = read_pair_drawn(pair_netlist.write(tmp_path / "tpair_drawn.sp", solve))
        model = nw.drawn_differential_tcoil
    freq, y_spice = pin_admittances(tmp_path, tmp_path / f"{cell}.sp", cell, nw.PAIR_PINS, temp,
                                    grounded=1)
    half_spice = nw.differential_half(y_spice)
    half_model = model(freq, pair, [temp])[0]
    error = np.abs(half_model - half_spice).max() / np.abs(half_spice).max()
    print(f"{cell} at {temp} C: differential half within {error:.2e} of the largest admittance")
    assert error < 1e-6
    if cell == "tpair_drawn":
        whole = nw.drawn_pair(freq, pair, [temp])[0]
        error = np.abs(whole - y_spice).max() / np.abs(y_spice).max()
        print(f"{cell} at {temp} C: 6 x 6 within {error:.2e}")
        assert error < 1e-6
