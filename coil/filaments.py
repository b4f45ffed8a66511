"""Partial-inductance filament solve."""

import argparse
import math
import time
from dataclasses import dataclass, field

import numpy as np
import scipy.linalg

from . import geometry
from . import greenhouse
from . import kit as kitfile

MU0 = 4e-7 * math.pi
LIMIT = 3000        # filaments in one solve
NEAR = 4.0          # filament sizes apart within which the GMD is taken exactly
BLOCK = 256         # rows of the inductance matrix filled at a time
FREQUENCIES = (0.0, 0.1e9, 0.25e9, 0.5e9, 1e9, 1.5e9, 2e9, 2.45e9, 3e9, 3.5e9, 4e9, 4.5e9,
               5e9, 5.5e9, 6e9)


class FilamentError(ValueError):
    """A garbled network, or one too large to solve."""


@dataclass(frozen=True)
class Bar:
    """A straight rectangular bar of one metal, lengths in um."""
    axis: int           # 0 runs along x, 1 along y
    centre: float       # across the axis, in the plane
    height: float       # bottom
    width: float
    thickness: float
    start: float        # along the axis; current runs from start to end
    end: float
    sheet: float        # ohm a square

    def check(self):
        if self.axis not in (0, 1):
            raise FilamentError(f"bar axis {self.axis!r} is not 0 (x) or 1 (y)")
        for name in ("centre", "height", "width", "thickness", "start", "end", "sheet"):
            value = getattr(self, name)
            if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
                raise FilamentError(f"bar {name} {value!r} is not a finite number")
        for name in ("width", "thickness", "sheet"):
            if getattr(self, name) <= 0:
                raise FilamentError(f"bar {name} {getattr(self, name)!r} is not positive")
        if self.start == self.end:
            raise FilamentError(f"bar from {self.start} to {self.end} um has no length")


@dataclass
class Bundle:
    """Parallel filaments of one axis and one span, each a rectangle in cross-section."""
    axis: int
    start: float
    end: float
    across: np.ndarray      # centre in the plane, um
    middle: np.ndarray      # centre height, um
    width: np.ndarray
    thickness: np.ndarray
    resistivity: np.ndarray  # ohm um

    @property
    def count(self):
        return len(self.across)


@dataclass
class Network:
    """Bars and filament bundles between nodes, resistors, shorts and ports."""
    nodes: int = 0
    branches: list = field(default_factory=list)    # (Bar or Bundle, from node, to node)
    resistors: list = field(default_factory=list)   # (node, node, ohm)
    shorts: list = field(default_factory=list)      # (node, node)
    ports: list = field(default_factory=list)       # (plus, minus), current in at plus

    def node(self):
        self.nodes += 1
        return self.nodes - 1

    def add_bar(self, bar, first, second):
        bar.check()
        self.branches.append((bar, first, second))

    def add_bundle(self, bundle, first, second):
        self.branches.append((bundle, first, second))

    def add_resistor(self, first, second, ohm):
        if not math.isfinite(ohm) or ohm <= 0:
            raise FilamentError(f"resistor of {ohm!r} ohm between nodes {first} and {second} "
                                "is not positive")
        self.resistors.append((first, second, ohm))

    def add_short(self, first, second):
        self.shorts.append((first, second))

    def add_port(self, plus, minus):
        self.ports.append((plus, minus))


@dataclass
class Solution:
    """Port impedances of one solve, SI units."""
    frequencies: np.ndarray
    z: np.ndarray           # (frequency, port, port), ohm
    l_dc: np.ndarray        # (port, port), H, the limit f -> 0
    count: int              # filaments
    seconds: float

    @property
    def resistance(self):
        return self.z.real

    @property
    def inductance(self):
        omega = 2 * np.pi * self.frequencies
        found = self.z.imag / np.where(omega > 0, omega, 1.0)[:, None, None]
        return np.where((omega > 0)[:, None, None], found, self.l_dc[None])


# ---------------------------------------------------------------- filaments

def skin_depth(resistivity, frequency):
    """Skin depth in um of a metal of resistivity ohm um, infinite at DC."""
    if frequency <= 0:
        return math.inf
    return math.sqrt(resistivity * 1e-6 / (math.pi * frequency * MU0)) * 1e6


def divisions(size, edge, refine=1.0):
    """Edges of cells across size, finer towards both sides, the outer cells at most edge.

    The cells follow a cosine, so the outer ones are size (1 - cos(pi / n)) / 2."""
    count = 1
    while size * (1 - math.cos(math.pi / count)) / 2 > edge:
        count += 1
    count = max(1, math.ceil(count * refine - 1e-9))
    return size * (1 - np.cos(np.pi * np.arange(count + 1) / count)) / 2


