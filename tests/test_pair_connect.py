"""Transformer cell connectivity against drawn and planted faults."""

import shutil
import subprocess
import sys
from pathlib import Path

import gdstk

from coil import connect, draw, transformer

ROOT = Path(__file__).resolve().parent.parent
CHOSEN = ROOT / "coil" / "tpair.toml"
FAULT = ROOT / "tests" / "faults" / "tpair_ctn_merge.patch"
# The fault removes the met3 cut under a three-metal winding, which the chosen pair has not
THREE_METAL = ROOT / "tests" / "cases" / "tpair_three_metal.toml"
DRAW = ("import sys\n"
        "from coil import connect, draw, transformer\n"
        "spec = connect.read_pair(sys.argv[1])\n"
        "draw.write(transformer.build(spec), sys.argv[2], name=connect.PAIR_CELL)\n")


def drawn(folder):
    return draw.write(transformer.build(connect.read_pair(CHOSEN)), folder / "tpair.gds",
                      name=connect.PAIR_CELL)


def run(gds, spec=CHOSEN):
    result = subprocess.run([sys.executable, "-m", "coil.connect", str(gds), "--pair", str(spec)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def test_chosen_pair_passes(tmp_path):
    result = run(drawn(tmp_path))
    assert result.returncode == 0
    assert "net 3: VSS" in result.stdout
    assert "CTN (1 shape)" in result.stdout and "CTP (1 shape)" in result.stdout


def test_ctn_merge_fault_is_caught(tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "coil", copy / "coil", ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy,
                             capture_output=True, text=True)
    print(patched.stdout + patched.stderr)
    assert patched.returncode == 0

    # draw the three-metal pair from the copy, and from the tree as it is
    bad = tmp_path / "bad.gds"
    result = subprocess.run([sys.executable, "-c", DRAW, str(THREE_METAL), str(bad)], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    good = draw.write(transformer.build(connect.read_pair(THREE_METAL)), tmp_path / "good.gds",
                      name=connect.PAIR_CELL)
    assert run(good, THREE_METAL).returncode == 0

    failed = run(bad, THREE_METAL)
    assert failed.returncode != 0
    assert "as drawn, P and N are one net" in failed.stderr
    assert "CTN shares its net with PADP" in failed.stderr


def test_missing_ctn_label_fails(tmp_path):
    gds = drawn(tmp_path)
    library = gdstk.read_gds(str(gds))
    cell = library[connect.PAIR_CELL]
    cell.remove(*[label for label in cell.labels if label.text == "CTN"])
    library.write_gds(str(gds))
    result = run(gds)
    assert result.returncode != 0
    assert "no CTN label" in result.stderr


def test_spiral_drawing_fails(tmp_path):
    # a coil cell is not a transformer cell
    gds = tmp_path / "tcoil.gds"
    shutil.copy(drawn(tmp_path), gds)
    library = gdstk.read_gds(str(gds))
    library[connect.PAIR_CELL].name = draw.CELL
    library.write_gds(str(gds))
    result = run(gds)
    assert result.returncode != 0
    assert "has no cell tpair" in result.stderr
