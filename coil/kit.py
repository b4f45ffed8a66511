"""sky130A facts for the coil."""

import functools
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

METALS = ("met3", "met4", "met5")
CUTS = ("via3", "via4")
PULSE_DENSITY = 0.1  # A/um^2 during the 1.5 A, 100 ns strike, metal and cuts alike

# Magic's names in the extract section
MAGIC_METAL = {"allm3": "met3", "allm4": "met4", "allm5": "met5"}
MAGIC_CUT = {"via3": "via3", "via4": "via4"}
MAGIC_SHIELD = {"allpolynonres": "poly", "allm1": "met1"}
SHIELDS = ("poly", "met1")

# the ground shield, its ring and the routing up to met3, bottom first
LAYERS = ("poly", "li1", "met1", "met2")
CONTACTS = {"licon": ("poly", "li1"), "mcon": ("li1", "met1"), "via": ("met1", "met2"),
            "via2": ("met2", "met3")}
MAGIC_LAYER = {"allpolynonres": "poly", "allli": "li1", "allm1": "met1", "allm2": "met2"}

# Magic's cifoutput names for what the KLayout map has no row for
MAGIC_GDS = {"poly": "POLY", "licon": "CONT", "npc": "NPC"}
MAGIC_TEXT = {"poly": "POLYTXT"}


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
    sheet_high: float     # ohm a square, the kit's high-resistance value


@dataclass(frozen=True)
class Shield:
    """A layer that a ground shield under the coil could be drawn in."""
    name: str
    sheet: float          # ohm a square
    overlap: dict         # metal above -> F/um^2 to this layer
    fringe: dict          # metal above -> F/um of edge to this layer


@dataclass(frozen=True)
class Layer:
    """A layer of the ground shield, its ring or the routing between them and the coil."""
    name: str
    sheet: float          # ohm a square, 0 for a mask layer
    min_width: float      # um
    min_spacing: float    # um, the widest row
    layer: tuple          # GDS (layer, datatype) drawn
    label: tuple          # GDS (layer, texttype) for pins, None for a mask layer


@dataclass(frozen=True)
class Contact:
    """A cut below the coil's metals, on the same lattice as theirs."""
    name: str
    below: str
    above: str
    size: float
    spacing: float
    margin: float         # the larger enclosure of both layers, every side
    cover: float          # um of npc round each cut, 0 where none is needed
    layer: tuple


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
    resistance_high: float    # ohm a cut, the kit's high-resistance value


@dataclass(frozen=True)
class Kit:
    root: Path
    metals: dict
    cuts: dict
    overlap: dict         # (upper, lower) -> F/um^2
    sources: dict         # what each group of values was read from
    shields: dict         # name -> Shield
    layers: dict = field(default_factory=dict)      # name -> Layer, poly to met2 and npc
    contacts: dict = field(default_factory=dict)    # name -> Contact, licon to via2

    def cut_between(self, lower, upper):
        for cut in self.cuts.values():
            if cut.below == lower and cut.above == upper:
                return cut
        raise KitError(f"no cut between {lower} and {upper}")

    def cut(self, name):
        """A cut of the coil or a contact below it."""
        if name in self.cuts:
            return self.cuts[name]
        if name in self.contacts:
            return self.contacts[name]
        raise KitError(f"no cut {name}")

    def gds(self, name):
        """GDS (layer, datatype) of a metal, a layer or a cut, as drawn."""
        for group in (self.metals, self.layers, self.cuts, self.contacts):
            if name in group:
                return group[name].layer
        raise KitError(f"no GDS layer for {name}")

    def text(self, name):
        """GDS (layer, texttype) of the pins on a metal or a layer."""
        for group in (self.metals, self.layers):
            if name in group and group[name].label is not None:
                return group[name].label
        raise KitError(f"no GDS label layer for {name}")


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
              "shield_overlap": {}, "shield_fringe": {}, "layer_resist": {}}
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
            if match and match.group(1) in MAGIC_LAYER:
                values["layer_resist"][MAGIC_LAYER[match.group(1)]] = float(words[2]) * 1e-3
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