def mesh(bar, frequency, refine=1.0):
    """A bar split across width and thickness, two cells a skin depth at its sides."""
    resistivity = bar.sheet * bar.thickness
    edge = skin_depth(resistivity, frequency) / 2
    across = divisions(bar.width, edge, refine)
    up = divisions(bar.thickness, edge, refine)
    widths, thicknesses = np.meshgrid(np.diff(across), np.diff(up), indexing="ij")
    centres, middles = np.meshgrid(0.5 * (across[1:] + across[:-1]), 0.5 * (up[1:] + up[:-1]),
                                   indexing="ij")
    count = widths.size
    return Bundle(axis=bar.axis, start=bar.start, end=bar.end,
                  across=bar.centre - bar.width / 2 + centres.ravel(),
                  middle=bar.height + middles.ravel(),
                  width=widths.ravel(), thickness=thicknesses.ravel(),
                  resistivity=np.full(count, resistivity))


def rectangle_primitive(x, y):
    """F with d4F / dx2 dy2 = ln(x^2 + y^2), even in x and y."""
    x, y = np.abs(x), np.abs(y)
    square = x * x + y * y
    logarithm = np.log(np.where(square > 0, square, 1.0))
    return ((6 * x * x * y * y - x ** 4 - y ** 4) * logarithm / 24
            + (x ** 3 * y * np.arctan2(y, x) + x * y ** 3 * np.arctan2(x, y)) / 3
            - 25 * x * x * y * y / 24)


def log_gmd(apart, above, width_a, thickness_a, width_b, thickness_b):
    """ln of the geometric mean distance of two rectangles, centres apart by (apart, above).

    Exact, from the four-fold integral of ln r over both sections."""
    total = 0.0
    for u, sign_u in ((apart + (width_a + width_b) / 2, 1), (apart - (width_a - width_b) / 2, -1),
                      (apart + (width_a - width_b) / 2, -1), (apart - (width_a + width_b) / 2, 1)):
        for v, sign_v in ((above + (thickness_a + thickness_b) / 2, 1),
                          (above - (thickness_a - thickness_b) / 2, -1),
                          (above + (thickness_a - thickness_b) / 2, -1),
                          (above - (thickness_a + thickness_b) / 2, 1)):
            total = total + sign_u * sign_v * rectangle_primitive(u, v)
    return total / (2 * width_a * thickness_a * width_b * thickness_b)


def log_gmd_far(apart, above, width_a, thickness_a, width_b, thickness_b):
    """The same to second order in size over distance, for rectangles well apart."""
    square = apart * apart + above * above
    spread = thickness_a ** 2 + thickness_b ** 2 - width_a ** 2 - width_b ** 2
    return 0.5 * np.log(square) + (apart * apart - above * above) * spread / (24 * square * square)


def gather(bundles):
    """Every filament of a list of bundles as flat arrays."""
    def join(name):
        return np.concatenate([getattr(bundle, name) for bundle in bundles])

    def repeat(values):
        return np.concatenate([np.full(bundle.count, value)
                               for bundle, value in zip(bundles, values)])

    start = repeat([bundle.start for bundle in bundles])
    end = repeat([bundle.end for bundle in bundles])
    return {"axis": repeat([bundle.axis for bundle in bundles]),
            "low": np.minimum(start, end), "high": np.maximum(start, end),
            "sign": np.sign(end - start), "length": np.abs(end - start),
            "across": join("across"), "middle": join("middle"), "width": join("width"),
            "thickness": join("thickness"), "resistivity": join("resistivity")}


