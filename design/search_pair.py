"""Symmetric transformer search on the extracted core."""

import argparse
import csv
import dataclasses
import itertools
import math
import os
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np

import kit
import search_coil
import tune_tcoil
from search_coil import worst

sys.path.insert(0, str(kit.ROOT))

from coil import figures as coil_figures, filaments, geometry, pair, pair_netlist  # noqa: E402
from coil import search, transformer  # noqa: E402
from coil import kit as coil_kit  # noqa: E402
from model import coilfile  # noqa: E402
from model.predict import bond_values, coil_values  # noqa: E402

ROOT = kit.ROOT
SPEC = ROOT / "coil" / "tpair.toml"
TABLE = ROOT / "coil" / "tpair_table.csv"
SOLVES = 2000           # the search's limit on filament solves
DEFAULT_SOLVES = 12
TURNS = (2, 3)
WIDEST = 14.0
SPACINGS = (2.0, 3.0)
SHIELD = "poly"
FOOTPRINT = 300.0       # um, the drawn cell's side
NEAR = 0.05
S11_LIMIT = -12.0
# L_d swept where the coupling of the lumped coil can't be drawn, nH
RETUNE = (0.75, 0.85, 0.95, 1.05, 1.20)
STEPS = 30              # bisection steps on the outer dimension


class Budget(search_coil.Budget):
    """Solves counted against the search's limit, which is never above SOLVES."""

    def __init__(self, limit):
        if limit > SOLVES:
            raise ValueError(f"the search is held to {SOLVES} solves, not {limit}")
        super().__init__(limit)


# ---------------------------------------------------------------- families

def patterns(turns):
    """Every valid pattern of 2 turns rings, plain first: ring 0 first, the innermost last."""
    rings = 2 * turns
    middle = list(itertools.permutations(range(1, rings - 1)))
    return [(0, *order, rings - 1) for order in middle]


def families(coil_kit_loaded, turns_list=TURNS):
    """Every stack, turn count, width, spacing and pattern tried, outer and tap left open."""
    for metal, transition_metal in search.STACKS:
        least = geometry.least_width(coil_kit_loaded, geometry.WINDINGS[metal])
        widths = [least] + list(np.arange(math.floor(least) + 1.0, WIDEST + 1e-9, 1.0))
        for turns in turns_list:
            for width in widths:
                for spacing in SPACINGS:
                    width = round(float(width), 2)
                    transition = search.least_transition(coil_kit_loaded, metal, transition_metal,
                                                         width, spacing)
                    if transition is None:
                        continue
                    for order in patterns(turns):
                        yield transformer.PairSpec(
                            outer=FOOTPRINT, width=width, spacing=spacing, turns=turns,
                            transition=round(transition, 2), metal=metal,
                            transition_metal=transition_metal, tap_width=None, shield=SHIELD,
                            pattern=order)


def drawable_pattern(spec, coil_kit_loaded):
    """False where the pattern alone keeps the pair from being drawn."""
    try:
        transformer.validate(spec, coil_kit_loaded)
    except geometry.GeometryError as error:
        if error.parameter == "pattern":
            return False
    return True


def greenhouse(layout, coil_kit_loaded):
    """Greenhouse's L_d and k_d of a drawn pair."""
    sums = transformer.inductances(layout, coil_kit_loaded)
    l_d = sums[0, 0] - sums[0, 2]
    m_d = sums[0, 1] - sums[0, 3]
    return float(l_d), float(m_d / l_d), sums


def fits(layout):
    (x0, y0), (x1, y1) = layout.bbox[:2], layout.bbox[2:]
    return max(x1 - x0, y1 - y0) <= FOOTPRINT + 1e-9


def draw(spec, coil_kit_loaded):
    try:
        layout = transformer.build(spec, coil_kit_loaded)
    except geometry.GeometryError:
        return None
    return layout if fits(layout) else None


def with_lead(spec, coil_kit_loaded):
    """The pair with the narrowest tap lead within 0.3 ohm, or None."""
    try:
        width = search.lead_width(spec, coil_kit_loaded, build=transformer.build,
                                  resistance=transformer.worst_lead)
    except (search.SearchError, geometry.GeometryError):
        return None
    return dataclasses.replace(spec, tap_width=width)


