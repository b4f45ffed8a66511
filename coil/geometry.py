"""Symmetric square spiral geometry."""

import math
from dataclasses import dataclass, field

from . import kit as kitfile

# winding stacks and the transitions one level below each
WINDINGS = {"met5": ("met5",), "met4+met5": ("met4", "met5"),
            "met3+met4+met5": ("met3", "met4", "met5")}
TRANSITIONS = {"met5": {"met4": ("met4",), "met3+met4": ("met3", "met4")},
               "met4+met5": {"met3": ("met3",)},
               "met3+met4+met5": {"met3": ("met3",)}}

# winding metals left over the transition metal, where a three-metal winding gives up met3
OVER = {"met5": ("met5",), "met4+met5": ("met4", "met5"),
        "met3+met4+met5": ("met4", "met5")}

GRID = 0.005
PARAMETER_GRID = 0.01
LEAD = 5.0          # um of port and tap lead beyond the outer edge
PULSE = 1.5         # A, the strike
DENSITY = kitfile.PULSE_DENSITY  # A/um^2 of metal cross-section during the strike
CORNER = 0.56       # squares in a right-angle corner square

# patterned ground shield
SHIELDS = (None, "poly")
# A strip's own eddy loss goes as its width squared, and 2 um keeps 80% of the square
# in poly, so the strips' resistance to the ring stays a few ohms.
STRIP = 2.0         # um, strip width
# A slot, and the ring's cut, must clear met1's 0.28 um and leave npc 0.27 um apart
# across the cut past licon's 0.1 um cover, and stay small against the 2.4 um or more
# from the winding down to the poly, so that the field ends on the strips.
SLOT = 0.5          # um, slot between strips, and the ring's cut
# room for rows of licon and mcon, and met1 enough to keep the ring's part of the
# shield's resistance below the strips'
RING = 5.0          # um, ground ring width
RING_LAYERS = ("poly", "li1", "met1")
RING_CONTACTS = ("licon", "mcon")


class GeometryError(ValueError):
    """A coil that can't be drawn or breaks the strike's width rule."""

    def __init__(self, parameter, message, piece=None):
        super().__init__(message)
        self.parameter = parameter
        self.piece = piece


@dataclass(frozen=True)
class Spec:
    outer: float
    width: float
    spacing: float
    turns: int
    transition: float
    metal: str = "met5"
    transition_metal: str = "met4"
    tap_width: float = None
    shield: str = None

    @property
    def pitch(self):
        return self.width + self.spacing

    @property
    def tap(self):
        return self.transition if self.tap_width is None else self.tap_width

    @property
    def opening(self):
        return (self.outer - 2 * self.turns * self.width
                - 2 * (self.turns - 1) * self.spacing)

    def ring(self, index):
        """Centre-line half-size of ring index, 0 outermost."""
        return self.outer / 2 - self.width / 2 - index * self.pitch

    def crossing_side(self, index):
        """+1 where the crossing between rings index and index + 1 lies on top, -1 below."""
        return 1 if index % 2 == 0 else -1

    @property
    def tap_side(self):
        return 1 if self.turns % 2 == 1 else -1


@dataclass(frozen=True)
class Piece:
    """One straight run of the drawn current path."""
    stack: tuple        # metals side by side, bottom first
    axis: int           # 0 along x at y = offset, 1 along y at x = offset
    offset: float
    start: float        # where the current enters, along the axis
    end: float
    width: float


@dataclass(frozen=True)
class Joint:
    """Cuts between two pieces whose stacks share no metal."""
    cuts: dict          # cut name -> count


@dataclass
class Landing:
    """Cuts that carry the strike from one metal stack to another over one box."""
    name: str
    box: tuple
    needs: dict                     # cut name -> current it must carry, A
    counts: dict = field(default_factory=dict)


@dataclass
class Pattern:
    """The patterned ground shield as drawn."""
    layer: str
    strip: float
    slot: float
    inner: float        # half-size of the square the strips cover, um
    margin: float       # um from the winding's outer edge to the ring
    ring: float         # ring width, um
    gap: tuple          # box of the ring's cut
    pin: tuple          # VSS label
    strips: list = field(default_factory=list)     # (triangle, box)


