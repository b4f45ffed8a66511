"""Draw the chosen symmetric transformer."""

import argparse
import sys
import time
from pathlib import Path

from . import connect
from . import draw
from . import figures
from . import geometry
from . import kit as kitfile
from . import transformer

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="TOML file with [pair]")
    parser.add_argument("gds", type=Path, help="GDS to write, cell tpair")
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
    if max(leads) > figures.LEAD_BUDGET:
        sys.exit(f"pair: a tap lead takes more than {figures.LEAD_BUDGET:g} ohm of the strike")
    if not (sums[0, 2] < 0 and sums[0, 3] < 0):
        sys.exit("pair: the windings do not aid for differential current")


if __name__ == "__main__":
    main()