def outer_for(spec, target, coil_kit_loaded):
    """Outer dimension, rounded up to 0.1 um, whose Greenhouse L_d meets target, or None."""
    low, high = 2 * spec.turns * 2 * spec.width, FOOTPRINT
    provisional = with_lead(dataclasses.replace(spec, outer=high), coil_kit_loaded)
    if provisional is None:
        return None

    # shrink the top of the bracket until the drawn cell fits the footprint
    try:
        (x0, y0), (x1, y1) = transformer.build(provisional, coil_kit_loaded).bbox[:2], \
            transformer.build(provisional, coil_kit_loaded).bbox[2:]
    except geometry.GeometryError:
        return None
    high = math.floor((FOOTPRINT - max(x1 - x0, y1 - y0) + high) / search.OUTER_STEP) \
        * search.OUTER_STEP

    # bisect on the outer dimension
    def l_d(outer):
        layout = draw(dataclasses.replace(provisional, outer=round(outer, 2)), coil_kit_loaded)
        return None if layout is None else greenhouse(layout, coil_kit_loaded)[0]
    if l_d(high) is None or l_d(high) < target:
        return None
    for _ in range(STEPS):
        middle = 0.5 * (low + high)
        value = l_d(middle)
        if value is not None and value >= target:
            high = middle
        else:
            low = middle
    outer = round(search.round_up(high, search.OUTER_STEP), 2)

    # set the lead at the outer found and draw it once more
    spec = with_lead(dataclasses.replace(provisional, outer=outer), coil_kit_loaded)
    if spec is None or draw(spec, coil_kit_loaded) is None:
        return None
    return spec


def quick_solve(layout, coil_kit_loaded, r_dc, lead_r):
    """The writers' input from Greenhouse's sums and DC resistances, for ranking alone.

    The ranking takes the tap leads without inductance, since only the filament solve
    gives it."""
    sums = transformer.inductances(layout, coil_kit_loaded)
    frequencies = np.array([0.0, pair.F_Q])
    resistance = np.diag([r_dc] * 4)
    solution = SimpleNamespace(
        frequencies=frequencies, r_halves=np.full((2, 4), r_dc),
        resistance=np.stack([resistance, resistance]), inductance=np.stack([sums, sums]),
        r_leads=np.full((2, 2), lead_r), l_leads=np.full((2, 2), 1e-15))
    caps = coil_figures.pair_capacitances(layout, coil_kit_loaded)
    return pair.pair_solve(layout, coil_kit_loaded, layout.spec, solution, caps)


def lumped(found):
    """The lumped netlist's values as the model reads them, through a written file."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "tpair.sp"
        pair_netlist.write_lumped(path, found)
        return coilfile.read_pair(path)


def family_rows(spec, targets, estimate=True):
    """Each target's drawn pair for one family, with its Greenhouse figures and ranking values."""
    coil_kit_loaded = coil_kit.load()
    rows = []
    for target in targets:
        drawn = outer_for(spec, target, coil_kit_loaded)
        if drawn is None:
            continue

        # drop a pair whose least drawable outer already overshoots the target
        layout = transformer.build(drawn, coil_kit_loaded)
        if abs(greenhouse(layout, coil_kit_loaded)[0] / target - 1) > NEAR:
            continue
        l_d, k_d, _ = greenhouse(layout, coil_kit_loaded)
        r_dc = coil_figures.path_resistance(layout.halves[0], layout.winding, coil_kit_loaded)
        row = {"spec": drawn, "target": target, "l_d": l_d, "k_d": k_d, "r_dc": r_dc}
        if estimate:
            try:
                row["values"] = lumped(quick_solve(layout, coil_kit_loaded, r_dc,
                                                   transformer.worst_lead(layout,
                                                                          coil_kit_loaded)))
            except (pair_netlist.PairError, coilfile.SpiceFileError, ValueError) as error:
                row["refused"] = str(error)
        rows.append(row)
    return rows


# ---------------------------------------------------------------- figures

def k_range(rows, l_half, near=NEAR):
    """Least and greatest Greenhouse k_d among rows whose L_d lies within near of l_half."""
    couplings = [row["k_d"] for row in rows if abs(row["l_d"] / l_half - 1) <= near]
    if not couplings:
        raise RuntimeError(f"no drawn pair within {near:.0%} of {l_half * 1e9:.3f} nH")
    return min(couplings), max(couplings)


def pick(rows, limit=S11_LIMIT):
    """The least worst loss among rows that hold S11 at every corner, else the least overall."""
    if not rows:
        raise RuntimeError("no solved transformer to choose from")
    meeting = [row for row in rows if row["s11"] <= limit]
    return min(meeting or rows, key=lambda row: row["loss"])


def shortlist(rows, count):
    """The rows ranked by their Greenhouse estimate, then by DC resistance."""
    ranked = sorted((row for row in rows if "estimate" in row),
                    key=lambda row: (row["estimate"][0] > S11_LIMIT, round(row["estimate"][1], 3),
                                     row["r_dc"]))
    return ranked[:count]


# ---------------------------------------------------------------- solves

