"""gm/ID tables for nfet_01v8 and pfet_01v8 at each signoff corner."""

import argparse
import csv
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import kit

LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0)
FINGER = 5.0
DIFF = 0.29
STEP = 0.01
FREQUENCY = 2.45e9
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}


def instance(name, device, length, drain, gate, source, body):
    area = FINGER * DIFF
    perim = 2 * (FINGER + DIFF)
    return (f"X{name} {drain} {gate} {source} {body} {device} w={FINGER} l={length} "
            f"nf=1 ad={area:.4f} as={area:.4f} pd={perim:.4f} ps={perim:.4f}")


def probe(name, device, quantity):
    return f"@m.x{name}.m{device}[{quantity}]"


def deck(kind, corner):
    device = DEVICES[kind]
    vdd = corner["vdd"]
    sign = 1 if kind == "nfet" else -1
    lines = [f"* {kind} gm/ID at {corner['name']}", kit.header(corner)]

    # sweep devices: source and body at 0, drain at vdd/2 (mirrored for pfet)
    lines.append(f"Vds d 0 {sign * vdd / 2}")
    lines.append("Vgs g 0 0")
    for index, length in enumerate(LENGTHS):
        lines.append(instance(f"s{index}", device, length, "d", "g", "0", "0"))

    # off devices: drain at vdd, gate at source, each on its own source
    # so that the terminal current counts the drain junction too
    for index, length in enumerate(LENGTHS):
        lines.append(f"Vo{index} do{index} 0 {sign * vdd}")
        lines.append(instance(f"o{index}", device, length, f"do{index}", "0", "0", "0"))

    # diode fingers: drain reverse-biased by vdd/2, each on its own source for the AC current
    for index, length in enumerate(LENGTHS):
        lines.append(f"Vj{index} dj{index} 0 dc {sign * vdd / 2} ac 1")
        lines.append(instance(f"j{index}", device, length, f"dj{index}", "0", "0", "0"))

    quantities = []
    for index in range(len(LENGTHS)):
        for quantity in ("id", "gm", "cgg"):
            quantities.append(probe(f"s{index}", device, quantity))
    for index in range(len(LENGTHS)):
        quantities.append(f"i(vo{index})")
        quantities.append(f"i(vj{index})")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(quantities),
        f"dc Vgs 0 {sign * vdd} {sign * STEP}",
        "wrdata table.txt " + " ".join(quantities),
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "wrdata junction.txt " + " ".join(
            f"imag(i(vj{index}))" for index in range(len(LENGTHS))),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", quantities


def capacitance(imaginary_current, frequency=FREQUENCY):
    """Capacitance seen by a 1 V AC source from the imaginary part of its current."""
    if frequency <= 0:
        raise ValueError("frequency must be positive")
    return abs(imaginary_current) / (2 * math.pi * frequency)


def tabulate(kind, corner, out):
    text, quantities = deck(kind, corner)
    folder = out / "runs" / f"{kind}_{corner['name']}"
    kit.ngspice(text, folder)
    rows = kit.read_wrdata(folder / "table.txt")
    if len(rows) < 10:
        raise RuntimeError(f"{folder}: sweep has {len(rows)} points")
    device = DEVICES[kind]

    sweep = []
    for row in rows:
        vgs = abs(row["v-sweep"])
        for index, length in enumerate(LENGTHS):
            current = abs(row[probe(f"s{index}", device, "id")])
            gm = abs(row[probe(f"s{index}", device, "gm")])
            cgg = abs(row[probe(f"s{index}", device, "cgg")])
            if current <= 0:
                continue
            sweep.append({
                "l_um": length, "vgs_v": round(vgs, 4),
                "id_a_per_um": current / FINGER, "gm_id": gm / current,
                "cgg_f_per_um": cgg / FINGER,
            })
    with open(out / f"{kind}_{corner['name']}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(sweep[0]))
        writer.writeheader()
        writer.writerows(sweep)

    # off-state and junction figures, read at the first sweep point (gate at source)
    first = rows[0]
    junction = kit.read_wrdata(folder / "junction.txt")[0]
    static = []
    for index, length in enumerate(LENGTHS):
        static.append({
            "l_um": length,
            "ioff_a_per_um": abs(first[f"i(vo{index})"]) / FINGER,
            "ileak_diode_a_per_um": abs(first[f"i(vj{index})"]) / FINGER,
            "cdd_f_per_finger": capacitance(junction[f"imag(i(vj{index}))"]),
            "finger_um": FINGER,
        })
    with open(out / f"{kind}_{corner['name']}_off.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(static[0]))
        writer.writeheader()
        writer.writerows(static)
    return f"{kind} {corner['name']}: {len(sweep)} points"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(kit.ROOT / "build" / "gmid"))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(kind, corner) for kind in DEVICES for corner in kit.corners().values()]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for message in pool.map(lambda job: tabulate(*job, out), jobs):
            print(message, flush=True)


if __name__ == "__main__":
    main()
