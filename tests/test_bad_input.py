"""Bad input gets grade 0 and a clear reason, never a traceback, and touches nothing outside its temp folder."""
import json
import os
import subprocess
import sys

import klayout.db as kdb
import pytest

from forge import build, grading

LAB = build.lab_folders()[0]
CELL = grading.Lab(LAB).cell


def gds_with(path, cells, label=None):
    ly = kdb.Layout()
    li = ly.layer(8, 0)
    tops = [ly.create_cell(n) for n in cells]
    for c in tops:
        c.shapes(li).insert(kdb.Box(0, 0, 1000, 1000))
    if label:
        tops[0].shapes(ly.layer(8, 25)).insert(kdb.Text(label, 0, 0))
    ly.write(str(path))
    return path


def make_case(kind, tmp, ref):
    p = tmp / f"{kind}.gds"
    if kind == "not_gds":
        p.write_text("this is a Magic .mag file, not GDS\n")
    elif kind == "empty":
        p.write_bytes(b"")
    elif kind == "truncated":
        p.write_bytes(ref.read_bytes()[:300])
    elif kind == "no_top":
        kdb.Layout().write(str(p))
    elif kind == "two_tops":
        gds_with(p, [CELL, "other"])
    elif kind == "wrong_top":
        gds_with(p, ["my_cell"])
    elif kind == "huge":
        with open(p, "wb") as fh:
            fh.write(b"\x00\x06\x00\x02\x02\x58")
            fh.truncate(grading.MAX_BYTES + 1)
    elif kind == "odd_label":
        gds_with(p, [CELL], label="CLK; rm -rf /")
    elif kind in ("odd_cell_name", "odd_sub_cell_name"):
        ly = kdb.Layout()
        top = ly.create_cell(CELL + " \u00e9$1" if kind == "odd_cell_name" else CELL)
        child = ly.create_cell("sub cell\u00e9")
        child.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 500, 500))
        top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))
        ly.write(str(p))
    elif kind == "exploding_array":     # two million shapes once flattened
        ly = kdb.Layout()
        top = ly.create_cell(CELL)
        unit = ly.create_cell("unit")
        unit.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 100, 100))
        top.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(), kdb.Vector(200, 0), kdb.Vector(0, 200),
                                     2000, 1000))
        ly.write(str(p))
    elif kind == "only_empty_cells":
        ly = kdb.Layout()
        ly.create_cell(CELL)
        ly.create_cell("Untitled")
        ly.write(str(p))
    elif kind == "odd_file_name":
        p = tmp / "stud ent's $(whoami) ü.gds"
        p.write_bytes(ref.read_bytes())
    return p


EXPECT = {
    "not_gds": "not a GDSII stream", "empty": "empty", "truncated": "cannot be read", "no_top": "no top cell",
    "two_tops": "2 top cells", "wrong_top": "top cell is 'my_cell'", "huge": "MB", "odd_label": "label",
    "odd_cell_name": "top cell is", "exploding_array": "more than 1000000 shapes", "only_empty_cells": "no top cell",
}


@pytest.mark.parametrize("kind", sorted(EXPECT))
def test_bad_input_gets_zero_and_a_reason(kind, tmp_path, references):
    case = make_case(kind, tmp_path, references[LAB.name])
    report = grading.grade(case, LAB)
    assert report.grade == 0
    assert EXPECT[kind] in report.reasons[0], report.reasons
    assert not any("traceback" in r for r in report.reasons)


def test_odd_sub_cell_names_are_not_refused(tmp_path):
    """Sub-cell names are not the student's business (KLayout names PCell variants pmos$1 itself):
    the file is admitted and graded on its geometry (a lone box fails the outline, not the input)."""
    report = grading.grade(make_case("odd_sub_cell_name", tmp_path, None), LAB)
    assert [s.name for s in report.stages][0] == "outline" and not any("cell name" in r for r in report.reasons)
    assert report.grade < 100


def test_checker_cli_touches_nothing_and_prints_grade(tmp_path, references):
    """The lab's checker.py, as a student runs it, on an odd file name and on garbage; with --keep,
    --report and --gradescope given relative folders it writes there and nowhere else."""
    odd = make_case("odd_file_name", tmp_path, references[LAB.name])
    garbage = make_case("not_gds", tmp_path, references[LAB.name])
    before = sorted(os.listdir(tmp_path)), sorted(os.listdir(LAB))
    for args in ([str(garbage)], [str(garbage), "--json"]):
        proc = subprocess.run([sys.executable, str(LAB / "checker.py"), *args], capture_output=True, text=True,
                              cwd=tmp_path)     # bounded by the checker's count limits
        assert proc.returncode == 0 and "Traceback" not in proc.stderr + proc.stdout
        if "--json" in args:
            data = json.loads(proc.stdout)
            assert data["grade"] == 0 and data["max"] == 100 and "not a GDSII" in data["reasons"][0]
        else:
            assert proc.stdout.strip().splitlines()[-1] == "grade: 0/100"
    assert (sorted(os.listdir(tmp_path)), sorted(os.listdir(LAB))) == before
    proc = subprocess.run([sys.executable, str(LAB / "checker.py"), odd.name, "--keep", "run1", "--report", "pages",
                           "--gradescope", "gs/results.json"], capture_output=True, text=True,
                          cwd=tmp_path)     # bounded by the checker's count limits, not seconds
    assert proc.stdout.strip().splitlines()[-1] == "grade: 100/100", proc.stdout + proc.stderr
    assert sorted(os.listdir(tmp_path)) == sorted(before[0] + ["gs", "pages", "run1"])
    assert sorted(os.listdir(LAB)) == before[1]
    assert (tmp_path / "run1" / "lvs" / "lvs.log").exists() and any((tmp_path / "pages").glob("*.png"))
    assert json.loads((tmp_path / "gs" / "results.json").read_text())["score"] == 100
