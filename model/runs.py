"""Block and whole-pad runs behind the model."""

import re
import subprocess
from pathlib import Path

import numpy as np


ROOT = Path(__file__).resolve().parent.parent
COIL = ROOT / "ip" / "tcoil.sp"
TOP = ROOT / "ip" / "daupad.sp"
PORT = ROOT / "benches" / "lna_port.sp"
POWERED = ROOT / "benches" / "powered.sp"

TEMPS = (-40, 27, 85, 125)
FITTED = (-40, 27, 125)
CHECKED = 85
START, STOP = 2.2e9, 2.6e9
BLOCK_POINTS = 9
PAD_POINTS = 41
CENTRE = 2.45e9
NODES = ("pad", "ct", "rfo")

# a run whose core moves less than this from -40 to 125 C did not take its temperature
DRIFT_FLOOR = 1e-3
TEMP_TOLERANCE = 0.01


class RunError(RuntimeError):
    """A simulation that failed or left output that can't be read."""


class TemperatureError(RunError):
    """A run whose temperature did not take."""


def label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def ngspice(deck, folder, timeout=900):
    """Run one deck in batch mode on one thread; a failed run raises."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    path = folder / "run.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise RunError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice ran past {timeout} s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        raise RunError(f"ngspice failed in {folder}: {(errors or [log[-400:]])[0]}")
    return log


def includes(netlist):
    paths = [netlist] if isinstance(netlist, (str, Path)) else list(netlist)
    return [f".include {Path(path).resolve()}" for path in paths]


def temperature_probe():
    # v(temp) in AC is d(temper*v(unit))/d(v(unit)), the temperature of that very analysis
    return ["Vunit unit 0 dc 0 ac 1", "Btemp temp 0 v=temper*v(unit)", "Rtemp temp 0 1"]


def report_temperature(name):
    return ["let used = real(v(temp)[0])", f'echo "temp_used_{name} = $&used"']


def drives(sources, driven):
    return [f"alter @{source}[acmag] = {1 if source == driven else 0}" for source in sources]


def control_head(vectors):
    return ["", ".control", "set num_threads=1", "option klu",
            "set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)} v(temp)"]


def sweep(sources, driven, points, name, table, vectors):
    """One AC sweep from one source, its temperature printed and its vectors written."""
    lines = drives(sources, driven)
    lines.append(f"ac lin {points} {START:g} {STOP:g}")
    lines += report_temperature(name)
    lines.append(f"wrdata {table} {' '.join(vectors)}")
    return lines


# ---------------------------------------------------------------- core and far port

CORE_SOURCES = [f"v{node}" for node in NODES]
CORE_VECTORS = [f"i({source})" for source in CORE_SOURCES]
PORT_VECTORS = ["i(vfar)", "i(vsense)"]


def blocks_deck(header, netlist, temps=TEMPS, points=BLOCK_POINTS):
    """The core driven at each node in turn and lna_port alone, at each of temps."""
    lines = ["* daupad model blocks", header.rstrip()]
    lines += includes(netlist)
    lines += [f".include {PORT}", "",
              "* supplies",
              "Vdd vdd 0 {vdd}", "Vcm vcm 0 {vdd/2}", "Vlna vlna 0 {vdd/2}",
              "Vbias vbias 0 {vbias_lna}", "",
              "* core with every node held at half supply",
              "Vpad pad 0 dc {vdd/2} ac 0", "Vct ct 0 dc {vdd/2} ac 0",
              "Vrfo rfo 0 dc {vdd/2} ac 0", "xcore pad ct rfo vdd 0 daupad_core", "",
              "* far port alone, the load's own current read at its VCM end",
              "Vfar far 0 dc {vdd/2} ac 1", "xport far bank vlna vbias 0 lna_port",
              "Vsense bank vcm 0", ""]
    lines += temperature_probe()

    # One core is driven at one node an analysis: three copies solved together
    # take several times longer to reach their operating point at -40 C.
    vectors = CORE_VECTORS + PORT_VECTORS
    lines += control_head(vectors)
    for temp in temps:
        lines.append(f"option temp={temp}")
        for source, node in zip(CORE_SOURCES, NODES):
            name = f"{label(temp)}_{node}"
            lines += sweep(CORE_SOURCES, source, points, name, f"blocks_{name}.txt", vectors)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path, names):
    """wrdata output with vector names: frequency, then each complex vector as two columns."""
    path = Path(path)
    if not path.exists():
        raise RunError(f"{path}: not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if not rows or [word.lower() for word in rows[0]] != expected:
        raise RunError(f"{path}: expected the columns {' '.join(expected)}")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError:
        raise RunError(f"{path}: garbled rows") from None
    if data.ndim != 2 or len(data) < 2 or data.shape[1] != len(expected):
        raise RunError(f"{path}: garbled rows")
    if not np.all(np.isfinite(data)):
        raise RunError(f"{path}: a value is not finite")
    table = {"freq": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return table


def temperatures_used(log):
    """Each temp_used figure that a run printed, by its label."""
    used = {}
    for match in re.finditer(r"^temp_used(?:_(\w+))?\s*=\s*(\S+)\s*$", log, re.M):
        try:
            used[match.group(1) or ""] = float(match.group(2))
        except ValueError:
            raise TemperatureError(f"temperature printed as {match.group(2)}") from None
    return used


def check_temperatures(asked, used):
    """Each asked temperature, by its label, against what ngspice printed."""
    for name, temp in asked.items():
        if name not in used:
            raise TemperatureError(f"no temperature printed for the run at {temp:g} C")
        if abs(used[name] - temp) > TEMP_TOLERANCE:
            raise TemperatureError(f"the run asked for {temp:g} C but ngspice used "
                                   f"{used[name]:g} C")


def drift(y_cold, y_hot):
    """Relative change of an admittance set between two temperatures."""
    scale = np.linalg.norm(y_cold)
    if scale == 0:
        raise RunError("the core draws no current at all")
    return float(np.linalg.norm(y_hot - y_cold) / scale)


def read_blocks(folder, temps=TEMPS):
    """Core and far-port admittances of a finished blocks run, its temperatures checked."""
    folder = Path(folder)
    log_path = folder / "run.log"
    if not log_path.exists():
        raise RunError(f"{log_path}: not written")
    used = temperatures_used(log_path.read_text())
    check_temperatures({f"{label(temp)}_{node}": temp for temp in temps for node in NODES},
                       used)

    # current into a node is minus the current through its source
    names = CORE_VECTORS + PORT_VECTORS
    freq = None
    y_core, y_port, y_bank = [], [], []
    for temp in temps:
        y = []
        for driven in NODES:
            table = read_table(folder / f"blocks_{label(temp)}_{driven}.txt", names)
            if freq is None:
                freq = table["freq"]
            if table["freq"].shape != freq.shape or not np.allclose(table["freq"], freq):
                raise RunError(f"{folder}: the run at {temp:g} C has its own frequencies")
            y.append(np.stack([-table[name] for name in CORE_VECTORS], axis=-1))
        y_core.append(np.stack(y, axis=-1))
        y_port.append(-table["i(vfar)"])
        y_bank.append(table["i(vsense)"])
    blocks = {
        "freq": freq,
        "temps": np.array(temps, dtype=float),
        "used": np.array([used[f"{label(temp)}_pad"] for temp in temps]),
        "y_core": np.array(y_core),
        "y_port": np.array(y_port),
        "y_bank": np.array(y_bank),
    }

    # check the drift from -40 to 125 C
    if -40 in temps and 125 in temps:
        change = drift(blocks["y_core"][list(temps).index(-40)],
                       blocks["y_core"][list(temps).index(125)])
        if change < DRIFT_FLOOR:
            raise TemperatureError(
                f"the core's admittance changes by {change:.2g} from -40 to 125 C, "
                "so the temperature did not reach its devices")
        blocks["drift"] = change
    return blocks


def run_blocks(header, netlist, folder, temps=TEMPS, points=BLOCK_POINTS):
    ngspice(blocks_deck(header, netlist, temps, points), folder)
    return read_blocks(folder, temps)


# ---------------------------------------------------------------- whole pad

PAD_VECTORS = ["v(pad)", "v(rfo)", "i(vload)", "v(pad1)", "v(rfo1)"]
PAD_SOURCES = ["vone", "vtwo"]


def pad_deck(header, netlist, temp, points=PAD_POINTS):
    """The pad as the rf bench drives it, and the pad alone between 50 ohm ports."""
    lines = ["* daupad model netlist check", header.rstrip()]
    lines += includes(netlist)
    lines += [f".include {COIL}", f".include {TOP}", f".include {PORT}",
              f".include {POWERED}", "xdut pad rfo vdd 0 daupad", "",
              "* 50 ohm source, as the rf bench drives the pad",
              "Vsrc src vcm dc 0 ac 1", "Rsrc src pad 50", "",
              "* pad alone between 50 ohm ports, driven from one end an analysis",
              "Vone one vcm dc 0 ac 1", "Rone one pad1 50",
              "xalone pad1 rfo1 vdd 0 daupad",
              "Rtwo two rfo1 50", "Vtwo two vcm dc 0 ac 0", ""]
    lines += temperature_probe()
    lines += control_head(PAD_VECTORS) + [f"option temp={temp}"]
    for source, end in zip(PAD_SOURCES, ("pad", "rfo")):
        lines += sweep(PAD_SOURCES, source, points, end, f"pad_from_{end}.txt", PAD_VECTORS)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_pad(folder, temp):
    """S11, loss and two-port of a finished whole-pad run, its temperature checked."""
    folder = Path(folder)
    log_path = folder / "run.log"
    if not log_path.exists():
        raise RunError(f"{log_path}: not written")
    used = temperatures_used(log_path.read_text())
    check_temperatures({"pad": temp, "rfo": temp}, used)
    first = read_table(folder / "pad_from_pad.txt", PAD_VECTORS)
    second = read_table(folder / "pad_from_rfo.txt", PAD_VECTORS)
    if first["freq"].shape != second["freq"].shape or not np.allclose(first["freq"], second["freq"]):
        raise RunError(f"{folder}: the two drives have their own frequencies")

    # each source is 1 V behind 50 ohm, so each wave ratio is 2 v - 1 or 2 v
    s = np.zeros(first["freq"].shape + (2, 2), dtype=complex)
    s[:, 0, 0] = 2 * first["v(pad1)"] - 1
    s[:, 1, 0] = 2 * first["v(rfo1)"]
    s[:, 0, 1] = 2 * second["v(pad1)"]
    s[:, 1, 1] = 2 * second["v(rfo1)"] - 1
    return {
        "freq": first["freq"],
        "used": used["pad"],
        "v_pad": first["v(pad)"],
        "v_rfo": first["v(rfo)"],
        "i_bank": first["i(vload)"],
        "s": s,
    }


def run_pad(header, netlist, folder, temp, points=PAD_POINTS):
    ngspice(pad_deck(header, netlist, temp, points), folder)
    return read_pad(folder, temp)
