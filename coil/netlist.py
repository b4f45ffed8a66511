"""Drawn coil netlist."""

import math
from pathlib import Path

import numpy as np

BAND = (2.3e9, 2.5e9)
LADDER_TOLERANCE = 0.02
HALVES = ("pad", "rfo")
SUBSTRATE_NODES = ("pad", "tap", "rfo")
DIGITS = 5          # significant digits, which hold the ladders to the solve within 0.01%


class LadderError(ValueError):
    """A solved half that an R-L ladder can't follow."""


def fit_ladder(r_dc, l_dc, r_f, l_f, frequency):
    """R0 + jwL0 + (R1 || jwL1), equal to the solve at DC and exactly at frequency.

    R0 = R_dc and L0 + L1 = L_dc. With A = Z(f) - R_dc - jw L_dc, the parallel
    branch gives 1/A = (R1 + jw L1) / (w L1)^2, so it needs the resistance to
    rise and the inductance to fall with frequency."""
    omega = 2 * math.pi * frequency
    rise = r_f - r_dc
    fall = l_f - l_dc
    if not all(math.isfinite(value) for value in (r_dc, l_dc, r_f, l_f)):
        raise LadderError("a solved value is not finite")
    if r_dc <= 0 or l_dc <= 0:
        raise LadderError(f"R_dc {r_dc:g} ohm and L_dc {l_dc:g} H must be positive")
    if rise <= 0 or fall >= 0:
        raise LadderError(f"R rises by {rise:g} ohm and L by {fall:g} H at "
                          f"{frequency / 1e9:g} GHz; a ladder needs R to rise and L to fall")
    inverse = 1 / complex(rise, omega * fall)
    l1 = 1 / (omega * inverse.imag)
    r1 = inverse.real * (omega * l1) ** 2
    return {"r0": r_dc, "l0": l_dc - l1, "r1": r1, "l1": l1}


def ladder_impedance(ladder, freq):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    branch = ladder["r1"] * 1j * omega * ladder["l1"] / (ladder["r1"] + 1j * omega * ladder["l1"])
    return ladder["r0"] + 1j * omega * ladder["l0"] + branch


def ladder_error(ladder, freq, r_solved, l_solved):
    """Largest relative miss in R and in L over the given points."""
    z = ladder_impedance(ladder, freq)
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    r_miss = np.abs(z.real / np.asarray(r_solved) - 1).max()
    l_miss = np.abs(z.imag / omega / np.asarray(l_solved) - 1).max()
    return float(r_miss), float(l_miss)


def coupling(mutual, ladders):
    """Coupling of the two series inductors that carries the solved mutual inductance."""
    k = mutual / math.sqrt(ladders[0]["l0"] * ladders[1]["l0"])
    if not 0 < k < 1:
        raise LadderError(f"the ladders' series inductors need k = {k:.4f}, outside 0 to 1")
    return k


def number(value):
    return f"{value:.{DIGITS}g}"


def param_line(named, *names):
    """One .param line of the named values, each already written as text."""
    return ".param " + " ".join(f"{name} = {named[name]}" for name in names)


def params(values):
    """The netlist's .param values by name, as the model reads them back.

    values holds tc_al, the two ladders, the mutual inductance at the Q frequency,
    c_wind, the substrate's resistivity and per-node elements, the tap lead's
    r, l and c, and a title line describing the spiral."""
    ladders = [values["ladders"][name] for name in HALVES]
    named = {"tc_al": values["tc_al"]}
    for name, ladder in zip(HALVES, ladders):
        named.update({f"{name}_{part}": ladder[part] for part in ("r0", "l0", "r1", "l1")})
    named["k_ladder"] = coupling(values["mutual"], ladders)
    named["c_wind"] = values["c_wind"]
    for node in SUBSTRATE_NODES:
        for part, value in zip(("cox", "rsi", "csi"), values["substrate"]["nodes"][node]):
            named[f"sub_{node}_{part}"] = value
    named.update({f"lead_{part}": values["lead"][part] for part in ("r", "l", "c")})
    return named


