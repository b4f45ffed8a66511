"""The pair's differential half-circuit in the model."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import pair_cases  # noqa: E402
from coil import pair_netlist  # noqa: E402
from model import network as nw  # noqa: E402
from model.coilfile import read_pair, read_pair_drawn  # noqa: E402
from model.predict import bond_values, coil_values, response  # noqa: E402

FREQ = np.array([2.3e9, 2.45e9, 2.5e9])
TEMPS = [-40.0, 27.0, 125.0]


def written(tmp_path, solve):
    lumped = read_pair(pair_netlist.write_lumped(tmp_path / "tpair.sp", solve))
    drawn = read_pair_drawn(pair_netlist.write(tmp_path / "tpair_drawn.sp", solve))
    return lumped, drawn


def close(first, second):
    return np.abs(first - second).max() / np.abs(second).max()


# differential halves

def test_differential_halves_by_hand():
    inductance = nw.pair_inductance(
        [0.5e-9] * 4, lambda first, second: {"p1p2": 0.3, "n1n2": 0.3, "p1n1": -0.62,
                                             "p2n2": -0.62}.get(first + second, -0.48))
    l_first, l_second, k = nw.differential_halves(inductance)
    print(f"L_d {l_first * 1e9:.3f} nH, k_d {k:.4f}")
    assert l_first == pytest.approx(0.81e-9)
    assert l_second == pytest.approx(0.81e-9)
    assert k == pytest.approx(0.39 / 0.81)


# N decoupled from P: one side is the lone coil

def test_decoupled_lumped_side_is_the_lone_coil(tmp_path):
    lumped, _ = written(tmp_path, pair_cases.decoupled())
    c_sub = lumped["c_p_tap"] * 2
    assert lumped["c_p_pad"] == pytest.approx(c_sub / 4)
    for temp in TEMPS:
        lone = nw.tcoil(FREQ, lumped["l_p1"], lumped["k_p1p2"],
                        nw.heated(lumped["r_half"], lumped["tc_al"], temp), 0.0, c_sub,
                        lumped["lead_p_c"], nw.heated(lumped["lead_p_r"], lumped["tc_al"], temp),
                        lumped["lead_p_l"])
        side = nw.differential_tcoil(FREQ, lumped, [temp])[0]
        print(f"lumped at {temp:g} C: side within {close(side, lone):.1e} of the lone coil")
        assert close(side, lone) < 1e-9


def test_decoupled_drawn_side_is_the_lone_coil(tmp_path):
    _, drawn = written(tmp_path, pair_cases.decoupled())
    lone = {"tc_al": drawn["tc_al"], "k_ladder": drawn["k_p1p2"], "c_wind": 0.0}
    for spiral, half in (("pad", "p1"), ("rfo", "p2")):
        lone.update({f"{spiral}_{part}": drawn[f"{half}_{part}"]
                     for part in ("r0", "l0", "r1", "l1")})
    for node in ("pad", "tap", "rfo"):
        lone.update({f"sub_{node}_{part}": drawn[f"sub_p_{node}_{part}"]
                     for part in ("cox", "rsi", "csi")})
    lone.update({f"lead_{part}": drawn[f"lead_p_{part}"] for part in ("r", "l", "c")})
    side = nw.drawn_differential_tcoil(FREQ, drawn, TEMPS)
    alone = nw.drawn_tcoil(FREQ, lone, TEMPS)
    print(f"drawn: side within {close(side, alone):.1e} of the lone coil")
    assert close(side, alone) < 1e-9


def test_decoupled_pad_is_the_lone_coils_pad(tmp_path):
    lumped, _ = written(tmp_path, pair_cases.decoupled())
    core = nw.to_ground(0, nw.capacitor(FREQ, 840e-15), 0)[None]
    y_port = np.full((1, 3), 1 / 50 + 0j)
    coil = dict(coil_values(), l_half=lumped["l_p1"], k_coil=lumped["k_p1p2"],
                r_half=lumped["r_half"], c_wind=0.0, c_sub=2 * lumped["c_p_tap"],
                c_lead=lumped["lead_p_c"], lead_r=lumped["lead_p_r"],
                lead_l=lumped["lead_p_l"], tc_al=lumped["tc_al"])
    lone = response(FREQ, [27], coil, bond_values(), core, y_port, y_port)
    side = response(FREQ, [27], None, bond_values(), core, y_port, y_port, pair=lumped)
    print(f"S11 {nw.db(side['s11'][0, 1]):.3f} dB, loss {side['loss_db'][0, 1]:.4f} dB")
    assert side["s11"] == pytest.approx(lone["s11"], abs=1e-9)
    assert side["loss_db"] == pytest.approx(lone["loss_db"], abs=1e-9)


# a capacitor from P to N is twice that to ground

def test_mirror_capacitor_is_twice_to_ground_by_hand():
    farads = 30e-15
    y = nw.between(nw.capacitor(FREQ, farads), 0, 3, nodes=6)
    half = nw.differential_half(y)
    expected = nw.to_ground(nw.capacitor(FREQ, 2 * farads), np.zeros(3), np.zeros(3))
    print("PAD to ground:", half[1, 0, 0], "against jw 2C", expected[1, 0, 0])
    assert half == pytest.approx(expected, abs=1e-18)


@pytest.mark.parametrize("node", ["pad", "tap", "rfo"])
def test_mirror_capacitor_in_the_lumped_side(tmp_path, node):
    lumped, _ = written(tmp_path, pair_cases.solve())
    farads = 30e-15
    between = dict(lumped, **{f"c_pn_{node}": lumped[f"c_pn_{node}"] + farads})
    grounded = dict(lumped, **{f"c_p_{node}": lumped[f"c_p_{node}"] + 2 * farads})
    first = nw.differential_tcoil(FREQ, between, [27])
    second = nw.differential_tcoil(FREQ, grounded, [27])
    assert close(first, second) < 1e-12
    assert close(first, nw.differential_tcoil(FREQ, lumped, [27])) > 1e-3


@pytest.mark.parametrize("p_node, n_node", [("pad", "rfo"), ("rfo", "pad")])
def test_cross_capacitor_in_the_lumped_side_is_the_six_ports_mode(tmp_path, p_node, n_node):
    lumped, _ = written(tmp_path, pair_cases.solve())
    farads = 30e-15
    name = f"c_pn_{p_node}_{n_node}"
    more = dict(lumped, **{name: lumped[name] + farads})
    added = (nw.differential_tcoil(FREQ, more, [27])
             - nw.differential_tcoil(FREQ, lumped, [27]))
    pins = {"pad": 0, "rfo": 2}
    six = nw.between(nw.capacitor(FREQ, farads), pins[p_node], 3 + pins[n_node], nodes=6)
    expected = nw.differential_half(six)[None]
    print(f"{name}: added {added[0, 1, 0, 2]:.4g} S from PAD to RFO, the six-port's mode "
          f"{expected[0, 1, 0, 2]:.4g} S")
    assert np.abs(added - expected).max() < 1e-9 * np.abs(expected).max()


@pytest.mark.parametrize("node, index", [("pad", nw.PAD), ("rfo", nw.RFO)])
def test_mirror_capacitor_in_the_drawn_side(tmp_path, node, index):
    _, drawn = written(tmp_path, pair_cases.solve())
    farads = 30e-15
    more = dict(drawn, **{f"c_pn_{node}": drawn[f"c_pn_{node}"] + farads})
    added = (nw.drawn_differential_tcoil(FREQ, more, [27])
             - nw.drawn_differential_tcoil(FREQ, drawn, [27]))
    expected = nw.shunt(nw.capacitor(FREQ, 2 * farads), index)[None]
    print(f"{node}: added {added[0, 1, index, index]:.4g} S, "
          f"2C is {expected[0, 1, index, index]:.4g} S")
    assert np.abs(added - expected).max() < 1e-9 * np.abs(expected).max()


# the pair in the pad

def test_lumped_and_drawn_sides_are_alike(tmp_path):
    lumped, drawn = written(tmp_path, pair_cases.solve())
    core = np.broadcast_to(nw.to_ground(0, nw.capacitor(FREQ, 840e-15), 0), (3, 3, 3, 3))
    y_port = np.full((3, 3), 1 / 50 + 0j)
    common = (FREQ, TEMPS, None, bond_values(), core, y_port, y_port)
    with_lumped = response(*common, pair=lumped)
    with_drawn = response(*common, pair_drawn=drawn)
    print("loss, lumped:", with_lumped["loss_db"][:, 1].round(3).tolist(),
          "drawn:", with_drawn["loss_db"][:, 1].round(3).tolist())
    assert np.all(np.diff(with_lumped["loss_db"][:, 1]) > 0)
    assert np.all(np.diff(with_drawn["loss_db"][:, 1]) > 0)
    assert np.abs(with_lumped["loss_db"] - with_drawn["loss_db"]).max() < 0.5


def test_one_coil_at_a_time(tmp_path):
    lumped, drawn = written(tmp_path, pair_cases.solve())
    core = nw.to_ground(0, nw.capacitor(FREQ, 840e-15), 0)[None]
    y_port = np.full((1, 3), 1 / 50 + 0j)
    with pytest.raises(ValueError):
        response(FREQ, [27], None, bond_values(), core, y_port, y_port, pair=lumped,
                 pair_drawn=drawn)


def test_lumped_side_heats_its_winding(tmp_path):
    lumped, _ = written(tmp_path, pair_cases.solve())
    cold = nw.differential_tcoil(FREQ, lumped, [27])
    hot = nw.differential_tcoil(FREQ, dict(lumped, r_half=lumped["r_half"] * (1 + 3.9e-3 * 98),
                                           lead_p_r=lumped["lead_p_r"] * (1 + 3.9e-3 * 98)),
                                [27])
    assert close(nw.differential_tcoil(FREQ, lumped, [125]), hot) < 1e-12
    assert close(cold, hot) > 1e-3
    assert math.isclose(lumped["tc_al"], 3.9e-3)
