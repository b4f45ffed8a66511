"""Solved figures and netlist values of one drawn spiral."""

import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import connect
from . import figures
from . import filaments
from . import geometry
from . import kit as kitfile
from . import netlist
from . import substrate

ROOT = Path(__file__).resolve().parent.parent
CHOSEN = ROOT / "coil" / "tcoil.toml"
F_Q = 2.45e9
BAND = netlist.BAND
# DC to 6 GHz, denser over the band where the ladders are checked
FREQUENCIES = (0.0, 0.5e9, 1e9, 1.5e9, 2e9, 2.3e9, 2.4e9, 2.45e9, 2.5e9, 3e9, 4e9, 5e9, 6e9)
QUICK = (0.0, F_Q)  # what a ladder is fitted from, for the Q table
SPEC_KEYS = ("outer", "width", "spacing", "turns", "transition", "metal", "transition_metal",
             "tap_width")
OPTIONAL_KEYS = ("shield",)
NODES = ("pad", "tap", "rfo")
SHIELD_SILICON = 1e-18     # F, the shield's own capacitance to the silicon, left out


class ChosenError(ValueError):
    """A chosen-spiral file that can't be read."""


def read_chosen(path=CHOSEN):
    """The spiral in a TOML file's [spiral] table."""
    try:
        return connect.read_spec(path)
    except connect.ConnectError as error:
        raise ChosenError(str(error)) from None


def spec_keys(spec):
    return SPEC_KEYS + tuple(key for key in OPTIONAL_KEYS if getattr(spec, key, None))


def chosen_text(spec, lines):
    """A chosen-spiral file: a comment header, then the [spiral] table."""
    body = ["# Written by make coil-search (design/search_coil.py); do not edit.", *lines, "",
            "[spiral]"]
    for key in spec_keys(spec):
        value = getattr(spec, key)
        body.append(f"{key} = {value!r}" if not isinstance(value, str) else f'{key} = "{value}"')
    return "\n".join(body) + "\n"


def describe(spec):
    return (f"{spec.metal} winding, {spec.turns} turns of {spec.width:g} um at "
            f"{spec.spacing:g} um, {spec.outer:g} um outside, crossings and tap lead on "
            f"{spec.transition_metal} ({spec.transition:g} and {spec.tap:g} um)")


def lead_capacitance(layout, report, kit, guard=None):
    """The tap lead's capacitance, to the substrate or the shield and under each turn it passes.

    The overlap with the turns is put to ground, which overstates its load on CT a little
    because the turns it passes carry part of the signal."""
    spec = layout.spec
    lowest = kit.metals[layout.winding[0]]
    above = lowest.name if lowest.name != layout.transition[-1] else layout.winding[1]
    overlap = kit.overlap[(above, layout.transition[-1])]
    below = report.c_tap if guard is None else guard.c_lead
    return below + overlap * spec.tap * spec.width * spec.turns


def shielded(spec):
    return getattr(spec, "shield", None)


def ground(layout, report, kit):
    """The network under the winding: the silicon at its worst resistivity, or the shield."""
    outer = report.spec.outer
    if shielded(layout.spec):
        return substrate.shield(layout, layout.spec.shield, kit)
    return substrate.worst(report.c_sub, outer * outer, 4 * outer)


def substrate_values(network):
    """Per-node elements for the netlist, silicon or shield."""
    if isinstance(network, substrate.Shield):
        # The shield's own capacitance to the silicon sits across strips of a few ohms,
        # so it is left out.
        nodes = {node: (c, strip + ring, SHIELD_SILICON) for node, c, strip, ring in
                 zip(NODES, network.c_ox, network.r_strip, network.r_ring)}
        return {"kind": f"{network.layer} shield", "nodes": nodes}
    nodes = {node: (c, r, s) for node, c, r, s in
             zip(NODES, network.c_ox, network.r_si, network.c_si)}
    return {"kind": "silicon", "rho_ohm_cm": network.rho, "range": substrate.RHO_RANGE,
            "nodes": nodes}


def describe_ground(network):
    if isinstance(network, substrate.Shield):
        return (f"{network.layer} shield, {network.strip:g} um strips at {network.slot:g} um "
                "slots")
    return (f"silicon at {network.rho:.2f} ohm cm, the worst of {substrate.RHO_RANGE[0]:g} to "
            f"{substrate.RHO_RANGE[1]:g} ohm cm")


