"""Whole pad DRC runs and their reports."""

import pytest

import pad_drc
from coil import drc
from conftest import one_box_gds

CASES = pad_drc.ROOT / "tests" / "cases"


def test_narrow_met5_is_caught(tmp_path):
    # a met5 strip 1 um wide, under met5's 1.6 um
    narrow = one_box_gds(tmp_path / "narrow.gds", pad_drc.TOP, (0.0, 0.0, 20.0, 1.0))
    counts = pad_drc.magic(narrow, tmp_path / "magic")
    print(f"Magic: {dict(counts)}")
    assert counts == {"met5.1": 1}
    counts = drc.run(narrow, tmp_path / "klayout", top=pad_drc.TOP)
    print(f"KLayout: {dict(counts)}")
    assert counts["m5.1"] == 1


def test_gds_without_the_pad_fails(tmp_path):
    with pytest.raises(drc.DrcError) as caught:
        pad_drc.magic(one_box_gds(tmp_path / "core_only.gds", "daupad_core",
                                  (0.0, 0.0, 5.0, 5.0)), tmp_path / "magic")
    print(caught.value)
    assert "no cell daupad in the GDS" in str(caught.value)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(drc.DrcError) as caught:
        pad_drc.magic(tmp_path / "none.gds", tmp_path / "magic")
    print(caught.value)
    assert "none.gds is not there" in str(caught.value)


def test_magic_output_is_read():
    counts = pad_drc.magic_violations((CASES / "pad_magic_two_rules.txt").read_text())
    print(dict(counts))
    assert counts == {"met5.1": 2, "met1.1": 1}


@pytest.mark.parametrize("case, words", [("pad_magic_cut_short", "did not reach the end"),
                                         ("pad_magic_miscount", "is not the sum"),
                                         ("pad_magic_garbled", "can't be read"),
                                         ("pad_magic_fast_rules", "full rules")])
def test_bad_magic_output_fails(case, words):
    with pytest.raises(drc.DrcError) as caught:
        pad_drc.magic_violations((CASES / f"{case}.txt").read_text())
    print(caught.value)
    assert words in str(caught.value)
