"""Drawn T-coil search on the extracted core."""

import argparse
import csv
import dataclasses
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor

import numpy as np

import kit
import tune_tcoil

sys.path.insert(0, str(kit.ROOT))

from coil import drawn, figures as coil_figures, geometry, netlist, qtable, search  # noqa: E402
from model import network as nw  # noqa: E402
from model.predict import bond_values, coil_values, response  # noqa: E402

ROOT = kit.ROOT
TABLE = ROOT / "coil" / "q_table.csv"
SOLVES = 2000       # the search's limit on filament solves
NEAR = 0.05         # Greenhouse L and k within 5% of the asked values
RANKED = 8          # solved after the DC ranking; its eighth lay 0.016 dB behind its first
TABLE_SOLVES = 2    # spirals solved at each point of the Q table, best on DC resistance first
# the Q table's grid spans the halves and couplings that the tuner may reach
TABLE_L = (0.6e-9, 0.7e-9, 0.8e-9, 0.9e-9, 1.0e-9, 1.1e-9)
TABLE_K = (0.45, 0.50, 0.55, 0.60, 0.65, 0.70)
# um added to the tap lead's budget width; each step adds about 6 fF on CT a um
LEAD_STEPS = (0.0, 2.0, 4.0, 6.0, 8.0, 12.0, 16.0)
GROUNDS = (None, "poly") if "shield" in {field.name for field in
                                         dataclasses.fields(geometry.Spec)} else (None,)


class Budget:
    """Solves counted against the search's limit."""

    def __init__(self, limit):
        self.limit = limit
        self.used = 0

    def take(self, count):
        if self.used + count > self.limit:
            raise RuntimeError(f"the search would pass {self.limit} solves")
        self.used += count


def least(candidates):
    """The candidate with the least loss, the first of equals; each is (loss, ...)."""
    if not candidates:
        raise RuntimeError("no candidate to choose from")
    return min(candidates, key=lambda candidate: candidate[0])


def worst(corners, measured, lumped, bond, params=None, **coil):
    """Worst in-band S11 (dB) and loss at 2.45 GHz over the corners.

    params is a drawn coil's; a pair's side is given as pair=... in its place."""
    if params is not None:
        coil = dict(coil, drawn=params)
    s11 = loss = -np.inf
    for name, corner in corners.items():
        freq, loads = measured[name]
        out = response(freq, [corner["temp"]], lumped, bond, loads["y_core"], loads["y_port"],
                       loads["y_bank"], **coil)
        band = (freq >= drawn.BAND[0] * (1 - 1e-9)) & (freq <= drawn.BAND[1] * (1 + 1e-9))
        centre = int(np.argmin(np.abs(freq - drawn.F_Q)))
        s11 = max(s11, float(nw.db(out["s11"][0][band]).max()))
        loss = max(loss, float(out["loss_db"][0, centre]))
    return s11, loss


def near(l_half, k, tolerance=NEAR):
    return [row[0] for row in search.table(float(l_half))
            if search.error(row[1], l_half) <= tolerance and search.error(row[2], k) <= tolerance]


def with_lead(spec):
    """The spiral with the narrowest tap lead within its budget, or None where none draws."""
    try:
        wide = dataclasses.replace(spec, tap_width=search.lead_width(spec))
        geometry.build(wide)
    except (search.SearchError, geometry.GeometryError):
        return None
    return wide


def solved(spec, frequencies, grounds=GROUNDS):
    """Netlist values and figures of one geometry over each ground, from one solve.

    A spiral that the solve or the estimates refuse comes back as its reason, because
    the coil's exceptions do not cross a process boundary."""
    try:
        found = drawn.solve(spec, frequencies=frequencies)
        results = {}
        for shield in grounds:
            each = drawn.reground(found, shield) if shield != drawn.shielded(spec) else found
            results[shield] = (each.values, each.figures())
    except (ValueError, RuntimeError) as error:
        return f"{type(error).__name__}: {error}"
    return results


def grounded(spec, shield):
    if shield is None and drawn.shielded(spec) is None:
        return spec
    return dataclasses.replace(spec, shield=shield)


def solve_all(specs, frequencies, budget, jobs, grounds=GROUNDS):
    budget.take(len(specs))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(solved, specs, [frequencies] * len(specs),
                             [grounds] * len(specs)))


def name(spec):
    return (f"{spec.metal} {spec.turns} x {spec.width:g} um at {spec.spacing:g}, "
            f"{spec.outer:g} um")


def ground_name(shield):
    return f"{shield} shield" if shield else "silicon"


