"""Coil figures from the geometry."""

import math
import numbers
from dataclasses import dataclass, field

import numpy as np

from . import filaments
from . import geometry
from . import greenhouse
from . import kit as kitfile

HOT = 125.0
ROOM = 27.0
CORNER_SAVING = 1 - geometry.CORNER   # squares a right-angle bend takes off the centre-line count
LEAD_BUDGET = 0.3   # ohm, tap landing to CT on the core path's footing


@dataclass
class Report:
    """Figures of one drawn spiral; lengths in um, SI units otherwise."""
    spec: geometry.Spec
    area: float
    footprint: float
    l_half: float
    l_halves: tuple
    mutual: float
    k: float
    r_dc_27: float
    r_dc_125: float
    r_dc_halves_27: tuple
    r_dc_halves_125: tuple
    q_dc: float
    frequency: float
    r_tap_27: float
    c_wind: float
    c_sub: float
    c_tap: float
    winding_length: float
    landings: list = field(default_factory=list)

    def as_dict(self):
        names = ("area", "l_half", "k", "r_dc_27", "r_dc_125", "q_dc", "c_wind", "c_sub")
        return {name: getattr(self, name) for name in names}


def pad_rows(layout):
    return greenhouse.segments(layout.pad_path)


def rfo_rows(layout):
    """The RFO half, CT to RFO: the PAD half mirrored about x = 0 and run backwards."""
    mirrored = [(-x, y) for x, y in reversed(layout.pad_path)]
    return greenhouse.segments(mirrored)


def inductances(layout, kit):
    thickness = geometry.thickness(kit, layout.winding)
    return greenhouse.halves(pad_rows(layout), rfo_rows(layout), layout.spec.width, thickness)


def path_rows(items):
    """Centre-line rows (axis, offset, start, end) of a drawn path's pieces."""
    return np.array([(item.axis, item.offset, item.start, item.end) for item in items
                     if isinstance(item, geometry.Piece)], dtype=float).reshape(-1, 4)


def pair_inductances(layout, kit):
    """Greenhouse's 4 x 4 matrix of a transformer pair's drawn halves, P1, P2, N1, N2.

    Each half's current runs from its winding's PAD towards its RFO, so the RFO halves,
    drawn from their pins, are run backwards."""
    thickness = geometry.thickness(kit, layout.winding)
    parts = []
    for number, half in enumerate(layout.halves):
        rows = path_rows(half)
        if number % 2:
            rows = rows[::-1][:, [0, 1, 3, 2]]
        parts.append(rows)
    return greenhouse.matrix(tuple(parts), layout.spec.width, thickness)


def path_length(points):
    points = np.asarray(points)
    return float(np.abs(np.diff(points, axis=0)).sum())


def corners(points):
    rows = greenhouse.segments(points)
    return int(np.sum(rows[1:, 0] != rows[:-1, 0]))


def resistances(layout, kit):
    """Metal and cut resistance of each half at 27 C, PAD half first, and of the tap branch."""
    spec = layout.spec
    w, s, t = spec.width, spec.spacing, spec.transition
    winding = geometry.sheet(kit, layout.winding)
    over = geometry.sheet(kit, layout.over)
    transition = geometry.sheet(kit, layout.transition)
    both = 1 / (1 / over + 1 / transition)
    joint = kit.cut_between(layout.transition[-1], layout.over[0])

    squares = path_length(layout.pad_path) / w - CORNER_SAVING * corners(layout.pad_path)
    base = winding * squares
    metal = [base, base]
    cuts = [0.0, 0.0]

    # the half below at a crossing runs through the column instead of its own jog
    height = 2 * w + s
    stretch = winding * ((w + 2 * s + spec.pitch) / w - 2 * CORNER_SAVING)
    column = transition * ((w + 2 * s) / height + spec.pitch / t)
    landings = {landing.name: landing for landing in layout.landings}
    for index, _, lengths in layout.crossings:
        below = 0 if index % 2 == 1 else 1
        metal[below] += column - stretch
        for ring in (index + 1, index + 2):
            record = landings[f"crossing {index + 1}, ring {ring}"]
            cuts[below] += joint.resistance / record.counts[joint.name]
        for length in lengths:
            metal[below] -= (winding - both) * length / w

    # a three-metal winding runs on met4 and met5 alone where its met3 is cut, landings aside
    if layout.over != layout.winding:
        boxes = [landing.box for landing in layout.landings if landing.name != "PAD entry"]
        for index, half in enumerate(layout.halves):
            length = sum(bare_length(piece, boxes) for piece in half
                         if isinstance(piece, geometry.Piece) and piece.stack == layout.over)
            metal[index] += (over - winding) * length / w

    # both halves share the landing at the tap, and the tap branch carries its cuts
    shared = layout.ct_landing / 2
    for half in (0, 1):
        metal[half] -= (winding - both) * shared / w
    inner = spec.ring(spec.turns - 1)
    lead = (inner - w / 2 + spec.outer / 2 + geometry.LEAD) / spec.tap
    tap = transition * lead + joint.resistance / landings["centre tap"].counts[joint.name]
    return metal, cuts, tap