@dataclass
class Drawn:
    spec: geometry.Spec
    layout: geometry.Layout
    report: figures.Report
    solution: filaments.CoilSolution
    network: object
    eddy: substrate.Eddy
    ladders: dict
    ladder_errors: dict
    values: dict

    def at(self, frequency):
        found = np.flatnonzero(np.isclose(self.solution.frequencies, frequency, rtol=0,
                                          atol=1.0))
        if not len(found):
            raise ValueError(f"the solve has no point at {frequency / 1e9:g} GHz")
        return int(found[0])

    def figures(self):
        """The figures that make coil prints and writes, SI units turned to the keys' own."""
        dc, rf = self.at(0.0), self.at(F_Q)
        solution = self.solution
        omega = 2 * math.pi * F_Q
        r_rf = np.array([netlist.ladder_impedance(self.ladders[name], F_Q).real
                         for name in netlist.HALVES])
        l_rf = solution.l_halves[rf]
        q_metal = omega * l_rf / r_rf
        q_ground = [substrate.half_q(r, l, self.network, F_Q) for r, l in zip(r_rf, l_rf)]
        return {
            "spec": {key: getattr(self.spec, key) for key in spec_keys(self.spec)},
            "metals": {"winding": list(self.layout.winding),
                       "transition": list(self.layout.transition)},
            "area_um2": self.report.area,
            "l_half_nh": {"dc": list(solution.l_halves[dc] * 1e9), "f_q": list(l_rf * 1e9)},
            "r_half_ohm": {"dc": list(solution.r_halves[dc]), "f_q": list(r_rf)},
            "k": {"dc": float(solution.k[dc]), "f_q": float(solution.k[rf])},
            "q_metal": float(min(q_metal)),
            "q_substrate_worst": float(min(q_ground)),
            "ground": describe_ground(self.network),
            "eddy_r_half_ohm": self.eddy.r_half,
            "lead_r_ohm": {"dc": float(solution.r_lead[dc]), "f_q": float(solution.r_lead[rf])},
            "lead_l_nh": {"dc": float(solution.l_lead[dc] * 1e9),
                          "f_q": float(solution.l_lead[rf] * 1e9)},
            "lead_c_ff": self.values["lead"]["c"] * 1e15,
            "c_wind_ff": self.report.c_wind * 1e15,
            "c_ox_ff": self.report.c_sub * 1e15,
            "c_ground_ff": sum(c for c, _, _ in self.values["substrate"]["nodes"].values()) * 1e15,
            "lead_r_footing_ohm": figures.lead_resistance(self.layout),
            "greenhouse": {"l_half_nh": self.report.l_half * 1e9, "k": self.report.k,
                           "r_dc_27_ohm": self.report.r_dc_27},
            "ladder_error": self.ladder_errors,
            "filaments": {"halves": solution.halves.count, "lead": solution.lead.count},
        }


def values(spec, report, layout, kit, ladders, mutual, network, lead_r, lead_l):
    return {
        "title": describe(spec),
        "tc_al": figures.coil_values()[0],
        "frequency": F_Q,
        "ladders": ladders,
        "mutual": mutual,
        "c_wind": report.c_wind,
        "substrate": substrate_values(network),
        "ground": describe_ground(network),
        "lead": {"r": lead_r, "l": lead_l,
                 "c": lead_capacitance(layout, report, kit,
                                       network if shielded(spec) else None)},
    }


def dc_params(spec, kit=None):
    """Netlist values of a spiral from its DC figures alone, for ranking before a solve.

    The ladder's parallel branch is made negligible and the coupling is Greenhouse's."""
    kit = kit or kitfile.load()
    layout = geometry.build(spec, kit)
    report = figures.report(layout, kit)
    network = ground(layout, report, kit)
    ladders = {name: {"r0": r, "l0": l * (1 - 1e-9), "r1": 1.0, "l1": l * 1e-9}
               for name, r, l in zip(netlist.HALVES, report.r_dc_halves_27, report.l_halves)}
    found = values(spec, report, layout, kit, ladders, report.mutual, network,
                   report.r_tap_27, 1e-15)
    return netlist.params(found), report


def solve(spec, kit=None, frequencies=FREQUENCIES, log=None):
    """Draw, solve and fit one spiral; the ladders are fitted at F_Q."""
    kit = kit or kitfile.load()
    layout = geometry.build(spec, kit)
    report = figures.report(layout, kit)
    solution = filaments.solve(layout, kit, frequencies=tuple(frequencies), log=log)
    return fitted(spec, layout, report, solution, kit)


def reground(found, shield, kit=None):
    """The same solved winding over another ground: None for the silicon, or a shield layer."""
    kit = kit or kitfile.load()
    spec = dataclasses.replace(found.spec, shield=shield)
    layout = geometry.build(spec, kit)
    return fitted(spec, layout, figures.report(layout, kit), found.solution, kit)


def fitted(spec, layout, report, solution, kit):
    network = ground(layout, report, kit)

    # Take the eddy loss at the silicon's own worst network, or at the lowest resistivity
    # under a shield, which screens the electric field but not the magnetic one.
    rho = substrate.RHO_RANGE[0] if shielded(spec) else network.rho
    eddy = substrate.eddy(layout, rho, kit)
    freq = solution.frequencies
    dc = int(np.flatnonzero(freq == 0.0)[0])
    rf = int(np.flatnonzero(np.isclose(freq, F_Q, rtol=0, atol=1.0))[0])

    # The eddy loss grows as the square of frequency and joins each half's resistance,
    # and so does the halves' mutual resistance, which the through current from PAD to
    # RFO sees in both halves and a coupling element can't carry.
    extra = eddy.r_half * (freq / F_Q) ** 2 + solution.halves.resistance[:, 0, 1]
    ladders, errors = {}, {}
    band = (freq >= BAND[0] - 1) & (freq <= BAND[1] + 1)
    for index, name in enumerate(netlist.HALVES):
        r = solution.r_halves[:, index] + extra
        l = solution.l_halves[:, index]
        ladders[name] = netlist.fit_ladder(r[dc], l[dc], r[rf], l[rf], F_Q)
        if band.sum() > 1:
            r_miss, l_miss = netlist.ladder_error(ladders[name], freq[band], r[band], l[band])
            errors[name] = {"r": r_miss, "l": l_miss}
    found = values(spec, report, layout, kit, ladders, float(solution.mutual[rf]), network,
                   float(solution.r_lead[rf]), float(solution.l_lead[rf]))
    return Drawn(spec=spec, layout=layout, report=report, solution=solution, network=network,
                 eddy=eddy, ladders=ladders, ladder_errors=errors, values=found)
