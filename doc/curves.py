"""Datasheet curves."""

import argparse
import csv
import math
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
WORK = "build/datasheet"
SCRIPT = "doc/curves.py"
PAD = "signoff/daupad.toml"
CORE = "signoff/daupad_core.toml"
LIMITS = "signoff/daupad.limits.toml"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
PROCESS_CORNERS = ("tt", "ss_hot", "ff_hot")
TAP_TEMPS = tuple(range(-40, 126, 15))
MODEL_TEMPS = tuple(range(-40, 126, 5))
MODEL_COLUMNS = ("temp_c", "s11_db", "loss_db", "nf_db")
BAND_SWEEP = ((2.2e9, 2.6e9), 41)
WIDE_SWEEP = ((1.5e9, 3.5e9), 41)
WORKERS = 2

COLOURS = {"tt": "black", "ss": "tab:red", "ff": "tab:blue"}
SIZE = (6.4, 4.0)
DPI = 100

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TEMP_LINE = re.compile(rf"^Doing analysis at TEMP = ({NUMBER})")
ROW_LINE = re.compile(r"^row (\S+), ([a-z ]+?)(?: on the schematic)?: ")


class CurveError(RuntimeError):
    pass


# ---- readers

def read_wrdata(path, names, span, least):
    """Return {name: array} from an ngspice wrdata file written with one scale and a header."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: missing")
    lines = path.read_text().rstrip().splitlines()
    if not lines:
        raise CurveError(f"{path}: empty")
    header = lines[0].split()
    if header != list(names):
        raise CurveError(f"{path}: columns {header}, expected {list(names)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise CurveError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(map(math.isfinite, values)):
            raise CurveError(f"{path}:{number}: not finite in '{line.strip()}'")
        rows.append(values)
    if len(rows) < least:
        raise CurveError(f"{path}: {len(rows)} rows, expected at least {least}")

    # check the scale covers the whole run, so a cut file fails
    data = np.array(rows)
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise CurveError(f"{path}: {names[0]} does not rise on every row")
    tolerance = 1e-6 * max(abs(span[0]), abs(span[1]))
    if abs(scale[0] - span[0]) > tolerance or abs(scale[-1] - span[1]) > tolerance:
        raise CurveError(f"{path}: {names[0]} runs from {scale[0]:g} to {scale[-1]:g},"
                         f" expected {span[0]:g} to {span[1]:g}")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_rf_sweeps(band_path, wide_path, band=BAND_SWEEP, wide=WIDE_SWEEP):
    """Return (S11, loss) of an rf run, each (freq_hz, dB); S11 spans both sweeps, loss the band."""
    band_data = read_wrdata(band_path, ("frequency", "s11_db", "loss"), *band)
    wide_data = read_wrdata(wide_path, ("frequency", "s11_db"), *wide)

    # merge the band's finer points into the wide sweep
    freq = np.concatenate([wide_data["frequency"], band_data["frequency"]])
    s11 = np.concatenate([wide_data["s11_db"], band_data["s11_db"]])
    freq, first = np.unique(freq, return_index=True)
    return (freq, s11[first]), (band_data["frequency"], band_data["loss"])


def read_figure(path, name):
    """Return the one value that a run log echoed as 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: missing")
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    found = [match.group(1) for match in map(pattern.match, path.read_text().splitlines())
             if match]
    if len(found) != 1:
        raise CurveError(f"{path}: {len(found)} values of {name}, expected 1")
    try:
        value = float(found[0])
    except ValueError:
        raise CurveError(f"{path}: {name} = '{found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise CurveError(f"{path}: {name} = '{found[0]}' is not finite")
    return value


def read_tap_log(path):
    """Return (temperature ngspice used, tap capacitance in fF) from a tap run log."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: missing")
    temps = {float(match.group(1)) for match in map(TEMP_LINE.match, path.read_text().splitlines())
             if match}
    if len(temps) != 1:
        raise CurveError(f"{path}: analyses at {sorted(temps)} C, expected one temperature")
    return temps.pop(), read_figure(path, "tap_cap_ff")


def read_model_sweep(path):
    """Return {column: array} from model_sweep.csv, one row every 5 C from -40 to 125 C."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        absent = [name for name in MODEL_COLUMNS if name not in (reader.fieldnames or [])]
        if absent:
            raise CurveError(f"{path}: no column {', '.join(absent)}")
        rows = []
        for number, row in enumerate(reader, 2):
            try:
                values = [float(row[name]) for name in MODEL_COLUMNS]
            except (TypeError, ValueError):
                raise CurveError(f"{path}:{number}: not a number in {row}") from None
            if not all(map(math.isfinite, values)):
                raise CurveError(f"{path}:{number}: not finite in {row}")
            rows.append(values)

    data = np.array(rows).reshape(-1, len(MODEL_COLUMNS))
    temps = data[:, 0]
    if len(temps) != len(MODEL_TEMPS) or np.any(np.abs(temps - MODEL_TEMPS) > 1e-6):
        raise CurveError(f"{path}: {len(temps)} temperatures, expected -40 to 125 C in 5 C steps")
    return {name: data[:, index] for index, name in enumerate(MODEL_COLUMNS)}


def netlist_kind(path):
    """Say from a run's cells.spice whether it simulated the extracted or the schematic core."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: missing")
    lines = path.read_text().splitlines()[:3]
    if "* daupad_core, extracted by Magic" in lines:
        return "extracted"
    if "* daupad_core" in lines:
        return "schematic"
    raise CurveError(f"{path}: does not name the core's netlist")


def corners_of(path):
    """Return {corner: {process, vdd, temp}} from a configuration."""
    data = tomllib.loads((ROOT / path).read_text())
    return {corner["name"]: corner for corner in data.get("corner", [])}


def limit_of(path, row, bound):
    """Return a row's min or max from a configuration."""
    data = tomllib.loads((ROOT / path).read_text())
    for spec in data.get("spec", []):
        if spec["name"] == row:
            return spec[bound]
    raise CurveError(f"{path}: no row {row}")


# ---- runs

@dataclass(frozen=True)
class Run:
    config: str
    bench: str
    corner: str
    at: str = ""
    samples: str = ""

    @property
    def out(self):
        return f"{WORK}/{self.bench}_{self.corner}"

    def command(self):
        words = ["signoff", "sim", self.config, self.bench, "--corner", self.corner,
                 "-j", "1", "--out", self.out]
        if self.at:
            words += ["--at", self.at]
        if self.samples:
            words += ["--samples", self.samples]
        return words

    def folders(self):
        """Return the run folders that signoff left, one for each --at value."""
        found = sorted((ROOT / self.out / "spec" / self.bench).glob(f"{self.corner}*"))
        if not found:
            raise CurveError(f"{self.out}: no run folder for {self.bench} at {self.corner}")
        return found

    def folder(self):
        found = self.folders()
        if len(found) != 1:
            raise CurveError(f"{self.out}: {len(found)} run folders, expected 1")
        return found[0]


def check_printout(text, code):
    """Accept a clean run, or one whose only fault is a missed row."""
    statuses = [match.group(2) for match in map(ROW_LINE.match, text.splitlines()) if match]
    unknown = [status for status in statuses if status not in ("met", "missed", "measured")]
    if code == 0 and not unknown:
        return
    if code == 1 and "missed" in statuses and not unknown:
        return
    raise CurveError(f"exit {code}\n{text.strip()}")


def simulate(run):
    """Run one bench at one corner through signoff and return its time in seconds."""
    print(f"running: {' '.join(run.command())}", flush=True)
    start = time.monotonic()
    result = subprocess.run(run.command(), cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (ROOT / run.out).mkdir(parents=True, exist_ok=True)
    (ROOT / run.out / "printout.txt").write_text(result.stdout + result.stderr)
    check_printout(result.stdout + result.stderr, result.returncode)
    print(f"done: {run.bench} at {run.corner} in {seconds:.0f} s, {run.out}", flush=True)
    return seconds


def simulate_all(runs):
    """Run every bench, two at a time, and return {run: seconds or the error}."""
    results = {}

    def attempt(run):
        try:
            results[run] = simulate(run)
        except CurveError as error:
            print(f"failed: {run.bench} at {run.corner}: {error}", flush=True)
            results[run] = error

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(attempt, runs))
    return results


# ---- pictures

def figure(title):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return fig, axes


def save(fig, path, footer):
    lines = textwrap.wrap(footer, 110, break_on_hyphens=False)
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="dimgray")
    fig.tight_layout(rect=(0, 0.01 + 0.025 * len(lines), 1, 1))
    fig.savefig(path, dpi=DPI, metadata={"Software": SCRIPT,
                                         "Description": f"Generated by {SCRIPT}"})
    plt.close(fig)
    print(f"wrote {path}", flush=True)


