"""Coil cell connectivity against drawn and planted faults."""

import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

from coil import connect, draw, geometry, kit
from coil_cases import STACKS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "coil_lead_merge.patch"
THREE = CASES / "coil_spiral_three.toml"


def spec_file(path, values):
    lines = ["[spiral]"] + [f"{name} = {value!r}".replace("'", '"')
                            for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def drawn(folder, values):
    return draw.write(geometry.build(geometry.Spec(**values)), folder / "tcoil.gds")


def edited(folder, values, edit):
    """The spiral drawn, its cell changed by edit, and written back."""
    gds = drawn(folder, values)
    library = gdstk.read_gds(str(gds))
    edit(library[draw.CELL])
    library.write_gds(str(gds))
    return gds


def without_label(text):
    return lambda cell: cell.remove(*[label for label in cell.labels if label.text == text])


def run(gds, spec):
    result = subprocess.run([sys.executable, "-m", "coil.connect", str(gds), "--spec", str(spec)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def three():
    return tomllib.loads(THREE.read_text())["spiral"]


# good spirals

@pytest.mark.parametrize("values", STACKS, ids=lambda values: values["metal"] + "/"
                         + values["transition_metal"])
def test_good_spiral_passes(tmp_path, values):
    gds = drawn(tmp_path, values)
    spec = spec_file(tmp_path / "spiral.toml", values)
    lines = []
    assert connect.check(gds, spec, out=lines.append) == []
    print("\n".join(lines))

    # known answer: one net whole, two opened, the landing's own cuts taken out
    kit_values = kit.load()
    layout = geometry.build(geometry.Spec(**values))
    landing = next(item for item in layout.landings if item.name == "centre tap")
    shapes, cuts, labels = connect.read_cell(gds, kit_values)
    assert connect.nets(shapes, cuts, labels, kit_values).count == 1
    found = connect.nets(shapes, cuts, labels, kit_values, opened=landing.box)
    assert found.count == 2
    assert {name: count for name, count in found.removed.items() if count} == landing.counts
    lead = {shape.metal for shape in found.members(found.pins["CT"])}
    assert lead == set(layout.transition)


def test_command_passes(tmp_path):
    result = run(drawn(tmp_path, three()), THREE)
    assert result.returncode == 0
    assert "net 2: CT (1 shape)" in result.stdout


# the planted fault, drawn from a patched copy

def test_lead_merge_fault_is_caught(tmp_path):
    shutil.copytree(ROOT / "coil", tmp_path / "coil", ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path,
                             capture_output=True, text=True)
    print(patched.stdout + patched.stderr)
    assert patched.returncode == 0

    # draw the same spiral from the copy
    script = ("import sys, tomllib\n"
              "from coil import draw, geometry\n"
              "values = tomllib.load(open(sys.argv[1], 'rb'))['spiral']\n"
              "draw.write(geometry.build(geometry.Spec(**values)), sys.argv[2])\n")
    bad = tmp_path / "bad.gds"
    result = subprocess.run([sys.executable, "-c", script, str(THREE), str(bad)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    failed = run(bad, THREE)
    assert failed.returncode != 0
    assert "CT is still on the winding's net" in failed.stderr
    good = run(drawn(tmp_path, three()), THREE)
    assert good.returncode == 0


# broken inputs

def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "none.gds", THREE)
    assert result.returncode != 0
    assert "none.gds is not there" in result.stderr


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "tcoil.gds"
    gds.write_bytes(drawn(tmp_path, three()).read_bytes()[:3000])
    result = run(gds, THREE)
    assert result.returncode != 0
    assert "tcoil.gds can't be read" in result.stderr


def test_missing_ct_label_fails(tmp_path):
    result = run(edited(tmp_path, three(), without_label("CT")), THREE)
    assert result.returncode != 0
    assert "no CT label" in result.stderr


def test_doubled_label_fails(tmp_path):
    def double(cell):
        pad = next(label for label in cell.labels if label.text == "PAD")
        cell.add(gdstk.Label("PAD", (pad.origin[0], pad.origin[1] + 1), layer=pad.layer,
                             texttype=pad.texttype))

    result = run(edited(tmp_path, three(), double), THREE)
    assert result.returncode != 0
    assert "2 PAD labels" in result.stderr


def test_garbled_spec_fails(tmp_path):
    result = run(drawn(tmp_path, three()), CASES / "coil_spiral_garbled.toml")
    assert result.returncode != 0
    assert "coil_spiral_garbled.toml is not TOML" in result.stderr


@pytest.mark.parametrize("change, word", [({"turns": 3.0}, "turns"),
                                          ({"width": "12"}, "width"),
                                          ({"tap_width": None}, "tap_width")])
def test_bad_spec_value_fails(tmp_path, change, word):
    values = dict(three(), **change)
    values = {name: value for name, value in values.items() if value is not None}
    with pytest.raises(connect.ConnectError) as caught:
        connect.read_spec(spec_file(tmp_path / "spiral.toml", values))
    print(caught.value)
    assert word in str(caught.value)


def test_spec_that_does_not_draw_fails(tmp_path):
    gds = drawn(tmp_path, three())
    result = run(gds, spec_file(tmp_path / "spiral.toml", dict(three(), width=7.0)))
    assert result.returncode != 0
    assert "doesn't draw" in result.stderr and "winding over a met3 cut" in result.stderr


def test_another_spirals_drawing_fails(tmp_path):
    # the landing box of a larger spiral lies off this drawing's tap landing
    gds = drawn(tmp_path, three())
    result = run(gds, spec_file(tmp_path / "spiral.toml", dict(three(), outer=220)))
    assert result.returncode != 0
    assert "FAIL" in result.stderr


# patterned ground shield

SHIELDED = {"outer": 162.4, "width": 9.0, "spacing": 1.6, "turns": 4, "transition": 17.76,
            "metal": "met4+met5", "transition_metal": "met3", "tap_width": 17.76,
            "shield": "poly"}
UNSHIELDED = {name: value for name, value in SHIELDED.items() if name != "shield"}


def test_shielded_spiral_passes(tmp_path):
    gds = drawn(tmp_path, SHIELDED)
    spec = spec_file(tmp_path / "spiral.toml", SHIELDED)
    result = run(gds, spec)
    assert result.returncode == 0
    assert "the shield alone on VSS" in result.stdout

    # known answer: the winding on one net, the shield's poly, li1 and met1 on another
    kit_values = kit.load()
    shapes, cuts, labels = connect.read_cell(gds, kit_values, shield=True)
    found = connect.nets(shapes, cuts, labels, kit_values)
    assert found.count == 2
    ground = found.pins["VSS"]
    assert {found.pins[pin] for pin in connect.PINS} == {1 - ground}
    assert {shape.metal for shape in found.members(ground)} == {"poly", "li1", "met1"}
    assert len(cuts["licon"]) > 25000 and len(cuts["mcon"]) > 25000


# a spiral whose top strips once stayed apart from the ring after merging
OPEN_STRIPS = {"outer": 172.1, "width": 9.0, "spacing": 1.6, "turns": 4, "transition": 17.76,
               "metal": "met3+met4+met5", "transition_metal": "met3", "tap_width": 34.6,
               "shield": "poly"}


def test_every_strip_reaches_the_ring(tmp_path):
    gds = drawn(tmp_path, OPEN_STRIPS)
    result = run(gds, spec_file(tmp_path / "spiral.toml", OPEN_STRIPS))
    print(result.stdout[-400:])
    assert result.returncode == 0
    kit_values = kit.load()
    shapes, cuts, labels = connect.read_cell(gds, kit_values, shield=True)
    found = connect.nets(shapes, cuts, labels, kit_values)
    assert found.count == 2


def test_shielded_spiral_without_vss_fails(tmp_path):
    gds = edited(tmp_path, SHIELDED, without_label("VSS"))
    result = run(gds, spec_file(tmp_path / "spiral.toml", SHIELDED))
    assert result.returncode != 0
    assert "no VSS label" in result.stderr


def test_shield_joined_to_the_tap_lead_fails(tmp_path):
    # a met1 strap from the ring in under the tap lead's end, up to its met3 through via,
    # met2 and via2
    def strap(cell):
        for (x0, y0, x1, y1), (layer, datatype) in (((80.0, 2.0, 90.0, 6.0), (68, 20)),
                                                     ((81.0, 3.0, 81.15, 3.15), (68, 44)),
                                                     ((80.5, 2.5, 82.5, 4.5), (69, 20)),
                                                     ((81.5, 3.5, 81.7, 3.7), (69, 44))):
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    gds = edited(tmp_path, SHIELDED, strap)
    result = run(gds, spec_file(tmp_path / "spiral.toml", SHIELDED))
    assert result.returncode != 0
    assert "as drawn, the shield's VSS net holds PAD, RFO, CT" in result.stderr
    assert "opened, the shield's VSS net holds CT" in result.stderr


def test_loose_poly_fails(tmp_path):
    # a poly square in the open middle, where no strip reaches
    gds = edited(tmp_path, SHIELDED, lambda cell: cell.add(
        gdstk.rectangle((-1.0, -1.0), (1.0, 1.0), layer=66, datatype=20)))
    result = run(gds, spec_file(tmp_path / "spiral.toml", SHIELDED))
    assert result.returncode != 0
    assert "of the shield off the VSS net, first poly (-1, -1) to (1, 1)" in result.stderr


def test_shield_drawing_against_a_spiral_without_one_fails(tmp_path):
    gds = drawn(tmp_path, SHIELDED)
    result = run(gds, spec_file(tmp_path / "spiral.toml", UNSHIELDED))
    assert result.returncode != 0
    assert "a VSS label on met1, but the spiral has no shield" in result.stderr

    print("and a drawing without a shield against a shielded spiral")
    plain = draw.write(geometry.build(geometry.Spec(**UNSHIELDED)), tmp_path / "plain.gds")
    result = run(plain, spec_file(tmp_path / "shielded.toml", SHIELDED))
    assert result.returncode != 0
    assert "no VSS label" in result.stderr


@pytest.mark.parametrize("shield, word", [(1, "shield = 1 is not a string"),
                                          ("met1", "shield 'met1' is not one of")])
def test_bad_shield_value_fails(tmp_path, shield, word):
    gds = drawn(tmp_path, UNSHIELDED)
    result = run(gds, spec_file(tmp_path / "spiral.toml", dict(UNSHIELDED, shield=shield)))
    assert result.returncode != 0
    assert word in result.stderr
