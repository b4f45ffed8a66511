"""Symmetric transformer netlists."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.coilfile import (BETWEEN, COUPLINGS, PAIR_HALVES, WINDING_NODES, WINDINGS,
                            between_name, coupling_name, positive_definite)

from .netlist import (BAND, LADDER_TOLERANCE, LadderError, fit_ladder, ladder_error, number,
                      param_line)

F_Q = 2.45e9
Q_COIL = 8
TC_AL = 3.9e-3
PARTS = ("r0", "l0", "r1", "l1")
# Under differential drive N carries the negative of P's currents.
SIGNS = {"p1": 1, "p2": 1, "n1": -1, "n2": -1}
PINS = {"p": ("PADP", "tapp", "RFOP"), "n": ("PADN", "tapn", "RFON")}
CT_PINS = {"p": "CTP", "n": "CTN"}


class PairError(ValueError):
    """A transformer solve that the pair's netlists can't carry."""


@dataclass
class PairSolve:
    """The transformer's filament solve, from which both pair netlists are written.

    Halves run P1 (PADP half), P2 (RFOP half), N1 (PADN half), N2 (RFON half), and
    each carries its current from its PAD towards its RFO, so the matrices' signs are
    taken as the solve gives them. Windings run P then N, and a winding's nodes PAD,
    tap and RFO. F is the number of frequencies.

    title: str, one line describing the transformer
    frequencies: (F,) Hz, ascending, DC and 2.45 GHz among them
    r_halves: (F, 4) ohm, each half's own resistance
    r_matrix: (F, 4, 4) ohm, symmetric, of which only the mutual resistances off the
        diagonal are read
    l_matrix: (F, 4, 4) H, symmetric and positive definite
    lead_r, lead_l: (F, 2) ohm and H, the tap leads of P and N from the winding's tap
        to CTP and CTN
    lead_c: (2,) F, each tap lead's capacitance, on CTP and CTN
    substrate: {"kind": "silicon" or "<layer> shield",
                "nodes": {"p": {"pad": (c_ox, r, c_si), "tap": ..., "rfo": ...}, "n": ...}}
        in F, ohm and F, each winding node's capacitance in series with the shield's
        resistance to VSS, or with the silicon's resistance and capacitance in parallel
    c_between: {(P's node, N's node): F} for every pair of pad, tap and rfo
    c_wind: (2,) F, from PAD to RFO across the turns of P and of N
    ground: str, one line describing the ground under the windings
    tc_al: 1/K, the windings' and leads' temperature coefficient
    """

    title: str
    frequencies: np.ndarray
    r_halves: np.ndarray
    r_matrix: np.ndarray
    l_matrix: np.ndarray
    lead_r: np.ndarray
    lead_l: np.ndarray
    lead_c: tuple
    substrate: dict
    c_between: dict
    ground: str
    c_wind: tuple
    tc_al: float = TC_AL

    def at(self, frequency):
        found = np.flatnonzero(np.isclose(self.frequencies, frequency, rtol=0, atol=1.0))
        if not len(found):
            raise PairError(f"the solve has no point at {frequency / 1e9:g} GHz")
        return int(found[0])


def check(solve):
    """Shapes, symmetry and a positive definite inductance matrix at every frequency."""
    count = len(solve.frequencies)
    shapes = {"r_halves": (count, 4), "r_matrix": (count, 4, 4), "l_matrix": (count, 4, 4),
              "lead_r": (count, 2), "lead_l": (count, 2), "lead_c": (2,)}
    for name, shape in shapes.items():
        value = np.asarray(getattr(solve, name), dtype=float)
        if value.shape != shape:
            raise PairError(f"{name} has shape {value.shape}, not {shape}")
        if not np.all(np.isfinite(value)):
            raise PairError(f"a value of {name} is not finite")
    for name in ("l_matrix", "r_matrix"):
        matrix = np.asarray(getattr(solve, name), dtype=float)
        # Mutual resistances can be near zero, so the tolerance scales with the matrix.
        scale = np.abs(matrix).max()
        if not np.allclose(matrix, np.swapaxes(matrix, 1, 2), rtol=1e-9, atol=1e-9 * scale):
            raise PairError(f"{name} is not symmetric")
    for frequency, inductance in zip(solve.frequencies, solve.l_matrix):
        if not positive_definite(inductance):
            raise PairError(f"the inductance matrix at {frequency / 1e9:g} GHz is not "
                            "positive definite")
    if set(solve.c_between) != set(BETWEEN):
        raise PairError("the capacitances between the windings do not name every pair of nodes")
    if min(np.min(solve.lead_c), *solve.c_between.values(), *solve.c_wind) < 0:
        raise PairError("a capacitance is negative")


def through_resistance(solve):
    """Each half's resistance under differential drive, (F, 4).

    A half sees the mutual resistance of every other half with that half's current,
    which differential drive fixes, so it joins the half's own resistance. This is the
    spiral's treatment of its halves' mutual resistance for the through current."""
    signs = np.array([SIGNS[half] for half in PAIR_HALVES], dtype=float)
    mutual = np.array(solve.r_matrix, dtype=float)
    mutual[:, range(4), range(4)] = 0.0
    return np.asarray(solve.r_halves, dtype=float) + signs * (mutual @ signs)


def ladders(solve):
    """The four halves' ladders, fitted at DC and 2.45 GHz, and their misses in the band."""
    freq = np.asarray(solve.frequencies, dtype=float)
    dc, rf = solve.at(0.0), solve.at(F_Q)
    resistance = through_resistance(solve)
    inductance = np.asarray(solve.l_matrix, dtype=float)[:, range(4), range(4)]
    band = (freq >= BAND[0] - 1) & (freq <= BAND[1] + 1)
    fitted, errors = {}, {}
    for index, half in enumerate(PAIR_HALVES):
        r, l = resistance[:, index], inductance[:, index]
        try:
            fitted[half] = fit_ladder(r[dc], l[dc], r[rf], l[rf], F_Q)
        except LadderError as error:
            raise PairError(f"{half.upper()} half: {error}") from None
        if band.sum() > 1:
            r_miss, l_miss = ladder_error(fitted[half], freq[band], r[band], l[band])
            errors[half] = {"r": r_miss, "l": l_miss}
    return fitted, errors


