"""Crossing corner table."""

import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/daupad.toml"
WORK = "build/crossings"
OUTPUT = ROOT / "doc" / "crossings.rst"
SCRIPT = "crossings/table.py"

CROSSINGS = ("ss_cold_short", "ff_hot_low", "ff_hot_long", "ss_hot_short")
FIGURES = {
    "esd_dc": ("pdiode_drop_v", "ndiode_drop_v"),
    "esd_pos": ("ct_peak_v", "pad_peak_v", "pulse_current_a"),
    "ramp": ("clamp_peak_ma", "crossover_v"),
    "rf": ("s11_max_db", "il_db", "nf_db"),
    "leak": ("pad_leak_ua",),
}
MISMATCH = {"bench": "ramp", "corner": "ff_hot_long", "samples": 20, "figure": "clamp_peak_ma"}

TIMEOUT_S = 1800
WORKERS = 2
UNITS = {"_v": "V", "_a": "A", "_ma": "mA", "_ua": "uA", "_db": "dB"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIELD = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")
SPREAD = re.compile(rf"^({NUMBER})\.\.({NUMBER})\(sigma {NUMBER}\)$")
ECHO = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")


class CrossingError(RuntimeError):
    pass


def command(bench, corner, samples=0):
    suffix = "_mismatch" if samples else ""
    out = f"{WORK}/{bench}_{corner}{suffix}"
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic",
            "--samples", str(samples), "-j", "1", "--out", out]


def number(text, name):
    try:
        return float(text)
    except ValueError:
        raise CrossingError(f"{name}: '{text}' is not a number") from None


def parse_printout(text, bench):
    """Return [(where, {name: text})] from the figure lines that signoff sim printed."""
    entries = []
    for line in text.splitlines():
        if not line.startswith(bench + " "):
            continue
        where, colon, rest = line[len(bench) + 1:].partition(": ")
        if not colon:
            raise CrossingError(f"{bench}: unreadable line '{line}'")
        figures = {}
        for field in rest.split(", "):
            match = FIELD.match(field)
            if not match:
                raise CrossingError(f"{bench} {where}: {rest}")
            figures[match.group(1)] = match.group(2)
        entries.append((where, figures))
    if not entries:
        raise CrossingError(f"{bench}: signoff printed no figures")
    return entries


def pick(entries, bench, names, mismatch=False):
    """Return (where, {name: value}) of the nominal or the mismatch entry."""
    chosen = [entry for entry in entries if entry[0].endswith(" mismatch") == mismatch]
    kind = "mismatch" if mismatch else "nominal"
    if len(chosen) != 1:
        raise CrossingError(f"{bench}: {len(chosen)} {kind} figure lines, expected 1")
    where, figures = chosen[0]
    values = {}
    for name in names:
        if name not in figures:
            raise CrossingError(f"{bench} {where}: figure {name} was not printed")
        text = figures[name]
        if mismatch:
            match = SPREAD.match(text)
            if not match:
                raise CrossingError(f"{bench} {where}: {name} = '{text}' is not a sample spread")
            values[name] = number(match.group(2), name)
        else:
            values[name] = number(text, name)
    return where, values


def sample_worst(folder, name, samples):
    """Return (sample, value) of the largest figure over the sample run logs."""
    logs = sorted(Path(folder).glob("spec/*/*_sample_*/run.log"))
    if len(logs) != samples:
        raise CrossingError(f"{folder}: {len(logs)} sample logs, expected {samples}")
    found = []
    for log in logs:
        values = [match.group(2) for match in map(ECHO.match, log.read_text().splitlines())
                  if match and match.group(1) == name]
        if len(values) != 1:
            raise CrossingError(f"{log}: {len(values)} values of {name}, expected 1")
        sample = int(log.parent.name.rsplit("_", 1)[1])
        found.append((number(values[0], name), sample))
    value, sample = max(found)
    return sample, value


def run(arguments):
    """Run signoff sim and return its printout, raising on a failed run or a time-out."""
    folder = ROOT / arguments[-1]
    folder.parent.mkdir(parents=True, exist_ok=True)
    try:
        result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CrossingError(f"timed out after {TIMEOUT_S} s: {' '.join(arguments)}") from None
    folder.mkdir(parents=True, exist_ok=True)
    # keep the printout beside the run
    (folder / "printout.txt").write_text(result.stdout + result.stderr)

    # signoff sim exits 1 when a row is missed, which still leaves every figure printed
    missed = re.search(r"^row \S+, missed", result.stdout, re.MULTILINE)
    if result.returncode != 0 and not (result.returncode == 1 and missed):
        raise CrossingError(f"exit {result.returncode}: {' '.join(arguments)}\n"
                            f"{result.stdout}{result.stderr}")
    return result.stdout


def load_rows(path):
    """Return the [[spec]] rows of a configuration and the files it includes."""
    data = tomllib.loads((ROOT / path).read_text())
    rows = list(data.get("spec", []))
    if "include" in data:
        rows = load_rows(data["include"]) + rows
    return rows


