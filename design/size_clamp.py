"""Sizes and corner runs for the rc_clamp rail clamp."""

import argparse
import re
from concurrent.futures import ThreadPoolExecutor

import kit

NETLIST = kit.ROOT / "ip" / "rc_clamp.sp"
GMID = kit.ROOT / "build" / "gmid"
WORK = kit.ROOT / "build" / "work_clamp"

# clamp targets
CLAMP_WIDTH = 3000.0
CLAMP_LENGTH = 0.15
PULSE_CURRENT = 1.5
HOLD_LIMIT = 2.1
IDLE_LIMIT_UA = 2.0
RAMP_LIMIT_MA = 1.0
RAMP_TARGET_MA = 0.5
RAMP_VDD = 1.98
ON_TIME_LIMIT_NS = 200.0
SEEDS = range(1, 21)

# timer passives as the kit models them
SHEET_NOMINAL = 325.0
SHEET_SHIFT = {"high": 45.0, "low": -48.0}
HEAD_OHM_UM = 345.8312
HEAD_SHIFT = {"high": 0.125, "low": -0.125}
RES_TC1 = 0.514e-3
RES_TC2 = 0.122e-5
RES_TNOM = 30.0
MIM_DENSITY = 2.0e-15
MIM_SHIFT = {"high": 0.23e-15, "low": -0.22e-15}
MIM_GROW = 0.15
MIM_GROW_SHIFT = {"high": 0.095, "low": -0.095}

# the ff crossing with the slow passives, for the ramp only
FF_SLOW_RC = {"name": "ff_hot_rchigh", "process": "ff", "vdd": 1.98, "temp": 125,
              "res": "high", "cap": "high"}


def devices():
    """Instances of ip/rc_clamp.sp as dictionaries of their parameters."""
    found = []
    for line in NETLIST.read_text().splitlines():
        line = line.split("$")[0]
        if not line.lower().startswith("x"):
            continue
        fields = line.split()
        params = dict(re.findall(r"(\w+)=([\d.]+)", line))
        model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
        pins = fields[1:fields.index(model)]
        found.append({"name": fields[0], "model": model, "pins": pins,
                      **{key: float(value) for key, value in params.items()}})
    if not found:
        raise SystemExit(f"no instances in {NETLIST}")
    return found


def passive_rc(corner, resistors, capacitor):
    """Timer R, C and RC at one corner from the kit's sheet values."""
    res = corner.get("res")
    cap = corner.get("cap")
    delta = corner["temp"] - RES_TNOM
    sheet = (SHEET_NOMINAL + SHEET_SHIFT.get(res, 0.0)) * (1 + RES_TC1 * delta + RES_TC2 * delta ** 2)
    head = HEAD_OHM_UM * (1 + HEAD_SHIFT.get(res, 0.0))
    total = 0.0
    for part in resistors:
        width = part["w"] - 0.001
        total += sheet * (part["l"] + 0.247) / width + head / (width + 0.1558)
    grow = MIM_GROW + MIM_GROW_SHIFT.get(cap, 0.0)
    farads = (MIM_DENSITY + MIM_SHIFT.get(cap, 0.0)) * (capacitor["w"] + grow) * (capacitor["l"] + grow)
    return total, farads, total * farads