def style(corner, corners):
    """Colour by process, dashed when cold."""
    process = corners[corner]["process"]
    dashed = corners[corner]["temp"] < 0
    return {"color": COLOURS[process], "linestyle": "--" if dashed else "-"}


def corner_label(corner, corners):
    entry = corners[corner]
    return f"{corner} ({entry['vdd']:g} V, {entry['temp']:g} C)"


def draw_sweeps(sweeps, corners, limit, title, label, path, footer, at=None,
                legend="lower left"):
    """One curve a corner against frequency; sweeps is {corner: (freq_hz, dB)}.

    With at, the limit holds at that one frequency, which is marked.
    """
    fig, axes = figure(title)
    axes.axvspan(2.3, 2.5, color="0.9", label="2.3 to 2.5 GHz")
    where = "" if at is None else f" at {at / 1e9:g} GHz"
    axes.axhline(limit, color="gray", linewidth=0.8, linestyle=":",
                 label=f"limit {limit:g} dB{where}")
    if at is not None:
        axes.axvline(at / 1e9, color="gray", linewidth=0.8, linestyle=":")
    for corner, (freq, values) in sweeps.items():
        axes.plot(freq / 1e9, values, label=corner_label(corner, corners), **style(corner, corners))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(label)
    axes.legend(fontsize=7, loc=legend)
    save(fig, path, footer)


