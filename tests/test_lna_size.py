"""Far-port fixture sizing."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))

import size_lna  # noqa: E402

HEADER = "l_um,vgs_v,id_a_per_um,gm_id,cgg_f_per_um\n"


def table(tmp_path, rows):
    path = tmp_path / "nfet_tt.csv"
    path.write_text(HEADER + "".join(",".join(str(value) for value in row) + "\n"
                                     for row in rows))
    return path


def falling_rows(length=size_lna.LENGTH):
    # gm/ID rises to 20 at 0.5 V, then falls by 2 every 0.1 V
    rows = [(length, 0.4, 1e-7, 18.0, 1e-15), (length, 0.5, 1e-6, 20.0, 1e-15)]
    for step in range(1, 6):
        vgs = 0.5 + 0.1 * step
        rows.append((length, round(vgs, 2), 1e-6 * (1 + step), 20.0 - 2 * step, 1e-15 * (1 + step)))
    rows.append((1.0, 0.8, 5e-6, 12.0, 9e-15))
    return rows


def test_bias_point_on_the_falling_side(tmp_path):
    rows = size_lna.read_table(table(tmp_path, falling_rows()))
    vgs, density, cgg = size_lna.bias_point(rows, 12.0)
    assert vgs == pytest.approx(0.9)
    assert density == pytest.approx(5e-6)
    assert cgg == pytest.approx(5e-15)


def test_bias_point_between_rows(tmp_path):
    rows = size_lna.read_table(table(tmp_path, falling_rows()))
    vgs, density, _ = size_lna.bias_point(rows, 13.0)
    assert vgs == pytest.approx(0.85)
    assert density == pytest.approx(4.5e-6)


def test_table_without_the_length_fails(tmp_path):
    with pytest.raises(ValueError):
        size_lna.read_table(table(tmp_path, falling_rows(length=0.5)))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "nfet_tt.csv"
    path.write_text("l_um,vgs_v\n0.25,0.8\n")
    with pytest.raises(ValueError):
        size_lna.read_table(path)


def test_junctions_even_and_odd():
    drain_area, source_area, drain_perim, source_perim = size_lna.junctions(16)
    assert drain_area == pytest.approx(23.2)
    assert source_area == pytest.approx(23.2)
    assert drain_perim == pytest.approx(89.28)
    assert source_perim == pytest.approx(99.28)
    # three fingers: source, drain, source, drain with one end strip each
    drain_area, source_area, drain_perim, _ = size_lna.junctions(3)
    assert drain_area == pytest.approx(5 * 0.58 + 5 * 0.29)
    assert source_area == pytest.approx(5 * 0.58 + 5 * 0.29)
    assert drain_perim == pytest.approx(2 * 5.58 + 2 * 5.29)


def test_length_for_a_linear_resistor():
    # 100 ohm at l = 2 and 300 ohm at l = 6: 50 ohm/um from 0 at l = 0
    assert size_lna.length_for(400.0, [(2.0, 100.0), (6.0, 300.0)], 4.0) == pytest.approx(8.0)
    assert size_lna.length_for(200.0, [(6.0, 300.0), (2.0, 100.0)], 4.0) == pytest.approx(4.0)
