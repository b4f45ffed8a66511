"""T-coil tuning on the extracted core."""

import argparse
import functools
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import kit

sys.path.insert(0, str(kit.ROOT))

from coil import qtable, search  # noqa: E402
from model import network as nw  # noqa: E402
from model.predict import bond_values, coil_values, resample, response  # noqa: E402
from model.runs import run_blocks, run_pad  # noqa: E402

ROOT = kit.ROOT
COIL = ROOT / "ip" / "tcoil.sp"
NETLIST = ROOT / "build" / "extracted" / "daupad_core.spice"
WORK = ROOT / "build" / "work_tcoil"

BAND = (2.3e9, 2.5e9)
POINTS = 41
CENTRE = 2.45e9
S11_AIM = -18.0
ROUNDS = 8


# ---------------------------------------------------------------- loads

def measure(name, corner, netlist):
    """Core and far-port admittances at this corner's process, supply and temperature."""
    blocks = run_blocks(kit.header(corner), netlist, WORK / name, temps=(corner["temp"],))
    freq = np.linspace(BAND[0], BAND[1], POINTS)
    loads = {key: resample(blocks["freq"], blocks[key], freq, axis=1)
             for key in ("y_core", "y_port", "y_bank")}
    return freq, loads


# ---------------------------------------------------------------- search

def grid_figures(freq, temp, loads, lumped, bond, l_half, k, bridge=0.0, q=None):
    """Worst in-band S11 (dB) and loss at 2.45 GHz for every l_half, k and bridge given.

    l_half, k and bridge broadcast against each other; the result has their shape.
    """
    l_half, k, bridge = np.broadcast_arrays(*(np.asarray(value, dtype=float)
                                              for value in (l_half, k, bridge)))
    grid = l_half.shape
    tail = (1, 1)
    coil = dict(lumped)
    coil["l_half"] = l_half.reshape(grid + tail)
    coil["k_coil"] = k.reshape(grid + tail)
    coil["r_half"] = 2 * np.pi * lumped["f_q"] * coil["l_half"] / (q or lumped["q_coil"])
    out = response(freq, [temp], coil, bond, loads["y_core"], loads["y_port"],
                   loads["y_bank"], bridge=bridge.reshape(grid + tail))
    band = (freq >= BAND[0] * (1 - 1e-9)) & (freq <= BAND[1] * (1 + 1e-9))
    centre = int(np.argmin(np.abs(freq - CENTRE)))
    if abs(freq[centre] - CENTRE) > 1e3:
        raise ValueError(f"the sweep has no point at {CENTRE / 1e9:g} GHz")
    s11 = nw.db(out["s11"][..., 0, :][..., band]).max(axis=-1)
    loss = out["loss_db"][..., 0, centre]
    return s11, loss


def choose(s11, loss, allowed, aim=S11_AIM):
    """Index of the least worst-corner loss whose worst S11 meets the aim.

    s11 and loss are worst over corners; allowed(index) says whether a point can be drawn.
    """
    order = np.argsort(np.where(s11 <= aim, loss, np.inf), axis=None)
    for flat in order:
        index = np.unravel_index(flat, loss.shape)
        if s11[index] > aim:
            break
        if allowed(index):
            return index
    raise ValueError(f"no drawable coil meets S11 of {aim:g} dB at every corner")


@functools.lru_cache(maxsize=None)
def drawable_k(l_half):
    return search.k_range(l_half)


def tune(corners, measured, lumped, bond, l_grid, k_grid):
    """Halves and coupling for the least worst-corner loss, k inside what draws."""
    s11 = np.full((len(l_grid), len(k_grid)), -np.inf)
    loss = np.full_like(s11, -np.inf)
    for name, corner in corners.items():
        freq, loads = measured[name]
        corner_s11, corner_loss = grid_figures(freq, corner["temp"], loads, lumped, bond,
                                               l_grid[:, None], k_grid[None, :])
        s11 = np.maximum(s11, corner_s11)
        loss = np.maximum(loss, corner_loss)

    def allowed(index):
        low, high = drawable_k(float(l_grid[index[0]]))
        return low <= k_grid[index[1]] <= high

    index = choose(s11, loss, allowed)
    return l_grid[index[0]], k_grid[index[1]], s11[index], loss[index]


def per_corner(corners, measured, lumped, bond, q=None):
    """S11 and loss of the coil as given at each corner's own temperature."""
    rows = {}
    for name, corner in corners.items():
        freq, loads = measured[name]
        rows[name] = grid_figures(freq, corner["temp"], loads, lumped, bond,
                                  lumped["l_half"], lumped["k_coil"], q=q)
    return rows