def inductance_matrix(filaments):
    """Partial self and mutual inductances of every filament pair, signed by direction, H.

    Each pair takes the Neumann integral of two filaments at the geometric mean distance of
    their sections (Ruehli, Inductance calculations in a complex integrated circuit
    environment, IBM Journal of Research and Development, 1972). Perpendicular pairs do not
    couple."""
    count = len(filaments["axis"])
    matrix = np.zeros((count, count))
    size = np.maximum(filaments["width"], filaments["thickness"])
    for first in range(0, count, BLOCK):
        rows = slice(first, min(first + BLOCK, count))

        def pair(name):
            return filaments[name][rows, None], filaments[name][None, :]

        axis_a, axis_b = pair("axis")
        across_a, across_b = pair("across")
        middle_a, middle_b = pair("middle")
        width_a, width_b = pair("width")
        thickness_a, thickness_b = pair("thickness")
        size_a, size_b = size[rows, None], size[None, :]
        apart = np.broadcast_to(across_a - across_b, (rows.stop - rows.start, count))
        above = np.broadcast_to(middle_a - middle_b, apart.shape)
        sections = [np.broadcast_to(value, apart.shape)
                    for value in (width_a, thickness_a, width_b, thickness_b)]

        # take the exact GMD near, the series beyond
        near = np.hypot(apart, above) < NEAR * np.maximum(size_a, size_b)
        logarithm = np.empty(apart.shape)
        far = ~near
        logarithm[far] = log_gmd_far(apart[far], above[far], *(side[far] for side in sections))
        logarithm[near] = log_gmd(apart[near], above[near], *(side[near] for side in sections))

        low_a, low_b = pair("low")
        high_a, high_b = pair("high")
        sign_a, sign_b = pair("sign")
        integral = greenhouse.neumann(low_a, high_a, low_b, high_b, np.exp(logarithm))
        matrix[rows] = np.where(axis_a == axis_b,
                                MU0 / (4 * np.pi) * 1e-6 * integral * sign_a * sign_b, 0.0)
    return 0.5 * (matrix + matrix.T)


# ---------------------------------------------------------------- circuit

def merged(network):
    """Each node's representative after the shorts, and the count of distinct ones."""
    parent = list(range(network.nodes))

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second in network.shorts:
        parent[root(first)] = root(second)
    roots = sorted({root(node) for node in range(network.nodes)})
    index = {node: place for place, node in enumerate(roots)}
    return np.array([index[root(node)] for node in range(network.nodes)], dtype=int), len(roots)


def grounds(edges, count, ports):
    """One node of each connected part, held at zero; ports must not span two parts."""
    parent = list(range(count))

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second in edges:
        parent[root(first)] = root(second)
    for number, (plus, minus) in enumerate(ports):
        if root(plus) != root(minus):
            raise FilamentError(f"port {number + 1} joins two unconnected parts of the network")
    return sorted({root(node) for node in range(count)})


def check(network):
    if not network.ports:
        raise FilamentError("the network has no port")
    if not network.branches:
        raise FilamentError("the network has no bar")
    used = [node for _, first, second in network.branches for node in (first, second)]
    used += [node for first, second, _ in network.resistors for node in (first, second)]
    used += [node for pair in network.shorts + network.ports for node in pair]
    for node in used:
        if not isinstance(node, (int, np.integer)) or not 0 <= node < network.nodes:
            raise FilamentError(f"node {node!r} is not one of the network's {network.nodes}")


