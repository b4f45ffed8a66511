"""Whole pad layout."""

import json
import math
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

import core  # noqa: E402
from coil import draw, drawn, geometry  # noqa: E402
from coil import kit as kitfile  # noqa: E402

BUILD = ROOT / "build"
PULSE = geometry.PULSE          # A, the strike
DENSITY = geometry.DENSITY      # A/um^2 of metal cross-section during the strike
# The coil's solve has no neighbours, so no core metal, and no bond pad, comes within
# 30 um of its outer turn.
KEEP_OUT = 30.0
# PAD and RFO run side by side in their bands and risers this far apart, which keeps
# their side-wall coupling, in parallel with the bridge, to a few fF.
LEAD_GAP = 4.0
# The stretches that reach the bridge MIM alone carry its current only, well under a
# milliampere in a strike, so they keep the width of the core's bridge straps.
BRIDGE_LEAD = 3.0
VSS_LEAD = 6.0                  # um, the shield ring's lead to the core's VSS plate
# The kit's bare bond pad, whose opening and met5 cover set ours. Its rules name no
# opening size: pad.2 holds openings 1.27 um apart and pad.3 bounds huge pads off the
# top metal, neither of which binds one pad on met5.
BARE_PAD = "sky130_ef_io__bare_pad"
PAD_LAYER = (76, 20)
GLASS_TEXT = (76, 5)


def strike_width(kit, metals):
    """Narrowest lead on these metals that carries the strike at the density rule."""
    thickness = sum(kit.metals[name].thickness for name in metals)
    return math.ceil(PULSE / (DENSITY * thickness) * 10) / 10


def bare_pad(kit, path=None):
    """Opening and met5 cover of the kit's bare bond pad, in um."""
    path = path or kit.root / "libs.ref" / "sky130_fd_io" / "gds" / f"{BARE_PAD}.gds"
    cell = next((item for item in gdstk.read_gds(str(path)).cells if item.name == BARE_PAD),
                None)
    if cell is None:
        raise ValueError(f"{path}: no cell {BARE_PAD}")
    boxes = {}
    for layer in (PAD_LAYER, kit.metals["met5"].layer):
        polygons = cell.get_polygons(layer=layer[0], datatype=layer[1])
        if len(polygons) != 1:
            raise ValueError(f"{path}: expected one polygon on {layer}, found {len(polygons)}")
        boxes[layer] = polygons[0].bounding_box()
    (x0, y0), (x1, y1) = boxes[PAD_LAYER]
    (mx0, my0), (mx1, my1) = boxes[kit.metals["met5"].layer]
    return (x1 - x0, y1 - y0), min(x0 - mx0, y0 - my0, mx1 - x1, my1 - y1)


