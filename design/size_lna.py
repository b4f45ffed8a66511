"""Far-port fixture sizes."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import kit

TABLE = kit.ROOT / "build" / "gmid" / "nfet_tt.csv"
WORK = kit.ROOT / "build" / "work_tcoil"

GM_ID = 12.0
CURRENT = 1e-3
# Above minimum length, so the gate loads RFO about as the far-port budget
# expects, while fT stays near seven times the carrier.
LENGTH = 0.25
FINGER = 5.0
DIFF = 0.29
COUPLING_RATIO = 10.0

# cap_mim_m3_1 at the nominal corner, fF/um^2 and um of edge bias
MIM_CA = 2.0
MIM_DW = 0.15

LOAD = 50.0
LOAD_COUNT = 8
LOAD_WIDTH = 4.0
BIAS = 10e3
BIAS_WIDTH = 1.0
PROBE_LENGTHS = (2.0, 8.0, 10.0, 40.0)
GRID = 0.01

RESISTOR = "sky130_fd_pr__res_high_po"


def read_table(path):
    """Rows of one gm/ID table at the chosen length, in rising VGS."""
    rows = kit.read_gmid(path)
    if "gm_id" not in rows[0]:
        raise ValueError(f"{path} is not a gm/ID table")
    rows = [row for row in rows if abs(row["l_um"] - LENGTH) < 1e-6]
    if not rows:
        raise ValueError(f"{path} has no rows at L = {LENGTH} um")
    return sorted(rows, key=lambda row: row["vgs_v"])


def bias_point(rows, target):
    """VGS, current density and gate capacitance where gm/ID falls to the target."""
    vgs = np.array([row["vgs_v"] for row in rows])
    gm_id = np.array([row["gm_id"] for row in rows])
    peak = int(np.argmax(gm_id))
    falling = slice(peak, None)

    # interpolate on the falling side only, where gm/ID is single-valued
    order = np.argsort(gm_id[falling])
    point = float(np.interp(target, gm_id[falling][order], vgs[falling][order]))
    density = float(np.interp(point, vgs, [row["id_a_per_um"] for row in rows]))
    cgg = float(np.interp(point, vgs, [row["cgg_f_per_um"] for row in rows]))
    return point, density, cgg


def junctions(fingers):
    """Drain and source area and perimeter of one multi-finger device, gate edges included."""
    inner = 2 * DIFF
    even = fingers % 2 == 0
    drain_strips = fingers // 2 if even else (fingers + 1) // 2
    source_strips = fingers + 1 - drain_strips
    drain_ends = 0 if even else 1
    source_ends = 2 if even else 1

    def strip_sum(strips, ends):
        area = (strips - ends) * FINGER * inner + ends * FINGER * DIFF
        perim = (strips - ends) * 2 * (FINGER + inner) + ends * 2 * (FINGER + DIFF)
        return area, perim

    drain_area, drain_perim = strip_sum(drain_strips, drain_ends)
    source_area, source_perim = strip_sum(source_strips, source_ends)
    return drain_area, source_area, drain_perim, source_perim


def resistor_deck(corner, cases, device=None):
    lines = [f"* far-port resistors at {corner['name']}", kit.header(corner)]
    for index, (width, length) in enumerate(cases):
        lines.append(f"V{index} r{index} 0 1")
        lines.append(f"X{index} r{index} 0 0 {RESISTOR} w={width} l={length}")
    if device:
        lines += device
    saves = " ".join(f"i(v{index})" for index in range(len(cases)))
    probes = ""
    if device:
        saves += " @m.xlna.msky130_fd_pr__nfet_01v8[id] @m.xlna.msky130_fd_pr__nfet_01v8[gm]"
        probes = " @m.xlna.msky130_fd_pr__nfet_01v8[id] @m.xlna.msky130_fd_pr__nfet_01v8[gm]"
    lines += [
        ".control", "set num_threads=1", f"save {saves}", "op",
        f"print {' '.join(f'i(v{index})' for index in range(len(cases)))}{probes}",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_lines(width, fingers, vgs, drain_area, source_area, drain_perim, source_perim):
    return [
        f"Vg g 0 {vgs:.4f}",
        "Vd d 0 {vdd/2}",
        f"Xlna d g 0 0 sky130_fd_pr__nfet_01v8 w={width} l={LENGTH} nf={fingers} "
        f"ad={drain_area:.2f} as={source_area:.2f} pd={drain_perim:.2f} ps={source_perim:.2f}",
    ]


def length_for(target, probe, width):
    """Length that gives the target resistance, from two probe lengths (R is linear in l)."""
    (short, r_short), (long, r_long) = probe
    slope = (r_long - r_short) / (long - short)
    return math.ceil((short + (target - r_short) / slope) / GRID) * GRID


def main():
    corners = kit.corners()
    typical = corners["tt"]

    # bias point from the table
    print(f"reading {TABLE.relative_to(kit.ROOT)} at L = {LENGTH} um")
    vgs, density, cgg_per_um = bias_point(read_table(TABLE), GM_ID)
    fingers = round(CURRENT / density / FINGER)
    width = fingers * FINGER
    cgg = cgg_per_um * width
    geometry = junctions(fingers)
    print(f"gm/ID {GM_ID} at VGS = {vgs:.3f} V, {density * 1e6:.2f} uA/um")
    print(f"W = {width:.0f} um ({fingers} fingers of {FINGER} um), L = {LENGTH} um")
    print(f"ad={geometry[0]:.2f} as={geometry[1]:.2f} pd={geometry[2]:.2f} ps={geometry[3]:.2f}")
    print(f"expected gate capacitance {cgg * 1e15:.0f} fF, "
          f"fT {GM_ID * CURRENT / (2 * math.pi * cgg) / 1e9:.1f} GHz")

    # coupling capacitor
    side = math.sqrt(COUPLING_RATIO * cgg * 1e15 / MIM_CA) - MIM_DW
    side = math.ceil(side)
    coupling = MIM_CA * (side + MIM_DW) ** 2
    share = coupling / (coupling + cgg * 1e15)
    print(f"coupling MIM w = l = {side} um, {coupling:.0f} fF, gate sees {share:.1%} of RFO")

    # resistor lengths from two probe lengths each
    cases = [(LOAD_WIDTH, PROBE_LENGTHS[0]), (LOAD_WIDTH, PROBE_LENGTHS[1]),
             (BIAS_WIDTH, PROBE_LENGTHS[2]), (BIAS_WIDTH, PROBE_LENGTHS[3])]
    print("running the resistor probes and the device at tt")
    text = kit.ngspice(
        resistor_deck(typical, cases, device_lines(width, fingers, vgs, *geometry)),
        WORK / "size_lna_probe")
    names = [f"i(v{index})" for index in range(len(cases))]
    probe = "@m.xlna.msky130_fd_pr__nfet_01v8"
    values = kit.figures(text, names + [f"{probe}[id]", f"{probe}[gm]"])
    ohms = [-1.0 / values[name] for name in names]
    load_length = length_for(LOAD * LOAD_COUNT, list(zip(PROBE_LENGTHS[:2], ohms[:2])), LOAD_WIDTH)
    bias_length = length_for(BIAS, list(zip(PROBE_LENGTHS[2:], ohms[2:])), BIAS_WIDTH)
    drain = values[f"{probe}[id]"]
    print(f"device at tt, VDS vdd/2: ID = {drain * 1e3:.3f} mA, "
          f"gm/ID = {values[f'{probe}[gm]'] / drain:.2f}")
    print(f"load: {LOAD_COUNT} x res_high_po w={LOAD_WIDTH} l={load_length:.2f}")
    print(f"bias: res_high_po w={BIAS_WIDTH} l={bias_length:.2f}")

    # check the bank and the bias resistor at every corner
    final = [(LOAD_WIDTH, load_length), (BIAS_WIDTH, bias_length)]

    device = device_lines(width, fingers, vgs, *geometry)

    def check(name):
        output = kit.ngspice(resistor_deck(corners[name], final, device),
                             WORK / f"size_lna_{name}")
        found = kit.figures(output, ["i(v0)", "i(v1)", f"{probe}[id]", f"{probe}[gm]"])
        drain = found[f"{probe}[id]"]
        return (name, -1.0 / found["i(v0)"] / LOAD_COUNT, -1.0 / found["i(v1)"],
                drain, found[f"{probe}[gm]"] / drain)

    print("checking the resistors and the device at every corner, VDS = vdd/2")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(check, corners))
    print(f"{'corner':8s} {'load ohm':>9s} {'bias kohm':>10s} {'ID mA':>7s} {'gm/ID':>6s}")
    for name, load, bias, drain, gm_id in results:
        print(f"{name:8s} {load:9.2f} {bias / 1e3:10.2f} {drain * 1e3:7.3f} {gm_id:6.2f}")
    typical_load = {row[0]: row[1] for row in results}["tt"]
    if abs(typical_load - LOAD) > 0.5:
        sys.exit(f"load bank is {typical_load:.2f} ohm at tt, not {LOAD}")
    print(f".param vbias_lna = {vgs:.3f}")


if __name__ == "__main__":
    main()
