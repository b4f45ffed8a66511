"""Draw the chosen symmetric transformer."""

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from . import connect
from . import draw
from . import figures
from . import filaments
from . import pair_netlist
from . import substrate
from . import geometry
from . import kit as kitfile
from . import transformer
from .drawn import SHIELD_SILICON
from .figures import coil_values

ROOT = Path(__file__).resolve().parent.parent
F_Q = 2.45e9
# The pair's filaments at the spiral's mesh exceed one solve's limit, so the mesh is
# drawn a fifth coarser; on the chosen spiral that moves l_half by 0.07% and the
# resistance at 2.45 GHz by 0.4%.
REFINE = 0.8


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="TOML file with [pair]")
    parser.add_argument("gds", type=Path, help="GDS to write, cell tpair")
    parser.add_argument("--solve", type=Path, help="solve the pair and write its figures here")
    parser.add_argument("--netlists", type=Path, nargs=2, metavar=("DRAWN", "LUMPED"),
                        help="with --solve, write tpair_drawn and tpair here")
    args = parser.parse_args()

    # read and draw the pair
    start = time.time()
    try:
        kit = kitfile.load()
        spec = connect.read_pair(args.spec)
        layout = transformer.build(spec, kit)
    except (connect.ConnectError, kitfile.KitError, geometry.GeometryError) as error:
        sys.exit(f"pair: {error}")
    print(f"reading {args.spec.name}: {spec.turns} turns a winding of {spec.width:g} um "
          f"{spec.metal} at {spec.spacing:g} um, {spec.outer:g} um outside, pattern "
          f"{spec.order}, transition {spec.transition_metal}, tap leads {spec.tap:g} um, "
          + (f"{spec.shield} shield" if spec.shield else "no shield"))

    # report the halves' sums and the tap leads
    sums = transformer.inductances(layout, kit) * 1e9
    names = transformer.HALVES
    print("Greenhouse's sums, each half from its PAD towards its RFO (nH):")
    for row, name in zip(sums, names):
        print(f"  {name}  " + "  ".join(f"{value:+.3f}" for value in row))
    leads = transformer.lead_resistances(layout, kit)
    print(f"tap leads: CTP {leads[0]:.3f} ohm, CTN {leads[1]:.3f} ohm at the kit's high "
          f"resistance and 125 C, budget {figures.LEAD_BUDGET:g} ohm")
    (x0, y0), (x1, y1) = layout.bbox[:2], layout.bbox[2:]
    print(f"area {(x1 - x0):.1f} x {(y1 - y0):.1f} um")

    # write the cell
    path = draw.write(layout, args.gds, kit, connect.PAIR_CELL)
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} in "
          f"{time.time() - start:.1f} s")
    if args.solve:
        solution, _, caps = solve(layout, kit, spec, args.solve)
        if args.netlists:
            found = pair_solve(layout, kit, spec, solution, caps)
            for path, writer in zip(args.netlists, (pair_netlist.write, pair_netlist.write_lumped)):
                try:
                    writer(path, found)
                except pair_netlist.PairError as error:
                    sys.exit(f"pair: {error}")
                print(f"wrote {path}")
    if max(leads) > figures.LEAD_BUDGET:
        sys.exit(f"pair: a tap lead takes more than {figures.LEAD_BUDGET:g} ohm of the strike")
    if not (sums[0, 2] < 0 and sums[0, 3] < 0):
        sys.exit("pair: the windings do not aid for differential current")


