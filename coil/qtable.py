"""Table of solved Q over half inductance and coupling."""

import csv
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "coil" / "q_table.csv"
COLUMNS = ("l_half_nh", "k", "q_metal", "q_substrate")
# each tabulated spiral's capacitances and tap lead, in the units of their names
LOADS = ("c_wind_ff", "c_ox_ff", "c_lead_ff", "lead_r_ohm", "lead_l_ph")


class TableError(ValueError):
    """A Q table that can't be read or doesn't reach the point asked."""


def read(path=TABLE):
    """Grid of half inductance (H), coupling and the value columns; NaN where nothing draws."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is not there; make coil-search writes it")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or any(column not in rows[0] for column in COLUMNS):
        raise TableError(f"{path}: no header with {', '.join(COLUMNS)}")
    names = COLUMNS[2:] + tuple(column for column in LOADS if column in rows[0])
    try:
        points = [(float(row["l_half_nh"]) * 1e-9, float(row["k"]),
                   [float(row[name] or "nan") for name in names]) for row in rows]
    except (ValueError, TypeError) as error:
        raise TableError(f"{path}: {error}") from None
    inductances = np.unique([point[0] for point in points])
    couplings = np.unique([point[1] for point in points])
    if len(points) != len(inductances) * len(couplings):
        raise TableError(f"{path}: {len(points)} rows do not fill a {len(inductances)} x "
                         f"{len(couplings)} grid")
    grid = {name: np.full((len(inductances), len(couplings)), np.nan) for name in names}
    for l_half, k, values in points:
        i, j = np.searchsorted(inductances, l_half), np.searchsorted(couplings, k)
        for name, value in zip(names, values):
            grid[name][i, j] = value
    return {"l_half": inductances, "k": couplings, **grid}


def q_at(l_half, k, column="q_substrate", table=None):
    """Bilinear value of a column at one half inductance and coupling inside the table's grid."""
    table = table or read()
    if column not in table:
        raise TableError(f"the table has no column {column}; make coil-search writes it")
    inductances, couplings = table["l_half"], table["k"]
    if not (inductances[0] <= l_half <= inductances[-1] and couplings[0] <= k <= couplings[-1]):
        raise TableError(f"{l_half * 1e9:.3f} nH and k {k:.3f} lie outside the table's "
                         f"{inductances[0] * 1e9:.2f} to {inductances[-1] * 1e9:.2f} nH and "
                         f"k {couplings[0]:.2f} to {couplings[-1]:.2f}")
    i = min(np.searchsorted(inductances, l_half, side="right") - 1, len(inductances) - 2)
    j = min(np.searchsorted(couplings, k, side="right") - 1, len(couplings) - 2)
    u = (l_half - inductances[i]) / (inductances[i + 1] - inductances[i])
    v = (k - couplings[j]) / (couplings[j + 1] - couplings[j])
    corners = table[column][i:i + 2, j:j + 2]
    if np.isnan(corners).any():
        raise TableError(f"no drawable spiral beside {l_half * 1e9:.3f} nH and k {k:.3f}")
    return float((1 - u) * (1 - v) * corners[0, 0] + u * (1 - v) * corners[1, 0]
                 + (1 - u) * v * corners[0, 1] + u * v * corners[1, 1])