@dataclass
class Drawn:
    """What every coil draws: its boxes, cut arrays, pins and landings."""
    spec: object
    winding: tuple
    transition: tuple
    over: tuple = ()
    rects: list = field(default_factory=list)       # (metal, x0, y0, x1, y1)
    cuts: list = field(default_factory=list)        # (cut, x0, y0, x1, y1) filled with cuts
    labels: list = field(default_factory=list)      # (metal, text, x, y)
    landings: list = field(default_factory=list)
    rejoins: list = field(default_factory=list)     # via3 beside each cut in the winding's met3
    shield: Pattern = None
    bbox: tuple = None


@dataclass
class Layout(Drawn):
    pad_path: list = field(default_factory=list)    # centre-line, PAD to CT
    crossings: list = field(default_factory=list)   # (index, side, landing lengths)
    ct_landing: float = 0.0
    halves: tuple = ()      # PAD and RFO halves as drawn, pin to tap landing
    lead: list = field(default_factory=list)        # tap landing to the CT pin


def snap(value):
    return round(value / GRID) * GRID


def on_grid(value, step=PARAMETER_GRID):
    return abs(value / step - round(value / step)) < 1e-6


def thickness(kit, stack):
    return sum(kit.metals[name].thickness for name in stack)


def sheet(kit, stack):
    return 1 / sum(1 / kit.metals[name].sheet for name in stack)


def lattice(low, high, cut):
    """Cut centres of the shared lattice, (k + 1/2) pitch, that fit in [low, high]."""
    pitch = cut.size + cut.spacing
    inset = max(cut.margin, cut.spacing / 2) + cut.size / 2
    first = math.ceil((low + inset) / pitch - 0.5 - 1e-9)
    last = math.floor((high - inset) / pitch - 0.5 + 1e-9)
    return [(k + 0.5) * pitch for k in range(first, last + 1)]


def cut_count(box, cut):
    x0, y0, x1, y1 = box
    return len(lattice(x0, x1, cut)) * len(lattice(y0, y1, cut))


def cut_length(count, low, high, cut):
    """Shortest box across the band [low, high] that holds count cuts of the lattice."""
    rows = len(lattice(low, high, cut))
    if rows == 0:
        return math.inf
    pitch = cut.size + cut.spacing
    columns = math.ceil(count / rows - 1e-9)
    inset = max(cut.margin, cut.spacing / 2)
    return math.ceil((columns * pitch + 2 * inset + cut.size) / PARAMETER_GRID) * PARAMETER_GRID


# ---------------------------------------------------------------- checks

def validate(spec, kit):
    """Reject what can't be drawn, naming the parameter."""
    if spec.metal not in WINDINGS:
        raise GeometryError("metal", f"metal {spec.metal!r} is not one of "
                            f"{', '.join(WINDINGS)}")
    if spec.transition_metal not in TRANSITIONS[spec.metal]:
        raise GeometryError("transition_metal",
                            f"transition_metal {spec.transition_metal!r} is not one level below "
                            f"{spec.metal} (use {', '.join(TRANSITIONS[spec.metal])})")
    if not isinstance(spec.turns, int) or isinstance(spec.turns, bool):
        raise GeometryError("turns", f"turns {spec.turns!r} is not an integer")
    if spec.turns < 1:
        raise GeometryError("turns", f"turns {spec.turns} is below 1")
    if spec.shield not in SHIELDS:
        raise GeometryError("shield", f"shield {spec.shield!r} is not one of "
                            f"{', '.join(repr(name) for name in SHIELDS)}")
    for name in ("outer", "width", "spacing", "transition", "tap_width"):
        value = getattr(spec, name)
        if value is None and name == "tap_width":
            continue
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise GeometryError(name, f"{name} {value!r} is not a positive length")
        if not on_grid(value):
            raise GeometryError(name, f"{name} {value} um is off the {PARAMETER_GRID} um grid")

    # check the kit's own width and spacing
    winding = WINDINGS[spec.metal]
    transition = TRANSITIONS[spec.metal][spec.transition_metal]
    for stack, pieces in ((winding, (("width", spec.width),)),
                          (transition, (("transition", spec.transition),
                                        ("tap_width", spec.tap)))):
        for metal in stack:
            for name, value in pieces:
                least = kit.metals[metal].min_width
                if value < least:
                    raise GeometryError(name, f"{name} {value} um is below {metal}'s "
                                        f"minimum width of {least} um")
    least = max(kit.metals[metal].min_spacing for metal in winding + transition)
    if spec.spacing < least:
        raise GeometryError("spacing", f"spacing {spec.spacing} um is below the minimum "
                            f"of {least} um for {'+'.join(winding + transition)}")

    if spec.transition <= spec.width + spec.spacing:
        raise GeometryError("transition",
                            f"transition {spec.transition} um is not above width plus "
                            f"spacing ({spec.width + spec.spacing:g} um)")
    needed = max(spec.transition, spec.tap) + 2 * spec.spacing
    if spec.opening < needed:
        raise GeometryError("outer",
                            f"outer {spec.outer} um leaves an inner opening of "
                            f"{spec.opening:.2f} um inside {spec.turns} turns, which closes "
                            f"on the crossings and the tap lead (at least {needed:.2f} um)")


