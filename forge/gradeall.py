"""Grade a folder of student submissions for one cell: one GDS per student, file name = student id.

    python -m forge.gradeall LAB DIR [--out OUT] [--slurm]

Side by side on the allowed CPUs: every readable layout is admitted by the checker, their kit DRC
runs in a few batched runs (a layout with shapes outside its outline's window gets a kit run of its
own), then each submission is graded by the same code as checker.py (with its DRC result handed
in). Writes OUT/grades.csv (student, grade, points per stage, first reason) and
OUT/reports/<student>.json and .txt; prints a line per finished submission.

--slurm writes OUT/grade-all.slurm instead: a Slurm job array with one task per submission, each
running the lab's checker.py on one file, and a last step merging the per-student JSON into
grades.csv (`python -m forge.gradeall LAB DIR --merge OUT`). Submit it with `sbatch`.
"""
import argparse
import csv
import json
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from .grading import Lab, Report, admit, find_lab, grade
from .tech import REPO, cpus


def submissions(folder: Path):
    """Every regular file in the folder is one student's submission (unreadable ones get 0)."""
    return sorted(p for p in folder.iterdir() if p.is_file() and not p.name.startswith("."))


def write_reports(out: Path, results):
    """results: {student: report dict}. grades.csv plus one report per student."""
    (out / "reports").mkdir(parents=True, exist_ok=True)
    stages = list(dict.fromkeys(s["name"] for rep in results.values() for s in rep["stages"] if s["max"]))
    with open(out / "grades.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["student", "grade"] + stages + ["first reason"])
        for student, rep in sorted(results.items()):
            pts = {s["name"]: s["points"] for s in rep["stages"]}
            lost = [f"{s['name']}: {s['reason']}" for s in rep["stages"] if s["points"] < s["max"]
                    or s["name"] in ("input", "internal")]
            w.writerow([student, rep["grade"]] + [pts.get(s, 0) for s in stages] + [lost[0] if lost else ""])
    for student, rep in results.items():
        (out / "reports" / f"{student}.json").write_text(json.dumps(rep, indent=1))
        lines = [f"{rep['lab']} / {rep['cell']}: {student}"]
        lines += [f"  {s['name']:9s} {s['points']:3d}/{s['max']:<3d} {s['reason']}" for s in rep["stages"]]
        lines.append(f"grade: {rep['grade']}/100")
        (out / "reports" / f"{student}.txt").write_text("\n".join(lines) + "\n")


def grade_folder(lab, folder: Path, out: Path, jobs=None, say=print):
    """Grade every submission in `folder`; returns {student: report dict}."""
    from . import drcbatch
    jobs = jobs or cpus()
    lab = Lab(lab)
    files = submissions(folder)
    scratch = Path(tempfile.mkdtemp(prefix="forge_gradeall_"))
    try:
        admitted = {}
        for k, f in enumerate(files):
            d = scratch / f"s{k:04d}"
            d.mkdir()
            canon, _ = admit(f, lab, d)      # refused files are graded (to 0, with the reason) below
            if canon:
                admitted[f] = canon.path
        drc = {}
        if admitted:
            say(f"{len(files)} submissions, {len(admitted)} readable: kit DRC in batched runs")
            try:
                drc = dict(zip(admitted, drcbatch.run_drc_many(list(admitted.values()), scratch / "drc", jobs,
                                                               labs=lab)))
            except RuntimeError as exc:    # a layout the batch cannot place: each runs the kit deck alone
                say(f"batched DRC not usable ({str(exc)[:120]}); DRC per submission")
        results, t0 = {}, time.time()
        with ThreadPoolExecutor(jobs) as pool:
            futs = {pool.submit(grade, f, lab.folder, drc=drc.get(f)): f for f in files}
            for k, fut in enumerate(as_completed(futs), 1):
                f = futs[fut]
                rep: Report = fut.result()
                results[f.stem] = rep.as_dict()
                lost = [s for s in rep.stages if s.points < s.max or s.name in ("input", "internal")]
                say(f"[{k}/{len(files)}] {f.stem}: {rep.grade}/100  ({time.time() - t0:.0f} s)"
                    + (f"  {lost[0].name}: {lost[0].reason[:100]}" if lost else ""))
        write_reports(out, results)
        return results
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def slurm_script(lab, folder: Path, out: Path) -> Path:
    """A Slurm job array over the folder: one task per submission, then a merge step."""
    files = submissions(folder)
    out.mkdir(parents=True, exist_ok=True)
    (out / "submissions.txt").write_text("".join(f"{f}\n" for f in files))
    py = REPO / ".venv" / "bin" / "python"
    checker = lab.folder / "checker.py"
    text = f"""#!/bin/bash
# Grade {len(files)} submissions for {lab.name} as a Slurm job array (made by forge/gradeall.py).
#   sbatch {out}/grade-all.slurm
# then, when the array has finished:
#   {py} -m forge.gradeall {lab.name} {folder} --merge {out}
#SBATCH --job-name=grade-{lab.cell}
#SBATCH --array=1-{len(files)}
#SBATCH --cpus-per-task=2
#SBATCH --time=00:20:00
#SBATCH --output={out}/slurm-%A_%a.log
set -euo pipefail
f=$(sed -n "${{SLURM_ARRAY_TASK_ID}}p" {out}/submissions.txt)
student=$(basename "${{f%.*}}")
mkdir -p {out}/reports
cd {REPO}
{py} {checker} "$f" --json > "{out}/reports/$student.json"
"""
    path = out / "grade-all.slurm"
    path.write_text(text)
    return path


def merge(out: Path):
    """grades.csv from the per-student JSON reports a Slurm array wrote."""
    results = {p.stem: json.loads(p.read_text()) for p in sorted((out / "reports").glob("*.json"))}
    write_reports(out, results)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("lab", help="lab or cell: lab01, lab02_c2mos/fs_c2mos_n, fs_c2mos_n")
    parser.add_argument("dir", help="folder of submissions, one file per student (file name = student id)")
    parser.add_argument("--out", help="where grades.csv and reports/ go (default DIR/../<DIR name>-grades)")
    parser.add_argument("--slurm", action="store_true", help="write a Slurm job-array script instead of grading")
    parser.add_argument("--merge", metavar="OUT", help="merge a Slurm run's reports into OUT/grades.csv")
    parser.add_argument("--jobs", type=int, help="submissions side by side (default: the allowed CPUs)")
    args = parser.parse_args(argv)
    try:
        lab = Lab(find_lab(args.lab))
    except LookupError as exc:
        print(exc, file=sys.stderr)
        return 2
    folder = Path(args.dir).resolve()
    if not folder.is_dir():
        print(f"no such folder: {folder}", file=sys.stderr)
        return 2
    if args.merge:
        res = merge(Path(args.merge).resolve())
        print(f"merged {len(res)} reports into {Path(args.merge).resolve() / 'grades.csv'}")
        return 0
    out = Path(args.out).resolve() if args.out else folder.parent / f"{folder.name}-grades"
    if args.slurm:
        print(f"wrote {slurm_script(lab, folder, out)}")
        return 0
    t0 = time.time()
    res = grade_folder(lab.folder, folder, out, args.jobs)
    secs = time.time() - t0
    print(f"graded {len(res)} submissions in {secs:.0f} s on {args.jobs or cpus()} CPUs "
          f"({len(res) / max(secs / 60 * (args.jobs or cpus()), 1e-9):.2f} per core-minute); {out / 'grades.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
