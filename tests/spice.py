"""Run a bench deck on stand-in cells."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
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
