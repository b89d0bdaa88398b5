"""What a student is handed: `make handouts` writes every cell's folder with all its files, and the
starter layout grades without a traceback: the outline passes except what the student must add,
LVS and simulation fail because the devices are missing."""
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from forge import build, grading, handout, starter
from forge.tech import CORNERS, REPO

LABS = [grading.Lab(f) for f in build.lab_folders()]
IDS = [lab.name for lab in LABS]
GRADED = ("lab01", "lab09")      # full checker runs on a thin-oxide and the VDDH starter (CI budget)


@pytest.fixture(scope="module")
def handouts(tmp_path_factory):
    root = tmp_path_factory.mktemp("handout")
    proc = subprocess.run(["make", "-s", "handouts", f"HANDOUT_OUT={root}", f"PY={sys.executable}"],
                          cwd=REPO, capture_output=True, text=True)     # our make target: no time limit
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    return root


@pytest.mark.parametrize("lab", LABS, ids=IDS)
def test_every_file_is_there(handouts, lab):
    folder = handout.folder_of(lab, handouts)
    for name in handout.files(lab):
        assert (folder / name).is_file() and (folder / name).stat().st_size > 0, name
    text = (folder / "lab_sheet.md").read_text()
    for must in (f"![schematic]({lab.cell}.svg)", f"labs/{lab.name}/checker.py", f"| lvs | {lab.points['lvs']} |",
                 "## Devices: kit PCells or by hand", f"{lab.spec['outline']['width'] / 1000:.2f} x 7.56 um"):
        assert must in text, must
    for pin, (_, track) in lab.spec["pins"].items():
        assert f"| {pin} |" in text
    assert len(text.splitlines()) < 80, "the lab sheet is one page"
    assert (folder / f"{lab.cell}.svg").read_text().startswith("<svg")


@pytest.mark.parametrize("lab", LABS, ids=IDS)
def test_starter_outline_passes_but_for_what_the_student_adds(handouts, lab):
    gds = handout.folder_of(lab, handouts) / f"{lab.cell}_starter.gds"
    problems = grading.check_outline(gds, lab)
    if starter.has_vddh(lab.spec):
        assert problems == ["no NWell (Activ in NWell) tap contacts under the VDD rail at y=3.78 um"], problems
    else:
        assert problems == [], problems


def test_starter_is_graded_by_the_checker(handouts):
    """The lab's own checker.py on the starter: no traceback, outline as above, LVS and both
    simulations 0 with reasons that show the devices are missing."""
    labs = [lab for lab in LABS if lab.name.startswith(GRADED)]
    assert len(labs) == len(GRADED)

    def run(lab):
        gds = handout.folder_of(lab, handouts) / f"{lab.cell}_starter.gds"
        proc = subprocess.run([sys.executable, str(lab.folder / "checker.py"), str(gds), "--json"],
                              capture_output=True, text=True)     # the checker's bounds are counts
        return lab, proc

    with ThreadPoolExecutor(len(labs)) as pool:
        for lab, proc in pool.map(run, labs):
            assert proc.returncode == 0 and "Traceback" not in proc.stderr, proc.stderr[-2000:]
            result = json.loads(proc.stdout)
            stages = {s["name"]: s for s in result["stages"]}
            assert "internal" not in stages and not any("traceback" in r for r in result["reasons"]), result
            assert stages["outline"]["points"] == (0 if starter.has_vddh(lab.spec) else lab.points["outline"]), \
                stages["outline"]
            assert stages["lvs"]["points"] == 0 and any(r.startswith("lvs:") and "(the layout has no devices)" in r
                                                        for r in result["reasons"]), result["reasons"]
            for corner in CORNERS:
                assert stages[f"sim_{corner}"]["points"] == 0, stages[f"sim_{corner}"]
                assert "has no transistors: draw the" in stages[f"sim_{corner}"]["reason"], stages[f"sim_{corner}"]


def test_lab_sheet_names_the_thesis_sections_it_cites(tmp_path):
    """The thesis is found by its title in the reference index; a sheet citing it names each section's
    title (lab 5: 3.5.2 Toggle), and without the index the handout stops naming where it looked."""
    lab = next(lab for lab in LABS if lab.name.startswith("lab05"))
    text = handout.sheet(lab)
    sections = handout.thesis_sections()
    assert handout.thesis_refs(lab) == ["3.5.2", "2.2.2", "6.1"]
    for ref in handout.thesis_refs(lab):
        assert f"{ref} {sections[ref]}" in text, (ref, text)
    assert "3.5.2 Toggle" in text and handout.THESIS_TITLE in text
    with pytest.raises(FileNotFoundError) as err:
        handout.thesis_path([tmp_path])
    assert str(tmp_path / "INDEX.md") in str(err.value) and handout.THESIS_TITLE in str(err.value)
