"""Table of solved Q."""

import pytest

from coil import qtable

HEADER = "# made for a test\nl_half_nh,k,q_metal,q_substrate,metal,turns,width,spacing,outer\n"


def table_file(tmp_path, rows):
    path = tmp_path / "q_table.csv"
    path.write_text(HEADER + "".join(f"{row}\n" for row in rows))
    return path


def plane(tmp_path):
    # q_substrate = 2 + 4 l_half (nH) + 10 k, exact under bilinear interpolation
    rows = []
    for l_half in (0.6, 0.8, 1.0):
        for k in (0.5, 0.7):
            q = 2 + 4 * l_half + 10 * k
            rows.append(f"{l_half},{k},{q + 1:.3f},{q:.3f},met5,3,10,2,200")
    return table_file(tmp_path, rows)


@pytest.mark.parametrize("l_half, k", [(0.6e-9, 0.5), (0.7e-9, 0.6), (0.95e-9, 0.52),
                                       (1.0e-9, 0.7)])
def test_plane_is_exact(tmp_path, l_half, k):
    table = qtable.read(plane(tmp_path))
    found = qtable.q_at(l_half, k, table=table)
    print(f"{l_half * 1e9:.2f} nH, k {k}: {found:.4f}")
    assert found == pytest.approx(2 + 4 * l_half * 1e9 + 10 * k, rel=1e-9)
    assert qtable.q_at(l_half, k, "q_metal", table) == pytest.approx(found + 1, rel=1e-9)


@pytest.mark.parametrize("l_half, k", [(0.5e-9, 0.6), (0.8e-9, 0.75)])
def test_outside_the_grid_fails(tmp_path, l_half, k):
    with pytest.raises(qtable.TableError):
        qtable.q_at(l_half, k, table=qtable.read(plane(tmp_path)))


def test_a_cell_without_a_spiral_fails(tmp_path):
    rows = ["0.6,0.5,5,4,met5,3,10,2,200", "0.6,0.7,,,none,,,,",
            "0.8,0.5,5,4,met5,3,10,2,200", "0.8,0.7,5,4,met5,3,10,2,200"]
    with pytest.raises(qtable.TableError) as caught:
        qtable.q_at(0.7e-9, 0.6, table=qtable.read(table_file(tmp_path, rows)))
    print(caught.value)


@pytest.mark.parametrize("rows", [["0.6,0.5,5,x,met5,3,10,2,200"],
                                  ["0.6,0.5,5,4,met5,3,10,2,200",
                                   "0.8,0.7,5,4,met5,3,10,2,200"]])
def test_garbled_table_fails(tmp_path, rows):
    with pytest.raises(qtable.TableError) as caught:
        qtable.read(table_file(tmp_path, rows))
    print(caught.value)


def test_missing_table_fails(tmp_path):
    with pytest.raises(qtable.TableError):
        qtable.read(tmp_path / "none.csv")
