"""Symmetric transformer geometry."""

import math
from dataclasses import dataclass, field

import numpy as np

from . import figures
from . import geometry
from . import greenhouse
from . import kit as kitfile
from .geometry import GeometryError, Joint, Piece, snap

# middles of the four sides, in the order the PADP half meets them
MIDDLES = ("bottom", "left", "top", "right")
OUTWARD = {"bottom": (0, -1), "left": (-1, 0), "top": (0, 1), "right": (1, 0)}
HALVES = ("P1", "P2", "N1", "N2")
# mirror of each half against P1, as (x, y) signs
MIRRORS = {"P1": (1, 1), "P2": (-1, 1), "N1": (1, -1), "N2": (-1, -1)}
PORTS = {"P1": "PADP", "P2": "RFOP", "N1": "PADN", "N2": "RFON"}
TAPS = {"P": "CTP", "N": "CTN"}
ORIENTATIONS = ("mirrored", "turned")


@dataclass(frozen=True)
class PairSpec:
    outer: float
    width: float
    spacing: float
    turns: int              # of each winding
    transition: float
    metal: str = "met5"
    transition_metal: str = "met4"
    tap_width: float = None
    shield: str = None
    pattern: tuple = None   # ring of each quarter-turn of the PADP half, plain by default

    @property
    def rings(self):
        return 2 * self.turns

    @property
    def order(self):
        return tuple(range(self.rings)) if self.pattern is None else tuple(self.pattern)

    @property
    def spiral(self):
        """The Symsq spiral with as many rings, which shares the pair's rules."""
        return geometry.Spec(self.outer, self.width, self.spacing, self.rings, self.transition,
                             self.metal, self.transition_metal, self.tap_width, self.shield)

    @property
    def tap(self):
        return self.spiral.tap

    def ring(self, index):
        return self.spiral.ring(index)


@dataclass
class PairLayout(geometry.Drawn):
    nets: list = field(default_factory=list)        # "P", "N" or "VSS" for each box
    crossings: list = field(default_factory=list)   # (middle, outer ring, inner ring, lengths)
    ct_landings: tuple = ()                         # P's and N's tap landing lengths
    halves: tuple = ()      # P1, P2, N1 and N2 as drawn, pin to tap landing
    leads: tuple = ()       # P's and N's tap leads, landing to pin
    orientation: str = "mirrored"


def frame(middle):
    """Box in the frame of a side's middle (u along the side, v out from the centre) to
    a box in the cell."""
    def box(u0, v0, u1, v1):
        (x0, y0), (x1, y1) = point(middle, u0, v0), point(middle, u1, v1)
        return (x0, y0, x1, y1)
    return box


def point(middle, u, v):
    x, y = OUTWARD[middle]
    return (x * v, u) if y == 0 else (u, y * v)


def flip(middle, mirror):
    sign_x, sign_y = mirror
    if middle in ("left", "right") and sign_x < 0:
        return "right" if middle == "left" else "left"
    if middle in ("top", "bottom") and sign_y < 0:
        return "top" if middle == "bottom" else "bottom"
    return middle


def side(middle, corner):
    """Sign of u at a side's middle on the way to a corner."""
    return corner[0] if middle in ("top", "bottom") else corner[1]


def visits(spec, half):
    """Middles a half passes, its port's first, and the corner of each quarter-turn."""
    mirror = MIRRORS[half]
    middles = [flip(MIDDLES[index % 4], mirror) for index in range(spec.rings + 1)]
    corners = []
    for start, end in zip(middles[:-1], middles[1:]):
        (x0, y0), (x1, y1) = OUTWARD[start], OUTWARD[end]
        corners.append((x0 + x1, y0 + y1))
    return middles, corners


def crossings_of(spec):
    """Crossings at each side's middle as (outer ring, inner ring), from P1's pattern."""
    order = spec.order
    found = {middle: set() for middle in MIDDLES}
    for half in HALVES:
        middles, _ = visits(spec, half)
        for index in range(1, spec.rings):
            pair = tuple(sorted((order[index - 1], order[index])))
            found[middles[index]].add(pair)
    return {middle: sorted(pairs) for middle, pairs in found.items()}


# ---------------------------------------------------------------- checks

