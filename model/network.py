"""Nodal network of the pad."""

import numpy as np

from .coilfile import BETWEEN, COUPLINGS as PAIR_COUPLINGS, PAIR_HALVES, WINDING_NODES, between_name

PAD, CT, RFO = 0, 1, 2
PINS = {"PAD": PAD, "CT": CT, "RFO": RFO}
AC_GROUND = ("VDD", "VSS")
R0 = 50.0
T0 = 290.0
TNOM = 27.0


def omega(freq):
    return 2 * np.pi * np.asarray(freq, dtype=float)


def capacitor(freq, farads):
    return 1j * omega(freq) * np.asarray(farads)


def between(y, first, second, nodes=3):
    """Nodal stamp of a two-terminal admittance; broadcasts over the leading axes of y."""
    y = np.asarray(y)
    stamp = np.zeros(y.shape + (nodes, nodes), dtype=complex)
    stamp[..., first, first] = y
    stamp[..., second, second] = y
    stamp[..., first, second] = -y
    stamp[..., second, first] = -y
    return stamp


def nodal(names, shape):
    """An empty nodal matrix over named nodes, with stamps for a branch and a shunt."""
    node = {name: index for index, name in enumerate(names)}
    y = np.zeros(shape + (len(names), len(names)), dtype=complex)

    def add(first, second, admittance):
        y[...] += between(admittance * np.ones(shape), node[first], node[second], len(names))

    def ground(name, admittance):
        y[..., node[name], node[name]] += admittance * np.ones(shape)

    return y, add, ground, node


def to_ground(*loads):
    """Nodal stamp of one admittance to ground on each node in turn."""
    loads = np.broadcast_arrays(*[np.asarray(load, dtype=complex) for load in loads])
    stamp = np.zeros(loads[0].shape + (len(loads), len(loads)), dtype=complex)
    for node, load in enumerate(loads):
        stamp[..., node, node] = load
    return stamp


def coupled_halves(freq, l_first, l_second, k, r_first, r_second):
    """Two coupled branches, PAD to CT and CT to RFO, aiding for current from PAD to RFO.

    Each branch is its half's resistance in series with its inductance, and
    M = k sqrt(L1 L2). Parameters broadcast against freq, whose axis is last.
    """
    w = omega(freq)
    mutual = 1j * w * k * np.sqrt(np.asarray(l_first) * np.asarray(l_second))
    z_first = r_first + 1j * w * l_first
    z_second = r_second + 1j * w * l_second
    det = z_first * z_second - mutual * mutual

    # invert the branch impedances
    y11 = z_second / det
    y22 = z_first / det
    y12 = -mutual / det

    # stamp PAD to CT and CT to RFO
    y = np.zeros(np.shape(det) + (3, 3), dtype=complex)
    y[..., PAD, PAD] = y11
    y[..., PAD, CT] = -y11 + y12
    y[..., PAD, RFO] = -y12
    y[..., CT, CT] = y11 + y22 - 2 * y12
    y[..., CT, RFO] = y12 - y22
    y[..., RFO, RFO] = y22
    y[..., CT, PAD] = y[..., PAD, CT]
    y[..., RFO, PAD] = y[..., PAD, RFO]
    y[..., RFO, CT] = y[..., CT, RFO]
    return y


def series_tap(y, z_lead):
    """A 3 x 3 with an impedance put in series with its CT node.

    The node between the two is reduced in closed form rather than by Kron
    reduction, so a zero impedance gives back y exactly instead of a singular matrix."""
    y = np.asarray(y)
    z_lead = np.asarray(z_lead)[..., None, None]
    outer = [PAD, RFO]
    y_tt = y[..., CT:CT + 1, CT:CT + 1]
    scale = 1 / (1 + z_lead * y_tt)
    y_at = y[..., outer, CT:CT + 1]
    y_ta = y[..., CT:CT + 1, outer]
    result = np.array(np.broadcast_to(y, np.broadcast_shapes(y.shape, z_lead.shape)),
                      dtype=complex)
    result[..., CT:CT + 1, CT:CT + 1] = y_tt * scale
    result[..., outer, CT:CT + 1] = y_at * scale
    result[..., CT:CT + 1, outer] = y_ta * scale
    ends = (Ellipsis,) + np.ix_(outer, outer)
    result[ends] = y[ends] - z_lead * y_at @ y_ta * scale
    return result


