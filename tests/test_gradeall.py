"""grade-all: a folder of submissions (good, damaged, unreadable) graded side by side into grades.csv;
--slurm writes a job array over the same folder."""
import csv
import shutil
import subprocess
import sys

from conftest import REPO, timed
from forge import damage


def test_grade_all_folder_of_good_damaged_and_unreadable(references, labs, tmp_path):
    lab = labs[0]
    subs = tmp_path / "submissions"
    subs.mkdir()
    shutil.copy(references[lab.name], subs / "s001.gds")
    damage.spacing_cut(references[lab.name], subs / "s002.gds")
    (subs / "s003.gds").write_text("not a layout\n")
    (subs / "s004.gds").write_bytes(references[lab.name].read_bytes()[:400])
    out = tmp_path / "grades"
    with timed("grade-all (4 submissions)", fixed=True):
        proc = subprocess.run([sys.executable, "-m", "forge.gradeall", lab.name, str(subs), "--out", str(out)],
                              cwd=REPO, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr[-2000:]
    assert proc.stdout.count("/100") == 4              # a progress line per submission
    rows = {r["student"]: r for r in csv.DictReader(open(out / "grades.csv"))}
    assert rows["s001"]["grade"] == "100" and rows["s001"]["first reason"] == ""
    assert rows["s002"]["drc"] == "0" and "M1.b" in rows["s002"]["first reason"]
    assert rows["s002"]["lvs"] != "0"
    assert rows["s003"]["grade"] == "0" and "not a GDSII stream" in rows["s003"]["first reason"]
    assert rows["s004"]["grade"] == "0" and "cannot be read" in rows["s004"]["first reason"]
    assert all((out / "reports" / f"s00{k}.txt").exists() for k in range(1, 5))


def test_grade_all_slurm_writes_a_job_array(labs, tmp_path):
    subs = tmp_path / "subs"
    subs.mkdir()
    for k in range(3):
        (subs / f"st{k}.gds").write_bytes(b"")
    out = tmp_path / "out"
    proc = subprocess.run([sys.executable, "-m", "forge.gradeall", labs[0].cell, str(subs), "--out", str(out),
                           "--slurm"], cwd=REPO, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    script = (out / "grade-all.slurm").read_text()
    assert "#SBATCH --array=1-3" in script and "checker.py" in script and "--merge" in script
    assert subprocess.run(["bash", "-n", str(out / "grade-all.slurm")]).returncode == 0
    assert len((out / "submissions.txt").read_text().split()) == 3


def test_unknown_or_ambiguous_lab_gets_one_line_with_valid_names(tmp_path):
    for name in ("lab99", "lab0"):
        proc = subprocess.run([sys.executable, "-m", "forge.gradeall", name, str(tmp_path)], cwd=REPO,
                              capture_output=True, text=True)
        assert proc.returncode == 2 and "valid names" in proc.stderr and len(proc.stderr.splitlines()) == 1