def solved(spec):
    """The solved pair's figures and lumped values, or the reason it was refused.

    The coil's exceptions do not cross a process boundary, so a refusal comes back as text."""
    try:
        coil_kit_loaded = coil_kit.load()
        layout = transformer.build(spec, coil_kit_loaded)
        solution = filaments.solve_pair(layout, coil_kit_loaded, refine=pair.REFINE)
        found = filaments.pair_figures(solution)
        caps = coil_figures.pair_capacitances(layout, coil_kit_loaded)
        values = lumped(pair.pair_solve(layout, coil_kit_loaded, spec, solution, caps))
    except (ValueError, RuntimeError) as error:
        return f"{type(error).__name__}: {error}"
    rf = int(np.argmin(np.abs(found.frequencies - pair.F_Q)))
    return {"l_d": float(found.l_d[rf]), "k_d": float(found.k_d[rf]), "q_d": float(found.q_d[rf]),
            "values": values}


def solve_all(specs, budget, jobs):
    budget.take(len(specs))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(solved, specs))


# ---------------------------------------------------------------- output

def name(spec):
    return (f"{spec.metal} {spec.turns} x {spec.width:g} um at {spec.spacing:g}, "
            f"{spec.outer:g} um, pattern {list(spec.order)}")


def spec_text(spec, header):
    lines = [*header, "", "[pair]"]
    for field in ("outer", "width", "spacing"):
        lines.append(f"{field} = {float(getattr(spec, field))!r}")
    lines.append(f"turns = {spec.turns}")
    lines.append(f"transition = {float(spec.transition)!r}")
    lines.append(f'metal = "{spec.metal}"')
    lines.append(f'transition_metal = "{spec.transition_metal}"')
    lines.append(f"tap_width = {float(spec.tap_width)!r}")
    lines.append(f'shield = "{spec.shield}"')
    lines.append(f"pattern = [{', '.join(str(ring) for ring in spec.order)}]")
    return "\n".join(lines) + "\n"


COLUMNS = ["metal", "transition_metal", "turns", "width", "spacing", "outer", "transition",
           "tap_width", "pattern", "l_d_greenhouse_nh", "k_d_greenhouse", "r_dc_ohm", "l_d_nh",
           "k_d", "q_d", "worst_loss_db", "worst_s11_db", "result"]


