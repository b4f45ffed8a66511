"""Datasheet curve readers."""

import struct
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import curves  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
WAVE = ("time", "v(xdut.ct)", "v(pad)", "v(rfo)", "v(xport.gate)", "i(vmeter)")
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27},
    "ss_cold": {"process": "ss", "vdd": 1.62, "temp": -40},
    "ss_hot": {"process": "ss", "vdd": 1.62, "temp": 125},
    "ff_cold": {"process": "ff", "vdd": 1.98, "temp": -40},
    "ff_hot": {"process": "ff", "vdd": 1.98, "temp": 125},
}


def case(name):
    return CASES / f"curves_{name}"


def wave(name):
    return curves.read_wrdata(case(name), WAVE, (0.0, 5e-9), 6)


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# strike waveform files

def test_wave_known():
    print("reading a known strike waveform")
    data = wave("wave_known.txt")
    assert len(data["time"]) == 6
    assert data["v(xdut.ct)"].max() == pytest.approx(3.2)
    assert data["v(pad)"][2] == pytest.approx(6.7)
    assert data["i(vmeter)"][3] == pytest.approx(1.5)
    assert data["v(xport.gate)"].min() == pytest.approx(-2.6)


def test_wave_missing():
    print("reading a waveform that was never written")
    with pytest.raises(curves.CurveError, match="missing"):
        wave("wave_absent.txt")


def test_wave_short():
    print("reading a waveform cut at 2 ns")
    with pytest.raises(curves.CurveError, match="rows"):
        wave("wave_short.txt")
    with pytest.raises(curves.CurveError, match="runs from 0 to 2e-09"):
        curves.read_wrdata(case("wave_short.txt"), WAVE, (0.0, 5e-9), 3)


def test_wave_garbled():
    print("reading a waveform with a letter in a number")
    with pytest.raises(curves.CurveError, match="not a number"):
        wave("wave_garbled.txt")


def test_wave_torn():
    print("reading a waveform with a field missing")
    with pytest.raises(curves.CurveError, match="5 fields, expected 6"):
        wave("wave_torn.txt")


def test_wave_wrong_columns():
    print("reading a waveform against another bench's columns")
    with pytest.raises(curves.CurveError, match="columns"):
        curves.read_wrdata(case("wave_known.txt"), ("time", "v(vdd)", "supply"), (0.0, 5e-9), 6)


# model sweep

def test_model_known():
    print("reading a known model sweep")
    table = curves.read_model_sweep(case("model_known.csv"))
    assert len(table["temp_c"]) == 34
    assert table["temp_c"][0] == -40 and table["temp_c"][-1] == 125
    assert table["loss_db"][0] == pytest.approx(0.40)
    assert table["loss_db"][-1] == pytest.approx(0.73)
    assert table["s11_db"][-1] == pytest.approx(-21.75)


def test_model_missing():
    print("reading a model sweep that was never written")
    with pytest.raises(curves.CurveError, match="missing"):
        curves.read_model_sweep(case("model_absent.csv"))


def test_model_short():
    print("reading a model sweep that stops at 120 C")
    with pytest.raises(curves.CurveError, match="33 temperatures"):
        curves.read_model_sweep(case("model_short.csv"))


def test_model_garbled():
    print("reading a model sweep with a garbled loss")
    with pytest.raises(curves.CurveError, match="not a number"):
        curves.read_model_sweep(case("model_garbled.csv"))


def test_model_column():
    print("reading a model sweep without its loss column")
    with pytest.raises(curves.CurveError, match="no column loss_db"):
        curves.read_model_sweep(case("model_column.csv"))


def test_loss_picture(tmp_path):
    print("drawing the loss curve from the known model sweep")
    table = curves.read_model_sweep(case("model_known.csv"))
    model = {corner: table for corner in ("tt", "ss_hot", "ff_hot")}
    points = {"tt": 0.45, "ss_cold": 0.52, "ss_hot": 0.67, "ff_cold": 0.41, "ff_hot": 0.55}
    path = tmp_path / "loss.png"
    curves.draw_loss(model, points, CORNERS, 0.8, "extracted", path, "case")
    assert png_size(path) == (640, 400)


# rf and rf_drawn sweeps

SMALL_BAND = ((2.3e9, 2.5e9), 3)
SMALL_WIDE = ((2.0e9, 3.0e9), 3)