def least_width(kit, stack):
    """Narrowest metal of a stack that keeps the strike within the density rule."""
    height = thickness(kit, stack)
    return round(math.ceil(PULSE / DENSITY / height / PARAMETER_GRID - 1e-9) * PARAMETER_GRID, 2)


def density(current, width, height):
    return current / (width * height)


def width_rule(spec, kit):
    """Every piece of metal on the strike's path within the current density rule."""
    winding = WINDINGS[spec.metal]
    transition = TRANSITIONS[spec.metal][spec.transition_metal]
    t_winding = thickness(kit, winding)
    t_transition = thickness(kit, transition)
    under = min(spec.transition, 2 * spec.width + spec.spacing)
    pieces = [
        ("winding", "width", spec.width, t_winding, "+".join(winding)),
    ]
    over = OVER[spec.metal]
    if over != winding:
        pieces.append((f"winding over a {transition[-1]} cut", "width", spec.width,
                       thickness(kit, over), "+".join(over)))
    pieces += [
        ("crossing underpass",
         "transition" if spec.transition <= 2 * spec.width + spec.spacing else "width",
         under, t_transition, "+".join(transition)),
        ("tap lead", "tap_width", spec.tap, t_transition, "+".join(transition)),
    ]

    # add the arm alone where the column stops short of the stub
    if spec.turns > 1 and spec.transition < spec.width + 2 * spec.spacing:
        pieces.append(("underpass arm", "transition", spec.width, t_transition,
                       "+".join(transition)))
    for piece, parameter, width, height, metal in pieces:
        if spec.turns == 1 and piece in ("crossing underpass", "underpass arm"):
            continue
        value = density(PULSE, width, height)
        if value > DENSITY + 1e-12:
            least = PULSE / DENSITY / height
            raise GeometryError(parameter,
                                f"{piece}: {width:g} um of {metal} carries {PULSE:g} A at "
                                f"{value:.3f} A/um^2, above {DENSITY:g}; {parameter} must give "
                                f"at least {least:.2f} um", piece=piece)


def landing_needs(spec, kit):
    """Current each cut of a winding-to-transition landing must carry."""
    above = OVER[spec.metal]
    transition = TRANSITIONS[spec.metal][spec.transition_metal]
    joint = kit.cut_between(transition[-1], above[0])
    needs = {joint.name: PULSE}

    # In a stacked winding the met5 share reaches met4 through the landing's via4s,
    # and in a stacked underpass the met3 share leaves met4 through its via3s.
    if len(above) == 2:
        upper = kit.metals[above[1]].sheet
        lower = kit.metals[above[0]].sheet
        needs[kit.cut_between(*above).name] = PULSE * lower / (upper + lower)
    if len(transition) == 2:
        upper = kit.metals[transition[1]].sheet
        lower = kit.metals[transition[0]].sheet
        needs[kit.cut_between(*transition).name] = PULSE * upper / (upper + lower)
    return needs


def landing_length(kit, needs, low, high):
    """Length a landing needs across the band [low, high], and the cut array that sets it."""
    lengths = [(cut_length(current / kit.cuts[name].rating, low, high, kit.cuts[name]), name,
                math.ceil(current / kit.cuts[name].rating - 1e-9))
               for name, current in needs.items()]
    return max(lengths)


def share(kit, stack, metal):
    """Part of the strike a metal of a stack carries, by sheet conductance."""
    return PULSE / kit.metals[metal].sheet * sheet(kit, stack)


