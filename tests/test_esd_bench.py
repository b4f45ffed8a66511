"""Strike benches on a resistive pad."""

import pytest

from spice import ROOT, run_bench

# unequal paths, so a bench that reads the other strike's figure or leaves a part out fails
PATHS = {"rpath_pos": 0.1, "rpath_neg": 0.25, "rpath_lead": 0.6}
LEAD = PATHS["rpath_lead"]


@pytest.mark.parametrize("bench, polarity, core", [("esd_pos", 1, 0.1), ("esd_neg", -1, 0.25)])
def test_drive_reaches_the_current_and_adds_the_metal_drop(tmp_path, bench, polarity, core):
    path = core + LEAD
    print(f"{bench}: 10 ohm pad, drive raised from 80 V, {core} ohm of core path and "
          f"{LEAD} ohm of tap lead")
    figures = run_bench(bench, "esd_resistive.sp", PATHS, tmp_path)
    current = figures["pulse_current_a"]
    assert 1.5 <= current <= 1.53
    tap = 9 * current + path * current
    if polarity > 0:
        assert figures["ct_peak_v"] == pytest.approx(tap, rel=5e-3)
        assert figures["pad_peak_v"] == pytest.approx(10 * current, rel=5e-3)
        assert figures["rfo_peak_v"] == pytest.approx(9 * current, rel=5e-3)
        assert figures["lna_vgs_peak_v"] == pytest.approx(4.5 * current, rel=5e-3)
    else:
        assert figures["ct_min_v"] == pytest.approx(-tap, rel=5e-3)
        assert figures["pad_min_v"] == pytest.approx(-10 * current, rel=5e-3)
        assert figures["rfo_min_v"] == pytest.approx(-9 * current, rel=5e-3)
        assert figures["lna_vgs_min_v"] == pytest.approx(-4.5 * current, rel=5e-3)
    assert figures["core_ohm"] == pytest.approx(core)
    assert figures["lead_ohm"] == pytest.approx(LEAD)
    assert figures["path_ohm"] == pytest.approx(path)
    assert figures["metal_drop_v"] == pytest.approx(path * current, rel=5e-3)
    assert figures["charge_v"] == pytest.approx(60 * current, rel=1e-2)
    assert figures["fixture_peak_ma"] == pytest.approx(9 * current / 1e6 * 1e3, rel=1e-2)


@pytest.mark.parametrize("bench", ["esd_pos", "esd_neg"])
def test_strike_without_the_lead_fails(tmp_path, bench):
    print(f"{bench}: no rpath_lead given")
    with pytest.raises(RuntimeError, match="rpath_lead"):
        run_bench(bench, "esd_resistive.sp", {"rpath_pos": 0.1, "rpath_neg": 0.25}, tmp_path)


@pytest.mark.parametrize("bench", ["esd_pos", "esd_neg"])
def test_strike_benches_read_the_whole_pad_paths(bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    includes = [line for line in deck if line.lower().startswith(".include build/")]
    print(f"{bench}: {includes}")
    assert includes == [".include build/gds/daupad_paths.sp"]
    polarity = "pos" if bench == "esd_pos" else "neg"
    assert f".param rpath_core = {{rpath_{polarity}}}" in deck
