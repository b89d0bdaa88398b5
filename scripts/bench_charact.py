"""Characterisation cost, side by side in one run: the characteriser of an earlier commit against
today's, on the same extracted netlist, cell and corner, on the CPUs this process may use.

    .venv/bin/python scripts/bench_charact.py [--cell fs_tspc_nff] [--corner typ] [--old f5a7f0c]

Prints wall seconds, the ngspice processes' CPU seconds (the cost on a 2-core CI machine) and their
number for both. The earlier commit's forge/charact.py, sim.py
and tech.py are taken with `git show` into a temporary package; nothing of it is kept.
"""
import argparse
import importlib
import subprocess
import sys
import tempfile
import time
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from forge import grading, signoff  # noqa: E402


def load_old(commit, where: Path):
    pkg = where / "forge_old"
    pkg.mkdir()
    (pkg / "__init__.py").write_text("")
    for name in ("charact", "sim", "tech"):
        text = subprocess.run(["git", "show", f"{commit}:forge/{name}.py"], cwd=REPO, check=True,
                              capture_output=True, text=True).stdout
        (pkg / f"{name}.py").write_text(text.replace("REPO = Path(__file__).resolve().parent.parent",
                                                     f"REPO = Path({str(REPO)!r})"))
    sys.path.insert(0, str(where))
    return importlib.import_module("forge_old.charact"), importlib.import_module("forge_old.sim")


def counted(sim_module):
    """Count the ngspice processes a sim module starts."""
    count = [0]
    real = sim_module.subprocess.run

    def run(cmd, *a, **k):
        # `ngspice -b`, or the runner that drives ngspice's shared library (forge/ngrun.py)
        if cmd and (cmd[0] == "ngspice" or any(str(c).endswith("ngrun.py") for c in cmd)):
            count[0] += 1
        return real(cmd, *a, **k)
    sim_module.subprocess = type("sp", (), {"run": staticmethod(run), "TimeoutExpired": subprocess.TimeoutExpired})
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="fs_tspc_nff")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--old", default="f5a7f0c", help="the commit to compare with")
    args = parser.parse_args(argv)
    from forge import build, charact, sim
    lab = grading.Lab(grading.find_lab(args.cell))
    with tempfile.TemporaryDirectory(prefix="bench_charact_") as d:
        d = Path(d)
        gds = build.build_reference(lab, out=d / f"{lab.cell}.gds")
        pex = signoff.run_pex(gds, lab.netlist, lab.cell, d / "pex")
        old_charact, old_sim = load_old(args.old, d)
        rows = []
        for name, mod, smod in ((f"{args.old} (earlier)", old_charact, old_sim), ("today", charact, sim)):
            count = counted(smod)
            t0, c0 = time.time(), sim.child_cpu_seconds()
            data = mod.characterise(pex, lab.spec, args.corner, d / name.split()[0])
            rows.append((name, time.time() - t0, count[0], mod.liberty_text(lab.spec, data, 1.0),
                         sim.child_cpu_seconds() - c0))
    print(f"characterise {lab.cell} at {args.corner} ({len(lab.spec['arcs'])} arcs), "
          f"{len(__import__('os').sched_getaffinity(0))} CPUs:")
    for name, secs, n, _, cpu in rows:
        print(f"  {name:20s} {secs:7.1f} s wall  {cpu:7.1f} s CPU (ngspice)  {n:4d} ngspice processes")
    print(f"  today / earlier: wall {rows[1][1] / rows[0][1]:.2f} x, CPU {rows[1][4] / rows[0][4]:.2f} x, "
          f"processes {rows[0][2]} -> {rows[1][2]}")
    print(f"  largest difference between the two Liberty texts' numbers: {largest_difference(rows[0][3], rows[1][3])}")


def largest_difference(a, b):
    """The largest relative difference between the numbers of two Liberty texts of the same structure
    (values under 1e-3 in Liberty units, 1 ps / 1 fJ, compared absolutely)."""
    from forge import libcheck
    ta, tb = libcheck._tokens(a), libcheck._tokens(b)
    if len(ta) != len(tb):
        return "different structure"
    worst, where = 0.0, ""
    for k, (x, y) in enumerate(zip(ta, tb)):
        if x != y and libcheck.NUM.fullmatch(x) and libcheck.NUM.fullmatch(y):
            fx, fy = float(x), float(y)
            d = abs(fx - fy) / max(abs(fx), abs(fy)) if max(abs(fx), abs(fy)) > 1e-3 else 0.0
            if d > worst:
                worst, where = d, " ".join(ta[max(0, k - 8):k + 1])
    return f"{worst * 100:.2f} % (at ... {where})"


if __name__ == "__main__":
    main()