def couplings(inductance, selfs):
    """k of each pair of halves for the solved mutual inductances on the given self inductances.

    The inductors with those couplings must be positive definite, and every |k| below 1."""
    k = {}
    for first, second in COUPLINGS:
        i, j = PAIR_HALVES.index(first), PAIR_HALVES.index(second)
        k[(first, second)] = inductance[i, j] / math.sqrt(selfs[i] * selfs[j])
    for pair, value in k.items():
        if not abs(value) < 1:
            raise PairError(f"{coupling_name(*pair)} = {value:.4f} is not within -1 to 1")
    matrix = np.array(inductance, dtype=float)
    matrix[range(4), range(4)] = selfs
    if not positive_definite(matrix):
        raise PairError("the inductors with their couplings are not positive definite")
    return k


def lead_at(solve, winding, frequency):
    index = WINDINGS.index(winding)
    rf = solve.at(frequency)
    return {"r": float(solve.lead_r[rf][index]), "l": float(solve.lead_l[rf][index]),
            "c": float(solve.lead_c[index])}


def common_params(solve):
    """The capacitances between the windings and the tap leads, shared by both netlists."""
    named = {between_name(*pair): solve.c_between[pair] for pair in BETWEEN}
    named.update({f"c_{winding}_wind": float(value)
                  for winding, value in zip(WINDINGS, solve.c_wind)})
    for winding in WINDINGS:
        lead = lead_at(solve, winding, F_Q)
        named.update({f"lead_{winding}_{part}": lead[part] for part in ("r", "l", "c")})
    return named


def params(solve):
    """The drawn netlist's .param values by name, as the model reads them back."""
    check(solve)

    # fit the ladders and hold them to the band
    fitted, errors = ladders(solve)
    for half, miss in errors.items():
        if max(miss.values()) > LADDER_TOLERANCE:
            raise PairError(f"the {half.upper()} half's ladder misses the solve by "
                            f"{max(miss.values()):.2%} in the band")
    named = {"tc_al": solve.tc_al}
    for half in PAIR_HALVES:
        named.update({f"{half}_{part}": fitted[half][part] for part in PARTS})

    # couple the series inductors for the mutual inductances at 2.45 GHz
    series = [fitted[half]["l0"] for half in PAIR_HALVES]
    for pair, k in couplings(solve.l_matrix[solve.at(F_Q)], series).items():
        named[coupling_name(*pair)] = k

    # add the capacitances, the tap leads and the ground network
    named.update(common_params(solve))
    for winding in WINDINGS:
        for node in WINDING_NODES:
            elements = solve.substrate["nodes"][winding][node]
            for part, value in zip(("cox", "rsi", "csi"), elements):
                named[f"sub_{winding}_{node}_{part}"] = value
    return named


