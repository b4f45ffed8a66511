"""daupad_core layout."""

import math
import pathlib

import gdstk

GRID = 0.005

# sky130 drawing layers (GDS layer, datatype)
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
    "rpm": (86, 20), "poly_rs": (66, 13),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
         "met4": (71, 5), "met5": (72, 5)}

# cut size, spacing, and enclosure below and above: (sides, ends)
CUT = {
    "licon": (0.17, 0.17, None, (0.0, 0.08)),
    "mcon": (0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    "via": (0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "via2": (0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    "via3": (0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
    "via4": (0.80, 0.80, (0.19, 0.19), (0.31, 0.31)),
}
STACK = {"mcon": ("li", "met1"), "via": ("met1", "met2"),
         "via2": ("met2", "met3"), "via3": ("met3", "met4")}


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    """Add a rectangle on a named layer, snapped to the grid."""
    layer_number, datatype = LAYER[layer]
    box = gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                          (snap(max(x0, x1)), snap(max(y0, y1))),
                          layer=layer_number, datatype=datatype)
    cell.add(box)
    return box


def label(cell, layer, text, x, y):
    layer_number, texttype = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))


def cut_array(cell, cut, x0, y0, x1, y1, space=None):
    """Fill a box with as many cuts as fit, centred; returns the count."""
    size, least, _, _ = CUT[cut]
    space = least if space is None else max(space, least)
    pitch = size + space
    columns = max(0, math.floor((x1 - x0 - size) / pitch + 1e-9) + 1)
    rows = max(0, math.floor((y1 - y0 - size) / pitch + 1e-9) + 1)
    if x1 - x0 < size - 1e-9 or y1 - y0 < size - 1e-9:
        return 0
    left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(cell, cut, x, y, x + size, y + size)
    return columns * rows


def via_stack(cell, x0, y0, x1, y1, first="mcon", last="via3"):
    """Cuts from one layer to another over a box that every metal covers; returns counts."""
    order = ["mcon", "via", "via2", "via3"]
    counts = {}
    for cut in order[order.index(first):order.index(last) + 1]:
        below, above = STACK[cut]
        _, _, enclose_below, enclose_above = CUT[cut]
        margin = max(max(enclose_below), max(enclose_above))
        counts[cut] = cut_array(cell, cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin)
        rect(cell, below, x0, y0, x1, y1)
        rect(cell, above, x0, y0, x1, y1)
    return counts


# ---------------------------------------------------------------- path resistance

# The kit's high-resistance values (sky130_fd_sc_hd max technology LEF), in ohm
# a square and ohm a cut. The kit gives tap licons one value only (Magic's).
SHEET = {"li": 17.0, "met1": 0.145, "met2": 0.145, "met3": 0.056, "met4": 0.056,
         "met5": 0.0358}
CONTACT = {"mcon": 23.0, "via": 15.0, "via2": 8.0, "via3": 8.0, "via4": 0.891,
           "ntap": 185.0, "ptap": 585.0}
HOT = 1 + 3.9e-3 * (125 - 27)


def strap(layer, length, width, distributed=False):
    """Metal at 125 C; a strap that collects current all along its length counts a third."""
    if length < 0 or width <= 0:
        raise ValueError(f"{layer} strap of {length} by {width} um")
    share = 1 / 3 if distributed else 1
    return SHEET[layer] * HOT * length / width * share


def cuts(kind, count):
    """Cuts of one kind in parallel."""
    if count < 1:
        raise ValueError(f"no {kind} cuts in a path")
    return CONTACT[kind] / count


def parallel(*values):
    if not values or min(values) <= 0:
        raise ValueError("parallel needs positive resistances")
    return 1 / sum(1 / value for value in values)


# ---------------------------------------------------------------- esd_dual

STRIP = 0.29
FOOT_GAP = 0.30
HEAD_GAP = 0.67
EDGE = 0.3
BUS_HEIGHT = 6.4
RAIL_CLEARANCE = 2.0
COLUMN_WIDTH = 4.0
LANE = 0.5
PAD_MARGIN = 0.12
SEGMENT_MARGIN = 0.3
STRIPE_INSET = 0.3
MIDDLE_GAP = 0.9
SINGLE_PAD = 0.45
STRIP_METAL = 0.23

PFET = {"w": 2.0, "l": 0.25, "fingers": 515, "groups": (11, 11, 11), "pitch": 1.64,
        "tap_rows": 3, "implant": "psdm", "tap": "n", "bridge": 1.4,
        "stack": 0.4}
NFET = {"w": 1.0, "l": 0.15, "fingers": 167, "groups": (10, 9, 9), "pitch": 1.7,
        "tap_rows": 11, "implant": "nsdm", "tap": "p", "bridge": 1.04,
        "stack": 1.05}


def pair_width(device):
    return 3 * STRIP + 2 * device["l"]


def group_width(device, pairs):
    return (pairs - 1) * device["pitch"] + pair_width(device)


def floorplan():
    """Plate segments between the rail columns, shared by both arrays."""
    segments, columns = [], []
    x = 0.0
    groups = list(zip(PFET["groups"], NFET["groups"]))
    for index, (pfet_pairs, nfet_pairs) in enumerate(groups):
        width = max(group_width(PFET, pfet_pairs), group_width(NFET, nfet_pairs))
        width += 2 * SEGMENT_MARGIN + (EDGE if index in (0, len(groups) - 1) else 0)
        segments.append((snap(x), snap(x + width)))
        x += width
        if index < len(groups) - 1:
            columns.append((snap(x + RAIL_CLEARANCE), snap(x + RAIL_CLEARANCE + COLUMN_WIDTH)))
            x += 2 * RAIL_CLEARANCE + COLUMN_WIDTH
    return segments, columns, snap(x)


def group_starts(device, segments):
    """Left edge of the first diffusion of each group, centred in its segment."""
    starts = []
    for (low, high), pairs in zip(segments, device["groups"]):
        starts.append(snap((low + high - group_width(device, pairs)) / 2))
    return starts


def diode_row(cell, device, fingers, starts, y_foot, head, x0, x1):
    """Row of fingers in pairs that share a source, gate contacts above for head = +1.

    Drains rise to met4 through one stack for each pair of neighbouring drains;
    sources reach the head tap on li alone."""
    width, length = device["w"], device["l"]
    half = STRIP / 2
    y_head = y_foot + head * width
    row = {"fingers": fingers, "drain_mcon": 0, "via": 0, "via2": 0, "via3": 0,
           "stacks": 0, "sources": 0, "y": (min(y_foot, y_head), max(y_foot, y_head))}

    def past_foot(distance):
        return y_foot - head * distance

    def past_head(distance):
        return y_head + head * distance

    def contacts(cut, x_low, y_one, x_high, y_two):
        return cut_array(cell, cut, x_low, min(y_one, y_two), x_high, max(y_one, y_two))

    # draw the implant and npc along the row
    rect(cell, device["implant"], x0 - 0.15, past_foot(0.15),
         x1 + 0.15, past_head(HEAD_GAP - 0.15))
    rect(cell, "npc", x0, past_head(0.15), x1, past_head(0.52))

    left = fingers
    for start, pairs in zip(starts, device["groups"]):
        drains = []
        for pair in range(pairs):
            if left <= 0:
                break
            sides = (-1, 1) if left >= 2 else (1,)
            left -= len(sides)
            centre = start + pair * device["pitch"] + STRIP + length + half

            # draw the diffusion, both gates and the poly bar over the source
            low = centre - half - (length + STRIP if -1 in sides else 0)
            rect(cell, "diff", low, y_foot, centre + half + length + STRIP, y_head)
            for side in sides:
                rect(cell, "poly", centre + side * half, past_foot(0.13),
                     centre + side * (half + length), past_head(0.2))
            bar_left = centre - half - length if -1 in sides else centre - 0.165
            rect(cell, "poly", bar_left, past_head(0.2), centre + half + length, past_head(0.47))
            rect(cell, "licon", centre - 0.085, past_head(0.25), centre + 0.085, past_head(0.42))

            # tie the source to its gate and the head tap on li
            contacts("licon", centre - 0.085, past_head(-0.23), centre + 0.085, past_head(-0.06))
            rect(cell, "li", centre - 0.085, past_head(-0.31),
                 centre + 0.085, past_head(HEAD_GAP + 0.05))
            row["sources"] += 1

            # contact each drain strip up to met1
            for side in sides:
                drain = centre + side * (half + length + half)
                contacts("licon", drain - 0.085, past_foot(-0.06), drain + 0.085, past_head(-0.06))
                rect(cell, "li", drain - 0.085, past_foot(0.02), drain + 0.085, past_head(0.02))
                drains.append((drain, side))

        # stack each pair of facing drains, or a lone drain, up to met4
        index = 0
        y_low, y_high = sorted((past_foot(0.02), past_head(0.02)))
        middle = (y_low + y_high) / 2
        bridge = (max(y_low, middle - device["bridge"] / 2),
                  min(y_high, middle + device["bridge"] / 2))
        row["spread"] = (y_high - y_low - (bridge[1] - bridge[0])) / 2
        while index < len(drains):
            drain, side = drains[index]
            joined = (side == 1 and index + 1 < len(drains) and drains[index + 1][1] == -1)
            if joined:
                members = [drain, drains[index + 1][0]]
                pad = (drain - STRIP_METAL / 2, members[1] + STRIP_METAL / 2)
                index += 2
            else:
                members = [drain]
                pad = (drain - SINGLE_PAD / 2, drain + SINGLE_PAD / 2)
                index += 1
            for member in members:
                row["drain_mcon"] += cut_array(cell, "mcon", member - 0.085, bridge[0] + 0.06,
                                               member + 0.085, bridge[1] - 0.06)
            # narrow the pfet's met2 and met3 pads, which fringe onto the gates
            rect(cell, "met1", pad[0], bridge[0], pad[1], bridge[1])
            across = (pad[0] + pad[1]) / 2
            reach = min((pad[1] - pad[0]) / 2, device["stack"] / 2)
            upper = (across - reach, across + reach)
            for layer in ("met2", "met3"):
                rect(cell, layer, upper[0], bridge[0], upper[1], bridge[1])
            for cut, margin in (("via", 0.085), ("via2", 0.085), ("via3", 0.09)):
                row[cut] += cut_array(cell, cut, upper[0] + margin, bridge[0] + margin,
                                      upper[1] - margin, bridge[1] - margin)
            row["stacks"] += 1
    return row


def tap_stripe(cell, kind, x0, y0, x1, y1, metal=None, met2=True):
    """Tap stripe contacted all over in li, with met1 and met2 sheets over part of it.

    Stripes under the CT plates leave met2 off, because met4 over met2 rail metal
    cost about 27 fF on CT, more than the stripes' lateral resistance is worth."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "nsdm" if kind == "n" else "psdm", x0 - 0.15, y0 - 0.15, x1 + 0.15, y1 + 0.15)
    tap = {"licon": cut_array(cell, "licon", x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06)}
    rect(cell, "li", x0, y0, x1, y1)
    low, high = metal or (y0, y1)
    tap["mcon"] = cut_array(cell, "mcon", x0 + 0.06, low + 0.06, x1 - 0.06, high - 0.06)
    rect(cell, "met1", x0, low, x1, high)
    tap["via"] = 0
    if met2:
        tap["via"] = cut_array(cell, "via", x0 + 0.085, low + 0.085, x1 - 0.085, high - 0.085)
        rect(cell, "met2", x0, low, x1, high)
    tap["metal"] = (low, high)
    return tap


def tap_height(rows):
    size, space, _, _ = CUT["licon"]
    return 2 * 0.06 + size + (rows - 1) * (size + space)


def rail_lane(cell, x0, x1, lane, column, cuts):
    """Met1 and met2 lane under a met3 and met4 column, tied together along the cuts span."""
    low, high = lane
    for layer in ("met1", "met2"):
        rect(cell, layer, x0 - LANE, low, x1 + LANE, high)
    low, high = max(low, cuts[0]), min(high, cuts[1])
    counts = {"via": cut_array(cell, "via", x0 - LANE + 0.085, low + 0.085,
                               x1 + LANE - 0.085, high - 0.085)}
    rect(cell, "met3", x0, column[0], x1, column[1])
    rect(cell, "met4", x0, column[0], x1, column[1])
    low, high = max(low, column[0]), min(high, column[1])
    counts["via2"] = cut_array(cell, "via2", x0 + 0.085, low + 0.085, x1 - 0.085, high - 0.085)
    counts["via3"] = cut_array(cell, "via3", x0 + 0.09, low + 0.09, x1 - 0.09, high - 0.09)
    return counts


def esd_dual(library):
    """Dual-diode tap protection; returns the cell and a dict of its pins and counts."""
    cell = library.new_cell("esd_dual")
    segments, columns, width = floorplan()
    x0, x1 = EDGE, width - EDGE
    rows = {"pfet": [], "nfet": []}
    taps = {"pfet": [], "nfet": []}

    # stack the nfet rows upwards from the VSS bus, gate contacts facing down
    vss_bus = (0.0, BUS_HEIGHT)
    starts = group_starts(NFET, segments)
    count = math.ceil(NFET["fingers"] / (2 * sum(NFET["groups"])))
    per_row = 2 * sum(NFET["groups"])
    y_head = vss_bus[1] + RAIL_CLEARANCE + PAD_MARGIN + 0.02
    taps["nfet"].append(tap_stripe(cell, NFET["tap"], x0, 0.2, x1, y_head - HEAD_GAP))
    for index in range(count):
        fingers = per_row - (index == 0) * (count * per_row - NFET["fingers"])
        y_foot = y_head + NFET["w"]
        rows["nfet"].append(diode_row(cell, NFET, fingers, starts, y_foot, -1, x0, x1))
        if index < count - 1:
            low = y_foot + FOOT_GAP
            y_head = low + tap_height(NFET["tap_rows"]) + HEAD_GAP
            taps["nfet"].append(tap_stripe(cell, NFET["tap"], x0, low, x1, y_head - HEAD_GAP,
                                           metal=(low + STRIPE_INSET, y_head - HEAD_GAP),
                                           met2=False))
    nfet_top = y_foot

    # stack the pfet rows upwards, gate contacts facing up
    starts = group_starts(PFET, segments)
    per_row = 2 * sum(PFET["groups"])
    count = math.ceil(PFET["fingers"] / per_row)
    y_foot = nfet_top + MIDDLE_GAP
    nwell_bottom = y_foot - 0.5
    for index in range(count):
        fingers = min(per_row, PFET["fingers"] - index * per_row)
        rows["pfet"].append(diode_row(cell, PFET, fingers, starts, y_foot, 1, x0, x1))
        low = y_foot + PFET["w"] + HEAD_GAP
        if index < count - 1:
            y_foot = low + tap_height(PFET["tap_rows"]) + FOOT_GAP
            taps["pfet"].append(tap_stripe(cell, PFET["tap"], x0, low, x1, y_foot - FOOT_GAP,
                                           metal=(low, y_foot - FOOT_GAP - STRIPE_INSET),
                                           met2=False))

    # lay the VDD bus along the top edge, its tap reaching down to the last row
    bus_low = rows["pfet"][-1]["y"][1] + PAD_MARGIN + 0.02 + RAIL_CLEARANCE
    vdd_bus = (snap(bus_low), snap(bus_low + BUS_HEIGHT))
    height = vdd_bus[1]
    taps["pfet"].insert(0, tap_stripe(cell, PFET["tap"], x0, low, x1, height - 0.2))
    rect(cell, "nwell", x0 - 0.2, nwell_bottom, x1 + 0.2, height)

    # draw the CT strap over the innermost rows and the plates over each array
    strap = (snap(rows["nfet"][-1]["y"][0] - 0.02 - PAD_MARGIN),
             snap(rows["pfet"][0]["y"][1] + 0.02 + PAD_MARGIN))
    rect(cell, "met4", 0, strap[0], width, strap[1])
    rect(cell, "met5", 0, strap[0], width, strap[1])
    via4 = cut_array(cell, "via4", 0.31, strap[0] + 0.31, width - 0.31, strap[1] - 0.31)
    plates = {"pfet": (strap[1], vdd_bus[0] - RAIL_CLEARANCE),
              "nfet": (vss_bus[1] + RAIL_CLEARANCE, strap[0])}
    for low, high in plates.values():
        for left, right in segments:
            rect(cell, "met4", left, low, right, high)

    # draw the buses
    via2, via3 = {}, {}
    for name, (low, high), tap in (("vss", vss_bus, taps["nfet"][0]),
                                   ("vdd", vdd_bus, taps["pfet"][0])):
        rect(cell, "met3", 0, low, width, high)
        rect(cell, "met4", 0, low, width, high)
        top = min(high, tap["metal"][1])
        bottom = max(low, tap["metal"][0])
        via2[name] = cut_array(cell, "via2", x0 + 0.085, bottom + 0.085, x1 - 0.085, top - 0.085)
        via3[name] = cut_array(cell, "via3", 0.09, low + 0.09, width - 0.09, high - 0.09)

    # run the rail columns from each bus to short of the strap
    lanes = {"vdd": (taps["pfet"][1]["metal"][0], taps["pfet"][0]["metal"][1]),
             "vss": (taps["nfet"][0]["metal"][0], taps["nfet"][-1]["metal"][1])}
    spans = {"vdd": (strap[1] + RAIL_CLEARANCE, height),
             "vss": (0.0, strap[0] - RAIL_CLEARANCE)}
    # Keep the lane cuts off the bus tap, whose own via, via2 and via3 arrays would
    # otherwise overlap them off grid.
    clear = {"vdd": (0.0, taps["pfet"][0]["metal"][0] - 0.2),
             "vss": (taps["nfet"][0]["metal"][1] + 0.2, height)}
    channels = {"vdd": [], "vss": []}
    for name in channels:
        for left, right in columns:
            channels[name].append(rail_lane(cell, left, right, lanes[name], spans[name],
                                            clear[name]))

    # label the pins
    pins = {"VDD": vdd_bus, "CT": strap, "VSS": vss_bus}
    label(cell, "met3", "VDD", 1.0, sum(vdd_bus) / 2)
    label(cell, "met3", "VSS", 1.0, sum(vss_bus) / 2)
    label(cell, "met4", "CT", 1.0, sum(strap) / 2)

    interface = {
        "size": (width, height), "pins": pins, "pin_metals": ("met3", "met4"),
        "rows": rows, "taps": taps, "via2": via2, "via3": via3, "via4": via4, "plates": plates,
        "segments": segments, "columns": columns, "channels": channels, "lanes": lanes,
        "spans": spans,
    }
    return cell, interface


def sheet(layers, length, width):
    """Layers of one shape in parallel; a zero length is no resistance."""
    if length <= 0:
        return 0.0
    return parallel(*[strap(layer, length, width) for layer in layers])


def mcon_stack(count):
    """Mcon on li; half a square of li each, for the current spreading in from the licons."""
    return cuts("mcon", count) + strap("li", 0.5, 1.0) / count


def spread(layers, distances, width):
    """Sheet fed from one edge to equal loads at the given distances.

    Each stretch counts with the square of the share of the current it carries, which
    gives a third of the whole for a load spread evenly along the sheet."""
    total, reached = 0.0, 0.0
    for index, distance in enumerate(sorted(distances)):
        share = (len(distances) - index) / len(distances)
        total += sheet(layers, distance - reached, width) * share ** 2
        reached = max(reached, distance)
    return total


def stripe_run(tap, x0, x1, lanes):
    """Met1 of one stripe, each stretch fed by the lanes at its ends."""
    low, high = tap["metal"]
    height = high - low
    edges = [x0] + [edge for left, right in lanes for edge in (left, right)] + [x1]
    branches = []
    for index in range(0, len(edges), 2):
        start, end = edges[index], edges[index + 1]
        fed_both = 0 < index < len(edges) - 2
        if fed_both:
            branches.append(strap("met1", (end - start) / 2, height, distributed=True) / 2)
        else:
            branches.append(strap("met1", end - start, height, distributed=True))
    return parallel(*branches)


def esd_dual_paths(interface):
    """Series resistance of each high-current path in ohm, every parallel branch combined."""
    rows, taps = interface["rows"], interface["taps"]
    width_cell, _ = interface["size"]
    strap_low, strap_high = interface["pins"]["CT"]
    plate_width = sum(right - left for left, right in interface["segments"])
    lanes = [(left - LANE, right + LANE) for left, right in interface["columns"]]
    lane_width = sum(right - left for left, right in lanes)
    column_width = sum(right - left for left, right in interface["columns"])

    def total(items, key):
        return sum(item[key] for item in items)

    # sum the drains through their stacks and the plate to the strap edge
    def drains(device, edge):
        group = rows[device]
        centres = [abs((low + high) / 2 - edge) for low, high in (row["y"] for row in group)]
        inside = [0.0 if strap_low <= (row["y"][0] + row["y"][1]) / 2 <= strap_high else
                  distance for row, distance in zip(group, centres)]
        fingers = total(group, "fingers")
        reach = group[0]["spread"]
        li = strap("li", reach, 0.17, distributed=True) / 2 if reach > 0 else 0.0
        return (spread(("met4",), inside, plate_width)
                + cuts("via3", total(group, "via3")) + cuts("via2", total(group, "via2"))
                + cuts("via", total(group, "via")) + mcon_stack(total(group, "drain_mcon"))
                + li / fingers)

    # sum the bus tap and the stripes behind the rail lanes
    def well_taps(device, rail, kind):
        bus, stripes = taps[device][0], taps[device][1:]
        bus_pin = interface["pins"][rail.upper()]
        edge = bus_pin[0] if rail == "vdd" else bus_pin[1]
        start, end = interface["spans"][rail]
        column_edge = start if rail == "vdd" else end
        under = (cuts(kind, bus["licon"]) + mcon_stack(bus["mcon"]) + cuts("via", bus["via"])
                 + cuts("via2", interface["via2"][rail]))
        channels = interface["channels"][rail]
        centres = [(tap["metal"][0] + tap["metal"][1]) / 2 for tap in stripes]
        reach = [abs(centre - edge) for centre in centres]
        column_reach = abs(column_edge - edge)
        lower = [distance - column_reach for distance in reach if distance > column_reach]
        tail = sheet(("met1", "met2"), max(lower, default=0), lane_width) \
            * (len(lower) / len(reach)) ** 2 / 3
        through = (cuts(kind, total(stripes, "licon")) + mcon_stack(total(stripes, "mcon"))
                   + parallel(*[stripe_run(tap, EDGE, width_cell - EDGE, lanes)
                                for tap in stripes])
                   + cuts("via", total(channels, "via")) + cuts("via2", total(channels, "via2"))
                   + cuts("via3", total(channels, "via3"))
                   + spread(("met3", "met4"), [min(distance, column_reach) for distance in reach],
                            column_width)
                   + tail)
        return parallel(under, through)

    return {
        "a": drains("pfet", strap_high),
        "b": well_taps("pfet", "vdd", "ntap"),
        "c": well_taps("nfet", "vss", "ptap"),
        "e": drains("nfet", strap_low),
        "strap": sheet(("met4", "met5"), width_cell, strap_high - strap_low) / 3
        + cuts("via4", interface["via4"]),
    }




# ---------------------------------------------------------------- rc_clamp

# device rules beyond the cut table
DIFF_END = 0.06
LICON_GATE = 0.055
ENDCAP = 0.13
IMPLANT = 0.125
SD_SPACE = 0.19
TAP_HEIGHT = 0.8

# clamp floorplan
CLAMP_WIDTH = 110.0
CLAMP_HEIGHT = 120.0
CLAMP_BUS = 12.0
CLAMP_X = 0.8
CLAMP_Y = 42.0
GROUP_PITCH = 27.0
ROW_PITCH = 7.0
CLAMP_ROWS = 5
CLAMP_COLUMNS = 2
FINGER_WIDTH = 5.0
FINGERS = 60
STRAP_BANDS = [(0.05, 1.05, "VSS"), (1.35, 2.35, "VDD"), (2.65, 3.65, "VSS"), (3.95, 4.95, "VDD")]
STRIPE_X = 0.5
STRIPE_PITCH = GROUP_PITCH / 8
STRIPE_WIDTH = STRIPE_PITCH - 0.4
STRIPES = 16
TRUNK_X = 54.2
TRUNK_WIDTH = 1.0

# driver chain, (width, length, fingers) of each nfet and pfet, first stage first
INVERTERS = [((2.0, 0.15, 2), (4.0, 0.35, 2)),
             ((5.0, 0.15, 4), (5.0, 0.18, 2)),
             ((5.0, 0.15, 2), (5.0, 0.18, 40))]
INVERTER_GAP = 1.2

# timer floorplan
LEG_X = 92.0
LEG_PITCH = 1.5
LEG_WIDTH = 1.0
LEG_LENGTH = 100.0
LEG_Y = 7.5
HEAD_LENGTH = 2.08
SLOT_LENGTH = 2.0
LEGS = 12
MIM_X = 58.5
MIM_Y = 74.5
MIM_SIZE = 30.0
TIMER_Y = 105.5


def mos_span(length, fingers):
    return 2 * DIFF_END + 0.17 + fingers * (length + 2 * LICON_GATE + 0.17)


def mos(cell, x, y, width, length, fingers, kind, gate="top"):
    """Draw a multi-finger MOS with its gate bar on one side; returns its terminals."""
    pitch = length + 2 * LICON_GATE + 0.17
    span = mos_span(length, fingers)
    rect(cell, "diff", x, y, x + span, y + width)
    implant = "nsdm" if kind == "n" else "psdm"
    rect(cell, implant, x - IMPLANT, y - IMPLANT, x + span + IMPLANT, y + width + IMPLANT)

    # place the gate bar above or below the diffusion
    if gate == "top":
        bar = (y + width + 0.1, y + width + 0.5)
        contact = (y + width + 0.25, y + width + 0.42)
        far_end = y - ENDCAP
    else:
        bar = (y - 0.5, y - 0.1)
        contact = (y - 0.42, y - 0.25)
        far_end = y + width + ENDCAP

    # draw one poly stripe a finger, joined by the bar
    for finger in range(fingers):
        left = x + DIFF_END + 0.17 + LICON_GATE + finger * pitch
        rect(cell, "poly", left, min(far_end, bar[0]), left + length, max(far_end, bar[1]))
    rect(cell, "poly", x, bar[0], x + span, bar[1])

    # contact the bar up to met1
    rect(cell, "npc", x - 0.1, contact[0] - 0.1, x + span + 0.1, contact[1] + 0.1)
    rect(cell, "li", x, contact[0] - 0.05, x + span, contact[1] + 0.05)
    cut_array(cell, "licon", x + 0.1, contact[0], x + span - 0.1, contact[1])
    cut_array(cell, "mcon", x + 0.1, contact[0], x + span - 0.1, contact[1])
    gate_bar = (x, contact[0] - 0.06, x + span, contact[1] + 0.06)
    rect(cell, "met1", *gate_bar)

    # stack mcon on licon at one pitch, so that no current runs along li
    centres = []
    mcons = 0
    for stripe in range(fingers + 1):
        centre = x + DIFF_END + 0.085 + stripe * pitch
        centres.append(centre)
        cut_array(cell, "licon", centre - 0.085, y + 0.1, centre + 0.085, y + width - 0.1, SD_SPACE)
        mcons += cut_array(cell, "mcon", centre - 0.085, y + 0.1, centre + 0.085, y + width - 0.1)
        rect(cell, "li", centre - 0.085, y + 0.02, centre + 0.085, y + width - 0.02)
        rect(cell, "met1", centre - 0.13, y + 0.05, centre + 0.13, y + width - 0.05)
    return {"x": (x, x + span), "y": (y, y + width), "centres": centres,
            "gate_bar": gate_bar, "mcons": mcons // (fingers + 1)}


def tap(cell, kind, x0, y0, x1, y1):
    """Draw a contacted tap stripe up to met2; returns its licon count."""
    rect(cell, "tap", x0, y0, x1, y1)
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    licons = cut_array(cell, "licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    via_stack(cell, x0, y0, x1, y1, "mcon", "via")
    return licons


def overlap_cuts(cell, cut, first, second, margin):
    """Fill the overlap of two boxes with cuts, a margin inside it; returns the count."""
    x0, y0 = max(first[0], second[0]) + margin, max(first[1], second[1]) + margin
    x1, y1 = min(first[2], second[2]) - margin, min(first[3], second[3]) - margin
    if x1 <= x0 or y1 <= y0:
        return 0
    return cut_array(cell, cut, x0, y0, x1, y1)


def clamp_array(cell, stripes):
    """Draw the ten 60-finger clamp groups with their straps and taps; returns the cut counts."""
    count = {name: {"VDD": 0, "VSS": 0} for name in ("mcon", "via", "via2")}
    count["tap_licon"] = 0
    straps = []
    span = mos_span(0.15, FINGERS)
    for column in range(CLAMP_COLUMNS):
        x = CLAMP_X + column * GROUP_PITCH
        taps = [CLAMP_Y - 1.15]
        for row in range(CLAMP_ROWS):
            y = CLAMP_Y + row * ROW_PITCH
            device = mos(cell, x, y, FINGER_WIDTH, 0.15, FINGERS, "n")
            drains = len(device["centres"]) // 2
            count["mcon"]["VDD"] += device["mcons"] * drains
            count["mcon"]["VSS"] += device["mcons"] * (len(device["centres"]) - drains)
            taps.append(y + FINGER_WIDTH + 0.85)

            # strap drains to the VDD bands and sources to the VSS bands on met2
            for bottom, top, net in STRAP_BANDS:
                strap = (x, y + bottom, x + span, y + top)
                rect(cell, "met2", *strap)
                straps.append((strap, net))
                for index, centre in enumerate(device["centres"]):
                    if (index % 2 == 1) == (net == "VDD"):
                        count["via"][net] += cut_array(cell, "via", centre - 0.075, y + bottom + 0.055,
                                                       centre + 0.075, y + top - 0.055)

        # interleave p+ tap stripes with the rows
        for tap_y in taps:
            box = (x, tap_y, x + span, tap_y + TAP_HEIGHT)
            count["tap_licon"] += tap(cell, "p", *box)
            straps.append((box, "tap"))

    # drop via2 from every strap into the stripes of its net
    for strap, net in straps:
        for stripe, stripe_net in stripes:
            if stripe_net == net or (net == "tap" and stripe_net == "VSS"):
                placed = overlap_cuts(cell, "via2", strap, stripe, 0.085)
                if net != "tap":
                    count["via2"][net] += placed
    return count


def inverter(cell, x, nfet, pfet, nfet_y, pfet_top, right=None):
    """Draw one inverter, nfet below and pfet above; returns its gate riser and output wire."""
    n_x = x if right is None else right - mos_span(nfet[1], nfet[2])
    lower = mos(cell, n_x, nfet_y, *nfet, "n", "top")
    upper = mos(cell, x, pfet_top - pfet[0], *pfet, "p", "bottom")
    edge = max(lower["x"][1], upper["x"][1])

    # run sources to the rails, drains to a met2 strap each
    output = [edge + 0.4, math.inf, edge + 0.8, -math.inf]
    for device, rail_y in ((lower, nfet_y - 0.9), (upper, pfet_top + 0.5)):
        bottom, top = device["y"]
        middle = (bottom + top) / 2
        strap = (device["x"][0], middle - 0.5, edge + 0.8, middle + 0.5)
        rect(cell, "met2", *strap)
        output[1], output[3] = min(output[1], strap[1]), max(output[3], strap[3])
        for index, centre in enumerate(device["centres"]):
            if index % 2 == 0:
                rect(cell, "met1", centre - 0.13, min(rail_y, bottom), centre + 0.13, max(rail_y, top))
            else:
                cut_array(cell, "via", centre - 0.075, strap[1] + 0.055, centre + 0.075, strap[3] - 0.055)
    rect(cell, "met2", *output)

    # join both gate bars by a met1 riser on the left
    riser = (x - 0.8, lower["gate_bar"][1], x - 0.4, upper["gate_bar"][3])
    rect(cell, "met1", *riser)
    for device in (lower, upper):
        bar = device["gate_bar"]
        rect(cell, "met1", x - 0.8, bar[1], bar[0] + 0.3, bar[3])
    return {"gate": riser, "output": tuple(output)}


def timer(cell):
    """Draw the twelve res_high_po legs in series; returns the heads of both ends."""
    body = (LEG_Y + HEAD_LENGTH, LEG_Y + HEAD_LENGTH + LEG_LENGTH)
    heads = {"bottom": (LEG_Y, body[0]), "top": (body[1], body[1] + HEAD_LENGTH)}
    slots = {"bottom": (body[0] - SLOT_LENGTH, body[0]), "top": (body[1], body[1] + SLOT_LENGTH)}

    # draw each leg with a 0.19 x 2.0 um slot in each head, its inner edge on the poly_rs edge
    for leg in range(LEGS):
        left = LEG_X + leg * LEG_PITCH - LEG_WIDTH / 2
        rect(cell, "poly", left, LEG_Y, left + LEG_WIDTH, body[1] + HEAD_LENGTH)
        rect(cell, "poly_rs", left, body[0], left + LEG_WIDTH, body[1])
        for end in ("bottom", "top"):
            rect(cell, "licon", left + 0.405, slots[end][0], left + 0.595, slots[end][1])
            rect(cell, "li", left, heads[end][0], left + LEG_WIDTH, heads[end][1])

    # link the legs into a serpentine on li
    for leg in range(LEGS - 1):
        end = "bottom" if leg % 2 == 0 else "top"
        left = LEG_X + leg * LEG_PITCH - LEG_WIDTH / 2
        rect(cell, "li", left, heads[end][0], left + LEG_PITCH + LEG_WIDTH, heads[end][1])

    # cover the serpentine with rpm, psdm and npc
    x0 = LEG_X - LEG_WIDTH / 2
    x1 = LEG_X + (LEGS - 1) * LEG_PITCH + LEG_WIDTH / 2
    y1 = body[1] + HEAD_LENGTH
    for layer in ("rpm", "psdm"):
        rect(cell, layer, x0 - 0.2, LEG_Y - 0.2, x1 + 0.2, y1 + 0.2)
    rect(cell, "npc", x0 - 0.1, LEG_Y - 0.1, x1 + 0.1, y1 + 0.1)
    timer_head = (x0, heads["top"][0], x0 + LEG_WIDTH, heads["top"][1])
    supply_head = (x1 - LEG_WIDTH, heads["top"][0], x1, heads["top"][1])
    return timer_head, supply_head


def rc_clamp(library):
    """Build the rc_clamp cell; returns it with its interface."""
    cell = library.new_cell("rc_clamp")
    top_bus = CLAMP_HEIGHT - CLAMP_BUS
    clamp_right = STRIPE_X + (STRIPES - 1) * STRIPE_PITCH + STRIPE_WIDTH
    rows_top = CLAMP_Y + (CLAMP_ROWS - 1) * ROW_PITCH + FINGER_WIDTH + 0.85 + TAP_HEIGHT
    vss_edge = CLAMP_Y + 0.8
    vdd_edge = rows_top + 0.45

    # lay the buses on met3 and met4, deepened over the clamp
    buses = [(0, 0, CLAMP_WIDTH, CLAMP_BUS), (0, 0, clamp_right, vss_edge),
             (0, top_bus, CLAMP_WIDTH, CLAMP_HEIGHT), (0, vdd_edge, clamp_right, CLAMP_HEIGHT)]
    for box in buses:
        for layer in ("met3", "met4"):
            rect(cell, layer, *box)

    # interleave VSS and VDD stripes over the rows, met3 and met4 stitched by via3
    stripes = []
    via3 = {"VDD": 0, "VSS": 0}
    for index in range(STRIPES):
        left = STRIPE_X + index * STRIPE_PITCH
        if index % 2 == 0:
            box, net = (left, 0, left + STRIPE_WIDTH, vdd_edge - 0.4), "VSS"
        else:
            box, net = (left, vss_edge + 0.4, left + STRIPE_WIDTH, CLAMP_HEIGHT), "VDD"
        for layer in ("met3", "met4"):
            rect(cell, layer, *box)
        stripes.append((box, net))
        rows = (box[0], CLAMP_Y - 1.5, box[2], vdd_edge + 1.0)
        via3[net] += overlap_cuts(cell, "via3", box, rows, 0.09)

    count = clamp_array(cell, stripes)
    count["via3"] = via3

    # extend the clamp gate bars to the trunk
    for row in range(CLAMP_ROWS):
        bar_y = CLAMP_Y + row * ROW_PITCH + FINGER_WIDTH + 0.19
        rect(cell, "met1", CLAMP_X, bar_y, TRUNK_X + TRUNK_WIDTH, bar_y + 0.29)
        cut_array(cell, "via", TRUNK_X + 0.085, bar_y + 0.07, TRUNK_X + TRUNK_WIDTH - 0.085, bar_y + 0.22)

    # place the driver chain above the clamp, its nfet sources on the top tap stripe
    nfet_y = rows_top + 0.75
    pfet_top = nfet_y + 11.6
    right = TRUNK_X - 0.4
    lefts = []
    for nfet, pfet in reversed(INVERTERS):
        span = max(mos_span(*nfet[1:]), mos_span(*pfet[1:]))
        lefts.insert(0, right - span)
        right -= span + INVERTER_GAP
    stages = [inverter(cell, left, nfet, pfet, nfet_y, pfet_top)
              for left, (nfet, pfet) in zip(lefts[:-1], INVERTERS[:-1])]
    stages.append(inverter(cell, lefts[-1], *INVERTERS[-1], nfet_y, pfet_top, right=TRUNK_X - 0.4))

    # feed each stage output into the next gate riser
    for driver, load in zip(stages, stages[1:]):
        overlap_cuts(cell, "via", driver["output"], load["gate"], 0.085)

    # run the gate trunk from the last stage down through the rows
    trunk = (TRUNK_X, CLAMP_Y + FINGER_WIDTH + 0.19, TRUNK_X + TRUNK_WIDTH, stages[-1]["output"][3])
    rect(cell, "met2", *trunk)

    # tie the n-well and pfet sources to VDD through one tap stripe
    rect(cell, "nwell", lefts[0] - 0.3, nfet_y + 5.8, TRUNK_X - 0.1, pfet_top + 1.5)
    tap_box = (lefts[0], pfet_top + 0.4, TRUNK_X - 0.4, pfet_top + 0.4 + TAP_HEIGHT)
    count["ntap_licon"] = tap(cell, "n", *tap_box)
    cut_array(cell, "via2", tap_box[0] + 0.085, tap_box[1] + 0.085, tap_box[2] - 0.085, tap_box[3] - 0.085)
    rect(cell, "met3", *tap_box)

    # draw the timer legs, supply end up to the VDD bus
    timer_head, supply_head = timer(cell)
    via_stack(cell, *supply_head, "mcon", "via2")
    via_stack(cell, *timer_head, "mcon", "via")

    # draw the timer capacitor, bottom plate run down into the VSS bus
    capm = (MIM_X, MIM_Y, MIM_X + MIM_SIZE, MIM_Y + MIM_SIZE)
    rect(cell, "capm", *capm)
    rect(cell, "met3", capm[0] - 0.14, 0, capm[2] + 0.14, capm[3] + 0.14)
    rect(cell, "met4", capm[0] + 0.3, capm[1] + 0.3, capm[2] - 0.3, capm[3] - 0.3)
    cut_array(cell, "via3", capm[0] + 0.5, capm[1] + 0.5, capm[2] - 0.5, capm[3] - 0.5)

    # bring the top plate down through a met3 island, which must stay 1.34 um off the capm
    island = (capm[2] + 1.4, capm[3] - 1.9, timer_head[0] + 0.1, capm[3] - 0.3)
    rect(cell, "met4", capm[2] - 0.5, island[1], island[2], island[3])
    for layer in ("met3", "met2"):
        rect(cell, layer, *island)
    overlap_cuts(cell, "via3", island, island, 0.09)
    overlap_cuts(cell, "via2", island, island, 0.085)

    # route the timer node on met2 to the first gate riser
    first_gate = stages[0]["gate"]
    rect(cell, "met2", timer_head[0], island[1], timer_head[2], timer_head[3])
    rect(cell, "met2", first_gate[0], TIMER_Y, timer_head[2], TIMER_Y + 0.6)
    descent = (first_gate[0], first_gate[1], first_gate[2], TIMER_Y + 0.6)
    rect(cell, "met2", *descent)
    overlap_cuts(cell, "via", descent, first_gate, 0.085)

    # label the ports and the clamp gate
    gate_label = (TRUNK_X + TRUNK_WIDTH / 2, (trunk[1] + trunk[3]) / 2)
    for layer in ("met3", "met4"):
        label(cell, layer, "VDD", 2.0, CLAMP_HEIGHT - 2.0)
        label(cell, layer, "VSS", 2.0, 2.0)
    label(cell, "met2", "gate", *gate_label)

    interface = {"size": (CLAMP_WIDTH, CLAMP_HEIGHT), "clamp_right": clamp_right,
                 "VDD": (vdd_edge, CLAMP_HEIGHT), "VSS": (0.0, vss_edge),
                 "bus": {"VDD": (top_bus, CLAMP_HEIGHT), "VSS": (0.0, CLAMP_BUS)},
                 "gate": gate_label, "count": count}
    return cell, interface


def unfed_run(net):
    """Longest stretch of a source or drain stripe that its current runs along on met1."""
    edges = [0.05] + [edge for bottom, top, band in STRAP_BANDS if band == net for edge in (bottom, top)]
    edges.append(FINGER_WIDTH - 0.05)
    runs = [edges[index + 1] - edges[index] for index in range(0, len(edges), 2)]
    return max([runs[0], runs[-1]] + [run / 2 for run in runs[1:-1]])


def rc_clamp_paths(interface):
    """Series resistance of each clamp rail, from the bus at x = 0 to all 600 fingers in parallel."""
    count = interface["count"]
    pair = SHEET["met3"] * HOT / 2
    loads = [CLAMP_Y + row * ROW_PITCH + FINGER_WIDTH / 2 for row in range(CLAMP_ROWS)]
    per_net = STRIPES // 2
    drains = CLAMP_COLUMNS * CLAMP_ROWS * FINGERS // 2
    strap_run = (2 * STRIPE_PITCH - STRIPE_WIDTH) / 2
    strap_segments = CLAMP_COLUMNS * CLAMP_ROWS * 2 * 2 * (per_net // CLAMP_COLUMNS)
    paths = {}
    for net in ("VDD", "VSS"):
        low, high = interface[net]
        lead = low - loads[-1] if net == "VDD" else loads[0] - high

        # take a third of each strap that feeds a spread load from one end
        paths[net] = {
            "bus": pair * interface["clamp_right"] / (high - low) / 3,
            "stripes": pair * (lead + (loads[-1] - loads[0]) / 3) / STRIPE_WIDTH / per_net,
            "via3": cuts("via3", count["via3"][net]),
            "via2": cuts("via2", count["via2"][net]),
            "met2": SHEET["met2"] * HOT * strap_run / 1.0 / 3 / strap_segments,
            "via": cuts("via", count["via"][net]),
            "met1": SHEET["met1"] * HOT * unfed_run(net) / 0.26 / 3 / drains,
            "mcon": cuts("mcon", count["mcon"][net]),
        }
    paths["taps"] = {"ptap": cuts("ptap", count["tap_licon"])}
    return paths


# ---------------------------------------------------------------- bridge

BRIDGE_SIDE = 7.5
BRIDGE_PLATES = {"top": "RFO", "bottom": "PAD"}


def bridge(cell, x, y, edge):
    """Bridge MIM with its lower left corner at (x, y), both plates strapped to x = edge."""
    side = BRIDGE_SIDE
    strap = 3.0

    # plates and their cuts
    rect(cell, "capm", x, y, x + side, y + side)
    rect(cell, "met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    cuts = cut_array(cell, "via3", x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
    rect(cell, "met4", x, y, x + side, y + side)

    # bottom plate strap on met3, top plate strap on met4 above it
    rect(cell, "met3", edge, y - 0.14, x, y - 0.14 + strap)
    rect(cell, "met4", x, y + side, x + strap, y + side + 1.5 + strap)
    rect(cell, "met4", edge, y + side + 1.5, x + strap, y + side + 1.5 + strap)
    label(cell, "met3", BRIDGE_PLATES["bottom"], edge + 0.5, y - 0.14 + strap / 2)
    label(cell, "met4", BRIDGE_PLATES["top"], edge + 0.5, y + side + 1.5 + strap / 2)
    return {"via3": cuts, "top": y + side + 1.5 + strap}


# ---------------------------------------------------------------- assembly

BRIDGE_COLUMN = 14.0
BLOCK_GAP = 1.0


def plate(cell, box, stitched):
    """Met3 and met4 sheet, stitched by via3 only where no block below has its own."""
    rect(cell, "met3", *box)
    rect(cell, "met4", *box)
    x0, y0, x1, y1 = stitched
    return cut_array(cell, "via3", x0 + 0.09, y0 + 0.09, x1 - 0.09, y1 - 0.09)


def daupad_core(library):
    """Place the diode block, the clamp and the bridge; returns the top cell and its geometry."""
    diodes, esd = esd_dual(library)
    clamp, rail = rc_clamp(library)
    cell = library.new_cell("daupad_core")

    # raise the diode block so its buses meet the clamp's deepened buses
    esd_width, esd_height = esd["size"]
    x_esd = BRIDGE_COLUMN
    y_esd = rail["VDD"][0] - esd["pins"]["VDD"][0]
    x_clamp = x_esd + esd_width + BLOCK_GAP
    cell.add(gdstk.Reference(diodes, (x_esd, y_esd)))
    cell.add(gdstk.Reference(clamp, (x_clamp, 0)))
    clamp_width, height = rail["size"]
    vdd_low = y_esd + esd["pins"]["VDD"][0]
    vss_high = y_esd + esd["pins"]["VSS"][1]
    if not (vss_high < rail["VSS"][1] and vdd_low >= rail["VDD"][0]):
        raise ValueError("the diode block's buses do not meet the clamp's")

    # fill above and below the diode block with VDD and VSS plates into the clamp
    esd_top = y_esd + esd_height
    top = plate(cell, (x_esd, vdd_low, x_clamp + 0.5, height),
                (x_esd, esd_top + 0.3, x_clamp - 0.3, height))
    bottom = plate(cell, (x_esd, 0, x_clamp + 0.5, vss_high),
                   (x_esd, 0, x_clamp - 0.3, y_esd - 0.3))

    # take the coil's tap at the CT strap's centre, so that both halves share it
    ct_low, ct_high = (y_esd + edge for edge in esd["pins"]["CT"])
    ct_x = x_esd + esd_width / 2
    ct_y = (ct_low + ct_high) / 2

    # place the bridge in its own column at the pad side
    bridge_y = ct_high + 4.0
    bridge_cuts = bridge(cell, 4.0, bridge_y, 0.0)

    # label the ports and the clamp gate in the top cell
    label(cell, "met5", "CT", ct_x, ct_y)
    label(cell, "met4", "VDD", x_esd + 2.0, height - 2.0)
    label(cell, "met4", "VSS", x_clamp - 2.0, 2.0)
    gate_x, gate_y = rail["gate"]
    label(cell, "met2", "xclamp/gate", x_clamp + gate_x, gate_y)

    geometry = {
        "size": (x_clamp + clamp_width, height), "esd": esd, "rail": rail,
        "via3": {"top": top, "bottom": bottom}, "bridge": bridge_cuts,
        "vdd_plate": (esd_width + BLOCK_GAP, height - vdd_low, rail["VDD"][1] - rail["VDD"][0]),
        "vss_plate": (esd_width + BLOCK_GAP, vss_high, rail["VSS"][1] - rail["VSS"][0]),
        "ct_strap": (esd_width, ct_high - ct_low),
        # what the whole pad's leads meet: the bridge's plate straps at the pad edge, the
        # room below the bridge in its column, and the CT metal over the diode block
        "pins": {"PAD": ("met3", (0.0, bridge_y - 0.14, 4.0, bridge_y + 2.86)),
                 "RFO": ("met4", (0.0, bridge_y + BRIDGE_SIDE + 1.5,
                                  4.0 + 3.0, bridge_y + BRIDGE_SIDE + 4.5))},
        "column": (0.0, 0.0, BRIDGE_COLUMN, bridge_y - 0.14),
        "ct_metal": (x_esd, y_esd + esd["plates"]["nfet"][0],
                     x_esd + esd_width, y_esd + esd["plates"]["pfet"][1]),
        "ct_rows": (ct_low, ct_high),
        "segments": [(x_esd + left, x_esd + right) for left, right in esd["segments"]],
        "lanes": [(x_esd + left, x_esd + right) for left, right in esd["columns"]],
    }
    return cell, geometry


# ---------------------------------------------------------------- path report

def pair(length, width, distributed=False):
    """Met3 and met4 in parallel."""
    return parallel(strap("met3", length, width, distributed), strap("met4", length, width, distributed))


def core_paths(geometry):
    """Series resistance of each strike's path in ohm, pin to pin, by part."""
    esd = esd_dual_paths(geometry["esd"])
    rail = rc_clamp_paths(geometry["rail"])
    length, width = geometry["ct_strap"]
    ct_strap = sheet(("met4", "met5"), length / 2, width) / 3 / 2 + cuts("via4", geometry["esd"]["via4"])
    vdd_length, vdd_height, vdd_landing = geometry["vdd_plate"]
    vss_length, vss_height, _ = geometry["vss_plate"]
    positive = {
        "CT strap from its centre": ct_strap,
        "CT strap to the pfet drains": esd["a"],
        "pfet n-well taps to the VDD bus": esd["b"],
        "VDD plate to the clamp": pair(vdd_length, min(vdd_height, vdd_landing), distributed=True),
        "VDD bus to the clamp drains": sum(rail["VDD"].values()),
        "clamp sources to the VSS pin": sum(rail["VSS"].values()),
    }
    negative = {
        "VSS pin to the diode block's VSS bus": pair(vss_length, vss_height, distributed=True),
        "VSS bus to the nfet p+ taps": esd["c"],
        "nfet drains to the CT strap": esd["e"],
        "CT strap from its centre": ct_strap,
    }
    return {"positive": positive, "negative": negative}


def write_paths(paths, target):
    lines = ["* daupad_core strike path resistances",
             "* Generated by layout/core.py from the drawn core, at the kit's high-resistance",
             "* values with the metal at 125 C. Do not edit.",
             f".param rpath_pos = {sum(paths['positive'].values()):.4f}",
             f".param rpath_neg = {sum(paths['negative'].values()):.4f}", ""]
    target.write_text("\n".join(lines))


def main():
    folder = pathlib.Path(__file__).resolve().parent.parent / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("daupad", unit=1e-6, precision=5e-9)
    print("drawing daupad_core")
    cell, geometry = daupad_core(library)
    width, height = geometry["size"]
    library.write_gds(folder / "daupad_core.gds")
    print(f"daupad_core: {width:.1f} x {height:.1f} um, wrote {folder / 'daupad_core.gds'}")

    # print each strike's path by part
    paths = core_paths(geometry)
    for strike, parts in paths.items():
        print(f"{strike} strike path, high-resistance values, metal at 125 C")
        for name, value in parts.items():
            print(f"  {name:40s} {value * 1e3:7.1f} mohm")
        print(f"  {'total':40s} {sum(parts.values()) * 1e3:7.1f} mohm")
    write_paths(paths, folder / "daupad_core_paths.sp")
    print(f"wrote {folder / 'daupad_core_paths.sp'}")


if __name__ == "__main__":
    main()