def draw_loss(model, points, corners, limit, kind, path, footer):
    """Model loss against temperature, with the rf bench's loss at each corner marked."""
    fig, axes = figure(f"Loss at 2.45 GHz, model bench (lines) and rf bench, {kind} (points)")
    axes.axhline(limit, color="gray", linewidth=0.8, linestyle=":", label=f"limit {limit:g} dB")
    for corner, table in model.items():
        process = corners[corner]["process"]
        axes.plot(table["temp_c"], table["loss_db"], color=COLOURS[process],
                  label=f"model, {process} at {corners[corner]['vdd']:g} V")
    for corner, loss in points.items():
        axes.plot(corners[corner]["temp"], loss, "o", markersize=6, markerfacecolor="white",
                  color=COLOURS[corners[corner]["process"]], label=f"rf, {corner}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("insertion loss (dB)")
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    save(fig, path, footer)


def draw_tap(sweeps, corners, limit, kind, path, footer):
    """Tap capacitance against temperature; sweeps is {corner: (temps, ff)}."""
    processes = ", ".join(corners[corner]["process"] for corner in sweeps)
    fig, axes = figure(f"Tap capacitance, tap bench, {kind} core, {processes}, CT at half supply")
    axes.axhline(limit, color="gray", linewidth=0.8, linestyle=":",
                 label=f"budget {limit:g} fF (at tt)")
    for corner, (temps, cap) in sweeps.items():
        process = corners[corner]["process"]
        axes.plot(temps, cap, "o-", markersize=3, color=COLOURS[process],
                  label=f"{process}, {corners[corner]['vdd']:g} V")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("capacitance at CT (fF)")
    axes.legend(fontsize=7, loc="lower right")
    save(fig, path, footer)


def draw_strike(wave, bound, bound_name, polarity, kind, path, footer):
    """Strike voltages above and the pad current below."""
    fig, (volts, amps) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI,
                                      gridspec_kw={"height_ratios": [2, 1]})
    sign = "+" if polarity > 0 else "-"
    volts.set_title(f"{sign}1.5 A strike, esd_{'pos' if polarity > 0 else 'neg'} bench, "
                    f"tt, {kind} core (BSIM estimate)", fontsize=10)
    nanoseconds = wave["time"] * 1e9
    for name, label in (("v(pad)", "pad"), ("v(xdut.ct)", "tap (CT)"),
                        ("v(rfo)", "RFO"), ("v(xport.gate)", "LNA gate")):
        volts.plot(nanoseconds, wave[name], label=label, linewidth=1)
    volts.axhline(bound, color="gray", linewidth=0.8, linestyle=":",
                  label=f"{bound_name} {bound:.2f} V, path drop added")
    volts.set_ylabel("V")

    # leave room for the legend beyond the strike's extreme
    bottom, top = volts.get_ylim()
    if polarity > 0:
        volts.set_ylim(bottom, top + 0.3 * (top - bottom))
    else:
        volts.set_ylim(bottom - 0.3 * (top - bottom), top)
    volts.legend(fontsize=7, ncol=3, loc="upper right" if polarity > 0 else "lower right")
    amps.plot(nanoseconds, wave["i(vmeter)"], color="black", linewidth=1)
    amps.set_ylabel("pad current (A)")
    amps.set_xlabel("time (ns)")
    for axes in (volts, amps):
        axes.grid(True, linewidth=0.4, alpha=0.5)
    save(fig, path, footer)


