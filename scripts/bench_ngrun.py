"""ngspice two ways side by side in one run: `ngspice -b deck.sp` against forge/ngrun.py (the shared
library, counting accepted time points), on the same decks in the same folders, interleaved.

    .venv/bin/python scripts/bench_ngrun.py [--cells fs_c2mos_n fs_tspc_nff fs_bit6] [--repeat 3]

The decks are the ones forge writes for each cell's Magic netlist: the checker's logic bench at three
corners (plain, .meas), the objective's decks where the cell has one, one characterisation arc table
and the pin capacitance / leakage deck (.control: alterparam, reset, echo, quit), a setup bisection
where the cell has a constraint (.control while loop). Each deck runs `--repeat` times each way, the
order alternating. Prints per deck the least CPU seconds (user + system of the child) of its runs both
ways (the least: other processes on shared cores only ever add) and their ratio, whether every measured
value is the same, and the accepted time points per run; then the sums per deck kind and over all.
"""
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from forge import build, charact, grading, model, ngrun, objectives, signoff, sim, spec  # noqa: E402
from forge.tech import NGSPICE_DIR, pin_volts  # noqa: E402


def decks_of(lab, pex, work):
    """{(kind, name): deck text} as forge writes them (their runs are not timed here)."""
    got = {}
    real = sim.run_deck_text

    def grab(deck, workdir=None, name="deck", kind="?"):
        got[(kind, name)] = deck
        return real(deck, workdir, name)

    def as_kind(kind):
        sim.run_deck_text = lambda deck, workdir=None, name="deck": grab(deck, workdir, name, kind)
    try:
        inputs, vectors = model.read_stimulus(lab.stimulus)
        outputs = lab.pins("output")
        as_kind("logic (.meas)")
        for corner in ("typ", "slow", "fast"):
            sim.logic_sim(pex, lab.cell, inputs, outputs, vectors, corner, grading.PERIOD_S, work / f"logic_{corner}",
                          {p: pin_volts(lab.spec, p, corner) for p in list(inputs) + list(outputs)})
        if lab.spec.get("objectives"):
            as_kind("objective")
            objectives.measure_all(lab, pex, work / "objective")
        as_kind("arc table (.control)")
        arc = lab.spec["arcs"][0]
        charact.run_arc_table(pex, lab.cell, lab.spec, arc, "typ", charact.arc_slews(lab.spec, arc)[:4],
                              charact.LOADS_PF[:4], work / "arc")
        as_kind("pin caps, leakage (.control)")
        charact.run_static(pex, lab.cell, lab.spec, "typ", work / "static")
        if lab.spec.get("constraints"):
            as_kind("setup bisection (.control while)")
            con = lab.spec["constraints"][0]
            charact.run_constraint(pex, lab.cell, lab.spec, con, "typ", charact.CONSTRAINT_SLEWS_NS[0],
                                   charact.CONSTRAINT_SLEWS_NS[0], work / "con")
    finally:
        sim.run_deck_text = real
    return got


def child_cpu_run(cmd, cwd, env):
    before = sim.child_cpu_seconds()
    proc = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True)
    return sim.child_cpu_seconds() - before, proc


def measured(text, deck):
    """Every value a deck measures or echoes, in order (ngspice -b's own rusage lines left out)."""
    names = {w.split()[2].lower() for w in deck.splitlines() if w.strip().lower().startswith((".meas", "meas "))
             and len(w.split()) > 2}
    vals = [ln for ln in text.splitlines() if ln.startswith(("POINT ", "BOUND ", "LEAK ", "CAP ", "TLOST "))]
    return vals + [f"{k}={v}" for k, v in sim.MEAS_RE.findall(text) if k.lower() in names]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", nargs="*", default=["fs_c2mos_n", "fs_tspc_nff", "fs_bit6"])
    parser.add_argument("--repeat", type=int, default=5)
    args = parser.parse_args(argv)
    limit = str(spec.limits()["tran_points"])
    env = dict(os.environ, PDK="ihp-sg13g2")
    init = (NGSPICE_DIR / ".spiceinit").read_text() + "\nset num_threads=1\n"
    totals, rows = {}, []
    with tempfile.TemporaryDirectory(prefix="bench_ngrun_") as d:
        d = Path(d)
        for cell in args.cells:
            lab = grading.Lab(grading.find_lab(cell))
            gds = build.build_reference(lab, out=d / cell / f"{cell}.gds")
            pex = signoff.run_magic_pex(gds, cell, d / cell / "pex")
            for k, ((kind, name), deck) in enumerate(decks_of(lab, pex, d / cell / "made").items()):
                run = d / cell / f"run{k}"
                run.mkdir(parents=True)
                (run / ".spiceinit").write_text(init)
                (run / "deck.sp").write_text(sim.limited(deck))
                ways = {"ngspice -b": ["ngspice", "-b", "deck.sp"],
                        "forge.ngrun": [sys.executable, "-I", "-S", ngrun.__file__, "deck.sp", "--max-points", limit]}
                cpu, out = {w: [] for w in ways}, {}
                for r in range(args.repeat):
                    for way in (list(ways) if r % 2 == 0 else list(ways)[::-1]):
                        secs, proc = child_cpu_run(ways[way], run, env)
                        cpu[way].append(secs)
                        out[way] = proc
                cpu = {w: min(v) for w, v in cpu.items()}
                same = measured(out["ngspice -b"].stdout, deck) == measured(out["forge.ngrun"].stdout, deck)
                points = sim.accepted_points(out["forge.ngrun"].stderr)
                t = totals.setdefault(kind, {w: 0.0 for w in ways} | {"runs": 0})
                for way in ways:
                    t[way] += cpu[way]
                t["runs"] += 1
                rows.append((cell, kind, name, cpu["ngspice -b"], cpu["forge.ngrun"], same, points))
                print(f"{cell:14s} {name:40s} ngspice -b {rows[-1][3]:7.3f} s  forge.ngrun {rows[-1][4]:7.3f} s  "
                      f"({rows[-1][4] / rows[-1][3]:5.3f} x)  values {'same' if same else 'DIFFER'}  "
                      f"{points} points", flush=True)
    print(f"\nper deck kind, CPU seconds (the least of {args.repeat} runs, summed over the decks), both ways:")
    for kind, t in totals.items():
        a, b = t["ngspice -b"], t["forge.ngrun"]
        print(f"  {kind:34s} {t['runs']:3d} decks  ngspice -b {a:7.3f} s  forge.ngrun {b:7.3f} s  ({b / a:5.3f} x)")
    a, b = sum(r[3] for r in rows), sum(r[4] for r in rows)
    print(f"all {len(rows)} decks: ngspice -b {a:.2f} s, forge.ngrun {b:.2f} s ({b / a:.3f} x); values "
          f"{'the same in every deck' if all(r[5] for r in rows) else 'DIFFER in ' + str(sum(not r[5] for r in rows))}")


if __name__ == "__main__":
    main()
