"""Sense slice layout tests"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "layout"
FAULT = ROOT / "tests" / "faults" / "cap_plates_at_minimum_space.patch"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
RULES = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
CHECK = ROOT / "layout" / "wide_space.drc"


def draw(folder, fault=None):
    """Draw the slice from a copy of its script, patched if a fault is given."""
    (folder / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "ishmarg_sa_slice.tcl", folder / "layout")
    if fault:
        result = subprocess.run(["patch", "-p1", "-i", str(fault)], cwd=folder, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    environment = dict(os.environ, LAYOUT_OUT=str(folder))
    print(f"drawing the slice in {folder}")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "layout/ishmarg_sa_slice.tcl"],
                   cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    gds = folder / "ishmarg_sa_slice.gds"
    assert gds.is_file(), f"Magic wrote no GDS in {folder}"
    return gds


def check(gds, rules=RULES):
    print(f"checking the wide-metal space of {gds}")
    result = subprocess.run(["klayout", "-b", "-rd", f"gds={gds}", "-rd", f"rules={rules}", "-r", str(CHECK)],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


@pytest.fixture(scope="module")
def slice_gds(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("slice"))


def test_drawn_slice_keeps_the_wide_metal_space(slice_gds):
    result = check(slice_gds)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "wide_space: no pair breaks rule Mn.e"


def test_plates_at_minimum_space_are_caught(tmp_path):
    result = check(draw(tmp_path, FAULT))
    assert result.returncode != 0
    assert "wide_space: Metal5: 3 pairs closer than 0.24 um" in result.stdout
    assert "3 pairs break rule Mn.e" in result.stdout + result.stderr


def test_missing_layout_fails(tmp_path):
    result = check(tmp_path / "ishmarg_sa_slice.gds")
    assert result.returncode != 0
    assert "no GDS at" in result.stdout + result.stderr


def test_missing_rule_value_fails(slice_gds):
    result = check(slice_gds, CASES / "rules_without_mn_e.json")
    assert result.returncode != 0
    assert "Mn_e" in result.stdout + result.stderr
    assert "no pair breaks" not in result.stdout