def draw_ramp(wave, corner, corners, kind, path, footer):
    """Supply current and VDD against time."""
    fig, current = figure(f"Supply ramp to {wave['v(vdd)'].max():.2f} V, ramp bench, {corner}"
                          f" at {corners[corner]['temp']:g} C, {kind} core")
    microseconds = wave["time"] * 1e6
    current.plot(microseconds, wave["supply"] * 1e6, color="black", label="supply current")
    current.set_xlabel("time (us)")
    current.set_ylabel("supply current (uA)")
    supply = current.twinx()
    supply.plot(microseconds, wave["v(vdd)"], color="tab:blue", linestyle="--", label="VDD")
    supply.set_ylabel("VDD (V)", color="tab:blue")
    lines = current.get_lines() + supply.get_lines()
    current.legend(lines, [line.get_label() for line in lines], fontsize=7, loc="center right")
    save(fig, path, footer)


# ---- curves

def one_kind(runs):
    """Return the netlist kind that every run used."""
    kinds = {netlist_kind(folder / "cells.spice") for run in runs for folder in run.folders()}
    if len(kinds) != 1:
        raise CurveError(f"runs mix {sorted(kinds)} netlists")
    return kinds.pop()


def rf_runs(bench="rf"):
    return [Run(PAD, bench, corner) for corner in CORNERS]


def drawn_runs():
    return rf_runs("rf_drawn")


def model_runs():
    return [Run(PAD, "model", corner) for corner in PROCESS_CORNERS]


def tap_runs():
    temps = ",".join(str(temp) for temp in TAP_TEMPS)
    return [Run(CORE, "tap", corner, at=f"temp={temps}") for corner in PROCESS_CORNERS]


def strike_runs():
    return [Run(PAD, "esd_pos", "tt"), Run(PAD, "esd_neg", "tt")]


def ramp_runs():
    return [Run(PAD, "ramp", "tt", samples="0")]


def sweep_curve(corners, bench, quantity, limit, path, **options):
    """S11 or loss against frequency from an rf or rf_drawn run at every corner."""
    runs = rf_runs(bench)
    part, label = {"S11": (0, "S11 (dB)"), "Loss": (1, "insertion loss (dB)")}[quantity]
    sweeps = {}
    for run in runs:
        folder = run.folder()
        sweeps[run.corner] = read_rf_sweeps(folder / "rf_band.txt", folder / "rf_wide.txt")[part]
    coil = " with the drawn coil's netlist" if bench == "rf_drawn" else ""
    title = f"{quantity}{coil}, {bench} bench, {one_kind(runs)} core, {len(sweeps)} corners"
    footer = (f"signoff sim {PAD} {bench} --corner C, C in {', '.join(CORNERS)};"
              f" {WORK}/{bench}_C; {SCRIPT}")
    draw_sweeps(sweeps, corners, limit, title, label, path, footer, **options)


def s11_curve(corners):
    sweep_curve(corners, "rf", "S11", limit_of(LIMITS, "s11", "max"), DOC / "curve_s11.png")


def s11_drawn_curve(corners):
    sweep_curve(corners, "rf_drawn", "S11", limit_of(PAD, "s11_drawn", "max"),
                DOC / "curve_s11_drawn.png")


def loss_drawn_curve(corners):
    sweep_curve(corners, "rf_drawn", "Loss",
                limit_of(PAD, "insertion_loss_drawn", "max"), DOC / "curve_loss_drawn.png",
                at=2.45e9, legend="best")


def loss_curve(corners):
    model = {run.corner: read_model_sweep(run.folder() / "model_sweep.csv")
             for run in model_runs()}
    points = {run.corner: read_figure(run.folder() / "run.log", "il_db") for run in rf_runs()}
    footer = (f"signoff sim {PAD} model at {', '.join(PROCESS_CORNERS)}, and rf at each corner,"
              f" in {WORK}/; {SCRIPT}")
    draw_loss(model, points, corners, limit_of(LIMITS, "insertion_loss", "max"),
              one_kind(rf_runs()), DOC / "curve_loss.png", footer)