def carve(box, keepouts):
    """What is left of a box once the keepouts are taken out, each part with the
    names of the keepouts that cut it."""
    parts = [(box, frozenset())]
    for name, (k0, l0, k1, l1) in keepouts:
        kept = []
        for (x0, y0, x1, y1), names in parts:
            if k0 >= x1 or k1 <= x0 or l0 >= y1 or l1 <= y0:
                kept.append(((x0, y0, x1, y1), names))
                continue
            middle = (max(x0, k0), min(x1, k1))
            pieces = [(x0, y0, k0, y1), (k1, y0, x1, y1),
                      (middle[0], y0, middle[1], l0), (middle[0], l1, middle[1], y1)]
            kept += [(piece, names | {name}) for piece in pieces
                     if piece[2] - piece[0] > 1e-9 and piece[3] - piece[1] > 1e-9]
        parts = kept
    return parts


# ---------------------------------------------------------------- drawing

def shield_square(spec):
    """Half-size of the square a shield covers: the winding, its crossings and both leads."""
    return snap(spec.outer / 2 + LEAD)


def shield_rules(kit, layer):
    """Reject a strip, slot or ring that the kit's rules don't allow."""
    if STRIP < kit.layers[layer].min_width:
        raise GeometryError("shield", f"strip {STRIP} um is below {layer}'s minimum "
                            f"width of {kit.layers[layer].min_width} um")

    # check the slot parts every ring layer, since the ring's cut continues it
    for name in RING_LAYERS:
        if SLOT < kit.layers[name].min_spacing:
            raise GeometryError("shield", f"slot {SLOT} um is below {name}'s minimum "
                                f"spacing of {kit.layers[name].min_spacing} um")
    npc = kit.layers["npc"]
    cover = max(kit.contacts[name].cover for name in RING_CONTACTS)
    if SLOT - 2 * cover < npc.min_spacing - 1e-9:
        raise GeometryError("shield", f"slot {SLOT} um leaves npc {SLOT - 2 * cover:.3f} um "
                            f"apart across the ring's cut, below {npc.min_spacing} um")
    for name in RING_CONTACTS:
        contact = kit.contacts[name]
        if len(lattice(0.0, RING, contact)) == 0:
            raise GeometryError("shield", f"ring {RING} um holds no row of {name}")


def draw_shield(layout, kit):
    """Poly strips in four triangles under the footprint, joined only at the outer edge by a
    ground ring of poly, li1 and met1 that is cut once, on the right-hand side."""
    spec = layout.spec
    shield_rules(kit, spec.shield)
    inner = shield_square(spec)
    outer = snap(inner + RING)
    pitch = STRIP + SLOT
    gap = SLOT / 2
    pattern = Pattern(layer=spec.shield, strip=STRIP, slot=SLOT, inner=inner,
                      margin=snap(inner - spec.outer / 2), ring=RING,
                      gap=(inner, -gap, outer, gap), pin=(snap(-(inner + RING / 2)), 0.0))

    # Strips sit between slots centred on k pitch, so a slot runs along each centre line.
    # Each stops slot / sqrt(2) short of the diagonals, which keeps the strips of
    # neighbouring triangles a whole slot apart.
    clear = math.ceil(SLOT / math.sqrt(2) / GRID - 1e-9) * GRID
    count = math.ceil(inner / pitch)
    into = snap(RING / 2)
    for k in range(-count, count):
        low, high = snap(k * pitch + gap), snap((k + 1) * pitch - gap)
        length = snap(inner - max(abs(low), abs(high)) - clear)
        if length < STRIP:
            continue
        for triangle, box, reach in (("bottom", (low, -inner, high, -inner + length), (0, -1, 0, 0)),
                                     ("top", (low, inner - length, high, inner), (0, 0, 0, 1)),
                                     ("left", (-inner, low, -inner + length, high), (-1, 0, 0, 0)),
                                     ("right", (inner - length, low, inner, high), (0, 0, 1, 0))):
            box = tuple(snap(value) for value in box)
            pattern.strips.append((triangle, box))

            # Draw each strip on into the ring, so that it joins the ring by area and not
            # by an edge that merging can leave open.
            drawn = tuple(snap(value + into * step) for value, step in zip(box, reach))
            layout.rects.append((spec.shield, *drawn))

    # draw the ring round the strips, cut where the right-hand centre slot runs out
    bands = [(-outer, -outer, outer, -inner), (-outer, inner, outer, outer),
             (-outer, -outer, -inner, outer), (inner, -outer, outer, -gap),
             (inner, gap, outer, outer)]
    cover = max(kit.contacts[name].cover for name in RING_CONTACTS)
    for band in bands:
        band = tuple(snap(value) for value in band)
        for name in RING_LAYERS:
            layout.rects.append((name, *band))
        for name in RING_CONTACTS:
            layout.cuts.append((name, *band))
        x0, y0, x1, y1 = band
        layout.rects.append(("npc", snap(x0 - cover), snap(y0 - cover), snap(x1 + cover),
                             snap(y1 + cover)))
    layout.labels.append((RING_LAYERS[-1], "VSS", *pattern.pin))
    layout.shield = pattern