class Lead:
    """Boxes of one net on named metals, with the cuts that join them."""

    def __init__(self, cell, kit, net):
        self.cell, self.kit, self.net, self.boxes = cell, kit, net, []

    def box(self, metals, x0, y0, x1, y1, stitch=True):
        box = tuple(core.snap(v) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        for name in metals:
            core.rect(self.cell, name, *box)
            self.boxes.append((name, box))
        if stitch:
            for lower, upper in zip(metals[:-1], metals[1:]):
                cut = {("met1", "met2"): "via", ("met2", "met3"): "via2",
                       ("met3", "met4"): "via3", ("met4", "met5"): "via4"}[(lower, upper)]
                # half a spacing more, so that the arrays of abutting boxes keep apart
                inset = max(max(core.CUT[cut][2]), max(core.CUT[cut][3])) + core.CUT[cut][1] / 2
                core.cut_array(self.cell, cut, box[0] + inset, box[1] + inset,
                               box[2] - inset, box[3] - inset)
        return box

    def polygons(self, metal):
        return [gdstk.rectangle(box[:2], box[2:]) for name, box in self.boxes if name == metal]


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def merged(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


def place(geometry_, origin, height):
    """A box of the core, in the core's own frame, in the top cell's frame."""
    x, y = origin
    x0, y0, x1, y1 = geometry_
    return (x + x0, y + height - y1, x + x1, y + height - y0)


def daupad(library, kit):
    """Draw the top cell; returns it and what the reports need."""
    spec = drawn.read_chosen()
    coil_library = gdstk.read_gds(str(BUILD / "coil" / "tcoil.gds"))
    coil = next(cell for cell in coil_library.cells if cell.name == draw.CELL)
    library.add(coil)
    core_cell, shape = core.daupad_core(library)
    cell = library.new_cell("daupad")

    w5 = strike_width(kit, ("met5",))
    w3 = strike_width(kit, ("met3",))
    s5 = kit.metals["met5"].min_spacing
    outer, gap, width, lead = spec.outer / 2, spec.transition / 2, spec.width, geometry.LEAD
    (_, _), (ring, _) = coil.bounding_box()
    port = -outer - lead
    stack = geometry.WINDINGS[spec.metal]
    cell.add(gdstk.Reference(coil, (0, 0)))

    # two risers between the coil's ring and the core, PAD's then RFO's
    pad_x = (ring + s5, ring + s5 + BRIDGE_LEAD)
    rfo_x = (pad_x[1] + LEAD_GAP, pad_x[1] + LEAD_GAP + BRIDGE_LEAD)
    x_core = core.snap(max(outer + KEEP_OUT, rfo_x[1] + s5))
    width_core, height = shape["size"]

    # the tap lead enters the core's column above the PAD pin, and meets the CT metal
    # there across the nfet plate and the strap, centred on the coil's tap lead
    pad_pin, rfo_pin = shape["pins"]["PAD"][1], shape["pins"]["RFO"][1]
    neck_top = pad_pin[1] - s5 - 0.1        # core frame, bottom of the pocket
    ct_x0, ct_y0, ct_x1, ct_y1 = shape["ct_metal"]
    y_core = core.snap((ct_y0 + neck_top) / 2 - height)
    origin = (x_core, y_core)
    cell.add(gdstk.Reference(core_cell, (x_core, y_core + height), x_reflection=True))

    def frame(box):
        return place(box, origin, height)

    # ---- tap lead: a met3 to met5 stack from the coil's tap lead to the core's column,
    # then met5 over the core's CT plates and strap, stitched into the plates
    tap = Lead(cell, kit, "CT")
    column = frame(shape["column"])
    neck = frame((ct_x0 - 0.5, ct_y0, ct_x0 + 0.5, neck_top))
    vss_lead = (column[3] - 2.0 - VSS_LEAD, column[3] - 2.0)
    top = vss_lead[0] - 2.0
    tcoil = ("met3", "met4", "met5")
    tap.box(tcoil, outer + s5 + 0.05, -spec.tap / 2, ring, top)
    tap.box(tcoil, ring, neck[1], x_core, top)
    tap.box(tcoil, x_core, neck[1], column[2] - 0.5, top)
    # the neck's own met4 and met5 meet the core's, whose strap cuts lie just beyond
    tap.box(("met4", "met5"), column[2] - 0.5, neck[1], neck[2], neck[3], stitch=False)
    # The sheet crosses the rail lanes nearest the neck whole, where most of the strike
    # still flows, and the far lanes only beside the strap, where the lanes stop short,
    # because over each pair of lanes it puts about 8 fF more on CT.
    strap = shape["ct_rows"]
    reach = core.RAIL_CLEARANCE - 0.5
    sheet = frame((ct_x0, ct_y0, ct_x1, ct_y1))
    segments = shape["segments"]
    sheet_boxes = [frame((segments[0][0], ct_y0, segments[1][1], ct_y1))]
    sheet_boxes += [frame((x0, ct_y0, x1, ct_y1)) for x0, x1 in segments[2:]]
    sheet_boxes.append(frame((ct_x0, strap[0] - reach, ct_x1, strap[1] + reach)))
    for box in sheet_boxes:
        tap.box(("met5",), *box, stitch=False)
    for x0, x1 in shape["segments"]:
        for y0, y1 in ((ct_y0, strap[0] - 1.0), (strap[1] + 1.0, ct_y1)):
            box = frame((x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2))
            core.cut_array(cell, "via4", box[0] + 0.31, box[1] + 0.31, box[2] - 0.31,
                           box[3] - 0.31)

    # ---- bands under the coil, PAD's above RFO's
    band = (-ring - s5 - w5, -ring - s5)
    rfo_band = (band[0] - LEAD_GAP - w5, band[0] - LEAD_GAP)

    # ---- bond pad left of the coil, its foot level with RFO's band
    (open_x, open_y), cover = bare_pad(kit)
    pad_box = (-outer - KEEP_OUT - open_x - 2 * cover, rfo_band[0], -outer - KEEP_OUT,
               rfo_band[0] + open_y + 2 * cover)
    pad_lead = Lead(cell, kit, "PAD")
    pad_lead.box(("met5",), *pad_box, stitch=False)
    cell.add(gdstk.rectangle((pad_box[0] + cover, pad_box[1] + cover),
                             (pad_box[2] - cover, pad_box[3] - cover),
                             layer=PAD_LAYER[0], datatype=PAD_LAYER[1]))
    core.label(cell, "met5", "PAD", (pad_box[0] + pad_box[2]) / 2, (pad_box[1] + pad_box[3]) / 2)

    # ---- PAD lead: its band from the bond pad to its riser, the port's stack down into
    # the band, and the riser up to the core's PAD pin
    pad_lead.box(("met5",), pad_box[2], band[0], -gap, band[1], stitch=False)
    pad_lead.box(("met5",), -gap, band[1] - BRIDGE_LEAD, pad_x[1], band[1], stitch=False)
    pad_lead.box(stack, -gap - width, band[0], -gap, port)
    pin = frame(pad_pin)
    pad_lead.box(("met5",), pad_x[0], band[1] - BRIDGE_LEAD, pad_x[1], pin[3], stitch=False)
    pad_lead.box(("met3", "met4", "met5"), pad_x[0], pin[1], pad_x[1], pin[3])
    pad_lead.box(("met3",), pad_x[0], pin[1], x_core + 0.5, pin[3], stitch=False)

    # ---- RFO lead: the port's stack down to PAD's band, met3 under it, its own band to
    # its riser and the riser up to the core's RFO pin; the band's foot is the cell's edge
    rfo = Lead(cell, kit, "RFO")
    rfo.box(stack, gap, band[1] + s5, gap + width, port)
    centre = gap + width / 2
    rfo.box(("met3",), centre - w3 / 2, rfo_band[1] - 2.0, centre + w3 / 2, band[1] + s5 + 2.0,
            stitch=False)
    rfo.box(("met3", "met4", "met5"), centre - w5 / 2, rfo_band[0], centre + w5 / 2, rfo_band[1])
    rfo.box(("met5",), centre - w5 / 2, rfo_band[0], rfo_x[1], rfo_band[1], stitch=False)
    pin = frame(rfo_pin)
    rfo.box(("met5",), rfo_x[0], rfo_band[0], rfo_x[1], pin[3], stitch=False)
    rfo.box(("met4", "met5"), rfo_x[0], pin[1], rfo_x[1], pin[3])
    rfo.box(("met4",), rfo_x[0], pin[1], x_core + 0.5, pin[3], stitch=False)
    core.label(cell, "met5", "RFO", (rfo_x[0] + rfo_x[1]) / 2, rfo_band[0] + 0.5)

    # ---- the shield ring's lead to the core's VSS plate, and the supply pins
    vss = Lead(cell, kit, "VSS")
    ring_in = ring - geometry.RING
    vss.box(("met1", "met2", "met3"), ring_in + 0.2, vss_lead[0], ring - 0.2, vss_lead[1])
    vss.box(("met3", "met4"), ring_in + 0.2, vss_lead[0], column[2] - 0.5, vss_lead[1])
    vss.box(("met3", "met4"), column[2] - 0.5, vss_lead[0], column[2] + 1.0, vss_lead[1],
            stitch=False)
    vdd_plate = frame((ct_x0 + 2.0, height - 4.0, ct_x0 + 6.0, height))
    core.label(cell, "met4", "VDD", (vdd_plate[0] + vdd_plate[2]) / 2, (vdd_plate[1] + vdd_plate[3]) / 2)
    core.label(cell, "met4", "VSS", column[2] + 4.0, (vss_lead[0] + vss_lead[1]) / 2)

    # hold the core and the bond pad out of the coil's keep-out
    core_box = (x_core, y_core, x_core + width_core, y_core + height)
    for name, box in (("core", core_box), ("bond pad", pad_box)):
        dx = max(box[0] - outer, -outer - box[2], 0.0)
        dy = max(box[1] - outer, -outer - box[3], 0.0)
        if math.hypot(dx, dy) < KEEP_OUT - 1e-6:
            raise ValueError(f"the {name} lies {math.hypot(dx, dy):.2f} um from the coil's "
                             f"outer turn, inside its {KEEP_OUT:g} um keep-out")

    facts = {"shape": shape, "origin": origin, "height": height, "spec": spec,
             "leads": {"PAD": pad_lead, "RFO": rfo, "CT": tap, "VSS": vss},
             "pad_box": pad_box, "opening": (open_x, open_y), "cover": cover,
             "neck": neck, "sheet": sheet, "sheet_boxes": sheet_boxes, "reach": reach, "tap_band": (neck[1], top), "frame": frame,
             "x_core": x_core, "coil": coil, "core": core_cell}
    return cell, facts


# ---------------------------------------------------------------- strike path

STEP = 0.01     # um, the stretch that the sheet and column sums take


def sheet_path(length, height, neck, first, gaps, strap, reach):
    """The CT sheet from the neck to the diode fingers, ohm on the core's footing.

    The sheet is fed from the neck at one end and widens one-sided at 45 degrees to its
    full height, and the fingers draw evenly along it; each stretch counts with the
    square of the share of the current it still carries, as core.spread does. Met4
    plates lie under the first segment only as one piece with the neck. Across the
    gaps only the strap's met4 and the sheet's band beside it carry the current."""
    total = 0.0
    for index in range(int(round(length / STEP))):
        x = (index + 0.5) * STEP
        if any(left <= x < right for left, right in gaps):
            piece = core.parallel(core.strap("met5", STEP, strap + 2 * reach),
                                  core.strap("met4", STEP, strap))
        else:
            layers = ("met4", "met5") if x < first else ("met5",)
            piece = core.sheet(layers, STEP, min(neck + x, height))
        total += piece * (1 - x / length) ** 2
    return total


def narrowing(stack, run, wide, neck):
    """A lead narrowing one-sided at 45 degrees from wide to neck at its end, ohm."""
    total = 0.0
    for index in range(int(round(run / STEP))):
        to_neck = run - (index + 0.5) * STEP
        total += core.sheet(stack, STEP, min(wide, neck + to_neck))
    return total


def tap_paths(facts, kit):
    """The tap lead from the coil's CT pin to the diode fingers, on the core's footing.

    The met5 sheet over the CT plates feeds the strap along its length, so it stands in
    for the core's own "CT strap from its centre"."""
    spec, shape, neck, sheet = facts["spec"], facts["shape"], facts["neck"], facts["sheet"]
    stack = ("met3", "met4", "met5")
    low, top = facts["tap_band"]
    coil_end = spec.outer / 2 + geometry.LEAD
    ring = facts["coil"].bounding_box()[1][0]
    x_core = facts["x_core"]
    h = neck[3] - neck[1]
    length, height = sheet[2] - sheet[0], sheet[3] - sheet[1]
    first = shape["segments"][0][1] - shape["segments"][0][0]

    strap = shape["ct_rows"][1] - shape["ct_rows"][0]
    gaps = [(left - shape["ct_metal"][0], right - shape["ct_metal"][0])
            for (_, left), (right, _) in zip(shape["segments"][1:-1], shape["segments"][2:])]
    sheet_r = sheet_path(length, height, h, first, gaps, strap, facts["reach"])
    column_r = narrowing(stack, neck[2] - 0.5 - x_core, top - low, h)
    with_strap = core.core_paths(shape)
    strap = with_strap["positive"]["CT strap from its centre"]
    parts = {
        "coil tap lead, landing to its CT pin": json.loads(
            (BUILD / "coil" / "tcoil.json").read_text())["lead_r_footing_ohm"],
        "tap lead beside the coil": core.sheet(stack, ring - coil_end, top + spec.tap / 2),
        "tap lead to the core": core.sheet(stack, x_core - ring, top - low),
        "tap lead through the bridge column": column_r,
        "CT sheet over the diode block": sheet_r,
    }
    paths = {}
    for strike, items in with_strap.items():
        kept = {name: value for name, value in items.items() if value is not strap
                and name != "CT strap from its centre"}
        paths[strike] = {**kept, **parts}
    return paths, strap


def write_paths(paths, target):
    lead = sum(value for name, value in paths["positive"].items()
               if name.startswith(("coil tap", "tap lead", "CT sheet")))
    lines = ["* daupad strike path resistances",
             "* Generated by layout/pad.py from the drawn pad, at the kit's high-resistance",
             "* values with the metal at 125 C. Do not edit.",
             "* rpath_lead: the coil's tap lead, the pad's tap lead and the CT sheet",
             "* rpath_pos, rpath_neg: the core's paths without its CT strap, which the sheet feeds",
             f".param rpath_lead = {lead:.4f}",
             f".param rpath_pos = {sum(paths['positive'].values()) - lead:.4f}",
             f".param rpath_neg = {sum(paths['negative'].values()) - lead:.4f}", ""]
    target.write_text("\n".join(lines))


# ---------------------------------------------------------------- drawn loads

SIDEWALL_REACH = 10.0   # um, facing edges further apart than this are left out


def footprint(lead, metals=("met1", "met2", "met3", "met4", "met5")):
    return merged([polygon for name in metals for polygon in lead.polygons(name)])


def lowest(lead, kit):
    """Each metal's area that no lower metal of the same lead covers."""
    parts, below = {}, []
    for name in ("met1", "met2", "met3", "met4", "met5"):
        own = merged(lead.polygons(name))
        parts[name] = gdstk.boolean(own, below, "not") if below else own
        below = merged(below + own)
    return parts


def perimeter(polygons):
    return sum(polygon.perimeter() for polygon in polygons)


def sidewalls(leads, kit):
    """Side-wall coupling of facing box edges of two nets on one metal, within reach."""
    found = {}
    boxes = [(lead.net, name, box) for lead in leads for name, box in lead.boxes]
    for index, (net_a, metal, a) in enumerate(boxes):
        for net_b, other, b in boxes[index + 1:]:
            if net_a == net_b or metal != other or metal not in kit.metals:
                continue
            facing = ((min(a[3], b[3]) - max(a[1], b[1]), max(b[0] - a[2], a[0] - b[2])),
                      (min(a[2], b[2]) - max(a[0], b[0]), max(b[1] - a[3], a[1] - b[3])))
            for span, gap in facing:
                if span > 0 and 0 < gap <= SIDEWALL_REACH:
                    value = (kit.metals[metal].sidewall_cap * span
                             / (gap + kit.metals[metal].sidewall_offset))
                    pair = tuple(sorted((net_a, net_b)))
                    found[pair] = found.get(pair, 0.0) + value
    return found


def loads(facts, kit):
    """Capacitance of the bond pad and of each lead beyond the coil and the core, in F.

    Area and fringe to the substrate use the kit's Magic extraction figures; over the
    coil's shield ring, over the core's rails and where two leads cross, the overlap
    figure of the pair stands in for the area figure."""
    leads, frame, shape = facts["leads"], facts["frame"], facts["shape"]
    coil_metal = merged([polygon for name in ("met3", "met4", "met5")
                         for polygon in facts["coil"].get_polygons(
                             layer=kit.metals[name].layer[0],
                             datatype=kit.metals[name].layer[1])])
    ring = merged(facts["coil"].get_polygons(layer=68, datatype=20))
    pad = [gdstk.rectangle(facts["pad_box"][:2], facts["pad_box"][2:])]
    fringe = max(kit.metals[name].fringe_cap for name in ("met3", "met4", "met5"))
    values = {}

    def add(name, first, second, farads, what):
        values[name] = {"nodes": (first, second), "farads": farads, "what": what}

    # bond pad on the open field
    met5 = kit.metals["met5"]
    add("cbond", "PAD", "VSS", area(pad) * met5.area_cap
        + perimeter(pad) * met5.fringe_cap, "bond pad, met5 area and fringe")

    # PAD and RFO leads beyond the coil's own metal
    rfo_met3 = merged(leads["RFO"].polygons("met3"))
    crossing = 0.0
    for net, name in (("PAD", "clead_pad"), ("RFO", "clead_rfo")):
        total, parts = 0.0, lowest(leads[net], kit)
        for metal, polygons in parts.items():
            polygons = gdstk.boolean(polygons, coil_metal + (pad if net == "PAD" else []), "not")
            over_ring = gdstk.boolean(polygons, ring, "and")
            figure = kit.metals[metal].area_cap if metal in kit.metals else 0.0
            total += (area(polygons) - area(over_ring)) * figure
            if metal in kit.metals:
                total += area(over_ring) * kit.shields["met1"].overlap[metal]
            if net == "PAD" and metal == "met5":
                crossed = area(gdstk.boolean(polygons, rfo_met3, "and"))
                crossing += crossed * kit.overlap[("met5", "met3")]
                total -= crossed * figure
        outline = gdstk.boolean(footprint(leads[net]), coil_metal + pad, "not")
        total += perimeter(outline) * fringe
        add(name, net, "VSS", total, f"{net} lead, area and fringe, ring under it")
    add("cpad_rfo", "PAD", "RFO", crossing, "PAD's band over RFO's met3 where they cross")

    # tap lead: the stack beside the coil and in the bridge column, then the sheet, whose
    # part over the core's CT metal loads nothing
    ct_metal = [gdstk.rectangle(*(lambda b: (b[:2], b[2:]))(frame((x0, y0, x1, y1))))
                for x0, x1 in shape["segments"]
                for y0, y1 in ((shape["ct_metal"][1], shape["ct_rows"][0]),
                               (shape["ct_rows"][1], shape["ct_metal"][3]))]
    ct_metal.append(gdstk.rectangle(*(lambda b: (b[:2], b[2:]))(frame(
        (shape["ct_metal"][0], shape["ct_rows"][0], shape["ct_metal"][2], shape["ct_rows"][1])))))
    sheet = merged([gdstk.rectangle(box[:2], box[2:]) for box in facts["sheet_boxes"]])
    x_core, y_core = facts["origin"]
    rails = []
    for polygon in facts["core"].get_polygons(layer=kit.metals["met4"].layer[0],
                                              datatype=kit.metals["met4"].layer[1]):
        points = [(x + x_core, y_core + facts["height"] - y) for x, y in polygon.points]
        rails.append(gdstk.Polygon(points))
    rails = gdstk.boolean(merged(rails), ct_metal, "not")
    tap, total_vss, total_vdd = leads["CT"], 0.0, 0.0
    for metal, polygons in lowest(tap, kit).items():
        polygons = gdstk.boolean(gdstk.boolean(polygons, coil_metal, "not"), sheet, "not")
        over_ring = gdstk.boolean(polygons, ring, "and")
        if metal in kit.metals:
            total_vss += (area(polygons) - area(over_ring)) * kit.metals[metal].area_cap
            total_vss += area(over_ring) * kit.shields["met1"].overlap[metal]

    # sheet over the rail lanes between the CT plates: met4 lanes, and met1 and met2
    # beside them, which the met1 figure stands for
    strap_low = frame((0, shape["ct_rows"][0], 1, shape["ct_rows"][1]))[1]
    gaps = gdstk.boolean(sheet, ct_metal, "not")
    for polygon in gaps:
        lane = area(gdstk.boolean([polygon], rails, "and"))
        share = (lane * kit.overlap[("met5", "met4")]
                 + (area([polygon]) - lane) * kit.shields["met1"].overlap["met5"])
        if polygon.bounding_box()[1][1] <= strap_low + 1e-6:
            total_vdd += share
        else:
            total_vss += share
    outline = gdstk.boolean(footprint(tap), coil_metal, "not")
    edge = perimeter(outline) * fringe
    x0, y0, x1, y1 = facts["sheet"]
    total_vdd += (x1 - x0) * met5.fringe_cap
    total_vss += edge - (x1 - x0) * met5.fringe_cap
    add("clead_ct", "CT", "VSS", total_vss, "tap lead and sheet, area and fringe, VSS rails")
    add("clead_ct_vdd", "CT", "VDD", total_vdd, "sheet over the VDD rails and its edge by them")

    # facing edges of different nets
    for (first, second), farads in sidewalls(list(leads.values()), kit).items():
        name = f"cside_{first.lower()}_{second.lower()}"
        add(name, first, second, farads, f"{first} and {second} leads side by side")
    return values


def main():
    folder = BUILD / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    kit = kitfile.load()
    library = gdstk.Library("daupad", unit=1e-6, precision=5e-9)
    print("drawing daupad")
    cell, facts = daupad(library, kit)
    (x0, y0), (x1, y1) = cell.bounding_box()
    library.write_gds(folder / "daupad.gds")
    print(f"daupad: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0) / 1e6:.3f} mm^2, "
          f"wrote {folder / 'daupad.gds'}")
    print(f"bond pad: {facts['opening'][0]:.0f} x {facts['opening'][1]:.0f} um opening in "
          f"met5 {facts['cover']:.1f} um wider, from the kit's {BARE_PAD}")

    # each strike's path by part
    paths, strap = tap_paths(facts, kit)
    print(f"the CT sheet stands in for the core's CT strap from its centre, "
          f"{strap * 1e3:.1f} mohm")
    for strike, parts in paths.items():
        print(f"{strike} strike path, coil tap lead to the pins, high-resistance values, "
              "metal at 125 C")
        for name, value in parts.items():
            print(f"  {name:40s} {value * 1e3:7.1f} mohm")
        print(f"  {'total':40s} {sum(parts.values()) * 1e3:7.1f} mohm")
    write_paths(paths, folder / "daupad_paths.sp")
    print(f"wrote {folder / 'daupad_paths.sp'}")

    # the bond pad's and leads' loads, for daupad_bond in ip/daupad.sp
    values = loads(facts, kit)
    print("drawn loads, the kit's nominal area, fringe, overlap and side-wall figures")
    for name, item in values.items():
        first, second = item["nodes"]
        print(f"  {name:14s} {first:4s} {second:4s} {item['farads'] * 1e15:7.2f} fF  {item['what']}")
    target = folder / "daupad_loads.json"
    target.write_text(json.dumps(values, indent=2) + "\n")
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
