"""esd_dual diode sizing."""

import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import esd_netlist
import kit

WORK = kit.ROOT / "build" / "work_esd"
GMID = kit.ROOT / "build" / "gmid"
BENCH = kit.ROOT / "benches" / "esd_dc.sp"

PULSE = 1.5
TARGET = {"pfet": 1.5, "nfet": 2.0}
LEAK_SHARE = 50e-9
CAP_TOLERANCE = 0.05
IJTHSFWD = 0.1
WIDTHS = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0)
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0)
FREQUENCY = 2.45e9
BOLTZMANN_OVER_Q = 8.617333e-5

# Kit subcircuit drain sheet resistance rsh = A*nf/w + B, applied over nrd = 0.14/w
SHEET = {"pfet": (361.0, 1489.0), "nfet": (89.1, 443.5)}
BODY = 31.25

# Fit njs and Is per finger width from one-instance DC sweeps rather than from the
# model cards. The drain strip is fixed, so area and perimeter both follow w and a
# per-area and per-perimeter split would be ill-conditioned.
SWEEP_DECADES = (-5.0, -1.3, 0.02)
FIT_CURRENTS = (1e-5, 0.05)


def drain_resistance(kind, width):
    a, b = SHEET[kind]
    return (a / width + b) * 0.14 / width


def fit_diode(currents, voltages, temperature_c):
    """Least-squares fit of V = m ln(I/Is) + I R; returns njs, Is, R and the worst residual."""
    currents = np.asarray(currents, dtype=float)
    voltages = np.asarray(voltages, dtype=float)
    if currents.size < 5 or np.any(currents <= 0) or not np.all(np.isfinite(voltages)):
        raise ValueError("diode sweep needs at least 5 points of positive current")
    basis = np.column_stack([np.log(currents), np.ones_like(currents), currents])
    (slope, offset, resistance), *_ = np.linalg.lstsq(basis, voltages, rcond=None)
    if slope <= 0:
        raise ValueError("diode sweep does not rise with current")
    residual = np.max(np.abs(basis @ np.array([slope, offset, resistance]) - voltages))
    thermal = BOLTZMANN_OVER_Q * (temperature_c + 273.15)
    return {"njs": slope / thermal, "is": math.exp(-offset / slope),
            "r": resistance, "residual": residual, "vt": thermal}


def diode_drop(fit, fingers, current=PULSE):
    """Junction drop of `fingers` alike instances sharing `current`."""
    share = current / fingers
    return fit["njs"] * fit["vt"] * math.log(share / fit["is"]) + share * fit["r"]


