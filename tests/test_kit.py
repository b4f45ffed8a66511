"""Simulator output readers."""

import pytest

import kit


def write(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_wrdata_known_answer(tmp_path):
    print("two rows under three names")
    rows = kit.read_wrdata(write(tmp_path, " v-sweep a b\n 0 1e-9 2\n 0.01 3e-9 -4\n"))
    assert rows == [{"v-sweep": 0.0, "a": 1e-9, "b": 2.0},
                    {"v-sweep": 0.01, "a": 3e-9, "b": -4.0}]


def test_garbled_wrdata_fails(tmp_path):
    print("a header alone, a ragged row, a word for a number, no file")
    with pytest.raises(ValueError):
        kit.read_wrdata(write(tmp_path, " v-sweep a\n"))
    with pytest.raises(ValueError):
        kit.read_wrdata(write(tmp_path, " v-sweep a\n 0 1 2\n"))
    with pytest.raises(ValueError):
        kit.read_wrdata(write(tmp_path, " v-sweep a\n 0 nothing\n"))
    with pytest.raises(OSError):
        kit.read_wrdata(tmp_path / "missing.txt")


def test_gmid_table_known_answer_and_garbled(tmp_path):
    print("a gm/ID table, then a file that is not one")
    rows = kit.read_gmid(write(tmp_path, "l_um,vgs_v,gm_id\n0.15,0.8,12.0\n", "t.csv"))
    assert rows == [{"l_um": 0.15, "vgs_v": 0.8, "gm_id": 12.0}]
    with pytest.raises(ValueError):
        kit.read_gmid(write(tmp_path, "corner,value\n", "t.csv"))
    with pytest.raises(ValueError):
        kit.read_gmid(write(tmp_path, "l_um,gm_id\n0.15,twelve\n", "t.csv"))


def test_figures_known_answer():
    print("meas and print lines among ngspice's chatter")
    text = ("No. of Data Rows : 1\npdiode_drop_v = 1.42812\n"
            "vdd_hold            =  2.050000e+00 at=  2.000000e-09\n"
            "i(v0) = -1.0e-03\nt_on = failed\n")
    found = kit.figures(text, ["pdiode_drop_v", "vdd_hold", "i(v0)"])
    assert found == {"pdiode_drop_v": 1.42812, "vdd_hold": 2.05, "i(v0)": -1e-3}


def test_missing_or_garbled_figure_fails():
    print("a figure not printed, and one printed as a word")
    with pytest.raises(ValueError):
        kit.figures("pdiode_drop_v = 1.4\n", ["pdiode_drop_v", "ndiode_drop_v"])
    with pytest.raises(ValueError):
        kit.figures("t_on = failed\n", ["t_on"])
