"""Leak bench on known currents."""

import pytest

from spice import run_bench


@pytest.mark.parametrize("nfet, pfet", [(0.5e-6, 0.2e-6), (0.2e-6, 0.5e-6)])
def test_pad_leakage_is_a_magnitude(tmp_path, nfet, pfet):
    print(f"nfet draws {nfet * 1e6} uA, pfet gives {pfet * 1e6} uA")
    figures = run_bench("leak", "leak_known.sp",
                        {"vdd": 1.98, "nfet_leak": nfet, "pfet_leak": pfet}, tmp_path)
    assert figures["pad_leak_ua"] == pytest.approx(0.3, rel=1e-3)
    assert figures["pad_current_ua"] == pytest.approx((nfet - pfet) * 1e6, rel=1e-3)
    assert figures["nfet_share_ua"] == pytest.approx(nfet * 1e6, rel=1e-3)
    assert figures["pfet_share_ua"] == pytest.approx(pfet * 1e6, rel=1e-3)


def test_missing_cell_fails(tmp_path):
    print("a deck whose tap cell is missing")
    with pytest.raises(RuntimeError):
        run_bench("leak", "missing.sp", {"vdd": 1.98}, tmp_path)
