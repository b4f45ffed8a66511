"""T-coil tuning."""

import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import kit

ROOT = kit.ROOT
WORK = ROOT / "build" / "work_tcoil"
GMID = ROOT / "build" / "gmid"
TOP = ROOT / "ip" / "daupad.sp"
CORE = ROOT / "ip" / "daupad_core.sp"
COIL = ROOT / "ip" / "tcoil.sp"
ESD = ROOT / "ip" / "esd_dual.sp"
CLAMP = ROOT / "ip" / "rc_clamp.sp"
PORT = ROOT / "benches" / "lna_port.sp"

R0 = 50.0
BAND = (2.3e9, 2.5e9)
POINTS = 41
CENTRE = 2.45e9
LOSS_TARGET = 0.6

# winding: symmetric square spiral on met5, met4 crossings
TURNS = 3
WIDTH = 20.0
SPACING = 2.0
THICKNESS = 1.26
Q_COIL = 8.0
F_Q = 2.45e9
TC_AL = 3.9e-3

# metal5 rows of the sky130A Magic technology file, nominal corner (F/um^2, F/um)
M5_AREA = 6.32e-18
M5_FRINGE = 38.85e-18
M5_SIDEWALL = 155e-18
M5_SIDEWALL_OFFSET = 0.5
M5_OVER_M4 = 68.33e-18
M5_SHEET = 0.029

# stand-in tap: diode fingers at VCM, as planned for esd_dual
PFET_FINGERS = 200
NFET_FINGERS = 80

MU0_4PI = 1e-7
MIM_PROBES = (10.0, 30.0)
MIM_MIN = 2.0


# ---------------------------------------------------------------- winding

def spiral_segments(outer, turns=None, width=None, spacing=None):
    """Centre-line segments of both halves, clockwise, with their place along the winding.

    Each segment is (axis, offset, start, end, half, p_start, p_end): axis 0 runs along x
    at y = offset, axis 1 along y at x = offset; p is the fraction of the whole winding
    from PAD (0) through CT (0.5) to RFO (1).
    """
    turns, width, spacing = winding(turns, width, spacing)
    rings = []
    for ring in range(turns):
        half_size = outer / 2 - width / 2 - ring * (width + spacing)
        if half_size <= width:
            raise ValueError(f"{turns} turns of {width} um do not fit in {outer} um")
        a = half_size
        left = [(0, -a, 0.0, -a), (1, -a, -a, a), (0, a, -a, 0.0)]
        right = [(0, a, 0.0, a), (1, a, a, -a), (0, -a, a, 0.0)]
        rings.append((left, right))

    # PAD half takes the left of even rings and the right of odd ones
    first = [rings[ring][ring % 2] for ring in range(turns)]
    second = [rings[ring][1 - ring % 2] for ring in reversed(range(turns))]
    path = [(segment, 1) for part in first for segment in part]
    path += [(segment, 2) for part in second for segment in part]

    total = sum(abs(end - start) for (_, _, start, end), _ in path)
    segments = []
    place = 0.0
    for (axis, offset, start, end), half in path:
        length = abs(end - start)
        segments.append((axis, offset, start, end, half, place / total,
                         (place + length) / total))
        place += length
    return segments


def filament_integral(a1, a2, b1, b2, distance):
    """Neumann double integral of 1/r for two parallel filaments, coordinates in um."""
    def g(u):
        return u * np.arcsinh(u / distance) - np.sqrt(u * u + distance * distance)
    return g(a2 - b1) - g(a1 - b1) - g(a2 - b2) + g(a1 - b2)


def partial_mutual(first, second, gmd):
    """Partial mutual inductance (H) of two segments, signed by their current directions."""
    axis1, offset1, start1, end1 = first[:4]
    axis2, offset2, start2, end2 = second[:4]
    if axis1 != axis2:
        return 0.0
    distance = max(abs(offset1 - offset2), gmd)
    sign = np.sign(end1 - start1) * np.sign(end2 - start2)
    a1, a2 = sorted((start1, end1))
    b1, b2 = sorted((start2, end2))
    return sign * MU0_4PI * 1e-6 * filament_integral(a1, a2, b1, b2, distance)