def impedance(network, frequencies, mesh_frequency=None, refine=1.0, log=None):
    """Port impedance matrix of a network at each frequency, DC included.

    Bars are split for the skin depth at mesh_frequency, by default the highest asked.
    refine multiplies the cells across each bar's width and thickness."""
    started = time.time()
    check(network)
    frequencies = np.asarray(frequencies, dtype=float)
    if (frequencies.ndim != 1 or frequencies.size == 0 or not np.all(np.isfinite(frequencies))
            or np.any(frequencies < 0)):
        raise FilamentError(f"frequencies {frequencies!r} are not a list of finite values, "
                            "each at least 0")
    if mesh_frequency is None:
        mesh_frequency = float(frequencies.max())
    report = log or (lambda text: None)

    # split the bars
    bundles, ends = [], []
    for branch, first, second in network.branches:
        bundle = mesh(branch, mesh_frequency, refine) if isinstance(branch, Bar) else branch
        bundles.append(bundle)
        ends.append((first, second))
    count = sum(bundle.count for bundle in bundles)

    # Too many filaments raise rather than coarsen the centres, so a solve never loses
    # accuracy unseen.
    if count > LIMIT:
        raise FilamentError(f"{count} filaments exceed the limit of {LIMIT} for one solve")
    report(f"{count} filaments in {len(bundles)} bars, split for "
           f"{mesh_frequency / 1e9:g} GHz")
    filaments = gather(bundles)
    inductance = inductance_matrix(filaments)
    resistance = filaments["resistivity"] * filaments["length"] / (
        filaments["width"] * filaments["thickness"])

    # join filaments and resistors to the merged nodes
    index, nodes = merged(network)
    incidence = np.zeros((nodes, count))
    column = 0
    edges = []
    for bundle, (first, second) in zip(bundles, ends):
        incidence[index[first], column:column + bundle.count] += 1.0
        incidence[index[second], column:column + bundle.count] -= 1.0
        column += bundle.count
        edges.append((index[first], index[second]))
    conductance = np.zeros((nodes, nodes))
    for first, second, ohm in network.resistors:
        a, b = index[first], index[second]
        if a == b:
            continue
        conductance[[a, b], [a, b]] += 1 / ohm
        conductance[a, b] -= 1 / ohm
        conductance[b, a] -= 1 / ohm
        edges.append((a, b))
    ports = [(index[plus], index[minus]) for plus, minus in network.ports]
    for number, (plus, minus) in enumerate(ports):
        if plus == minus:
            raise FilamentError(f"port {number + 1} is shorted")
    keep = np.setdiff1d(np.arange(nodes), grounds(edges, nodes, ports))
    excite = np.zeros((nodes, len(ports)))
    for number, (plus, minus) in enumerate(ports):
        excite[plus, number] += 1.0
        excite[minus, number] -= 1.0
    excite = excite[keep]
    incidence = incidence[keep]
    conductance = conductance[np.ix_(keep, keep)]

    # solve DC, taking L from the energy of its currents
    admittance = incidence / resistance @ incidence.T + conductance
    voltages = np.linalg.solve(admittance, excite)
    currents = (incidence.T @ voltages) / resistance[:, None]
    l_dc = currents.T @ inductance @ currents
    z_dc = excite.T @ voltages

    z = np.zeros((len(frequencies), len(ports), len(ports)), dtype=complex)
    for number, frequency in enumerate(frequencies):
        if frequency == 0:
            z[number] = z_dc
            report("  DC")
            continue
        branch = 2j * np.pi * frequency * inductance
        branch[np.diag_indices(count)] += resistance
        solved = scipy.linalg.solve(branch, incidence.T.astype(complex), assume_a="sym",
                                    check_finite=False)
        admittance = incidence @ solved + conductance
        z[number] = excite.T @ np.linalg.solve(admittance, excite.astype(complex))
        report(f"  {frequency / 1e9:g} GHz")
    return Solution(frequencies=frequencies, z=z, l_dc=l_dc, count=count,
                    seconds=time.time() - started)


# ---------------------------------------------------------------- drawn coil

@dataclass
class CoilNetworks:
    halves: Network     # ports PAD to landing, landing to RFO
    lead: Network       # port landing to CT


@dataclass
class CoilSolution:
    frequencies: np.ndarray
    r_halves: np.ndarray    # (frequency, 2), ohm, PAD half first
    l_halves: np.ndarray    # (frequency, 2), H
    mutual: np.ndarray      # (frequency,), H
    k: np.ndarray
    r_lead: np.ndarray
    l_lead: np.ndarray
    halves: Solution
    lead: Solution


def metal_of(kit, name):
    if name not in kit.metals:
        raise FilamentError(f"metal {name!r} is not one of {', '.join(kit.metals)}")
    return kit.metals[name]


def check_piece(piece, kit, where):
    if piece.axis not in (0, 1):
        raise FilamentError(f"{where}: axis {piece.axis!r} is not along x (0) or y (1)")
    if not piece.stack:
        raise FilamentError(f"{where}: no metal")
    metals = [metal_of(kit, name) for name in piece.stack]
    heights = [metal.height for metal in metals]
    if heights != sorted(heights) or len(set(piece.stack)) != len(piece.stack):
        raise FilamentError(f"{where}: stack {piece.stack} is not bottom first")
    for lower, upper in zip(piece.stack[:-1], piece.stack[1:]):
        try:
            kit.cut_between(lower, upper)
        except kitfile.KitError as error:
            raise FilamentError(f"{where}: {error}") from error
    if not piece.width > 0:
        raise FilamentError(f"{where}: width {piece.width!r} um is not positive")
    if piece.start == piece.end:
        raise FilamentError(f"{where}: starts and ends at {piece.start} um")


def point(piece, place):
    along = piece.start if place == "start" else piece.end
    return (along, piece.offset) if piece.axis == 0 else (piece.offset, along)


def box(piece):
    low, high = sorted((piece.start, piece.end))
    half = piece.width / 2
    if piece.axis == 0:
        return (low, piece.offset - half, high, piece.offset + half)
    return (piece.offset - half, low, piece.offset + half, high)


def stitch(network, kit, stack, nodes, box_of, share=0.5):
    """Join neighbouring metals of a stack at one end with a share of the piece's cuts."""
    for lower, upper in zip(stack[:-1], stack[1:]):
        cut = kit.cut_between(lower, upper)
        count = geometry.cut_count(tuple(geometry.snap(v) for v in box_of), cut) * share
        if count > 0:
            network.add_resistor(nodes[lower], nodes[upper], cut.resistance / count)