def tcoil(freq, l_half, k_coil, r_half, c_wind, c_sub, c_lead=0.0, lead_r=0.0, lead_l=0.0):
    """The coil subcircuit: equal halves, winding capacitance, a split substrate and the tap lead.

    The substrate's half for the tap sits on the winding's tap, and the lead's R and L
    run from there to CT, where the lead's own capacitance sits."""
    y = coupled_halves(freq, l_half, l_half, k_coil, r_half, r_half)
    sub = capacitor(freq, c_sub)
    y = y + to_ground(sub / 4, sub / 2, sub / 4)
    y = series_tap(y, lead_r + 1j * omega(freq) * lead_l)
    y = y + between(capacitor(freq, c_wind), PAD, RFO)
    return y + to_ground(0.0, capacitor(freq, c_lead), 0.0)


def drawn_tcoil(freq, coil, temp):
    """The drawn coil's 3 x 3 on PAD, CT and RFO: ladders, substrate and tap lead.

    Nodes beyond the pins are the tap landing, the ladders' inner nodes, the
    lead's middle and the three substrate nodes; they are reduced away. Every
    resistor but the silicon's follows tc_al."""
    freq = np.asarray(freq, dtype=float)
    w = omega(freq) * np.ones(np.shape(temp) + (1,) * freq.ndim)
    heat = 1 + coil["tc_al"] * (np.asarray(temp, dtype=float)[..., None] - TNOM)
    names = ["PAD", "CT", "RFO", "tap", "pad1", "pad2", "rfo1", "rfo2", "lead1",
             "sub_pad", "sub_tap", "sub_rfo"]
    y, add, ground, node = nodal(names, w.shape)

    # ladders
    for half, outer, series, inner in (("pad", "PAD", ("pad1", "pad2"), "pad2"),
                                       ("rfo", "RFO", ("rfo1", "rfo2"), "rfo2")):
        add(outer, series[0], 1 / (coil[f"{half}_r0"] * heat))
        add(inner, "tap", 1 / (coil[f"{half}_r1"] * heat) + 1 / (1j * w * coil[f"{half}_l1"]))

    # coupled series inductors, pad1 to pad2 and rfo2 to rfo1, aiding
    l_pad, l_rfo = coil["pad_l0"], coil["rfo_l0"]
    mutual = coil["k_ladder"] * np.sqrt(l_pad * l_rfo)
    det = 1j * w * (l_pad * l_rfo - mutual * mutual)
    y_pad, y_rfo, y_mutual = l_rfo / det, l_pad / det, -mutual / det
    ends = ((node["pad1"], node["pad2"]), (node["rfo2"], node["rfo1"]))
    for (a, b), (c, d), value in (((ends[0]), (ends[0]), y_pad), ((ends[1]), (ends[1]), y_rfo),
                                  ((ends[0]), (ends[1]), y_mutual),
                                  ((ends[1]), (ends[0]), y_mutual)):
        y[..., a, c] += value
        y[..., b, d] += value
        y[..., a, d] -= value
        y[..., b, c] -= value

    # winding, substrate and lead
    add("PAD", "RFO", 1j * w * coil["c_wind"])
    for name, pin in (("pad", "PAD"), ("tap", "tap"), ("rfo", "RFO")):
        add(pin, f"sub_{name}", 1j * w * coil[f"sub_{name}_cox"])
        ground(f"sub_{name}", 1 / coil[f"sub_{name}_rsi"] + 1j * w * coil[f"sub_{name}_csi"])
    add("tap", "lead1", 1 / (coil["lead_r"] * heat))
    add("lead1", "CT", 1 / (1j * w * coil["lead_l"]))
    ground("CT", 1j * w * coil["lead_c"])
    return reduce(y, (node["PAD"], node["CT"], node["RFO"]))


def heated(r_half, tc_al, temp):
    """Winding resistance at temp (C), linear about the simulator's 27 C."""
    return np.asarray(r_half) * (1 + np.asarray(tc_al) * (np.asarray(temp) - TNOM))


def pad(freq, coil, core, bond, bridge=0.0):
    """Nodal admittance of the pad alone on PAD, CT and RFO.

    coil is the 3 x 3 of the coil, core the core's own 3 x 3 (tap, bridge MIM,
    their losses), bond the bond pad's and leads' capacitors as read_bond gives
    them and bridge any capacitance added from PAD to RFO.
    """
    y = coil + core
    for name, (first, second, farads) in bond.items():
        y = y + bond_stamp(freq, name, first, second, farads)
    return y + between(capacitor(freq, bridge), PAD, RFO)


