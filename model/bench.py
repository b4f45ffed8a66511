"""Model bench: the pad's model against its netlist at one corner."""

import csv
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import skrf

from . import network as nw
from .coilfile import DRAWN, SpiceFileError, read_drawn
from .predict import (blocks_at, bond_values, coil_values, fit_blocks, pair_drawn_values,
                      pair_values, resample, response)
from .runs import CENTRE, CHECKED, FITTED, TEMPS, RunError, run_blocks, run_pad

SWEEP = np.arange(-40, 126, 5)
BAND = (2.3e9, 2.5e9)
SETTINGS = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
            "SIGNOFF_TEMP")


def settings():
    missing = [name for name in SETTINGS if not os.environ.get(name)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set; run this through signoff")
    return {name: os.environ[name] for name in SETTINGS}


def centre_index(freq):
    index = int(np.argmin(np.abs(freq - CENTRE)))
    if abs(freq[index] - CENTRE) > 1e3:
        raise RunError(f"the sweep has no point at {CENTRE / 1e9:g} GHz")
    return index


def in_band(freq):
    return (freq >= BAND[0] * (1 - 1e-9)) & (freq <= BAND[1] * (1 + 1e-9))


def touchstone(path, freq, s, comment):
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=nw.R0,
                           comments=comment)
    network.write_touchstone(str(path.with_suffix("")), skrf_comment=False)