def joint(network, kit, item, before, after, where):
    """Cuts of a Joint: those between the two stacks, and any stitching either stack."""
    stack_before, nodes_before = before
    stack_after, nodes_after = after
    if not isinstance(item.cuts, dict) or not item.cuts:
        raise FilamentError(f"{where}: no cuts")
    pairs = {frozenset((stack_before[0], stack_after[-1])): (stack_before[0], stack_after[-1]),
             frozenset((stack_before[-1], stack_after[0])): (stack_before[-1], stack_after[0])}
    joined = False
    for name, count in item.cuts.items():
        if name not in kit.cuts:
            raise FilamentError(f"{where}: cut {name!r} is not one of {', '.join(kit.cuts)}")
        if not isinstance(count, (int, np.integer)) or count <= 0:
            raise FilamentError(f"{where}: {count!r} {name} is not a positive count")
        cut = kit.cuts[name]
        metals = frozenset((cut.below, cut.above))
        ohm = cut.resistance / count
        if metals in pairs:
            metal_before, metal_after = pairs[metals]
            network.add_resistor(nodes_before[metal_before], nodes_after[metal_after], ohm)
            joined = True
        elif metals <= set(stack_before):
            network.add_resistor(nodes_before[cut.below], nodes_before[cut.above], ohm)
        elif metals <= set(stack_after):
            network.add_resistor(nodes_after[cut.below], nodes_after[cut.above], ohm)
        else:
            raise FilamentError(f"{where}: {name} joins neither {'+'.join(stack_before)} nor "
                                f"{'+'.join(stack_after)}")
    if not joined:
        raise FilamentError(f"{where}: no cut joins {'+'.join(stack_before)} to "
                            f"{'+'.join(stack_after)}")


def corner_ends(items):
    """Right-angle bends at the start and end of each piece, between equal widths."""
    ends = {}
    for number, item in enumerate(items):
        if not isinstance(item, geometry.Piece):
            continue
        bends = 0
        for neighbour in (number - 1, number + 1):
            other = items[neighbour] if 0 <= neighbour < len(items) else None
            if (isinstance(other, geometry.Piece) and other.axis != item.axis
                    and abs(other.width - item.width) < 1e-9):
                bends += 1
        ends[number] = bends
    return ends


def corner_factor(piece, bends):
    """Scale on a bar's sheet resistance for the corner squares at its ends.

    Centre-line bars meeting at a bend count the corner square as one square, where
    current crowding round the inner corner makes it about 0.56 of a square, so each
    bar gives back half of the difference at each bend. The inductance keeps the
    centre-line length, as Greenhouse's sum does."""
    length = abs(piece.end - piece.start)
    saving = 0.5 * (1 - geometry.CORNER) * bends * piece.width
    return max(1 - saving / length, 0.5)


def chain(network, kit, items, name, before=None):
    """Bars, stitches and joints of one drawn path; the nodes at its two ends.

    before is the stack and nodes the path starts from when it begins with a Joint."""
    if not items:
        raise FilamentError(f"{name}: no pieces")
    bends = corner_ends(items)
    first = last = None
    pending = None
    for number, item in enumerate(items):
        where = f"{name}, item {number + 1}"
        if isinstance(item, geometry.Joint):
            if pending is not None:
                raise FilamentError(f"{where}: two joints in a row")
            if last is None and before is None:
                raise FilamentError(f"{where}: a joint with no piece before it")
            pending = (item, where)
            continue
        if not isinstance(item, geometry.Piece):
            raise FilamentError(f"{where}: {type(item).__name__} is not a Piece or a Joint")
        check_piece(item, kit, where)

        # continue from the piece or the stack before
        if last is not None:
            gap = math.dist(point(last[0], "end"), point(item, "start"))
            if gap > 1e-6:
                raise FilamentError(f"{where}: starts {gap:.3f} um from where the piece before "
                                    "ends")
        previous = (last[0].stack, last[1]) if last is not None else before
        start = {}
        if pending is None and previous is not None:
            shared = set(previous[0]) & set(item.stack)
            if not shared:
                raise FilamentError(f"{where}: shares no metal with the piece before and no "
                                    "joint lies between")
            start = {metal: previous[1][metal] for metal in shared}
        for metal in item.stack:
            start.setdefault(metal, network.node())
        if pending is not None:
            joint(network, kit, pending[0], previous, (item.stack, start), pending[1])
            pending = None
        end = {metal: network.node() for metal in item.stack}

        # add one bar a metal and stitch the stack at both ends
        factor = corner_factor(item, bends[number])
        for metal_name in item.stack:
            metal = kit.metals[metal_name]
            network.add_bar(Bar(axis=item.axis, centre=item.offset, height=metal.height,
                                width=item.width, thickness=metal.thickness, start=item.start,
                                end=item.end, sheet=metal.sheet * factor),
                            start[metal_name], end[metal_name])
        stitch(network, kit, item.stack, start, box(item))
        stitch(network, kit, item.stack, end, box(item))
        if first is None:
            first = (item, start)
        last = (item, end)
    if pending is not None:
        raise FilamentError(f"{pending[1]}: a joint with no piece after it")
    return first, last


