#!/usr/bin/env python3
"""Functional benches of the toggle after extraction (Magic), beyond the checker's short stimulus:

- hold: CI low for 1000 cycles of a 100 MHz clock at slow (1.08 V, 125 C), bit 0 and bit 1, on the
  reference and on its damaged copy without the dual inverter (cell.yaml damage: dual_removed);
- delays: CI high, the rising CLK edge to B and BN, both edges, at typ, slow and fast;
- divide: CI high, B flips on every rising edge, at typ, slow and fast, 2 ns clock (the design clock of
  labs 5 and 6, 500 MHz), 20 fF on B and BN;
- program: preset and clear against the locking loop with CI low, the clock running, stopped low or
  stopped high, at typ, slow and fast (20 fF on B and BN); and with CI high and the clock running (the
  counter's bit 0, its carry in tied high), released while CLK is low.
Writes bench.txt. Run: .venv/bin/python labs/lab05_toggle/bench.py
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

DESIGN_PERIOD = 2e-9
HOLD_PERIOD, HOLD_CYCLES = 10e-9, 1000


def main():
    lab = Lab(HERE)
    run = BUILD / "lab05_bench"
    ref = build_reference(lab, out=run / f"{lab.cell}.gds")
    nodual = damage.remove_in_box(ref, run / "dual_removed.gds", "Via1", lab.spec["damage"]["dual_removed"])
    pex = {"reference": signoff.run_magic_pex(ref, lab.cell, run / "pex_ref"),
           "without dual inverter": signoff.run_magic_pex(nodual, lab.cell, run / "pex_nodual")}
    jobs = []
    for name, net in pex.items():
        for level in (0, 1):
            jobs.append(("hold", name, level, lambda n=net, lv=level, w=f"h{name[:3]}{level}":
                         counter.toggle_hold(n, lab.cell, "slow", lv, HOLD_CYCLES, HOLD_PERIOD, workdir=run / w)))
    for corner in ("typ", "slow", "fast"):
        jobs.append(("delay", corner, None, lambda c=corner: counter.toggle_delays(pex["reference"], lab.cell, c,
                                                                                 workdir=run / f"t{c}")))
        jobs.append(("divide", corner, None, lambda c=corner: counter.divides(pex["reference"], lab.cell, c,
                                                                              DESIGN_PERIOD, workdir=run / f"d{c}")))
        for level in (1, 0):
            jobs.append(("program_ci", corner, level, lambda c=corner, lv=level: counter.toggle_program_ci_high(
                pex["reference"], lab.cell, c, lv, DESIGN_PERIOD, workdir=run / f"pci{c}{lv}")))
            for clock in ("run", "lo", "hi"):
                jobs.append(("program", corner, (level, clock),
                             lambda c=corner, lv=level, ck=clock: counter.toggle_program(
                                 pex["reference"], lab.cell, c, lv, ck, workdir=run / f"p{c}{lv}{ck}")))
    with ThreadPoolExecutor(cpus()) as pool:
        results = list(pool.map(lambda j: (j[:3], j[3]()), jobs))
    rows = ["# bench.py: the toggle after extraction (Magic) with the kit's models; see the docstring",
            "", f"## Hold with CI low: {HOLD_CYCLES} cycles of a {1 / HOLD_PERIOD / 1e6:.0f} MHz clock, slow 1.08 V 125 C, 1 fF on B and BN",
            "| layout | bit | kept for | |", "|---|---|---|---|"]
    for (kind, name, level), r in results:
        if kind == "hold":
            n, secs = r
            verdict = "whole bench" if n >= HOLD_CYCLES else "lost"
            rows.append(f"| {name} | {level} | {n} cycles, {secs * 1e6:.2f} us | {verdict} |")
    rows += ["", "## Delays from the rising CLK edge (CI high, 20 fF on B and BN), ps",
             "| corner | B rise | B fall | BN rise | BN fall |", "|---|---|---|---|---|"]
    for (kind, name, _), r in results:
        if kind == "delay":
            rows.append(f"| {name} | " + " | ".join(f"{r[k] * 1e12:.0f}" for k in ("B_rise", "B_fall", "BN_rise", "BN_fall"))
                        + " |")
    rows += ["", f"## Divide by two with CI high ({1 / DESIGN_PERIOD / 1e6:.0f} MHz clock, 20 fF on B and BN)",
             "| corner | B flips on every rising edge |", "|---|---|"]
    rows += [f"| {name} | {'yes' if r else 'NO'} |" for (kind, name, _), r in results if kind == "divide"]
    rows += ["", "## Programming against the locking loop (CI low, 20 fF on B and BN): edge to B at 80 % / 20 %",
             "| corner | preset, clock running | stopped low | stopped high | clear, clock running | stopped low | stopped high |",
             "|---|---|---|---|---|---|---|"]
    prog = {(name, lc): r for (kind, name, lc), r in results if kind == "program"}
    for corner in ("typ", "slow", "fast"):
        cells = [f"{prog[(corner, (lv, ck))] * 1e12:.0f} ps" if prog[(corner, (lv, ck))] else "never"
                 for lv in (1, 0) for ck in ("run", "lo", "hi")]
        rows.append(f"| {corner} | " + " | ".join(cells) + " |")
    rows += ["", "## Programming while counting (CI high, the clock running at 500 MHz: the counter's bit 0)",
             "Preset or clear held for two clock periods from the opposite state, released while CLK is low;",
             "B just before the next rising edge:", "| corner | after preset | after clear |", "|---|---|---|"]
    pci = {(name, lv): r for (kind, name, lv), r in results if kind == "program_ci"}
    for corner in ("typ", "slow", "fast"):
        rows.append(f"| {corner} | {pci[(corner, 1)]:.3f} V | {pci[(corner, 0)]:.3f} V |")
    (HERE / "bench.txt").write_text("\n".join(rows) + "\n")
    print("\n".join(rows))


if __name__ == "__main__":
    main()