def lumped_params(solve):
    """The lumped netlist's numeric .param values; l_diff and r_half are expressions over them."""
    check(solve)
    inductance = np.asarray(solve.l_matrix[solve.at(F_Q)], dtype=float)
    selfs = inductance[range(4), range(4)]
    named = {f"l_{half}": value for half, value in zip(PAIR_HALVES, selfs)}
    for pair, k in couplings(inductance, selfs).items():
        named[coupling_name(*pair)] = k
    named.update({"q_coil": Q_COIL, "f_q": F_Q, "tc_al": solve.tc_al})
    for winding in WINDINGS:
        for node in WINDING_NODES:
            named[f"c_{winding}_{node}"] = solve.substrate["nodes"][winding][node][0]
    named.update(common_params(solve))
    return named


def header(cell, kind, solve):
    return [
        f"* {cell} {kind} symmetric transformer",
        "* Written by make pair-coil (python -m coil.pair) from the transformer's filament solve; do not edit.",
        f"* {solve.title}",
        "",
    ]


def winding_lines(winding, inductors):
    """Both halves of one winding as ladders, PAD to the tap landing to RFO."""
    pad, tap, rfo = PINS[winding]
    first, second = f"{winding}1", f"{winding}2"
    if not inductors:
        return [
            f"r_{first} {pad} {first} {{r_half}} tc1={{tc_al}}",
            f"l_{first} {first} {tap} {{l_{first}}}",
            f"l_{second} {tap} {second} {{l_{second}}}",
            f"r_{second} {second} {rfo} {{r_half}} tc1={{tc_al}}",
        ]
    return [
        f"r_{first}_0 {pad} {first}a {{{first}_r0}} tc1={{tc_al}}",
        f"l_{first}_0 {first}a {first}b {{{first}_l0}}",
        f"r_{first}_1 {first}b {tap} {{{first}_r1}} tc1={{tc_al}}",
        f"l_{first}_1 {first}b {tap} {{{first}_l1}}",
        f"r_{second}_1 {tap} {second}b {{{second}_r1}} tc1={{tc_al}}",
        f"l_{second}_1 {tap} {second}b {{{second}_l1}}",
        f"l_{second}_0 {second}b {second}a {{{second}_l0}}",
        f"r_{second}_0 {second}a {rfo} {{{second}_r0}} tc1={{tc_al}}",
    ]


def shared_lines(suffix):
    """Couplings, capacitances between the windings and the tap leads."""
    lines = ["* couplings, each positive where the halves aid for currents from PAD to RFO"]
    lines += [f"k_{first}{second} l_{first}{suffix} l_{second}{suffix} "
              f"{{{coupling_name(first, second)}}}" for first, second in COUPLINGS]
    lines += ["", "* from PAD to RFO across each winding's own turns"]
    for winding in WINDINGS:
        lines.append(f"c_{winding}_wind {PINS[winding][0]} {PINS[winding][2]} "
                     f"{{c_{winding}_wind}}")
    lines += ["", "* from each node of P to each node of N, mirrors first"]
    for p_node, n_node in BETWEEN:
        name = between_name(p_node, n_node)
        lines.append(f"{name} {PINS['p'][WINDING_NODES.index(p_node)]} "
                     f"{PINS['n'][WINDING_NODES.index(n_node)]} {{{name}}}")
    lines += ["", "* tap leads"]
    for winding in WINDINGS:
        tap, ct = PINS[winding][1], CT_PINS[winding]
        lines += [f"r_lead_{winding} {tap} lead{winding} {{lead_{winding}_r}} tc1={{tc_al}}",
                  f"l_lead_{winding} lead{winding} {ct} {{lead_{winding}_l}}",
                  f"c_lead_{winding} {ct} VSS {{lead_{winding}_c}}"]
    return lines


def lead_params(line):
    return [line(*(f"lead_{winding}_{part}" for part in ("r", "l", "c")))
            for winding in WINDINGS]