def tie(network, nodes):
    """One port node joined to every metal of an end piece."""
    port = network.node()
    for node in nodes.values():
        network.add_short(port, node)
    return port


def winding(network, kit, pad_path, rfo_path, names):
    """Both halves of one winding joined at their tap landing, ported PAD to the landing
    and the landing to RFO; the stack the halves land on."""
    (_, pad_start), (pad_last, pad_end) = chain(network, kit, pad_path, names[0])
    (_, rfo_start), (rfo_last, rfo_end) = chain(network, kit, rfo_path, names[1])
    gap = math.dist(point(pad_last, "end"), point(rfo_last, "end"))
    if gap > 1e-6:
        raise FilamentError(f"the {names[2]} end {gap:.3f} um apart, not on one tap landing")
    pad = tie(network, pad_start)
    rfo = tie(network, rfo_start)
    landing = tie(network, pad_end)
    network.add_short(landing, tie(network, rfo_end))
    network.add_port(pad, landing)
    network.add_port(landing, rfo)
    return pad_last.stack


def tap_network(kit, lead, stack, name):
    """A tap lead on its own, ported from its landing, every winding metal joined, to its pin."""
    if not lead or not isinstance(lead[0], geometry.Joint):
        raise FilamentError(f"the {name} does not begin with the landing's joint")
    tap = Network()
    landing = tap.node()
    before = (stack, {metal: landing for metal in stack})
    _, (_, lead_end) = chain(tap, kit, lead, name, before=before)
    tap.add_port(landing, tie(tap, lead_end))
    return tap


def from_layout(layout, kit=None):
    """Networks of a drawn spiral's two halves and of its tap lead."""
    kit = kit or kitfile.load()
    halves = getattr(layout, "halves", None)
    lead = getattr(layout, "lead", None)
    if halves is None or lead is None or len(halves) != 2:
        raise FilamentError("the layout records no drawn current paths (halves and lead)")
    network = Network()
    stack = winding(network, kit, *halves, ("PAD half", "RFO half", "halves"))
    return CoilNetworks(halves=network, lead=tap_network(kit, lead, stack, "tap lead"))


def solve_networks(halves, leads, frequencies, refine, log, mesh_frequency):
    """Port impedances of the halves and of each tap lead, solved apart."""
    report = log or (lambda text: None)
    report("halves")
    found = impedance(halves, frequencies, mesh_frequency, refine=refine, log=log)
    solved = []
    for number, lead in enumerate(leads):
        report("tap lead" if len(leads) == 1 else f"tap lead {number + 1}")
        solved.append(impedance(lead, frequencies, mesh_frequency, refine=refine, log=log))
    return found, solved


def solve(layout, kit=None, frequencies=FREQUENCIES, refine=1.0, log=None,
          mesh_frequency=None):
    """Each half's R and L, their coupling, and the tap lead's R and L at each frequency.

    k is positive when the halves aid for current from PAD through the landing to RFO."""
    kit = kit or kitfile.load()
    networks = from_layout(layout, kit)
    halves, (lead,) = solve_networks(networks.halves, [networks.lead], frequencies, refine,
                                     log, mesh_frequency)
    resistance, inductance = halves.resistance, halves.inductance
    r_halves = np.stack([resistance[:, 0, 0], resistance[:, 1, 1]], axis=1)
    l_halves = np.stack([inductance[:, 0, 0], inductance[:, 1, 1]], axis=1)
    mutual = 0.5 * (inductance[:, 0, 1] + inductance[:, 1, 0])
    return CoilSolution(frequencies=halves.frequencies, r_halves=r_halves, l_halves=l_halves,
                        mutual=mutual, k=mutual / np.sqrt(l_halves[:, 0] * l_halves[:, 1]),
                        r_lead=lead.resistance[:, 0, 0], l_lead=lead.inductance[:, 0, 0],
                        halves=halves, lead=lead)


