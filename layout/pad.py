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
# The tap lead's pocket in the core's bridge column ends this far below the VSS lead.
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


def bare_pad(kit):
    """Opening and met5 cover of the kit's bare bond pad, in um."""
    path = kit.root / "libs.ref" / "sky130_fd_io" / "gds" / f"{BARE_PAD}.gds"
    cell = next(item for item in gdstk.read_gds(str(path)).cells if item.name == BARE_PAD)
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
    pad_x = (ring + s5, ring + s5 + w5)
    rfo_x = (pad_x[1] + LEAD_GAP, pad_x[1] + LEAD_GAP + w5)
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
    sheet = frame((ct_x0, ct_y0, ct_x1, ct_y1))
    tap.box(("met5",), *sheet, stitch=False)
    strap = shape["ct_rows"]
    for x0, x1 in shape["segments"]:
        for y0, y1 in ((ct_y0, strap[0] - 1.0), (strap[1] + 1.0, ct_y1)):
            box = frame((x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2))
            core.cut_array(cell, "via4", box[0] + 0.31, box[1] + 0.31, box[2] - 0.31,
                           box[3] - 0.31)

    # ---- bond pad, below the coil's PAD port and clear of the RFO riser below it
    (open_x, open_y), cover = bare_pad(kit)
    rfo_down = (gap + width / 2 - w5 / 2, gap + width / 2 + w5 / 2)
    pad_box = (rfo_down[0] - s5 - open_x - 2 * cover, -outer - KEEP_OUT - open_y - 2 * cover,
               rfo_down[0] - s5, -outer - KEEP_OUT)
    pad_lead = Lead(cell, kit, "PAD")
    pad_lead.box(("met5",), *pad_box, stitch=False)
    cell.add(gdstk.rectangle((pad_box[0] + cover, pad_box[1] + cover),
                             (pad_box[2] - cover, pad_box[3] - cover),
                             layer=PAD_LAYER[0], datatype=PAD_LAYER[1]))
    core.label(cell, "met5", "PAD", (pad_box[0] + pad_box[2]) / 2, (pad_box[1] + pad_box[3]) / 2)

    # ---- PAD lead: the port's stack down to the bond pad, a met5 band under the coil to
    # its riser, and the riser up to the core's PAD pin
    band = (-ring - s5 - w5, -ring - s5)
    pad_lead.box(stack, -gap - width, pad_box[3], -gap, port)
    pad_lead.box(("met5",), -gap - width, band[0], pad_x[1], band[1], stitch=False)
    pin = frame(pad_pin)
    pad_lead.box(("met5",), pad_x[0], band[0], pad_x[1], pin[3], stitch=False)
    pad_lead.box(("met3", "met4", "met5"), pad_x[0], pin[1], pad_x[1], pin[3])
    # the core's bridge straps are 3 um wide; they carry the MIM's current only
    pad_lead.box(("met3",), pad_x[0], pin[1], x_core + 0.5, pin[3], stitch=False)

    # ---- RFO lead: the port's stack down to the band, met3 under it, met5 on down to
    # the cell's edge, a band right to its riser and the riser up to the core's RFO pin
    rfo = Lead(cell, kit, "RFO")
    rfo.box(stack, gap, band[1] + s5, gap + width, port)
    centre = gap + width / 2
    rfo_band = (band[0] - LEAD_GAP - w5, band[0] - LEAD_GAP)
    rfo.box(("met3",), centre - w3 / 2, rfo_band[1] - 2.0, centre + w3 / 2, band[1] + s5 + 2.0,
            stitch=False)
    rfo.box(("met3", "met4", "met5"), *(rfo_down[0], rfo_band[0]), rfo_down[1], rfo_band[1])
    rfo.box(("met5",), rfo_down[0], pad_box[1], rfo_down[1], rfo_band[1], stitch=False)
    rfo.box(("met5",), rfo_down[0], rfo_band[0], rfo_x[1], rfo_band[1], stitch=False)
    pin = frame(rfo_pin)
    rfo.box(("met5",), rfo_x[0], rfo_band[0], rfo_x[1], pin[3], stitch=False)
    rfo.box(("met4", "met5"), rfo_x[0], pin[1], rfo_x[1], pin[3])
    rfo.box(("met4",), rfo_x[0], pin[1], x_core + 0.5, pin[3], stitch=False)
    core.label(cell, "met5", "RFO", centre, pad_box[1] + 1.0)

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

    facts = {"shape": shape, "origin": origin, "height": height, "spec": spec,
             "leads": {"PAD": pad_lead, "RFO": rfo, "CT": tap, "VSS": vss},
             "pad_box": pad_box, "opening": (open_x, open_y), "cover": cover,
             "neck": neck, "sheet": sheet, "tap_band": (neck[1], top), "frame": frame,
             "x_core": x_core, "coil": coil, "core": core_cell}
    return cell, facts


# ---------------------------------------------------------------- strike path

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

    # Sheet fed from the neck at one end, widening one-sided at 45 degrees to its full
    # height, to the diode fingers spread evenly along it; each stretch counts with the
    # square of the share of the current it still carries, as core.spread does. Met4
    # plates lie under the first segment only as one piece with the neck.
    step, sheet_r = 0.01, 0.0
    for index in range(int(round(length / step))):
        x = (index + 0.5) * step
        layers = ("met4", "met5") if x < first else ("met5",)
        sheet_r += core.sheet(layers, step, min(h + x, height)) * (1 - x / length) ** 2
    with_strap = core.core_paths(shape)
    strap = with_strap["positive"]["CT strap from its centre"]
    parts = {
        "coil tap lead, landing to its CT pin": json.loads(
            (BUILD / "coil" / "tcoil.json").read_text())["lead_r_footing_ohm"],
        "tap lead beside the coil": core.sheet(stack, ring - coil_end, top + spec.tap / 2),
        "tap lead to the core": core.sheet(stack, x_core - ring, top - low),
        "tap lead through the bridge column": core.sheet(stack, neck[2] - 0.5 - x_core, h),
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


if __name__ == "__main__":
    main()
