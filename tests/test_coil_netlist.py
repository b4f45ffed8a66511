"""Drawn coil ladder and netlist."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from coil import netlist  # noqa: E402
from model import network as nw  # noqa: E402
from model.coilfile import SpiceFileError, read_drawn, read_params  # noqa: E402
from spice import coil_admittances  # noqa: E402

F_Q = 2.45e9

# unequal halves, so a swapped pair shows
VALUES = {
    "title": "unequal halves with values typed in",
    "tc_al": 3.9e-3, "frequency": F_Q,
    "ladders": {"pad": {"r0": 1.2, "l0": 0.78e-9, "r1": 2.5, "l1": 0.05e-9},
                "rfo": {"r0": 1.5, "l0": 0.9e-9, "r1": 3.1, "l1": 0.04e-9}},
    "mutual": 0.55e-9, "c_wind": 35e-15,
    "ground": "silicon at 6 ohm cm, typed in",
    "substrate": {"kind": "silicon", "rho_ohm_cm": 6.0, "range": (1, 20),
                  "nodes": {"pad": (60e-15, 900.0, 8e-15), "tap": (120e-15, 450.0, 16e-15),
                            "rfo": (70e-15, 800.0, 9e-15)}},
    "lead": {"r": 0.2, "l": 0.06e-9, "c": 40e-15},
}


# ladder fit

def test_ladder_recovers_a_known_ladder():
    known = {"r0": 2.1, "l0": 0.80e-9, "r1": 1.7, "l1": 0.053e-9}
    z = netlist.ladder_impedance(known, F_Q)
    omega = 2 * math.pi * F_Q
    fitted = netlist.fit_ladder(known["r0"], known["l0"] + known["l1"], z.real, z.imag / omega,
                                F_Q)
    print("fitted:", {name: f"{value:.5g}" for name, value in fitted.items()})
    for name in known:
        assert fitted[name] == pytest.approx(known[name], rel=1e-9)


def test_ladder_exact_at_dc_and_at_the_fit():
    r_dc, l_dc, r_f, l_f = 2.0, 0.85e-9, 2.6, 0.83e-9
    ladder = netlist.fit_ladder(r_dc, l_dc, r_f, l_f, F_Q)
    z_dc = netlist.ladder_impedance(ladder, 1.0)
    z_f = netlist.ladder_impedance(ladder, F_Q)
    assert z_dc.real == pytest.approx(r_dc, rel=1e-6)
    assert z_dc.imag / (2 * math.pi) == pytest.approx(l_dc, rel=1e-6)
    assert z_f.real == pytest.approx(r_f, rel=1e-12)
    assert z_f.imag / (2 * math.pi * F_Q) == pytest.approx(l_f, rel=1e-12)


def test_ladder_error_sees_a_factor_of_two():
    ladder = netlist.fit_ladder(2.0, 0.85e-9, 2.6, 0.83e-9, F_Q)
    freq = np.array([2.3e9, 2.45e9, 2.5e9])
    z = netlist.ladder_impedance(ladder, freq)
    r, l = z.real, z.imag / (2 * np.pi * freq)
    assert max(netlist.ladder_error(ladder, freq, r, l)) < 1e-12
    r_miss, l_miss = netlist.ladder_error(ladder, freq, 2 * r, l)
    assert r_miss == pytest.approx(0.5) and l_miss < 1e-12


@pytest.mark.parametrize("r_f, l_f", [(1.9, 0.83e-9), (2.6, 0.86e-9), (float("nan"), 0.8e-9)])
def test_ladder_refuses_what_it_cannot_follow(r_f, l_f):
    with pytest.raises(netlist.LadderError) as caught:
        netlist.fit_ladder(2.0, 0.85e-9, r_f, l_f, F_Q)
    print(caught.value)


def test_coupling_above_one_fails():
    ladders = [{"l0": 0.5e-9}, {"l0": 0.5e-9}]
    with pytest.raises(netlist.LadderError):
        netlist.coupling(0.6e-9, ladders)


# netlist against the model's network

@pytest.mark.parametrize("temp", [27, 125])
def test_model_matches_the_netlist(tmp_path, temp):
    path = netlist.write(tmp_path / "tcoil_drawn.sp", VALUES)
    freq, y_spice = coil_admittances(tmp_path, path, "tcoil_drawn", temp, grounded=1)
    y_model = nw.drawn_tcoil(freq, read_drawn(path), [temp])[0]
    error = np.abs(y_model - y_spice).max() / np.abs(y_spice).max()
    print(f"{temp} C: largest difference {error:.2e} of the largest admittance")
    assert error < 1e-4


def test_swapped_halves_exchange_s11_and_s22(tmp_path):
    freq = np.array([F_Q])
    coil = read_drawn(netlist.write(tmp_path / "tcoil_drawn.sp", VALUES))
    swapped = dict(coil)
    for part in ("r0", "l0", "r1", "l1"):
        swapped[f"pad_{part}"], swapped[f"rfo_{part}"] = coil[f"rfo_{part}"], coil[f"pad_{part}"]
    for part in ("cox", "rsi", "csi"):
        swapped[f"sub_pad_{part}"], swapped[f"sub_rfo_{part}"] = (coil[f"sub_rfo_{part}"],
                                                                  coil[f"sub_pad_{part}"])
    s = nw.s_from_y(nw.two_port(nw.drawn_tcoil(freq, coil, [27])))[0, 0]
    s_swapped = nw.s_from_y(nw.two_port(nw.drawn_tcoil(freq, swapped, [27])))[0, 0]
    print(f"S11 {s[0, 0]:.4f}, S22 {s[1, 1]:.4f}; swapped S11 {s_swapped[0, 0]:.4f}")
    assert abs(s[0, 0] - s[1, 1]) > 1e-3
    assert s_swapped[0, 0] == pytest.approx(s[1, 1], abs=1e-9)
    assert s_swapped[1, 1] == pytest.approx(s[0, 0], abs=1e-9)


def test_shield_stand_in_is_said_only_under_a_shield(tmp_path):
    shielded = dict(VALUES, substrate={
        "kind": "poly shield",
        "nodes": {"pad": (99e-15, 14.6, 1e-18), "tap": (199e-15, 7.3, 1e-18),
                  "rfo": (99e-15, 14.6, 1e-18)}})
    stand_in = "csi (1e-18 F) stands in for the silicon branch"
    assert stand_in in netlist.text(shielded)
    assert stand_in not in netlist.text(VALUES)
    coil = read_drawn(netlist.write(tmp_path / "tcoil_drawn.sp", shielded))
    assert coil["sub_tap_rsi"] == pytest.approx(7.3)


# garbled files

@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".param lead_r = 0.2 ", ".param "), "lead_r"),
    (lambda text: text.replace("pad_r0 = 1.2", "pad_r0 = -1.2"), "pad_r0"),
    (lambda text: text.replace("k_ladder = ", "k_ladder = 1"), "k_ladder"),
    (lambda text: text.replace("lead_c = 4e-14", "lead_c = 4x"), "lead_c"),
])
def test_garbled_drawn_file_fails(tmp_path, change, message):
    path = tmp_path / "tcoil_drawn.sp"
    path.write_text(change(netlist.text(VALUES)))
    with pytest.raises(SpiceFileError) as caught:
        read_drawn(path)
    print(caught.value)
    assert message in str(caught.value)


# strike path include

def test_paths_include_is_written_and_read_back(tmp_path):
    path = netlist.write_paths(tmp_path / "tcoil_paths.sp", 0.29991)
    print(path.read_text())
    head = path.read_text().splitlines()[:2]
    assert head[0].startswith("* tcoil")
    assert "Generated by make coil" in head[1] and "do not edit" in head[1]
    assert read_params(path) == {"rpath_lead": pytest.approx(0.2999, abs=1e-9)}


@pytest.mark.parametrize("ohm", [0.0, -0.3, float("nan"), float("inf")])
def test_paths_include_refuses_an_impossible_lead(tmp_path, ohm):
    with pytest.raises(ValueError) as caught:
        netlist.write_paths(tmp_path / "tcoil_paths.sp", ohm)
    print(caught.value)
    assert not (tmp_path / "tcoil_paths.sp").exists()


# the spiral's own file

def test_spiral_file_is_written_again_byte_for_byte():
    path = ROOT / "ip" / "tcoil_drawn.sp"
    named = read_params(path)
    comments = path.read_text().splitlines()
    ground = next(line for line in comments if line.startswith("* ground under the winding: "))
    ladders = {half: {part: named[f"{half}_{part}"] for part in ("r0", "l0", "r1", "l1")}
               for half in netlist.HALVES}
    values = {
        "title": comments[3][2:], "tc_al": named["tc_al"], "frequency": F_Q,
        "ladders": ladders,
        "mutual": named["k_ladder"] * math.sqrt(ladders["pad"]["l0"] * ladders["rfo"]["l0"]),
        "c_wind": named["c_wind"], "ground": ground.split(": ", 1)[1],
        "substrate": {"kind": "poly shield",
                      "nodes": {node: tuple(named[f"sub_{node}_{part}"]
                                            for part in ("cox", "rsi", "csi"))
                                for node in netlist.SUBSTRATE_NODES}},
        "lead": {part: named[f"lead_{part}"] for part in ("r", "l", "c")},
    }
    print(f"writing {path.name} again from its own values")
    assert netlist.text(values) == path.read_text()
