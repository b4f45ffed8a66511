"""Synthetic transformer solves for the pair tests."""

import dataclasses
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from coil import netlist  # noqa: E402
from coil.pair_netlist import PairSolve  # noqa: E402
from model.coilfile import BETWEEN  # noqa: E402

F_Q = 2.45e9
FREQUENCIES = np.array([0.0, 0.5e9, 1e9, 1.5e9, 2e9, 2.3e9, 2.4e9, 2.45e9, 2.5e9, 3e9, 4e9,
                        5e9, 6e9])
# one half's ladder, 0.50 nH at DC, with R rising and L falling as a solve's do
HALF = {"r0": 1.0, "l0": 0.47e-9, "r1": 2.0, "l1": 0.03e-9}
# mutual inductances from P1 and P2 to the other halves, symmetric in both windings
MUTUAL = {(0, 1): 0.15e-9, (0, 2): -0.31e-9, (0, 3): -0.24e-9, (1, 2): -0.24e-9,
          (1, 3): -0.31e-9, (2, 3): 0.15e-9}
# mutual resistances at 2.45 GHz, rising as the square of frequency
MUTUAL_R = {(0, 1): 0.01, (0, 2): -0.015, (0, 3): -0.005, (1, 2): -0.005, (1, 3): -0.015,
            (2, 3): 0.01}
SHIELD = {"pad": (70e-15, 13.5, 1e-18), "tap": (140e-15, 6.7, 1e-18),
          "rfo": (70e-15, 13.5, 1e-18)}


def solve(mutual=MUTUAL, mutual_r=MUTUAL_R, c_between=None, half=HALF, c_wind=(14e-15, 14e-15)):
    """A symmetric pair whose halves follow one ladder, with constant mutual inductances."""
    freq = FREQUENCIES
    z = netlist.ladder_impedance(half, np.maximum(freq, 1.0))
    omega = 2 * np.pi * np.maximum(freq, 1.0)
    r_half, l_half = z.real, z.imag / omega
    l_matrix = np.zeros((len(freq), 4, 4))
    r_matrix = np.zeros((len(freq), 4, 4))
    for index in range(4):
        l_matrix[:, index, index] = l_half
        r_matrix[:, index, index] = r_half
    for (i, j), value in mutual.items():
        l_matrix[:, i, j] = l_matrix[:, j, i] = value
    for (i, j), value in mutual_r.items():
        r_matrix[:, i, j] = r_matrix[:, j, i] = value * (freq / F_Q) ** 2
    lead_r = 0.19 + 0.01 * (freq / F_Q) ** 2
    return PairSolve(
        title="synthetic symmetric pair, values typed in",
        frequencies=freq,
        r_halves=np.repeat(r_half[:, None], 4, axis=1),
        r_matrix=r_matrix,
        l_matrix=l_matrix,
        lead_r=np.stack([lead_r, lead_r], axis=1),
        lead_l=np.full((len(freq), 2), 58e-12),
        lead_c=(190e-15, 190e-15),
        substrate={"kind": "poly shield", "nodes": {"p": dict(SHIELD), "n": dict(SHIELD)}},
        c_between=c_between or {**{(node, node): farads for node, farads in
                                    (("pad", 20e-15), ("tap", 40e-15), ("rfo", 20e-15))},
                                 **{pair: 5e-15 for pair in BETWEEN[3:]}},
        ground="poly shield, typed in",
        c_wind=c_wind,
    )


def decoupled():
    """The same pair with N coupled to P by neither field nor capacitance."""
    return solve(mutual={(0, 1): 0.15e-9, (2, 3): 0.15e-9}, mutual_r={},
                 c_between={pair: 0.0 for pair in BETWEEN}, c_wind=(0.0, 0.0))


def replaced(found, **changes):
    return dataclasses.replace(found, **changes)
