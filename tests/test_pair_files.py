"""Transformer files read by the model."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.coilfile import (SpiceFileError, pair_drawn_names, pair_names, read_pair,  # noqa: E402
                            read_pair_drawn)

CASES = ROOT / "tests" / "cases"


def test_known_lumped_pair():
    pair = read_pair(CASES / "pair_known.sp")
    print("pair:", {name: f"{value:.4g}" for name, value in pair.items()})
    assert set(pair) == set(pair_names())
    assert pair["l_n2"] == pytest.approx(0.49848e-9)
    assert pair["k_p1n2"] == pytest.approx(-0.48146)
    assert pair["c_n_rfo"] == pytest.approx(70e-15)
    assert pair["c_pn_tap"] == pytest.approx(40e-15)
    assert pair["lead_n_c"] == pytest.approx(190e-15)

    # l_diff and r_half from their own expressions
    l_diff = 0.49848e-9 * (1 + 0.62189)
    assert pair["l_diff"] == pytest.approx(l_diff, rel=1e-12)
    assert pair["r_half"] == pytest.approx(2 * math.pi * 2.45e9 * l_diff / 8, rel=1e-12)


def test_known_drawn_pair():
    pair = read_pair_drawn(CASES / "pair_drawn_known.sp")
    assert set(pair) == set(pair_drawn_names())
    assert pair["n1_l1"] == pytest.approx(4.9381e-11)
    assert pair["k_n1n2"] == pytest.approx(0.33288)
    assert pair["sub_n_tap_rsi"] == pytest.approx(6.7)
    assert pair["sub_p_pad_csi"] == pytest.approx(1e-18)
    assert pair["c_pn_pad"] == pytest.approx(20e-15)


@pytest.mark.parametrize("case, name", [
    ("pair_missing.sp", "l_n2"),
    ("pair_word.sp", "k_p1n1"),
    ("pair_suffix.sp", "c_pn_tap"),
    ("pair_coupling.sp", "k_p2n2"),
    ("pair_not_definite.sp", "positive definite"),
    ("pair_own_q.sp", "r_half"),
    ("pair_lead_zero.sp", "lead_n_l"),
])
def test_garbled_lumped_pair_fails_naming_file_and_parameter(case, name):
    path = CASES / case
    with pytest.raises(SpiceFileError) as caught:
        read_pair(path)
    print(f"{case}: {caught.value}")
    assert str(path) in str(caught.value)
    assert name in str(caught.value)


@pytest.mark.parametrize("case, name", [
    ("pair_drawn_missing.sp", "sub_n_tap_rsi"),
    ("pair_drawn_word.sp", "n2_r1"),
    ("pair_drawn_negative.sp", "p2_r0"),
    ("pair_drawn_suffix.sp", "lead_p_l"),
    ("pair_drawn_not_definite.sp", "positive definite"),
])
def test_garbled_drawn_pair_fails_naming_file_and_parameter(case, name):
    path = CASES / case
    with pytest.raises(SpiceFileError) as caught:
        read_pair_drawn(path)
    print(f"{case}: {caught.value}")
    assert str(path) in str(caught.value)
    assert name in str(caught.value)


@pytest.mark.parametrize("reader", [read_pair, read_pair_drawn])
def test_missing_pair_file_fails(reader):
    with pytest.raises(OSError):
        reader(CASES / "pair_no_such_file.sp")


def test_each_reader_refuses_the_other_file():
    with pytest.raises(SpiceFileError):
        read_pair(CASES / "pair_drawn_known.sp")
    with pytest.raises(SpiceFileError):
        read_pair_drawn(CASES / "pair_known.sp")
