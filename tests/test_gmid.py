"""gm/ID table reading."""

import math

import pytest

import gmid


def test_capacitance_known_answer():
    print("1 pF at 2.45 GHz, either sign of the current")
    current = 2 * math.pi * 2.45e9 * 1e-12
    assert gmid.capacitance(current) == pytest.approx(1e-12, rel=1e-9)
    assert gmid.capacitance(-current) == pytest.approx(1e-12, rel=1e-9)
    assert gmid.capacitance(current, 2 * 2.45e9) == pytest.approx(0.5e-12, rel=1e-9)


def test_zero_frequency_fails():
    print("a capacitance at 0 Hz")
    with pytest.raises(ValueError):
        gmid.capacitance(1e-3, 0)
