"""Coil and bond pad files read by the model."""

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.coilfile import BOND_NODES, SpiceFileError, read_bond, read_drawn  # noqa: E402
from model.predict import coil_values  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_coil_as_written():
    coil = coil_values()
    print("coil:", {name: f"{value:.4g}" for name, value in coil.items()})

    # r_half comes from its own expression, 2 pi f L / Q
    expected = 2 * 3.14159265 * coil["f_q"] * coil["l_half"] / coil["q_coil"]
    assert coil["r_half"] == pytest.approx(expected, rel=1e-9)


def test_known_coil_file():
    coil = coil_values(CASES / "model_coil_known.sp")
    assert coil["l_half"] == pytest.approx(0.954e-9)
    assert coil["k_coil"] == pytest.approx(0.564)
    assert coil["c_sub"] == pytest.approx(527e-15)
    assert coil["c_lead"] == pytest.approx(46.1e-15)
    assert coil["lead_r"] == pytest.approx(0.31)
    assert coil["lead_l"] == pytest.approx(62e-12)
    assert coil["f_q"] == pytest.approx(2.45e9)
    assert coil["r_half"] == pytest.approx(2 * 3.14159265 * 2.45e9 * 0.954e-9 / 8, rel=1e-9)


def test_lumped_tap_lead_is_the_drawn_one():
    lumped = coil_values()
    drawn = read_drawn()
    for ours, theirs in (("lead_r", "lead_r"), ("lead_l", "lead_l"), ("c_lead", "lead_c")):
        print(f"{ours} {lumped[ours]:.4g} in the lumped coil, {drawn[theirs]:.4g} drawn")
        assert lumped[ours] == pytest.approx(drawn[theirs], rel=0.01)


def test_lumped_capacitances_are_the_drawn_spiral_solve():
    path = ROOT / "build" / "coil" / "tcoil.json"
    assert path.is_file(), f"{path} is not there: run make coil"
    solved = json.loads(path.read_text())
    lumped = coil_values()
    for ours, theirs in (("c_wind", "c_wind_ff"), ("c_sub", "c_ground_ff"), ("c_lead", "lead_c_ff")):
        print(f"{ours} {lumped[ours] * 1e15:.1f} fF in the lumped coil, "
              f"{solved[theirs]:.1f} fF solved")
        assert lumped[ours] * 1e15 == pytest.approx(solved[theirs], rel=0.01)


def test_resistance_override():
    assert coil_values(r_half=3.5)["r_half"] == 3.5


def test_bond_pad_as_written():
    bond = read_bond()
    for name, (first, second, farads) in bond.items():
        print(f"{name}: {first} to {second}, {farads * 1e15:.2f} fF")
        assert {first, second} <= set(BOND_NODES)
        assert 0 < farads < 1e-12
    assert {node for first, second, _ in bond.values() for node in (first, second)} \
        == set(BOND_NODES)


@pytest.mark.parametrize("case, name", [
    ("model_coil_missing.sp", "l_half"),
    ("model_coil_word.sp", "k_coil"),
    ("model_coil_suffix.sp", "c_wind"),
    ("model_coil_lead_missing.sp", "lead_l"),
    ("model_coil_lead_word.sp", "lead_r"),
    ("model_coil_lead_zero.sp", "lead_l"),
    ("model_coil_lead_expression.sp", "lead_r"),
])
def test_garbled_coil_fails_naming_file_and_parameter(case, name):
    path = CASES / case
    with pytest.raises(SpiceFileError) as caught:
        coil_values(path)
    print(f"{case}: {caught.value}")
    assert str(path) in str(caught.value)
    assert name in str(caught.value)


def test_missing_coil_file_fails():
    with pytest.raises(OSError):
        coil_values(CASES / "model_no_such_coil.sp")


def test_garbled_coil_value_is_never_taken_as_zero():
    # the suffix case must not read 35.3q as 35.3 or as 0
    with pytest.raises(SpiceFileError):
        coil_values(CASES / "model_coil_suffix.sp")
    assert math.isfinite(coil_values()["c_wind"])
