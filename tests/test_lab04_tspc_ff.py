"""Lab 4: the full latch's own transistor removed is caught by LVS and by simulation; the thesis's delay
element (six P-flip-flops stacked as slices, joined through their tracks alone) is DRC- and LVS-clean
and, extracted, its output follows its input at the clock edge the thesis gives, at every corner."""
import importlib.util

import pytest

from conftest import REPO, timed
from forge import damage, grading, signoff

LAB4 = REPO / "labs" / "lab04_tspc_ff"
CELLS = ["fs_tspc_nff", "fs_tspc_pff"]


def stage(report, name):
    return next(s for s in report.stages if s.name == name)


@pytest.fixture(scope="module")
def full_latch_removed(references, work, grade_many):
    """Each flip-flop with the full latch's transistor gated by the pre-node removed, graded."""
    jobs = {}
    for cell in CELLS:
        lab = grading.Lab(LAB4 / cell)
        gds = damage.remove_transistor(references[lab.name], work / lab.name / "full_latch_removed.gds",
                                       lab.spec["damage"]["full_latch_gate"])
        jobs[cell] = (gds, lab.folder)
    with timed("lab 4 full-latch damage"):
        return grade_many([(c, g, f, None) for c, (g, f) in jobs.items()], "lab04")


@pytest.mark.parametrize("cell", CELLS)
def test_full_latch_transistor_removed_fails_lvs_and_simulation(full_latch_removed, cell):
    report = full_latch_removed[cell]
    assert stage(report, "drc").points == grading.POINTS["drc"], report.reasons
    assert stage(report, "lvs").points == 0 and "do not match" in stage(report, "lvs").reason
    for corner in ("typ", "slow"):      # without it the latch passes in both clock phases: QN moves early
        s = stage(report, f"sim_{corner}")
        assert s.points == 0 and "differ from the Verilog model" in s.reason, report.reasons


def test_delay_element_follows_after_six_rising_edges(work):
    spec = importlib.util.spec_from_file_location("lab04_delay_element", LAB4 / "delay_element.py")
    de = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(de)
    with timed("lab 4 delay element"):
        result = de.run(work / "delay6", ["typ", "slow", "fast"], signoff)
    assert result["drc"] == 0, result["drc_rules"]
    assert result["lvs"], "the stacked column does not match fs_delay6.cdl"
    for corner, rows in result["latency"].items():
        for level, phase, edges, _ in rows:
            assert edges == de.EXPECTED_EDGES[(level, phase)], (corner, level, phase, edges)