def winding(turns=None, width=None, spacing=None):
    return (turns or TURNS, width or WIDTH, spacing or SPACING)


def spiral(outer, turns=None, width=None, spacing=None):
    """Half inductance, coupling and capacitances of one spiral, Greenhouse's sum."""
    turns, width, spacing = winding(turns, width, spacing)
    segments = spiral_segments(outer, turns, width, spacing)
    gmd = 0.2235 * (width + THICKNESS)
    halves = np.array([segment[4] for segment in segments])
    matrix = np.array([[partial_mutual(a, b, gmd) for b in segments] for a in segments])
    one = halves == 1
    two = halves == 2
    l_first = matrix[np.ix_(one, one)].sum()
    l_second = matrix[np.ix_(two, two)].sum()
    mutual = matrix[np.ix_(one, two)].sum()

    # substrate: area and fringe of the whole winding
    length = sum(abs(segment[3] - segment[2]) for segment in segments)
    c_sub = M5_AREA * length * width + M5_FRINGE * 2 * length

    # winding capacitance: sidewall between neighbouring turns and the crossings,
    # each weighted by the square of its share of the PAD-to-RFO voltage
    per_um = M5_SIDEWALL / (spacing + M5_SIDEWALL_OFFSET)
    pitch = width + spacing
    c_wind = 0.0
    for index, a in enumerate(segments):
        for b in segments[index + 1:]:
            if a[0] != b[0] or abs(abs(a[1] - b[1]) - pitch) > 1e-6 or a[1] * b[1] <= 0:
                continue
            low = max(min(a[2], a[3]), min(b[2], b[3]))
            high = min(max(a[2], a[3]), max(b[2], b[3]))
            if high <= low:
                continue
            x = np.linspace(low, high, 41)
            place_a = a[5] + (a[6] - a[5]) * (x - a[2]) / (a[3] - a[2])
            place_b = b[5] + (b[6] - b[5]) * (x - b[2]) / (b[3] - b[2])
            c_wind += per_um * np.trapezoid((place_a - place_b) ** 2, x)
    for ring in range(turns - 1):
        joint = segments[3 * ring + 2][6]
        c_wind += M5_OVER_M4 * width * width * (1 - 2 * joint) ** 2

    return {
        "outer": outer,
        "l_half": 0.5 * (l_first + l_second),
        "k": mutual / math.sqrt(l_first * l_second),
        "c_sub": c_sub,
        "c_wind": c_wind,
        "length": length,
        "r_dc_half": M5_SHEET * length / 2 / width,
    }


def constant_resistance(c_tap, k, r=R0):
    """Halves and bridge of the ideal constant-resistance T-coil."""
    return r * r * c_tap / (2 * (1 + k)), c_tap * (1 - k) / (4 * (1 + k))


# ---------------------------------------------------------------- numpy two-port

def coil_network(freq, l_half, k, r_half, c_wind, c_sub, c_bridge, y_pad, y_ct, y_rfo):
    """Nodal admittance of PAD, CT, RFO with the coil and the loads in place.

    Arrays broadcast over any leading shape; the last axis is frequency.
    """
    w = 2 * np.pi * np.asarray(freq)
    z_self = r_half + 1j * w * l_half
    z_mutual = 1j * w * k * l_half
    det = z_self * z_self - z_mutual * z_mutual
    y_self = z_self / det
    y_cross = -z_mutual / det

    # branch 1 runs PAD to CT, branch 2 CT to RFO
    y_bridge = 1j * w * (c_wind + c_bridge)
    shape = np.broadcast(y_self, y_bridge, y_pad, y_ct, y_rfo).shape
    y = np.zeros(shape + (3, 3), dtype=complex)
    y[..., 0, 0] = y_self + y_bridge + 0.25j * w * c_sub + y_pad
    y[..., 0, 1] = y_cross - y_self
    y[..., 0, 2] = -y_cross - y_bridge
    y[..., 1, 1] = 2 * y_self - 2 * y_cross + 0.5j * w * c_sub + y_ct
    y[..., 1, 2] = y_cross - y_self
    y[..., 2, 2] = y_self + y_bridge + 0.25j * w * c_sub + y_rfo
    y[..., 1, 0] = y[..., 0, 1]
    y[..., 2, 0] = y[..., 0, 2]
    y[..., 2, 1] = y[..., 1, 2]
    return y