def validate(spec, kit):
    """Reject a pair that can't be drawn, naming the parameter."""
    if not isinstance(spec.turns, int) or isinstance(spec.turns, bool):
        raise GeometryError("turns", f"turns {spec.turns!r} is not an integer")
    if spec.turns < 1:
        raise GeometryError("turns", f"turns {spec.turns} is below 1")
    try:
        geometry.validate(spec.spiral, kit)
    except GeometryError as error:
        if error.parameter == "turns":
            raise GeometryError("turns", f"turns {spec.turns} of each winding: {error}") from None
        raise

    # check the pattern: every ring once, outermost first and innermost last
    order = spec.pattern
    if order is not None:
        if not isinstance(order, tuple) or not all(isinstance(ring, int)
                                                   and not isinstance(ring, bool)
                                                   for ring in order):
            raise GeometryError("pattern", f"pattern {order!r} is not a tuple of ring numbers")
        if sorted(order) != list(range(spec.rings)):
            raise GeometryError("pattern", f"pattern {order} does not take each of the "
                                f"{spec.rings} rings 0 to {spec.rings - 1} once")
        if order[0] != 0 or order[-1] != spec.rings - 1:
            raise GeometryError("pattern", f"pattern {order} must start on ring 0, where the "
                                f"ports leave, and end on ring {spec.rings - 1}, where the "
                                "taps land")

    # Each crossing takes the whole transition space at its middle, so two crossings
    # there must not share a ring.
    for middle, pairs in crossings_of(spec).items():
        for (outer, inner), (other, last) in zip(pairs[:-1], pairs[1:]):
            if other <= inner:
                raise GeometryError("pattern", f"pattern {spec.order}: crossings of rings "
                                    f"{outer}-{inner} and {other}-{last} overlap at the "
                                    f"{middle} middle, and braided crossings are not drawn")


# ---------------------------------------------------------------- drawing

def owners(spec, orientation):
    """Half on each (middle, ring, side of u) and the half of each PAD and RFO."""
    names = dict(PORTS)
    if orientation == "turned":
        names.update(N1="RFON", N2="PADN")
    found = {}
    for half in HALVES:
        middles, corners = visits(spec, half)
        for index, ring in enumerate(spec.order):
            found[middles[index], ring, side(middles[index], corners[index])] = half
            found[middles[index + 1], ring, side(middles[index + 1], corners[index])] = half
    return found, names


def trace(layout, kit, half, lengths):
    """Pieces and joints of one half as drawn, from its pin to its tap landing."""
    spec = layout.spec
    winding, transition = layout.winding, layout.transition
    joint, landings = geometry.joints(layout, kit)
    w = spec.width
    stub = w / 2 + spec.spacing
    middles, corners = visits(spec, half)
    items = []
    here = None

    def go(middle, u, v, stack, width=w):
        nonlocal here
        target = tuple(round(value, 6) + 0.0 for value in point(middle, u, v))
        if here is not None and target != here:
            axis = 0 if abs(target[1] - here[1]) < 1e-9 else 1
            items.append(Piece(stack, axis, here[1 - axis], here[axis], target[axis], width))
        here = target

    # port lead down to ring 0
    start = side(middles[0], corners[0])
    go(middles[0], start * (spec.transition / 2 + w / 2), spec.outer / 2 + geometry.LEAD,
       winding)
    go(middles[0], start * (spec.transition / 2 + w / 2), spec.ring(0), winding)
    order = spec.order
    for index, ring in enumerate(order):
        a = spec.ring(ring)
        corner = corners[index]
        go(middles[index], side(middles[index], corner) * a, a, winding)
        middle = middles[index + 1]
        arrive = side(middle, corner)
        if index + 1 == spec.rings:
            go(middle, 0.0, a, winding)
            break

        # cross to the next ring: jog on the winding or dive through the column
        following = order[index + 1]
        outer, inner = sorted((ring, following))
        if (ring < following) == (arrive < 0):
            go(middle, 0.0, a, winding)
            go(middle, 0.0, spec.ring(following), winding)
            continue
        name = f"{middle} crossing {outer + 1}-{inner + 1}"
        span = dict(zip((inner, outer), lengths[name]))
        go(middle, arrive * (stub + span[ring] / 2), a, winding)
        items.append(Joint({joint: landings[f"{name}, ring {ring + 1}"].counts[joint]}))
        go(middle, 0.0, a, transition)
        go(middle, 0.0, spec.ring(following), transition, spec.transition)
        go(middle, -arrive * (stub + span[following] / 2), spec.ring(following), transition)
        items.append(Joint({joint: landings[f"{name}, ring {following + 1}"].counts[joint]}))
    return items