def worst(values):
    """Corner name and value of the largest entry."""
    if not values:
        raise ValueError("no corners to compare")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def char_deck(corner):
    vdd = corner["vdd"]
    start, stop, step = SWEEP_DECADES
    lines = [f"* esd_dual finger characterisation at {corner['name']}", kit.header(corner)]

    # sweep the forward junctions with each gate on its drain to keep the channel off
    lines.append(f"Vdecade x 0 {start}")
    saves = ["v(x)"]
    for kind in ("pfet", "nfet"):
        for index, width in enumerate(WIDTHS):
            node = f"f{kind[0]}{index}"
            if kind == "pfet":
                lines.append(f"B{node} 0 {node} I=pow(10, v(x))")
            else:
                lines.append(f"B{node} {node} 0 I=pow(10, v(x))")
            lines.append(esd_netlist.instance(node, kind, node, node, "0", "0", width, 0.5))
            saves.append(f"v({node})")

    # bias fingers in reverse at VCM for capacitance and leakage
    currents = []
    leaks = []
    for kind in ("pfet", "nfet"):
        sign = -1 if kind == "pfet" else 1
        for index, width in enumerate(WIDTHS):
            for step_index, length in enumerate(LENGTHS):
                node = f"c{kind[0]}{index}_{step_index}"
                lines.append(f"V{node} {node} 0 dc {sign * vdd / 2} ac 1")
                lines.append(esd_netlist.instance(node, kind, node, "0", "0", "0", width, length))
                currents.append(f"imag(i(v{node}))")
                leaks.append(f"i(v{node})")

    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc Vdecade {start} {stop} {step}",
        "wrdata forward.txt " + " ".join(saves),
        "op",
        "wrdata leakage.txt " + " ".join(leaks),
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "wrdata junction.txt " + " ".join(currents),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def characterise(corner):
    """Fit njs, Is and R of one finger of each width, and read its capacitance and leakage."""
    folder = WORK / f"char_{corner['name']}"
    kit.ngspice(char_deck(corner), folder)
    forward = kit.read_wrdata(folder / "forward.txt")
    junction = kit.read_wrdata(folder / "junction.txt")[0]
    leakage = kit.read_wrdata(folder / "leakage.txt")[0]
    currents = np.array([10 ** row["v(x)"] for row in forward])
    keep = (currents >= FIT_CURRENTS[0]) & (currents <= FIT_CURRENTS[1])
    result = {}
    for kind in ("pfet", "nfet"):
        sign = 1 if kind == "pfet" else -1
        for index, width in enumerate(WIDTHS):
            node = f"f{kind[0]}{index}"
            voltages = np.array([sign * row[f"v({node})"] for row in forward])
            fit = fit_diode(currents[keep], voltages[keep], corner["temp"])
            fit["cap"] = {}
            fit["leak"] = {}
            for step_index, length in enumerate(LENGTHS):
                source = f"vc{kind[0]}{index}_{step_index}"
                fit["cap"][length] = abs(junction[f"imag(i({source}))"]) / (2 * math.pi * FREQUENCY)
                fit["leak"][length] = abs(leakage[f"i({source})"])
            result[(kind, width)] = fit
    print(f"characterised {corner['name']}", flush=True)
    return corner["name"], result


def leakage_table(kind, corner_name):
    with open(GMID / f"{kind}_{corner_name}_off.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{kind}_{corner_name}_off.csv is empty")
    return {float(row["l_um"]): row for row in rows}


def size(kind, fits, corners):
    """Smallest capacitance at tt that meets the pulse at every corner, for each width."""
    options = []
    for width in WIDTHS:
        fingers = max(16, math.ceil(PULSE / IJTHSFWD))
        while fingers < 4000:
            drops = {name: diode_drop(fits[name][(kind, width)], fingers) for name in corners}
            if worst(drops)[1] <= TARGET[kind]:
                break
            fingers += 1

        # pick the shortest length whose ff_hot leakage stays inside its share
        length = LENGTHS[-1]
        for candidate in LENGTHS:
            if fingers * fits["ff_hot"][(kind, width)]["leak"][candidate] <= LEAK_SHARE:
                length = candidate
                break
        capacitance = fingers * fits["tt"][(kind, width)]["cap"][length]
        options.append({"w": width, "fingers": fingers, "l": length,
                        "drops": drops, "cap": capacitance})
    least = min(option["cap"] for option in options)
    near = [option for option in options if option["cap"] <= (1 + CAP_TOLERANCE) * least]
    return min(near, key=lambda option: option["fingers"]), options


def reason(kind, choice, fits):
    rail = "VDD" if kind == "pfet" else "VSS"
    name, drop = worst(choice["drops"])
    fit = fits[name][(kind, choice["w"])]
    return (f"Drain junction to {rail} carries the {PULSE} A pulse: {choice['fingers']} fingers "
            f"drop {drop:.3f} V at {name}\n"
            f"(njs {fit['njs']:.3f}, Is {fit['is']:.2e} A, {fit['r']:.1f} ohm a finger), "
            f"limit {TARGET[kind]} V.\n"
            f"w={choice['w']:g} needs the fewest fingers of the widths within "
            f"{CAP_TOLERANCE:.0%} of the least tap capacitance.\n"
            f"l={choice['l']:g} is the shortest length that holds the ff_hot leakage "
            f"under {LEAK_SHARE * 1e9:.0f} nA.")


