"""Draw and solve the chosen T-coil spiral."""

import argparse
import json
import sys
import time
from pathlib import Path

from model.coilfile import COIL, SpiceFileError, read_coil

from . import draw
from . import drawn
from . import figures
from . import filaments
from . import geometry
from . import netlist
from . import substrate

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "coil"
# The search keeps spirals within 5% of the lumped coil, so a spiral 10% off belongs to
# another coil.
MATCH = 0.10


def table(found):
    values = found.figures()
    spec, report = found.spec, found.report
    lead = found.values["lead"]

    def pair(name, unit, scale=1.0, digits=4):
        low = values[name]["dc"]
        high = values[name]["f_q"]
        if isinstance(low, list):
            return (f"{' / '.join(f'{value * scale:.{digits}f}' for value in low)} at DC, "
                    f"{' / '.join(f'{value * scale:.{digits}f}' for value in high)} at 2.45 GHz"
                    f" {unit}")
        return f"{low * scale:.{digits}f} at DC, {high * scale:.{digits}f} at 2.45 GHz {unit}"

    rows = [
        ("winding", drawn.describe(spec)),
        ("area", f"{report.area:.0f} um^2 drawn, {report.footprint:.0f} um^2 inside the "
                 "outer dimension"),
        ("filaments", f"{values['filaments']['halves']} in the halves, "
                      f"{values['filaments']['lead']} in the tap lead"),
        ("L PAD / RFO half", pair("l_half_nh", "nH")),
        ("R PAD / RFO half", pair("r_half_ohm", "ohm", digits=3)),
        ("k", pair("k", "")),
        ("Greenhouse", f"L {report.l_half * 1e9:.4f} nH, k {report.k:.4f}, R at DC "
                       f"{report.r_dc_27:.3f} ohm (sheet sum)"),
        ("eddy loss", f"{found.eddy.r_half:.4f} ohm a half at 2.45 GHz, silicon at "
                      f"{found.eddy.rho:.2f} ohm cm"),
        ("Q metal", f"{values['q_metal']:.2f} at 2.45 GHz and 27 C, lower half"),
        ("Q with ground", f"{values['q_substrate_worst']:.2f} over {values['ground']}"),
        ("c_wind", f"{found.report.c_wind * 1e15:.1f} fF"),
        ("c_ox", f"{found.report.c_sub * 1e15:.1f} fF under the winding"),
        ("tap lead", f"{pair('lead_r_ohm', 'ohm')}; "
                     f"{values['lead_l_nh']['f_q'] * 1e3:.1f} pH, {lead['c'] * 1e15:.1f} fF"),
        ("tap lead, strike", f"{values['lead_r_footing_ohm']:.3f} ohm at the kit's high "
                             f"resistance and 125 C, budget {figures.LEAD_BUDGET:g} ohm"),
    ]
    for name, miss in found.ladder_errors.items():
        rows.append((f"ladder, {name.upper()} half",
                     f"R within {miss['r']:.2%}, L within {miss['l']:.2%} from 2.3 to 2.5 GHz"))
    width = max(len(name) for name, _ in rows)
    return "\n".join(f"{name:{width}s}  {value}" for name, value in rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=drawn.CHOSEN, help="chosen spiral")
    parser.add_argument("--coil", type=Path, default=COIL, help="lumped coil file")
    parser.add_argument("--out", type=Path, default=BUILD, help="folder for the built files")
    args = parser.parse_args()

    try:
        spec = drawn.read_chosen(args.spec)
        lumped = read_coil(args.coil)
    except (OSError, SpiceFileError, drawn.ChosenError) as error:
        sys.exit(f"coil: {error}")
    print(f"reading {args.spec.name}: {drawn.describe(spec)}")

    # solve the chosen spiral
    start = time.time()
    try:
        found = drawn.solve(spec, log=lambda text: print(f"  solving {text}", flush=True))
    except (geometry.GeometryError, filaments.FilamentError, substrate.SubstrateError,
            netlist.LadderError, ValueError) as error:
        sys.exit(f"coil: {error}")
    print(f"solved in {time.time() - start:.1f} s")
    print(table(found))

    # hold the drawing to the lumped coil
    report = found.report
    l_miss = report.l_half / lumped["l_half"] - 1
    k_miss = report.k / lumped["k_coil"] - 1
    print(f"against {args.coil.name} (l_half {lumped['l_half'] * 1e9:.4f} nH, k "
          f"{lumped['k_coil']:.4f}): l_half {l_miss:+.2%}, k {k_miss:+.2%} by Greenhouse's sum")
    for name, miss in found.ladder_errors.items():
        if max(miss.values()) > netlist.LADDER_TOLERANCE:
            sys.exit(f"coil: the {name.upper()} half's ladder misses the solve by "
                     f"{max(miss.values()):.2%} in the band")

    # write the figures, the netlist and the drawing
    args.out.mkdir(parents=True, exist_ok=True)
    summary = found.figures()
    figures_path = args.out / "tcoil.json"
    figures_path.write_text(json.dumps(summary, indent=2) + "\n")
    netlist_path = netlist.write(args.out / "tcoil_drawn.sp", found.values)
    paths_path = netlist.write_paths(args.out / "tcoil_paths.sp", summary["lead_r_footing_ohm"])
    gds_path = draw.write(found.layout, args.out / "tcoil.gds")
    for path in (figures_path, netlist_path, paths_path, gds_path):
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    if abs(l_miss) > MATCH or abs(k_miss) > MATCH:
        sys.exit(f"coil: the drawn spiral misses the lumped coil by more than {MATCH:.0%}")
    if summary["lead_r_footing_ohm"] > figures.LEAD_BUDGET:
        sys.exit(f"coil: the tap lead takes more than {figures.LEAD_BUDGET:g} ohm of the strike")


if __name__ == "__main__":
    main()
