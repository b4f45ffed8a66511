"""T-coil tuning on the extracted core."""

import argparse
import functools
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import kit

sys.path.insert(0, str(kit.ROOT))

from coil import qtable, search  # noqa: E402
from model import network as nw  # noqa: E402
from model.coilfile import DRAWN, read_drawn  # noqa: E402
from model.predict import bond_values, coil_values, resample, response  # noqa: E402
from model.runs import run_blocks, run_pad  # noqa: E402

ROOT = kit.ROOT
COIL = ROOT / "ip" / "tcoil.sp"
NETLIST = ROOT / "build" / "extracted" / "daupad_core.spice"
SOLVED = ROOT / "build" / "coil" / "tcoil.json"
WORK = ROOT / "build" / "work_tcoil"

BAND = (2.3e9, 2.5e9)
POINTS = 41
CENTRE = 2.45e9
# With the drawn pad's bond pad and leads no drawable coil holds -16 dB at every
# corner, and a deeper aim costs the lumped coil its loss margin, so the aim is the
# specification's stretch of -15 dB.
S11_AIM = -15.0
LOSS_LIMIT = 0.8


# ---------------------------------------------------------------- loads

def measure(name, corner, netlist):
    """Core and far-port admittances at this corner's process, supply and temperature."""
    blocks = run_blocks(kit.header(corner), netlist, WORK / name, temps=(corner["temp"],))
    freq = np.linspace(BAND[0], BAND[1], POINTS)
    loads = {key: resample(blocks["freq"], blocks[key], freq, axis=1)
             for key in ("y_core", "y_port", "y_bank")}
    return freq, loads


# ---------------------------------------------------------------- search

def grid_figures(freq, temp, loads, lumped, bond, l_half, k, bridge=0.0, q=None, values=None):
    """Worst in-band S11 (dB) and loss at 2.45 GHz for every l_half, k and bridge given.

    l_half, k, bridge, q and each of values (coil parameters by name) broadcast
    against each other; the result has their shape. Without q the coil keeps the
    file's own Q, and without values its own capacitances and lead.
    """
    q = lumped["q_coil"] if q is None else q
    values = values or {}
    names = list(values)
    arrays = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in
                                   (l_half, k, bridge, q, *values.values())))
    l_half, k, bridge, q = arrays[:4]
    grid = l_half.shape
    tail = (1, 1)
    coil = dict(lumped)
    for name, value in zip(names, arrays[4:]):
        coil[name] = value.reshape(grid + tail)
    coil["l_half"] = l_half.reshape(grid + tail)
    coil["k_coil"] = k.reshape(grid + tail)
    coil["r_half"] = 2 * np.pi * lumped["f_q"] * coil["l_half"] / q.reshape(grid + tail)
    out = response(freq, [temp], coil, bond, loads["y_core"], loads["y_port"],
                   loads["y_bank"], bridge=bridge.reshape(grid + tail))
    band = (freq >= BAND[0] * (1 - 1e-9)) & (freq <= BAND[1] * (1 + 1e-9))
    centre = int(np.argmin(np.abs(freq - CENTRE)))
    if abs(freq[centre] - CENTRE) > 1e3:
        raise ValueError(f"the sweep has no point at {CENTRE / 1e9:g} GHz")
    s11 = nw.db(out["s11"][..., 0, :][..., band]).max(axis=-1)
    loss = out["loss_db"][..., 0, centre]
    return s11, loss


def worst(corners, measured, lumped, bond, l_half, k, bridge=0.0, q=None, values=None):
    """Worst S11 and loss over the corners, each corner at its own temperature."""
    s11 = loss = -np.inf
    for name, corner in corners.items():
        freq, loads = measured[name]
        corner_s11, corner_loss = grid_figures(freq, corner["temp"], loads, lumped, bond,
                                               l_half, k, bridge, q, values)
        s11 = np.maximum(s11, corner_s11)
        loss = np.maximum(loss, corner_loss)
    return s11, loss


def choose(loss, allowed, *reflections, aim=S11_AIM):
    """Index of the least loss where every reflection given meets the aim.

    loss and each reflection are worst over corners; allowed(index) says whether a
    point can be drawn.
    """
    met = np.ones(np.shape(loss), dtype=bool)
    for s11 in reflections:
        met &= np.asarray(s11) <= aim
    order = np.argsort(np.where(met, loss, np.inf), axis=None)
    for flat in order:
        index = np.unravel_index(flat, np.shape(loss))
        if not met[index]:
            break
        if allowed(index):
            return index
    raise ValueError(f"no drawable coil meets S11 of {aim:g} dB at every corner")