def drive(y, r=R0):
    """PAD and RFO voltages for a 1 V source behind r at PAD."""
    y = y.copy()
    y[..., 0, 0] += 1 / r
    current = np.zeros(y.shape[:-1], dtype=complex)
    current[..., 0] = 1 / r
    volts = np.linalg.solve(y, current[..., None])[..., 0]
    return volts[..., 0], volts[..., 2]


# ---------------------------------------------------------------- measurements

def reflection_db(v_pad):
    """S11 in dB against 50 ohm from the PAD voltage of a 1 V source behind 50 ohm."""
    gamma = np.abs(2 * np.asarray(v_pad) - 1)
    return 20 * np.log10(np.maximum(gamma, 1e-12))


def loss_db(v_rfo, i_bank, r=R0):
    """Available power of a 1 V source behind r over the power into the far-port resistors."""
    delivered = np.real(np.asarray(v_rfo) * np.conj(i_bank))
    if np.any(delivered <= 0):
        raise ValueError("no power reaches the far-port resistors")
    return 10 * np.log10(1 / (4 * r) / delivered)


def in_band(freq):
    freq = np.asarray(freq)
    return (freq >= BAND[0] * (1 - 1e-9)) & (freq <= BAND[1] * (1 + 1e-9))


def at_centre(freq):
    index = int(np.argmin(np.abs(np.asarray(freq) - CENTRE)))
    if abs(freq[index] - CENTRE) > 1e6:
        raise ValueError(f"the sweep has no point at {CENTRE / 1e9} GHz")
    return index


def worst(results):
    """Corner and value of the largest figure."""
    if not results:
        raise ValueError("no results")
    name = max(results, key=lambda key: results[key])
    return name, results[name]


def read_columns(path, names):
    """wrdata output with vector names: complex vectors as real and imaginary columns."""
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or len(header) != 1 + 2 * len(names):
        raise ValueError(f"{path}: expected frequency and {len(names)} complex columns")
    data = np.array(rows, dtype=float)
    if data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: garbled rows")
    out = {"freq": data[:, 0]}
    for index, name in enumerate(names):
        out[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return out


# ---------------------------------------------------------------- decks

def fixed_caps(path):
    """Ideal capacitors of one SPICE file as (name, node, node, farads)."""
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
    found = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line.lower().startswith("c"):
            continue
        match = re.match(r"^(c\w*)\s+(\S+)\s+(\S+)\s+([\d.eE+-]+)([fpna]?)$", line, re.I)
        if not match:
            raise ValueError(f"{path}: capacitor line not read: {line}")
        name, first, second, value, unit = match.groups()
        found.append((name, first.upper(), second.upper(),
                      float(value) * units.get(unit.lower(), 1.0)))
    return found


def node_caps(node):
    return [cap for path in (TOP, CORE) for cap in fixed_caps(path)
            if node in cap[1:3] and {"VSS", node} == set(cap[1:3])]


def tap_standin(corner):
    """Junction capacitance of the planned diode fingers at VCM from the gm/ID tables."""
    total = 0.0
    for kind, count in (("pfet", PFET_FINGERS), ("nfet", NFET_FINGERS)):
        path = GMID / f"{kind}_{corner['name']}_off.csv"
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        total += count * float(rows[0]["cdd_f_per_finger"])
    return total


def block_stubs(corner):
    """esd_dual and rc_clamp from ip/ when they exist, otherwise stand-ins."""
    lines = []
    if ESD.exists():
        lines.append(f".include {ESD}")
    else:
        lines += [".subckt esd_dual CT VDD VSS",
                  f"cstandin CT VSS {tap_standin(corner):.4e}",
                  ".ends esd_dual"]
    if CLAMP.exists():
        lines.append(f".include {CLAMP}")
    else:
        lines += [".subckt rc_clamp VDD VSS", ".ends rc_clamp"]
    return lines


def control(names, output):
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(names)}",
        f"ac lin {POINTS} {BAND[0]} {BAND[1]}",
        f"wrdata {output} {' '.join(names)}",
        ".endc",
        ".end",
    ]


