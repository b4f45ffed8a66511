"""sky130A facts for the coil."""

import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

METALS = ("met3", "met4", "met5")
CUTS = ("via3", "via4")
PULSE_DENSITY = 0.1  # A/um^2 during the 1.5 A, 100 ns strike, metal and cuts alike

# Magic's names in the extract section
MAGIC_METAL = {"allm3": "met3", "allm4": "met4", "allm5": "met5"}
MAGIC_CUT = {"via3": "via3", "via4": "via4"}
MAGIC_SHIELD = {"allpolynonres": "poly", "allm1": "met1"}
SHIELDS = ("poly", "met1")


class KitError(RuntimeError):
    """A kit file or a value in it that the coil needs and can't read."""


@dataclass(frozen=True)
class Metal:
    name: str
    height: float         # um, bottom above the substrate
    thickness: float      # um
    sheet: float          # ohm a square
    min_width: float      # um
    min_spacing: float    # um, the widest-metal row of the spacing table
    area_cap: float       # F/um^2 to substrate
    fringe_cap: float     # F/um to substrate
    sidewall_cap: float   # F um/um, over (spacing + offset)
    sidewall_offset: float
    layer: tuple          # GDS (layer, datatype) drawn
    label: tuple          # GDS (layer, texttype) for pins


@dataclass(frozen=True)
class Shield:
    """A layer that a ground shield under the coil could be drawn in."""
    name: str
    sheet: float          # ohm a square
    overlap: dict         # metal above -> F/um^2 to this layer
    fringe: dict          # metal above -> F/um of edge to this layer


@dataclass(frozen=True)
class Cut:
    name: str
    below: str
    above: str
    size: float
    spacing: float
    margin: float         # the larger enclosure of both metals, every side
    resistance: float     # ohm a cut
    rating: float         # A a cut during the strike
    dc_rating: float      # A a cut, the kit's average-current limit
    layer: tuple


@dataclass(frozen=True)
class Kit:
    root: Path
    metals: dict
    cuts: dict
    overlap: dict         # (upper, lower) -> F/um^2
    sources: dict         # what each group of values was read from
    shields: dict         # name -> Shield

    def cut_between(self, lower, upper):
        for cut in self.cuts.values():
            if cut.below == lower and cut.above == upper:
                return cut
        raise KitError(f"no cut between {lower} and {upper}")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(root) / "sky130A"
    if not kit.is_dir():
        raise KitError(f"{kit} is not there")
    return kit


def words_of(path):
    """Lines of a kit file split into words, comments dropped."""
    if not path.is_file():
        raise KitError(f"{path} is not there")
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            yield words


def magic_extract(path):
    """Nominal heights, resistances and capacitances from Magic's extract section."""
    values = {"height": {}, "resist": {}, "contact": {}, "sidewall": {},
              "area": {}, "perimeter": {}, "overlap": {}, "shield_resist": {},
              "shield_overlap": {}, "shield_fringe": {}}
    inside = False
    nominal = True
    for words in words_of(path):
        head = words[0]
        if not inside:
            inside = head == "extract" and len(words) == 1
            continue
        if head == "end":
            break

        # only the lines of the nominal variant, "()", and of every variant, "*"
        if head == "variants":
            nominal = words[1] == "*" or "()" in words[1].split(",")
            continue
        if not nominal:
            continue
        if head == "height" and words[1] in MAGIC_METAL:
            values["height"][MAGIC_METAL[words[1]]] = (float(words[2]), float(words[3]))
        elif head == "resist":
            match = re.match(r"\((\w+)\)/\w+", words[1])
            if match and match.group(1) in MAGIC_METAL:
                values["resist"][MAGIC_METAL[match.group(1)]] = float(words[2]) * 1e-3
            elif match and match.group(1) in MAGIC_SHIELD:
                values["shield_resist"][MAGIC_SHIELD[match.group(1)]] = float(words[2]) * 1e-3
        elif head == "contact" and words[1] in MAGIC_CUT:
            values["contact"][words[1]] = float(words[2]) * 1e-3
        elif head == "defaultsidewall" and words[1] in MAGIC_METAL:
            values["sidewall"][MAGIC_METAL[words[1]]] = (float(words[3]) * 1e-18,
                                                          float(words[4]))
        elif head == "defaultareacap" and words[1] in MAGIC_METAL:
            values["area"][MAGIC_METAL[words[1]]] = float(words[3]) * 1e-18
        elif head == "defaultperimeter" and words[1] in MAGIC_METAL:
            values["perimeter"][MAGIC_METAL[words[1]]] = float(words[3]) * 1e-18
        elif (head == "defaultoverlap" and words[1] in MAGIC_METAL
              and words[3] in MAGIC_METAL):
            pair = (MAGIC_METAL[words[1]], MAGIC_METAL[words[3]])
            values["overlap"][pair] = float(words[5]) * 1e-18
        elif (head in ("defaultoverlap", "defaultsideoverlap") and words[1] in MAGIC_METAL
              and words[3] in MAGIC_SHIELD):
            group = "shield_overlap" if head == "defaultoverlap" else "shield_fringe"
            pair = (MAGIC_METAL[words[1]], MAGIC_SHIELD[words[3]])
            values[group][pair] = float(words[5]) * 1e-18
    if not inside:
        raise KitError(f"{path}: no extract section")
    return values


def lef_layers(path):
    """Each LAYER block of a technology LEF as a list of its statements."""
    layers = {}
    name = None
    for words in words_of(path):
        if words[0] == "LAYER" and len(words) == 2:
            name = words[1]
            layers[name] = []
        elif words[0] == "END" and name is not None and words[1:] == [name]:
            name = None
        elif name is not None:
            layers[name].append(words)
    return layers