def write_table(path, rows, run):
    with open(path, "w", newline="") as handle:
        handle.write("# Written by make pair-search (design/search_pair.py); do not edit.\n")
        handle.write(f"# Every solved candidate of the run ({run}); L_d, k_d and Q_d from the "
                     "filament solve at 2.45 GHz, loss and S11 worst over the corners, lumped at Q 8\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            spec = row["spec"]
            cells = [spec.metal, spec.transition_metal, spec.turns, f"{spec.width:g}",
                     f"{spec.spacing:g}", f"{spec.outer:g}", f"{spec.transition:g}",
                     f"{spec.tap_width:g}", " ".join(str(ring) for ring in spec.order),
                     f"{row['l_d'] * 1e9:.4f}", f"{row['k_d']:.4f}", f"{row['r_dc']:.4f}"]
            if "refused" in row:
                cells += ["", "", "", "", "", f"refused: {row['refused']}"]
            else:
                cells += [f"{row['solved_l_d'] * 1e9:.4f}", f"{row['solved_k_d']:.4f}",
                          f"{row['q_d']:.3f}", f"{row['loss']:.4f}", f"{row['s11']:.3f}",
                          "chosen" if row.get("chosen") else "solved"]
            writer.writerow(cells)


# ---------------------------------------------------------------- run

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(tune_tcoil.NETLIST),
                        help="extracted core (signoff extract signoff/daupad_core.toml daupad_core)")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", 2)))
    parser.add_argument("--solves", type=int, default=DEFAULT_SOLVES,
                        help=f"filament solves, at most {SOLVES}")
    args = parser.parse_args()
    started = time.time()
    budget = Budget(args.solves)
    coil_kit_loaded = coil_kit.load()
    target_l, target_k = coil_values()["l_half"], coil_values()["k_coil"]
    corners = kit.corners()
    bond = bond_values()

    # sort the families by whether their pattern draws
    tried = list(families(coil_kit_loaded))
    drawable = [spec for spec in tried if drawable_pattern(spec, coil_kit_loaded)]
    undrawable = len(tried) - len(drawable)
    print(f"{len(tried)} families over {len(search.STACKS)} stacks, turns "
          f"{', '.join(map(str, TURNS))}, widths to {WIDEST:g} um and spacings "
          f"{', '.join(f'{value:g}' for value in SPACINGS)} um; {undrawable} have an undrawable "
          "pattern", flush=True)

    # find the outer for the lumped coil's half inductance
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        at_target = [row for rows in pool.map(family_rows, drawable,
                                              [(target_l,)] * len(drawable),
                                              [False] * len(drawable)) for row in rows]
    low, high = k_range(at_target, target_l)
    print(f"k_d drawn at L_d within {NEAR:.0%} of {target_l * 1e9:.3f} nH: {low:.3f} to "
          f"{high:.3f} over {len(at_target)} pairs within {FOOTPRINT:g} um; {undrawable} "
          "undrawable patterns", flush=True)
    for turns in TURNS:
        each = [row for row in at_target if row["spec"].turns == turns]
        if each:
            print(f"  {turns} turns a winding: k_d {min(row['k_d'] for row in each):.3f} to "
                  f"{max(row['k_d'] for row in each):.3f} over {len(each)} pairs")

    # set the targets
    reachable = high >= target_k * (1 - NEAR)
    if reachable:
        targets = (target_l,)
        print(f"k {target_k:.3f} can be drawn within {NEAR:.0%}: aiming at L_d "
              f"{target_l * 1e9:.3f} nH and k_d {target_k:.3f}")
    else:
        targets = tuple(value * 1e-9 for value in RETUNE)
        print(f"k {target_k:.3f} can't be drawn within {NEAR:.0%}: L_d swept over "
              f"{', '.join(f'{value:g}' for value in RETUNE)} nH with the drawn core's bridge",
              flush=True)

    # run the extracted core and the far port at every corner
    print(f"running the core ({args.netlist}) and the far port at every corner", flush=True)
    with ThreadPoolExecutor(max_workers=min(2, args.jobs)) as pool:
        jobs = {corner: pool.submit(tune_tcoil.measure, corner, values, args.netlist)
                for corner, values in corners.items()}
        measured = {corner: job.result() for corner, job in jobs.items()}

    # rank every drawn pair on Greenhouse's sums and DC resistance
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        rows = [row for each in pool.map(family_rows, drawable, [targets] * len(drawable))
                for row in each]
    if reachable:
        rows = [row for row in rows if abs(row["l_d"] / target_l - 1) <= NEAR
                and abs(row["k_d"] / target_k - 1) <= NEAR]
    for row in rows:
        if "values" in row:
            row["estimate"] = worst(corners, measured, None, bond, pair=row["values"])
    picks = shortlist(rows, args.solves)
    print(f"{len(rows)} pairs ranked on Greenhouse's sums; solving the best {len(picks)} in "
          f"{args.jobs} processes", flush=True)
    for row in picks:
        print(f"  {name(row['spec']):60s} L_d {row['l_d'] * 1e9:.3f} nH, k_d {row['k_d']:.3f}, "
              f"R_dc {row['r_dc']:.3f} ohm, estimate {row['estimate'][1]:.3f} dB, "
              f"{row['estimate'][0]:.2f} dB")

    # solve the shortlist and judge each through the model
    results = solve_all([row["spec"] for row in picks], budget, args.jobs)
    candidates = []
    for row, result in zip(picks, results):
        if isinstance(result, str):
            row["refused"] = result
            print(f"  {name(row['spec']):60s} refused: {result}")
            continue
        row["s11"], row["loss"] = worst(corners, measured, None, bond, pair=result["values"])
        row.update(solved_l_d=result["l_d"], solved_k_d=result["k_d"], q_d=result["q_d"])
        print(f"  {name(row['spec']):60s} L_d {result['l_d'] * 1e9:.3f} nH, k_d "
              f"{result['k_d']:.3f}, Q_d {result['q_d']:.2f}; worst loss {row['loss']:.3f} dB, "
              f"worst S11 {row['s11']:.2f} dB", flush=True)
        candidates.append(row)
    chosen = pick(candidates)
    chosen["chosen"] = True
    seconds = time.time() - started

    # write the spec and the table
    run = f"JOBS={args.jobs}, {budget.used} solves, {seconds:.0f} s"
    meets = "holds" if chosen["s11"] <= S11_LIMIT else "misses"
    header = ["# Written by make pair-search (design/search_pair.py) from its run "
              f"({run}).",
              f"# Least worst-corner differential loss through the model among {len(candidates)} "
              f"solved pairs, lumped at Q 8 on L_d:",
              f"# {chosen['loss']:.3f} dB, worst S11 {chosen['s11']:.2f} dB ({meets} "
              f"{S11_LIMIT:g} dB), L_d {chosen['solved_l_d'] * 1e9:.3f} nH, k_d "
              f"{chosen['solved_k_d']:.3f}, Q_d {chosen['q_d']:.2f} at 2.45 GHz."]
    SPEC.write_text(spec_text(chosen["spec"], header))
    write_table(TABLE, picks, run)
    print(f"chose {name(chosen['spec'])}, tap leads {chosen['spec'].tap_width:g} um; wrote "
          f"{SPEC.relative_to(ROOT)} and {TABLE.relative_to(ROOT)}")
    print(f"{len(tried)} families, {undrawable} undrawable patterns, {budget.used} solves, "
          f"{seconds:.0f} s, JOBS={args.jobs}")


if __name__ == "__main__":
    main()
