#!/usr/bin/env python3
"""Re-check the thesis's programming and locking-loop sizes for SG13G2 after extraction (thesis 6.1:
preset and clear 3x the minimum width, the dual inverter 2x; minimum width here 0.15 um).

For each variant (preset PMOS, clear NMOS and dual-inverter widths): draw the toggle, extract it with
Magic, and at the slow corner (1.08 V, 125 C, 20 fF on B and BN) measure the time preset and clear take
to set the bit against the locking loop, with the clock stopped low (the dual inverter alone holds the
bit: the hardest case), and the bit-0 hold over 1000 cycles of a 100 MHz clock with CI low.
Writes size_program.txt. Run: .venv/bin/python labs/lab05_toggle/size_program.py
"""
import copy
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from forge import counter, signoff  # noqa: E402
from forge.build import build_reference  # noqa: E402
from forge.grading import Lab  # noqa: E402
from forge.tech import BUILD, cpus  # noqa: E402

VARIANTS = [  # (preset, clear, dual) in nm; preset/clear below 0.30 um would need dog-bone room the
    # upper row does not have (a one-minimum preset never wins, schematic: see size_program.txt note)
    (300, 300, 300), (450, 450, 300), (600, 450, 300), (800, 450, 300), (600, 300, 300),
    (600, 450, 150), (600, 450, 450)]


def draw(variant):
    """The variant's layout (in this thread: the layout library is not thread-safe)."""
    lab = Lab(HERE)
    pre, clr, dual = variant
    spec = copy.deepcopy(lab.spec)
    spec["sizing"].update(preset=pre, clear=clr, dual=dual)
    run = BUILD / "size_program" / f"p{pre}_c{clr}_d{dual}"
    return build_reference(lab, spec, run / f"{lab.cell}.gds")


def measure(variant, gds):
    lab = Lab(HERE)
    run = gds.parent
    pex = signoff.run_magic_pex(gds, lab.cell, run / "pex")
    t_pre = counter.toggle_program(pex, lab.cell, "slow", 1, clock="lo", workdir=run / "pre")
    t_clr = counter.toggle_program(pex, lab.cell, "slow", 0, clock="lo", workdir=run / "clr")
    held, _ = counter.toggle_hold(pex, lab.cell, "slow", 0, 1000, 10e-9, workdir=run / "hold")
    return variant, t_pre, t_clr, held


def main():
    fmt = lambda t: f"{t * 1e12:9.0f}" if t else "    never"   # noqa: E731
    rows = ["preset nm  clear nm  dual nm  preset ps  clear ps  bit-0 hold (cycles of 1000)"]
    layouts = [draw(v) for v in VARIANTS]
    with ThreadPoolExecutor(min(cpus(), len(VARIANTS))) as pool:
        for (pre, clr, dual), t_pre, t_clr, held in pool.map(measure, VARIANTS, layouts):
            rows.append(f"{pre:9d}  {clr:8d}  {dual:7d}  {fmt(t_pre)}  {fmt(t_clr)}  {held:5d}")
            print(rows[-1], flush=True)
    head = ("# size_program.py: extracted (Magic), slow 1.08 V 125 C, 20 fF on B and BN, CI low; programming\n"
            "# time from the PRE_N/CLR edge to B at 80 %/20 % of VDD with the clock stopped low ('never': the\n"
            "# locking loop wins within 16 ns); hold: clock at 100 MHz, bit 0 (the weaker level).\n"
            "# Below 0.30 um a device needs a dog bone the upper row has no room for; on the hand netlist\n"
            "# (no extraction) a 0.15 um preset never pulls B above 0.2 V against the 0.30 um loop at slow.\n")
    (HERE / "size_program.txt").write_text(head + "\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
