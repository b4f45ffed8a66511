"""The transformer search's coupling range, its pick and its solve limit."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))

import search_pair  # noqa: E402
from coil import kit as coil_kit, transformer  # noqa: E402

TARGET = 0.8e-9


def tiny(turns, spacing=2.0):
    return transformer.PairSpec(outer=search_pair.FOOTPRINT, width=6.0, spacing=spacing, turns=turns,
                                transition=17.76, metal="met3+met4+met5", transition_metal="met3",
                                shield="poly", pattern=tuple(range(2 * turns)))


def test_patterns_counted():
    kit = coil_kit.load()
    for turns, count in ((2, 2), (3, 24)):
        found = search_pair.patterns(turns)
        print(f"{turns} turns: {len(found)} patterns")
        assert len(found) == count
        assert found[0] == tuple(range(2 * turns))
        drawable = [order for order in found
                    if search_pair.drawable_pattern(tiny(turns).__class__(
                        **{**vars(tiny(turns)), "pattern": order}), kit)]
        assert drawable == [found[0]]


def test_k_range_of_two_tiny_families():
    kit = coil_kit.load()
    two = [spec for spec in search_pair.families(kit, turns_list=(2,))
           if spec.metal == "met3+met4+met5" and spec.width == 8.0
           and search_pair.drawable_pattern(spec, kit)]
    rows = [row for spec in two
            for row in search_pair.family_rows(spec, (TARGET,), estimate=False)]
    print("rows: " + ", ".join(f"{row['l_d'] * 1e9:.3f} nH k_d {row['k_d']:.3f}" for row in rows))
    assert len(rows) == 2
    for row in rows:
        assert abs(row["l_d"] / TARGET - 1) <= search_pair.NEAR
        assert row["spec"].outer < search_pair.FOOTPRINT
    low, high = search_pair.k_range(rows, TARGET)
    assert (low, high) == (min(row["k_d"] for row in rows), max(row["k_d"] for row in rows))
    assert low < high
    with pytest.raises(RuntimeError):
        search_pair.k_range(rows, 3 * TARGET)


@pytest.mark.parametrize("losses", [(0.9, 1.1), (1.1, 0.9)])
def test_pick_least_loss(losses):
    rows = [{"name": index, "loss": loss, "s11": -14.0} for index, loss in enumerate(losses)]
    chosen = search_pair.pick(rows)
    print(f"losses {losses}: picked {chosen['loss']}")
    assert chosen["loss"] == min(losses)


def test_pick_prefers_s11_then_least_overall():
    rows = [{"loss": 0.8, "s11": -10.0}, {"loss": 1.0, "s11": -13.0}]
    assert search_pair.pick(rows)["loss"] == 1.0
    rows[1]["s11"] = -11.0
    assert search_pair.pick(rows)["loss"] == 0.8
    with pytest.raises(RuntimeError):
        search_pair.pick([])


def test_solve_limit():
    with pytest.raises(ValueError):
        search_pair.Budget(search_pair.SOLVES + 1)
    budget = search_pair.Budget(3)
    budget.take(2)
    with pytest.raises(RuntimeError):
        budget.take(2)
    rows = [{"estimate": (-13.0, 1.0 - index / 10), "r_dc": 1.0} for index in range(5)]
    assert len(search_pair.shortlist(rows, 3)) == 3
    assert search_pair.shortlist(rows, 3)[0]["estimate"][1] == pytest.approx(0.6)


# the corner worst that the spiral's search shares

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_takes_a_pair_side_in_both_orders(monkeypatch, reverse):
    import numpy as np
    import search_coil

    freq = np.linspace(2.3e9, 2.5e9, 5)
    seen = []

    def fake(freq, temps, lumped, bond, y_core, y_port, y_bank, **coil):
        seen.append(coil)
        s11 = np.full(freq.shape, 10 ** (y_core["s11"] / 20), dtype=complex)
        return {"s11": s11[None, :], "loss_db": np.full((1,) + freq.shape, y_core["loss"])}

    monkeypatch.setattr(search_coil, "response", fake)
    figures = [{"s11": -15.0, "loss": 0.9}, {"s11": -12.5, "loss": 0.8}]
    figures = figures[::-1] if reverse else figures
    corners = {f"c{index}": {"temp": 27.0} for index in range(2)}
    measured = {f"c{index}": (freq, {"y_core": each, "y_port": None, "y_bank": None})
                for index, each in enumerate(figures)}
    s11, loss = search_pair.worst(corners, measured, None, None, pair={"name": "side"})
    print(f"worst S11 {s11:.2f} dB, worst loss {loss:.2f} dB, coils {seen}")
    assert s11 == pytest.approx(-12.5) and loss == pytest.approx(0.9)
    assert all(coil == {"pair": {"name": "side"}} for coil in seen)
