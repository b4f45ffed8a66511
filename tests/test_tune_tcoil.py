"""T-coil tuning on the model's network."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))

import tune_tcoil as tune  # noqa: E402
from coil import qtable  # noqa: E402
from model import network as nw  # noqa: E402

FREQ = np.linspace(0.5e9, 5e9, 46)
R0 = 50.0


def constant_resistance(c_tap, k, r=R0):
    """Halves and bridge of the ideal constant-resistance T-coil."""
    return r * r * c_tap / (2 * (1 + k)), c_tap * (1 - k) / (4 * (1 + k))


def ideal_pad(k, c_tap=800e-15, r_half=0.0):
    l_half, bridge = constant_resistance(c_tap, abs(k))
    y = nw.tcoil(FREQ, l_half, k, r_half, 0.0, 0.0)
    y = y + nw.to_ground(np.zeros(FREQ.shape), nw.capacitor(FREQ, c_tap), np.zeros(FREQ.shape))
    y = y + nw.between(nw.capacitor(FREQ, bridge), nw.PAD, nw.RFO)
    y_load = np.full(FREQ.shape, 1 / R0, dtype=complex)
    return nw.driven(nw.loaded(y, y_load)), y_load


# constant-resistance coil on the model's network

def test_constant_resistance_coil_is_matched_everywhere():
    (v_pad, v_rfo), y_load = ideal_pad(0.5)
    print("worst S11 of the ideal coil:", nw.db(nw.reflection(v_pad)).max())
    assert nw.db(nw.reflection(v_pad)).max() < -100
    assert np.abs(nw.loss_db(v_rfo, y_load)).max() < 1e-9


def test_reversed_coupling_is_not_matched():
    (v_pad, _), _ = ideal_pad(-0.5)
    assert nw.db(nw.reflection(v_pad)).max() > -15


def test_winding_resistance_costs_loss():
    (_, v_rfo), y_load = ideal_pad(0.5, r_half=2.0)
    loss = nw.loss_db(v_rfo, y_load)
    assert 0.05 < loss.min() and loss.max() < 1.0


# sweep through the model's response

BAND = np.linspace(2.3e9, 2.5e9, 41)
LOSSLESS = {"f_q": 2.45e9, "q_coil": 1e12, "tc_al": 0.0, "c_wind": 0.0, "c_sub": 0.0,
            "c_lead": 0.0, "lead_r": 0.0, "lead_l": 0.0}
NO_BOND = {}


def ideal_loads(freq=BAND, c_tap=800e-15, k=0.5):
    _, bridge = constant_resistance(c_tap, k)
    y_core = nw.to_ground(np.zeros(freq.shape), nw.capacitor(freq, c_tap), np.zeros(freq.shape))
    y_core = y_core + nw.between(nw.capacitor(freq, bridge), nw.PAD, nw.RFO)
    port = np.full(freq.shape, 1 / R0, dtype=complex)
    return {"y_core": y_core[None], "y_port": port[None], "y_bank": port[None]}


def test_sweep_finds_the_constant_resistance_coil():
    l_ideal, _ = constant_resistance(800e-15, 0.5)
    l_grid = np.array([0.5, 1.0, 1.5]) * l_ideal
    k_grid = np.array([0.3, 0.5])
    s11, loss = tune.grid_figures(BAND, 27.0, ideal_loads(), LOSSLESS, NO_BOND,
                                  l_grid[:, None], k_grid[None, :])
    print("worst S11 over the grid:", np.round(s11, 1))
    assert s11.shape == loss.shape == (3, 2)
    assert np.unravel_index(np.argmin(s11), s11.shape) == (1, 1)
    assert s11[1, 1] < -60 and abs(loss[1, 1]) < 1e-6
    assert np.all(np.delete(s11.ravel(), 3) > -40)


def test_sweep_without_the_centre_fails():
    freq = np.linspace(2.3e9, 2.5e9, 4)
    l_ideal, _ = constant_resistance(800e-15, 0.5)
    with pytest.raises(ValueError):
        tune.grid_figures(freq, 27.0, ideal_loads(freq), LOSSLESS, NO_BOND, l_ideal, 0.5)


# choice of the least worst-corner loss

def test_least_loss_meeting_the_aim_is_chosen():
    s11 = np.array([[-25.0, -14.0], [-17.0, -30.0]])
    loss = np.array([[0.60, 0.40], [0.50, 0.55]])
    assert tune.choose(loss, lambda index: True, s11) == (1, 0)


def test_choice_follows_the_values_in_both_orders():
    s11 = np.array([-20.0, -20.0])
    assert tune.choose(np.array([0.5, 0.6]), lambda index: True, s11) == (0,)
    assert tune.choose(np.array([0.6, 0.5]), lambda index: True, s11) == (1,)


def test_undrawable_point_is_passed_over():
    s11 = np.array([-20.0, -20.0, -20.0])
    loss = np.array([0.4, 0.5, 0.6])
    assert tune.choose(loss, lambda index: index != (0,), s11) == (1,)


def test_both_coils_must_meet_the_aim_in_either_order():
    lumped = np.array([-20.0, -14.0, -17.0])
    drawn = np.array([-14.0, -20.0, -17.0])
    loss = np.array([0.4, 0.5, 0.6])
    assert tune.choose(loss, lambda index: True, lumped, drawn) == (2,)
    assert tune.choose(loss, lambda index: True, drawn, lumped) == (2,)
    assert tune.choose(loss, lambda index: True, lumped) == (0,)


def test_an_aim_given_replaces_the_default():
    s11 = np.array([-17.0, -19.0])
    loss = np.array([0.4, 0.5])
    assert tune.choose(loss, lambda index: True, s11) == (0,)
    assert tune.choose(loss, lambda index: True, s11, aim=-18.0) == (1,)


def test_no_point_meeting_the_aim_fails():
    with pytest.raises(ValueError):
        tune.choose(np.array([0.1, 0.2]), lambda index: True, np.array([-14.0, -10.0]))


# coil file rewriting

def test_coil_text_sets_each_parameter():
    text = ".param l_half = 0.954n\n.param k_coil = 0.564\n"
    written = tune.coil_text(text, {"l_half": 0.815e-9, "k_coil": 0.7})
    assert ".param l_half = 8.15e-10" in written
    assert ".param k_coil = 0.7" in written


def test_coil_text_without_the_parameter_fails():
    with pytest.raises(ValueError):
        tune.coil_text(".param l_half = 0.954n\n", {"k_coil": 0.7})


# tabulated spirals over the sweep

TABLE_HEADER = ("l_half_nh,k,q_metal,q_substrate,c_wind_ff,c_ox_ff,c_lead_ff,lead_r_ohm,"
                "lead_l_ph,metal,turns,width,spacing,outer\n")


def loads_table(tmp_path, gap=False):
    # every column a plane in l_half (nH) and k, exact under bilinear interpolation
    rows = []
    for l_half in (0.6, 1.0):
        for k in (0.5, 0.7):
            if gap and (l_half, k) == (1.0, 0.7):
                rows.append(f"{l_half},{k},,,,,,,,none,,,,")
                continue
            rows.append(f"{l_half},{k},{9 + l_half:.3f},{8 + l_half - 4 * k:.3f},"
                        f"{50 + 100 * l_half:.3f},{300 + 200 * k:.3f},{100 * l_half:.3f},"
                        f"{0.2 + k / 10:.4f},{40 + 10 * l_half:.3f},met5,3,10,2,200")
    path = tmp_path / "q_table.csv"
    path.write_text("# made for a test\n" + TABLE_HEADER + "".join(f"{row}\n" for row in rows))
    return qtable.read(path)


def test_tabulated_values_follow_each_point(tmp_path):
    table = loads_table(tmp_path)
    lumped = {"c_wind": 1.0, "c_sub": 1.0, "c_lead": 1.0, "lead_r": 1.0, "lead_l": 1.0}
    l_grid, k_grid = np.array([0.6e-9, 0.8e-9]), np.array([0.5, 0.6])
    values = tune.drawn_values(l_grid, k_grid, table, lumped)
    q = tune.table_grid(l_grid, k_grid, table, "q_substrate")
    print("c_wind over the grid:", values["c_wind"])
    assert values["c_wind"][1, 0] == pytest.approx(130e-15)
    assert values["c_sub"][0, 1] == pytest.approx(420e-15)
    assert values["lead_r"][1, 1] == pytest.approx(0.26)
    assert values["lead_l"][1, 1] == pytest.approx(48e-12)
    assert q[1, 1] == pytest.approx(8 + 0.8 - 2.4)
    assert q[0, 0] == pytest.approx(8 + 0.6 - 2.0)


def test_parameters_the_coil_lacks_are_left_out(tmp_path):
    values = tune.drawn_values(np.array([0.6e-9]), np.array([0.5]), loads_table(tmp_path),
                               {"c_wind": 1.0, "c_sub": 1.0, "c_lead": 1.0})
    assert sorted(values) == ["c_lead", "c_sub", "c_wind"]


def test_a_point_beside_an_empty_cell_is_not_drawable(tmp_path):
    q = tune.table_grid(np.array([0.7e-9, 0.9e-9]), np.array([0.55, 0.65]),
                        loads_table(tmp_path, gap=True), "q_substrate")
    print("Q beside the empty cell:", q)
    assert np.isnan(q).all()


def test_a_table_without_the_column_fails(tmp_path):
    path = tmp_path / "q_table.csv"
    path.write_text("l_half_nh,k,q_metal,q_substrate\n0.6,0.5,9,8\n0.6,0.7,9,8\n"
                    "1.0,0.5,9,8\n1.0,0.7,9,8\n")
    with pytest.raises(qtable.TableError):
        tune.table_grid(np.array([0.8e-9]), np.array([0.6]), qtable.read(path), "c_wind_ff")


# the table anchored on the drawn spiral

DRAWN = {"c_wind": 60e-15, "sub_pad_cox": 100e-15, "sub_tap_cox": 200e-15,
         "sub_rfo_cox": 100e-15, "lead_c": 210e-15, "lead_r": 0.19, "lead_l": 57e-12}
COIL_LOADS = {"c_wind": 1.0, "c_sub": 1.0, "c_lead": 1.0, "lead_r": 1.0, "lead_l": 1.0}


def test_drawn_loads_sum_the_ground_nodes():
    loads = tune.drawn_loads(DRAWN, COIL_LOADS)
    print(loads)
    assert loads["c_sub"] == pytest.approx(400e-15)
    assert loads["c_lead"] == pytest.approx(210e-15)
    assert sorted(tune.drawn_loads(DRAWN, {"c_wind": 1.0})) == ["c_wind"]


def test_anchored_grid_equals_the_drawn_coil_at_its_own_point(tmp_path):
    table = loads_table(tmp_path)
    solved = {"l_half": 0.8e-9, "k": 0.6, "q": 5.0}
    l_grid, k_grid = np.array([0.8e-9, 1.0e-9]), np.array([0.6, 0.7])
    q, values = tune.anchored(l_grid, k_grid, table, COIL_LOADS, DRAWN, solved)
    print("anchored Q:", q)
    assert q[0, 0] == pytest.approx(5.0)
    assert values["c_sub"][0, 0] == pytest.approx(400e-15)
    assert values["lead_r"][0, 0] == pytest.approx(0.19)

    # elsewhere each follows the table's own ratio
    assert q[1, 1] == pytest.approx(5.0 * (8 + 1.0 - 2.8) / (8 + 0.8 - 2.4))
    assert values["c_wind"][1, 0] == pytest.approx(60e-15 * 150 / 130)
    assert values["c_sub"][0, 1] == pytest.approx(400e-15 * 440 / 420)


def test_an_anchor_past_the_grid_takes_its_nearest_edge(tmp_path):
    table = loads_table(tmp_path)
    outside = {"l_half": 0.8e-9, "k": 0.73, "q": 5.0}
    edge = {"l_half": 0.8e-9, "k": 0.7, "q": 5.0}
    args = (np.array([0.8e-9]), np.array([0.6]), table, COIL_LOADS, DRAWN)
    assert tune.anchored(*args, outside)[0] == pytest.approx(tune.anchored(*args, edge)[0])


def test_a_garbled_solve_fails(tmp_path):
    path = tmp_path / "tcoil.json"
    path.write_text('{"greenhouse": {"l_half_nh": 0.8}}')
    with pytest.raises(SystemExit):
        tune.read_solved(path)
    with pytest.raises(SystemExit):
        tune.read_solved(tmp_path / "none.json")


# worst over the corners

def test_worst_takes_each_figure_from_its_own_worst_corner(monkeypatch):
    figures = {"cold": (-20.0, 0.5), "hot": (-15.0, 0.4)}

    def fake(freq, temp, loads, lumped, bond, l_half, k, bridge, q, values):
        return figures[loads]

    monkeypatch.setattr(tune, "grid_figures", fake)
    for order in (("cold", "hot"), ("hot", "cold")):
        corners = {name: {"temp": 27.0} for name in order}
        measured = {name: (None, name) for name in order}
        s11, loss = tune.worst(corners, measured, {}, {}, 1e-9, 0.7)
        print(order, s11, loss)
        assert (s11, loss) == (-15.0, 0.5)


# the drawn coil with one part changed

def test_scaled_changes_only_the_parts_named():
    drawn = {"lead_c": 200e-15, "lead_r": 0.2, "c_wind": 70e-15}
    changed = tune.scaled(drawn, {"lead_c", "c_wind"}, 0.5)
    assert changed == {"lead_c": pytest.approx(100e-15), "lead_r": 0.2,
                       "c_wind": pytest.approx(35e-15)}
    assert drawn["lead_c"] == 200e-15


def test_scaling_a_part_the_coil_lacks_fails():
    with pytest.raises(KeyError):
        tune.scaled({"lead_r": 0.2}, {"lead_c"}, 0.5)


def test_every_drawn_part_names_parameters_of_the_drawn_netlist():
    names = set(tune.read_drawn())
    for part, (parts, factor) in tune.DRAWN_PARTS.items():
        assert parts <= names, part
        assert 0 < factor < 1
