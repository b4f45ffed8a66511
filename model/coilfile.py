"""Lumped coil and bond pad values from the SPICE files."""

import ast
import math
import operator
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
COIL = ROOT / "ip" / "tcoil.sp"
DRAWN = ROOT / "ip" / "tcoil_drawn.sp"
TOP = ROOT / "ip" / "daupad.sp"
PAIR = ROOT / "ip" / "tpair.sp"
PAIR_DRAWN = ROOT / "ip" / "tpair_drawn.sp"
BOND_NODES = ("PAD", "CT", "RFO", "VDD", "VSS")

COIL_PARAMS = ("l_half", "k_coil", "r_half", "tc_al", "c_wind", "c_sub", "q_coil", "f_q",
               "c_lead", "lead_r", "lead_l")
# The transformer's halves in the solve's order, each carrying its current from its PAD
# towards its RFO, and the couplings between them
PAIR_HALVES = ("p1", "p2", "n1", "n2")
COUPLINGS = tuple((first, second) for index, first in enumerate(PAIR_HALVES)
                  for second in PAIR_HALVES[index + 1:])
WINDINGS = ("p", "n")
WINDING_NODES = ("pad", "tap", "rfo")
# P's node by N's node, mirrors first, for the capacitances between the windings
BETWEEN = tuple((node, node) for node in WINDING_NODES) + tuple(
    (first, second) for first in WINDING_NODES for second in WINDING_NODES if first != second)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow,
             ast.USub: operator.neg, ast.UAdd: operator.pos}
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs}
CONSTANTS = {"pi": math.pi}


class SpiceFileError(ValueError):
    """A value in a SPICE file that can't be read, naming the file and the parameter."""


def number(text, path, name):
    """A SPICE number with an optional scale suffix; any other suffix is an error."""
    match = NUMBER.match(text.strip())
    if not match:
        raise SpiceFileError(f"{path}: {name} = {text!r} is not a number")
    value, suffix = match.groups()
    if suffix.lower() not in SCALE:
        raise SpiceFileError(f"{path}: {name} = {text!r} has an unknown unit suffix")
    return float(value) * SCALE[suffix.lower()]


def evaluate(text, known, path, name):
    """A braced .param expression over numbers and parameters already read."""
    # swap SPICE numbers with suffixes for plain ones before parsing
    def plain(match):
        return repr(number(match.group(0), path, name))
    expression = re.sub(r"(?<![\w.])(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[a-zA-Z]*",
                        plain, text)
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise SpiceFileError(f"{path}: {name} = {{{text}}} can't be parsed") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Name):
            key = node.id.lower()
            if key in known:
                return known[key]
            if key in CONSTANTS:
                return CONSTANTS[key]
            raise SpiceFileError(f"{path}: {name} uses {node.id}, which is not defined above it")
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id.lower() in FUNCTIONS and len(node.args) == 1):
            return FUNCTIONS[node.func.id.lower()](walk(node.args[0]))
        raise SpiceFileError(f"{path}: {name} = {{{text}}} holds something other than arithmetic")

    try:
        return walk(tree)
    except (ZeroDivisionError, OverflowError, ValueError) as error:
        if isinstance(error, SpiceFileError):
            raise
        raise SpiceFileError(f"{path}: {name} = {{{text}}} can't be evaluated: {error}") from None


