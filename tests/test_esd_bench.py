"""Strike benches on a resistive pad."""

import pytest

from spice import run_bench


@pytest.mark.parametrize("bench, polarity", [("esd_pos", 1), ("esd_neg", -1)])
def test_drive_reaches_the_current_and_adds_the_metal_drop(tmp_path, bench, polarity):
    print(f"{bench}: 10 ohm pad, drive raised from 80 V")
    figures = run_bench(bench, "esd_resistive.sp", {}, tmp_path)
    current = figures["pulse_current_a"]
    assert 1.5 <= current <= 1.53
    tap = 9 * current + 0.1 * current
    if polarity > 0:
        assert figures["ct_peak_v"] == pytest.approx(tap, rel=5e-3)
        assert figures["pad_peak_v"] == pytest.approx(10 * current, rel=5e-3)
    else:
        assert figures["ct_min_v"] == pytest.approx(-tap, rel=5e-3)
        assert figures["pad_min_v"] == pytest.approx(-10 * current, rel=5e-3)
    assert figures["metal_drop_v"] == pytest.approx(0.1 * current, rel=5e-3)
    assert figures["charge_v"] == pytest.approx(60 * current, rel=1e-2)
    assert figures["fixture_peak_ma"] == pytest.approx(9 * current / 1e6 * 1e3, rel=1e-2)
