"""Path resistance arithmetic of the core layout."""

import re

import pytest

import core


def test_strap_counts_squares_at_125_c():
    print("met3 strap of 10 squares, then spread along its length")
    hot = 1 + 3.9e-3 * 98
    assert core.strap("met3", 10, 1) == pytest.approx(0.56 * hot)
    assert core.strap("met3", 10, 1, distributed=True) == pytest.approx(0.56 * hot / 3)
    assert core.strap("met1", 1, 2) == pytest.approx(0.0725 * hot)


def test_cuts_and_parallel_branches():
    print("cuts in parallel and branches combined")
    assert core.cuts("ptap", 585) == pytest.approx(1.0)
    assert core.cuts("ntap", 185) == pytest.approx(1.0)
    assert core.cuts("via2", 4) == pytest.approx(2.0)
    assert core.parallel(2.0, 2.0) == pytest.approx(1.0)
    assert core.parallel(1.0, 3.0) == pytest.approx(0.75)
    assert core.pair(10, 1) == pytest.approx(core.strap("met3", 10, 1) / 2)


@pytest.mark.parametrize("call", [
    lambda: core.cuts("mcon", 0),
    lambda: core.strap("met2", 1, 0),
    lambda: core.strap("met2", -1, 1),
    lambda: core.parallel(),
    lambda: core.parallel(1.0, 0.0),
])
def test_impossible_paths_raise(call):
    print("a path with no cuts, no width or no branch must fail")
    with pytest.raises(ValueError):
        call()


def test_paths_file_keeps_each_strike_apart(tmp_path):
    print("unequal strikes written to the bench include")
    paths = {"positive": {"strap": 0.1, "clamp": 0.05}, "negative": {"taps": 0.25}}
    target = tmp_path / "paths.sp"
    core.write_paths(paths, target)
    text = target.read_text()
    values = dict(re.findall(r"^\.param (\w+) = (\S+)$", text, re.M))
    assert float(values["rpath_pos"]) == pytest.approx(0.15)
    assert float(values["rpath_neg"]) == pytest.approx(0.25)
    assert text.startswith("* daupad_core strike path resistances")


def test_spread_weights_each_stretch_by_its_share():
    print("two loads on a met3 sheet, in both orders, then many loads")
    square = core.strap("met3", 1, 1)
    assert core.spread(("met3",), [1, 2], 1) == pytest.approx(1.25 * square)
    assert core.spread(("met3",), [2, 1], 1) == pytest.approx(1.25 * square)
    even = [index / 1000 for index in range(1, 1001)]
    assert core.spread(("met3",), even, 1) == pytest.approx(square / 3, rel=0.01)
    assert core.sheet(("met3", "met4"), 0, 1) == 0.0


def test_stripe_run_feeds_each_stretch_from_its_lanes():
    print("a 10 um met1 stripe with one lane in the middle")
    tap = {"metal": (0.0, 1.0)}
    end_fed = core.strap("met1", 4, 1, distributed=True)
    assert core.stripe_run(tap, 0, 10, [(4, 6)]) == pytest.approx(end_fed / 2)
    assert core.mcon_stack(10) == pytest.approx(2.3 + core.strap("li", 0.5, 1) / 10)
