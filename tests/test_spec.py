"""data/spec.yaml is the one statement of the specification: every built cell is named there, the checks
read their limits from it, and no second copy of its values is written in code, tests or cell files."""
import re

import yaml

from conftest import REPO
from forge import build, damage, grading, spec

# A definition of a specification value anywhere but data/spec.yaml: each pattern matches a literal
# where code or a cell file would state the value itself instead of reading it.
SECOND_COPY = [
    (r"\bmos_(tt|ss|ff)\b", "a corner's kit model section"),
    (r"(typ_1p20V_25C|slow_1p08V_125C|fast_1p32V_m40C)", "a corner's Liberty name"),
    (r"\b(band_pct|min_ratio|max_ratio|window_ns|vddh_of|period_ns|cycles)\s*:\s*[\d\[]", "an objective limit"),
    (r"\b(LIB_REL_TOL|LIB_ABS_TOL|ARC_TOL)\s*=\s*[\d.]", "a landing tolerance"),
    (r"\b(MEDIAN_BAR|POINT_BAR|CAP_BAR)\b[^\n]*=\s*[\d.]", "a characteriser accuracy bar"),
    (r"^\s*(height|grid|vdd_rail_y|rail_half_width|m2_track_width)\s*:\s*\d", "a slice frame value"),
    (r"\b(CORNERS|VDDH|LIB_SUFFIX|POINTS)\s*=\s*\{\s*[\"']", "a corner or points table"),
    (r"\"(too_wide|spacing_cut|contact_removed|lef_pin_moved)\"\s*:\s*\"", "a damage kind's check"),
    (r"(create_clock|set_input_delay|set_output_delay)[^\n{]*\s\d+(\.\d+)?\b", "an SDC value"),
    (r"set_(max_transition|max_capacitance|max_fanout|timing_derate)[^\n{]*\s\d+(\.\d+)?\b", "an SDC limit"),
]
SOURCES = ("*.py", "*.yaml", "*.tcl", "*.sdc", "*.sh")
MEASURED = ("reference.yaml", "compare_dfrbp.yaml")     # figures measured by make, not limits


def source_files():
    for folder in ("forge", "tests", "labs", "scripts", "flow"):
        for pattern in SOURCES:
            yield from (REPO / folder).rglob(pattern)


def test_no_second_copy_of_a_specification_value():
    found = []
    for path in source_files():
        if path.name == "test_spec.py" or path.name in MEASURED:       # the patterns themselves; measurements
            continue
        text = path.read_text()
        for pattern, what in SECOND_COPY:
            for m in re.finditer(pattern, text, re.M):
                line = text.count("\n", 0, m.start()) + 1
                found.append(f"{path.relative_to(REPO)}:{line}: {what}: {m.group(0).strip()!r}")
    assert found == [], "values of data/spec.yaml written again:\n" + "\n".join(found)


def test_the_patterns_find_a_planted_copy(tmp_path):
    """Each pattern matches the kind of line it is meant to refuse (a check that cannot fail is none)."""
    planted = ["  .lib cornerMOSlv.lib mos_tt", 'LIB = "x_typ_1p20V_25C.lib"', "  - {measure: hold, min_ratio: 0.5}",
               "ARC_TOL = 0.10", "MEDIAN_BAR, POINT_BAR, CAP_BAR = 0.05, 0.15, 0.10", "  height: 7560", "VDDH = {'typ': 3.3}",
               '    "too_wide": "outline",', "create_clock -name clk -period 2.0 [get_ports clk]",
               "set_max_fanout 8 [current_design]"]
    for (pattern, what), line in zip(SECOND_COPY, planted):
        assert re.search(pattern, line, re.M), (what, line)
    # and a line that reads the value is not refused
    for line in ["  height: {h}", 'f"create_clock -period {period:.4f}"', "ARC_TOL = spec.landing()['arc_tolerance']"]:
        assert not any(re.search(p, line, re.M) for p, _ in SECOND_COPY), line


def test_every_built_cell_is_in_the_specification():
    """A lab folder's cell is named under its lab in data/spec.yaml (a cell the specification does not
    name would escape the computed list of what is not built)."""
    for folder in build.lab_folders():
        lab = grading.Lab(folder)
        lab_name, entry = spec.lab_of_cell(lab.cell)
        assert lab_name == lab.name.split("/")[0], (lab.cell, lab_name, lab.name)


def test_cell_files_leave_the_specification_values_to_it():
    """No cell.yaml states the slice height or an objective: both come from data/spec.yaml."""
    for folder in build.lab_folders():
        raw = yaml.safe_load((folder / "cell.yaml").read_text())
        assert "objectives" not in raw and "height" not in raw["outline"], folder
        lab = grading.Lab(folder)
        assert lab.spec["outline"]["height"] == spec.spec()["slice"]["height"]
        assert lab.spec.get("objectives", []) == spec.objectives(lab.cell)


def test_checks_read_their_limits_from_the_specification():
    from forge import libcheck, objectives, tech
    from forge.layout import FRAME
    land = spec.landing()
    assert (libcheck.ARC_TOL, libcheck.LIB_REL_TOL, libcheck.LIB_ABS_TOL) == (
        land["arc_tolerance"], land["liberty_rel_tolerance"], land["liberty_abs_tolerance"])
    for name, c in spec.corners().items():
        assert tech.CORNERS[name] == (c["models"], c["vdd"], c["temp_c"]) and tech.VDDH[name] == c["vddh"]
    for key, value in spec.spec()["slice"].items():
        assert FRAME[key] == value, key
    assert grading.POINTS == spec.spec()["points"] and sum(grading.POINTS.values()) == 100
    assert sum(grading.POINTS_NO_OBJECTIVE.values()) == 100
    assert set(objectives.JUDGE) >= {o["measure"] for lab in build.lab_folders()
                                     for o in grading.Lab(lab).spec.get("objectives", [])}


def test_damage_kinds_of_the_specification_are_the_ones_made():
    """Every built damage kind is a kind of data/spec.yaml, and every lab gets each kind it gives a place for."""
    kinds = spec.damage_kinds()
    assert set(damage.MAKERS) | set(damage.TEXT_MAKERS) <= set(kinds)
    for folder in build.lab_folders():
        lab = grading.Lab(folder)
        made = damage.layout_kinds(lab)
        assert {"too_wide", "spacing_cut", "contact_removed"} <= set(made), lab.name
        for kind, entry in kinds.items():
            if kind in damage.MAKERS and damage.applies(entry, lab) and "labs" not in entry:
                assert kind in made, (lab.name, kind)