def drawn_table(corners, measured, lumped, bond, l_grid, couplings):
    """For each fixed k, the best halves at Q 8 and the loss with the solved Q of the table."""
    print(f"  {'k':>5s} {'L nH':>6s} {'S11 Q8':>7s} {'loss Q8':>8s}  {'drawn spiral':28s} "
          f"{'Q':>5s} {'S11':>7s} {'loss':>6s}")
    for k in couplings:
        coil = dict(lumped)
        for _ in range(ROUNDS):
            l_half, _, s11, loss = tune(corners, measured, coil, bond, l_grid, np.array([k]))
            spec, report = search.match(l_half, k)
            settled = dict(coil, c_wind=report.c_wind, c_sub=report.c_sub, c_lead=report.c_tap)
            if settled == coil:
                break
            coil = settled
        coil = dict(coil, l_half=l_half, k_coil=k)
        coil["r_half"] = 2 * np.pi * coil["f_q"] * l_half / coil["q_coil"]
        q = qtable.q_at(l_half, k)
        drawn = per_corner(corners, measured, coil, bond, q=q)
        name = f"{spec.metal}, {spec.turns} x {spec.width:g} um, {spec.outer:g} um"
        print(f"  {k:5.2f} {l_half * 1e9:6.3f} {s11:7.2f} {loss:8.3f}  {name:28s} "
              f"{q:5.2f} {max(v[0] for v in drawn.values()):7.2f} "
              f"{max(v[1] for v in drawn.values()):6.3f}", flush=True)


def bridge_table(corners, measured, lumped, bond, added):
    """Worst S11 and loss of the coil as written with capacitance added across the bridge."""
    s11 = np.full(added.shape, -np.inf)
    loss = np.full(added.shape, -np.inf)
    for name, corner in corners.items():
        freq, loads = measured[name]
        corner_s11, corner_loss = grid_figures(freq, corner["temp"], loads, lumped, bond,
                                               lumped["l_half"], lumped["k_coil"], bridge=added)
        s11 = np.maximum(s11, corner_s11)
        loss = np.maximum(loss, corner_loss)
    print(f"  {'added fF':>8s} {'S11 dB':>8s} {'loss dB':>8s}")
    for farads, worst_s11, worst_loss in zip(added, s11, loss):
        print(f"  {farads * 1e15:8.0f} {worst_s11:8.2f} {worst_loss:8.3f}")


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(NETLIST),
                        help="extracted core (signoff extract signoff/daupad_core.toml daupad_core)")
    parser.add_argument("--l-half", type=float, nargs=3, default=(0.70, 1.20, 0.005),
                        metavar=("FROM", "TO", "STEP"), help="half inductance sweep, nH")
    parser.add_argument("--k", type=float, nargs=3, default=(0.40, 0.75, 0.005),
                        metavar=("FROM", "TO", "STEP"), help="coupling sweep")
    parser.add_argument("--write", action="store_true", help="write the result into ip/tcoil.sp")
    parser.add_argument("--bridge-table", action="store_true",
                        help="print the coil as written with -60 to 60 fF added across the bridge and stop")
    parser.add_argument("--drawn-table", type=float, nargs="*", metavar="K",
                        help="print the best halves and the loss with the table's solved Q at each k and stop")
    args = parser.parse_args()
    corners = kit.corners()
    lumped = coil_values()
    bond = bond_values()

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
    show("coil as written", per_corner(corners, measured, lumped, bond))

    l_grid = np.arange(args.l_half[0], args.l_half[1] + 1e-9, args.l_half[2]) * 1e-9
    if args.bridge_table:
        print("worst over the corners with capacitance added from PAD to RFO")
        bridge_table(corners, measured, lumped, bond, np.arange(-60, 61, 20) * 1e-15)
        return
    if args.drawn_table:
        print("worst over the corners at Q 8 and with the table's solved Q")
        drawn_table(corners, measured, lumped, bond, l_grid, args.drawn_table)
        return

    # search halves and coupling, then take the winding's capacitances from the
    # geometry that draws them and search again
    k_grid = np.arange(args.k[0], args.k[1] + 1e-9, args.k[2])
    chosen = None
    for round_number in range(1, ROUNDS + 1):
        l_half, k, s11, loss = tune(corners, measured, lumped, bond, l_grid, k_grid)
        spec, report = search.match(l_half, k)
        print(f"round {round_number}: l_half {l_half * 1e9:.3f} nH, k {k:.3f}, worst S11 "
              f"{s11:.2f} dB, worst loss {loss:.3f} dB; drawn as {spec.metal}, {spec.turns} "
              f"turns of {spec.width:g} um, {spec.outer:g} um outside, c_wind "
              f"{report.c_wind * 1e15:.1f} fF, c_sub {report.c_sub * 1e15:.1f} fF, tap lead "
              f"{report.c_tap * 1e15:.1f} fF", flush=True)
        if chosen == (l_half, k):
            break
        chosen = (l_half, k)
        lumped = dict(lumped, c_wind=report.c_wind, c_sub=report.c_sub, c_lead=report.c_tap)
    else:
        print(f"the search did not settle in {ROUNDS} rounds; the last round is taken")

    # report the tuned coil at Q 8 and with the drawn coil's estimate
    lumped = dict(lumped, l_half=l_half, k_coil=k)
    lumped["r_half"] = 2 * np.pi * lumped["f_q"] * l_half / lumped["q_coil"]
    show(f"tuned coil, Q {lumped['q_coil']:g}", per_corner(corners, measured, lumped, bond))
    q = qtable.q_at(l_half, k)
    show(f"tuned coil with the solved Q of the table, {q:.2f}",
         per_corner(corners, measured, lumped, bond, q=q))
    values = {"l_half": l_half, "k_coil": k, "c_wind": report.c_wind, "c_sub": report.c_sub,
              "c_lead": report.c_tap}
    for name, value in values.items():
        print(f".param {name} = {value:.4g}")
    if not args.write:
        return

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