LOAD_VECTORS = ["i(vpad)", "i(vct)", "i(vrfo)", "i(vsense)", "i(vmim1)", "i(vmim2)"]


def load_deck(corner):
    lines = [f"* daupad fixed loads at {corner['name']}", kit.header(corner)]
    lines += block_stubs(corner)
    lines += [f".include {PORT}", "",
              "Vdd vdd 0 {vdd}", "Vcm vcm 0 {vdd/2}", "Vlna vlna 0 {vdd/2}",
              "Vbias vbias 0 {vbias_lna}"]

    # each node on its own AC source at VCM
    lines.append("Vpad pad 0 dc {vdd/2} ac 1")
    for name, _, _, farads in node_caps("PAD"):
        lines.append(f"{name} pad 0 {farads:.4e}")
    lines += ["Vct ct 0 dc {vdd/2} ac 1", "xesd ct vdd 0 esd_dual"]
    for name, _, _, farads in node_caps("CT"):
        lines.append(f"{name} ct 0 {farads:.4e}")
    lines += ["Vrfo rfo 0 dc {vdd/2} ac 1", "xport rfo bank vlna vbias 0 lna_port",
              "Vsense bank vcm 0"]
    for name, _, _, farads in node_caps("RFO"):
        lines.append(f"{name} rfo 0 {farads:.4e}")

    # two MIM probes give this corner's capacitance per area and edge bias
    for index, side in enumerate(MIM_PROBES, start=1):
        lines.append(f"Vmim{index} mim{index} 0 dc 0 ac 1")
        lines.append(f"Xmim{index} mim{index} 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}")
    lines += control(LOAD_VECTORS, "loads.txt")
    return "\n".join(lines) + "\n"


def measure_loads(name, corner):
    folder = WORK / f"loads_{name}"
    kit.ngspice(load_deck(corner), folder)
    data = read_columns(folder / "loads.txt", LOAD_VECTORS)
    freq = data["freq"]
    w = 2 * np.pi * freq
    root = [np.sqrt(np.imag(-data[f"i(vmim{index})"]) / w).mean() for index in (1, 2)]
    root_ca = (root[1] - root[0]) / (MIM_PROBES[1] - MIM_PROBES[0])
    return {
        "freq": freq,
        "y_pad": -data["i(vpad)"],
        "y_ct": -data["i(vct)"],
        "y_rfo": -data["i(vrfo)"],
        "g_bank": np.real(data["i(vsense)"]),
        "mim_ca": root_ca ** 2,
        "mim_dw": root[0] / root_ca - MIM_PROBES[0],
    }


def mim_capacitance(side, loads):
    return loads["mim_ca"] * (side + loads["mim_dw"]) ** 2


def coil_text(values):
    """ip/tcoil.sp with its .param lines set to the given values."""
    text = COIL.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^(\.param\s+{name}\s*=\s*)\S+", rf"\g<1>{value:.6g}",
                              text, flags=re.M)
        if count != 1:
            raise ValueError(f"ip/tcoil.sp has {count} lines for .param {name}")
    return text


