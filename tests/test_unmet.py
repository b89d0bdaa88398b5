"""The list of figures not yet met is computed: a part of the specification with nothing built behind it
is listed without a typed row, and a typed row whose cause is gone is flagged stale."""
import subprocess
import sys

import yaml

from conftest import REPO
from forge import spec as specfile
from forge import unmet

SPEC = REPO / "data" / "spec.yaml"


def planted_spec(tmp_path, edit):
    data = yaml.safe_load(SPEC.read_text())
    edit(data)
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def listed(listing):
    return {(i.kind, i.name) for i in listing.unbuilt}


def test_the_committed_spec_lists_labs_11_and_12_without_typed_rows():
    listing = unmet.compute()
    names = listed(listing)
    for lab, entry in specfile.labs().items():
        if not (REPO / "labs" / lab).is_dir():
            assert ("lab", lab) in names
            assert {("cell", f"{lab}/{c}") for c in entry["cells"]} <= names
    assert ("lab", "lab11_pulse_counter") in names and ("lab", "lab12_etspc") in names
    assert not any("lab 11" in r[0] or "E-TSPC" in r[0] for r in unmet.rows()), "typed rows of labs not built"


def test_a_planted_spec_item_with_nothing_behind_it_is_listed(tmp_path):
    def edit(data):
        data["labs"]["lab13_planted"] = {"title": "planted", "cells": ["fs_planted_a"]}
        data["labs"]["lab01_clock_buffers"]["cells"].append("fs_planted_b")
        data["cell_views"].append("{cell}_planted.txt")
        data["library_views"].append("forge_slices_planted.txt")
        data["damage"]["planted_damage"] = {"caught_by": "drc"}
        data["corners"]["planted"] = {**data["corners"]["typ"], "liberty": "planted_1p20V_25C"}
    before = listed(unmet.compute())
    after = listed(unmet.compute(planted_spec(tmp_path, edit)))
    assert after - before == {("lab", "lab13_planted"), ("cell", "lab13_planted/fs_planted_a"),
                              ("cell", "lab01_clock_buffers/fs_planted_b"), ("library view", "forge_slices_planted.txt"),
                              ("damage", "planted_damage"), ("corner", "planted"),
                              *{("view", c) for lab in specfile.labs()
                                if (REPO / "labs" / lab).is_dir() for c in specfile.labs()[lab]["cells"]}}
    views = {i.name: i.what for i in unmet.compute(planted_spec(tmp_path, edit)).unbuilt if i.kind == "view"}
    assert "fs_clkbuf_pair_planted.txt" in views["fs_clkbuf_pair"]
    assert "fs_clkbuf_pair_planted_1p20V_25C.lib" in views["fs_clkbuf_pair"]


def test_a_row_whose_cause_is_gone_is_stale(tmp_path):
    text = (REPO / "docs" / "unmet.md").read_text()
    assert unmet.compute().stale == []
    # each kind of cause, broken in a temp copy: the text changed, the aim met, the folder's files changed
    broken = {
        "max_transition : 0.6408;": "max_transition : 0.6407;",
        "lacks labs/lab05_toggle/*.lib \"min_pulse_width\"": "lacks labs/lab05_toggle/*.lib \"cell_leakage_power\"",
        "$KIT/libs.tech/parasitics/itf/* sg13g2_typ.itf": "$KIT/libs.tech/parasitics/itf/* sg13g2_typ.itf sg13g2_slow.itf",
    }
    for old, new in broken.items():
        assert text.count(old) == 1, old
        copy = tmp_path / "unmet.md"
        copy.write_text(text.replace(old, new))
        listing = unmet.compute(unmet_path=copy)
        assert len(listing.stale) == 1 and len(listing.rows) == len(unmet.rows()) - 1, (old, listing.stale)
    # the aims moved in a copy of the specification: every row of that aim is stale
    spec = planted_spec(tmp_path, lambda d: d["labs"]["lab04_tspc_ff"]["aims"].update(fmax=1.5))
    stale = unmet.compute(spec).stale
    assert len(stale) == 4 and all("maximum toggle frequency" in row[0] for row, _ in stale), stale
    # a row with no cause, or a cause no one can read
    copy.write_text(text + "| planted | 1 | 2 | here | |\n| planted | 1 | 2 | here | exists here |\n")
    assert [row[0] for row, _ in unmet.compute(unmet_path=copy).stale] == ["planted", "planted"]


def test_make_unmet_prints_measured_rows_then_the_spec_then_stale_rows(tmp_path):
    copy = tmp_path / "unmet.md"
    copy.write_text((REPO / "docs" / "unmet.md").read_text().replace("CONSTRAINT_BAND = 0.5", "CONSTRAINT_BAND = 9"))
    proc = subprocess.run([sys.executable, "-m", "forge.unmet", "--unmet", str(copy), "--require-empty"], cwd=REPO,
                          capture_output=True, text=True)
    out = proc.stdout
    assert proc.returncode == 1 and "release refused" in proc.stderr, out + proc.stderr
    heads = [out.index(h) for h in ("Figures not yet met", "Not yet built (data/spec.yaml)", "Stale rows")]
    assert heads == sorted(heads), out
    assert "lab lab11_pulse_counter" in out and "STALE lab 3 `fs_pblock`" in out, out
