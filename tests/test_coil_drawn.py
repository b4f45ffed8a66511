"""Figures of one solved spiral: the lower half's Q and the tap lead's capacitance."""

import dataclasses
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from coil import drawn, figures, geometry, kit, netlist  # noqa: E402
from coil_cases import STACKS  # noqa: E402

# two turns: the RFO half dives under the one crossing, so the halves differ
SPIRAL = STACKS[2]


@pytest.fixture(scope="module")
def found():
    return drawn.solve(geometry.Spec(**SPIRAL), frequencies=drawn.QUICK)


def q_by_hand(found):
    """Each half's omega L / R at 2.45 GHz, R from its ladder and L from the solve."""
    omega = 2 * math.pi * drawn.F_Q
    at = found.at(drawn.F_Q)
    return [omega * found.solution.l_halves[at, index]
            / netlist.ladder_impedance(found.ladders[name], drawn.F_Q).real
            for index, name in enumerate(netlist.HALVES)]


def swapped(found):
    """The same solve with the PAD and RFO halves exchanged."""
    solution = dataclasses.replace(found.solution,
                                   l_halves=found.solution.l_halves[:, ::-1],
                                   r_halves=found.solution.r_halves[:, ::-1])
    ladders = {"pad": found.ladders["rfo"], "rfo": found.ladders["pad"]}
    return dataclasses.replace(found, solution=solution, ladders=ladders)


def test_q_metal_is_the_lower_half_in_both_orders(found):
    pad, rfo = q_by_hand(found)
    print(f"Q PAD half {pad:.3f}, RFO half {rfo:.3f}")
    assert abs(pad - rfo) > 0.01 * min(pad, rfo)
    for each in (found, swapped(found)):
        values = each.figures()
        assert values["q_metal"] == pytest.approx(min(pad, rfo), rel=1e-12)
        assert values["q_substrate_worst"] < values["q_metal"]


def test_figures_carry_the_asked_keys(found):
    values = found.figures()
    for key in ("spec", "metals", "l_half_nh", "r_half_ohm", "k", "q_metal",
                "q_substrate_worst", "lead_r_ohm", "lead_c_ff"):
        assert key in values
    assert values["spec"]["outer"] == SPIRAL["outer"]
    assert values["metals"] == {"winding": ["met4", "met5"], "transition": ["met3"]}


def test_point_missing_from_the_solve_fails(found):
    with pytest.raises(ValueError, match="no point at 3 GHz"):
        found.at(3e9)


@pytest.mark.parametrize("values, above", [(STACKS[2], "met4"), (STACKS[4], "met4"),
                                           (STACKS[0], "met5")])
def test_lead_capacitance_by_hand(values, above):
    # the lead's own capacitance below, and its overlap with the lowest winding metal
    # above it under every turn it passes; a three-metal winding gives up met3 there
    coil = kit.load()
    spec = geometry.Spec(**values)
    layout = geometry.build(spec, coil)
    report = figures.report(layout, coil)
    below = layout.transition[-1]
    by_hand = (report.c_tap
               + coil.overlap[(above, below)] * spec.tap * spec.width * spec.turns)
    found = drawn.lead_capacitance(layout, report, coil)
    print(f"{spec.metal}: {found * 1e15:.2f} fF, {by_hand * 1e15:.2f} fF by hand")
    assert found == pytest.approx(by_hand, rel=1e-12)
    assert found > report.c_tap
