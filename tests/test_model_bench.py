"""Model bench's worst loss over temperature."""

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
from model.bench import SWEEP, pair_figures, worst  # noqa: E402
from model.coilfile import read_drawn  # noqa: E402
from model.predict import (bond_values, coil_values, pair_drawn_values, pair_values,  # noqa: E402
                           response)

PAIR_FIGURES = [f"pair_diff_{figure}_{coil}_{unit}" for coil in ("lumped", "drawn")
                for figure in ("loss", "s11") for unit in ("db", "temp_c")]


def test_worst_known():
    print("picking the worst of a loss that peaks at 85 C")
    temps = np.array([-40.0, 27.0, 85.0, 125.0])
    value, temp = worst(temps, [0.41, 0.52, 0.88, 0.63])
    assert value == pytest.approx(0.88)
    assert temp == 85.0


def test_worst_either_order():
    print("picking the worst of two unequal losses in both orders")
    assert worst([-40, 125], [0.5, 0.9]) == (pytest.approx(0.9), 125.0)
    assert worst([-40, 125], [0.9, 0.5]) == (pytest.approx(0.9), -40.0)


@pytest.mark.parametrize("temps, values", [
    ([-40, 27, 125], [0.5, math.nan, 0.6]),
    ([-40, 27, 125], [0.5, math.inf, 0.6]),
    ([-40, 27, 125], [0.5, 0.6]),
    ([], []),
])
def test_worst_refuses_a_broken_sweep(temps, values):
    print(f"picking the worst of {values} at {temps} C")
    with pytest.raises(ValueError):
        worst(temps, values)


def test_drawn_sweep_matches_each_temperature():
    print("sweeping the drawn coil over temperature against one run a temperature")
    freq = np.array([2.4e9, 2.45e9, 2.5e9])
    core = nw.to_ground(0, nw.capacitor(freq, 840e-15), 0)
    y_port = np.full((1, 3), 1 / 50 + 0j)
    common = (coil_values(), bond_values())
    drawn = read_drawn()
    temps = np.array([-40.0, 27.0, 125.0])
    swept = response(freq, temps, *common, np.broadcast_to(core, (3, 3, 3, 3)),
                     np.broadcast_to(y_port, (3, 3)), np.broadcast_to(y_port, (3, 3)),
                     drawn=drawn)
    for index, temp in enumerate(temps):
        one = response(freq, [temp], *common, core[None], y_port, y_port, drawn=drawn)
        assert swept["loss_db"][index] == pytest.approx(one["loss_db"][0], abs=1e-12)

    # the winding heats, so the worst falls at 125 C
    value, temp = worst(temps, swept["loss_db"][:, 1])
    print(f"drawn coil's loss {swept['loss_db'][:, 1].round(3).tolist()} dB, worst at {temp:g} C")
    assert temp == 125.0
    assert swept["loss_db"][2, 1] - swept["loss_db"][0, 1] > 0.05


def test_sweep_runs_every_5_c():
    assert SWEEP[0] == -40 and SWEEP[-1] == 125
    assert np.all(np.diff(SWEEP) == 5)


def test_pair_figures_from_built_netlists():
    # the synthetic transformer's netlists go to build/, never to ip/
    folder = ROOT / "build" / "pair_synthetic"
    lumped = pair_netlist.write_lumped(folder / "tpair.sp", pair_cases.solve())
    drawn = pair_netlist.write(folder / "tpair_drawn.sp", pair_cases.solve())
    print(f"pair from {lumped.relative_to(ROOT)} and {drawn.relative_to(ROOT)}")

    # a core and far port that keep still over temperature
    freq = np.linspace(2.3e9, 2.5e9, 9)
    temps = np.array([-40.0, 27.0, 125.0])
    core = np.broadcast_to(nw.to_ground(0, nw.capacitor(freq, 840e-15), 0), (3, 9, 3, 3))
    y_port = np.full((3, 9), 1 / 50 + 0j)
    fitted = {"y_core": nw.fit(temps, core), "y_port": nw.fit(temps, y_port),
              "y_bank": nw.fit(temps, y_port)}
    figures = pair_figures(freq, fitted, bond_values(), pair_values(lumped),
                           pair_drawn_values(drawn))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    assert list(figures) == PAIR_FIGURES

    # the windings heat, so the worst loss falls at 125 C and equals a run there
    for coil, key in (("lumped", "pair"), ("drawn", "pair_drawn")):
        assert figures[f"pair_diff_loss_{coil}_temp_c"] == 125.0
        read = pair_values(lumped) if coil == "lumped" else pair_drawn_values(drawn)
        hot = response(freq, [125.0], None, bond_values(), core[:1], y_port[:1], y_port[:1],
                       **{key: read})
        centre = int(np.argmin(np.abs(freq - 2.45e9)))
        assert figures[f"pair_diff_loss_{coil}_db"] == pytest.approx(hot["loss_db"][0, centre],
                                                                     abs=1e-9)
        assert -40 < figures[f"pair_diff_s11_{coil}_db"] < 0
        assert figures[f"pair_diff_s11_{coil}_temp_c"] in SWEEP