def lines(path):
    """Logical lines of a SPICE file: comments dropped, continuations joined."""
    joined = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def read_params(path):
    """Every .param of a file, in order, each expression evaluated over those above it."""
    path = Path(path)
    known = {}
    for line in lines(path):
        if not line.lower().startswith(".param"):
            continue
        body = line[len(".param"):]
        pairs = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", body)
        rest = re.sub(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", "", body).strip()
        if not pairs or rest:
            raise SpiceFileError(f"{path}: .param line not read: {line}")
        for name, text in pairs:
            key = name.lower()
            if text.startswith("{"):
                known[key] = evaluate(text[1:-1], known, path, key)
            else:
                known[key] = number(text, path, key)
    return known


def read_coil(path=COIL):
    """The coil's parameters, each present and finite, r_half from its own expression.

    The tap lead must be present and positive. A coil read without it would drop the
    lead's loss and series inductance from every figure without notice."""
    coil = present(read_params(path), COIL_PARAMS, path)
    for name in ("l_half", "r_half", "q_coil", "f_q", "lead_r", "lead_l"):
        if coil[name] <= 0:
            raise SpiceFileError(f"{path}: {name} = {coil[name]:g} is not positive")
    if not 0 <= coil["k_coil"] < 1:
        raise SpiceFileError(f"{path}: k_coil = {coil['k_coil']:g} is outside 0 to 1")
    for name in ("c_wind", "c_sub", "c_lead"):
        if coil[name] < 0:
            raise SpiceFileError(f"{path}: {name} = {coil[name]:g} is negative")
    return coil


def drawn_names():
    names = ["tc_al", "k_ladder", "c_wind", "lead_r", "lead_l", "lead_c"]
    for half in ("pad", "rfo"):
        names += [f"{half}_{part}" for part in ("r0", "l0", "r1", "l1")]
    for node in ("pad", "tap", "rfo"):
        names += [f"sub_{node}_{part}" for part in ("cox", "rsi", "csi")]
    return names


def read_drawn(path=DRAWN):
    """The drawn coil's ladder, coupling, substrate and tap lead, each present and finite."""
    params = read_params(path)
    coil = {}
    for name in drawn_names():
        if name not in params:
            raise SpiceFileError(f"{path}: no .param {name}")
        value = params[name]
        if not math.isfinite(value):
            raise SpiceFileError(f"{path}: {name} is not finite")
        if name != "tc_al" and value <= 0:
            raise SpiceFileError(f"{path}: {name} = {value:g} is not positive")
        coil[name] = value
    if not coil["k_ladder"] < 1:
        raise SpiceFileError(f"{path}: k_ladder = {coil['k_ladder']:g} is not below 1")
    return coil


def read_bond(path=TOP, subckt="daupad_bond"):
    """Every capacitor of the bond pad subcircuit by name, as (first node, second node, F).

    Any other element, a line that is not name, two nodes and a value, a node other
    than the subcircuit's pins or a name given twice stops the read."""
    path = Path(path)
    bond = {}
    inside = found = False
    for line in lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt
            pins = tuple(word.upper() for word in words[2:])
            if inside and pins != BOND_NODES:
                raise SpiceFileError(f"{path}: {subckt} has pins {' '.join(pins)}, not "
                                     f"{' '.join(BOND_NODES)}")
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if not head.startswith("c") or len(words) != 4:
            raise SpiceFileError(f"{path}: capacitor line not read in {subckt}: {line}")
        name, first, second, value = words
        key = name.lower()
        nodes = (first.upper(), second.upper())
        unknown = [node for node in nodes if node not in BOND_NODES]
        if unknown:
            raise SpiceFileError(f"{path}: {name} reaches {unknown[0]}, which is none of "
                                 f"{', '.join(BOND_NODES)}")
        if nodes[0] == nodes[1]:
            raise SpiceFileError(f"{path}: {name} has both ends on {nodes[0]}")
        if key in bond:
            raise SpiceFileError(f"{path}: {name} is given twice")
        farads = number(value, path, key)
        if not math.isfinite(farads) or farads < 0:
            raise SpiceFileError(f"{path}: {name} = {value} is not a capacitance")
        bond[key] = (*nodes, farads)
    if not found:
        raise SpiceFileError(f"{path}: no subcircuit {subckt}")
    if not bond:
        raise SpiceFileError(f"{path}: {subckt} holds no capacitor")
    return bond


def coupling_name(first, second):
    return f"k_{first}{second}"


def between_name(p_node, n_node):
    return f"c_pn_{p_node}" if p_node == n_node else f"c_pn_{p_node}_{n_node}"


def inductance_matrix(selfs, couplings):
    """The 4 x 4 inductance matrix from each half's inductance and the six couplings.

    selfs is indexed by half and couplings by (first, second) as in COUPLINGS."""
    inductance = np.diag([float(selfs[half]) for half in PAIR_HALVES])
    for (first, second), k in couplings.items():
        i, j = PAIR_HALVES.index(first), PAIR_HALVES.index(second)
        inductance[i, j] = inductance[j, i] = k * math.sqrt(inductance[i, i] * inductance[j, j])
    return inductance


def positive_definite(matrix):
    return bool(np.all(np.linalg.eigvalsh(matrix) > 0))


def pair_names():
    names = [f"l_{half}" for half in PAIR_HALVES]
    names += [coupling_name(*pair) for pair in COUPLINGS]
    names += ["q_coil", "f_q", "l_diff", "r_half", "tc_al"]
    names += [f"c_{winding}_{node}" for winding in WINDINGS for node in WINDING_NODES]
    names += [between_name(*pair) for pair in BETWEEN]
    names += [f"c_{winding}_wind" for winding in WINDINGS]
    names += [f"lead_{winding}_{part}" for winding in WINDINGS for part in ("r", "l", "c")]
    return names


def pair_drawn_names():
    names = ["tc_al"]
    names += [f"{half}_{part}" for half in PAIR_HALVES for part in ("r0", "l0", "r1", "l1")]
    names += [coupling_name(*pair) for pair in COUPLINGS]
    names += [between_name(*pair) for pair in BETWEEN]
    names += [f"c_{winding}_wind" for winding in WINDINGS]
    names += [f"sub_{winding}_{node}_{part}" for winding in WINDINGS for node in WINDING_NODES
              for part in ("cox", "rsi", "csi")]
    names += [f"lead_{winding}_{part}" for winding in WINDINGS for part in ("r", "l", "c")]
    return names


def present(params, names, path):
    """The named parameters, each present and finite."""
    values = {}
    for name in names:
        if name not in params:
            raise SpiceFileError(f"{path}: no .param {name}")
        if not math.isfinite(params[name]):
            raise SpiceFileError(f"{path}: {name} is not finite")
        values[name] = params[name]
    return values


def check_couplings(values, inductors, path):
    """Every coupling within -1 to 1 and the inductors with them positive definite."""
    couplings = {}
    for pair in COUPLINGS:
        name = coupling_name(*pair)
        if not abs(values[name]) < 1:
            raise SpiceFileError(f"{path}: {name} = {values[name]:g} is not within -1 to 1")
        couplings[pair] = values[name]
    selfs = {half: values[inductor] for half, inductor in zip(PAIR_HALVES, inductors)}
    if not positive_definite(inductance_matrix(selfs, couplings)):
        raise SpiceFileError(f"{path}: the inductors {', '.join(inductors)} with their "
                             "couplings are not positive definite")


def read_pair(path=PAIR):
    """The lumped transformer's halves, couplings, capacitances and tap leads.

    r_half must come to 2 pi f_q l_diff / q_coil, so the differential coil and
    not each half on its own carries the specification's Q."""
    values = present(read_params(path), pair_names(), path)
    positive = [f"l_{half}" for half in PAIR_HALVES]
    positive += ["q_coil", "f_q", "l_diff", "r_half", "lead_p_r", "lead_p_l", "lead_n_r",
                 "lead_n_l"]
    for name in positive:
        if values[name] <= 0:
            raise SpiceFileError(f"{path}: {name} = {values[name]:g} is not positive")
    for name in pair_names():
        if name.startswith("c_") or name.endswith("_c"):
            if values[name] < 0:
                raise SpiceFileError(f"{path}: {name} = {values[name]:g} is negative")
    check_couplings(values, [f"l_{half}" for half in PAIR_HALVES], path)
    mirror = values["k_p1n1"] * math.sqrt(values["l_p1"] * values["l_n1"])
    if not math.isclose(values["l_diff"], values["l_p1"] - mirror, rel_tol=1e-6):
        raise SpiceFileError(f"{path}: l_diff = {values['l_diff']:g} is not l_p1 less the "
                             f"mutual inductance to n1, {values['l_p1'] - mirror:g}")
    q = 2 * math.pi * values["f_q"] * values["l_diff"] / values["r_half"]
    if not math.isclose(q, values["q_coil"], rel_tol=1e-6):
        raise SpiceFileError(f"{path}: r_half = {values['r_half']:g} gives Q {q:.4g} on "
                             f"l_diff, not q_coil = {values['q_coil']:g}")
    return values


def read_pair_drawn(path=PAIR_DRAWN):
    """The drawn transformer's ladders, couplings, capacitances, ground and tap leads."""
    values = present(read_params(path), pair_drawn_names(), path)
    for name, value in values.items():
        if name == "tc_al" or name.startswith("k_"):
            continue
        if name.startswith("c_pn_") or name.endswith("_wind"):
            if value < 0:
                raise SpiceFileError(f"{path}: {name} = {value:g} is negative")
        elif value <= 0:
            raise SpiceFileError(f"{path}: {name} = {value:g} is not positive")
    check_couplings(values, [f"{half}_l0" for half in PAIR_HALVES], path)
    return values
