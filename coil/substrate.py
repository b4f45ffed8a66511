"""Substrate loss under the coil."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from . import figures, geometry, greenhouse
from . import kit as kitfile

EPS0 = 8.8541878128e-12
EPS_SI = 11.7 * EPS0            # F/m
MU0 = 4e-7 * math.pi
UM = 1e-6
FREQUENCY = 2.45e9
RHO_RANGE = (1.0, 20.0)         # ohm cm, the kit gives no substrate resistivity
SHARES = (0.25, 0.5, 0.25)      # PAD, CT, RFO, as the lumped model splits c_sub
NODES = ("PAD", "CT", "RFO")
GRID = 60                       # log points over the range before the refinement
ELONGATION = 2.0                # largest P^2 / (4 pi A) the disc equivalent is used for
SKIN_MARGIN = 1.0               # least skin depth over coil size for the eddy estimate
EXTENT = 4.0                    # eddy box, outer dimensions wide and deep; doubled, the
                                # loss with its tail moves under 1%
STEP = 4.0                      # um, eddy panels of four Gauss points, about the winding's
                                # 2.8 to 5.4 um over the silicon, its field's finest scale
STRIP = geometry.STRIP          # um, shield strip width
SLOT = geometry.SLOT            # um, slot between shield strips


class SubstrateError(ValueError):
    """An input the substrate estimate can't use; parameter names it."""

    def __init__(self, parameter, message):
        super().__init__(message)
        self.parameter = parameter


def positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SubstrateError(name, f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise SubstrateError(name, f"{name} must be positive and finite, not {value!r}")
    return number


def series_shunt(freq, c_ox, resistance, c_si):
    """Admittance of c_ox in series with resistance parallel to c_si, broadcast over freq."""
    w = 2 * np.pi * np.asarray(freq, dtype=float)[..., None]
    oxide = 1j * w * np.asarray(c_ox)
    silicon = 1 / np.asarray(resistance) + 1j * w * np.asarray(c_si)
    return oxide * silicon / (oxide + silicon)


@dataclass(frozen=True)
class Shunt:
    """Yue and Wong's shunt branch at PAD, CT and RFO; F and ohm, rho in ohm cm."""
    rho: float
    c_ox: tuple
    r_si: tuple
    c_si: tuple

    def admittance(self, freq=FREQUENCY):
        """Y to ground of each node, last axis PAD, CT, RFO."""
        return series_shunt(freq, self.c_ox, self.r_si, self.c_si)

    def conductance(self, freq=FREQUENCY):
        """Shunt conductance summed over the three nodes, S."""
        return np.real(self.admittance(freq)).sum(axis=-1)

    def elements(self):
        return {node: {"c_ox": c, "r_si": r, "c_si": s}
                for node, c, r, s in zip(NODES, self.c_ox, self.r_si, self.c_si)}


def silicon(rho, area, outline):
    """Whole R_si (ohm) and C_si (F) under a footprint of area (um^2) and outline (um).

    R_si is the spreading resistance of the footprint into a half-space, taken as that
    of the disc of equal area, rho / (4 a), which lies within 1% of a square plate's.
    The winding's opening is counted in, because a plate's charge sits mostly near its
    edge. Because R_si C_si = rho eps_si for any homogeneous geometry, the factor sets
    only the level of R_si, and so the resistivity at which the loss peaks."""
    rho = positive("rho", rho)
    area = positive("area", area)
    outline = positive("outline", outline)

    # refuse a footprint too long for a disc to stand in for it
    elongation = outline ** 2 / (4 * math.pi * area)
    if elongation < 1 - 1e-9:
        raise SubstrateError("outline", f"outline {outline} um is shorter than a circle's "
                                        f"around {area} um^2")
    if elongation > ELONGATION:
        raise SubstrateError("outline", f"outline {outline} um around {area} um^2 is too "
                                        f"elongated for the disc equivalent")

    radius = math.sqrt(area * UM * UM / math.pi)
    r_si = rho * 1e-2 / (4 * radius)
    c_si = EPS_SI * 4 * radius
    return r_si, c_si


def shunt(c_ox, rho, area, outline):
    """The shunt network of a winding with oxide capacitance c_ox (F), split over the nodes."""
    c_ox = positive("c_ox", c_ox)
    r_si, c_si = silicon(rho, area, outline)
    return Shunt(rho=float(rho), c_ox=tuple(c_ox * share for share in SHARES),
                 r_si=tuple(r_si / share for share in SHARES),
                 c_si=tuple(c_si * share for share in SHARES))


def grid(rho_range=RHO_RANGE, count=GRID):
    """Resistivities spaced evenly in log over the range, either order."""
    low, high = sorted(positive("rho_range", value) for value in rho_range)
    return np.geomspace(low, high, count)


def worst(c_ox, area, outline, rho_range=RHO_RANGE, freq=FREQUENCY, count=GRID):
    """The shunt network over rho_range that costs the pad most at freq.

    The cost is the shunt conductance Re(Y) summed over PAD, CT and RFO, so it weighs
    the nodes as if they swung together. The grid's best point is refined between its
    neighbours and kept only if it is lossier."""
    rhos = grid(rho_range, count)
    costs = [shunt(c_ox, rho, area, outline).conductance(freq) for rho in rhos]
    best = int(np.argmax(costs))
    low = rhos[max(best - 1, 0)]
    high = rhos[min(best + 1, len(rhos) - 1)]

    # refine in log rho between the neighbours
    found = rhos[best]
    if high > low:
        result = optimize.minimize_scalar(
            lambda x: -shunt(c_ox, math.exp(x), area, outline).conductance(freq),
            bounds=(math.log(low), math.log(high)), method="bounded",
            options={"xatol": 1e-6, "maxiter": 200})
        if -result.fun > costs[best]:
            found = math.exp(result.x)
    return shunt(c_ox, found, area, outline)


# eddy loss of the coil's field in the silicon

def skin_depth(rho, freq=FREQUENCY):
    """Skin depth (m) of silicon of resistivity rho (ohm cm)."""
    rho = positive("rho", rho)
    return math.sqrt(2 * rho * 1e-2 / (2 * math.pi * freq * MU0))


def winding_pieces(layout):
    """Centre-line pieces PAD to RFO through the tap, closed from RFO's foot to PAD's.

    The closing piece stands for the circuit outside the coil. Without it the net
    current moment of the open path leaves A falling as 1/r, and its integral diverges."""
    pad = [tuple(point) for point in layout.pad_path]
    rfo = [(-x, y) for x, y in reversed(layout.pad_path)]
    return greenhouse.segments(pad + rfo[1:] + [pad[0]])


def current_height(kit, stack):
    """Height (um) of the current above the silicon, the stack's mid-planes by conductance."""
    metals = [kit.metals[name] for name in stack]
    weights = [1 / metal.sheet for metal in metals]
    middles = [metal.height + metal.thickness / 2 for metal in metals]
    return sum(w * z for w, z in zip(weights, middles)) / sum(weights)


def vector_potential(pieces, height, x, y, z):
    """A_x and A_y (T m a A) at points x, y, z (um, z <= 0 in silicon) of straight pieces.

    A straight piece from s to e along x at (y0, h) gives
    mu0 I / (4 pi) (asinh((e - x) / r) - asinh((s - x) / r)), r its distance off the line."""
    x, y, z = np.broadcast_arrays(*[np.asarray(value, dtype=float) for value in (x, y, z)])
    potential = [np.zeros(x.shape), np.zeros(x.shape)]
    for axis, offset, start, end in pieces:
        along, across = (x, y) if axis == 0 else (y, x)
        distance = np.hypot(across - offset, z - height)
        potential[int(axis)] += np.arcsinh((end - along) / distance) \
            - np.arcsinh((start - along) / distance)
    return MU0 / (4 * math.pi) * potential[0], MU0 / (4 * math.pi) * potential[1]


def panels(edges, order=4):
    """Gauss-Legendre nodes and weights over consecutive edges."""
    unit, weights = np.polynomial.legendre.leggauss(order)
    edges = np.asarray(edges, dtype=float)
    middle = 0.5 * (edges[1:] + edges[:-1])[:, None]
    half = 0.5 * (edges[1:] - edges[:-1])[:, None]
    return (middle + half * unit).ravel(), (half * weights).ravel()


def graded(low, high, step, inside, ratio=1.3):
    """Panel edges from low to high, step wide over inside, growing by ratio beyond it."""
    first, last = max(low, inside[0]), min(high, inside[1])
    count = max(int(math.ceil((last - first) / step)), 1)
    edges = list(np.linspace(first, last, count + 1))
    width = step
    while edges[-1] < high:
        width *= ratio
        edges.append(min(edges[-1] + width, high))
    width = step
    while edges[0] > low:
        width *= ratio
        edges.insert(0, max(edges[0] - width, low))
    return np.array(edges)


def field_integral(pieces, height, box, step=STEP):
    """Integral of |A|^2 (m^5 T^2 a A^2) over box (x0, x1, y0, y1, depth) in um below z = 0.

    Panels are step wide over the pieces and grow outside them and with depth."""
    x0, x1, y0, y1, depth = (float(value) for value in box)
    pieces = np.asarray(pieces, dtype=float)
    along_x, along_y = pieces[pieces[:, 0] == 0], pieces[pieces[:, 0] == 1]
    xs = np.concatenate([along_x[:, 2:].ravel(), along_y[:, 1]])
    ys = np.concatenate([along_y[:, 2:].ravel(), along_x[:, 1]])
    margin = 2 * height
    nodes_x, weights_x = panels(graded(x0, x1, step, (xs.min() - margin, xs.max() + margin)))
    nodes_y, weights_y = panels(graded(y0, y1, step, (ys.min() - margin, ys.max() + margin)))
    nodes_z, weights_z = panels(graded(-depth, 0.0, step, (-step, 0.0)))
    grid_x, grid_y = np.meshgrid(nodes_x, nodes_y, indexing="ij")
    plane = np.outer(weights_x, weights_y)

    # sum each depth in turn to keep the arrays to one plane
    total = 0.0
    for z, weight in zip(nodes_z, weights_z):
        a_x, a_y = vector_potential(pieces, height, grid_x, grid_y, z)
        total += weight * np.sum(plane * (a_x * a_x + a_y * a_y))
    return float(total) * UM ** 3


@dataclass(frozen=True)
class Eddy:
    """Low-frequency eddy loss of the coil's field in the silicon at one resistivity."""
    rho: float            # ohm cm
    power: float          # W at 1 A peak through PAD to RFO, the box's tail added
    power_box: float      # W inside the box alone
    r_eddy: float         # ohm, PAD to RFO
    r_half: float         # ohm added to each half
    skin_depth: float     # m
    box: tuple            # um, (x0, x1, y0, y1, depth)


def eddy_loss(pieces, height, rho, box, current=1.0, freq=FREQUENCY, step=STEP):
    """Power (W) that a peak current in pieces loses in silicon of resistivity rho.

    P = sigma omega^2 / 2 times the integral of |A|^2, with A from the coil alone, so the
    field of the eddy currents is ignored. That holds while the skin depth is large
    against the coil."""
    sigma = 1 / (positive("rho", rho) * 1e-2)
    current = positive("current", current)
    omega = 2 * math.pi * positive("freq", freq)
    return 0.5 * sigma * omega ** 2 * current ** 2 * field_integral(pieces, height, box, step)


def eddy(layout, rho, kit=None, extent=EXTENT, freq=FREQUENCY, step=STEP):
    """Eddy loss of the drawn winding as a series resistance, at resistivity rho (ohm cm).

    The silicon is a box centred on the spiral, extent outer dimensions wide and as deep.
    Far off, the closed winding's A is a dipole's, falling as 1/r^2, so the integral
    beyond a box of size R falls only as 1/R. The tail is therefore added as the box's
    integral less the half-size box's, which gives the whole half-space. It counts
    silicon beyond a skin depth too, so it errs high."""
    kit = kit or kitfile.load()
    # The eddy currents' own field, left out, opposes the coil's, so from a third of a
    # skin depth up to one the estimate errs high; beyond that it is refused.
    outer = layout.spec.outer
    depth = skin_depth(rho, freq)
    if depth < SKIN_MARGIN * outer * UM:
        raise SubstrateError("rho", f"skin depth {depth * 1e6:.0f} um at {rho} ohm cm is "
                                    f"not large against the {outer} um coil")
    x0, y0, x1, y1 = layout.bbox
    middle_x, middle_y = 0.5 * (x0 + x1), 0.5 * (y0 + y1)
    pieces = winding_pieces(layout)
    height = current_height(kit, layout.winding)

    # integrate over the box and over the box halved
    powers = []
    for size in (positive("extent", extent) * outer, 0.5 * extent * outer):
        box = (middle_x - size / 2, middle_x + size / 2, middle_y - size / 2,
               middle_y + size / 2, size)
        powers.append(eddy_loss(pieces, height, rho, box, freq=freq, step=step))
    power = float(2 * powers[0] - powers[1])
    r_eddy = 2 * power
    box = (middle_x - extent * outer / 2, middle_x + extent * outer / 2,
           middle_y - extent * outer / 2, middle_y + extent * outer / 2, extent * outer)
    return Eddy(rho=float(rho), power=power, power_box=float(powers[0]), r_eddy=r_eddy,
                r_half=r_eddy / 2, skin_depth=depth, box=box)


# patterned ground shield

@dataclass(frozen=True)
class Shield:
    """A patterned ground shield's branch at PAD, CT and RFO, and the tap lead's C to it."""
    layer: str
    strip: float          # um
    slot: float           # um
    c_ox: tuple           # F, winding to shield
    r_strip: tuple        # ohm, through the strips to the ground ring
    c_lead: float         # F, tap lead to shield
    r_ring: tuple = (0.0, 0.0, 0.0)     # ohm, along the ring to its VSS pin
    footprint: float = 0.0              # um, side of the square the strips cover
    drawn: bool = False                 # taken from a drawn shield

    def admittance(self, freq=FREQUENCY):
        resistance = tuple(strip + ring for strip, ring in zip(self.r_strip, self.r_ring))
        return series_shunt(freq, self.c_ox, resistance, (0.0, 0.0, 0.0))

    def conductance(self, freq=FREQUENCY):
        return np.real(self.admittance(freq)).sum(axis=-1)

    def elements(self):
        return {node: {"c_ox": c, "r_strip": r, "r_ring": g}
                for node, c, r, g in zip(NODES, self.c_ox, self.r_strip, self.r_ring)}


def strip_resistance(sheet, outer, band, strip=STRIP, slot=SLOT, margin=0.0):
    """Resistance (ohm) of the shield's strips to a ground ring round the footprint.

    Strips run from the ring in to the diagonals in four triangles, with the slots across
    the winding. The ring lies margin um outside the winding's outer edge, and a strip at
    u along its side passes under the winding for a = min(band, outer / 2 - |u|) um, band
    being the winding's depth. It takes current evenly over those a um, so it dissipates
    as sheet (margin + a / 3) / strip would. The strips share the current in proportion
    to a, which gives a triangle sheet (strip + slot) / strip times
    (margin int a^2 + int a^3 / 3) / (int a)^2, or
    (band (outer - 1.5 band) / 3 + margin (outer - 4 band / 3)) / (outer - band)^2.
    The four triangles are in parallel."""
    sheet, outer = positive("sheet", sheet), positive("outer", outer)
    band, strip, slot = positive("band", band), positive("strip", strip), positive("slot", slot)
    margin = float(margin)
    if not math.isfinite(margin) or margin < 0:
        raise SubstrateError("margin", f"margin must be zero or more, not {margin!r}")
    band = min(band, outer / 2)
    triangle = sheet * (strip + slot) / strip \
        * (band * (outer - 1.5 * band) / 3 + margin * (outer - 4 * band / 3)) \
        / (outer - band) ** 2
    return triangle / 4


def ring_resistance(sheets, inner, width, gap):
    """Resistance (ohm) of the ground ring from its pin, opposite the cut, to the strips.

    The ring's layers are taken in parallel, and the strips feed it evenly along its
    centre line, so each half from the pin to the cut counts a third of its own
    resistance, and the halves are in parallel."""
    sheet = 1 / sum(1 / positive("sheet", value) for value in sheets)
    inner, width = positive("inner", inner), positive("width", width)
    length = 8 * (inner + width / 2) - positive("gap", gap)
    return sheet * length / (12 * width)


def shield(layout, layer="poly", kit=None, strip=None, slot=None):
    """The shunt network of a ground shield of layer strips under the winding.

    A drawn shield gives its own strip, slot, footprint and ring. Without one the
    network is that of the shield geometry.build would draw, with strip and slot as
    given. The capacitance takes the kit's area and fringe rows of the winding's lowest
    metal to the shield, and of the transition metal where it lies lower still, as
    figures.capacitances does to the substrate. The slots are narrow against the
    winding's height over the shield, so the area rows are taken over the whole
    footprint of the metal. Field through the slots into the silicon is not counted."""
    kit = kit or kitfile.load()
    if layer not in kit.shields:
        raise SubstrateError("layer", f"no shield layer {layer!r}, only {sorted(kit.shields)}")
    plate = kit.shields[layer]
    spec = layout.spec
    drawn = layout.shield
    if drawn is not None:
        if layer != drawn.layer:
            raise SubstrateError("layer", f"the layout's shield is drawn in {drawn.layer}, "
                                          f"not {layer}")
        for name, value in (("strip", strip), ("slot", slot)):
            if value is not None and abs(value - getattr(drawn, name)) > 1e-9:
                raise SubstrateError(name, f"{name} {value} um is not the drawn shield's "
                                           f"{getattr(drawn, name)} um")
        strip, slot, inner, width = drawn.strip, drawn.slot, drawn.inner, drawn.ring
        gap = drawn.gap[3] - drawn.gap[1]
    else:
        strip = STRIP if strip is None else strip
        slot = SLOT if slot is None else slot
        inner, width, gap = geometry.shield_square(spec), geometry.RING, slot
    bottom, lowest = layout.winding[0], layout.transition[0]
    rows, _, _ = figures.positions(layout)

    # add the winding's lowest metal over the shield
    winding_area = sum((x1 - x0) * (y1 - y0) for name, x0, y0, x1, y1 in layout.rects
                       if name == bottom)
    length = float(np.abs(rows[:, 3] - rows[:, 2]).sum())
    c_wind = plate.overlap[bottom] * winding_area + plate.fringe[bottom] * 2 * length

    # add the transition metal below the winding, less the tap lead
    inner_ring = spec.ring(spec.turns - 1)
    tap_length = inner_ring - spec.width / 2 + spec.outer / 2 + geometry.LEAD
    tap_area = tap_length * spec.tap
    under = sum((x1 - x0) * (y1 - y0) for name, x0, y0, x1, y1 in layout.rects
                if name == lowest)
    c_wind += (plate.overlap[lowest] - plate.overlap[bottom]) * max(under - tap_area, 0.0)
    c_lead = plate.overlap[lowest] * tap_area + plate.fringe[lowest] * 2 * tap_length

    # add the strips to the ring, then the ring to its pin
    band = (spec.outer - spec.opening) / 2
    resistance = strip_resistance(plate.sheet, spec.outer, band, strip, slot,
                                  inner - spec.outer / 2)
    sheets = [kit.layers[name].sheet for name in geometry.RING_LAYERS]
    ring = ring_resistance(sheets, inner, width, gap)
    return Shield(layer=layer, strip=strip, slot=slot,
                  c_ox=tuple(c_wind * share for share in SHARES),
                  r_strip=tuple(resistance / share for share in SHARES), c_lead=c_lead,
                  r_ring=tuple(ring / share for share in SHARES), footprint=2 * inner,
                  drawn=drawn is not None)


# Q of a half

def half_q(r_half, l_half, network=None, freq=FREQUENCY):
    """Q of one half driven at PAD with its far end grounded, Im(Z) / Re(Z).

    The network's PAD branch hangs on the driven end; the branch at the grounded end
    carries no current. With no network this is the metal-only Q, omega L / R."""
    r_half, l_half = positive("r_half", r_half), positive("l_half", l_half)
    omega = 2 * math.pi * positive("freq", freq)
    if network is None:
        return omega * l_half / r_half
    admittance = 1 / (r_half + 1j * omega * l_half) + network.admittance(freq)[0]
    impedance = 1 / admittance
    return impedance.imag / impedance.real


def summary(report, rho_range=RHO_RANGE, freq=FREQUENCY, layer="poly", extent=EXTENT):
    """The substrate's figures for one drawn spiral."""
    kit = kitfile.load()
    layout = geometry.build(report.spec, kit)
    outer = report.spec.outer
    network = worst(report.c_sub, outer * outer, 4 * outer, rho_range, freq)
    lowest = min(positive("rho_range", value) for value in rho_range)
    guard = shield(layout, layer, kit)
    return {
        "worst": network,
        "conductance": float(network.conductance(freq)),
        "eddy_worst": eddy(layout, network.rho, kit, extent, freq),
        "eddy_lowest": eddy(layout, lowest, kit, extent, freq),
        "q_metal": half_q(report.r_dc_27, report.l_half, None, freq),
        "q_substrate": half_q(report.r_dc_27, report.l_half, network, freq),
        "shield": guard,
        "shield_conductance": float(guard.conductance(freq)),
    }
