"""Geometry search for a given half inductance and coupling."""

import dataclasses
import functools
import math

import numpy as np

from . import figures
from . import geometry
from . import greenhouse
from . import kit as kitfile

STACKS = (("met5", "met4"), ("met5", "met3+met4"), ("met4+met5", "met3"),
          ("met3+met4+met5", "met3"))
TURNS = range(1, 7)
WIDEST = 30.0
WIDTH_STEP = 1.0
SPACINGS = (1.6, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0)
OUTER_MOST = 1000.0
OUTER_STEP = 0.1
AIM = 0.05
TOLERANCE = 0.10


class SearchError(RuntimeError):
    """No drawable geometry reproduces the asked half inductance and coupling."""


def round_up(value, step):
    return math.ceil(value / step - 1e-9) * step


def least_transition(kit, metal, transition_metal, width, spacing):
    """Smallest transition space the strike allows, with the column reaching under the stubs."""
    stack = geometry.TRANSITIONS[metal][transition_metal]
    floor = geometry.PULSE / geometry.DENSITY / geometry.thickness(kit, stack)
    if 2 * width + spacing < floor:
        return None
    return round_up(max(floor, width + 2 * spacing), geometry.PARAMETER_GRID)


def families(kit):
    """Every stack, turn count, width and spacing tried, each with its transition space."""
    for metal, transition_metal in STACKS:
        least = geometry.least_width(kit, geometry.WINDINGS[metal])
        tap = geometry.least_width(kit, geometry.TRANSITIONS[metal][transition_metal])
        widths = [least] + list(np.arange(math.floor(least) + WIDTH_STEP, WIDEST + 1e-9,
                                          WIDTH_STEP))
        for turns in TURNS:
            for width in widths:
                for spacing in SPACINGS:
                    width, spacing = round(float(width), 2), round(float(spacing), 2)
                    transition = least_transition(kit, metal, transition_metal, width, spacing)
                    if transition is None:
                        continue
                    yield geometry.Spec(outer=1.0, width=width, spacing=spacing, turns=turns,
                                        transition=round(transition, 2), metal=metal,
                                        transition_metal=transition_metal, tap_width=tap)


def with_outer(spec, outer):
    return geometry.Spec(outer=outer, width=spec.width, spacing=spec.spacing, turns=spec.turns,
                         transition=spec.transition, metal=spec.metal,
                         transition_metal=spec.transition_metal, tap_width=spec.tap_width)


def affine_rows(spec):
    """Both halves' pieces as rows = base + outer * slope, from two drawn outers."""
    def rows(outer):
        path = geometry.centre_line(with_outer(spec, outer))
        mirrored = [(-x, y) for x, y in reversed(path)]
        return np.vstack([greenhouse.segments(path), greenhouse.segments(mirrored)])
    low, high = rows(1000.0), rows(2000.0)
    slope = (high - low) / 1000.0
    return low - 1000.0 * slope, slope


def couplings(group, outers):
    """Half inductance and coupling of a group of same-turn families at one outer each."""
    base, slope, count, width, thickness = group
    rows = base + outers[:, None, None] * slope
    l_pad, l_rfo, mutual = greenhouse.halves(rows[:, :count], rows[:, count:],
                                             width[:, None], thickness[:, None], mirrored=True)
    return 0.5 * (l_pad + l_rfo), mutual / np.sqrt(l_pad * l_rfo)


def solve(group, target, low, high, steps=10):
    """Outer dimension giving the target half inductance, for each family at once.

    Illinois false position on log L against log outer; families whose bracket
    misses the target come back as NaN."""
    u_low, u_high = np.log(low), np.log(high)
    f_low = np.log(couplings(group, low)[0]) - math.log(target)
    f_high = np.log(couplings(group, high)[0]) - math.log(target)
    inside = (f_low <= 0) & (f_high >= 0)
    for _ in range(steps):
        u = np.where(inside, (u_low * f_high - u_high * f_low) / (f_high - f_low + 1e-300),
                     u_low)
        f = np.log(couplings(group, np.exp(u))[0]) - math.log(target)

        # move the end on the side of f, and halve the value kept at the other end
        upper = f > 0
        u_high, u_low = np.where(upper, u, u_high), np.where(upper, u_low, u)
        f_high, f_low = np.where(upper, f, f_high / 2), np.where(upper, f_low / 2, f)
    return np.where(inside, np.exp(u), np.nan)


