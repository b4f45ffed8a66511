"""Strike benches on a resistive pad."""

import pytest

from spice import run_bench

# unequal paths, so a bench that reads the other strike's figure fails
PATHS = {"rpath_pos": 0.1, "rpath_neg": 0.25}


@pytest.mark.parametrize("bench, polarity, path", [("esd_pos", 1, 0.1), ("esd_neg", -1, 0.25)])
def test_drive_reaches_the_current_and_adds_the_metal_drop(tmp_path, bench, polarity, path):
    print(f"{bench}: 10 ohm pad, drive raised from 80 V, {path} ohm of path")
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
    assert figures["path_ohm"] == pytest.approx(path)
    assert figures["metal_drop_v"] == pytest.approx(path * current, rel=5e-3)
    assert figures["charge_v"] == pytest.approx(60 * current, rel=1e-2)
    assert figures["fixture_peak_ma"] == pytest.approx(9 * current / 1e6 * 1e3, rel=1e-2)