def choose(l_half, k, corners, measured, lumped, bond, budget, jobs):
    """The spiral near l_half and k with the least worst-corner pad loss, after a solve."""
    found = near(l_half, k)
    specs = [spec for spec in map(with_lead, found) if spec is not None]
    if not specs:
        raise RuntimeError(f"no drawable spiral within {NEAR:.0%} of {l_half * 1e9:.3f} nH "
                           f"and k {k:.3f} holds its tap lead within "
                           f"{coil_figures.LEAD_BUDGET:g} ohm")
    print(f"{len(found) - len(specs)} of {len(found)} dropped for a tap lead that does not fit")

    # rank on DC resistance with the winding and ground networks in place
    print(f"{len(specs)} spirals within {NEAR:.0%}; ranking on DC resistance over "
          f"{', '.join(ground_name(shield) for shield in GROUNDS)}", flush=True)
    ranked = []
    for spec in specs:
        losses = []
        for shield in GROUNDS:
            params, report = drawn.dc_params(grounded(spec, shield))
            losses.append(worst(corners, measured, lumped, bond, params)[1])
        ranked.append((min(losses), spec, report))
    ranked.sort(key=lambda row: row[0])
    for loss, spec, report in ranked[:RANKED]:
        print(f"  {name(spec):38s} R_dc {report.r_dc_27:.3f} ohm, c_ox "
              f"{report.c_sub * 1e15:5.1f} fF, loss at DC resistance {loss:.3f} dB")

    # solve the best few and keep the least loss over either ground
    print(f"solving the best {min(RANKED, len(ranked))}", flush=True)
    picks = [spec for _, spec, _ in ranked[:RANKED]]
    results = solve_all(picks, drawn.FREQUENCIES, budget, jobs)
    candidates = []
    for spec, by_ground in zip(picks, results):
        if isinstance(by_ground, str):
            print(f"  {name(spec):38s} refused: {by_ground}")
            continue
        for shield, (values, figures) in by_ground.items():
            s11, loss = worst(corners, measured, lumped, bond, netlist.params(values))
            print(f"  {name(spec):38s} {ground_name(shield):12s} Q {figures['q_metal']:.2f} "
                  f"metal, {figures['q_substrate_worst']:.2f} with ground; worst S11 "
                  f"{s11:.2f} dB, worst loss {loss:.3f} dB", flush=True)
            candidates.append((loss, s11, grounded(spec, shield), figures))
    if not candidates:
        raise RuntimeError("every solved spiral was refused")
    return least(candidates)


def widen(chosen, corners, measured, lumped, bond, budget, jobs):
    """The chosen spiral's tap lead widened past its budget's width, kept at least loss."""
    spec = chosen[2]
    candidates = [chosen]
    widths = [round(spec.tap + step, 2) for step in LEAD_STEPS]
    specs = [dataclasses.replace(spec, tap_width=width) for width in widths]
    print(f"widening the tap lead from {spec.tap:g} um", flush=True)
    results = solve_all(specs, drawn.FREQUENCIES, budget, jobs,
                        grounds=(drawn.shielded(spec),))
    for each, result in zip(specs, results):
        if isinstance(result, str):
            print(f"  {each.tap:6.2f} um refused: {result}")
            continue
        values, found = result[drawn.shielded(spec)]
        each_s11, each_loss = worst(corners, measured, lumped, bond, netlist.params(values))
        print(f"  {each.tap:6.2f} um: {found['lead_c_ff']:5.1f} fF on CT, worst S11 "
              f"{each_s11:.2f} dB, worst loss {each_loss:.3f} dB", flush=True)
        candidates.append((each_loss, each_s11, each, found))
    return least(candidates)


def dc_ranked(cell, corners, measured, lumped, bond, shield):
    """The drawable spirals near one half inductance and coupling, least DC-resistance
    pad loss first, with their winding and ground capacitances in place."""
    l_half, k = cell
    ranked = []
    for spec in map(with_lead, near(l_half, k)):
        if spec is None:
            continue
        spec = grounded(spec, shield)
        params, _ = drawn.dc_params(spec)
        ranked.append((worst(corners, measured, lumped, bond, params)[1], spec))
    ranked.sort(key=lambda row: row[0])
    return [spec for _, spec in ranked[:TABLE_SOLVES]]


def q_table(budget, jobs, shield, corners, measured, lumped, bond):
    """Solved Q and loads of the spiral with the least worst-corner pad loss at each half
    inductance and coupling, among the few best on DC resistance."""
    cells = [(l_half, k) for l_half in TABLE_L for k in TABLE_K]
    print(f"ranking the spirals near {len(cells)} cells on DC resistance", flush=True)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        picked = list(pool.map(dc_ranked, cells, *([value] * len(cells) for value in
                                                   (corners, measured, lumped, bond, shield))))
    picks = dict(zip(cells, picked))

    # solve every cell's picks in one pool
    specs = [spec for cell in cells for spec in picks[cell]]
    print(f"{len(specs)} solves for {len(cells)} cells", flush=True)
    results = iter(solve_all(specs, drawn.QUICK, budget, jobs, grounds=(shield,)))
    rows = []
    for l_half, k in cells:
        kept = []
        for spec in picks[l_half, k]:
            result = next(results)
            if isinstance(result, str):
                print(f"  {l_half * 1e9:.2f} nH, k {k:.2f}: {name(spec)} refused: {result}")
                continue
            values, figures = result[shield]
            loss = worst(corners, measured, lumped, bond, netlist.params(values))[1]
            kept.append((loss, spec, values, figures))
        if not kept:
            print(f"  {l_half * 1e9:.2f} nH, k {k:.2f}: no spiral")
            rows.append((l_half, k, None, None, None))
            continue
        loss, spec, values, figures = least(kept)
        rows.append((l_half, k, spec, values, figures))
        print(f"  {l_half * 1e9:.2f} nH, k {k:.2f}: {name(spec):38s} Q "
              f"{figures['q_metal']:.2f} metal, {figures['q_substrate_worst']:.2f} with "
              f"ground, worst loss {loss:.3f} dB", flush=True)
    return rows