@functools.lru_cache(maxsize=None)
def drawable_k(l_half):
    return search.k_range(l_half)


# the table's columns as the coil file's parameters, with their scale
TABLE_LOADS = {"c_wind_ff": ("c_wind", 1e-15), "c_ox_ff": ("c_sub", 1e-15),
               "c_lead_ff": ("c_lead", 1e-15), "lead_r_ohm": ("lead_r", 1.0),
               "lead_l_ph": ("lead_l", 1e-12)}


def table_grid(l_grid, k_grid, table, column):
    """A column of the table over the grid, NaN wherever it reaches no drawn spiral."""
    grid = np.full((len(l_grid), len(k_grid)), np.nan)
    for i, l_half in enumerate(l_grid):
        for j, k in enumerate(k_grid):
            try:
                grid[i, j] = qtable.q_at(float(l_half), float(k), column, table)
            except qtable.TableError as error:
                if column not in table:
                    raise error
    return grid


def drawn_values(l_grid, k_grid, table, lumped):
    """The tabulated spirals' capacitances and lead, for the parameters the coil file has."""
    values = {}
    for column, (name, scale) in TABLE_LOADS.items():
        if name in lumped:
            values[name] = table_grid(l_grid, k_grid, table, column) * scale
    return values


def anchored(l_grid, k_grid, table, lumped, drawn, solved):
    """Q and loads over the grid from the table, each scaled to equal the drawn coil's
    own at the drawn spiral's half inductance and coupling.

    The table's spirals differ from the one drawn, so the table gives only how Q,
    capacitance and lead change over the sweep; the drawn spiral's solve gives their
    level. solved holds that spiral's Greenhouse l_half and k and its solved Q.
    """
    # A spiral drawn within 5% of the grid's edge can lie just outside the table, so
    # its nearest point inside stands for it.
    at = (float(np.clip(solved["l_half"], table["l_half"][0], table["l_half"][-1])),
          float(np.clip(solved["k"], table["k"][0], table["k"][-1])))
    q = table_grid(l_grid, k_grid, table, "q_substrate")
    q = q * solved["q"] / qtable.q_at(*at, "q_substrate", table)
    loads = drawn_loads(drawn, lumped)
    values = drawn_values(l_grid, k_grid, table, lumped)
    for name, grid in values.items():
        column = next(column for column, (key, _) in TABLE_LOADS.items() if key == name)
        values[name] = grid / (qtable.q_at(*at, column, table) * TABLE_LOADS[column][1]) \
            * loads[name]
    return q, values


def drawn_loads(drawn, lumped):
    """The drawn coil's capacitances and tap lead as the lumped coil's parameters."""
    loads = {"c_wind": drawn["c_wind"],
             "c_sub": sum(drawn[f"sub_{node}_cox"] for node in ("pad", "tap", "rfo")),
             "c_lead": drawn["lead_c"], "lead_r": drawn["lead_r"], "lead_l": drawn["lead_l"]}
    return {name: value for name, value in loads.items() if name in lumped}


