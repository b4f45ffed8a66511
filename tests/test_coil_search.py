"""Coil geometry search against the lumped coil file."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from coil import search
from model.coilfile import COIL, read_coil, read_params

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CHOSEN = ROOT / "coil" / "tcoil.toml"


def generator(spec_file, coil_file, out):
    return subprocess.run([sys.executable, "-m", "coil", "--spec", str(spec_file), "--coil",
                           str(coil_file), "--out", str(out)], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, OPENBLAS_NUM_THREADS="1"))


def test_search_reproduces_the_coil_file():
    lumped = read_coil(COIL)
    spec, report = search.match(lumped["l_half"], lumped["k_coil"])
    print(f"{COIL.name}: {lumped['l_half'] * 1e9:.4f} nH, k {lumped['k_coil']:.4f}")
    print(f"found {spec}: {report.l_half * 1e9:.4f} nH, k {report.k:.4f}, "
          f"DC Q {report.q_dc:.2f}")
    assert report.l_half == pytest.approx(lumped["l_half"], rel=0.10)
    assert report.k == pytest.approx(lumped["k_coil"], rel=0.10)


def test_k_range_holds_the_match():
    lumped = read_coil(COIL)
    low, high = search.k_range(lumped["l_half"])
    _, report = search.match(lumped["l_half"], lumped["k_coil"])
    print(f"k from {low:.3f} to {high:.3f}, match {report.k:.3f}")
    assert low < report.k < high
    assert high - low > 0.1


def test_every_k_in_the_range_draws():
    lumped = read_coil(COIL)
    low, high = search.k_range(lumped["l_half"])
    for k in (low, (2 * low + high) / 3, (low + 2 * high) / 3, high):
        _, report = search.match(lumped["l_half"], k)
        print(f"k {k:.3f}: drawn {report.k:.3f}, DC Q {report.q_dc:.2f}")
        assert report.k == pytest.approx(k, rel=0.05)
        assert report.l_half == pytest.approx(lumped["l_half"], rel=0.05)


def test_coupling_out_of_reach_is_refused():
    lumped = read_coil(COIL)
    _, high = search.k_range(lumped["l_half"])
    with pytest.raises(search.SearchError) as caught:
        search.match(lumped["l_half"], min(0.99, high * 1.2))
    print(caught.value)
    assert "k spans" in str(caught.value)


@pytest.mark.parametrize("order", [(4.0, 6.0), (6.0, 4.0)])
def test_pick_takes_the_highest_dc_q(order):
    reports = [SimpleNamespace(q_dc=q, name=f"q{q:g}") for q in order]
    assert search.pick(reports).name == "q6"


# the generator as make runs it

def test_generator_reproduces_the_coil_file(tmp_path):
    result = generator(CHOSEN, COIL, tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    for name in ("tcoil.gds", "tcoil.json", "tcoil_drawn.sp", "tcoil_paths.sp"):
        assert (tmp_path / name).stat().st_size > 0
    match = re.search(r"l_half ([-+][\d.]+)%, k ([-+][\d.]+)% by Greenhouse", result.stdout)
    assert match, "no comparison line"
    l_miss, k_miss = (float(value) / 100 for value in match.groups())
    assert abs(l_miss) <= 0.10 and abs(k_miss) <= 0.10

    # the figures file carries every key
    figures = json.loads((tmp_path / "tcoil.json").read_text())
    for key in ("spec", "metals", "l_half_nh", "r_half_ohm", "k", "q_metal",
                "q_substrate_worst", "lead_r_ohm", "lead_c_ff"):
        assert key in figures
    assert figures["q_substrate_worst"] <= figures["q_metal"]

    # the strike benches' include carries the lead's resistance on the core path's footing
    lead = read_params(tmp_path / "tcoil_paths.sp")["rpath_lead"]
    print(f"rpath_lead {lead} ohm, lead_r_footing_ohm {figures['lead_r_footing_ohm']:.5f} ohm")
    assert lead == pytest.approx(figures["lead_r_footing_ohm"], abs=1e-4)
    assert 0 < lead <= 0.3


@pytest.mark.parametrize("spec_name, coil_name, word", [
    ("tcoil.toml", "coil_garbled.sp", "l_half"),
    ("tcoil.toml", "coil_no_k.sp", "k_coil"),
    ("tcoil.toml", "coil_missing.sp", "coil_missing"),
    ("coil_spiral_garbled.toml", "tcoil.sp", "spiral"),
    ("nothing.toml", "tcoil.sp", "nothing.toml"),
])
def test_generator_refuses_a_bad_file(tmp_path, spec_name, coil_name, word):
    spec_file = CHOSEN if spec_name == "tcoil.toml" else CASES / spec_name
    coil_file = COIL if coil_name == "tcoil.sp" else CASES / coil_name
    result = generator(spec_file, coil_file, tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert word in result.stderr
    assert not (tmp_path / "tcoil_drawn.sp").exists()
    assert not (tmp_path / "tcoil_paths.sp").exists()