def centre_line(spec):
    """The PAD half's centre-line from the PAD pin to the tap, both jogs at x = 0."""
    gap, half = spec.transition / 2, spec.width / 2
    lead = -(gap + half)
    path = [(lead, -spec.outer / 2 - LEAD), (lead, -spec.ring(0))]
    for ring in range(spec.turns):
        a = spec.ring(ring)
        if ring % 2 == 0:
            path += [(-a, -a), (-a, a), (0.0, a)]
        else:
            path += [(a, a), (a, -a), (0.0, -a)]
        if ring + 1 < spec.turns:
            path.append((0.0, spec.crossing_side(ring) * spec.ring(ring + 1)))
    return path


def joints(layout, kit):
    """The cut that joins the transition metal to the winding, and the landings by name."""
    return (kit.cut_between(layout.transition[-1], layout.over[0]).name,
            {landing.name: landing for landing in layout.landings})


def drawn_half(layout, kit, over_even, mirror):
    """Pieces and joints of one half as drawn, from its pin to the tap landing.

    The half is traced in the PAD half's frame and mirrored about x = 0 for RFO.
    At crossing index the half jogs over on the winding when index is even and
    over_even is set (or odd and not), and otherwise dives through the column."""
    spec = layout.spec
    winding, transition = layout.winding, layout.transition
    joint, landings = joints(layout, kit)
    w, half = spec.width, spec.width / 2
    stub = half + spec.spacing
    items = []

    def run(stack, axis, offset, start, end, width=w):
        if abs(end - start) > 1e-9:
            offset = offset if axis == 0 else mirror * offset
            start, end = (mirror * start, mirror * end) if axis == 0 else (start, end)
            items.append(Piece(stack, axis, *(round(value, 6) + 0.0
                                              for value in (offset, start, end)), width))

    # port lead up to ring 0
    x = -(spec.transition / 2 + half)
    run(winding, 1, x, -spec.outer / 2 - LEAD, -spec.ring(0))
    for ring in range(spec.turns):
        a = spec.ring(ring)

        # even rings run left and up, odd rings right and down
        if ring % 2 == 0:
            run(winding, 0, -a, x, -a)
            run(winding, 1, -a, -a, a)
            row, come = a, -1
        else:
            run(winding, 0, a, x, a)
            run(winding, 1, a, a, -a)
            row, come = -a, 1
        if ring + 1 == spec.turns:
            run(winding, 0, row, come * a, 0.0)
            break

        # cross to the next ring
        side = spec.crossing_side(ring)
        inner = side * spec.ring(ring + 1)
        _, _, (inner_length, outer_length) = layout.crossings[ring]
        if (ring % 2 == 0) == over_even:
            run(winding, 0, row, come * a, 0.0)
            run(winding, 1, 0.0, row, inner)
            x = 0.0
        else:
            enter = come * (stub + outer_length / 2)
            leave = -come * (stub + inner_length / 2)
            cuts = {joint: landings[f"crossing {ring + 1}, ring {ring + 1}"].counts[joint]}
            run(winding, 0, row, come * a, enter)
            items.append(Joint(dict(cuts)))
            run(transition, 0, row, enter, 0.0)
            run(transition, 1, 0.0, row, inner, spec.transition)
            run(transition, 0, inner, 0.0, leave)
            cuts = {joint: landings[f"crossing {ring + 1}, ring {ring + 2}"].counts[joint]}
            items.append(Joint(dict(cuts)))
            x = leave
    return items


def drawn_lead(layout, kit):
    """The tap lead as drawn, from the tap landing out to the CT pin."""
    spec = layout.spec
    joint, landings = joints(layout, kit)
    landing = landings["centre tap"]
    row = spec.tap_side * spec.ring(spec.turns - 1)
    return [Joint({joint: landing.counts[joint]}),
            Piece(layout.transition, 1, 0.0, row, 0.0, spec.tap),
            Piece(layout.transition, 0, 0.0, 0.0, spec.outer / 2 + LEAD, spec.tap)]


