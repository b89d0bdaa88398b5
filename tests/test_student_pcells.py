"""Students draw with the kit's SG13_dev PCells. One cell of every lab whose devices the PCells make
has a student-style layout (labs/.../student_pcells.py): the lab's starter opened in KLayout, the kit's
nmos/pmos/nmosHV/pmosHV PCells placed in it and wired by hand, written independently of the reference
generator. All of them are drawn in one KLayout process and graded side by side by the real checker
(kit DRC batched); each must earn 100. Lab 2's layout draws its own frame and is graded in
test_grading.py (test_student_pcell_layout_earns_100)."""
import json
import os
import subprocess
from pathlib import Path

import pytest

from conftest import REPO, progress, timed
from forge import build, grading, schematic, starter
from forge.pcellfit import PCELL
from forge.tech import KIT

SCRIPT = "student_pcells.py"
ON_STARTER = [grading.Lab(f).name for f in build.lab_folders()
              if (f / SCRIPT).exists() and not grading.Lab(f).name.startswith("lab02")]
RUNNER = '''import json
for job in json.load(open(jobs_path)):
    scope = {"__name__": "__main__", "__file__": job["script"], "starter": job["starter"], "out": job["out"]}
    exec(compile(open(job["script"]).read(), job["script"], "exec"), scope)
'''


def lab_of(name):
    return grading.Lab(build.lab_folders([name])[0])


@pytest.fixture(scope="session")
def student_layouts(work):
    """Each cell's starter written, then every student script run in one KLayout process."""
    out = work / "student_pcells"
    out.mkdir(parents=True, exist_ok=True)
    jobs = {}
    for name in ON_STARTER:
        lab = lab_of(name)
        folder = out / name
        folder.mkdir(parents=True, exist_ok=True)
        jobs[name] = {"script": str(lab.folder / SCRIPT), "out": str(folder / f"{lab.cell}.gds"),
                      "starter": str(starter.write(lab, folder / f"{lab.cell}_starter.gds"))}
    (out / "jobs.json").write_text(json.dumps(list(jobs.values())))
    (out / "runner.py").write_text(RUNNER)
    env = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"))
    with timed("draw the student PCell layouts"):
        proc = subprocess.run(["klayout", "-zz", "-rd", f"jobs_path={out / 'jobs.json'}", "-r", str(out / "runner.py")],
                              capture_output=True, text=True, env=env)     # our scripts: no time limit
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    return {name: Path(job["out"]) for name, job in jobs.items()}


@pytest.fixture(scope="session")
def student_grades(student_layouts, grade_many):
    progress(f"grading {len(student_layouts)} student PCell layouts")
    with timed("grade the student PCell layouts"):
        return grade_many([(name, gds, lab_of(name).folder, None) for name, gds in student_layouts.items()],
                          name="student_pcells")


@pytest.mark.parametrize("name", ON_STARTER)
def test_student_pcell_layout_earns_100(student_layouts, student_grades, name):
    """Every device is a kit PCell (a sub-cell named as the PCell, or as KLayout's variant `pmos$1`), one
    PCell kind per device model of the hand netlist; the checker grades the layout 100."""
    import klayout.db as kdb
    lab = lab_of(name)
    ly = kdb.Layout()
    ly.read(str(student_layouts[name]))
    placed = {c.name.split("$")[0] for c in ly.each_cell() if c.cell_index() != ly.top_cell().cell_index()}
    wanted = {PCELL[d.model] for d in schematic.read_cdl(lab.netlist).devices}
    assert wanted <= placed, (wanted, placed)
    report = student_grades[name]
    assert report.grade == 100, report.reasons


def test_every_lab_whose_devices_the_pcells_make_has_a_student_layout():
    """A lab (the number before the name) whose devices are all the kit's nmos/pmos/nmosHV/pmosHV
    PCells has at least one cell with a student PCell layout, unless its lab sheet says which devices
    are drawn by hand and why (forge/handout.py: pcell_note)."""
    from forge import handout
    by_lab = {}
    for folder in build.lab_folders():
        lab = grading.Lab(folder)
        by_lab.setdefault(lab.name.split("_")[0], []).append(lab)
    missing = []
    for number, cells in by_lab.items():
        if any((lab.folder / SCRIPT).exists() for lab in cells):
            continue
        if all(any("draw by hand" in line for line in handout.pcell_note(lab)) for lab in cells):
            continue
        missing.append(number)
    assert not missing, f"labs without a student PCell layout and without a by-hand note: {missing}"
    assert (REPO / "labs" / "lab02_c2mos" / "fs_c2mos_n" / SCRIPT).exists()
