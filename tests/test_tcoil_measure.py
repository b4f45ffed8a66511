"""T-coil tuning measurements."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))

import tune_tcoil as tune  # noqa: E402

FREQ = np.linspace(0.5e9, 5e9, 46)


def source_voltage(z_in):
    return z_in / (z_in + 50.0)


# reflection from the pad voltage

def test_matched_pad_reflects_nothing():
    assert tune.reflection_db(0.5) < -200


def test_reflection_of_known_loads():
    assert tune.reflection_db(source_voltage(100.0)) == pytest.approx(-9.542, abs=1e-3)
    assert tune.reflection_db(source_voltage(25.0)) == pytest.approx(-9.542, abs=1e-3)
    assert tune.reflection_db(source_voltage(50 + 50j)) == pytest.approx(-6.990, abs=1e-3)
    assert tune.reflection_db(source_voltage(1e-9)) == pytest.approx(0.0, abs=1e-6)


# loss into the far-port resistors

def test_matched_lossless_path_has_no_loss():
    assert tune.loss_db(0.5, 0.5 / 50) == pytest.approx(0.0, abs=1e-9)


def test_half_power_is_three_db():
    volts = 0.5 / math.sqrt(2)
    assert tune.loss_db(volts, volts / 50) == pytest.approx(3.0103, abs=1e-3)


def test_loss_uses_the_conjugate_current():
    assert tune.loss_db(0.5j, 0.01j) == pytest.approx(0.0, abs=1e-9)


def test_reversed_bank_current_fails():
    with pytest.raises(ValueError):
        tune.loss_db(0.5, -0.01)


# worst over corners

def test_worst_in_both_orders():
    assert tune.worst({"tt": -20.0, "ss_hot": -15.0}) == ("ss_hot", -15.0)
    assert tune.worst({"tt": -15.0, "ss_hot": -20.0}) == ("tt", -15.0)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        tune.worst({})


# wrdata files

def write(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    return path


def test_columns_read_as_complex(tmp_path):
    path = write(tmp_path, " frequency v(pad) v(pad)\n 2.45e9 0.25 -0.5\n 2.5e9 0.5 0.0\n")
    data = tune.read_columns(path, ["v(pad)"])
    assert data["freq"][0] == 2.45e9
    assert data["v(pad)"][0] == 0.25 - 0.5j


def test_missing_column_fails(tmp_path):
    path = write(tmp_path, " frequency v(pad)\n 2.45e9 0.25\n")
    with pytest.raises(ValueError):
        tune.read_columns(path, ["v(pad)"])


def test_garbled_row_fails(tmp_path):
    path = write(tmp_path, " frequency v(pad) v(pad)\n 2.45e9 0.25\n")
    with pytest.raises(ValueError):
        tune.read_columns(path, ["v(pad)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tune.read_columns(tmp_path / "none.txt", ["v(pad)"])


def test_sweep_without_centre_fails():
    with pytest.raises(ValueError):
        tune.at_centre(np.array([2.3e9, 2.4e9, 2.5e9]))


# coil two-port

def ideal(k, r_half=0.0, c_tap=800e-15):
    l_half, bridge = tune.constant_resistance(c_tap, k)
    w = 2 * np.pi * FREQ
    y = tune.coil_network(FREQ, l_half, k, r_half, 0.0, 0.0, bridge, 0.0,
                          1j * w * c_tap, np.full(FREQ.shape, 1 / 50.0))
    return tune.drive(y)


def test_constant_resistance_coil_is_matched_everywhere():
    v_pad, v_rfo = ideal(0.5)
    assert tune.reflection_db(v_pad).max() < -100
    assert tune.loss_db(v_rfo, v_rfo / 50).max() == pytest.approx(0.0, abs=1e-9)


def test_reversed_coupling_is_not_matched():
    v_pad, _ = ideal(0.5)
    l_half, bridge = tune.constant_resistance(800e-15, 0.5)
    w = 2 * np.pi * FREQ
    y = tune.coil_network(FREQ, l_half, -0.5, 0.0, 0.0, 0.0, bridge, 0.0,
                          1j * w * 800e-15, np.full(FREQ.shape, 1 / 50.0))
    reversed_pad, _ = tune.drive(y)
    assert tune.reflection_db(reversed_pad).max() > -15


def test_series_resistance_costs_loss():
    _, v_rfo = ideal(0.5, r_half=2.0)
    loss = tune.loss_db(v_rfo, v_rfo / 50)
    assert 0.05 < loss.min() and loss.max() < 1.0


def test_constant_resistance_start():
    l_half, bridge = tune.constant_resistance(550e-15, 0.5)
    assert l_half == pytest.approx(0.458e-9, rel=1e-2)
    assert bridge == pytest.approx(45.8e-15, rel=1e-2)


# winding inductance

def test_straight_bar_matches_the_closed_form():
    length, width = 100.0, 10.0
    segment = (0, 0.0, 0.0, length)
    gmd = 0.2235 * (width + tune.THICKNESS)
    found = tune.partial_mutual(segment, segment, gmd)
    cm = length * 1e-4
    spread = (width + tune.THICKNESS) * 1e-4
    expected = 2 * cm * (math.log(2 * cm / spread) + 0.50049 + spread / (3 * cm)) * 1e-9
    assert found == pytest.approx(expected, rel=1e-2)


def test_parallel_filaments_match_the_closed_form():
    length, distance = 100.0, 10.0
    ratio = length / distance
    cm = length * 1e-4
    expected = 2 * cm * (math.log(ratio + math.sqrt(1 + ratio ** 2))
                         - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio) * 1e-9
    same = tune.partial_mutual((0, 0.0, 0.0, length), (0, distance, 0.0, length), 1.0)
    opposite = tune.partial_mutual((0, 0.0, 0.0, length), (0, distance, length, 0.0), 1.0)
    assert same == pytest.approx(expected, rel=1e-6)
    assert opposite == pytest.approx(-expected, rel=1e-6)


def test_spiral_halves_are_equal_and_aid():
    geometry = tune.spiral(280.0)
    segments = tune.spiral_segments(280.0)
    assert 0.3 < geometry["k"] < 0.7
    assert segments[0][5] == 0.0 and segments[-1][6] == pytest.approx(1.0)
    first = sum(abs(s[3] - s[2]) for s in segments if s[4] == 1)
    second = sum(abs(s[3] - s[2]) for s in segments if s[4] == 2)
    assert first == pytest.approx(second)


def test_spiral_too_small_fails():
    with pytest.raises(ValueError):
        tune.spiral(100.0)


# capacitors read from the netlists

def test_fixed_caps(tmp_path):
    path = tmp_path / "part.sp"
    path.write_text("* part\ncbond PAD VSS 60f $ bond pad\nclead RFO VSS 0.01p\n"
                    "xb RFO PAD cap w=1 l=1\n")
    assert tune.fixed_caps(path) == [("cbond", "PAD", "VSS", pytest.approx(60e-15)),
                                     ("clead", "RFO", "VSS", pytest.approx(10e-15))]


def test_unread_capacitor_fails(tmp_path):
    path = tmp_path / "part.sp"
    path.write_text("* part\ncbond PAD VSS {cpad}\n")
    with pytest.raises(ValueError):
        tune.fixed_caps(path)