# ---------------------------------------------------------------- transformer pair

@dataclass
class PairNetworks:
    halves: Network     # ports P1, P2, N1, N2
    leads: tuple        # P's tap lead, then N's


@dataclass
class PairSolution:
    frequencies: np.ndarray
    r_halves: np.ndarray    # (frequency, 4), ohm, P1, P2, N1, N2
    l_halves: np.ndarray    # (frequency, 4), H
    resistance: np.ndarray  # (frequency, 4, 4), ohm
    inductance: np.ndarray  # (frequency, 4, 4), H
    r_leads: np.ndarray     # (frequency, 2), ohm, P's lead first
    l_leads: np.ndarray     # (frequency, 2), H
    halves: Solution
    leads: tuple


@dataclass
class PairFigures:
    """Differential and common coils of a pair, and each half, over frequency; SI units."""
    frequencies: np.ndarray
    l_d: np.ndarray
    m_d: np.ndarray
    k_d: np.ndarray
    r_d: np.ndarray
    q_d: np.ndarray
    l_c: np.ndarray
    m_c: np.ndarray
    k_c: np.ndarray
    r_c: np.ndarray
    q_c: np.ndarray
    l_halves: np.ndarray    # (frequency, 4)
    r_halves: np.ndarray    # (frequency, 4), with the mutual resistance of its partner
    q_halves: np.ndarray    # (frequency, 4)


P1, P2, N1, N2 = range(4)
PAIR_HALVES = ("PADP half", "RFOP half", "PADN half", "RFON half")
SIGN_FREQUENCIES = (0.0, 2.45e9)


def pair_from_layout(layout, kit=None):
    """Networks of a transformer pair's four halves and of its two tap leads."""
    kit = kit or kitfile.load()
    halves = getattr(layout, "halves", None)
    leads = getattr(layout, "leads", None)
    if halves is None or leads is None or len(halves) != 4 or len(leads) != 2:
        raise FilamentError("the layout records no pair of drawn windings (four halves and "
                            "two leads)")
    network = Network()
    stacks = [winding(network, kit, halves[0], halves[1], (*PAIR_HALVES[:2], "P halves")),
              winding(network, kit, halves[2], halves[3], (*PAIR_HALVES[2:], "N halves"))]
    taps = tuple(tap_network(kit, lead, stack, f"{name} tap lead")
                 for lead, stack, name in zip(leads, stacks, "PN"))
    return PairNetworks(halves=network, leads=taps)


def solve_pair(layout, kit=None, frequencies=FREQUENCIES, refine=1.0, log=None,
               mesh_frequency=None, check=True):
    """The four halves' R and L matrices and both tap leads' R and L at each frequency.

    Each half's current runs from its winding's PAD towards its RFO. With check, the
    windings must oppose as drawn and aid for differential current (check_pair)."""
    kit = kit or kitfile.load()
    networks = pair_from_layout(layout, kit)
    halves, leads = solve_networks(networks.halves, list(networks.leads), frequencies, refine,
                                   log, mesh_frequency)
    resistance, inductance = halves.resistance, halves.inductance
    found = PairSolution(
        frequencies=halves.frequencies, r_halves=np.diagonal(resistance, axis1=1, axis2=2).copy(),
        l_halves=np.diagonal(inductance, axis1=1, axis2=2).copy(), resistance=resistance,
        inductance=inductance,
        r_leads=np.stack([lead.resistance[:, 0, 0] for lead in leads], axis=1),
        l_leads=np.stack([lead.inductance[:, 0, 0] for lead in leads], axis=1),
        halves=halves, leads=tuple(leads))
    if check:
        check_pair(found)
    return found