def bench_copy(corner):
    text = BENCH.read_text()
    title, rest = text.split("\n", 1)
    rest = re.sub(r"^\.include (?!/)(\S+)", lambda match: f".include {kit.ROOT / match.group(1)}",
                  rest, flags=re.MULTILINE)
    return f"{title}\n{kit.header(corner)}{rest}"


def tap_deck(corner):
    vdd = corner["vdd"]
    return "\n".join([
        f"* esd_dual tap capacitance and leakage at {corner['name']}",
        kit.header(corner),
        f".include {esd_netlist.NETLIST}",
        "xesd CT VDD VSS esd_dual",
        f"Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        f"Vct CT 0 dc {vdd / 2} ac 1",
        ".control",
        "set num_threads=1",
        "op",
        "let pfet_leak = -i(vdd) * 1e9",
        "let nfet_leak = i(vss) * 1e9",
        "let pad_leak = abs(i(vct)) * 1e9",
        "echo pfet_leak_na = $&pfet_leak",
        "echo nfet_leak_na = $&nfet_leak",
        "echo pad_leak_na = $&pad_leak",
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        f"let pfet_cap = abs(imag(i(vdd))) / (2 * pi * {FREQUENCY}) * 1e15",
        f"let nfet_cap = abs(imag(i(vss))) / (2 * pi * {FREQUENCY}) * 1e15",
        f"let tap_cap = abs(imag(i(vct))) / (2 * pi * {FREQUENCY}) * 1e15",
        "echo pfet_cap_ff = $&pfet_cap",
        "echo nfet_cap_ff = $&nfet_cap",
        "echo tap_cap_ff = $&tap_cap",
        ".endc",
        ".end",
    ]) + "\n"