@functools.lru_cache(maxsize=8)
def table(l_half):
    """Every drawable geometry of the families whose half inductance is l_half.

    Rows are (spec, l_half, k, layout), the figures from Greenhouse's sum at the
    outer dimension found, rounded up to 0.1 um."""
    kit = kitfile.load()
    groups = {}
    for family in families(kit):
        groups.setdefault(family.turns, []).append(family)

    rows = []
    for turns, members in groups.items():
        # solve every family of one turn count together
        pieces = [affine_rows(family) for family in members]
        count = len(greenhouse.segments(geometry.centre_line(with_outer(members[0], 1000.0))))
        group = (np.stack([base for base, _ in pieces]), np.stack([slope for _, slope in pieces]),
                 count, np.array([family.width for family in members]),
                 np.array([geometry.thickness(kit, geometry.WINDINGS[family.metal])
                           for family in members]))
        smallest = np.array([2 * f.turns * f.width + 2 * (f.turns - 1) * f.spacing
                             + max(f.transition, f.tap) + 2 * f.spacing for f in members])
        outers = solve(group, l_half, smallest, np.full(len(members), OUTER_MOST))
        outers = np.ceil(outers / OUTER_STEP - 1e-6) * OUTER_STEP

        # keep those that draw, with their figures at the rounded outer dimension
        found = np.isfinite(outers)
        inductance, coupling = couplings(group, np.where(found, outers, 1000.0))
        for index in np.flatnonzero(found):
            spec = with_outer(members[index], round(float(outers[index]), 2))
            try:
                layout = geometry.build(spec, kit)
            except geometry.GeometryError:
                continue
            rows.append((spec, float(inductance[index]), float(coupling[index]), layout))
    return rows


def lead_width(spec, kit=None, budget=None, build=geometry.build,
               resistance=figures.lead_resistance):
    """The narrowest tap lead, on the strike's floor or wider, within the lead's budget.

    The lead's resistance goes as a / width + b, since its length and its landing do
    not move with its width, so two drawings fix the width that meets the budget. build
    and resistance draw the coil and give its worst lead, the spiral's by default."""
    kit = kit or kitfile.load()
    budget = figures.LEAD_BUDGET if budget is None else budget
    floor = geometry.least_width(kit, geometry.TRANSITIONS[spec.metal][spec.transition_metal])
    wide = dataclasses.replace(spec, tap_width=2 * floor, shield=None)
    ohms = {width: resistance(build(dataclasses.replace(wide, tap_width=width), kit), kit)
            for width in (floor, 2 * floor)}
    slope = (ohms[floor] - ohms[2 * floor]) / (1 / floor - 1 / (2 * floor))
    rest = ohms[floor] - slope / floor
    if budget <= max(rest, 0.0):
        raise SearchError(f"no tap lead width meets a budget of {budget:g} ohm (its landing "
                          f"and bend give {rest:.3f} ohm)")
    width = max(floor, round_up(slope / (budget - rest), geometry.PARAMETER_GRID))
    return round(width, 2)


def k_range(l_half):
    """Lowest and highest coupling of the drawable geometries at this half inductance.

    The couplings are split wherever two neighbours lie more than 5% apart, and the
    widest unbroken run is given, so every k inside it has a drawable geometry within
    2.5%. Single turns, whose halves barely couple, fall outside it."""
    rows = table(float(l_half))
    if not rows:
        raise SearchError(f"no drawable geometry reaches {l_half * 1e9:.3f} nH a half")
    couplings = sorted(k for _, _, k, _ in rows)
    runs = [[couplings[0], couplings[0]]]
    for k in couplings[1:]:
        if k - runs[-1][1] > AIM * abs(k):
            runs.append([k, k])
        else:
            runs[-1][1] = k
    low, high = max(runs, key=lambda run: run[1] - run[0])
    return low, high


def error(value, target):
    return abs(value / target - 1)


def pick(reports):
    """The report with the least DC resistance for its inductance.

    This is the search's fast filter; design/search_coil.py solves the few best."""
    return max(reports, key=lambda report: report.q_dc)


def match(l_half, k, tc=None, frequency=None):
    """The drawable geometry with the highest DC Q whose half inductance and coupling
    are within 5% of l_half and k, or within 10% where none comes within 5%."""
    rows = table(float(l_half))
    kit = kitfile.load()
    if tc is None or frequency is None:
        file_tc, file_frequency = figures.coil_values()
        tc = file_tc if tc is None else tc
        frequency = file_frequency if frequency is None else frequency
    for tolerance in (AIM, TOLERANCE):
        near = [row for row in rows
                if error(row[1], l_half) <= tolerance and error(row[2], k) <= tolerance]
        if near:
            break
    else:
        low, high = k_range(l_half)
        raise SearchError(f"no drawable geometry within {TOLERANCE:.0%} of "
                          f"{l_half * 1e9:.3f} nH and k {k:.3f}; k spans {low:.3f} to "
                          f"{high:.3f} at that inductance")
    best = pick([figures.report(layout, kit, tc=tc, frequency=frequency)
                 for _, _, _, layout in near])
    return best.spec, best
