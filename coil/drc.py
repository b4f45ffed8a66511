"""Coil DRC with the kit's KLayout deck."""

import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

from . import draw
from . import kit as kitfile


class DrcError(RuntimeError):
    """A DRC run that could not be made or read."""


def deck():
    path = kitfile.pdk_root() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    if not path.is_file():
        raise DrcError(f"{path} is not there")
    return path


def violations(report):
    """Violations by rule from a KLayout report database."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise DrcError(f"{report} can't be read: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None:
        raise DrcError(f"{report} is not a KLayout report database")
    counts = Counter()
    for item in root.iter("item"):
        category = item.findtext("category", default="?").strip("'")
        counts[category] += 1
    return counts


def run(gds, folder, top=draw.CELL):
    """Every rule of the kit's deck, front and back end, grid and floating metal, one thread."""
    gds, folder = Path(gds).resolve(), Path(folder).resolve()
    if not gds.is_file():
        raise DrcError(f"{gds} is not there")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise DrcError("klayout is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{top}.lyrdb"
    report.unlink(missing_ok=True)
    command = [klayout, "-b", "-r", str(deck()), "-rd", f"input={gds}",
               "-rd", f"report={report}", "-rd", f"top_cell={top}", "-rd", "thr=1",
               "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "floating_met=1"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "klayout.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DrcError(f"klayout exited with {result.returncode}; see {folder / 'klayout.log'}")
    if not report.is_file():
        raise DrcError(f"klayout wrote no report; see {folder / 'klayout.log'}")
    return violations(report)


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: python -m coil.drc GDS FOLDER [CELL]")
    gds, folder = sys.argv[1:3]
    top = sys.argv[3] if len(sys.argv) == 4 else draw.CELL
    print(f"running the kit's KLayout deck on cell {top} of {gds}")
    try:
        counts = run(gds, folder, top)
    except (DrcError, kitfile.KitError) as error:
        sys.exit(f"coil DRC: {error}")
    for rule, count in sorted(counts.items()):
        print(f"{rule}: {count}")
    total = sum(counts.values())
    print(f"{total} violations")
    if total:
        sys.exit(1)


if __name__ == "__main__":
    main()