def tune(corners, measured, lumped, bond, l_grid, k_grid, bridges, table, loads=None,
         grids=None, aim=S11_AIM):
    """Halves, coupling and added bridge for the least worst-corner loss of the drawn coil.

    The coil is taken at Q 8 and at the table's solved Q, with the capacitances and
    tap lead given in loads, or else with those of the spiral that the table solved
    at each half inductance and coupling. grids, where given, holds the Q and loads
    over the grid in their place (see anchored). Both must hold S11 to the aim at
    every corner, the coil at the file's Q must hold the specification's loss, and k
    must lie inside what the generator draws at that half inductance.
    """
    q = table_grid(l_grid, k_grid, table, "q_substrate")
    if grids is not None:
        q, values = grids
    elif loads is None:
        values = drawn_values(l_grid, k_grid, table, lumped)
    else:
        values = {name: np.full(q.shape, value) for name, value in loads.items()}
    drawable = np.isfinite(q)
    for grid in values.values():
        drawable &= np.isfinite(grid)
    values = {name: np.where(drawable, grid, lumped[name]) for name, grid in values.items()}
    q = np.where(drawable, q, 1.0)
    l_axis, k_axis = l_grid[:, None], k_grid[None, :]
    shape = (len(l_grid), len(k_grid), len(bridges))
    s11_lumped, loss_lumped, s11_drawn, loss_drawn = (np.empty(shape) for _ in range(4))
    for index, bridge in enumerate(bridges):
        s11_lumped[..., index], loss_lumped[..., index] = worst(
            corners, measured, lumped, bond, l_axis, k_axis, bridge, values=values)
        s11_drawn[..., index], loss_drawn[..., index] = worst(
            corners, measured, lumped, bond, l_axis, k_axis, bridge, q, values)

    def allowed(index):
        if not drawable[index[0], index[1]] or loss_lumped[index] > LOSS_LIMIT:
            return False
        low, high = drawable_k(float(l_grid[index[0]]))
        return low <= k_grid[index[1]] <= high

    index = choose(loss_drawn, allowed, s11_lumped, s11_drawn, aim=aim)
    cell = index[:2]
    return {"l_half": float(l_grid[index[0]]), "k": float(k_grid[index[1]]),
            "bridge": float(bridges[index[2]]), "q": float(q[cell]),
            "values": {name: float(grid[cell]) for name, grid in values.items()},
            "s11_lumped": float(s11_lumped[index]), "loss_lumped": float(loss_lumped[index]),
            "s11_drawn": float(s11_drawn[index]), "loss_drawn": float(loss_drawn[index])}


def per_corner(corners, measured, lumped, bond, bridge=0.0, q=None):
    """S11 and loss of the coil as given at each corner's own temperature."""
    rows = {}
    for name, corner in corners.items():
        freq, loads = measured[name]
        rows[name] = grid_figures(freq, corner["temp"], loads, lumped, bond,
                                  lumped["l_half"], lumped["k_coil"], bridge, q)
    return rows


def bridge_table(corners, measured, lumped, bond, added, q=None):
    """Worst S11 and loss of the coil as written with capacitance added across the bridge."""
    s11, loss = worst(corners, measured, lumped, bond, lumped["l_half"], lumped["k_coil"],
                      added, q)
    print(f"  {'added fF':>8s} {'S11 dB':>8s} {'loss dB':>8s}")
    for farads, worst_s11, worst_loss in zip(added, s11, loss):
        print(f"  {farads * 1e15:8.0f} {worst_s11:8.2f} {worst_loss:8.3f}")


# each part of the drawn coil and what taking it away leaves
DRAWN_PARTS = {
    "winding resistance cut by 20%": ({"pad_r0", "pad_r1", "rfo_r0", "rfo_r1"}, 0.8),
    "tap lead resistance removed": ({"lead_r"}, 1e-6),
    "tap lead capacitance removed": ({"lead_c"}, 1e-6),
    "shield resistance removed": ({"sub_pad_rsi", "sub_tap_rsi", "sub_rfo_rsi"}, 1e-6),
    "shield capacitance removed": ({"sub_pad_cox", "sub_tap_cox", "sub_rfo_cox"}, 1e-6),
    "winding capacitance removed": ({"c_wind"}, 1e-6),
}


def scaled(drawn, names, factor):
    """The drawn coil's parameters with those named scaled by factor."""
    missing = sorted(set(names) - set(drawn))
    if missing:
        raise KeyError(f"the drawn coil has no {', '.join(missing)}")
    return {name: value * factor if name in names else value for name, value in drawn.items()}


def drawn_parts(corners, measured, lumped, bond, drawn):
    """Worst S11 and loss of the drawn coil as drawn and with each part scaled in turn."""
    import search_coil  # it imports this module, so it is taken here

    rows = {"as drawn": search_coil.worst(corners, measured, lumped, bond, drawn)}
    for name, (names, factor) in DRAWN_PARTS.items():
        rows[name] = search_coil.worst(corners, measured, lumped, bond,
                                       scaled(drawn, names, factor))
    return rows


# ---------------------------------------------------------------- coil file

def coil_text(text, values):
    """The coil file with its .param lines set to the given values."""
    for name, value in values.items():
        text, count = re.subn(rf"^(\.param\s+{name}\s*=\s*)\S+", rf"\g<1>{value:.4g}",
                              text, flags=re.M)
        if count != 1:
            raise ValueError(f"{COIL} has {count} lines for .param {name}")
    return text