def diffusion_area(width, fingers, strip=0.29):
    """Drain and source area and perimeter for even fingers with shared strips."""
    if fingers < 1 or (fingers > 1 and fingers % 2):
        raise ValueError(f"{fingers} fingers: one or an even count")
    finger = width / fingers
    drains, sources = (1, 1) if fingers == 1 else (fingers // 2, fingers // 2 + 1)
    return (drains * finger * strip, sources * finger * strip,
            drains * 2 * (finger + strip), sources * 2 * (finger + strip))


def table_value(rows, length, vgs, column):
    for row in rows:
        if abs(row["l_um"] - length) < 1e-6 and abs(row["vgs_v"] - vgs) < 1e-6:
            return row[column]
    raise KeyError(f"no row at l={length} vgs={vgs}")


def print_sizes():
    parts = devices()
    corners = kit.corners()
    typical = corners["tt"]

    # check diffusion of every MOS
    for part in parts:
        if "fet" not in part["model"]:
            continue
        expected = diffusion_area(part["w"], int(part["nf"]))
        given = (part["ad"], part["as"], part["pd"], part["ps"])
        if any(abs(a - b) > 0.01 for a, b in zip(expected, given)):
            raise SystemExit(f"{part['name']}: ad/as/pd/ps {given} differ from {expected}")

    # clamp width and length
    clamp = [part for part in parts if part["name"].startswith("xm")]
    width = sum(part["w"] for part in clamp)
    length = clamp[0]["l"]
    off = kit.read_gmid(GMID / "nfet_tt_off.csv")
    print("clamp off-current at tt, per length:", flush=True)
    for row in off:
        print(f"  l={row['l_um']:.2f} um  ioff={row['ioff_a_per_um'] * 1e12:7.3f} pA/um"
              f"  x {width:.0f} um = {row['ioff_a_per_um'] * width * 1e9:7.2f} nA")
    chosen = next(row for row in off if abs(row["l_um"] - length) < 1e-6)
    nfet = kit.read_gmid(GMID / "nfet_tt.csv")
    gate_cap = table_value(nfet, length, typical["vdd"], "cgg_f_per_um") * width
    print(f"clamp: {len(clamp)} x w={clamp[0]['w']:.0f} nf={clamp[0]['nf']:.0f} l={length}"
          f" = {width:.0f} um, ioff {chosen['ioff_a_per_um'] * width * 1e9:.2f} nA,"
          f" gate {gate_cap * 1e12:.2f} pF at tt")

    # inverter taper
    pfet = kit.read_gmid(GMID / "pfet_tt.csv")
    load = gate_cap
    for stage in ("3", "2", "1"):
        n = next(part for part in parts if part["name"] == "xn" + stage)
        p = next(part for part in parts if part["name"] == "xp" + stage)
        drive = (table_value(nfet, n["l"], typical["vdd"], "id_a_per_um") * n["w"],
                 table_value(pfet, p["l"], typical["vdd"], "id_a_per_um") * p["w"])
        cin = (table_value(nfet, n["l"], typical["vdd"], "cgg_f_per_um") * n["w"]
               + table_value(pfet, p["l"], typical["vdd"], "cgg_f_per_um") * p["w"])
        print(f"inverter {stage}: n {n['w']:g}/{n['l']:g} p {p['w']:g}/{p['l']:g},"
              f" pull-down {drive[0] * 1e3:.2f} mA, pull-up {drive[1] * 1e3:.2f} mA,"
              f" load {load * 1e15:.0f} fF, input {cin * 1e15:.1f} fF,"
              f" fanout {load / cin:.1f}, n/p drive {drive[0] / drive[1]:.2f}")
        load = cin

    # timer passives
    resistors = [part for part in parts if "res_high_po" in part["model"]]
    capacitor = next(part for part in parts if "cap_mim" in part["model"])
    squares = sum((part["l"] + 0.247) / (part["w"] - 0.001) for part in resistors)
    print(f"timer R: {len(resistors)} x res_high_po w={resistors[0]['w']:g} l={resistors[0]['l']:g},"
          f" {squares:.0f} squares")
    print(f"timer C: cap_mim_m3_1 {capacitor['w']:g} x {capacitor['l']:g} um,"
          f" {capacitor['w'] * capacitor['l']:.0f} um^2")
    print(f"{'corner':14s} {'R kohm':>8s} {'C pF':>7s} {'RC us':>7s}")
    for corner in list(corners.values()) + [FF_SLOW_RC]:
        ohms, farads, rc = passive_rc(corner, resistors, capacitor)
        print(f"{corner['name']:14s} {ohms / 1e3:8.1f} {farads * 1e12:7.3f} {rc * 1e6:7.3f}")


def deck(title, corner, body, control, extra=""):
    return "\n".join([
        f"* rc_clamp {title}",
        kit.header(corner) + extra,
        f".include {NETLIST}",
        "xdut vdd 0 rc_clamp",
        body,
        ".control",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
    ]) + "\n"


def clamp_current():
    """Sum of the clamp instances' drain currents, for save and meas."""
    names = [part["name"] for part in devices() if part["name"].startswith("xm")]
    probes = [f"@m.xdut.{name}.msky130_fd_pr__nfet_01v8[id]" for name in names]
    return probes, "(" + "+".join(probes) + ")"


def run(name, text, wanted):
    folder = WORK / name
    output = kit.ngspice(text, folder)
    failed = [line for line in output.splitlines() if "failed" in line.lower()]
    try:
        values = kit.figures(output, wanted)
    except ValueError as error:
        raise RuntimeError(f"{folder}: {error}") from None
    if failed:
        raise RuntimeError(f"{folder}: {failed}")
    return values


def pulse(corner):
    """Clamp alone under the 1.5 A, 100 ns pulse, 2 ns rise, from 0."""
    body = f"Ipulse 0 vdd pwl(0 0 2n {PULSE_CURRENT} 102n {PULSE_CURRENT} 104n 0)"
    control = "\n".join([
        "save v(vdd) v(xdut.gate)",
        "tran 20p 110n",
        "meas tran overshoot max v(vdd) from=0 to=2n",
        "meas tran vdd_hold max v(vdd) from=2n to=102n",
        "meas tran t_on when v(xdut.gate)=1 rise=1",
        "let drive = v(vdd) - v(xdut.gate)",
        "meas tran gate_drop max drive from=2n to=100n",
    ])
    values = run(f"pulse_{corner['name']}", deck("pulse", corner, body, control),
                 ["overshoot", "vdd_hold", "t_on", "gate_drop"])
    print(f"  pulse {corner['name']}: VDD {values['vdd_hold']:.3f} V at {PULSE_CURRENT} A,"
          f" {values['overshoot']:.3f} V before the trigger responds,"
          f" gate at 1 V after {values['t_on'] * 1e9:.2f} ns,"
          f" gate below VDD by at most {values['gate_drop']:.3f} V", flush=True)
    return values


def hold(corner):
    """VDD stepped to the corner supply in 2 ns; the timer keeps the gate high."""
    vdd = corner["vdd"]
    body = f"Vstep vdd 0 pwl(0 0 2n {vdd})"
    control = "\n".join([
        "save v(vdd) v(xdut.gate) v(xdut.timer)",
        "tran 0.5n 1.5u",
        f"meas tran t_off when v(xdut.gate)={vdd / 2} fall=1",
        f"meas tran t_rc when v(xdut.timer)={vdd * 0.6321} rise=1",
    ])
    values = run(f"hold_{corner['name']}", deck("hold", corner, body, control), ["t_off", "t_rc"])
    print(f"  hold {corner['name']}: clamp on {values['t_off'] * 1e9:.0f} ns,"
          f" timer RC {values['t_rc'] * 1e6:.3f} us", flush=True)
    return values


def ramp(corner, seed=None, label=None):
    """10 us supply ramp to 1.98 V, held 10 us; the clamp must stay off."""
    probes, total = clamp_current()
    extra = ""
    if seed is not None:
        extra = f".param MC_MM_SWITCH=1\n.option seed={seed}\n"
    body = f"Vramp vdd 0 pwl(0 0 10u {RAMP_VDD} 20u {RAMP_VDD})"
    control = "\n".join([
        "save v(vdd) v(xdut.gate) i(vramp) " + " ".join(probes),
        "tran 10n 20u",
        f"let iclamp = {total}",
        "meas tran clamp_peak max iclamp from=0 to=20u",
        "let isupply = -i(vramp)",
        "meas tran supply_peak max isupply from=0 to=20u",
        "meas tran gate_peak max v(xdut.gate) from=0 to=20u",
        "let excess = v(xdut.gate) - 0.5*v(vdd)",
        "meas tran excess_peak max excess from=10n to=10u",
        "if excess_peak > 0",
        "  meas tran v_cross find v(vdd) when excess=0 fall=last",
        "else",
        "  let v_cross = 0",
        "  print v_cross",
        "end",
    ])
    name = label or f"ramp_{corner['name']}"
    values = run(name, deck("ramp", corner, body, control, extra),
                 ["clamp_peak", "supply_peak", "v_cross"])
    print(f"  {name}: clamp peak {values['clamp_peak'] * 1e6:.3f} uA,"
          f" supply peak {values['supply_peak'] * 1e6:.3f} uA,"
          f" gate peak {values['gate_peak']:.3f} V,"
          f" gate below VDD/2 from VDD = {values['v_cross']:.3f} V", flush=True)
    return values


def threshold(corner):
    """Supply at which the clamp, gate forced to VDD, draws the ramp target."""
    probes, total = clamp_current()
    body = "Vsweep vdd 0 0\nEgate xdut.gate 0 vdd 0 1"
    target = RAMP_TARGET_MA * 1e-3
    control = "\n".join([
        "save v(vdd) " + " ".join(probes),
        "dc Vsweep 0 1 0.002",
        f"let iclamp = {total}",
        f"meas dc v_target when iclamp={target} rise=1",
    ])
    values = run(f"threshold_{corner['name']}", deck("threshold", corner, body, control),
                 ["v_target"])
    print(f"  threshold {corner['name']}: clamp draws {RAMP_TARGET_MA} mA at"
          f" VDD = gate = {values['v_target']:.3f} V", flush=True)
    return values


def idle(corner):
    """Settled supply current with VDD up, read from a transient."""
    vdd = corner["vdd"]
    body = f"Vidle vdd 0 pwl(0 0 10u {vdd})"
    control = "\n".join([
        "save i(vidle)",
        "tran 20n 60u",
        "meas tran idd avg i(vidle) from=50u to=60u",
    ])
    values = run(f"idle_{corner['name']}", deck("idle", corner, body, control), ["idd"])
    values["idd"] = -values["idd"]
    print(f"  idle {corner['name']}: IDD {values['idd'] * 1e6:.4f} uA", flush=True)
    return values


def verdicts(results):
    """Budgets missed by a set of runs keyed by (kind, corner or seed)."""
    failures = []
    for (kind, key), values in results.items():
        if kind == "pulse" and values["vdd_hold"] > HOLD_LIMIT:
            failures.append(f"{key}: VDD {values['vdd_hold']:.3f} V over {HOLD_LIMIT} V at {PULSE_CURRENT} A")
        if kind == "hold" and key == "ff_cold" and values["t_off"] * 1e9 < ON_TIME_LIMIT_NS:
            failures.append(f"{key}: on for {values['t_off'] * 1e9:.0f} ns, under {ON_TIME_LIMIT_NS:.0f} ns")
        if kind in ("ramp", "mismatch") and values["clamp_peak"] * 1e3 > RAMP_LIMIT_MA:
            failures.append(f"{kind} {key}: clamp peak {values['clamp_peak'] * 1e3:.3f} mA")
        if kind == "idle" and key == "tt" and values["idd"] * 1e6 > IDLE_LIMIT_UA:
            failures.append(f"{key}: IDD {values['idd'] * 1e6:.3f} uA")
    for (kind, key), values in results.items():
        if kind == "ramp" and ("threshold", key) in results:
            if values["v_cross"] >= results[("threshold", key)]["v_target"]:
                failures.append(f"{key}: crossover {values['v_cross']:.3f} V not below"
                                f" {results[('threshold', key)]['v_target']:.3f} V")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes-only", action="store_true")
    parser.add_argument("--corner", action="append", help="limit the runs to these corners")
    parser.add_argument("--no-mismatch", action="store_true")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    print_sizes()
    if args.sizes_only:
        return

    # collect corner runs
    corners = kit.corners()
    names = [name for name in args.corner or corners if name in corners]
    jobs = []
    for name in names:
        corner = corners[name]
        jobs += [("pulse", name, pulse, (corner,)), ("hold", name, hold, (corner,)),
                 ("ramp", name, ramp, (corner,)), ("idle", name, idle, (corner,))]
        if corner["temp"] == 125:
            jobs.append(("threshold", name, threshold, (corner,)))
    if args.corner is None or FF_SLOW_RC["name"] in args.corner:
        jobs += [("ramp", FF_SLOW_RC["name"], ramp, (FF_SLOW_RC,)),
                 ("threshold", FF_SLOW_RC["name"], threshold, (FF_SLOW_RC,)),
                 ("hold", FF_SLOW_RC["name"], hold, (FF_SLOW_RC,))]
    if not args.no_mismatch:
        for seed in SEEDS:
            jobs.append(("mismatch", seed, ramp, (corners["tt"], seed, f"ramp_tt_seed{seed:02d}")))

    # run two at a time
    print(f"running {len(jobs)} simulations, {args.jobs} at once", flush=True)
    results = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {(kind, key): pool.submit(function, *arguments)
                   for kind, key, function, arguments in jobs}
        for key, future in futures.items():
            results[key] = future.result()

    # corner table
    print()
    print("crossover 0.000 V means the gate never rose above VDD/2 during the ramp")
    print(f"{'corner':14s} {'RC us':>6s} {'on ns':>6s} {'VDS V':>6s} {'peak V':>6s} {'t_on ns':>7s}"
          f" {'ramp uA':>8s} {'gate V':>6s} {'cross V':>7s} {'0.5mA V':>7s} {'idle uA':>8s}")
    for name in names + [FF_SLOW_RC["name"]] * (("ramp", FF_SLOW_RC["name"]) in results):
        row = {kind: results.get((kind, name)) for kind in ("pulse", "hold", "ramp", "idle", "threshold")}

        def show(kind, key, scale, form):
            return format(row[kind][key] * scale, form) if row[kind] else "-"

        print(f"{name:14s} {show('hold', 't_rc', 1e6, '6.3f'):>6s} {show('hold', 't_off', 1e9, '6.0f'):>6s}"
              f" {show('pulse', 'vdd_hold', 1, '6.3f'):>6s} {show('pulse', 'overshoot', 1, '6.3f'):>6s}"
              f" {show('pulse', 't_on', 1e9, '7.2f'):>7s}"
              f" {show('ramp', 'clamp_peak', 1e6, '8.3f'):>8s} {show('ramp', 'gate_peak', 1, '6.3f'):>6s}"
              f" {show('ramp', 'v_cross', 1, '7.3f'):>7s}"
              f" {show('threshold', 'v_target', 1, '7.3f'):>7s} {show('idle', 'idd', 1e6, '8.4f'):>8s}")

    # mismatch summary
    samples = [results[("mismatch", seed)] for seed in SEEDS if ("mismatch", seed) in results]
    if samples:
        peaks = [sample["clamp_peak"] * 1e6 for sample in samples]
        gates = [sample["gate_peak"] for sample in samples]
        crossings = [sample["v_cross"] for sample in samples]
        print(f"mismatch at tt, {len(samples)} seeds: clamp peak {min(peaks):.3f} to {max(peaks):.3f} uA,"
              f" gate peak {min(gates):.3f} to {max(gates):.3f} V,"
              f" crossover {min(crossings):.3f} to {max(crossings):.3f} V")

    # verdicts
    failures = verdicts(results)
    print("\n".join(failures) if failures else "every budget met")
    raise SystemExit(1 if failures else 0)


if __name__ == "__main__":
    main()
