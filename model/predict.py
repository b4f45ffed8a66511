"""The pad's response over band and temperature."""

import numpy as np
from scipy.interpolate import CubicSpline

from . import network as nw
from .coilfile import (COIL, PAIR, PAIR_DRAWN, TOP, read_bond, read_coil, read_pair,
                       read_pair_drawn)

KELVIN = 273.15


def coil_values(path=COIL, r_half=None):
    """The coil's parameters from its SPICE file, r_half replaced when one is given."""
    coil = read_coil(path)
    if r_half is not None:
        if not np.all(np.asarray(r_half) > 0):
            raise ValueError(f"r_half = {r_half} is not positive")
        coil["r_half"] = r_half
    return coil


def pair_values(path=PAIR):
    """The lumped transformer's parameters from its SPICE file."""
    return read_pair(path)


def pair_drawn_values(path=PAIR_DRAWN):
    """The drawn transformer's parameters from its SPICE file."""
    return read_pair_drawn(path)


def bond_values(path=TOP):
    return read_bond(path)


def resample(freq_from, values, freq_to, axis=0):
    """Admittances carried to another frequency grid inside the one they were run on."""
    freq_from = np.asarray(freq_from)
    freq_to = np.asarray(freq_to)
    if freq_to.min() < freq_from.min() * (1 - 1e-9) or freq_to.max() > freq_from.max() * (1 + 1e-9):
        raise ValueError("the model's frequencies reach outside the block runs")
    return CubicSpline(freq_from, values, axis=axis)(freq_to)


def fit_blocks(blocks, freq, temps):
    """Temperature polynomials of the core and far-port admittances, from temps only."""
    picked = [list(blocks["temps"]).index(temp) for temp in temps]
    fitted = {}
    for name in ("y_core", "y_port", "y_bank"):
        values = resample(blocks["freq"], blocks[name][picked], freq, axis=1)
        fitted[name] = nw.fit(temps, values)
    return fitted


def blocks_at(fitted, temps):
    return {name: nw.at_temperature(coeffs, temps) for name, coeffs in fitted.items()}


def response(freq, temps, coil, bond, y_core, y_port, y_bank, bridge=0.0, drawn=None,
             pair=None, pair_drawn=None):
    """S11 and loss as the rf bench takes them, and the pad alone as a two-port.

    Admittances carry a leading temperature axis matching temps and a
    frequency axis after it; coil values and bridge may broadcast against both.
    bond holds the bond pad's and leads' capacitors as read_bond gives them.
    With drawn, the drawn coil's values from its netlist stand in for the lumped coil.
    With pair or pair_drawn, the transformer's differential coil from read_pair or
    read_pair_drawn stands in for it, and the figures are one side of the pair under
    differential drive, each side fed from its own 50 ohm.
    """
    temps = np.asarray(temps, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if sum(value is not None for value in (drawn, pair, pair_drawn)) > 1:
        raise ValueError("give one of drawn, pair and pair_drawn")

    # heat the winding and the tap lead
    if pair is not None:
        y_coil = nw.differential_tcoil(freq, pair, temps)
    elif pair_drawn is not None:
        y_coil = nw.drawn_differential_tcoil(freq, pair_drawn, temps)
    elif drawn is None:
        r_half = nw.heated(coil["r_half"], coil["tc_al"], temps[:, None])
        lead_r = nw.heated(coil["lead_r"], coil["tc_al"], temps[:, None])
        y_coil = nw.tcoil(freq, coil["l_half"], coil["k_coil"], r_half,
                          coil["c_wind"], coil["c_sub"], coil["c_lead"], lead_r,
                          coil["lead_l"])
    else:
        y_coil = nw.drawn_tcoil(freq, drawn, temps)

    # add the core and the bond pad's loads
    y_pad = nw.pad(freq, y_coil, y_core, bond, bridge)
    s = nw.s_from_y(nw.two_port(y_pad))

    # load RFO with the far port
    v_pad, v_rfo = nw.driven(nw.loaded(y_pad, y_port))

    # take the noise from the available gain
    gain = nw.available_gain(s)
    return {
        "s11": nw.reflection(v_pad),
        "loss_db": nw.loss_db(v_rfo, y_bank),
        "s": s,
        "nf_db": nw.noise_figure_db(gain, temps[:, None] + KELVIN),
    }