def bare_length(piece, boxes):
    """Length of a piece's centre line that lies over none of the boxes."""
    low, high = sorted((piece.start, piece.end))
    covered = []
    for x0, y0, x1, y1 in boxes:
        across, along = ((y0, y1), (x0, x1)) if piece.axis == 0 else ((x0, x1), (y0, y1))
        if across[0] < piece.offset < across[1]:
            start, end = max(along[0], low), min(along[1], high)
            if end > start:
                covered.append((start, end))
    length, at = 0.0, low
    for start, end in sorted(covered):
        length += max(0.0, start - at)
        at = max(at, end)
    return length + max(0.0, high - at)


def positions(layout):
    """Every centre-line piece of the whole winding with its place, PAD 0 to RFO 1."""
    pad = np.asarray(layout.pad_path)
    rfo = np.array([(-x, y) for x, y in reversed(layout.pad_path)])
    points = np.vstack([pad, rfo[1:]])
    rows = greenhouse.segments(points)
    lengths = np.abs(rows[:, 3] - rows[:, 2])
    total = lengths.sum()
    ends = np.cumsum(lengths) / total
    return rows, ends - lengths / total, ends


def capacitances(layout, kit):
    """Bridge and substrate capacitance of the winding, and the tap lead's to substrate."""
    spec = layout.spec
    w, s = spec.width, spec.spacing
    bottom = kit.metals[layout.winding[0]]
    footprint = layout.over[0]
    lowest = kit.metals[layout.transition[0]]
    rows, start, end = positions(layout)

    # sidewall between neighbouring turns, each weighted by the square of its share
    # of the PAD to RFO voltage
    per_um = sum(kit.metals[name].sidewall_cap / (s + kit.metals[name].sidewall_offset)
                 for name in layout.winding)
    c_wind = 0.0
    count = len(rows)
    for first in range(count):
        for second in range(first + 1, count):
            a, b = rows[first], rows[second]
            if a[0] != b[0] or abs(abs(a[1] - b[1]) - spec.pitch) > 1e-6 or a[1] * b[1] <= 0:
                continue
            low = max(min(a[2], a[3]), min(b[2], b[3]))
            high = min(max(a[2], a[3]), max(b[2], b[3]))
            if high <= low:
                continue
            x = np.linspace(low, high, 41)
            place_a = start[first] + (end[first] - start[first]) * (x - a[2]) / (a[3] - a[2])
            place_b = start[second] + (end[second] - start[second]) * (x - b[2]) / (b[3] - b[2])
            c_wind += per_um * np.trapezoid((place_a - place_b) ** 2, x)

    # the half above each crossing over the column of the half below
    overlap = kit.overlap[(layout.over[0], layout.transition[-1])]
    gap = spec.transition / 2
    area = w * s + 2 * w * (gap + w / 2)
    jogs = [(0.5 * (start[index] + end[index])) for index, row in enumerate(rows)
            if row[0] == 1 and row[1] == 0.0 and abs(abs(row[3] - row[2]) - spec.pitch) < 1e-6]
    for place in jogs[:len(jogs) // 2]:
        c_wind += overlap * area * (1 - 2 * place) ** 2

    # Substrate: the winding's lowest metal, and the transition where it lies lower still.
    # A three-metal winding is taken as met3 over all of met4's area, because where
    # its own met3 is cut the transition's met3 mostly lies below.
    winding_area = sum((x1 - x0) * (y1 - y0) for name, x0, y0, x1, y1 in layout.rects
                       if name == footprint)
    length = float(np.abs(rows[:, 3] - rows[:, 2]).sum())
    c_sub = bottom.area_cap * winding_area + bottom.fringe_cap * 2 * length
    tap_area = tap_length = 0.0
    inner = spec.ring(spec.turns - 1)
    tap_length = inner - w / 2 + spec.outer / 2 + geometry.LEAD
    tap_area = tap_length * spec.tap
    under = sum((x1 - x0) * (y1 - y0) for name, x0, y0, x1, y1 in layout.rects
                if name == lowest.name)
    c_sub += (lowest.area_cap - bottom.area_cap) * max(under - tap_area, 0.0)
    c_tap = lowest.area_cap * tap_area + lowest.fringe_cap * 2 * tap_length
    return c_wind, c_sub, c_tap


def coil_values():
    """tc_al and the Q frequency from ip/tcoil.sp."""
    from model.coilfile import read_coil
    values = read_coil()
    return values["tc_al"], values["f_q"]


def report(layout, kit=None, tc=None, frequency=None):
    kit = kit or kitfile.load()
    if tc is None or frequency is None:
        file_tc, file_frequency = coil_values()
        tc = file_tc if tc is None else tc
        frequency = file_frequency if frequency is None else frequency
    spec = layout.spec
    l_pad, l_rfo, mutual = inductances(layout, kit)
    metal, cuts, tap = resistances(layout, kit)
    hot = 1 + tc * (HOT - ROOM)
    dc = tuple(m + c for m, c in zip(metal, cuts))
    l_half = 0.5 * (l_pad + l_rfo)
    omega = 2 * math.pi * frequency
    c_wind, c_sub, c_tap = capacitances(layout, kit)
    x0, y0, x1, y1 = layout.bbox
    return Report(
        spec=spec, area=(x1 - x0) * (y1 - y0), footprint=spec.outer ** 2,
        l_half=l_half, l_halves=(l_pad, l_rfo), mutual=mutual,
        k=mutual / math.sqrt(l_pad * l_rfo),
        r_dc_27=sum(dc) / 2, r_dc_125=sum(dc) / 2 * hot,
        r_dc_halves_27=dc, r_dc_halves_125=tuple(value * hot for value in dc),
        q_dc=omega * l_half / (sum(dc) / 2), frequency=frequency, r_tap_27=tap,
        c_wind=c_wind, c_sub=c_sub, c_tap=c_tap,
        winding_length=path_length(layout.pad_path) * 2, landings=layout.landings)


def lead_resistance(layout, kit=None, tc=None):
    """The tap lead from its landing to the CT pin on the core path's footing.

    That is the kit's high-resistance sheet and cut values with the metal at 125 C, as
    the core's path report takes them, so one figure serves every corner."""
    return path_resistance(layout.lead, layout.transition, kit, tc)


def path_resistance(path, transition, kit=None, tc=None):
    """A tap lead's pieces and joints on transition, on the core path's footing."""
    kit = kit or kitfile.load()
    tc = coil_values()[0] if tc is None else tc
    pieces = [item for item in path if isinstance(item, geometry.Piece)]
    if not pieces:
        raise ValueError("the layout records no tap lead")
    sheet = 1 / sum(1 / kit.metals[name].sheet_high for name in transition)
    bends = sum(first.axis != second.axis for first, second in zip(pieces[:-1], pieces[1:]))
    squares = sum(abs(piece.end - piece.start) / piece.width for piece in pieces) \
        - CORNER_SAVING * bends
    cuts = sum(kit.cuts[name].resistance_high / count for item in path
               if isinstance(item, geometry.Joint) for name, count in item.cuts.items())
    return sheet * (1 + tc * (HOT - ROOM)) * squares + cuts


def q_solved(layout, kit=None, frequency=None):
    """Q of each half at frequency from the filament solve, PAD half first.

    The halves' mutual resistance is added to each, because the through current from
    PAD to RFO flows in both halves."""
    kit = kit or kitfile.load()
    frequency = frequency or coil_values()[1]
    solution = filaments.solve(layout, kit, frequencies=(0.0, frequency))
    resistance = solution.r_halves[-1] + solution.halves.resistance[-1, 0, 1]
    return tuple(2 * math.pi * frequency * solution.l_halves[-1] / resistance)


def spiral(outer, width, spacing, turns, transition, metal="met5", transition_metal="met4",
           tap_width=None, tc=None, frequency=None):
    """Checked geometry and figures of one centre-tapped symmetric square spiral.

    Parameters are ASITIC's Symsq ones (lengths in um); tap_width defaults to the
    narrowest lead the strike allows on the transition metal. Raises
    geometry.GeometryError naming the parameter at fault."""
    if isinstance(turns, numbers.Integral) or (isinstance(turns, float) and turns.is_integer()):
        turns = int(turns)
    kit = kitfile.load()
    if tap_width is None and metal in geometry.TRANSITIONS:
        stack = geometry.TRANSITIONS[metal].get(transition_metal)
        if stack:
            tap_width = geometry.least_width(kit, stack)
    spec = geometry.Spec(outer=outer, width=width, spacing=spacing, turns=turns,
                         transition=transition, metal=metal, transition_metal=transition_metal,
                         tap_width=tap_width)
    layout = geometry.build(spec, kit)
    return report(layout, kit, tc=tc, frequency=frequency)


# ---------------------------------------------------------------- transformer pair

SIDE_HALO = 8.0     # um, Magic's sidehalo: facing edges farther apart are not coupled
CELL = 1.0          # um, largest cell the boxes are cut into
PAIR_NETS = ("P", "N")
NODE_SHARES = (0.25, 0.5, 0.25)     # PAD, CT, RFO, as the spiral splits its ground


@dataclass
class PairCapacitance:
    """Capacitances of a transformer pair, F; nodes in the order PAD, CT, RFO."""
    ground: dict        # net -> per node, to the substrate or the shield
    between: np.ndarray  # (3, 3), P's nodes by N's
    bridge: dict        # net -> PAD to RFO across the winding's own turns
    lead: dict          # net -> the tap lead's, on CT
    shield: str = None


def node_weights(place):
    """Shares of PAD, CT and RFO at places along a winding, 0 at PAD and 1 at RFO."""
    place = np.clip(np.asarray(place, dtype=float), 0.0, 1.0)
    return np.stack([np.clip(1 - 2 * place, 0, None), 1 - np.abs(2 * place - 1),
                     np.clip(2 * place - 1, 0, None)], axis=-1)


def conductors(layout, net, metal, x, y):
    """Place along the winding (0 PAD to 1 RFO) of points of a net's metal, and whether
    each lies on the tap lead rather than the winding.

    Each point takes the nearest centre line among the net's pieces on that metal, or
    among all its pieces where none is on it. The lead is held at CT, place 0.5."""
    index = PAIR_NETS.index(net)
    halves = layout.halves[2 * index:2 * index + 2]
    segments = []
    for number, half in enumerate(halves):
        pieces = [item for item in half if isinstance(item, geometry.Piece)]
        total = sum(abs(item.end - item.start) for item in pieces)
        run = 0.0
        for item in pieces:
            length = abs(item.end - item.start)
            first, last = 0.5 * run / total, 0.5 * (run + length) / total
            if number == 1:
                first, last = 1 - first, 1 - last
            segments.append((item, first, last, False))
            run += length
    for item in layout.leads[index]:
        if isinstance(item, geometry.Piece):
            segments.append((item, 0.5, 0.5, True))
    chosen = [segment for segment in segments if metal in segment[0].stack] or segments

    # take the nearest centre line, the winding's before the lead's at equal distance
    best = np.full(x.shape, np.inf)
    place = np.zeros(x.shape)
    lead = np.zeros(x.shape, dtype=bool)
    for item, first, last, on_lead in chosen:
        low, high = sorted((item.start, item.end))
        along, across = (x, y) if item.axis == 0 else (y, x)
        foot = np.clip(along, low, high)
        distance = np.hypot(along - foot, across - item.offset) + (1e-6 if on_lead else 0.0)
        fraction = (foot - item.start) / (item.end - item.start)
        closer = distance < best
        best = np.where(closer, distance, best)
        place = np.where(closer, first + (last - first) * fraction, place)
        lead = np.where(closer, on_lead, lead)
    return place, lead


def pair_capacitances(layout, kit=None):
    """Capacitances of a transformer pair from its boxes (layout.rects and layout.nets).

    The boxes are cut into cells on a common grid. In each cell the lowest metal sees
    the substrate, or the shield when there is one, by its area and, on the outline of
    all the metal, its fringe. Each metal sees the next one down in the cell through
    their overlap, and facing edges on one metal couple through the sidewall rows. A
    coupling between P and N is split over both windings' PAD, CT and RFO by where it
    lies along each. One within a winding bridges its PAD and RFO by the square of the
    difference of its places, as the spiral's c_wind does, and one to its own tap lead
    is put on the lead, as the spiral's lead capacitance is."""
    kit = kit or kitfile.load()
    nets = list(getattr(layout, "nets", []))
    if len(nets) != len(layout.rects):
        raise ValueError(f"{len(nets)} nets for {len(layout.rects)} boxes")
    shield = getattr(layout.spec, "shield", None)
    plate = kit.shields[shield] if shield else None
    boxes = []
    for (metal, x0, y0, x1, y1), net in zip(layout.rects, nets):
        if net not in PAIR_NETS + ("VSS",):
            raise ValueError(f"box on {metal} has net {net!r}, not P, N or VSS")
        if net != "VSS" and metal in kit.metals:
            boxes.append((metal, net, x0, y0, x1, y1))
    if not boxes:
        raise ValueError("the layout has no box of P or N on a metal")
    metals = sorted({box[0] for box in boxes}, key=lambda name: kit.metals[name].height)

    # cut the boxes into cells no larger than CELL
    def edges(low, high):
        values = {round(value, 6) for box in boxes for value in (box[low], box[high])}
        start, end = min(values), max(values)
        values |= {round(step * CELL, 6) for step in range(math.ceil(start / CELL),
                                                            math.floor(end / CELL) + 1)}
        return np.array(sorted(values))

    xs, ys = edges(2, 4), edges(3, 5)
    dx, dy = np.diff(xs), np.diff(ys)
    cx, cy = np.meshgrid(0.5 * (xs[1:] + xs[:-1]), 0.5 * (ys[1:] + ys[:-1]), indexing="ij")
    area = np.outer(dx, dy)
    owner = {metal: np.zeros(area.shape, dtype=int) for metal in metals}  # 0, or 1 + net
    for metal, net, x0, y0, x1, y1 in boxes:
        i0, i1 = np.searchsorted(xs, [round(x0, 6), round(x1, 6)])
        j0, j1 = np.searchsorted(ys, [round(y0, 6), round(y1, 6)])
        cells = owner[metal][i0:i1, j0:j1]
        code = PAIR_NETS.index(net) + 1
        if np.any((cells != 0) & (cells != code)):
            raise ValueError(f"P and N overlap on {metal} near ({x0:g}, {y0:g})")
        cells[...] = code

    # find each cell's place and whether it is on the lead
    place = {metal: np.zeros(area.shape) for metal in metals}
    lead = {metal: np.zeros(area.shape, dtype=bool) for metal in metals}
    for metal in metals:
        for code, net in enumerate(PAIR_NETS, start=1):
            mask = owner[metal] == code
            if mask.any():
                place[metal][mask], lead[metal][mask] = conductors(layout, net, metal,
                                                                   cx[mask], cy[mask])

    ground = {net: 0.0 for net in PAIR_NETS}
    lead_c = {net: 0.0 for net in PAIR_NETS}
    bridge = {net: 0.0 for net in PAIR_NETS}
    between = np.zeros((3, 3))

    def couple(metal_a, a, metal_b, b, value):
        """Add a coupling between cell a on metal_a and cell b on metal_b."""
        code_a, code_b = owner[metal_a][a], owner[metal_b][b]
        place_a, place_b = place[metal_a][a], place[metal_b][b]
        lead_a, lead_b = lead[metal_a][a], lead[metal_b][b]
        cross = code_a != code_b
        p_first = code_a == 1
        p_place = np.where(p_first, place_a, place_b)[cross]
        n_place = np.where(p_first, place_b, place_a)[cross]
        weights = value[cross]
        between[...] += np.einsum("k,ki,kj->ij", weights, node_weights(p_place),
                                  node_weights(n_place))
        for code, net in enumerate(PAIR_NETS, start=1):
            same = ~cross & (code_a == code)
            on_lead = same & (lead_a | lead_b)
            lead_c[net] += value[on_lead].sum()
            winding = same & ~on_lead
            bridge[net] += (value[winding] * (place_a[winding] - place_b[winding]) ** 2).sum()

    # add the lowest metal of each cell to ground, and each metal to the next one down
    below = np.full(area.shape, "", dtype=object)
    bottom = np.full(area.shape, "", dtype=object)
    for metal in metals:
        present = owner[metal] > 0
        data = kit.metals[metal]
        area_cap = plate.overlap[metal] if plate else data.area_cap
        lowest = present & (below == "")
        for code, net in enumerate(PAIR_NETS, start=1):
            mask = lowest & (owner[metal] == code)
            ground[net] += area_cap * (area[mask] * ~lead[metal][mask]).sum()
            lead_c[net] += area_cap * (area[mask] * lead[metal][mask]).sum()
        for lower in metals:
            stacked = present & (below == lower)
            if not stacked.any():
                continue
            if (metal, lower) not in kit.overlap:
                raise ValueError(f"the kit gives no overlap of {metal} over {lower}")
            couple(metal, stacked, lower, stacked, kit.overlap[(metal, lower)] * area[stacked])
        below = np.where(present, metal, below)
        bottom = np.where(lowest, metal, bottom)

    # add the fringe of the lowest metal along the outline of all the metal
    footprint = bottom != ""
    for axis, size in ((0, dy), (1, dx)):
        for step in (1, -1):
            outside = np.roll(footprint, step, axis=axis)
            edge = 0 if step == 1 else -1
            index = [slice(None), slice(None)]
            index[axis] = edge
            outside[tuple(index)] = False
            rim = footprint & ~outside
            length = np.broadcast_to(size[None, :] if axis == 0 else size[:, None], area.shape)
            for metal in metals:
                fringe = plate.fringe[metal] if plate else kit.metals[metal].fringe_cap
                for code, net in enumerate(PAIR_NETS, start=1):
                    mask = rim & (bottom == metal) & (owner[metal] == code)
                    ground[net] += fringe * (length[mask] * ~lead[metal][mask]).sum()
                    lead_c[net] += fringe * (length[mask] * lead[metal][mask]).sum()

    # add the sidewall between facing edges on each metal, nothing between them
    for metal in metals:
        data = kit.metals[metal]
        for axis, pitch_edges, size in ((0, xs, dy), (1, ys, dx)):
            cells = owner[metal] if axis == 0 else owner[metal].T
            for row in range(cells.shape[1]):
                filled = np.flatnonzero(cells[:, row])
                if len(filled) < 2:
                    continue
                first, second = filled[:-1], filled[1:]
                touching = (second == first + 1) & (cells[first, row] != cells[second, row])
                if touching.any():
                    raise ValueError(f"P and N touch on {metal}")
                gap = pitch_edges[second] - pitch_edges[first + 1]
                keep = (second > first + 1) & (gap <= SIDE_HALO)
                if not keep.any():
                    continue
                first, second, gap = first[keep], second[keep], gap[keep]
                value = data.sidewall_cap * size[row] / (gap + data.sidewall_offset)
                if axis == 0:
                    a = (first, np.full(len(first), row))
                    b = (second, np.full(len(second), row))
                else:
                    a = (np.full(len(first), row), first)
                    b = (np.full(len(second), row), second)
                couple(metal, a, metal, b, value)

    return PairCapacitance(
        ground={net: tuple(ground[net] * share for share in NODE_SHARES) for net in PAIR_NETS},
        between=between, bridge=bridge, lead=lead_c, shield=shield)
