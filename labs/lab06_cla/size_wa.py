#!/usr/bin/env python3
"""Choose the input PMOS width of the carry-lookahead stages (thesis 6.1, rule in make_cells.py).

For each candidate width: draw fs_cla1 with it, extract it with Magic, and measure at the typical corner the NAND node
nd's 20-80 % rise (CLK falls with A0 low: the single input PMOS and the clock PMOS in series charge nd)
and its 80-20 % fall (CLK rises: the NMOS pre-discharges it). The rule takes the narrowest width whose
rise is no slower than the fall (thesis 3.2: max(tr, tf) counts), or the row's widest PMOS (1.22 um)
if none is. Writes size_wa.txt. Run: .venv/bin/python labs/lab06_cla/size_wa.py [W_nm ...]
"""
import copy
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from forge import counter, signoff, sim  # noqa: E402
from forge.build import build_reference  # noqa: E402
from forge.grading import Lab  # noqa: E402
from forge.tech import BUILD, CORNERS  # noqa: E402

PERIOD = 4e-9


def nd_edges(pex, corner="typ"):
    _, vdd, _ = CORNERS[corner]
    lo, hi = 0.2 * vdd, 0.8 * vdd
    nd = "xdut." + counter.gate_of(pex, "fs_cla1", "CO", "VSS", "sg13_lv_nmos")
    deck = "\n".join([
        "* nd edges", sim.header(corner), f".include {pex}", sim.supplies(pex, "fs_cla1", corner),
        f"VCLK clk 0 PULSE({vdd} 0 {PERIOD / 2:.4e} 30p 30p {PERIOD / 2 - 30e-12:.4e} {PERIOD:.4e})",
        "VA0 a0 0 0",
        sim.instance(pex, "fs_cla1", {"CLK": "clk", "A0": "a0", "CO": "co"}),
        "CCO co 0 5f",
        f".tran 2p {2 * PERIOD:.4e}",
        f".meas tran tr TRIG v({nd}) VAL={lo:.4g} RISE=1 TARG v({nd}) VAL={hi:.4g} RISE=1",
        f".meas tran tf TRIG v({nd}) VAL={hi:.4g} FALL=1 TARG v({nd}) VAL={lo:.4g} FALL=1",
        ".end", ""])
    r = sim.run_deck(deck)
    return r["tr"], r["tf"]


def main(widths):
    lab = Lab(HERE / "fs_cla1")
    rows = ["wa_nm  nd rise ps  nd fall ps  rise/fall"]
    chosen = None
    for wa in widths:
        spec = copy.deepcopy(lab.spec)
        spec["sizing"]["wa"] = wa
        run = BUILD / "size_wa" / f"wa{wa}"
        gds = build_reference(lab, spec, run / "fs_cla1.gds")
        pex = signoff.run_magic_pex(gds, "fs_cla1", run / "pex")
        tr, tf = nd_edges(pex)
        rows.append(f"{wa:5d}  {tr * 1e12:10.1f}  {tf * 1e12:10.1f}  {tr / tf:9.2f}")
        print(rows[-1], flush=True)
        if chosen is None and tr <= tf:
            chosen = wa
    chosen = chosen or max(widths)
    rows.append(f"chosen: {chosen} nm (narrowest with rise <= fall, else the widest tried)")
    head = ("# size_wa.py: fs_cla1's NAND node nd after extraction (Magic), typ 1.20 V 25 C, 5 fF on CO;\n"
            "# rise: CLK falls with A0 low (one input PMOS and the clock PMOS in series); fall: CLK rises\n")
    (HERE / "size_wa.txt").write_text(head + "\n".join(rows) + "\n")
    print(rows[-1])


if __name__ == "__main__":
    main([int(w) for w in sys.argv[1:]] or [640, 800, 900, 1000, 1100, 1220])   # below ~0.6 um the
    # contacts under the long lane-T wire do not fit (forge/layout.py LONG_T_CONT_TOP)
