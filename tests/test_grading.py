"""Each reference earns 100 from its own checker; each damaged copy loses marks for the right reason;
every valid re-save of a reference, and a student's PCell layout, earns 100; reasons point at the
fault; the report page, Gradescope's results and make grade's name lookup work."""
import copy
import json
import os
import subprocess
from pathlib import Path

import pytest

from conftest import REPO
from forge import build, damage, gradescope, grading, normalise, objectives, signoff, spec, variants
from forge.tech import KIT

LABS = [grading.Lab(f).name for f in build.lab_folders()]


def stage(report, name):
    return next(s for s in report.stages if s.name == name)


@pytest.mark.parametrize("lab", LABS)
def test_reference_earns_100(graded, lab):
    report = graded[f"{lab}:reference"]
    assert report.grade == 100, report.reasons
    names = [s.name for s in report.stages]     # three corners and the lab's objective (if it has one) graded
    objective = ["objective"] if grading.Lab(grading.find_lab(lab)).spec.get("objectives") else []
    assert names == ["outline", "drc", "lvs", "sim_typ", "sim_slow", "sim_fast"] + objective + ["energy"], names


@pytest.mark.parametrize("lab", LABS)
def test_one_grid_step_too_wide_fails_outline(graded, lab):
    report = graded[f"{lab}:too_wide"]
    assert report.grade == 100 - grading.POINTS["outline"], report.reasons
    assert "the outline says" in stage(report, "outline").reason


@pytest.mark.parametrize("lab", LABS)
def test_spacing_cut_fails_drc(graded, lab):
    report = graded[f"{lab}:spacing_cut"]
    assert stage(report, "drc").points == 0 and "M1.b" in stage(report, "drc").reason, report.reasons
    assert stage(report, "lvs").points == grading.POINTS["lvs"]   # only the rule is broken


# every connectivity damage a lab's cell.yaml places (a one-input cell has no inputs to swap)
CONNECTIVITY = [(lab.name, kind) for lab in map(grading.Lab, build.lab_folders())
                for kind in ("contact_removed", "inputs_swapped", "inner_node_cut") if kind in damage.layout_kinds(lab)]


@pytest.mark.parametrize("lab,kind", CONNECTIVITY)
def test_connectivity_damage_fails_lvs(graded, lab, kind):
    report = graded[f"{lab}:{kind}"]
    assert stage(report, "drc").points == grading.POINTS["drc"], report.reasons
    assert stage(report, "lvs").points == 0 and "do not match" in stage(report, "lvs").reason
    also = spec.damage_kinds()[kind].get("also", [])   # the extracted layout misbehaves too
    for name in also:
        assert stage(report, name).points == 0 and "differ from the Verilog model" in stage(report, name).reason
    assert report.grade < 100


@pytest.mark.parametrize("kind", ["cross_gate_cut", "nwell_on_vdd"])
def test_ls_up_latch_and_well_faults_fail_lvs(graded, kind):
    """Lab 9: a cross-coupled PMOS gate cut from the opposite drain, and the thick-oxide NWell tied
    to VDD instead of VDDH, are both caught by the kit LVS."""
    report = graded[f"lab09_up_shifter:{kind}"]
    if kind == "cross_gate_cut":     # a removed Via1 breaks no rule; a VDD tap inside the TGO does (nwell_on_vdd)
        assert stage(report, "drc").points == grading.POINTS["drc"], report.reasons
    assert stage(report, "lvs").points == 0 and "do not match" in stage(report, "lvs").reason, report.reasons
    assert report.grade < 100


# -- normalisation: every valid way to save the same cell grades the same ------------------------
LAB1 = "lab01_clock_buffers"
STUDENT_LAB = "lab02_c2mos/fs_c2mos_n"
STUDENT_SCRIPT = REPO / "labs" / STUDENT_LAB / "student_pcells.py"