def text(values):
    """The drawn coil's SPICE file from its solved values."""
    named = {name: number(value) for name, value in params(values).items()}
    def line(*names):
        return param_line(named, *names)

    lines = [
        "* tcoil_drawn drawn T-coil",
        "* Written by make coil (python -m coil) from coil/tcoil.toml; do not edit.",
        "* signoff holds this file equal to build/coil/tcoil_drawn.sp.",
        f"* {values['title']}",
        "",
        line("tc_al"),
        "",
        "* each half as R0 + L0 + (R1 || L1), the solve's R and L at DC and "
        f"{values['frequency'] / 1e9:g} GHz",
    ]
    for name in HALVES:
        lines.append(line(*(f"{name}_{part}" for part in ("r0", "l0", "r1", "l1"))))
    lines += [
        f"* series inductors' coupling for the solved mutual inductance at "
        f"{values['frequency'] / 1e9:g} GHz",
        line("k_ladder"),
        line("c_wind"),
        "",
        f"* ground under the winding: {values['ground']}",
    ]
    if values["substrate"]["kind"].endswith("shield"):
        stand_in = number(values["substrate"]["nodes"]["pad"][2])
        lines.append(f"* rsi is the shield's strips and ring to VSS; csi ({stand_in} F) stands "
                     "in for the silicon branch that a shield does not have")
    for node in SUBSTRATE_NODES:
        lines.append(line(*(f"sub_{node}_{part}" for part in ("cox", "rsi", "csi"))))
    lines += [
        "",
        "* tap lead from the landing to CT, solved apart",
        line("lead_r", "lead_l", "lead_c"),
        "",
        ".subckt tcoil_drawn PAD CT RFO VSS",
        "",
        "* PAD half, PAD to the tap landing",
        "r_pad0 PAD pad1 {pad_r0} tc1={tc_al}",
        "l_pad0 pad1 pad2 {pad_l0}",
        "r_pad1 pad2 tap {pad_r1} tc1={tc_al}",
        "l_pad1 pad2 tap {pad_l1}",
        "",
        "* RFO half, the tap landing to RFO",
        "r_rfo1 tap rfo2 {rfo_r1} tc1={tc_al}",
        "l_rfo1 tap rfo2 {rfo_l1}",
        "l_rfo0 rfo2 rfo1 {rfo_l0}",
        "r_rfo0 rfo1 RFO {rfo_r0} tc1={tc_al}",
        "",
        "* halves aid for current from PAD to RFO",
        "k_halves l_pad0 l_rfo0 {k_ladder}",
        "c_wind PAD RFO {c_wind}",
        "",
        "* ground under the winding, each node's oxide or shield capacitance in series with",
        "* the silicon's or the shield's resistance and the silicon's capacitance",
    ]
    for node, pin in zip(SUBSTRATE_NODES, ("PAD", "tap", "RFO")):
        lines += [f"c_{node}_ox {pin} sub_{node} {{sub_{node}_cox}}",
                  f"r_{node}_si sub_{node} VSS {{sub_{node}_rsi}}",
                  f"c_{node}_si sub_{node} VSS {{sub_{node}_csi}}"]
    lines += [
        "",
        "* tap lead",
        "r_lead tap lead1 {lead_r} tc1={tc_al}",
        "l_lead lead1 CT {lead_l}",
        "c_lead CT VSS {lead_c}",
        ".ends tcoil_drawn",
    ]
    return "\n".join(lines) + "\n"


def write(path, values):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(values))
    return path


def paths_text(lead_ohm):
    """The strike benches' include with the tap lead's resistance on the core path's footing."""
    if not math.isfinite(lead_ohm) or lead_ohm <= 0:
        raise ValueError(f"the tap lead's strike resistance {lead_ohm!r} ohm is not positive")
    return "\n".join([
        "* tcoil strike path resistance",
        "* Generated by make coil (python -m coil) from coil/tcoil.toml; do not edit.",
        "* The tap lead from its landing to CT, at the kit's high-resistance values with",
        "* the metal at 125 C, the footing of the core's own strike paths.",
        f".param rpath_lead = {lead_ohm:.4f}",
        "",
    ])


def write_paths(path, lead_ohm):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(paths_text(lead_ohm))
    return path