def worst(temps, values):
    """The largest value and the temperature it falls at; a value that is not finite fails."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.shape != temps.shape or not len(values):
        raise ValueError(f"{values.shape} values against {temps.shape} temperatures")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value in the temperature sweep is not finite")
    index = int(np.argmax(values))
    return values[index], temps[index]


def pair_figures(freq, fitted, bond, pair, pair_drawn):
    """One side of the pair under differential drive with each transformer, -40 to 125 C.

    pair and pair_drawn are the lumped and drawn transformers as read_pair and
    read_pair_drawn give them. Each gives its worst loss at 2.45 GHz and its worst S11
    from 2.3 to 2.5 GHz over the sweep, with the temperatures they fall at."""
    centre = centre_index(freq)
    band = in_band(freq)
    blocks = blocks_at(fitted, SWEEP)
    figures = {}
    for name, coil in (("lumped", {"pair": pair}), ("drawn", {"pair_drawn": pair_drawn})):
        sweep = response(freq, SWEEP, None, bond, **coil, **blocks)
        loss, loss_temp = worst(SWEEP, sweep["loss_db"][:, centre])
        s11, s11_temp = worst(SWEEP, nw.db(sweep["s11"][:, band]).max(axis=1))
        figures[f"pair_diff_loss_{name}_db"] = loss
        figures[f"pair_diff_loss_{name}_temp_c"] = loss_temp
        figures[f"pair_diff_s11_{name}_db"] = s11
        figures[f"pair_diff_s11_{name}_temp_c"] = s11_temp
    return figures


def write_sweep(path, temps, s11, loss, nf):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c", "s11_db", "loss_db", "nf_db"])
        for row in zip(temps, nw.db(s11), loss, nf):
            writer.writerow([f"{row[0]:g}"] + [f"{value:.5f}" for value in row[1:]])


def main():
    env = settings()
    corner = env["SIGNOFF_CORNER"]
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = env["SIGNOFF_NETLIST"]
    temp = float(env["SIGNOFF_TEMP"])
    coil = coil_values()
    bond = bond_values()
    started = time.monotonic()

    # run the blocks and the whole pad side by side
    print(f"model at {corner}: core and far port at "
          f"{', '.join(f'{value:g}' for value in TEMPS)} C, whole pad at {temp:g} C", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        blocks_job = pool.submit(run_blocks, header, netlist, folder / "blocks")
        pad_job = pool.submit(run_pad, header, netlist, folder / "pad", temp)
        blocks = blocks_job.result()
        netlist_run = pad_job.result()
    print(f"temperatures used: {', '.join(f'{value:g}' for value in blocks['used'])} C "
          f"for the blocks, {netlist_run['used']:g} C for the whole pad")

    # fit on three temperatures, holding 85 C back
    freq = netlist_run["freq"]
    centre = centre_index(freq)
    fitted = fit_blocks(blocks, freq, FITTED)
    model = response(freq, [temp], coil, bond, **blocks_at(fitted, [temp]))

    # read the netlist as rf does
    s11_netlist = nw.reflection(netlist_run["v_pad"])
    loss_netlist = nw.loss_db(netlist_run["v_rfo"],
                              netlist_run["i_bank"] / netlist_run["v_rfo"])
    s11_model = model["s11"][0]
    loss_model = model["loss_db"][0]

    # compare 85 C from the fit and from its run
    checked = list(blocks["temps"]).index(CHECKED)
    ran = {name: resample(blocks["freq"], blocks[name][checked], freq)[None]
           for name in ("y_core", "y_port", "y_bank")}
    from_run = response(freq, [CHECKED], coil, bond, **ran)
    from_fit = response(freq, [CHECKED], coil, bond, **blocks_at(fitted, [CHECKED]))

    # sweep -40 to 125 C
    sweep = response(freq, SWEEP, coil, bond, **blocks_at(fitted, SWEEP))

    # put the drawn coil's solved netlist in place of the lumped coil
    drawn = read_drawn()
    print(f"drawn coil from {DRAWN.relative_to(DRAWN.parent.parent)}")
    with_drawn = response(freq, [temp], coil, bond, drawn=drawn, **blocks_at(fitted, [temp]))
    sweep_drawn = response(freq, SWEEP, coil, bond, drawn=drawn, **blocks_at(fitted, SWEEP))
    loss_worst, loss_worst_temp = worst(SWEEP, sweep["loss_db"][:, centre])
    drawn_worst, drawn_worst_temp = worst(SWEEP, sweep_drawn["loss_db"][:, centre])

    # write the sweep and both Touchstone files
    folder.mkdir(parents=True, exist_ok=True)
    write_sweep(folder / "model_sweep.csv", SWEEP, sweep["s11"][:, centre],
                sweep["loss_db"][:, centre], sweep["nf_db"][:, centre])
    touchstone(folder / "pad_model.s2p", freq, model["s"][0],
               f"daupad alone, PAD to RFO, from the model at {corner}, {temp:g} C")
    touchstone(folder / "pad_netlist.s2p", freq, netlist_run["s"],
               f"daupad alone, PAD to RFO, from the netlist at {corner}, {temp:g} C")

    # print the figures at 2.45 GHz and over the band
    band = in_band(freq)
    figures = {
        "s11_model_db": nw.db(s11_model[centre]),
        "s11_netlist_db": nw.db(s11_netlist[centre]),
        "s11_mag_err": abs(abs(s11_model[centre]) - abs(s11_netlist[centre])),
        "s11_vector_err": abs(s11_model[centre] - s11_netlist[centre]),
        "s11_band_vector_err": np.abs(s11_model[band] - s11_netlist[band]).max(),
        "s11_model_max_db": nw.db(s11_model[band]).max(),
        "s11_netlist_max_db": nw.db(s11_netlist[band]).max(),
        "il_model_db": loss_model[centre],
        "il_netlist_db": loss_netlist[centre],
        "il_err_db": abs(loss_model[centre] - loss_netlist[centre]),
        "model_loss_worst_db": loss_worst,
        "model_loss_worst_temp_c": loss_worst_temp,
        "s11_85c_err": abs(from_fit["s11"][0, centre] - from_run["s11"][0, centre]),
        "il_85c_err_db": abs(from_fit["loss_db"][0, centre] - from_run["loss_db"][0, centre]),
        "nf_model_db": model["nf_db"][0, centre],
        "available_loss_db": -10 * np.log10(nw.available_gain(model["s"][0, centre])),
        "il_drawn_db": with_drawn["loss_db"][0, centre],
        "s11_drawn_max_db": nw.db(with_drawn["s11"][0][band]).max(),
        "model_loss_worst_drawn_db": drawn_worst,
        "model_loss_worst_drawn_temp_c": drawn_worst_temp,
        "core_drift": blocks["drift"],
        "r_half_ohm": nw.heated(coil["r_half"], coil["tc_al"], temp),
    }

    # sweep one side of the pair under differential drive with each transformer
    print("pair's differential half-circuit from ip/tpair.sp and ip/tpair_drawn.sp")
    figures.update(pair_figures(freq, fitted, bond, pair_values(), pair_drawn_values()))
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    print(f"model bench at {corner} took {time.monotonic() - started:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (RunError, SpiceFileError, OSError, ValueError) as error:
        sys.exit(f"model: {error}")
