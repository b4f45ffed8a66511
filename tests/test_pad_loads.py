"""Bond pad and lead loads in the netlist and the model."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import network as nw  # noqa: E402
from model.coilfile import TOP, SpiceFileError, read_bond  # noqa: E402
from spice import coil_admittances  # noqa: E402

LOADS = ROOT / "build" / "gds" / "daupad_loads.json"
CASES = ROOT / "tests" / "cases"
FREQ = np.array([2.3e9, 2.4e9, 2.5e9])


def drawn_loads():
    if not LOADS.exists():
        pytest.fail(f"{LOADS} is missing; make pad writes it")
    return json.loads(LOADS.read_text())


# the netlist against the drawn pad

def test_netlist_holds_the_drawn_loads():
    drawn = drawn_loads()
    bond = read_bond()
    print(f"{len(bond)} capacitors in daupad_bond, {len(drawn)} in {LOADS.name}")
    assert sorted(bond) == sorted(drawn)
    for name, item in drawn.items():
        first, second, farads = bond[name]
        print(f"  {name:14s} {first:4s} {second:4s} {farads * 1e15:7.2f} fF in the netlist, "
              f"{item['farads'] * 1e15:7.3f} fF drawn")
        assert (first, second) == tuple(item["nodes"])
        assert farads == pytest.approx(item["farads"], abs=0.01e-15)


def test_netlist_loads_match_the_model(tmp_path):
    print("driving daupad_bond in ngspice with VDD and VSS on ground")
    freq, y_spice = coil_admittances(tmp_path, TOP, "daupad_bond", 27, grounded=2)
    y_model = nw.pad(freq, 0, 0, read_bond())
    print("CT row at 2.4 GHz, fF:", (y_model[1, 1].imag / nw.omega(freq[1]) * 1e15).round(2))
    assert y_spice == pytest.approx(y_model, rel=1e-6, abs=1e-12)


# the model's reading of the netlist

def test_known_bond_file():
    bond = read_bond(CASES / "bond_known.sp")
    print("read:", bond)
    assert list(bond) == ["cground", "cbetween", "ctap", "creversed"]
    assert bond["cground"] == ("PAD", "VSS", pytest.approx(40e-15))
    assert bond["cbetween"] == ("PAD", "RFO", pytest.approx(10e-15))
    assert bond["ctap"] == ("CT", "VDD", pytest.approx(20e-15))
    assert bond["creversed"] == ("VSS", "RFO", pytest.approx(30e-15))


@pytest.mark.parametrize("case, words", [
    ("bond_garbled.sp", ["clead_pad", "not read"]),
    ("bond_word.sp", ["clead_pad", "large"]),
    ("bond_unknown_node.sp", ["clead_rfo", "GATE"]),
    ("bond_pins.sp", ["pins", "PAD RFO VSS"]),
])
def test_garbled_bond_fails(case, words):
    path = CASES / case
    with pytest.raises(SpiceFileError) as caught:
        read_bond(path)
    print(f"{case}: {caught.value}")
    assert str(path) in str(caught.value)
    for word in words:
        assert word in str(caught.value)


def test_missing_subcircuit_fails():
    print("reading a subcircuit the file does not have")
    with pytest.raises(SpiceFileError, match="no subcircuit"):
        read_bond(CASES / "bond_known.sp", subckt="daupad_pair_bond")


# the model's stamps

def test_stamps_of_each_kind():
    print("stamping one capacitor of each kind at 2.4 GHz")
    freq = np.array([2.4e9])
    y = nw.pad(freq, 0, 0, read_bond(CASES / "bond_known.sp"))[0]
    w = nw.omega(2.4e9)
    expected = np.zeros((3, 3), dtype=complex)
    expected[nw.PAD, nw.PAD] = 1j * w * 50e-15
    expected[nw.RFO, nw.RFO] = 1j * w * 40e-15
    expected[nw.CT, nw.CT] = 1j * w * 20e-15
    expected[nw.PAD, nw.RFO] = expected[nw.RFO, nw.PAD] = -1j * w * 10e-15
    assert y == pytest.approx(expected, abs=1e-18)


@pytest.mark.parametrize("first, second", [("VDD", "VSS"), ("VSS", "VSS")])
def test_capacitor_between_grounds_fails(first, second):
    print(f"stamping a capacitor from {first} to {second}")
    with pytest.raises(ValueError, match="AC ground"):
        nw.pad(FREQ, 0, 0, {"crail": (first, second, 10e-15)})


def test_capacitor_to_an_unknown_node_fails():
    print("stamping a capacitor to a node the pad does not have")
    with pytest.raises(ValueError, match="GATE"):
        nw.pad(FREQ, 0, 0, {"cgate": ("RFO", "GATE", 10e-15)})