def lead_route(spec, reach, lengths):
    """Corners of a tap lead's centre line in its tap middle's frame, landing first.

    The lead runs into the opening, along the innermost ring clear of its row, and out
    under the rings between the crossings' landings and the corners on the right."""
    half, tap = spec.width / 2, spec.tap / 2
    inner = spec.ring(spec.rings - 1)
    stub = half + spec.spacing
    along = snap(inner - half - spec.spacing - tap)
    clear = max([reach, spec.transition / 2 + spec.width]
                + [stub + length for length in lengths])
    low, high = clear + spec.spacing + tap, inner - half - spec.spacing - tap
    if low > high + 1e-9:
        raise GeometryError("outer", f"the tap leads need {low + tap + spec.spacing:.2f} um "
                            f"from the middle inside the innermost ring, which leaves "
                            f"{inner - half:.2f} um; raise outer or lower tap_width")

    # Centre the lead between the landings and the corner, to leave the winding's met3
    # enough via3 on both sides of its cut.
    across = snap((low + high) / 2)
    if along - tap < spec.spacing / 2:
        raise GeometryError("tap_width", f"tap_width {spec.tap} um brings the two tap leads "
                            "together inside the innermost ring; lower tap_width or raise outer")
    return [(0.0, inner), (0.0, along), (across, along),
            (across, spec.outer / 2 + geometry.LEAD)]


def lead_boxes(spec, route):
    """Boxes of a lead along its route, squared off at its bends and flush with its ends."""
    tap = spec.tap / 2
    boxes = []
    for index, (first, second) in enumerate(zip(route[:-1], route[1:])):
        axis = 0 if first[1] == second[1] else 1
        direction = math.copysign(1.0, second[axis] - first[axis])
        low = list(first)
        high = list(second)
        low[1 - axis] -= tap
        high[1 - axis] += tap
        if index > 0:
            low[axis] -= direction * tap
        if index + 2 < len(route):
            high[axis] += direction * tap
        boxes.append((low[0], low[1], high[0], high[1]))
    return boxes


def build(spec, kit=None, orientation="mirrored"):
    """Checked geometry of one symmetric transformer: boxes and their nets, cuts, pins,
    the four halves' paths and both tap leads."""
    kit = kit or kitfile.load()
    if orientation not in ORIENTATIONS:
        raise ValueError(f"orientation {orientation!r} is not one of {', '.join(ORIENTATIONS)}")
    validate(spec, kit)
    geometry.width_rule(spec.spiral, kit)
    winding = geometry.WINDINGS[spec.metal]
    transition = geometry.TRANSITIONS[spec.metal][spec.transition_metal]
    over = geometry.OVER[spec.metal]
    layout = PairLayout(spec=spec, winding=winding, transition=transition, over=over,
                        orientation=orientation)
    drawing = geometry.Drawing(layout, kit, geometry.landing_needs(spec, kit))
    w, half = spec.width, spec.width / 2
    stub = half + spec.spacing
    gap = spec.transition / 2
    order = spec.order
    found, names = owners(spec, orientation)

    def net(half_name):
        return half_name[0]

    # draw each crossing, the jog on its own half's net
    lengths = {}
    for middle, pairs in crossings_of(spec).items():
        for outer, inner in pairs:
            name = f"{middle} crossing {outer + 1}-{inner + 1}"
            nets = (net(found[middle, outer, -1]), net(found[middle, outer, 1]))
            lengths[name] = geometry.crossing(drawing, frame(middle), outer, inner, name, nets)
            layout.crossings.append((middle, outer, inner, lengths[name]))

    # draw each quarter-turn as its two rows, each from a side's middle to the corner
    ends = {}
    for half_name in HALVES:
        middles, corners = visits(spec, half_name)
        for index, ring in enumerate(order):
            for place, middle in ((index, middles[index]), (index + 1, middles[index + 1])):
                sign = side(middle, corners[index])
                if place == 0:
                    reach = sign * gap
                elif place == spec.rings:
                    reach = 0.0
                else:
                    outer = min(order[place - 1], order[place])
                    jog = (ring == outer) == (sign < 0)
                    reach = -sign * half if jog else sign * stub
                a = spec.ring(ring)
                drawing.metal(winding, *frame(middle)(sign * (a + half), a - half, reach,
                                                     a + half), ring, net=net(half_name))
            ends[half_name] = middles

    # draw the ports on ring 0 and check each PAD's entry
    for half_name in HALVES:
        middles, corners = visits(spec, half_name)
        sign = side(middles[0], corners[0])
        box = frame(middles[0])
        port = box(sign * gap, spec.outer / 2, sign * (gap + w), spec.outer / 2 + geometry.LEAD)
        drawing.metal(winding, *port, 0, net=net(half_name))
        x, y = point(middles[0], sign * (gap + half), spec.outer / 2 + geometry.LEAD / 2)
        layout.labels.append((winding[-1], names[half_name], snap(x), snap(y)))
        if names[half_name].startswith("PAD"):
            a = spec.ring(0)
            geometry.entry(layout, kit, [port, box(sign * (a + half), a - half, sign * gap,
                                                   a + half)], f"{names[half_name]} entry")

    # land each winding's tap on the innermost ring and lead it out on the tap's side
    routes, landing_lengths = {}, []
    for winding_name, half_name in (("P", "P1"), ("N", "N1")):
        middle = ends[half_name][-1]
        length = geometry.tap_landing(drawing, frame(middle), spec.rings - 1,
                                      f"{winding_name} centre tap", net=winding_name)
        landing_lengths.append(length)
        near = [max(lengths[name]) for name in lengths if name.startswith(middle)]
        route = lead_route(spec, max(length / 2, spec.tap / 2), near)
        routes[winding_name] = (middle, route, f"{winding_name} centre tap")
        for box in lead_boxes(spec, route):
            drawing.metal(transition, *frame(middle)(*box), name=f"the {TAPS[winding_name]} lead",
                          net=winding_name)
        u, v = route[-1]
        x, y = point(middle, u, spec.outer / 2 + geometry.LEAD / 2)
        layout.labels.append((transition[-1], TAPS[winding_name], snap(x), snap(y)))
    layout.ct_landings = tuple(landing_lengths)

    kept = drawing.rejoin()
    layout.nets = drawing.nets
    halves = tuple(trace(layout, kit, half_name, lengths) for half_name in HALVES)
    if orientation == "turned":
        halves = (halves[0], halves[1], halves[3], halves[2])
    if drawing.bare:
        halves = tuple(geometry.split(path, winding, over, kept) for path in halves)
    layout.halves = halves
    layout.leads = tuple(lead_path(layout, kit, *routes[name]) for name in ("P", "N"))

    if spec.shield:
        geometry.draw_shield(layout, kit)
        layout.nets += ["VSS"] * (len(layout.rects) - len(layout.nets))
    layout.bbox = geometry.bounds(layout)
    return layout


