"""Benchmark: grade N copies of a reference with grade-all (batched DRC, side by side) and one by one
(checker.py per file, the kit deck alone each time), in one run on the same CPUs; prints both.

    .venv/bin/python scripts/bench_gradeall.py [CELL] [--copies 30] [--jobs N]
Run under `taskset -c 0,1` for the 2-core figure.
"""
import argparse
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from forge import build, gradeall, grading  # noqa: E402
from forge.tech import cpus  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("cell", nargs="?", default="fs_c2mos_n")
    ap.add_argument("--copies", type=int, default=30)
    ap.add_argument("--jobs", type=int, default=cpus())
    args = ap.parse_args()
    lab = grading.Lab(grading.find_lab(args.cell))
    tmp = Path(tempfile.mkdtemp(prefix="bench_gradeall_"))
    try:
        ref = build.build_reference(lab, out=tmp / "ref" / f"{lab.cell}.gds")
        subs = tmp / "subs"
        subs.mkdir()
        for k in range(args.copies):
            shutil.copy(ref, subs / f"student{k:03d}.gds")
        t0 = time.time()
        res = gradeall.grade_folder(lab.folder, subs, tmp / "out", args.jobs, say=lambda s: None)
        batch = time.time() - t0
        assert all(r["grade"] == 100 for r in res.values()), "a copy of the reference did not earn 100"
        t0 = time.time()
        for f in sorted(subs.iterdir()):
            proc = subprocess.run([sys.executable, str(lab.folder / "checker.py"), str(f)],
                                  capture_output=True, text=True)
            assert "grade: 100/100" in proc.stdout, proc.stdout[-500:]
        single = time.time() - t0
        for name, secs in (("grade-all (batched DRC, side by side)", batch), ("checker.py one by one", single)):
            print(f"{name:40s} {secs:7.1f} s  {args.copies / (secs / 60 * args.jobs):6.2f} submissions "
                  f"per core-minute ({args.jobs} CPUs)")
        print(f"speed-up {single / batch:.1f} x")
    finally:
        shutil.rmtree(tmp, ignore_errors=True)


if __name__ == "__main__":
    main()
