#!/usr/bin/env python3
"""Delays of the bit slices after extraction (Magic, as the checker extracts) with the kit's models: the carry
inputs high (the stage's CO high in every low phase), the clock running at 4 ns, 20 fF on B and BN: 50 %-50 %
from the rising CLK edge to B and BN, both edges, at typ, slow and fast (forge/counter.py toggle_delays, the
lab 5 bench, one clock period later: the stage pre-discharges in the first high phase). Writes bench.txt.

  .venv/bin/python labs/lab07_bit_slice/bench.py
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from forge import build, counter, signoff  # noqa: E402
from forge.grading import Lab  # noqa: E402
from forge.tech import BUILD, CORNERS, cpus  # noqa: E402

PERIOD = 4e-9


def main():
    labs = [Lab(f) for f in build.lab_folders(["lab07"])]
    run = BUILD / "lab07_bench"
    pex = {}
    for lab in labs:
        gds = build.build_reference(lab, out=run / f"{lab.cell}.gds")
        pex[lab.cell] = signoff.run_magic_pex(gds, lab.cell, run / f"pex_{lab.cell}")

    def delays(lab, corner):
        carry = [p for p in lab.pins("input") if p.startswith("A")]
        return counter.toggle_delays(pex[lab.cell], lab.cell, corner, PERIOD, carry=carry, skip=1,
                                     workdir=run / f"d_{lab.cell}_{corner}")
    jobs = [(lab, c) for lab in labs for c in CORNERS]
    with ThreadPoolExecutor(cpus()) as pool:
        got = dict(zip([(lab.cell, c) for lab, c in jobs], pool.map(lambda j: delays(*j), jobs)))
    lines = ["# bench.py: the bit slices after extraction (Magic) with the kit's models; see the docstring", "",
             "## Delays from the rising CLK edge (carry inputs high, 4 ns clock, 20 fF on B and BN), ps",
             "| cell | width um | corner | B rise | B fall | BN rise | BN fall |", "|---|---|---|---|---|---|---|"]
    for lab in labs:
        for c in CORNERS:
            d = got[(lab.cell, c)]
            lines.append(f"| {lab.cell} | {lab.spec['outline']['width'] / 1000:.2f} | {c} | "
                         + " | ".join(f"{d[k] * 1e12:.0f}" for k in ("B_rise", "B_fall", "BN_rise", "BN_fall")) + " |")
    text = "\n".join(lines) + "\n"
    (HERE / "bench.txt").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