def table_loads(values):
    """A solved spiral's capacitances and tap lead as the Q table carries them."""
    nodes = values["substrate"]["nodes"]
    return {"c_wind_ff": values["c_wind"] * 1e15,
            "c_ox_ff": sum(nodes[node][0] for node in netlist.SUBSTRATE_NODES) * 1e15,
            "c_lead_ff": values["lead"]["c"] * 1e15,
            "lead_r_ohm": values["lead"]["r"],
            "lead_l_ph": values["lead"]["l"] * 1e12}


def write_table(rows, ground):
    with open(TABLE, "w", newline="") as handle:
        handle.write("# Written by make coil-search (design/search_coil.py); do not edit.\n")
        handle.write("# Solved Q at 2.45 GHz and 27 C, capacitances and tap lead of the spiral "
                     "with the least worst-corner pad loss\n")
        handle.write(f"# among the best on DC resistance at each point, over {ground}\n")
        writer = csv.writer(handle)
        columns = ["l_half_nh", "k", "q_metal", "q_substrate", *qtable.LOADS, "metal", "turns",
                   "width", "spacing", "outer"]
        writer.writerow(columns)
        for l_half, k, spec, values, figures in rows:
            if spec is None:
                writer.writerow([f"{l_half * 1e9:.3f}", f"{k:.3f}"] + [""] * (len(columns) - 5)
                                + ["none", "", ""])
                continue
            loads = table_loads(values)
            writer.writerow([f"{l_half * 1e9:.3f}", f"{k:.3f}", f"{figures['q_metal']:.3f}",
                             f"{figures['q_substrate_worst']:.3f}",
                             *(f"{loads[name]:.4g}" for name in qtable.LOADS), spec.metal,
                             spec.turns, f"{spec.width:g}", f"{spec.spacing:g}",
                             f"{spec.outer:g}"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(tune_tcoil.NETLIST),
                        help="extracted core (signoff extract signoff/daupad_core.toml daupad_core)")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", 4)))
    parser.add_argument("--no-table", action="store_true", help="choose the spiral alone")
    parser.add_argument("--table-only", action="store_true",
                        help="tabulate Q over the ground of the spiral in coil/tcoil.toml")
    args = parser.parse_args()
    started = time.time()
    budget = Budget(SOLVES)
    corners = kit.corners()
    lumped = coil_values()
    bond = bond_values()
    l_half, k = lumped["l_half"], lumped["k_coil"]

    # run the extracted core and the far port at every corner
    print(f"running the core ({args.netlist}) and the far port at every corner", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {corner: pool.submit(tune_tcoil.measure, corner, values, args.netlist)
                for corner, values in corners.items()}
        measured = {corner: job.result() for corner, job in jobs.items()}

    if args.table_only:
        spec = drawn.read_chosen()
    else:
        # choose the spiral for the lumped coil's halves and coupling
        print(f"choosing a spiral for l_half {l_half * 1e9:.4f} nH and k {k:.4f}")
        chosen = choose(l_half, k, corners, measured, lumped, bond, budget, args.jobs)
        loss, s11, spec, figures = widen(chosen, corners, measured, lumped, bond, budget,
                                         args.jobs)
        header = [f"# Least worst-corner pad loss through the model among the solved spirals "
                  f"within {NEAR:.0%}",
                  f"# of l_half {l_half * 1e9:.4f} nH and k {k:.4f}: {loss:.3f} dB, worst S11 "
                  f"{s11:.2f} dB, Q {figures['q_metal']:.2f} metal and "
                  f"{figures['q_substrate_worst']:.2f} over {figures['ground']} at 2.45 GHz"]
        drawn.CHOSEN.write_text(drawn.chosen_text(spec, header))
        print(f"chose {name(spec)}; wrote {drawn.CHOSEN.relative_to(ROOT)}")

    # tabulate the solved Q over half inductance and coupling
    if not args.no_table:
        print(f"solving the Q table over {len(TABLE_L)} inductances and {len(TABLE_K)} couplings",
              flush=True)
        shield = drawn.shielded(spec)
        write_table(q_table(budget, args.jobs, shield, corners, measured, lumped, bond),
                    ground_name(shield))
        print(f"wrote {TABLE.relative_to(ROOT)}")
    print(f"{budget.used} solves in {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