def solve(layout, kit, spec, target):
    """Solve the four halves, print the pair's figures and write them as JSON."""
    start = time.time()
    solution = filaments.solve_pair(layout, kit, refine=REFINE,
                                    log=lambda text: print(f"  solving {text}", flush=True))
    found = filaments.pair_figures(solution)
    caps = figures.pair_capacitances(layout, kit)
    print(f"solved in {time.time() - start:.1f} s, {solution.halves.count} filaments")
    dc = int(np.argmin(np.abs(found.frequencies)))
    rf = int(np.argmin(np.abs(found.frequencies - F_Q)))
    rows = [("half", "L nH", "R ohm", "Q")]
    for index, name in enumerate(filaments.PAIR_HALVES):
        rows.append((name, f"{found.l_halves[rf, index] * 1e9:.4f}",
                     f"{found.r_halves[rf, index]:.3f}", f"{found.q_halves[rf, index]:.2f}"))
    for row in rows:
        print("  " + "  ".join(f"{cell:>10s}" for cell in row))
    print(f"differential at 2.45 GHz: L_d {found.l_d[rf] * 1e9:.4f} nH, k_d {found.k_d[rf]:.3f}, "
          f"Q_d {found.q_d[rf]:.2f}; at DC L_d {found.l_d[dc] * 1e9:.4f} nH, k_d "
          f"{found.k_d[dc]:.3f}")
    print(f"common at 2.45 GHz: L_c {found.l_c[rf] * 1e9:.4f} nH, k_c {found.k_c[rf]:.3f}")
    print("capacitance, fF: ground P " + ", ".join(f"{v * 1e15:.1f}" for v in caps.ground["P"])
          + "; P to N " + ", ".join(f"{v * 1e15:.1f}" for v in np.asarray(caps.between).ravel())
          + f"; tap leads {caps.lead['P'] * 1e15:.1f} and {caps.lead['N'] * 1e15:.1f}")
    (x0, y0), (x1, y1) = layout.bbox[:2], layout.bbox[2:]
    result = {
        "spec": {key: (list(value) if isinstance(value, tuple) else value)
                 for key, value in vars(spec).items()},
        "area_um": [x1 - x0, y1 - y0],
        "filaments": solution.halves.count,
        "l_halves_nh": {"dc": list(found.l_halves[dc] * 1e9), "f_q": list(found.l_halves[rf] * 1e9)},
        "r_halves_ohm": {"dc": list(found.r_halves[dc]), "f_q": list(found.r_halves[rf])},
        "inductance_nh_f_q": (solution.inductance[rf] * 1e9).tolist(),
        "differential": {"l_nh": [found.l_d[dc] * 1e9, found.l_d[rf] * 1e9],
                         "k": [found.k_d[dc], found.k_d[rf]], "q_f_q": found.q_d[rf]},
        "common": {"l_nh": [found.l_c[dc] * 1e9, found.l_c[rf] * 1e9],
                   "k": [found.k_c[dc], found.k_c[rf]]},
        "capacitance_ff": {"ground": {net: [v * 1e15 for v in values]
                                      for net, values in caps.ground.items()},
                           "between": (np.asarray(caps.between) * 1e15).tolist(),
                           "lead": {net: v * 1e15 for net, v in caps.lead.items()}},
        "leads_ohm_f_q": list(solution.r_leads[rf]),
        "leads_nh_f_q": list(solution.l_leads[rf] * 1e9),
    }
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(result, indent=2, default=float) + "\n")
    print(f"wrote {target.relative_to(ROOT) if target.is_relative_to(ROOT) else target}")
    return solution, found, caps


def shield_resistance(layout, kit):
    """The poly shield's strips and ring from a winding's whole footprint to its pin, ohm."""
    spec, drawn = layout.spec, layout.shield
    plate = kit.shields[drawn.layer]
    band = spec.outer / 2 - (spec.ring(spec.rings - 1) - spec.width / 2)
    strips = substrate.strip_resistance(plate.sheet, spec.outer, band, drawn.strip, drawn.slot,
                                        drawn.inner - spec.outer / 2)
    sheets = [kit.layers[name].sheet for name in geometry.RING_LAYERS]
    ring = substrate.ring_resistance(sheets, drawn.inner, drawn.ring, drawn.gap[3] - drawn.gap[1])
    return strips + ring


def pair_solve(layout, kit, spec, solution, caps):
    """The writers' input from the four-port solve and the capacitances."""
    if not spec.shield:
        raise SystemExit("pair: the netlists are written for a shielded transformer only")

    # Both windings charge one shield, so each winding's half of its capacitance takes
    # twice the shield's resistance, which keeps the shield's time constant; a node takes
    # that over its share, as the spiral's do.
    resistance = 2 * shield_resistance(layout, kit)
    nodes = {}
    for net, winding in (("P", "p"), ("N", "n")):
        nodes[winding] = {node: (value, resistance / share, SHIELD_SILICON)
                          for node, value, share in zip(pair_netlist.WINDING_NODES,
                                                        caps.ground[net], substrate.SHARES)}
    between = np.asarray(caps.between)
    names = pair_netlist.WINDING_NODES
    return pair_netlist.PairSolve(
        title=(f"{spec.turns} turns a winding of {spec.width:g} um {spec.metal} at "
               f"{spec.spacing:g} um, {spec.outer:g} um outside, pattern {list(spec.order)}"),
        frequencies=solution.frequencies, r_halves=solution.r_halves,
        r_matrix=solution.resistance, l_matrix=solution.inductance,
        lead_r=solution.r_leads, lead_l=solution.l_leads,
        lead_c=(caps.lead["P"], caps.lead["N"]),
        substrate={"kind": f"{spec.shield} shield", "nodes": nodes},
        c_between={(first, second): float(between[i, j]) for i, first in enumerate(names)
                   for j, second in enumerate(names)},
        ground=f"{spec.shield} shield, {layout.shield.strip:g} um strips at "
               f"{layout.shield.slot:g} um slots",
        c_wind=(caps.bridge["P"], caps.bridge["N"]),
        tc_al=coil_values()[0])


if __name__ == "__main__":
    main()
