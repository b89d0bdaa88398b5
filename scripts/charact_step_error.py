"""The characteriser's numerical error: one arc's points with the bench's transient settings against
the same points with a 1 ps step (the reference), side by side in one run.

    .venv/bin/python scripts/charact_step_error.py [--cell fs_c2mos_n] [--arc 1] [--corner typ]
        [--options ".options trtol=1 reltol=1e-4 rshunt=1e15 chgtol=1e-15"]

Runs the cell's reference layout through klayout-pex (as the landing check), 12 points (slews 0.0186,
0.174, 0.6408, 2.5074 ns x loads 1, 39, 300 fF), prints the worst relative error of each measured
figure and the CPU seconds of both ways. --options tries other transient options beside the bench's.
"""
import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from forge import build, charact, grading, signoff, sim  # noqa: E402

SLEWS_NS = [0.0186, 0.174, 0.6408, 2.5074]
LOADS_PF = [0.001, 0.039, 0.3]
FIGURES = ("d_a", "tr_a", "q_a", "d_b", "tr_b", "q_b")


def run_points(arc, points, workdir, options, step_s, tmax_s):
    """{k: fields} of the points, one deck per point (the reference runs them side by side)."""
    saved = charact.TRAN_OPTIONS, charact.TRAN_STEP_S, charact.TRAN_TMAX_S
    charact.TRAN_OPTIONS, charact.TRAN_STEP_S, charact.TRAN_TMAX_S = options, step_s, tmax_s
    try:
        decks = [arc.deck([p]) for p in points]
    finally:
        charact.TRAN_OPTIONS, charact.TRAN_STEP_S, charact.TRAN_TMAX_S = saved
    with ThreadPoolExecutor(len(decks)) as pool:
        outs = list(pool.map(lambda kd: sim.run_deck_text(kd[1], workdir / f"p{kd[0]}", "point"), enumerate(decks)))
    return {k: charact._points(out, 1, f"point {k}")[0] for k, out in enumerate(outs)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="fs_c2mos_n")
    parser.add_argument("--arc", type=int, default=0, help="index into cell.yaml arcs")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--options", action="append", default=[], help="other .options lines to try")
    args = parser.parse_args(argv)
    lab = grading.Lab(grading.find_lab(args.cell))
    spec = lab.spec
    with tempfile.TemporaryDirectory(prefix="step_error_") as d:
        d = Path(d)
        gds = build.build_reference(lab, out=d / f"{lab.cell}.gds")
        pex = signoff.run_pex(gds, lab.netlist, lab.cell, d / "pex")
        arc = charact._Arc(pex, lab.cell, spec, spec["arcs"][args.arc], args.corner)
        points = [(s, c, charact.SETTLE_S + charact.SETTLE_S_PER_PF * c) for s in SLEWS_NS for c in LOADS_PF]
        ways = [("1 ps step (reference)", charact.TRAN_OPTIONS, 1e-12, 1e-12),
                ("bench settings", charact.TRAN_OPTIONS, charact.TRAN_STEP_S, charact.TRAN_TMAX_S)]
        ways += [(o, o, charact.TRAN_STEP_S, charact.TRAN_TMAX_S) for o in args.options]
        results = []
        for k, (name, options, step, tmax) in enumerate(ways):
            c0 = sim.child_cpu_seconds()
            got = run_points(arc, points, d / f"way{k}", options, step, tmax)
            results.append((name, got, sim.child_cpu_seconds() - c0))
    ref = results[0][1]
    print(f"{lab.cell} arc {arc.inp}->{arc.out} ({arc.kind}) at {args.corner}: {len(points)} points "
          f"(slews {SLEWS_NS} ns x loads {LOADS_PF} pF)")
    for name, got, cpu in results:
        worst = {}
        for k, (s, c, _) in enumerate(points):
            for f in FIGURES:
                a, b = ref[k][f], got[k][f]
                if abs(a) > 1e-17 and a != charact.FAILED:
                    e = abs(b / a - 1)
                    if e > worst.get(f, (0,))[0]:
                        worst[f] = (e, s, c)
        text = ", ".join(f"{f} {e * 100:.2f} % ({s}/{c})" for f, (e, s, c) in worst.items())
        print(f"  {name:45s} {cpu:7.1f} s CPU   worst: {text}")


if __name__ == "__main__":
    main()