def rf_sweeps(band="rf_band_known.txt", wide="rf_wide_known.txt"):
    return curves.read_rf_sweeps(case(band), case(wide), SMALL_BAND, SMALL_WIDE)


def test_rf_sweeps_known():
    print("merging a known band sweep into a known wide sweep")
    (freq, s11), (band, loss) = rf_sweeps()
    assert freq.tolist() == [2.0e9, 2.3e9, 2.4e9, 2.5e9, 3.0e9]
    assert s11.tolist() == pytest.approx([-13.8, -14.3, -15.1, -16.2, -20.4])
    assert band.tolist() == [2.3e9, 2.4e9, 2.5e9]
    assert loss.tolist() == pytest.approx([0.85, 0.87, 0.89])


@pytest.mark.parametrize("band, wide, message", [
    ("rf_band_known.txt", "rf_wide_absent.txt", "missing"),
    ("rf_band_garbled.txt", "rf_wide_known.txt", "not a number"),
    ("rf_band_no_loss.txt", "rf_wide_known.txt", "columns"),
])
def test_rf_sweeps_broken(band, wide, message):
    print(f"reading {band} and {wide}")
    with pytest.raises(curves.CurveError, match=message):
        rf_sweeps(band, wide)


def test_rf_sweeps_short():
    print("reading a band sweep against the full band's span")
    with pytest.raises(curves.CurveError, match="rows"):
        curves.read_rf_sweeps(case("rf_band_known.txt"), case("rf_wide_known.txt"))


def test_drawn_limits():
    print("reading the drawn coil's limits from the pad's own rows")
    assert curves.limit_of(curves.PAD, "insertion_loss_drawn", "max") == 0.8
    assert curves.limit_of(curves.PAD, "s11_drawn", "max") == -12
    with pytest.raises(curves.CurveError, match="no row"):
        curves.limit_of(curves.PAD, "loss_drawn_absent", "max")


@pytest.mark.parametrize("quantity, limit, at", [("S11", -12, None), ("loss", 0.8, 2.45e9)])
def test_sweep_pictures(tmp_path, quantity, limit, at):
    print(f"drawing the {quantity} sweep from the known rf sweeps at five corners")
    freq, values = rf_sweeps()[0 if quantity == "S11" else 1]
    sweeps = {corner: (freq, values + 0.1 * offset) for offset, corner in enumerate(CORNERS)}
    path = tmp_path / "sweep.png"
    curves.draw_sweeps(sweeps, CORNERS, limit, "case", f"{quantity} (dB)", path, "case", at=at)
    assert png_size(path) == (640, 400)


# tap run logs

def test_tap_known():
    print("reading a known tap log at -40 C")
    assert curves.read_tap_log(case("tap_known.log")) == (-40.0, pytest.approx(829.174))


def test_tap_mixed():
    print("reading a tap log whose analyses ran at two temperatures")
    with pytest.raises(curves.CurveError, match="expected one temperature"):
        curves.read_tap_log(case("tap_mixed.log"))


def test_tap_garbled():
    print("reading a tap log with a garbled figure")
    with pytest.raises(curves.CurveError, match="not a number"):
        curves.read_tap_log(case("tap_garbled.log"))


def test_tap_missing():
    print("reading a tap log that was never written")
    with pytest.raises(curves.CurveError, match="missing"):
        curves.read_tap_log(case("tap_absent.log"))


# run checks

def test_printout():
    print("judging four signoff printouts")
    curves.check_printout(case("printout_met.txt").read_text(), 0)
    curves.check_printout(case("printout_missed.txt").read_text(), 1)
    with pytest.raises(curves.CurveError, match="exit 1"):
        curves.check_printout(case("printout_met.txt").read_text(), 1)
    with pytest.raises(curves.CurveError, match="no bench model"):
        curves.check_printout(case("printout_error.txt").read_text(), 2)
    with pytest.raises(curves.CurveError, match="failed"):
        curves.check_printout(case("printout_broken.txt").read_text(), 1)


def test_netlist_kind():
    print("naming the core's netlist from three cell files")
    assert curves.netlist_kind(case("cells_extracted.spice")) == "extracted"
    assert curves.netlist_kind(case("cells_schematic.spice")) == "schematic"
    with pytest.raises(curves.CurveError, match="does not name"):
        curves.netlist_kind(case("cells_unnamed.spice"))