def lef_enclosure(layers, layer, path):
    """The larger of a cut's ENCLOSURE BELOW and ABOVE, every side."""
    found = {}
    for words in layers.get(layer, []):
        if words[0] == "ENCLOSURE" and words[1] in ("BELOW", "ABOVE"):
            found[words[1]] = max(float(words[2]), float(words[3]))
    if len(found) != 2:
        raise KitError(f"{path}: no ENCLOSURE rows for {layer}")
    return max(found.values())


def magic_section(path, name):
    """Statements of one section of Magic's technology file, continued lines joined."""
    rows, pending = [], []
    inside = False
    for words in words_of(path):
        if not inside:
            inside = words == [name]
            continue
        if words == ["end"] and not pending:
            return rows
        continued = words[-1].endswith("\\")
        words = [word for word in pending + [word.rstrip("\\") for word in words] if word]
        if continued:
            pending = words
            continue
        pending = []
        rows.append(words)
    raise KitError(f"{path}: no {name} section")


@dataclass(frozen=True)
class Cif:
    """Magic's GDS output style: each layer's GDS pair and the operators that make it."""
    gds: dict             # name -> (layer, datatype), the first layer of that name
    operators: dict       # name -> statements of its first layer
    unit: float           # um a number in the operators
    scale: float          # um a Magic unit


def magic_cif(path):
    """The first style of Magic's cifoutput section, which writes the GDS."""
    gds, operators = {}, {}
    unit = scale = None
    name = None
    for words in magic_section(path, "cifoutput"):
        if words[0] == "style":
            if unit is not None:
                break
            continue
        if words[0] == "scalefactor":
            unit = 1e-3 if words[-1] == "nanometers" else 1e-2
            scale = float(words[1]) * unit
        elif words[0] in ("layer", "templayer"):
            name = words[1] if words[1] not in operators else None
            if name is not None:
                operators[name] = []
        elif name is not None and words[0] == "calma":
            gds[name] = (int(words[1]), int(words[2]))
        elif name is not None:
            operators[name].append(words)
    if unit is None:
        raise KitError(f"{path}: no scalefactor in the cifoutput style")
    return Cif(gds=gds, operators=operators, unit=unit, scale=scale)


def magic_drc(path, scale):
    """Rules of Magic's drc section, every variant, and the um a number in them stands for."""
    rows = magic_section(path, "drc")
    for words in rows:
        if words[0] == "scalefactor":
            return rows, scale / float(words[1])
    return rows, scale


def magic_rule(rows, unit, kind, first, second=None, path=None):
    """The largest distance (um) of Magic's kind rules on type first, and second if given."""
    found = []
    for words in rows:
        if words[0] != kind or len(words) < 3 or first not in words[1].split(","):
            continue
        rest = words[2:]
        if second is not None:
            if second not in rest[0].split(","):
                continue
            rest = rest[1:]
        if rest and rest[0].isdigit():
            found.append(int(rest[0]) * unit)
    if not found:
        between = first if second is None else f"{first} and {second}"
        raise KitError(f"{path}: no {kind} rule for {between}")
    return round(max(found), 6)


