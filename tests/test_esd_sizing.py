"""esd_dual sizing measurements."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))

import size_esd  # noqa: E402


def synthetic_sweep(njs, saturation, resistance, temperature_c):
    thermal = size_esd.BOLTZMANN_OVER_Q * (temperature_c + 273.15)
    currents = np.logspace(-5, math.log10(0.05), 120)
    voltages = njs * thermal * np.log(currents / saturation) + currents * resistance
    return currents, voltages


def test_fit_recovers_known_diode():
    print("fitting a synthetic diode of njs 1.3, Is 2e-15 A, 75 ohm at 27 C")
    currents, voltages = synthetic_sweep(1.3, 2e-15, 75.0, 27.0)
    fit = size_esd.fit_diode(currents, voltages, 27.0)
    assert fit["njs"] == pytest.approx(1.3, rel=1e-3)
    assert fit["is"] == pytest.approx(2e-15, rel=1e-2)
    assert fit["r"] == pytest.approx(75.0, rel=1e-3)
    assert fit["residual"] < 1e-6


def test_fit_uses_corner_temperature():
    print("fitting the same curve at -40 C and at 125 C")
    currents, voltages = synthetic_sweep(1.0, 1e-18, 40.0, -40.0)
    cold = size_esd.fit_diode(currents, voltages, -40.0)
    assert cold["njs"] == pytest.approx(1.0, rel=1e-3)
    hot = size_esd.fit_diode(currents, voltages, 125.0)
    assert hot["njs"] == pytest.approx(233.15 / 398.15, rel=1e-3)


def test_drop_known_answer():
    print("drop of 100 fingers at 1.5 A with njs 1, Vt 25 mV, Is 1e-15 A, 100 ohm")
    fit = {"njs": 1.0, "vt": 0.025, "is": 1e-15, "r": 100.0}
    expected = 0.025 * math.log(0.015 / 1e-15) + 0.015 * 100.0
    assert size_esd.diode_drop(fit, 100) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(2.2585, abs=1e-3)
    assert size_esd.diode_drop(fit, 200) < size_esd.diode_drop(fit, 100)


def test_worst_picks_largest_in_either_order():
    print("picking the worst corner from unequal drops in both orders")
    assert size_esd.worst({"tt": 1.2, "ss_cold": 1.4}) == ("ss_cold", 1.4)
    assert size_esd.worst({"ss_cold": 1.4, "tt": 1.2}) == ("ss_cold", 1.4)
    assert size_esd.worst({"tt": 1.4, "ss_cold": 1.2}) == ("tt", 1.4)


def test_missing_or_garbled_input_fails():
    print("rejecting a bad sweep and an empty worst")
    with pytest.raises(ValueError):
        size_esd.fit_diode([1e-3, -1e-3, 2e-3, 3e-3, 4e-3], [0.6, 0.6, 0.62, 0.63, 0.64], 27.0)
    with pytest.raises(ValueError):
        size_esd.worst({})