def split(items, stack, over, boxes):
    """Pieces on stack broken where none of boxes lies under their centre line,
    the uncovered stretches on over."""
    result = []
    for item in items:
        if not isinstance(item, Piece) or item.stack != stack:
            result.append(item)
            continue
        low, high = sorted((item.start, item.end))
        covered = []
        for x0, y0, x1, y1 in boxes:
            across, along = ((y0, y1), (x0, x1)) if item.axis == 0 else ((x0, x1), (y0, y1))
            if across[0] < item.offset < across[1] and along[0] < high and along[1] > low:
                covered.append((max(along[0], low), min(along[1], high)))

        # merge what covers the centre line, then fill the gaps with over
        merged = []
        for start, end in sorted(covered):
            if merged and start <= merged[-1][1] + 1e-9:
                merged[-1][1] = max(merged[-1][1], end)
            else:
                merged.append([start, end])
        stretches, at = [], low
        for start, end in merged:
            if start > at + 1e-9:
                stretches.append((at, start, over))
                at = start
            stretches.append((at, end, stack))
            at = end
        if high > at + 1e-9:
            stretches.append((at, high, over))
        elif stretches:
            stretches[-1] = (stretches[-1][0], high, stretches[-1][2])
        if item.end < item.start:
            stretches = [(end, start, metals) for start, end, metals in reversed(stretches)]
        result += [Piece(metals, item.axis, item.offset, round(start, 6) + 0.0,
                         round(end, 6) + 0.0, item.width)
                   for start, end, metals in stretches]
    return result


class Drawing:
    """Boxes and cut arrays as they are drawn, each box with the net it belongs to.

    A three-metal winding keeps its met3 aside until rejoin, which cuts it back from
    every transition box and stitches what is left."""

    def __init__(self, layout, kit, needs):
        self.layout, self.kit, self.needs = layout, kit, needs
        self.bare = layout.winding[:len(layout.winding) - len(layout.over)]
        self.plain = []         # (ring, box, net) of the winding's own met3
        self.keepouts = []      # (name, box) of the transition metal, widened by met3's spacing
        self.nets = []          # net of each box in layout.rects

    def add(self, name, box, net=None):
        self.layout.rects.append((name, *box))
        self.nets.append(net)

    def metal(self, stack, x0, y0, x1, y1, ring=None, name=None, net=None):
        layout, kit = self.layout, self.kit
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if stack == layout.winding and self.bare:
            self.plain.append((ring, box, net))
            stack = layout.over
        if stack == layout.transition and self.bare:
            space = kit.metals[layout.transition[-1]].min_spacing
            self.keepouts.append((name, (snap(box[0] - space), snap(box[1] - space),
                                         snap(box[2] + space), snap(box[3] + space))))
        for metal_name in stack:
            self.add(metal_name, box, net)
        for lower, upper in zip(stack[:-1], stack[1:]):
            layout.cuts.append((kit.cut_between(lower, upper).name, *box))
        return box

    def landing(self, name, x0, y0, x1, y1, place, net=None):
        layout, kit, needs = self.layout, self.kit, self.needs
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.metal(layout.transition, *box, name=place, net=net)
        record = Landing(name, box, dict(needs))
        for cut in needs:
            layout.cuts.append((cut, *box))
            record.counts[cut] = cut_count(box, kit.cuts[cut])
        layout.landings.append(record)
        for cut, current in needs.items():
            carried = record.counts[cut] * kit.cuts[cut].rating
            if carried < current - 1e-12:
                raise GeometryError("width", f"{cut} array at {name}: {record.counts[cut]} "
                                    f"{cut} carry {carried:.3f} A, below {current:.3f} A; "
                                    "raise width or outer", piece=f"{cut} array")
        return box

    def rejoin(self):
        """Cut the winding's met3 back from the transition metal and stitch what is left;
        the boxes kept."""
        layout, kit = self.layout, self.kit
        if not self.bare:
            return []
        cut = kit.cut_between(*layout.winding[:2])
        kept = []
        for ring, box, net in self.plain:
            for part, names in carve(box, self.keepouts):
                kept.append(part)
                self.add(self.bare[0], part, net)
                layout.cuts.append((cut.name, *part))
                if not names:
                    continue

                # met3's share leaves and rejoins through the via3 beside each cut
                current = share(kit, layout.winding, self.bare[0])
                count = cut_count(part, cut)
                where = (f"{cut.name} beside the met3 cut at {' and '.join(sorted(names))} "
                         f"in ring {ring + 1}")
                layout.rejoins.append(Landing(where, part, {cut.name: current},
                                              {cut.name: count}))
                if count * cut.rating < current - 1e-12:
                    raise GeometryError("outer", f"{where}: {count} {cut.name} carry "
                                        f"{count * cut.rating:.3f} A, below {current:.3f} A; "
                                        "raise outer or width", piece=f"{cut.name} array")
        return kept


