"""Labs 5 and 6 beyond the common damage matrix (the full benches: labs/lab05_toggle/bench.py,
labs/lab06_cla/bench.py):

- the toggle without its CI transistors divides the clock by two: the checker's simulation catches it;
- without its dual inverter the toggle loses a 0 within 1000 cycles at slow, 125 C, where the reference
  keeps it; the checker catches the copy by LVS and by its objective (the same bench, 200 cycles);
- a carry-lookahead input PMOS at minimum width: the single-zero worst case settles too slowly (the
  lab's objective; LVS catches the copy too);
- at the fast corner, beyond the checker's own stimulus: the carry-lookahead stages' truth table and
  the toggle dividing by two at the design clock.
"""
import pytest

from conftest import REPO, timed
from forge import build, counter, damage, grading, objectives, signoff

TOGGLE = grading.Lab(REPO / "labs" / "lab05_toggle")
CLAS = [grading.Lab(f) for f in build.lab_folders(["lab06"])]
CLA6 = next(lab for lab in CLAS if lab.cell == "fs_cla6")
PERIOD = 2e-9            # the design clock of labs 5 and 6


def remove_each(src, dst, boxes):
    """Both CI transistors removed: one gate poly after the other (forge/damage.py remove_transistor)."""
    for box in boxes:
        src = damage.remove_transistor(src, dst, box)
    return dst


@pytest.fixture(scope="session")
def extra_damage(references, work, grade_many):
    """The labs' own damaged copies, graded by the checker's code (runs kept for their netlists)."""
    out = work / "counter_damage"
    out.mkdir(parents=True, exist_ok=True)
    dt, dc = TOGGLE.spec["damage"], CLA6.spec["damage"]
    made = {
        "ci_removed": (TOGGLE, remove_each(references[TOGGLE.name], out / "ci_removed.gds", dt["ci_removed"])),
        "dual_removed": (TOGGLE, damage.remove_in_box(references[TOGGLE.name], out / "dual_removed.gds", "Via1",
                                                      dt["dual_removed"])),
        "wa_min": (CLA6, damage.narrow_device(references[CLA6.name], out / "wa_min.gds", dc["wa_min"])),
    }
    jobs = [(kind, gds, lab.folder, out / kind) for kind, (lab, gds) in made.items()]
    with timed("labs 5-6: own damaged copies"):
        reports = grade_many(jobs, "counter")
    pex = {kind: out / kind / "pex" / f"{lab.cell}_magic_pex.spice" for kind, (lab, _) in made.items()}
    return reports, pex


@pytest.fixture(scope="session")
def reference_magic(references, work):
    """Magic netlists of the toggle and the carry-lookahead references (as the checker extracts)."""
    return {lab.name: signoff.run_magic_pex(references[lab.name], lab.cell, work / lab.name / "magic")
            for lab in [TOGGLE] + CLAS}


def points(report):
    return {s.name: s.points for s in report.stages if s.max}


def test_toggle_without_ci_transistors_is_caught_by_simulation(extra_damage):
    report = extra_damage[0]["ci_removed"]
    got = points(report)
    assert got["sim_typ"] == 0 and got["sim_slow"] == 0 and got["lvs"] == 0, report.reasons
    assert any("differ from the Verilog model" in r for r in report.reasons)


def test_toggle_holds_1000_cycles_at_slow_and_loses_a_0_without_its_dual_inverter(extra_damage, reference_magic):
    with timed("labs 5-6: hold benches"):
        kept, _ = counter.toggle_hold(reference_magic[TOGGLE.name], TOGGLE.cell, "slow", 0, 1000, 10e-9)
        lost, secs = counter.toggle_hold(extra_damage[1]["dual_removed"], TOGGLE.cell, "slow", 0, 1000, 10e-9)
    assert kept == 1000, kept
    assert lost < 1000, (lost, secs)
    got = points(extra_damage[0]["dual_removed"])
    assert got["lvs"] == 0 and got["objective"] == 0, extra_damage[0]["dual_removed"].reasons


def test_cla_input_pmos_at_minimum_width_fails_the_worst_case(extra_damage, reference_magic, work):
    obj = next(o for o in CLA6.spec["objectives"] if o["measure"] == "single_zero")
    with timed("labs 5-6: single-zero benches"):
        ref = objectives.measure_single_zero(obj, CLA6, reference_magic[CLA6.name], work / "sz_ref")
        bad = objectives.measure_single_zero(obj, CLA6, extra_damage[1]["wa_min"], work / "sz_min")
    ok_ref, why_ref = objectives.judge_single_zero(obj, ref, ref)
    ok_min, why_min = objectives.judge_single_zero(obj, bad, ref)
    assert ok_ref, why_ref
    assert not ok_min, why_min
    got = points(extra_damage[0]["wa_min"])
    assert got["lvs"] == 0 and got["objective"] == 0, extra_damage[0]["wa_min"].reasons


@pytest.mark.parametrize("name", [lab.name for lab in CLAS])
def test_cla_raises_its_carry_only_for_all_ones_at_fast(reference_magic, name):
    lab = next(lab for lab in CLAS if lab.name == name)
    n = len(lab.pins("input")) - 1
    with timed("labs 5-6: fast-corner benches"):
        rows = counter.cla_truth(reference_magic[name], lab.cell, n, "fast", PERIOD)
    assert [(p, got) for p, got, want in rows if got != want] == []


def test_toggle_divides_by_two_at_fast(reference_magic):
    with timed("labs 5-6: fast-corner benches"):
        assert counter.divides(reference_magic[TOGGLE.name], TOGGLE.cell, "fast", PERIOD)
