"""rf and rf_drawn benches on resistive pads."""

import math

import pytest

from spice import run_bench

PARAMS = {"vdd": 1.8, "vbias_lna": 0.8}


def series_pad(ohms):
    """S11 and loss of a series resistor into 50 ohm, fed from 50 ohm."""
    gamma = ohms / (ohms + 100)
    delivered = 0.5 * 50 / (ohms + 100) ** 2
    return 20 * math.log10(gamma), 10 * math.log10(1 / (400 * delivered))


@pytest.mark.parametrize("bench, ohms", [("rf", 25), ("rf_drawn", 50)])
def test_series_pad(tmp_path, bench, ohms):
    s11, loss = series_pad(ohms)
    print(f"{bench}: {ohms} ohm in series, S11 {s11:.3f} dB and loss {loss:.3f} dB expected")
    figures = run_bench(bench, "rf_series.sp", PARAMS, tmp_path)
    assert figures["s11_max_db"] == pytest.approx(s11, abs=1e-3)
    assert figures["il_db"] == pytest.approx(loss, abs=1e-3)
    assert (tmp_path / "rf_band.txt").is_file()
    assert (tmp_path / "rf_wide.txt").is_file()
    assert (tmp_path / "noise.raw").is_file()


def test_missing_cell_fails(tmp_path):
    print("rf_drawn on a deck whose pad is missing")
    with pytest.raises(RuntimeError):
        run_bench("rf_drawn", "missing.sp", PARAMS, tmp_path)