def bond_stamp(freq, name, first, second, farads):
    """Nodal stamp of one capacitor between two named nodes, VDD and VSS at AC ground."""
    if first in AC_GROUND and second in AC_GROUND:
        raise ValueError(f"{name} runs from {first} to {second}, both at AC ground")
    if first in AC_GROUND:
        first, second = second, first
    for node in (first, second):
        if node not in PINS and node not in AC_GROUND:
            raise ValueError(f"{name} reaches {node}, which the pad does not have")
    y = capacitor(freq, farads)
    if second in AC_GROUND:
        return shunt(y, PINS[first])
    return between(y, PINS[first], PINS[second])


def shunt(y, node, nodes=3):
    """Nodal stamp of one admittance from a node to ground."""
    y = np.asarray(y)
    stamp = np.zeros(y.shape + (nodes, nodes), dtype=complex)
    stamp[..., node, node] = y
    return stamp


def reduce(y, keep):
    """Kron reduction onto the nodes in keep, the others left floating."""
    size = y.shape[-1]
    keep = list(keep)
    drop = [node for node in range(size) if node not in keep]
    if not drop:
        return y
    kk = y[..., keep, :][..., :, keep]
    kd = y[..., keep, :][..., :, drop]
    dk = y[..., drop, :][..., :, keep]
    dd = y[..., drop, :][..., :, drop]
    return kk - kd @ np.linalg.solve(dd, dk)


def two_port(y):
    """PAD and RFO as ports 1 and 2, CT floating."""
    return reduce(y, (PAD, RFO))


def s_from_y(y, z0=R0):
    """Scattering matrix of an admittance matrix, every port referred to a real z0."""
    unit = np.eye(y.shape[-1])
    normal = z0 * y
    return np.linalg.solve(unit + normal, unit - normal)


def driven(y, r0=R0):
    """PAD and RFO voltages with a 1 V source behind r0 at PAD and y loaded as given."""
    y = np.array(y, dtype=complex)
    y[..., PAD, PAD] += 1 / r0
    current = np.zeros(y.shape[:-1], dtype=complex)
    current[..., PAD] = 1 / r0
    volts = np.linalg.solve(y, current[..., None])[..., 0]
    return volts[..., PAD], volts[..., RFO]


def loaded(y, y_port):
    """The pad's nodal admittance with the far port's admittance on RFO."""
    y = np.array(y, dtype=complex)
    y[..., RFO, RFO] += y_port
    return y


def reflection(v_pad):
    """S11 from the PAD voltage of a 1 V source behind 50 ohm."""
    return 2 * np.asarray(v_pad) - 1


def db(value):
    return 20 * np.log10(np.maximum(np.abs(value), 1e-15))


def loss_db(v_rfo, y_bank, r0=R0):
    """Available power of the source over the power into the load resistors alone.

    y_bank is the current leaving the resistors' far end per volt on RFO, so
    the power is Re(V conj(y_bank V)) / 2, as the rf bench takes it.
    """
    delivered = 0.5 * np.real(np.conj(y_bank)) * np.abs(v_rfo) ** 2
    if np.any(delivered <= 0):
        raise ValueError("no power reaches the far-port resistors")
    return 10 * np.log10(1 / (8 * r0) / delivered)


def available_gain(s):
    """Available gain of a two-port fed from its reference impedance."""
    return np.abs(s[..., 1, 0]) ** 2 / (1 - np.abs(s[..., 1, 1]) ** 2)


def noise_figure_db(gain, kelvin):
    """Noise figure of a passive two-port at one physical temperature."""
    return 10 * np.log10(1 + np.asarray(kelvin) / T0 * (1 / np.asarray(gain) - 1))