def pair_figures(solution):
    """Differential and common coils seen from P1, and each half's L, R and Q.

    The differential half's resistance takes the mutual resistances as its inductance
    takes the mutual inductances, so R_d = R_P1 - R_P1N1 + R_P1P2 - R_P1N2, which the
    through current sees as the spiral's halves do."""
    l, r = solution.inductance, solution.resistance
    omega = 2 * np.pi * solution.frequencies

    def side(sign):
        self_l = l[:, P1, P1] + sign * 0.5 * (l[:, P1, N1] + l[:, N1, P1])
        mutual = 0.5 * (l[:, P1, P2] + l[:, P2, P1]) + sign * 0.5 * (l[:, P1, N2] + l[:, N2, P1])
        loss = (r[:, P1, P1] + sign * 0.5 * (r[:, P1, N1] + r[:, N1, P1])
                + 0.5 * (r[:, P1, P2] + r[:, P2, P1]) + sign * 0.5 * (r[:, P1, N2] + r[:, N2, P1]))
        return self_l, mutual, mutual / self_l, loss, omega * self_l / loss

    l_d, m_d, k_d, r_d, q_d = side(-1)
    l_c, m_c, k_c, r_c, q_c = side(1)
    partner = (P2, P1, N2, N1)
    l_halves = np.diagonal(l, axis1=1, axis2=2)
    r_halves = np.diagonal(r, axis1=1, axis2=2) + np.stack(
        [0.5 * (r[:, half, other] + r[:, other, half]) for half, other in enumerate(partner)],
        axis=1)
    return PairFigures(frequencies=solution.frequencies, l_d=l_d, m_d=m_d, k_d=k_d, r_d=r_d,
                       q_d=q_d, l_c=l_c, m_c=m_c, k_c=k_c, r_c=r_c, q_c=q_c,
                       l_halves=l_halves.copy(), r_halves=r_halves,
                       q_halves=omega[:, None] * l_halves / r_halves)


def check_pair(solution, frequencies=SIGN_FREQUENCIES):
    """Raise unless the windings oppose for current from PAD to RFO in both, so that they
    aid for differential current: M_P1N1 < 0, M_P1N2 < 0 and L_d > L_P1 > L_c."""
    figures = pair_figures(solution)
    l = solution.inductance
    for frequency in frequencies:
        found = np.flatnonzero(np.isclose(solution.frequencies, frequency, rtol=0, atol=1.0))
        if not len(found):
            raise FilamentError(f"the sign check needs the solve at {frequency / 1e9:g} GHz, "
                                "which it lacks")
        at = int(found[0])
        where = "DC" if frequency == 0 else f"{frequency / 1e9:g} GHz"
        m_n1, m_n2 = l[at, P1, N1], l[at, P1, N2]
        l_d, l_p1, l_c = figures.l_d[at], l[at, P1, P1], figures.l_c[at]
        values = (f"M_P1N1 {m_n1 * 1e9:.4f} nH, M_P1N2 {m_n2 * 1e9:.4f} nH, L_d "
                  f"{l_d * 1e9:.4f} nH, L_P1 {l_p1 * 1e9:.4f} nH, L_c {l_c * 1e9:.4f} nH")
        if not (m_n1 < 0 and m_n2 < 0):
            raise FilamentError(f"at {where} the windings aid for current from PAD to RFO in "
                                f"both, so they oppose for differential current ({values})")
        if not l_d > l_p1 > l_c:
            raise FilamentError(f"at {where} L_d > L_P1 > L_c does not hold ({values})")


def main():
    parser = argparse.ArgumentParser(description="Filament solve of a drawn T-coil")
    parser.add_argument("outer", type=float)
    parser.add_argument("width", type=float)
    parser.add_argument("spacing", type=float)
    parser.add_argument("turns", type=int)
    parser.add_argument("transition", type=float)
    parser.add_argument("--metal", default="met5")
    parser.add_argument("--transition-metal", default="met4")
    parser.add_argument("--tap-width", type=float)
    parser.add_argument("--refine", type=float, default=1.0)
    args = parser.parse_args()

    kit = kitfile.load()
    spec = geometry.Spec(outer=args.outer, width=args.width, spacing=args.spacing,
                         turns=args.turns, transition=args.transition, metal=args.metal,
                         transition_metal=args.transition_metal, tap_width=args.tap_width)
    layout = geometry.build(spec, kit)
    found = solve(layout, kit, refine=args.refine, log=print)
    print(f"halves: {found.halves.count} filaments in {found.halves.seconds:.1f} s, "
          f"lead: {found.lead.count} in {found.lead.seconds:.1f} s")
    print("     GHz  R PAD  R RFO  L PAD nH  L RFO nH      k  R lead  L lead nH  Q PAD")
    for number, frequency in enumerate(found.frequencies):
        r_pad, r_rfo = found.r_halves[number]
        l_pad, l_rfo = found.l_halves[number]
        q = 2 * np.pi * frequency * l_pad / r_pad
        print(f"{frequency / 1e9:8.3f} {r_pad:6.3f} {r_rfo:6.3f} {l_pad * 1e9:9.4f} "
              f"{l_rfo * 1e9:9.4f} {found.k[number]:6.4f} {found.r_lead[number]:7.4f} "
              f"{found.l_lead[number] * 1e9:10.4f} {q:6.2f}")


if __name__ == "__main__":
    main()
