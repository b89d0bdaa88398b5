"""The rest of the landing check: Liberty regenerates, one arc re-simulates, no kit cell in disguise,
slices abut cleanly, and a matrix of which check catches which damaged copy."""
import pytest

from conftest import REPO, progress, timed
from forge import array, build, charact, damage, grading, kitxor, lef, libcheck, signoff, spec
from forge.tech import CORNERS

LABS = [grading.Lab(f).name for f in build.lab_folders()]


def lab_of(name):
    return grading.Lab(REPO / "labs" / name)


@pytest.fixture(scope="session")
def regenerated(reference_pex, work, labs):
    """Liberty text per (lab, corner), characterised afresh from the rebuilt reference."""
    from concurrent.futures import ThreadPoolExecutor, as_completed
    jobs = {(lab.name, corner): lab for lab in labs for corner in CORNERS}
    out = {}
    with timed("regenerate Liberty"), ThreadPoolExecutor(len(jobs)) as pool:   # sim bounds ngspice to the CPUs
        futs = {pool.submit(charact.characterise, reference_pex[name], lab.spec, corner,
                            work / name / f"char_{corner}"): (name, corner) for (name, corner), lab in jobs.items()}
        for k, fut in enumerate(as_completed(futs), 1):
            name, corner = futs[fut]
            lab = jobs[(name, corner)]
            out[(name, corner)] = charact.liberty_text(lab.spec, fut.result(), build.area_um2(lab))
            progress(f"Liberty {k}/{len(jobs)}: {lab.cell} {corner}")
    return out


@pytest.mark.parametrize("name", LABS)
@pytest.mark.parametrize("corner", list(CORNERS))
def test_committed_liberty_equals_regenerated(regenerated, name, corner):
    committed = build.lib_path(lab_of(name), corner).read_text()
    diffs = libcheck.compare(committed, regenerated[(name, corner)])
    assert not diffs, "committed Liberty differs from the rebuilt reference (run make):\n" + "\n".join(diffs)


@pytest.mark.parametrize("name", LABS)
@pytest.mark.parametrize("corner", list(CORNERS))
def test_one_arc_resimulates_within_tolerance(reference_pex, name, corner):
    lab = lab_of(name)
    with timed("re-simulate one arc"):
        problems = libcheck.verify_arc(reference_pex[name], lab.spec, build.lib_path(lab, corner).read_text(), corner)
    assert problems == []


TIMED_INPUTS = [n for n in LABS if lab_of(n).spec.get("constraints") or lab_of(n).spec.get("pulse_widths")]


@pytest.mark.parametrize("name", TIMED_INPUTS)
@pytest.mark.parametrize("corner", list(CORNERS))
def test_setup_hold_and_pulse_width_resimulate_within_tolerance(reference_pex, name, corner):
    """Latches and flip-flops: every setup/hold constraint and every min_pulse_width, re-simulated at
    one index point, within the arc tolerance of its table (data/spec.yaml)."""
    lab = lab_of(name)
    text = build.lib_path(lab, corner).read_text()
    with timed("re-simulate setup/hold and pulse widths"):
        problems = [p for k in range(len(lab.spec.get("constraints", [])))
                    for p in libcheck.verify_constraint(reference_pex[name], lab.spec, text, corner, k)]
        problems += [p for k in range(len(lab.spec.get("pulse_widths", [])))
                     for p in libcheck.verify_pulse(reference_pex[name], lab.spec, text, corner, k)]
    assert problems == []


@pytest.mark.parametrize("name", LABS)
def test_no_cell_equals_a_kit_cell(references, name):
    with timed("XOR against kit cells"):
        twins = kitxor.find_kit_twins(references[name], lab_of(name).cell)
    assert twins == [], f"layout equals kit cell(s) {twins} on Activ, GatPoly and Metal1"


def test_abutment_array_is_drc_clean(references, labs, work):
    gds = array.abutment_array([(references[lab.name], lab.cell) for lab in labs], work / "array" / "array.gds")
    with timed("DRC of the abutment array", fixed=True):
        result = signoff.run_drc(gds, "abutment_array", work / "array" / "drc")
    assert result.errors == 0, result.by_rule


def test_each_damage_is_caught_by_its_check(graded, reference_pex, labs, references):
    """Run every check on every damaged copy; each damage must be caught by the check named for it,
    and the reference must pass every check (so no check is one that cannot fail)."""
    rows = []
    for lab in labs:
        ref = graded[f"{lab.name}:reference"]
        lef_text = build.lef_path(lab).read_text()
        lib_text = build.lib_path(lab, "typ").read_text()
        stages = lambda r: {s.name: s.points == s.max for s in r.stages if s.max}  # noqa: E731
        checks = {"reference": {**stages(ref),
                                "lef": not lef.check_lef_against_gds(lef_text, references[lab.name], lab.cell),
                                "arc": not libcheck.verify_arc(reference_pex[lab.name], lab.spec, lib_text, "typ")}}
        kinds = damage.layout_kinds(lab)          # data/spec.yaml `damage:`, as the grading fixture made them
        for kind in kinds:
            checks[kind] = stages(graded[f"{lab.name}:{kind}"])
        for kind, make in damage.TEXT_MAKERS.items():
            bad = make(lab, lef_text, lib_text)
            checks[kind] = ({"lef": not lef.check_lef_against_gds(bad, references[lab.name], lab.cell)}
                            if spec.damage_kinds()[kind]["caught_by"] == "lef" else
                            {"arc": not libcheck.verify_arc(reference_pex[lab.name], lab.spec, bad, "typ")})
        expect = {k: v for k, v in spec.damage_kinds().items() if k in checks}
        assert all(checks["reference"].values()), checks["reference"]
        for kind, entry in expect.items():
            caught_by = sorted(c for c, ok in checks[kind].items() if not ok)
            rows.append(f"{lab.name:22s} {kind:22s} caught by {', '.join(caught_by)}")
            assert entry["caught_by"] in caught_by, rows[-1]
            assert all(not checks[kind][also] for also in entry.get("also", [])), (kind, checks[kind])
    report = REPO / "build" / "damage-matrix.txt"
    report.parent.mkdir(exist_ok=True)
    report.write_text("\n".join(rows) + "\n")
    print("\n" + "\n".join(rows))


def test_batched_drc_equals_the_kit_run_on_one_layout(graded, labs, work):
    """The landing check's batched kit DRC gives each layout what the kit deck gives it alone: the
    same rules, counts, locations and marker boxes (the checker runs the deck alone on a student's GDS)."""
    lab = labs[-1]
    gds = work / lab.name / "damaged" / "spacing_cut.gds"
    batched = next(s for s in graded[f"{lab.name}:spacing_cut"].stages if s.name == "drc")
    with timed("DRC of one layout alone", fixed=True):
        alone = signoff.run_drc(gds, lab.cell, work / lab.name / "drc_alone")
    assert alone.errors > 0 and batched.data.get("by_rule") == alone.by_rule, (batched.data, alone.by_rule)
    # where: the same first locations and marker boxes, in the layout's own coordinates
    assert batched.data.get("locations") == alone.locations, (batched.data.get("locations"), alone.locations)
    assert batched.data.get("markers") == alone.markers, (batched.data.get("markers"), alone.markers)
