"""Views agree with the layout: LEF regenerates exactly and covers its pin shapes; tools read LEF and Liberty."""
import re

import pytest

from forge import build, damage, grading, lef, sta
from forge.tech import CORNERS, LAYER, PLATFORM, REPO

LABS = [grading.Lab(f).name for f in build.lab_folders()]
TECH_LEF = str(PLATFORM / "lef" / "sg13g2_tech.lef")


def lab_of(name):
    return grading.Lab(REPO / "labs" / name)


@pytest.mark.parametrize("name", LABS)
def test_committed_lef_equals_regenerated_and_covers_pins(name, references):
    lab = lab_of(name)
    pins = {p: d for p, (d, _) in lab.spec["pins"].items()}
    fresh = lef.write_lef(references[name], lab.cell, pins)
    assert build.lef_path(lab).read_text() == fresh, "committed LEF differs from the rebuilt layout's: run make"
    assert lef.check_lef_against_gds(fresh, references[name], lab.cell) == []


@pytest.mark.parametrize("name", LABS)
def test_lef_pin_moved_off_its_shape_is_caught(name, references):
    lab = lab_of(name)
    pin = lab.pins("input")[0]
    moved = damage.lef_pin_moved(build.lef_path(lab).read_text(), pin)
    problems = lef.check_lef_against_gds(moved, references[name], lab.cell)
    assert any(pin in p and "not covered" in p for p in problems), problems


@pytest.mark.parametrize("name", LABS)
def test_opensta_reads_liberty_and_openroad_reads_lef(name):
    lab = lab_of(name)
    libs = [build.lib_path(lab, c) for c in CORNERS]
    ok, log = sta.read_liberty(libs)
    assert ok, log[-2000:]
    assert lab.cell in log
    ok, log = sta.openroad_reads_lef(TECH_LEF, [build.lef_path(lab)])
    assert ok, log[-2000:]


def test_layer_map_matches_ihp_gdsfactory():
    """Our kit layer names map to the same GDS numbers as ihp-gdsfactory 2.0.1's LayerMapIHP."""
    import importlib.util
    tech = importlib.util.find_spec("ihp").submodule_search_locations[0] + "/tech.py"
    ihp = {m[0]: (int(m[1]), int(m[2])) for m in re.findall(r"(\w+): Layer = \((\d+), (\d+)\)", open(tech).read())}
    purpose = {"": "drawing", "pin": "pin", "text": "text"}
    for name, num in LAYER.items():
        base, _, kind = name.partition(".")
        key = base + ("boundary" if base == "prBoundary" else purpose[kind])
        assert ihp[key] == num, (name, key, ihp.get(key), num)