def limit_text(rows, figure, mismatch=False):
    """Describe the rows that bind a figure, without judging it."""
    parts = []
    for row in rows:
        if row["figure"] != figure or ("samples" in row) != mismatch:
            continue
        unit = row.get("unit", "")
        bounds = []
        if "min" in row:
            bounds.append(f"at least {row['min']:g} {unit}".strip())
        if "max" in row:
            bounds.append(f"at most {row['max']:g} {unit}".strip())
        text = " and ".join(bounds) if bounds else "reported"
        if row.get("stretch") and bounds:
            text = f"stretch {text}"
        if "corners" in row:
            text += f" (stated at {', '.join(row['corners'])})"
        parts.append(text)
    return "; ".join(parts) if parts else "none"


def unit_of(rows, figure):
    for row in rows:
        if row["figure"] == figure and "unit" in row:
            return row["unit"]
    for suffix, unit in UNITS.items():
        if figure.endswith(suffix):
            return unit
    return ""


def records_of(bench, corner, printout, arguments):
    where, values = pick(parse_printout(printout, bench), bench, FIGURES[bench])
    return [{"bench": bench, "figure": name, "where": where, "value": value,
             "command": " ".join(arguments)} for name, value in values.items()]


def mismatch_record(printout, arguments):
    bench, name = MISMATCH["bench"], MISMATCH["figure"]
    where, _ = pick(parse_printout(printout, bench), bench, [name], mismatch=True)
    sample, value = sample_worst(ROOT / arguments[-1], name, MISMATCH["samples"])
    where = f"{where.removesuffix(' mismatch')}, worst of {MISMATCH['samples']} samples (sample {sample})"
    return {"bench": bench, "figure": name, "where": where, "value": value,
            "command": " ".join(arguments), "mismatch": True}


def write_table(records, rows, path):
    """Write the crossing table as reStructuredText."""
    header = ("Bench", "Figure", "Crossing", "Value", "Limit", "Command")
    lines = [
        f".. Generated by {SCRIPT} (make crossings). Edits here are overwritten.",
        "",
        "Crossing corners",
        "================",
        "",
        "The crossings are corners that the specification's ranges allow and the "
        "five locked corners leave out. Slow transistors are taken with low resistors "
        "and capacitors (the shortest clamp timer) at -40 C and 125 C, fast transistors "
        "at 125 C and 1.62 V with low passives, and fast transistors at 125 C and "
        "1.98 V with high passives (the longest timer beside the leakiest clamp), "
        f"as defined in {CONFIG}.",
        "Every figure is from the schematic, run once at each crossing, and is given "
        "beside the specification's limit with the command that made it. "
        "The ramp rows set the supply to 1.98 V, so the ramp runs at 1.98 V at every "
        "crossing. The schematic core carries no wiring loads, so its tap is about "
        "220 fF lighter than the drawn one, and the strike figures add the drawn "
        "path's drop from the layout build.",
        "",
        "You can regenerate this page with ``make crossings``.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    lines.append("   * - " + "\n     - ".join(header))
    for record in records:
        figure = f"{record['bench']}.{record['figure']}"
        mismatch = record.get("mismatch", False)
        unit = unit_of(rows, figure)
        value = f"{record['value']:.5g} {unit}".strip()
        cells = (record["bench"], f"``{record['figure']}``", record["where"], value,
                 limit_text(rows, figure, mismatch), f"``{record['command']}``")
        lines.append("   * - " + "\n     - ".join(cells))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    jobs = [(bench, corner, command(bench, corner)) for corner in CROSSINGS for bench in FIGURES]
    mismatch = command(MISMATCH["bench"], MISMATCH["corner"], MISMATCH["samples"])
    total = len(jobs) + 1
    done = 0
    start = time.monotonic()

    def timed(arguments, label):
        nonlocal done
        began = time.monotonic()
        print(f"running {label}", flush=True)
        printout = run(arguments)
        done += 1
        print(f"[{done}/{total}] {label} done in {time.monotonic() - began:.0f} s", flush=True)
        return printout

    # start the long mismatch run first, so that the short runs fill the other core
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        pending_mismatch = pool.submit(
            timed, mismatch, f"{MISMATCH['bench']} at {MISMATCH['corner']}, "
                             f"{MISMATCH['samples']} samples")
        pending = [(bench, corner, arguments, pool.submit(timed, arguments, f"{bench} at {corner}"))
                   for bench, corner, arguments in jobs]
        records = []
        for bench, corner, arguments, future in pending:
            records += records_of(bench, corner, future.result(), arguments)
        records.append(mismatch_record(pending_mismatch.result(), mismatch))
    finally:
        pool.shutdown(cancel_futures=True)

    # sort by bench, then figure, keeping the crossing order
    order = {bench: index for index, bench in enumerate(FIGURES)}
    records.sort(key=lambda record: (order[record["bench"]],
                                     FIGURES[record["bench"]].index(record["figure"]),
                                     record.get("mismatch", False)))
    # write the table beside the rows' limits
    write_table(records, load_rows(CONFIG), OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}, {len(records)} figures, "
          f"in {time.monotonic() - start:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except CrossingError as error:
        sys.exit(f"crossings: {error}")