def lef_value(layers, layer, key, path):
    """The first number of a layer's statement, such as WIDTH or DCCURRENTDENSITY."""
    for words in layers.get(layer, []):
        if words[0] == key:
            numbers = [float(word) for word in words[1:] if re.match(r"^[\d.]+$", word)]
            if numbers:
                return numbers[0]
    raise KitError(f"{path}: no {key} for {layer}")


def lef_spacing(layers, layer, path):
    """The largest spacing a layer's SPACING line or SPACINGTABLE asks for."""
    rows = layers.get(layer, [])
    found = []
    for index, words in enumerate(rows):
        if words[0] == "SPACING":
            found.append(float(words[1]))
        if words[0] == "SPACINGTABLE":
            for row in rows[index + 1:]:
                if row[0] == "WIDTH":
                    found.append(float(row[2].rstrip(";")))
                elif row[0] != "PARALLELRUNLENGTH":
                    break
    if not found:
        raise KitError(f"{path}: no spacing for {layer}")
    return max(found)


def gds_layers(path):
    """Drawn and label (layer, datatype) pairs from KLayout's layer map."""
    drawn, label = {}, {}
    for words in words_of(path):
        if len(words) != 4:
            continue
        if words[0] == "NAME":
            name = words[1].split("/")[0]
            label[name] = (int(words[2]), int(words[3]))
        elif "NET" in words[1].split(",") or words[1].split(",")[0] == "VIA":
            drawn.setdefault(words[0], (int(words[2]), int(words[3])))
    return drawn, label


@functools.lru_cache(maxsize=1)
def load():
    """Every kit value the coil uses, read once."""
    root = pdk_root()
    magic = root / "libs.tech" / "magic" / "sky130A.tech"
    lef = root / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"
    mapping = root / "libs.tech" / "klayout" / "tech" / "sky130A.map"
    extract = magic_extract(magic)
    layers = lef_layers(lef)
    drawn, label = gds_layers(mapping)

    metals = {}
    for name in METALS:
        for group in ("height", "resist", "sidewall", "area", "perimeter"):
            if name not in extract[group]:
                raise KitError(f"{magic}: no {group} row for {name}")
        if name not in drawn or name not in label:
            raise KitError(f"{mapping}: no GDS layer for {name}")
        sidewall, offset = extract["sidewall"][name]
        height, thickness = extract["height"][name]
        metals[name] = Metal(
            name=name, height=height, thickness=thickness, sheet=extract["resist"][name],
            min_width=lef_value(layers, name, "WIDTH", lef),
            min_spacing=lef_spacing(layers, name, lef),
            area_cap=extract["area"][name], fringe_cap=extract["perimeter"][name],
            sidewall_cap=sidewall, sidewall_offset=offset,
            layer=drawn[name], label=label[name])

    cuts = {}
    for name, (below, above) in {"via3": ("met3", "met4"), "via4": ("met4", "met5")}.items():
        if name not in extract["contact"]:
            raise KitError(f"{magic}: no contact row for {name}")
        if name not in drawn:
            raise KitError(f"{mapping}: no GDS layer for {name}")
        below_enclosure = above_enclosure = None
        for words in layers.get(name, []):
            if words[0] == "ENCLOSURE" and words[1] == "BELOW":
                below_enclosure = max(float(words[2]), float(words[3]))
            if words[0] == "ENCLOSURE" and words[1] == "ABOVE":
                above_enclosure = max(float(words[2]), float(words[3]))
        if below_enclosure is None or above_enclosure is None:
            raise KitError(f"{lef}: no ENCLOSURE rows for {name}")

        # The kit states only an average-current limit (mA a cut), far below what a
        # cut carries for 100 ns, so the strike holds each cut to the metal's density rule.
        dc_rating = lef_value(layers, name, "DCCURRENTDENSITY", lef) * 1e-3
        size = lef_value(layers, name, "WIDTH", lef)
        rating = PULSE_DENSITY * size * size
        cuts[name] = Cut(
            name=name, below=below, above=above,
            size=size,
            spacing=lef_value(layers, name, "SPACING", lef),
            margin=max(below_enclosure, above_enclosure),
            resistance=extract["contact"][name], rating=rating, dc_rating=dc_rating,
            layer=drawn[name])

    overlap = {}
    for pair in (("met5", "met4"), ("met5", "met3"), ("met4", "met3")):
        if pair not in extract["overlap"]:
            raise KitError(f"{magic}: no overlap row for {pair[0]} over {pair[1]}")
        overlap[pair] = extract["overlap"][pair]

    # read the layers a ground shield could be drawn in, and the coil metals' rows to them
    shields = {}
    for name in SHIELDS:
        if name not in extract["shield_resist"]:
            raise KitError(f"{magic}: no resist row for {name}")
        rows = {}
        for group in ("shield_overlap", "shield_fringe"):
            rows[group] = {}
            for metal in METALS:
                if (metal, name) not in extract[group]:
                    kind = "overlap" if group == "shield_overlap" else "sideoverlap"
                    raise KitError(f"{magic}: no {kind} row for {metal} over {name}")
                rows[group][metal] = extract[group][(metal, name)]
        shields[name] = Shield(name=name, sheet=extract["shield_resist"][name],
                               overlap=rows["shield_overlap"], fringe=rows["shield_fringe"])

    sources = {"magic": magic, "lef": lef, "map": mapping}
    return Kit(root=root, metals=metals, cuts=cuts, overlap=overlap, sources=sources,
               shields=shields)
