"""Shared fixtures: references built once per test run (one gdsfactory import), graded in parallel."""
import contextlib
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from forge import build, drcbatch, grading, spec  # noqa: E402
from forge.tech import cpus  # noqa: E402

JOBS = int(os.environ.get("FORGE_JOBS") or cpus())
STAGE_TIMES = {}
FIXED = set()          # stages whose cost does not grow with the number of cells
T_START = time.time()


def timed(stage, fixed=False):
    """Context manager: add wall time to a named stage of the summary (fixed: not per cell)."""
    if fixed:
        FIXED.add(stage)
    class _T:
        def __enter__(self):
            self.t = time.time()

        def __exit__(self, *exc):
            secs = time.time() - self.t
            STAGE_TIMES[stage] = STAGE_TIMES.get(stage, 0.0) + secs
            if secs > 10:           # long work says when it ends
                progress(f"{stage}: {secs:.0f} s")
    return _T()


@pytest.fixture(scope="session")
def labs():
    return [grading.Lab(f) for f in build.lab_folders()]


@pytest.fixture(scope="session")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("forge")


@pytest.fixture(scope="session")
def references(labs, work):
    """Every reference rebuilt from source, in this one process."""
    with timed("build references"):
        return {lab.name: build.build_reference(lab, out=work / lab.name / f"{lab.cell}.gds") for lab in labs}


CONFIG = {}


def pytest_configure(config):
    CONFIG["config"] = config


def progress(text):
    """A line on the terminal while pytest captures output (its fd capture swallows even
    sys.__stderr__): long stages show they are alive, in CI's log too."""
    capman = CONFIG["config"].pluginmanager.getplugin("capturemanager") if CONFIG else None
    with capman.global_and_fixture_disabled() if capman else contextlib.nullcontext():
        print(f"[{time.strftime('%H:%M:%S')}] {text}", file=sys.__stderr__, flush=True)


@pytest.fixture(scope="session")
def grade_many(work):
    """Grade (label, gds, lab folder, keep) jobs side by side on the allowed CPUs. The kit DRC of all
    of them runs first in a few batched runs (forge/drcbatch.py); each grade is then the checker's own
    code with that DRC result handed in."""
    def run(jobs, name="batch"):
        """jobs: (label, gds, lab folder, keep[, dict of more grade() arguments])."""
        with timed("  of which batched kit DRC"):
            drcs = drcbatch.run_drc_many([job[1] for job in jobs], work / f"drc_{name}", runs=JOBS)
        progress(f"kit DRC of {len(jobs)} layouts done; grading them on {JOBS} CPUs")
        reports = {}
        with ThreadPoolExecutor(JOBS) as pool:
            futs = {pool.submit(grading.grade, job[1], job[2], job[3], drc=drc, **(job[4] if len(job) > 4 else {})):
                    job[0] for job, drc in zip(jobs, drcs)}
            for k, fut in enumerate(as_completed(futs), 1):
                label = futs[fut]
                reports[label] = fut.result()
                progress(f"graded {k}/{len(jobs)} {label}: {reports[label].grade}/100")
        return reports
    return run


@pytest.fixture(scope="session")
def graded(labs, references, work, grade_many):
    """Every reference and its damaged copies, graded concurrently. References keep their run
    (work/<lab>/grade) so later checks reuse the extracted netlist."""
    from forge import damage
    jobs = []
    for lab in labs:
        ref = references[lab.name]
        out = work / lab.name / "damaged"
        out.mkdir(parents=True, exist_ok=True)
        # every layout damage kind of data/spec.yaml that this cell gives a place for
        made = {kind: damage.MAKERS[kind](lab, ref, out) for kind in damage.layout_kinds(lab)}
        jobs.append((f"{lab.name}:reference", ref, lab.folder, work / lab.name / "grade"))
        jobs += [(f"{lab.name}:{kind}", gds, lab.folder, None) for kind, gds in made.items()]
    with timed("grade references + damaged"):
        return grade_many(jobs, "graded")


@pytest.fixture(scope="session")
def reference_pex(labs, references, work):
    """{lab name: klayout-pex 2.5D netlist of the freshly built reference}: the one extraction the
    Liberty regeneration, the arc and constraint re-simulations share (grades use Magic's)."""
    from forge import signoff
    with timed("klayout-pex of the references"), ThreadPoolExecutor(JOBS) as pool:
        futs = {lab.name: pool.submit(signoff.run_pex, references[lab.name], lab.netlist, lab.cell,
                                      work / lab.name / "kpex") for lab in labs}
        return {name: f.result() for name, f in futs.items()}


def pytest_terminal_summary(terminalreporter):
    if not STAGE_TIMES:
        return
    total = time.time() - T_START
    cells = len(build.lab_folders())
    fixed = sum(v for k, v in STAGE_TIMES.items() if k in FIXED)
    land = spec.landing()
    lines = [f"test stage times ({JOBS} jobs, {cells} cells):"]
    parts = {k: v for k, v in STAGE_TIMES.items() if k.startswith("  of which")}   # inside stages above
    lines += [f"  {name:42s} {secs / 60:6.1f} min{'  (fixed)' if name in FIXED else ''}"
              for name, secs in STAGE_TIMES.items() if name not in parts]
    lines += [f"  {'(inside the grading) ' + name.replace('  of which ', ''):42s} {secs / 60:6.1f} min"
              for name, secs in parts.items()]
    lines += [f"  {'make test total':42s} {total / 60:6.1f} min",
              f"  per-cell cost: (total - fixed stages) / cells = {(total - fixed) / 60:.1f} / {cells} = "
              f"{(total - fixed) / 60 / cells:.2f} min per cell on {JOBS} CPUs",
              f"  budget (data/spec.yaml landing): {land['budget_minutes']} min on {land['budget_cores']} cores, "
              f"{land['per_cell_minutes']} min per cell"]
    text = "\n".join(lines)
    terminalreporter.write_line(text)
    out = REPO / "build" / "test-stage-times.txt"
    out.parent.mkdir(exist_ok=True)
    out.write_text(text + "\n")


def pytest_sessionfinish(session, exitstatus):
    """A skipped or expected-to-fail test fails the landing: unmet figures belong in docs/unmet.md."""
    reporter = session.config.pluginmanager.get_plugin("terminalreporter")
    odd = {k: len(reporter.stats.get(k, [])) for k in ("skipped", "xfailed", "xpassed")} if reporter else {}
    if any(odd.values()):
        reporter.write_line(f"landing refused: {odd} (a figure not yet met goes into docs/unmet.md)")
        session.exitstatus = 1