@pytest.mark.parametrize("lab", LABS)
def test_every_variant_normalises_to_the_reference(references, lab, tmp_path):
    """Each kind of re-save, and each composition the suite grades, gives the reference's canonical
    GDS byte for byte (so the same grade by construction), though the file itself differs."""
    ref = references[lab]
    want = normalise.canonical_bytes(ref, tmp_path)
    for kind in list(variants.KINDS) + variants.COMPOSITIONS:
        name = kind if isinstance(kind, str) else "+".join(kind)
        gds = variants.make(kind, ref, tmp_path / f"{name}.gds")
        assert gds is not None, f"{name}: not representable"
        assert gds.read_bytes() != ref.read_bytes(), name
        assert normalise.canonical_bytes(gds, tmp_path) == want, name


def test_a_damaged_copy_does_not_normalise_to_the_reference(references, tmp_path):
    ref = references[LAB1]
    cut = damage.spacing_cut(ref, tmp_path / "cut.gds")
    assert normalise.canonical_bytes(cut, tmp_path) != normalise.canonical_bytes(ref, tmp_path)


def composition_cells(labs):
    """One cell per composition, spread over the labs."""
    step = max(1, len(labs) // len(variants.COMPOSITIONS))
    return [(comp, labs[(k * step) % len(labs)]) for k, comp in enumerate(variants.COMPOSITIONS)]


def student_pcell_gds(out: Path):
    """The lab 2 SN cell drawn with the kit's SG13_dev PCells, saved by KLayout (student_pcells.py)."""
    env = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"))
    out.parent.mkdir(parents=True, exist_ok=True)
    proc = subprocess.run(["klayout", "-zz", "-rd", f"out={out}", "-r", str(STUDENT_SCRIPT)],
                          capture_output=True, text=True, env=env)     # our script: no time limit
    assert proc.returncode == 0 and out.exists(), proc.stdout + proc.stderr
    return out


@pytest.fixture(scope="module")
def extra_grades(labs, references, work, grade_many):
    """Full grades beyond the damaged copies: one per variant composition (each on its own cell),
    the student's PCell layout, lab 1 with unbalanced buffers, and a lab 1 copy with a DRC and a
    connectivity fault graded with --report."""
    out = work / "extra"
    out.mkdir(parents=True, exist_ok=True)
    by_name = {lab.name: lab for lab in labs}
    jobs = {}
    for comp, lab in composition_cells(labs):
        label = "variant:" + "+".join(comp)
        jobs[label] = (variants.make(comp, references[lab.name], out / label.replace(":", "_") / f"{lab.cell}.gds"),
                       lab.folder, None)
    student = by_name[STUDENT_LAB]
    jobs["student_pcells"] = (student_pcell_gds(out / "student" / f"{student.cell}.gds"), student.folder, None)
    lab1 = by_name[LAB1]
    spec = copy.deepcopy(lab1.spec)
    spec["sizing"]["wp"] = spec["sizing"]["wn"]            # PMOS as narrow as the NMOS: rise much slower
    jobs["lab1_unbalanced"] = (build.build_reference(lab1, spec, out / "unbalanced" / f"{lab1.cell}.gds"),
                               lab1.folder, None)
    two = damage.spacing_cut(references[LAB1], out / "two_faults_a.gds")
    two = damage.cut_metal(two, out / "two faults.gds", lab1.spec["damage"]["cut_node"])
    jobs["lab1_report"] = (two, lab1.folder, out / "pages")
    graded = grade_many([(label, gds, folder, None, {"report_dir": page})
                         for label, (gds, folder, page) in jobs.items()], "extra")
    return graded | {"pages": out / "pages", "student_gds": jobs["student_pcells"][0]}


@pytest.mark.parametrize("comp", variants.COMPOSITIONS, ids=["+".join(c) for c in variants.COMPOSITIONS])
def test_valid_variant_earns_100(extra_grades, comp):
    report = extra_grades["variant:" + "+".join(comp)]
    assert report.grade == 100, report.reasons


def test_every_variant_kind_is_graded_end_to_end_on_its_own_cell(labs):
    assert {k for comp in variants.COMPOSITIONS for k in comp} == set(variants.KINDS)
    cells = [lab.name for _, lab in composition_cells(labs)]
    assert len(set(cells)) == len(cells), cells


def test_student_pcell_layout_earns_100(extra_grades):
    """Drawn with SG13_dev nmos/pmos PCells at two sizes each and saved by KLayout: the sub-cells
    are named pmos$1 and nmos$1 by KLayout and a context cell is written; the grade is 100."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(extra_grades["student_gds"]))
    names = {c.name for c in ly.each_cell()}
    assert {"nmos", "nmos$1", "pmos", "pmos$1"} <= names, names
    assert b"$$$CONTEXT_INFO$$$" in extra_grades["student_gds"].read_bytes()
    report = extra_grades["student_pcells"]
    assert report.grade == 100, report.reasons


def test_lab1_grades_rise_fall_balance(extra_grades):
    """Buffers with the PMOS as narrow as the NMOS still work (every corner passes) but lose the
    lab's objective, and the reason gives the figure against the reference's (which earns 100)."""
    report = extra_grades["lab1_unbalanced"]
    obj = stage(report, "objective")
    for corner in ("typ", "slow", "fast"):
        assert stage(report, f"sim_{corner}").points == stage(report, f"sim_{corner}").max, report.reasons
    assert obj.points == 0 and "rise/fall mismatch at typ" in obj.reason, obj.reason
    lvs = stage(report, "lvs")      # the hand netlist's sizes no longer match: LVS says which
    assert any(f.startswith("sg13_lv_pmos sizes W/L um, layout 0.64/0.13") for f in lvs.findings), lvs.findings
    worst = max(obj.data["figures"]["rise_fall_mismatch"]["mismatch_pct"].values())
    assert f"{worst:.1f} %" in obj.reason
    ref = grading.Lab(grading.find_lab(LAB1)).reference()["objective"]["rise_fall_mismatch"]["mismatch_pct"]
    band = spec.objectives(grading.Lab(grading.find_lab(LAB1)).cell)[0]["band_pct"]
    assert f"the reference's is {max(ref.values()):.1f} %, within {band} points passes" in obj.reason


@pytest.mark.parametrize("lab", LABS)
def test_reference_figures_recorded(lab):
    """make records the reference's energy at every corner and its objective figures."""
    folder = grading.find_lab(lab)
    ref = grading.Lab(folder).reference()
    assert set(ref["energy_per_transition_fJ"]) == set(grading.SIM_CORNERS)
    for obj in grading.Lab(folder).spec.get("objectives", []):   # a lab without objectives records none
        assert obj["measure"] in ref["objective"], obj


# -- reasons that point ---------------------------------------------------------------------------
def test_reasons_point_at_the_fault(graded):
    drc = stage(graded[f"{LAB1}:spacing_cut"], "drc")
    assert any(f.startswith("M1.b x") and "Min. Metal1 space" in f and "first at (" in f for f in drc.findings), drc
    swapped = stage(graded[f"{LAB1}:inputs_swapped"], "lvs")
    a, b = grading.Lab(grading.find_lab(LAB1)).spec["damage"]["swap_inputs"]
    assert any(f"pin {a}:" in f and repr(b) in f for f in swapped.findings), swapped.findings
    cut = stage(graded[f"{LAB1}:inner_node_cut"], "lvs")
    assert any(f.startswith("nets that do not match:") for f in cut.findings), cut.findings
    sim = stage(graded[f"{LAB1}:inner_node_cut"], "sim_typ")
    assert " ns (inputs " in sim.reason and ", the model " in sim.reason
    for report in graded.values():
        for s in report.stages:
            assert len(s.findings) <= signoff.MAX_LINES + 1 and all("\n" not in f for f in s.findings)


def test_report_page_shows_grade_reasons_and_marked_picture(extra_grades):
    from PIL import Image
    report = extra_grades["lab1_report"]
    page = extra_grades["pages"] / "fs_clkbuf_pair-two_faults.md"
    text = page.read_text()
    assert f"**Grade {report.grade}/100**" in text and "| drc | 0/" in text and "| lvs | 0/" in text
    assert "M1.b x1: Min. Metal1 space" in text and "net G1" in text
    png = Image.open(page.with_suffix(".png")).convert("RGB")
    colours = {c for _, c in png.getcolors(maxcolors=1 << 24)}
    assert (255, 0, 0) in colours and (0, 160, 255) in colours     # DRC marker, unmatched net


def gradescope_problems(data):
    """Gradescope's results.json format (autograder specifications): what this data breaks."""
    problems = []
    allowed = {"score", "execution_time", "output", "output_format", "test_output_format", "test_name_format",
               "visibility", "stdout_visibility", "extra_data", "tests", "leaderboard"}
    visibility = {"hidden", "after_due_date", "after_published", "visible"}
    formats = {"text", "html", "simple_format", "md", "ansi"}
    problems += [f"unknown top-level key {k}" for k in set(data) - allowed]
    if not isinstance(data.get("score"), (int, float)):
        problems.append("score must be a number (no test carries all of it otherwise)")
    if not isinstance(data.get("execution_time"), int):
        problems.append("execution_time must be whole seconds")
    if not isinstance(data.get("output", ""), str):
        problems.append("output must be text")
    for key in ("visibility", "stdout_visibility"):
        if key in data and data[key] not in visibility:
            problems.append(f"{key} {data[key]!r}")
    if data.get("output_format", "text") not in formats:
        problems.append("output_format")
    if not isinstance(data.get("tests"), list) or not data["tests"]:
        return problems + ["tests must be a non-empty list"]
    test_keys = {"score", "max_score", "status", "name", "name_format", "number", "output", "output_format",
                 "tags", "visibility", "extra_data"}
    for k, t in enumerate(data["tests"]):
        problems += [f"test {k}: unknown key {x}" for x in set(t) - test_keys]
        for key in ("name", "output"):
            if not isinstance(t.get(key), str) or not t[key]:
                problems.append(f"test {k}: {key} must be non-empty text")
        for key in ("score", "max_score"):
            if not isinstance(t.get(key), (int, float)) or t[key] < 0:
                problems.append(f"test {k}: {key} must be a number >= 0")
        if t.get("status") not in ("passed", "failed"):
            problems.append(f"test {k}: status {t.get('status')!r}")
        if isinstance(t.get("score"), (int, float)) and isinstance(t.get("max_score"), (int, float)) \
                and t["score"] > t["max_score"]:
            problems.append(f"test {k}: score above max_score")
        if t.get("visibility", "visible") not in visibility or t.get("output_format", "text") not in formats:
            problems.append(f"test {k}: visibility or output_format")
        if "number" in t and not isinstance(t["number"], str):
            problems.append(f"test {k}: number must be text")
    return problems


def test_gradescope_results_follow_the_format(graded, tmp_path):
    for label in (f"{LAB1}:reference", f"{LAB1}:spacing_cut"):
        report = graded[label]
        path = gradescope.write(report, tmp_path / label.replace(":", "_") / "results.json")
        data = json.loads(path.read_text())
        assert gradescope_problems(data) == [], label
        assert data["score"] == report.grade
        assert sum(t["score"] for t in data["tests"]) == report.grade
        assert [t["name"].split()[0] for t in data["tests"]] == [s.name for s in report.stages]
        assert all((t["status"] == "passed") == (t["score"] == t["max_score"]) for t in data["tests"] if t["max_score"])
    refused = grading.grade(tmp_path / "missing.gds", grading.find_lab(LAB1))
    data = gradescope.results(refused)
    assert gradescope_problems(data) == [] and data["score"] == 0 and data["tests"][0]["status"] == "failed"
    assert gradescope_problems({"score": "high", "tests": [{"status": "ok"}]})     # the check can fail


# -- make grade: every cell by name -------------------------------------------------------------
def test_every_cell_is_found_by_name_and_by_path():
    for folder in build.lab_folders():
        lab = grading.Lab(folder)
        for name in (lab.cell, lab.name, f"labs/{lab.name}", f"labs/{lab.name}/"):
            assert grading.find_lab(name) == folder, name
    for name in ("lab02", "lab10", "lab03_blocks", "nope", ""):
        with pytest.raises(LookupError) as err:
            grading.find_lab(name)
        assert "valid names:" in str(err.value) and "fs_ls_down_en (lab10_isolation/fs_ls_down_en)" in str(err.value)
    assert grading.find_lab("lab01") == grading.find_lab("fs_clkbuf_pair")


def test_make_grade_resolves_names(tmp_path):
    garbage = tmp_path / "garbage.gds"
    garbage.write_text("not a layout\n")
    proc = subprocess.run(["make", "-s", "grade", "LAB=lab10", f"GDS={garbage}"], cwd=REPO, capture_output=True,
                          text=True)     # the checker's bounds are counts
    assert proc.returncode != 0 and len(proc.stderr.strip().splitlines()[0]) > 0
    assert proc.stderr.startswith("error: 'lab10' is ambiguous; valid names:"), proc.stderr
    proc = subprocess.run(["make", "-s", "grade", "CELL=fs_ls_down_en", f"GDS={garbage}"], cwd=REPO,
                          capture_output=True, text=True)
    assert proc.stdout.strip().splitlines()[0].startswith("lab10_isolation/fs_ls_down_en / fs_ls_down_en")
    assert proc.stdout.strip().splitlines()[-1] == "grade: 0/100"


def test_off_grid_points_cost_the_drc_points(tmp_path):
    """A vertex half a nanometre off the grid is rounded by the normalisation and charged to DRC."""
    import klayout.db as kdb
    lab = grading.Lab(grading.find_lab(LAB1))
    ly = kdb.Layout()
    ly.dbu = 0.0005
    ly.create_cell(lab.cell).shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 1001, 1000))
    ly.write(str(tmp_path / "offgrid.gds"))
    canon, why = grading.admit(tmp_path / "offgrid.gds", lab, tmp_path)
    assert why is None and canon.off_grid == 2
    drc = grading.drc_stage(signoff.DrcResult(0, {}), canon, grading.POINTS["drc"], 0.0)
    assert drc.points == 0 and "OffGrid x2" in drc.reason


def test_objective_judges_use_the_stated_bands():
    """The judges pass at the band and fail just beyond it (no measurement needed)."""
    ref = {"mismatch_pct": {"a": 1.0}, "trans_ps": {"a": [25, 25]}}
    obj = spec.objectives("fs_clkbuf_pair")[0]
    band = obj["band_pct"]
    figs = lambda m: {"mismatch_pct": {"a": m}, "trans_ps": {"a": [30, 25]}, "delay_ps": {}}  # noqa: E731
    assert objectives.judge_mismatch(obj, figs(1.0 + band), ref)[0]
    assert not objectives.judge_mismatch(obj, figs(1.0 + band + 0.1), ref)[0]
    hold = spec.objectives("fs_c2mos_n")[0]
    ref = {"hold_ns": 1000.0, "bounded": False, "min_clock_MHz": 0.5}
    got = lambda t: {"hold_ns": t, "bounded": False, "min_clock_MHz": 1e3 / (2 * t)}  # noqa: E731
    at = 1000.0 * hold["min_ratio"]
    assert objectives.judge_hold(hold, got(at), ref)[0] and not objectives.judge_hold(hold, got(at - 1.0), ref)[0]
