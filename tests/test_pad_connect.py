"""Whole pad leads against the drawn pad and a planted swap."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from conftest import one_box_gds

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "pad_lead_swap.patch"
CHECK = ROOT / "layout" / "pad_connect.py"
ONE_THREAD = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")


def drawn(folder, fault=None):
    """The pad drawn from a copy of the layout scripts, with fault applied to the copy."""
    skip = shutil.ignore_patterns("__pycache__")
    for name in ("coil", "layout"):
        shutil.copytree(ROOT / name, folder / name, ignore=skip)
    (folder / "build" / "coil").mkdir(parents=True)
    for name in ("tcoil.gds", "tcoil.json"):
        shutil.copy(ROOT / "build" / "coil" / name, folder / "build" / "coil" / name)

    # plant the fault, then draw
    if fault is not None:
        patched = subprocess.run(["patch", "-p1", "-i", str(fault)], cwd=folder,
                                 capture_output=True, text=True)
        print(patched.stdout + patched.stderr)
        assert patched.returncode == 0
    print(f"drawing the pad in {folder}")
    result = subprocess.run([sys.executable, "layout/pad.py"], cwd=folder, env=ONE_THREAD,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder / "build" / "gds" / "daupad.gds"


def run(gds):
    result = subprocess.run([sys.executable, str(CHECK), str(gds)], cwd=ROOT, env=ONE_THREAD,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def test_drawn_pad_passes(tmp_path):
    result = run(drawn(tmp_path))
    assert result.returncode == 0
    for lead in ("PAD", "RFO", "CT", "VSS"):
        assert f"{lead} lead reaches {lead} of the core\n" in result.stdout


def test_lead_swap_fault_is_caught(tmp_path):
    result = run(drawn(tmp_path, FAULT))
    assert result.returncode != 0
    assert "PAD lead reaches RFO of the core" in result.stdout
    assert "the PAD lead misses the core's PAD pin" in result.stderr
    assert "the PAD lead touches the core's RFO" in result.stderr
    assert "the RFO lead touches the core's PAD" in result.stderr


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode != 0
    assert "none.gds is not there" in result.stderr


def test_gds_without_the_pad_fails(tmp_path):
    result = run(one_box_gds(tmp_path / "core_only.gds", "daupad_core", (0.0, 0.0, 5.0, 5.0)))
    assert result.returncode != 0
    assert "has no cell daupad" in result.stderr


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "daupad.gds"
    whole = one_box_gds(tmp_path / "core_only.gds", "daupad_core", (0.0, 0.0, 5.0, 5.0))
    gds.write_bytes(whole.read_bytes()[:100])
    result = run(gds)
    assert result.returncode != 0
    assert "can't be read" in result.stderr