def verify(corner):
    name = corner["name"]
    dc = kit.ngspice(bench_copy(corner), WORK / f"dc_{name}")
    tap = kit.ngspice(tap_deck(corner), WORK / f"tap_{name}")
    figures = kit.figures(dc, ["pdiode_drop_v", "ndiode_drop_v"])
    figures.update(kit.figures(tap, ["pfet_leak_na", "nfet_leak_na", "pad_leak_na",
                                      "pfet_cap_ff", "nfet_cap_ff", "tap_cap_ff"]))
    print(f"simulated {name}", flush=True)
    return name, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help="write ip/esd_dual.sp")
    parser.add_argument("--out", help="write the netlist here instead, leaving ip/esd_dual.sp")
    parser.add_argument("--verify", action="store_true",
                        help="simulate ip/esd_dual.sp at every corner")
    parser.add_argument("--options", action="store_true", help="print every width tried")
    args = parser.parse_args()
    corners = kit.corners()

    # characterise one finger of each width at every corner
    with ThreadPoolExecutor(max_workers=2) as pool:
        fits = dict(pool.map(characterise, corners.values()))

    # print the fitted junction parameters
    print("\ncorner   device  w_um  njs    Is_A      R_ohm  R_card  fit_mV  C_fF   C_gmid  "
          "leak_pA  leak_gmid")
    for name, corner in corners.items():
        for kind in ("pfet", "nfet"):
            for width in (min(WIDTHS), 5.0):
                fit = fits[name][(kind, width)]
                card = drain_resistance(kind, width) + BODY
                cap = fit["cap"][0.25] * 1e15
                leak = fit["leak"][0.25] * 1e12
                table = leakage_table(kind, name)[0.25]
                gmid = "      -          -"
                if width == 5.0:
                    gmid = (f"{float(table['cdd_f_per_finger']) * 1e15:6.2f}  "
                            f"{float(table['ileak_diode_a_per_um']) * width * 1e12:9.3f}")
                print(f"{name:8} {kind:6} {width:5.2f} {fit['njs']:.3f}  {fit['is']:.2e}  "
                      f"{fit['r']:6.1f} {card:6.1f}  {fit['residual'] * 1e3:6.2f}  "
                      f"{cap:5.2f}  {gmid[:6]}  {leak:7.3f}  {gmid[8:]}")

    # size each diode
    sizes = {}
    for kind in ("pfet", "nfet"):
        choice, options = size(kind, fits, corners)
        if args.options:
            print(f"\n{kind} options (fingers, w, l, worst drop, tap capacitance at tt)")
            for option in options:
                print(f"  {option['fingers']:5d} x {option['w']:4g} um l={option['l']:.2f}  "
                      f"{worst(option['drops'])[1]:.3f} V  {option['cap'] * 1e15:6.1f} fF")
        choice["reason"] = reason(kind, choice, fits)
        sizes[kind] = choice

    # print the sizes and the predictions per corner
    print()
    for kind in ("pfet", "nfet"):
        choice = sizes[kind]
        print(f"{kind}: {choice['fingers']} fingers, w={choice['w']:g} um, l={choice['l']:g} um, "
              f"total {choice['fingers'] * choice['w']:.0f} um")
    print("\ncorner   pdrop_V  ndrop_V  Cp_fF   Cn_fF   Ctap_fF  Ip_nA   In_nA   |In-Ip|_nA")
    for name in corners:
        row = {}
        for kind in ("pfet", "nfet"):
            choice = sizes[kind]
            fit = fits[name][(kind, choice["w"])]
            row[kind] = {
                "drop": diode_drop(fit, choice["fingers"]),
                "cap": choice["fingers"] * fit["cap"][choice["l"]] * 1e15,
                "leak": choice["fingers"] * fit["leak"][choice["l"]] * 1e9,
            }
        print(f"{name:8} {row['pfet']['drop']:7.3f}  {row['nfet']['drop']:7.3f}  "
              f"{row['pfet']['cap']:6.1f}  {row['nfet']['cap']:6.1f}  "
              f"{row['pfet']['cap'] + row['nfet']['cap']:7.1f}  {row['pfet']['leak']:6.2f}  "
              f"{row['nfet']['leak']:6.2f}  {abs(row['nfet']['leak'] - row['pfet']['leak']):6.2f}")

    # write the netlist from these sizes
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        path = esd_netlist.write(sizes, args.out,
                                 source="design/size_esd.py through design/esd_netlist.py")
        print(f"\nwrote {path}")
    if args.write:
        path = esd_netlist.write(sizes, source="design/size_esd.py through design/esd_netlist.py")
        print(f"\nwrote {path}")
    carried = esd_netlist.read() if esd_netlist.NETLIST.exists() else {}
    for kind in ("pfet", "nfet"):
        wanted = {key: sizes[kind][key] for key in ("fingers", "w", "l")}
        if carried.get(kind) != wanted:
            print(f"ip/esd_dual.sp carries {carried.get(kind)} for the {kind}, sizing gives "
                  f"{wanted}: rerun with --write", file=sys.stderr)
            if args.verify:
                raise SystemExit(1)
    stated = re.search(r"carries (\d+) pfet and (\d+) nfet", BENCH.read_text())
    counts = (sizes["pfet"]["fingers"], sizes["nfet"]["fingers"])
    if not stated or tuple(map(int, stated.groups())) != counts:
        print(f"benches/esd_dc.sp does not state {counts[0]} pfet and {counts[1]} nfet "
              f"instances in its comment", file=sys.stderr)

    # simulate the written netlist at every corner
    if args.verify:
        with ThreadPoolExecutor(max_workers=1) as pool:
            results = dict(pool.map(verify, corners.values()))
        print("\ncorner   pdiode_V  ndiode_V  Cp_fF   Cn_fF   Ctap_fF  Ip_nA    In_nA    pad_nA")
        for name, figures in results.items():
            print(f"{name:8} {figures['pdiode_drop_v']:8.3f}  {figures['ndiode_drop_v']:8.3f}  "
                  f"{figures['pfet_cap_ff']:6.1f}  {figures['nfet_cap_ff']:6.1f}  "
                  f"{figures['tap_cap_ff']:7.1f}  {figures['pfet_leak_na']:7.2f}  "
                  f"{figures['nfet_leak_na']:7.2f}  {figures['pad_leak_na']:7.2f}")


if __name__ == "__main__":
    main()