def core_text(side):
    text, count = re.subn(r"^(xbridge\s+RFO\s+PAD\s+sky130_fd_pr__cap_mim_m3_1)\s+w=\S+\s+l=\S+",
                          rf"\1 w={side:g} l={side:g}", CORE.read_text(), flags=re.M | re.I)
    if count != 1:
        raise ValueError("ip/daupad_core.sp has no single xbridge line")
    return text


CHECK_VECTORS = ["v(pad)", "v(rfo)", "i(vsense)"]


def check_deck(corner, folder, values, side):
    """Whole pad with the tuned values set in copies, or the files as written (values None)."""
    folder.mkdir(parents=True, exist_ok=True)
    coil, core = COIL, CORE
    if values is not None:
        coil, core = folder / "tcoil.sp", folder / "daupad_core.sp"
        coil.write_text(coil_text(values))
        core.write_text(core_text(side))
    lines = [f"* daupad whole-pad RF check at {corner['name']}", kit.header(corner)]
    lines += block_stubs(corner)
    lines += [f".include {coil}", f".include {core}",
              f".include {TOP}", f".include {PORT}", "",
              "Vdd vdd 0 {vdd}", "Vcm vcm 0 {vdd/2}", "Vlna vlna 0 {vdd/2}",
              "Vbias vbias 0 {vbias_lna}",
              "Vs src vcm dc 0 ac 1", f"Rs src pad {R0}",
              "xpad pad rfo vdd 0 daupad",
              "xport rfo bank vlna vbias 0 lna_port", "Vsense bank vcm 0"]
    lines += control(CHECK_VECTORS, "sweep.txt")
    return "\n".join(lines) + "\n"


def whole_pad(name, corner, values, side):
    folder = WORK / f"{'written' if values is None else 'check'}_{name}"
    kit.ngspice(check_deck(corner, folder, values, side), folder)
    data = read_columns(folder / "sweep.txt", CHECK_VECTORS)
    band = in_band(data["freq"])
    centre = at_centre(data["freq"])
    s11 = reflection_db(data["v(pad)"][band]).max()
    loss = loss_db(data["v(rfo)"][centre], data["i(vsense)"][centre])
    return s11, float(loss)


