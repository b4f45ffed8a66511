"""Run a bench deck on stand-in cells."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.runs import ngspice, read_table  # noqa: E402

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
CELLS = ("ip/", "benches/pad.sp", "benches/pad_drawn.sp", "benches/lna_port.sp", "build/")


def resolve(line):
    """Drop the cells' and built includes, and anchor the bench's own ones at the root."""
    if not line.lower().startswith(".include"):
        return line
    target = line.split(None, 1)[1].strip()
    if target.startswith(CELLS):
        return None
    return f".include {ROOT / target}"


def run_bench(bench, case, params, folder):
    """Run benches/BENCH.sp with its includes replaced by tests/cases/CASE."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = [line for line in map(resolve, deck[1:]) if line is not None]
    lines = [deck[0], f".include {ROOT / 'tests' / 'cases' / case}"]
    if params:
        lines.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    path = Path(folder) / f"{bench}.sp"
    path.write_text("\n".join(lines + body) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise RuntimeError(result.stdout[-2000:] + result.stderr[-2000:])
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def coil_admittances(folder, include, cell, temp, grounded=0):
    """Admittance matrix on PAD, CT and RFO of a coil subcircuit from an ngspice AC run.

    The cell's pins after RFO, grounded of them, are tied to node 0."""
    return pin_admittances(folder, include, cell, ("pad", "ct", "rfo"), temp, grounded)


def pin_admittances(folder, include, cell, pins, temp, grounded=0):
    """Admittance matrix on the given pins of a subcircuit from an ngspice AC run.

    Each pin is driven in turn with the others held at 0 V, and the cell's pins after
    them, grounded of them, are tied to node 0."""
    folder = Path(folder)
    names = [pin.lower() for pin in pins]
    lines = [f"* {cell} admittances", f".include {include}", f".temp {temp}"]
    for driven in names:
        for pin in names:
            lines.append(f"v_{driven}_{pin} {driven}_{pin} 0 dc 0 ac {1 if pin == driven else 0}")
        lines.append(f"x_{driven} " + " ".join(f"{driven}_{pin}" for pin in names)
                     + " 0" * grounded + f" {cell}")
    vectors = [f"i(v_{driven}_{pin})" for driven in names for pin in names]
    lines += [".ac lin 3 2.3g 2.5g", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {folder / 'y.txt'} {' '.join(vectors)}", ".endc", ".end"]
    ngspice("\n".join(lines) + "\n", folder / f"run_{temp}")
    table = read_table(folder / "y.txt", vectors)
    y = np.zeros((3, len(names), len(names)), dtype=complex)
    for row, driven in enumerate(names):
        for column, pin in enumerate(names):
            # the source's current flows into its positive pin
            y[:, column, row] = -table[f"i(v_{driven}_{pin})"]
    return table["freq"], y