def lead_path(layout, kit, middle, route, name):
    """A tap lead as drawn, from its landing out to its pin."""
    joint, landings = geometry.joints(layout, kit)
    items = [Joint({joint: landings[name].counts[joint]})]
    points = [point(middle, u, v) for u, v in route]
    for (x0, y0), (x1, y1) in zip(points[:-1], points[1:]):
        axis = 0 if abs(y1 - y0) < 1e-9 else 1
        items.append(Piece(layout.transition, axis, (y0, x0)[axis], (x0, y0)[axis],
                           (x1, y1)[axis], layout.spec.tap))
    return items


def lead_resistances(layout, kit=None, tc=None):
    """P's and N's tap lead on the core path's footing, ohm."""
    return tuple(figures.path_resistance(path, layout.transition, kit, tc)
                 for path in layout.leads)


def worst_lead(layout, kit=None):
    return max(lead_resistances(layout, kit))


def centre_lines(layout):
    """Rows (axis, offset, start, end) of each half's pieces, for Greenhouse's sums."""
    return [[(piece.axis, piece.offset, piece.start, piece.end) for piece in path
             if isinstance(piece, Piece)] for path in layout.halves]


def inductances(layout, kit=None):
    """Greenhouse's sums between the four halves' centre lines (H), a 4 x 4 matrix in the
    order P1, P2, N1, N2, each half's current taken from its PAD towards its RFO."""
    kit = kit or kitfile.load()
    rows = centre_lines(layout)
    flat = np.array([row for path in rows for row in path], dtype=float)
    height = geometry.thickness(kit, layout.winding)
    matrix = greenhouse.partial_matrix(flat, layout.spec.width, height)
    edges = np.cumsum([0] + [len(path) for path in rows])
    sums = np.array([[matrix[edges[i]:edges[i + 1], edges[j]:edges[j + 1]].sum()
                      for j in range(4)] for i in range(4)])

    # P2 and N2 are traced from RFO to the tap, against the reference current
    sign = np.array([1.0, -1.0, 1.0, -1.0])
    return sums * np.outer(sign, sign)

