#!/usr/bin/env python3
"""Functional benches of the six carry-lookahead stages after extraction (Magic), beyond the checker:

- delay: every input high, CLK falling to CO rising, 20 fF on CO, at typ, slow and fast;
- truth: every input vector with at most one zero, and all zeros, one clock period each with all ones
  between, at typ, slow and fast with the design clock of labs 5 and 6 (2 ns, 500 MHz): CO must be 1
  exactly for all ones, sampled at 90 % of each low phase;
- single zero: the worst case (thesis 6.1): after an all-ones period (CO high), input k alone low pulls
  nd up through its one PMOS; the time from CLK falling to CO below 10 % of VDD, per input, at typ,
  slow and fast; the margin is half the clock period less the worst of them;
- the same worst case with input A0's PMOS shrunk to the minimum width (cell.yaml damage: wa_min) in
  fs_cla1 and fs_cla6.
Writes bench.txt. Run: .venv/bin/python labs/lab06_cla/bench.py
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from forge import counter, damage, signoff  # noqa: E402
from forge.build import build_reference  # noqa: E402
from forge.grading import Lab  # noqa: E402
from forge.tech import BUILD, cpus  # noqa: E402

PERIOD = 2e-9
CORNERS = ("typ", "slow", "fast")


def main():
    run = BUILD / "lab06_bench"
    cells = {}
    for n in range(1, 7):
        lab = Lab(HERE / f"fs_cla{n}")
        gds = build_reference(lab, out=run / lab.cell / f"{lab.cell}.gds")
        cells[(n, "reference")] = (lab, gds)
        if n in (1, 6):
            dmg = damage.narrow_device(gds, run / lab.cell / "wa_min.gds", lab.spec["damage"]["wa_min"])
            cells[(n, "A0 PMOS 0.15 um")] = (lab, dmg)
    pex = {k: signoff.run_magic_pex(g, lab.cell, run / lab.cell / ("pex" if k[1] == "reference" else "pex_min"))
           for k, (lab, g) in cells.items()}
    jobs = [("sz", k, c) for k in cells for c in CORNERS] + \
           [("delay", k, c) for k in cells if k[1] == "reference" for c in CORNERS] + \
           [("truth", k, c) for k in cells if k[1] == "reference" for c in CORNERS]

    def one(job):
        kind, (n, variant), corner = job
        lab = cells[(n, variant)][0]
        wd = run / lab.cell / f"{kind}_{variant[:3]}_{corner}"
        if kind == "sz":
            return job, counter.cla_single_zero(pex[(n, variant)], lab.cell, n, corner, PERIOD, workdir=wd)
        if kind == "delay":
            return job, counter.cla_delay(pex[(n, variant)], lab.cell, n, corner, workdir=wd)
        return job, counter.cla_truth(pex[(n, variant)], lab.cell, n, corner, PERIOD, workdir=wd)
    with ThreadPoolExecutor(cpus()) as pool:
        results = dict(pool.map(one, jobs))
    half = PERIOD / 2
    rows = ["# bench.py: the carry-lookahead stages after extraction (Magic) with the kit's models; see the docstring",
            "", f"## Truth table at the design clock ({1 / PERIOD / 1e6:.0f} MHz): CO = 1 only for all ones",
            "| cell | vectors | typ | slow | fast |", "|---|---|---|---|---|"]
    for n in range(1, 7):
        verdicts = []
        for c in CORNERS:
            tab = results[("truth", (n, "reference"), c)]
            bad = [pat for pat, got, want in tab if got != want]
            verdicts.append("all right" if not bad else f"{len(bad)} wrong, first {bad[0]}")
        rows.append(f"| fs_cla{n} | {len(tab)} | " + " | ".join(verdicts) + " |")
    rows += ["", "## Delay: every input high, CLK falling to CO rising (50 % - 50 %, 20 fF on CO), ps",
             "| cell | typ | slow | fast |", "|---|---|---|---|"]
    for n in range(1, 7):
        rows.append(f"| fs_cla{n} | " + " | ".join(f"{results[('delay', (n, 'reference'), c)] * 1e12:.0f}"
                                                  for c in CORNERS) + " |")
    rows += ["", "## Worst case: one input low after an all-ones period (CLK falling to CO below 10 % of VDD)",
             f"Margin: half the {PERIOD * 1e9:.0f} ns design clock period ({half * 1e12:.0f} ps) less the slowest input;"
             " f max: the clock whose half period equals that time.",
             "| cell | input PMOS | typ ps | slow ps | fast ps | margin at slow ps | f max at slow GHz |",
             "|---|---|---|---|---|---|---|"]
    for (n, variant) in cells:
        worst = {}
        for c in CORNERS:
            r = dict(results[("sz", (n, variant), c)])
            r.pop("all_ones")
            ts = list(r.values())
            worst[c] = None if any(t is None for t in ts) else max(ts)
        wa = cells[(n, variant)][0].spec["sizing"]["wa"] / 1000
        label = f"{wa:.2f} um each" if variant == "reference" else variant
        fmt = lambda t: f"{t * 1e12:.0f}" if t else f"> {half * 1e12:.0f}"   # noqa: E731
        s = worst["slow"]
        rows.append(f"| fs_cla{n} | {label} | {fmt(worst['typ'])} | {fmt(s)} | {fmt(worst['fast'])} | "
                    f"{(half - s) * 1e12:.0f} | {1 / (2 * s) / 1e9:.2f} |" if s else
                    f"| fs_cla{n} | {label} | {fmt(worst['typ'])} | {fmt(s)} | {fmt(worst['fast'])} | negative | - |")
    (HERE / "bench.txt").write_text("\n".join(rows) + "\n")
    print("\n".join(rows))


if __name__ == "__main__":
    main()