def cif_operator(cif, name, operator, path):
    """The numbers of the first operator of that kind that makes a GDS layer, in um."""
    for words in cif.operators.get(name, []):
        if words[0] == operator:
            return [int(word) * cif.unit for word in words[1:]]
    raise KitError(f"{path}: no {operator} for the GDS layer {name}")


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
    high = lef.with_name("sky130_fd_sc_hd__max.tlef")
    mapping = root / "libs.tech" / "klayout" / "tech" / "sky130A.map"
    extract = magic_extract(magic)
    layers = lef_layers(lef)
    high_layers = lef_layers(high)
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
            layer=drawn[name], label=label[name],
            sheet_high=lef_value(high_layers, name, "RESISTANCE", high))

    cuts = {}
    for name, (below, above) in {"via3": ("met3", "met4"), "via4": ("met4", "met5")}.items():
        if name not in extract["contact"]:
            raise KitError(f"{magic}: no contact row for {name}")
        if name not in drawn:
            raise KitError(f"{mapping}: no GDS layer for {name}")

        # The kit states only an average-current limit (mA a cut), far below what a
        # cut carries for 100 ns, so the strike holds each cut to the metal's density rule.
        dc_rating = lef_value(layers, name, "DCCURRENTDENSITY", lef) * 1e-3
        size = lef_value(layers, name, "WIDTH", lef)
        rating = PULSE_DENSITY * size * size
        cuts[name] = Cut(
            name=name, below=below, above=above,
            size=size,
            spacing=lef_value(layers, name, "SPACING", lef),
            margin=lef_enclosure(layers, name, lef),
            resistance=extract["contact"][name], rating=rating, dc_rating=dc_rating,
            layer=drawn[name],
            resistance_high=lef_value(high_layers, name, "RESISTANCE", high))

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

    # read poly, its contact and npc from Magic, which the map and the LEF have no row for
    cif = magic_cif(magic)
    rules, unit = magic_drc(magic, cif.scale)
    for name, cif_name in {**MAGIC_GDS, **MAGIC_TEXT}.items():
        if cif_name not in cif.gds:
            raise KitError(f"{magic}: no GDS layer {cif_name} for {name}")
    for name in LAYERS:
        if name not in extract["layer_resist"]:
            raise KitError(f"{magic}: no resist row for {name}")
    shield_layers = {"poly": Layer(
        name="poly", sheet=extract["layer_resist"]["poly"],
        min_width=magic_rule(rules, unit, "width", "allpoly", path=magic),
        min_spacing=magic_rule(rules, unit, "spacing", "allpoly", "allpoly", path=magic),
        layer=cif.gds[MAGIC_GDS["poly"]], label=cif.gds[MAGIC_TEXT["poly"]])}
    spacing, width = cif_operator(cif, MAGIC_GDS["npc"], "bridge", magic)
    shield_layers["npc"] = Layer(name="npc", sheet=0.0, min_width=width, min_spacing=spacing,
                                 layer=cif.gds[MAGIC_GDS["npc"]], label=None)
    contacts = {"licon": Contact(
        name="licon", below="poly", above="li1",
        size=magic_rule(rules, unit, "width", "pc/li", path=magic),
        spacing=magic_rule(rules, unit, "spacing", "pc", "pc", path=magic),
        margin=max(magic_rule(rules, unit, "surround", "pc/a", "*poly", path=magic),
                   magic_rule(rules, unit, "surround", "pc/li", "*li", path=magic)),
        cover=cif_operator(cif, MAGIC_GDS["npc"], "grow", magic)[0],
        layer=cif.gds[MAGIC_GDS["licon"]])}

    # read li1 to met2 and their cuts from the map and the LEF
    for name in LAYERS[1:]:
        if name not in drawn or name not in label:
            raise KitError(f"{mapping}: no GDS layer for {name}")
        shield_layers[name] = Layer(
            name=name, sheet=extract["layer_resist"][name],
            min_width=lef_value(layers, name, "WIDTH", lef),
            min_spacing=lef_spacing(layers, name, lef), layer=drawn[name], label=label[name])
    for name, (below, above) in CONTACTS.items():
        if name in contacts:
            continue
        if name not in drawn:
            raise KitError(f"{mapping}: no GDS layer for {name}")
        contacts[name] = Contact(
            name=name, below=below, above=above, size=lef_value(layers, name, "WIDTH", lef),
            spacing=lef_value(layers, name, "SPACING", lef),
            margin=lef_enclosure(layers, name, lef), cover=0.0, layer=drawn[name])

    sources = {"magic": magic, "lef": lef, "high": high, "map": mapping}
    return Kit(root=root, metals=metals, cuts=cuts, overlap=overlap, sources=sources,
               shields=shields, layers=shield_layers, contacts=contacts)
