"""SKY130 corner headers and ngspice runs for the sizing scripts."""

import csv
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "daupad.limits.toml"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    kit = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        raise SystemExit(f"no sky130A models under {root}")
    return kit


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def header(corner):
    """Model lines for one corner, in the order the kit's own .lib sections use."""
    kit = pdk_root()
    process = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rescap = {"nom": "typical"}
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{res}.spice",
        f".include {kit}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {kit}/continuous/models_{part}.spice")
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/res_{rescap.get(res, res)}__cap_{rescap.get(cap, cap)}.spice",
        f".include {kit}/rescap/res_{rescap.get(res, res)}__cap_{rescap.get(cap, cap)}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")


def ngspice(deck, folder, timeout=600):
    """Run one deck in batch mode on one thread; a failed run raises."""
    folder = Path(folder).resolve()
    spiceinit(folder)
    path = folder / "run.sp"
    path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
        text=True, timeout=timeout)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise RuntimeError(f"ngspice failed in {folder}: {result.stderr[-400:]}")
    return result.stdout


def read_wrdata(path):
    """Rows of an ngspice wrdata table with vector names; a short or ragged table raises."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    names = lines[0]
    rows = []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise ValueError(f"{path}:{number}: {len(row)} fields, expected {len(names)}")
        rows.append(dict(zip(names, map(float, row))))
    return rows


def read_gmid(path):
    """Rows of a gm/ID table written by design/gmid.py."""
    with open(path, newline="") as handle:
        rows = [{key: float(value) for key, value in row.items()}
                for row in csv.DictReader(handle)]
    if not rows or "l_um" not in rows[0]:
        raise ValueError(f"{path} is not a gm/ID table")
    return rows


def figures(text, names=()):
    """Numbers printed as `name = number`; every name asked for must be there."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)(\s.*)?$", line)
        if not match:
            continue
        name = match.group(1).lower()
        try:
            found[name] = float(match.group(2))
        except ValueError:
            if name in names:
                raise ValueError(f"{name} printed as {match.group(2)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return found