def fit(temps, values, order=2):
    """Polynomial in temperature through values[i] at temps[i], one per element."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values)
    if len(temps) <= order:
        raise ValueError(f"{len(temps)} temperatures can't fix a polynomial of order {order}")
    vander = np.vander(temps, order + 1, increasing=True)
    flat = values.reshape(len(temps), -1)
    coeffs, *_ = np.linalg.lstsq(vander, flat, rcond=None)
    return coeffs.reshape((order + 1,) + values.shape[1:])


def at_temperature(coeffs, temps):
    """Values of a fit at each of temps, stacked on a new leading axis."""
    temps = np.atleast_1d(np.asarray(temps, dtype=float))
    powers = temps[:, None] ** np.arange(len(coeffs))
    return np.tensordot(powers, coeffs, axes=(1, 0))


# The pair's transformer. P's pins come first, then N's mirror pins.
PAIR_PINS = ("PADP", "CTP", "RFOP", "PADN", "CTN", "RFON")


def coupled_inductors(freq, inductance, ends, nodes):
    """Nodal stamp of coupled inductors, each from the first node of its ends to the second.

    inductance is their matrix, (n, n); the stamp is A (jwL)^-1 A^T with A the
    inductors' incidence, over freq's axes."""
    w = omega(freq)
    branch = np.linalg.inv(1j * w[..., None, None] * np.asarray(inductance))
    incidence = np.zeros((nodes, len(ends)))
    for index, (first, second) in enumerate(ends):
        incidence[first, index] = 1.0
        incidence[second, index] = -1.0
    return incidence @ branch @ incidence.T


def pair_inductance(selfs, coupling):
    """The 4 x 4 of the halves from their inductances and coupling(first, second)."""
    selfs = [np.asarray(value, dtype=float) for value in selfs]
    matrix = np.zeros(np.broadcast_shapes(*[value.shape for value in selfs]) + (4, 4))
    for index, value in enumerate(selfs):
        matrix[..., index, index] = value
    for first, second in PAIR_COUPLINGS:
        i, j = PAIR_HALVES.index(first), PAIR_HALVES.index(second)
        matrix[..., i, j] = matrix[..., j, i] = coupling(first, second) * np.sqrt(
            selfs[i] * selfs[j])
    return matrix


def differential_halves(inductance):
    """One side's two halves under differential drive, from the 4 x 4 of P1, P2, N1, N2.

    N carries the negative of P's currents, so a mutual inductance to N counts
    against P's own: L_first = L_P1 - M_P1N1, L_second = L_P2 - M_P2N2 and
    M = M_P1P2 - M_P1N2. Returns L_first, L_second and k = M / sqrt(L_first L_second)."""
    inductance = np.asarray(inductance)
    l_first = inductance[..., 0, 0] - inductance[..., 0, 2]
    l_second = inductance[..., 1, 1] - inductance[..., 1, 3]
    mutual = inductance[..., 0, 1] - inductance[..., 0, 3]
    return l_first, l_second, mutual / np.sqrt(l_first * l_second)


def differential_tcoil(freq, pair, temp):
    """One side of the pair under differential drive, from the lumped transformer's netlist.

    The side is the lone coil's circuit with the differential halves, both at r_half,
    and each winding node's capacitance to ground and to N's nodes."""
    freq = np.asarray(freq, dtype=float)
    temp = np.asarray(temp, dtype=float)[..., None]
    inductance = pair_inductance([pair[f"l_{half}"] for half in PAIR_HALVES],
                                 lambda first, second: pair[f"k_{first}{second}"])
    l_first, l_second, k = differential_halves(inductance)
    r_half = heated(pair["r_half"], pair["tc_al"], temp)
    lead_r = heated(pair["lead_p_r"], pair["tc_al"], temp)

    # stamp the halves and each node's ground capacitance
    y = coupled_halves(freq, l_first, l_second, k, r_half, r_half)
    y = y + to_ground(*[capacitor(freq, pair[f"c_p_{node}"]) for node in WINDING_NODES])
    y = y + between(capacitor(freq, pair["c_p_wind"]), PAD, RFO)

    # A capacitor from P's node a to N's node b carries V_a + V_b, because N's nodes sit
    # at minus P's. Taken as the differential mode of the six-port, (Ypp - Ypn - Ynp +
    # Ynn) / 2, it stamps half its admittance on (a, a), (b, b), (a, b) and (b, a), which
    # is 2C to ground for a mirror pair.
    for p_node, n_node in BETWEEN:
        admittance = capacitor(freq, pair[between_name(p_node, n_node)]) / 2
        first, second = WINDING_NODES.index(p_node), WINDING_NODES.index(n_node)
        for row in (first, second):
            for column in (first, second):
                y[..., row, column] += admittance

    # run the tap lead from the winding's tap to CT
    y = series_tap(y, lead_r + 1j * omega(freq) * pair["lead_p_l"])
    return y + to_ground(0.0, capacitor(freq, pair["lead_p_c"]), 0.0)


def drawn_pair(freq, pair, temp):
    """The drawn transformer's 6 x 6 on PADP, CTP, RFOP, PADN, CTN and RFON.

    The ladders' inner nodes, the tap landings, the leads' middles and the six
    ground nodes are reduced away. Every resistor but the ground's follows tc_al."""
    freq = np.asarray(freq, dtype=float)
    grid = freq * np.ones(np.shape(temp) + (1,) * freq.ndim)
    w = omega(grid)
    heat = 1 + pair["tc_al"] * (np.asarray(temp, dtype=float)[..., None] - TNOM)
    names = list(PAIR_PINS)
    for winding in ("p", "n"):
        names += [f"tap{winding}", f"lead{winding}"]
        names += [f"{winding}{half}{end}" for half in "12" for end in "ab"]
        names += [f"sub_{winding}_{node}" for node in ("pad", "tap", "rfo")]
    y, add, ground, node = nodal(names, w.shape)

    # stamp the ladders, outer pin to a, L0 from a to b, R1 || L1 from b to the tap landing
    ends = []
    for winding, pad, rfo in (("p", "PADP", "RFOP"), ("n", "PADN", "RFON")):
        for half, outer in (("1", pad), ("2", rfo)):
            name, a, b = f"{winding}{half}", f"{winding}{half}a", f"{winding}{half}b"
            add(outer, a, 1 / (pair[f"{name}_r0"] * heat))
            add(b, f"tap{winding}",
                1 / (pair[f"{name}_r1"] * heat) + 1 / (1j * w * pair[f"{name}_l1"]))
            # every half's current runs from its PAD towards its RFO
            ends.append((node[a], node[b]) if half == "1" else (node[b], node[a]))

    # couple the series inductors
    inductance = pair_inductance([pair[f"{half}_l0"] for half in PAIR_HALVES],
                                 lambda first, second: pair[f"k_{first}{second}"])
    y[...] += coupled_inductors(grid, inductance, ends, len(names))

    # join the windings, then add the ground and the tap leads
    pins = {"p": dict(zip(WINDING_NODES, ("PADP", "tapp", "RFOP"))),
            "n": dict(zip(WINDING_NODES, ("PADN", "tapn", "RFON")))}
    for p_node, n_node in BETWEEN:
        add(pins["p"][p_node], pins["n"][n_node], 1j * w * pair[between_name(p_node, n_node)])
    for winding in ("p", "n"):
        add(pins[winding]["pad"], pins[winding]["rfo"], 1j * w * pair[f"c_{winding}_wind"])
    for winding, pins in (("p", ("PADP", "tapp", "RFOP")), ("n", ("PADN", "tapn", "RFON"))):
        for node_name, pin in zip(("pad", "tap", "rfo"), pins):
            site = f"{winding}_{node_name}"
            add(pin, f"sub_{site}", 1j * w * pair[f"sub_{site}_cox"])
            ground(f"sub_{site}", 1 / pair[f"sub_{site}_rsi"] + 1j * w * pair[f"sub_{site}_csi"])
        ct = f"CT{winding.upper()}"
        add(f"tap{winding}", f"lead{winding}", 1 / (pair[f"lead_{winding}_r"] * heat))
        add(f"lead{winding}", ct, 1 / (1j * w * pair[f"lead_{winding}_l"]))
        ground(ct, 1j * w * pair[f"lead_{winding}_c"])
    return reduce(y, range(len(PAIR_PINS)))


def differential_half(y):
    """One side's 3 x 3 on PAD, CT and RFO under differential drive of a 6 x 6.

    With N's pins at the negative of P's voltages v, P's currents are (Ypp - Ypn) v
    and N's -(Ynn - Ynp) v. The mean of the two sides, (Ypp - Ypn - Ynp + Ynn) / 2,
    is either one when the pair is symmetric."""
    y = np.asarray(y)
    p, n = slice(0, 3), slice(3, 6)
    return (y[..., p, p] - y[..., p, n] - y[..., n, p] + y[..., n, n]) / 2


def drawn_differential_tcoil(freq, pair, temp):
    """One side of the pair under differential drive, from the drawn transformer's netlist."""
    return differential_half(drawn_pair(freq, pair, temp))
