"""The checker's logic bench, two ways side by side in one run: `.tran 2p STOP` (ngspice then caps
every step at 2 ps, through held phases too) against forge/sim.py's bench transient (50 ps largest
step, tight truncation control), on the same Magic netlist, stimulus and corner.

    .venv/bin/python scripts/bench_sim_step.py [--cells fs_clkbuf_pair fs_bit3 ...] [--corners typ slow fast]

Prints per cell and corner: seconds both ways, whether every sampled output is the same, and the
energy per run both ways. Each reference is drawn and extracted in a temporary folder.
"""
import argparse
import re
import sys
import tempfile
import time
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from forge import build, grading, model, signoff, sim  # noqa: E402
from forge.tech import pin_volts  # noqa: E402

FIXED_STEP = re.compile(r"^\.options trtol=1 reltol=1e-4\n\.tran (\S+) (\S+) 0 \S+$", re.M)


def run_both(pex, lab, corner, workdir):
    inputs, vectors = model.read_stimulus(lab.stimulus)
    outputs = lab.pins("output")
    levels = {p: pin_volts(lab.spec, p, corner) for p in list(inputs) + list(outputs)}
    real = sim.run_deck
    rows = {}
    for way in ("2 ps steps", "bench transient"):
        def deck_runner(deck, wd=None, name="deck", way=way):
            if way == "2 ps steps":        # the line as it was: `.tran 2p STOP`, no largest step
                deck = FIXED_STEP.sub(lambda m: f".tran 2p {m.group(2)}", deck)
            return real(deck, wd, name)
        sim.run_deck = deck_runner
        try:
            t = time.time()
            got, energy = sim.logic_sim(pex, lab.cell, inputs, outputs, vectors, corner, grading.PERIOD_S,
                                        workdir / way.replace(" ", "_"), levels, {})
            rows[way] = (time.time() - t, got, energy)
        finally:
            sim.run_deck = real
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", nargs="*", default=["fs_clkbuf_pair", "fs_bit3", "fs_ls_up"])
    parser.add_argument("--corners", nargs="*", default=["typ", "slow", "fast"])
    args = parser.parse_args(argv)
    totals = {"2 ps steps": 0.0, "bench transient": 0.0}
    with tempfile.TemporaryDirectory(prefix="bench_step_") as d:
        d = Path(d)
        for cell in args.cells:
            lab = grading.Lab(grading.find_lab(cell))
            gds = build.build_reference(lab, out=d / cell / f"{cell}.gds")
            pex = signoff.run_magic_pex(gds, cell, d / cell / "pex")
            for corner in args.corners:
                rows = run_both(pex, lab, corner, d / cell / corner)
                (ta, ga, ea), (tb, gb, eb) = rows["2 ps steps"], rows["bench transient"]
                totals["2 ps steps"] += ta
                totals["bench transient"] += tb
                print(f"{cell:16s} {corner:4s}  2 ps steps {ta:6.1f} s   bench transient {tb:6.1f} s  "
                      f"({ta / tb:4.1f} x)   samples {'same' if ga == gb else 'DIFFER'}   "
                      f"energy {ea * 1e15:8.1f} / {eb * 1e15:8.1f} fJ ({(eb / ea - 1) * 100:+.2f} %)", flush=True)
    a, b = totals["2 ps steps"], totals["bench transient"]
    print(f"total: 2 ps steps {a:.1f} s, bench transient {b:.1f} s ({a / b:.1f} x)")


if __name__ == "__main__":
    main()