def tap_curve(corners):
    runs = tap_runs()
    sweeps = {}
    for run in runs:
        found = dict(read_tap_log(folder / "run.log") for folder in run.folders())
        if sorted(found) != [float(temp) for temp in TAP_TEMPS]:
            raise CurveError(f"{run.out}: ran at {sorted(found)} C, expected {list(TAP_TEMPS)}")
        temps = sorted(found)
        sweeps[run.corner] = (np.array(temps), np.array([found[temp] for temp in temps]))
    footer = (f"signoff sim {CORE} tap --corner C --at temp=-40,-25,...,125,"
              f" C in {', '.join(PROCESS_CORNERS)}; {WORK}/tap_*; {SCRIPT}")
    draw_tap(sweeps, corners_of(CORE), limit_of(CORE, "tap_capacitance", "max"),
             one_kind(runs), DOC / "curve_tap.png", footer)


def strike_curve(corners):
    names = ("time", "v(xdut.ct)", "v(pad)", "v(rfo)", "v(xport.gate)", "i(vmeter)")
    for run, polarity, figure_name in zip(strike_runs(), (1, -1), ("ct_peak_v", "ct_min_v")):
        folder = run.folder()
        wave = read_wrdata(folder / "esd_wave.txt", names, (0.0, 150e-9), 100)
        bound = read_figure(folder / "run.log", figure_name)
        footer = f"signoff sim {PAD} {run.bench} --corner tt, in {run.out}; {SCRIPT}"
        draw_strike(wave, bound, figure_name, polarity, one_kind([run]),
                    DOC / f"curve_{run.bench}.png", footer)


def ramp_curve(corners):
    run = ramp_runs()[0]
    folder = run.folder()
    wave = read_wrdata(folder / "ramp_wave.txt", ("time", "v(vdd)", "supply"), (0.0, 20e-6), 100)
    footer = f"signoff sim {PAD} ramp --corner tt --samples 0, in {folder.relative_to(ROOT)}; {SCRIPT}"
    draw_ramp(wave, run.corner, corners, one_kind([run]), DOC / "curve_ramp.png", footer)


CURVES = {
    "s11": (rf_runs, s11_curve),
    "loss": (lambda: rf_runs() + model_runs(), loss_curve),
    "tap": (tap_runs, tap_curve),
    "strike": (strike_runs, strike_curve),
    "ramp": (ramp_runs, ramp_curve),
    "s11_drawn": (drawn_runs, s11_drawn_curve),
    "loss_drawn": (drawn_runs, loss_drawn_curve),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curves", nargs="*", help=f"some of {', '.join(CURVES)} (default: all)")
    parser.add_argument("--redraw", action="store_true",
                        help=f"draw from the runs that an earlier call left in {WORK}")
    arguments = parser.parse_args()
    chosen = arguments.curves or list(CURVES)
    unknown = [name for name in chosen if name not in CURVES]
    if unknown:
        parser.error(f"no curve {', '.join(unknown)}")

    # run each bench once, even where two curves share it
    runs = list(dict.fromkeys(run for name in chosen for run in CURVES[name][0]()))
    if arguments.redraw:
        print(f"redrawing from the runs in {WORK}, running nothing")
        results = {run: None for run in runs}
    else:
        results = simulate_all(runs)

    # draw each curve whose runs all worked
    corners = corners_of(LIMITS)
    failed = []
    for name in chosen:
        broken = [run for run in CURVES[name][0]() if isinstance(results[run], Exception)]
        try:
            if broken:
                raise CurveError("run failed: " + ", ".join(f"{run.bench} at {run.corner}"
                                                             for run in broken))
            CURVES[name][1](corners)
        except CurveError as error:
            print(f"curve {name} failed: {error}", flush=True)
            failed.append(name)

    print("\nruns:")
    for run in runs:
        outcome = results[run]
        if outcome is None:
            state = "reused"
        elif isinstance(outcome, Exception):
            state = "failed"
        else:
            state = f"{outcome:.0f} s"
        print(f"  {run.bench:8} {run.corner:8} {state:>7}  {' '.join(run.command())}")
    if failed:
        print(f"\nFAILED: {', '.join(failed)}")
        return 1
    print(f"\ndrew {', '.join(chosen)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