def text(solve):
    """The drawn transformer's SPICE file, tpair_drawn."""
    named = {name: number(value) for name, value in params(solve).items()}

    def line(*names):
        return param_line(named, *names)

    lines = header("tpair_drawn", "drawn", solve) + [
        line("tc_al"),
        "",
        "* each half as R0 + L0 + (R1 || L1), the solve's R under differential drive and L",
        f"* at DC and {F_Q / 1e9:g} GHz",
    ]
    lines += [line(*(f"{half}_{part}" for part in PARTS)) for half in PAIR_HALVES]
    lines += [f"* series inductors' couplings for the solved mutual inductances at "
              f"{F_Q / 1e9:g} GHz",
              line(*(coupling_name(*pair) for pair in COUPLINGS[:3])),
              line(*(coupling_name(*pair) for pair in COUPLINGS[3:])),
              line(*(between_name(*pair) for pair in BETWEEN[:3])),
              line(*(between_name(*pair) for pair in BETWEEN[3:])),
              line(*(f"c_{winding}_wind" for winding in WINDINGS)),
              "",
              f"* ground under the windings: {solve.ground}"]
    if solve.substrate["kind"].endswith("shield"):
        lines += ["* rsi is the shield's strips and ring to VSS, and csi stands in for the",
                  "* silicon branch that a shield does not have"]
    for winding in WINDINGS:
        lines += [line(*(f"sub_{winding}_{node}_{part}" for part in ("cox", "rsi", "csi")))
                  for node in WINDING_NODES]
    lines += ["", "* tap leads from the landings to CTP and CTN, solved apart", *lead_params(line),
              "", ".subckt tpair_drawn PADP CTP RFOP PADN CTN RFON VSS", ""]
    for winding in WINDINGS:
        lines += [f"* {winding.upper()} winding, {PINS[winding][0]} to {PINS[winding][2]}",
                  *winding_lines(winding, inductors=True), ""]
    lines += shared_lines("_0")
    lines += ["", "* ground under the windings, each node's oxide or shield capacitance in "
              "series with", "* the silicon's or the shield's resistance and the silicon's "
              "capacitance"]
    for winding in WINDINGS:
        for node, pin in zip(WINDING_NODES, PINS[winding]):
            site = f"{winding}_{node}"
            lines += [f"c_{site}_ox {pin} sub_{site} {{sub_{site}_cox}}",
                      f"r_{site}_si sub_{site} VSS {{sub_{site}_rsi}}",
                      f"c_{site}_si sub_{site} VSS {{sub_{site}_csi}}"]
    lines.append(".ends tpair_drawn")
    return "\n".join(lines) + "\n"


def lumped_text(solve):
    """The lumped transformer's SPICE file, tpair, at Q 8 on the differential half inductance."""
    named = {name: number(value) for name, value in lumped_params(solve).items()}

    def line(*names):
        return param_line(named, *names)

    lines = header("tpair", "lumped", solve) + [
        f"* halves and couplings from the solved inductance matrix at {F_Q / 1e9:g} GHz",
        line(*(f"l_{half}" for half in PAIR_HALVES)),
        line(*(coupling_name(*pair) for pair in COUPLINGS[:3])),
        line(*(coupling_name(*pair) for pair in COUPLINGS[3:])),
        "",
        "* Every half's loss is set for Q 8 on the differential half inductance, l_p1 less",
        "* its mutual inductance to n1, so the differential coil has the specification's Q.",
        line("q_coil"),
        line("f_q"),
        ".param l_diff = {l_p1 - k_p1n1*sqrt(l_p1*l_n1)}",
        ".param r_half = {2*3.141592653589793*f_q*l_diff/q_coil}",
        line("tc_al"),
        "",
        "* each winding's capacitance to VSS, the ground under it taken lossless, and P to N",
    ]
    lines += [line(*(f"c_{winding}_{node}" for node in WINDING_NODES)) for winding in WINDINGS]
    lines += [line(*(between_name(*pair) for pair in BETWEEN[:3])),
              line(*(between_name(*pair) for pair in BETWEEN[3:])),
              line(*(f"c_{winding}_wind" for winding in WINDINGS)), "",
              "* tap leads from the windings' taps to CTP and CTN", *lead_params(line), "",
              ".subckt tpair PADP CTP RFOP PADN CTN RFON VSS", ""]
    for winding in WINDINGS:
        lines += [f"* {winding.upper()} winding, {PINS[winding][0]} to {PINS[winding][2]}",
                  *winding_lines(winding, inductors=False), ""]
    lines += shared_lines("")
    lines += ["", "* each winding to VSS"]
    for winding in WINDINGS:
        lines += [f"c_{winding}_{node} {pin} VSS {{c_{winding}_{node}}}"
                  for node, pin in zip(WINDING_NODES, PINS[winding])]
    lines.append(".ends tpair")
    return "\n".join(lines) + "\n"


def write_text(path, body):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(body)
    return path


def write(path, solve):
    """Write tpair_drawn; nothing is written when the solve fails a check."""
    return write_text(path, text(solve))


def write_lumped(path, solve):
    """Write tpair; nothing is written when the solve fails a check."""
    return write_text(path, lumped_text(solve))