def upright(side):
    """Frame of the middle of the top (side 1) or bottom (-1): u along x, v out from the centre."""
    return lambda u0, v0, u1, v1: (u0, side * v0, u1, side * v1)


def crossing(drawing, frame, outer, inner, name, nets=(None, None)):
    """A crossing between rings outer and inner at the middle of a side, in that side's
    frame (u along the side, v out from the centre); its landing lengths, inner ring first.

    The path from the outer ring at u < 0 to the inner ring at u > 0 jogs across on the
    winding (nets[0]), and the other dives through a column of transition metal that fills
    both rows over the transition space (nets[1])."""
    layout, kit = drawing.layout, drawing.kit
    spec, winding, transition = layout.spec, layout.winding, layout.transition
    half = spec.width / 2
    stub = half + spec.spacing
    gap = spec.transition / 2
    outer_row, inner_row = spec.ring(outer), spec.ring(inner)
    jog, dive = nets
    drawing.metal(winding, *frame(-half, inner_row + half, half, outer_row - half), outer,
                  net=jog)
    drawing.metal(transition, *frame(-gap, inner_row - half, gap, outer_row + half), name=name,
                  net=dive)
    if stub > gap:
        drawing.metal(transition, *frame(-stub, inner_row - half, -gap, inner_row + half),
                      name=name, net=dive)
        drawing.metal(transition, *frame(gap, outer_row - half, stub, outer_row + half),
                      name=name, net=dive)
    lengths = []
    for row, sign, ring in ((inner_row, -1, inner), (outer_row, 1, outer)):
        length, cut, count = landing_length(kit, drawing.needs, row - half, row + half)
        available = spec.ring(ring) - spec.spacing
        if length > available:
            raise GeometryError("outer", f"{name}: its {cut} array of {count} needs "
                                f"{length:.2f} um along ring {ring + 1}, which has "
                                f"{available:.2f} um; raise outer or width", piece="via array")
        drawing.landing(f"{name}, ring {ring + 1}",
                        *frame(sign * stub, row - half, sign * (stub + length), row + half),
                        name, net=dive)
        lengths.append(length)
    return tuple(lengths)


def tap_landing(drawing, frame, ring, name, net=None):
    """The centre tap's landing at the middle of ring's row, in that side's frame; its length."""
    spec = drawing.layout.spec
    half = spec.width / 2
    row = spec.ring(ring)
    available = 2 * (row + half)
    length, cut, count = landing_length(drawing.kit, drawing.needs, row - half, row + half)
    if length > available:
        raise GeometryError("outer", f"{name}: its {cut} array of {count} needs "
                            f"{length:.2f} um along the innermost ring, which has "
                            f"{available:.2f} um; raise outer or width", piece="via array")
    reach = max(length / 2, spec.tap / 2)
    place = f"the {name}"
    drawing.metal(drawing.layout.transition, *frame(-reach, row - half, reach, row + half),
                  name=place, net=net)
    drawing.landing(name, *frame(-length / 2, row - half, length / 2, row + half), place,
                    net=net)
    return length