def show(title, rows):
    print(title)
    print(f"  {'corner':8s} {'S11 dB':>8s} {'loss dB':>8s}")
    for name, (s11, loss) in rows.items():
        print(f"  {name:8s} {float(s11):8.2f} {float(loss):8.3f}")


LOADS = {"anchored": "the table scaled to the drawn spiral's solve",
         "drawn": "the drawn coil", "table": "the table's spirals"}


def read_solved(path=SOLVED):
    """The drawn spiral's Greenhouse half inductance and coupling and its solved Q."""
    try:
        figures = json.loads(Path(path).read_text())
        return {"l_half": figures["greenhouse"]["l_half_nh"] * 1e-9,
                "k": figures["greenhouse"]["k"], "q": figures["q_substrate_worst"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"{path}: {error}; make coil writes it") from None


def span(values, scale=1.0):
    low, high, step = values
    return np.arange(low, high + step / 2, step) * scale


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(NETLIST),
                        help="extracted core (signoff extract signoff/daupad_core.toml daupad_core)")
    parser.add_argument("--l-half", type=float, nargs=3, default=(0.60, 1.10, 0.005),
                        metavar=("FROM", "TO", "STEP"), help="half inductance sweep, nH")
    parser.add_argument("--k", type=float, nargs=3, default=(0.45, 0.70, 0.005),
                        metavar=("FROM", "TO", "STEP"), help="coupling sweep")
    parser.add_argument("--bridge", type=float, nargs=3, default=(0.0, 0.0, 10.0),
                        metavar=("FROM", "TO", "STEP"),
                        help="capacitance added across the core's bridge, fF (none by default)")
    parser.add_argument("--loads", choices=("anchored", "drawn", "table"), default="anchored",
                        help="Q and loads over the sweep: the table's scaled to the drawn "
                             "spiral's solve, the drawn coil's held fixed at the table's Q, or "
                             "the table's own")
    parser.add_argument("--aim", type=float, default=S11_AIM,
                        help="worst S11 that both coils must hold at every corner, dB")
    parser.add_argument("--drawn-parts", action="store_true",
                        help="print the drawn coil's worst loss with each of its parts changed "
                             "alone and stop")
    parser.add_argument("--write", action="store_true", help="write the result into ip/tcoil.sp")
    parser.add_argument("--bridge-table", action="store_true",
                        help="print the coil as written with -60 to 60 fF added across the bridge and stop")
    args = parser.parse_args()
    corners = kit.corners()
    lumped = coil_values()
    bond = bond_values()
    table = qtable.read()
    held = drawn_loads(read_drawn(), lumped) if args.loads == "drawn" else None

    # run the extracted core and the far port at every corner
    print(f"running the core ({args.netlist}) and the far port at every corner", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(measure, name, corner, args.netlist)
                for name, corner in corners.items()}
        measured = {name: job.result() for name, job in jobs.items()}
    w = 2 * np.pi * CENTRE
    for name, (freq, loads) in measured.items():
        centre = int(np.argmin(np.abs(freq - CENTRE)))
        y = loads["y_core"][0, centre]
        print(f"  {name:8s} tap {y[1, 1].imag / w * 1e15:6.1f} fF, bridge "
              f"{-y[0, 2].imag / w * 1e15:6.1f} fF, far port "
              f"{loads['y_port'][0, centre].imag / w * 1e15:6.1f} fF")
    show(f"coil as written, Q {lumped['q_coil']:g}", per_corner(corners, measured, lumped, bond))
    q_written = qtable.q_at(lumped["l_half"], lumped["k_coil"], table=table)
    show(f"coil as written with the table's solved Q, {q_written:.2f}",
         per_corner(corners, measured, lumped, bond, q=q_written))
    if args.drawn_parts:
        print(f"worst over the corners with the drawn coil ({DRAWN.relative_to(ROOT)}), "
              "each part changed alone")
        print(f"  {'drawn coil':32s} {'S11 dB':>8s} {'loss dB':>8s}")
        for name, (s11, loss) in drawn_parts(corners, measured, lumped, bond,
                                             read_drawn()).items():
            print(f"  {name:32s} {s11:8.2f} {loss:8.3f}")
        return
    if args.bridge_table:
        print("worst over the corners with capacitance added from PAD to RFO, "
              f"Q {lumped['q_coil']:g}")
        bridge_table(corners, measured, lumped, bond, np.arange(-60, 61, 20) * 1e-15)
        print(f"the same with the table's solved Q, {q_written:.2f}")
        bridge_table(corners, measured, lumped, bond, np.arange(-60, 61, 20) * 1e-15,
                     q=q_written)
        return

    # search halves, coupling and bridge with each point's tabulated spiral
    l_grid = span(args.l_half, 1e-9)
    k_grid = span(args.k)
    bridges = span(args.bridge, 1e-15)
    print(f"searching {len(l_grid)} halves, {len(k_grid)} couplings and {len(bridges)} "
          "bridges at Q 8 and at the table's solved Q, with the loads of "
          f"{LOADS[args.loads]}", flush=True)
    grids = None
    if args.loads == "anchored":
        solved = read_solved()
        print(f"anchored on the drawn spiral: l_half {solved['l_half'] * 1e9:.4f} nH, k "
              f"{solved['k']:.4f}, Q {solved['q']:.2f}")
        grids = anchored(l_grid, k_grid, table, lumped, read_drawn(), solved)
    best = tune(corners, measured, lumped, bond, l_grid, k_grid, bridges, table, held, grids,
                args.aim)
    print(f"least worst-corner loss with the table's Q: l_half {best['l_half'] * 1e9:.3f} "
          f"nH, k {best['k']:.3f}, bridge {best['bridge'] * 1e15:+.0f} fF, table Q "
          f"{best['q']:.2f}; worst S11 {best['s11_lumped']:.2f} dB at Q 8 and "
          f"{best['s11_drawn']:.2f} dB drawn, worst loss {best['loss_lumped']:.3f} dB at Q 8 "
          f"and {best['loss_drawn']:.3f} dB drawn", flush=True)

    # report the tuned coil at Q 8 and with the table's solved Q
    lumped = dict(lumped, **best["values"], l_half=best["l_half"], k_coil=best["k"])
    lumped["r_half"] = 2 * np.pi * lumped["f_q"] * best["l_half"] / lumped["q_coil"]
    show(f"tuned coil, Q {lumped['q_coil']:g}, bridge {best['bridge'] * 1e15:+.0f} fF",
         per_corner(corners, measured, lumped, bond, best["bridge"]))
    show(f"tuned coil with the table's solved Q, {best['q']:.2f}",
         per_corner(corners, measured, lumped, bond, best["bridge"], q=best["q"]))
    print(f"bridge: {best['bridge'] * 1e15:+.0f} fF across the core's MIM")

    # The file takes the drawn coil's own loads, not the sweep's estimate of them, so
    # that the lumped and drawn coils stay one design.
    values = {"l_half": best["l_half"], "k_coil": best["k"],
              **drawn_loads(read_drawn(), lumped)}
    for name, value in values.items():
        print(f".param {name} = {value:.4g}")
    if not args.write:
        return
    if abs(best["bridge"]) > 1e-18:
        sys.exit("the tuned bridge differs from the drawn one: redraw the core's MIM, "
                 "extract it and tune again before writing the coil")

    # write the file and check the whole pad on the netlist at every corner
    COIL.write_text(coil_text(COIL.read_text(), values))
    print(f"wrote {COIL}; checking the whole pad at every corner", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run_pad, kit.header(corner), args.netlist,
                                  WORK / f"pad_{name}", corner["temp"])
                for name, corner in corners.items()}
        checks = {}
        for name, job in jobs.items():
            run = job.result()
            band = (run["freq"] >= BAND[0] * (1 - 1e-9)) & (run["freq"] <= BAND[1] * (1 + 1e-9))
            centre = int(np.argmin(np.abs(run["freq"] - CENTRE)))
            s11 = nw.db(nw.reflection(run["v_pad"])[band]).max()
            loss = nw.loss_db(run["v_rfo"], run["i_bank"] / run["v_rfo"])[centre]
            checks[name] = (s11, loss)
    show("whole pad on the netlist, as written", checks)
    if max(value[0] for value in checks.values()) > -12 or \
            max(value[1] for value in checks.values()) > 0.8:
        sys.exit("the whole pad misses the specification's S11 or loss limit")


if __name__ == "__main__":
    main()