def resistance_deck(corner, folder, values):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tcoil.sp").write_text(coil_text(values))
    lines = [f"* tcoil series resistance at {corner['name']}", kit.header(corner),
             f".include {folder / 'tcoil.sp'}",
             "Vin pad 0 dc 1", "xcoil pad ct rfo tcoil", "Vout rfo 0 dc 0",
             ".control", "set num_threads=1", "op", "print i(vout)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def coil_resistance(name, corner, values):
    """DC resistance PAD to RFO of the coil file, to see the tc1 applied at .temp."""
    folder = WORK / f"resistance_{name}"
    text = kit.ngspice(resistance_deck(corner, folder, values), folder)
    match = re.search(r"^i\(vout\)\s*=\s*(\S+)", text, re.M)
    if not match:
        raise RuntimeError(f"no coil current printed in {folder}")
    return 1 / float(match.group(1))


# ---------------------------------------------------------------- search

def evaluate(geometry, sides, loads):
    """Worst in-band S11 and worst loss at 2.45 GHz over corners for each bridge side."""
    l_half, k = geometry["l_half"], geometry["k"]
    r_half = 2 * np.pi * F_Q * l_half / Q_COIL
    temps = {name: corner["temp"] for name, corner in kit.corners().items()}
    worst_s11 = np.full(len(sides), -np.inf)
    worst_loss = np.full(len(sides), -np.inf)
    for corner, load in loads.items():
        heat = 1 + TC_AL * (temps[corner] - 27)
        bridge = mim_capacitance(sides, load)[:, None]
        y = coil_network(load["freq"], l_half, k, r_half * heat, geometry["c_wind"],
                         geometry["c_sub"], bridge, load["y_pad"], load["y_ct"],
                         load["y_rfo"])
        v_pad, v_rfo = drive(y)
        band = in_band(load["freq"])
        centre = at_centre(load["freq"])
        worst_s11 = np.maximum(worst_s11, reflection_db(v_pad[:, band]).max(axis=1))
        delivered = load["g_bank"][centre] * np.abs(v_rfo[:, centre]) ** 2
        worst_loss = np.maximum(worst_loss, 10 * np.log10(1 / (4 * R0) / delivered))
    return worst_s11, worst_loss


def search(loads, outers, sides):
    best = None
    for outer in outers:
        geometry = spiral(outer)
        s11, loss = evaluate(geometry, sides, loads)

        # Each dB of loss above the target costs 20 dB of S11, so S11 is traded
        # for loss only while the loss stays inside the target.
        score = s11 + 20 * np.maximum(loss - LOSS_TARGET, 0)
        index = int(np.argmin(score))
        if best is None or score[index] < best[0]:
            best = (score[index], geometry, sides[index], s11[index], loss[index])
    return best


def main():
    global TURNS, WIDTH
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--outer", type=float, nargs=3, default=(150.0, 400.0, 1.0),
                        metavar=("FROM", "TO", "STEP"), help="outer dimension sweep, um")
    parser.add_argument("--side", type=float, nargs=3, default=(MIM_MIN, 25.0, 0.1),
                        metavar=("FROM", "TO", "STEP"), help="bridge MIM side sweep, um")
    parser.add_argument("--as-written", action="store_true",
                        help="check ip/tcoil.sp and ip/daupad_core.sp as they stand, no search")
    parser.add_argument("--turns", type=int, default=TURNS, help="integer turns")
    parser.add_argument("--width", type=float, default=WIDTH, help="met5 width, um")
    args = parser.parse_args()
    TURNS, WIDTH = args.turns, args.width
    corners = kit.corners()
    WORK.mkdir(parents=True, exist_ok=True)

    # report what the tap is
    if ESD.exists():
        print(f"tap: {ESD.relative_to(ROOT)}")
    else:
        print("tap: stand-in capacitor for esd_dual, "
              + ", ".join(f"{name} {tap_standin(corner) * 1e15:.0f} fF"
                          for name, corner in corners.items()))
    if args.as_written:
        check_all(corners, None, None)
        return

    # run the fixed loads at every corner
    print("running the fixed loads at every corner")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(measure_loads, name, corner)
                for name, corner in corners.items()}
        loads = {name: job.result() for name, job in jobs.items()}
    centre = at_centre(loads["tt"]["freq"])
    w = 2 * np.pi * CENTRE
    print(f"{'corner':8s} {'C_pad fF':>9s} {'C_ct fF':>8s} {'C_rfo fF':>9s} "
          f"{'R_bank':>7s} {'MIM fF/um2':>11s}")
    for name, load in loads.items():
        print(f"{name:8s} {load['y_pad'][centre].imag / w * 1e15:9.1f} "
              f"{load['y_ct'][centre].imag / w * 1e15:8.1f} "
              f"{load['y_rfo'][centre].imag / w * 1e15:9.1f} "
              f"{1 / load['g_bank'][centre]:7.2f} {load['mim_ca'] * 1e15:11.3f}")

    # starting point from the constant-resistance T-coil, on the smallest spiral that draws it
    c_tap = loads["tt"]["y_ct"][centre].imag / w
    outers = np.arange(args.outer[0], args.outer[1] + 1e-9, args.outer[2])
    for outer in outers:
        start = spiral(outer)
        l_start, b_start = constant_resistance(c_tap, start["k"])
        if start["l_half"] >= l_start:
            break
    print(f"constant-resistance start: C = {c_tap * 1e15:.0f} fF, k = {start['k']:.3f}, "
          f"L1 = L2 = {l_start * 1e9:.3f} nH, Cb = {b_start * 1e15:.1f} fF")
    start_side = math.sqrt(max(b_start - start["c_wind"], 0) / loads["tt"]["mim_ca"])
    start_side = max(start_side - loads["tt"]["mim_dw"], MIM_MIN)
    s11, loss = evaluate(start, np.array([start_side]), loads)
    print(f"start drawn as {start['outer']:.0f} um outside ({start['l_half'] * 1e9:.3f} nH) "
          f"with a {start_side:.1f} um bridge MIM: worst S11 {s11[0]:.2f} dB, "
          f"worst loss {loss[0]:.3f} dB")

    # search outer dimension and bridge side
    print("searching the outer dimension and the bridge MIM")
    sides = np.arange(args.side[0], args.side[1] + 1e-9, args.side[2])
    _, geometry, side, s11, loss = search(loads, outers, sides)
    side = round(float(side), 2)
    r_half = 2 * np.pi * F_Q * geometry["l_half"] / Q_COIL
    values = {
        "l_half": geometry["l_half"],
        "k_coil": geometry["k"],
        "q_coil": Q_COIL,
        "f_q": F_Q,
        "tc_al": TC_AL,
        "c_wind": geometry["c_wind"],
        "c_sub": geometry["c_sub"],
    }
    print(f"spiral: {TURNS} turns, {WIDTH:g} um wide, {SPACING:g} um spacing, "
          f"{geometry['outer']:.0f} um outside, {geometry['length']:.0f} um of winding")
    q_dc = 2 * np.pi * F_Q * geometry["l_half"] / geometry["r_dc_half"]
    print(f"met5 DC resistance {geometry['r_dc_half']:.2f} ohm a half, DC Q {q_dc:.1f} "
          f"against the modelled {Q_COIL:g}")
    print(f"model: worst S11 {s11:.2f} dB, worst loss {loss:.3f} dB")
    for name, value in values.items():
        print(f".param {name} = {value:.4g}")
    print(f"r_half = {r_half:.4g} ohm at {F_Q / 1e9:g} GHz and 27 C")
    print(f"bridge MIM: w = l = {side:g} um, "
          f"{mim_capacitance(side, loads['tt']) * 1e15:.1f} fF at tt")

    # check the winding loss follows temperature in ngspice
    print("checking the coil resistance against temperature")
    for name in ("ss_cold", "tt", "ss_hot"):
        corner = corners[name]
        expected = 2 * r_half * (1 + TC_AL * (corner["temp"] - 27))
        found = coil_resistance(name, corner, values)
        print(f"{name:8s} {corner['temp']:5g} C  {found:.3f} ohm, expected {expected:.3f}")
        if abs(found / expected - 1) > 0.01:
            sys.exit("ngspice does not apply the coil's temperature coefficient")

    check_all(corners, values, side)


def check_all(corners, values, side):
    """Whole-pad AC run at every corner; exits if a limit is missed."""
    print("checking the whole pad at every corner"
          + (" as written" if values is None else ""))
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(whole_pad, name, corner, values, side)
                for name, corner in corners.items()}
        checks = {name: job.result() for name, job in jobs.items()}
    print(f"{'corner':8s} {'S11 dB':>8s} {'loss dB':>8s}")
    for name, (s11, loss) in checks.items():
        print(f"{name:8s} {s11:8.2f} {loss:8.3f}")
    s11_corner, s11_worst = worst({name: value[0] for name, value in checks.items()})
    loss_corner, loss_worst = worst({name: value[1] for name, value in checks.items()})
    print(f"worst S11 {s11_worst:.2f} dB at {s11_corner}, "
          f"worst loss {loss_worst:.3f} dB at {loss_corner}")
    if s11_worst > -12 or loss_worst > 0.8:
        sys.exit("the whole pad misses the specification's S11 or loss limit")


if __name__ == "__main__":
    main()