def entry(layout, kit, boxes, name):
    """Check that a port's entry on met5 sends the lower metals' shares down the stitching."""
    winding = layout.winding
    if len(winding) < 2:
        return
    boxes = [(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
             for x0, y0, x1, y1 in boxes]
    record = Landing(name, boxes[1], {})
    for level, (lower, upper) in enumerate(zip(winding[:-1], winding[1:])):
        stitch = kit.cut_between(lower, upper)
        current = sum(share(kit, winding, metal) for metal in winding[:level + 1])
        count = sum(cut_count(box, stitch) for box in boxes)
        record.needs[stitch.name] = current
        record.counts[stitch.name] = count
        if count * stitch.rating < current - 1e-12:
            raise GeometryError("width", f"{stitch.name} array at {name}: {count} "
                                f"{stitch.name} carry {count * stitch.rating:.3f} A, "
                                f"below {current:.3f} A; raise width or outer",
                                piece=f"{stitch.name} array")
    layout.landings.append(record)


def bounds(layout):
    xs = [box[1] for box in layout.rects] + [box[3] for box in layout.rects]
    ys = [box[2] for box in layout.rects] + [box[4] for box in layout.rects]
    return (min(xs), min(ys), max(xs), max(ys))


def build(spec, kit=None):
    """Checked geometry of one spiral: metal boxes, cut boxes, pins and the PAD half's path."""
    kit = kit or kitfile.load()
    validate(spec, kit)
    width_rule(spec, kit)
    winding = WINDINGS[spec.metal]
    transition = TRANSITIONS[spec.metal][spec.transition_metal]
    over = OVER[spec.metal]
    layout = Layout(spec=spec, winding=winding, transition=transition, over=over)
    w = spec.width
    half = w / 2
    stub = half + spec.spacing
    gap = spec.transition / 2
    drawing = Drawing(layout, kit, landing_needs(spec, kit))
    metal = drawing.metal

    # find where each half-ring ends at the middle of a side
    def end(ring, side, left):
        """x of a half-ring's end at the middle of the top (side 1) or bottom (-1)."""
        if ring == 0 and side == -1:
            kind = "port"
        elif ring == spec.turns - 1 and side == spec.tap_side:
            kind = "tap"
        else:
            outer_ring = ring if spec.crossing_side(ring) == side else ring - 1
            # P1, ring index left to ring index + 1 right, is always the one above
            over = (ring == outer_ring) == left
            kind = "over" if over else "under"
        reach = {"port": -gap, "tap": 0.0, "over": half, "under": -stub}[kind]
        return reach if left else -reach

    # draw each ring as two half-rings of three boxes
    for ring in range(spec.turns):
        a = spec.ring(ring)
        for left in (True, False):
            sign = -1 if left else 1
            top = end(ring, 1, left)
            bottom = end(ring, -1, left)
            metal(winding, sign * (a + half), a - half, top, a + half, ring)
            metal(winding, sign * (a + half), -a - half, bottom, -a + half, ring)
            metal(winding, sign * (a - half), -a + half, sign * (a + half), a - half, ring)

    # draw the ports below the outer ring
    for sign, name in ((-1, "PAD"), (1, "RFO")):
        x0, x1 = sign * gap, sign * (gap + w)
        metal(winding, x0, -spec.outer / 2 - LEAD, x1, -spec.outer / 2, 0)
        layout.labels.append((winding[-1], name, snap((x0 + x1) / 2),
                              snap(-spec.outer / 2 - LEAD / 2)))

    # draw each crossing: P1 jogs on the winding, P2 dives through the column
    for index in range(spec.turns - 1):
        side = spec.crossing_side(index)
        lengths = crossing(drawing, upright(side), index, index + 1, f"crossing {index + 1}")
        layout.crossings.append((index, side, lengths))

    # land the tap on the innermost ring and lead it out to the right
    row = spec.tap_side * spec.ring(spec.turns - 1)
    layout.ct_landing = tap_landing(drawing, upright(spec.tap_side), spec.turns - 1,
                                    "centre tap")
    tap = spec.tap / 2
    metal(transition, -tap, -spec.tap_side * tap, tap, row - spec.tap_side * half,
          name="the tap lead")
    metal(transition, tap, -tap, spec.outer / 2 + LEAD, tap, name="the tap lead")
    layout.labels.append((transition[-1], "CT", snap(spec.outer / 2 + LEAD / 2), 0.0))

    kept = drawing.rejoin()
    a = spec.ring(0)
    entry(layout, kit, [(-gap - w, -spec.outer / 2 - LEAD, -gap, -spec.outer / 2),
                        (-(a + half), -a - half, -gap, -a + half)], "PAD entry")

    layout.pad_path = centre_line(spec)
    layout.halves = (drawn_half(layout, kit, True, 1), drawn_half(layout, kit, False, -1))
    layout.lead = drawn_lead(layout, kit)

    # where the winding lost its met3, its pieces run on the metals over the cut
    if drawing.bare:
        layout.halves = tuple(split(half, winding, over, kept) for half in layout.halves)

    if spec.shield:
        draw_shield(layout, kit)
    layout.bbox = bounds(layout)
    return layout
