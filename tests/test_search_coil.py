"""The coil search's worst corner, its least-loss choice and its solve limit."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))

import search_coil  # noqa: E402

FREQ = np.array([2.2e9, 2.3e9, 2.45e9, 2.5e9, 2.6e9])

# S11 in dB and loss in dB at FREQ for each corner; the band is 2.3 to 2.5 GHz
COLD = {"s11": [-3.0, -20.0, -25.0, -16.0, -2.0], "loss": [5.0, 5.0, 0.50, 5.0, 5.0]}
HOT = {"s11": [-1.0, -13.0, -22.0, -18.0, -4.0], "loss": [5.0, 5.0, 0.90, 5.0, 5.0]}
EDGE = {"s11": [-1.0, -30.0, -22.0, -11.0, -1.0], "loss": [5.0, 5.0, 0.70, 5.0, 5.0]}


def fake_response(freq, temps, lumped, bond, y_core, y_port, y_bank, drawn=None):
    """The corner's figures, carried in y_core, as the model would give them."""
    s11 = 10 ** (np.asarray(y_core["s11"]) / 20) * np.exp(1j * 0.3)
    return {"s11": s11[None, :], "loss_db": np.asarray(y_core["loss"])[None, :]}


def corners_of(*figures):
    corners = {f"c{index}": {"temp": 27.0} for index in range(len(figures))}
    measured = {f"c{index}": (FREQ, {"y_core": each, "y_port": None, "y_bank": None})
                for index, each in enumerate(figures)}
    return corners, measured


# HOT is worst at 2.3 GHz, EDGE at 2.5 GHz; -1 dB lies outside the band on both sides
@pytest.mark.parametrize("pair, s11_db, loss_db", [((COLD, HOT), -13.0, 0.90),
                                                   ((COLD, EDGE), -11.0, 0.70)])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_takes_the_worse_corner_in_both_orders(monkeypatch, pair, s11_db, loss_db,
                                                     reverse):
    monkeypatch.setattr(search_coil, "response", fake_response)
    corners, measured = corners_of(*(pair[::-1] if reverse else pair))
    s11, loss = search_coil.worst(corners, measured, None, None, None)
    print(f"worst S11 {s11:.2f} dB, worst loss {loss:.3f} dB")
    assert s11 == pytest.approx(s11_db, abs=1e-9)
    assert loss == pytest.approx(loss_db, abs=1e-12)


@pytest.mark.parametrize("order", [(0.875, 0.932), (0.932, 0.875)])
def test_least_takes_the_lower_loss_in_both_orders(order):
    candidates = [(loss, -14.0, f"spiral at {loss}", {}) for loss in order]
    assert search_coil.least(candidates)[0] == 0.875
    assert search_coil.least(candidates)[2] == "spiral at 0.875"


def test_least_keeps_the_first_of_equals():
    candidates = [(0.875, -14.0, "chosen", {}), (0.875, -13.0, "wider", {})]
    assert search_coil.least(candidates)[2] == "chosen"


def test_least_of_nothing_fails():
    with pytest.raises(RuntimeError, match="no candidate"):
        search_coil.least([])


def test_budget_counts_and_stops_before_its_limit():
    budget = search_coil.Budget(10)
    budget.take(8)
    budget.take(2)
    assert budget.used == 10
    with pytest.raises(RuntimeError, match="would pass 10 solves"):
        budget.take(1)
    assert budget.used == 10


# the Q table's loads of a solved spiral

def test_table_loads_sum_the_ground_nodes_and_scale_each_unit():
    values = {"c_wind": 60e-15, "lead": {"r": 0.19, "l": 57e-12, "c": 210e-15},
              "substrate": {"nodes": {"pad": (100e-15, 14.0, 1e-18),
                                      "tap": (200e-15, 7.0, 1e-18),
                                      "rfo": (90e-15, 14.0, 1e-18)}}}
    loads = search_coil.table_loads(values)
    print(loads)
    assert loads["c_wind_ff"] == pytest.approx(60.0)
    assert loads["c_ox_ff"] == pytest.approx(390.0)
    assert loads["c_lead_ff"] == pytest.approx(210.0)
    assert loads["lead_r_ohm"] == pytest.approx(0.19)
    assert loads["lead_l_ph"] == pytest.approx(57.0)


def test_table_loads_without_a_ground_node_fail():
    values = {"c_wind": 60e-15, "lead": {"r": 0.19, "l": 57e-12, "c": 210e-15},
              "substrate": {"nodes": {"pad": (100e-15, 14.0, 1e-18),
                                      "rfo": (90e-15, 14.0, 1e-18)}}}
    with pytest.raises(KeyError):
        search_coil.table_loads(values)


# the Q table's picks at one point

@pytest.mark.parametrize("losses", [(0.9, 0.7, 0.8), (0.7, 0.9, 0.8)])
def test_dc_ranked_keeps_the_least_losses_in_order(monkeypatch, losses):
    specs = ["first", "second", None, "third"]
    loss_of = dict(zip(["first", "second", "third"], losses))
    monkeypatch.setattr(search_coil, "near", lambda l_half, k: specs)
    monkeypatch.setattr(search_coil, "with_lead", lambda spec: spec)
    monkeypatch.setattr(search_coil, "grounded", lambda spec, shield: spec)
    monkeypatch.setattr(search_coil.drawn, "dc_params", lambda spec: (spec, None))
    monkeypatch.setattr(search_coil, "worst",
                        lambda corners, measured, lumped, bond, params: (-20.0, loss_of[params]))
    picked = search_coil.dc_ranked((0.9e-9, 0.6), {}, {}, {}, {}, "poly")
    print(losses, picked)
    assert len(picked) == search_coil.TABLE_SOLVES == 2
    assert [loss_of[spec] for spec in picked] == sorted(losses)[:2]


def test_dc_ranked_without_a_drawable_spiral_is_empty(monkeypatch):
    monkeypatch.setattr(search_coil, "near", lambda l_half, k: ["spiral"])
    monkeypatch.setattr(search_coil, "with_lead", lambda spec: None)
    assert search_coil.dc_ranked((0.9e-9, 0.6), {}, {}, {}, {}, "poly") == []
