#!/usr/bin/env python3
"""Write the six carry-lookahead cells of lab 6 (fs_cla1 .. fs_cla6), one folder each, from the circuit of
thesis figure 3.10: cell.yaml, hand netlist (.cdl), Verilog model, stimulus, checker.py, generator.py.
The layouts come from one drawer, forge/dynamic.py:cla. Run: .venv/bin/python labs/lab06_cla/make_cells.py

Sizing rule (thesis 6.1): every input PMOS of every cell has the width that makes the single-PMOS pull-up
of the first NAND (fs_cla1) as fast as its pre-discharge (rise = fall of nd, thesis 3.2), chosen after
extraction by size_wa.py and kept in WA_NM below; the wider NANDs copy it, so their worst case (all
inputs high but one) pulls a larger node through that one PMOS. bench.py measures each cell's margin.
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
WA_NM = 1220          # from size_wa.py (size_wa.txt): see the rule above
WN, WP = 640, 1220    # pre-discharge NMOS, clock PMOS and the SP (as the lab 3 P-block)
TRACKS = ["A0", "A1", "A2", "A3", "A4", "A5"]
TRACK_X = [13440, 13920, 14400, 14880, 15360, 15840]


def ones(n, **kw):
    return {**{f"A{i}": 1 for i in range(n)}, **kw}


def cell_yaml(n):
    ins = [f"A{i}" for i in range(n)]
    width = TRACK_X[n - 1] + 480
    a = " & ".join(ins)
    pins = "\n".join(f"  {p}: [input, {p}]" for p in ins)
    allone = ", ".join(f"{p}: 1" for p in ins)
    z0 = ", ".join(f"{p}: {0 if i == 0 else 1}" for i, p in enumerate(ins))

    def st(clk, zero=None):
        return "{" + f"CLK: {clk}, " + ", ".join(f"{p}: {0 if p == zero else 1}" for p in ins) + "}"
    arcs = [f"  - {{from: CLK, to: CO, type: falling_edge, edge: rise, when: {{{allone}}},   # opens on all ones: CO rises\n"
            f"     prime: [{st(0, 'A0')}, {st(1, 'A0')}, {st(1)}]}}",
            f"  - {{from: CLK, to: CO, type: falling_edge, edge: fall, when: {{{z0}}},   # opens on one zero: CO falls\n"
            f"     prime: [{st(1)}, {st(0)}, {st(1)}, {st(1, 'A0')}]}}"]
    for p in ins:      # transparent: an input falls while CLK is low, CO falls (a rising input is not passed)
        when = ", ".join(f"{q}: 1" for q in ins if q != p)
        arcs.append(f"  - {{from: {p}, to: CO, sense: positive_unate, edge: fall, when: {{CLK: 0{', ' + when if when else ''}}},\n"
                    f"     prime: [{st(1)}, {st(0)}]}}")
    return f"""# Lab 6, cell {n}: the carry-lookahead stage for {n} input{'s' if n > 1 else ''} (thesis 3.5.1, figure 3.10;
# 6.1), written by make_cells.py. A NAND precharge PP (NMOS CLK pre-discharges nd while CLK is high;
# PMOS CLK at VDD, then the input PMOS in parallel to nd) and an SP: CO = {a}, evaluated while CLK
# is low, kept while CLK is high; an input rising while CLK is low leaves CO low (locked).
# Lower row: the PP, the input pads below the PMOS in the empty NMOS band; upper row: the SP; Metal3
# bridges to the tracks (forge/dynamic.py:cla). CO is the next toggle's carry in: the CI track.
cell: fs_cla{n}
title: Carry-lookahead stage, {n} input{'s' if n > 1 else ''} (NAND precharge PP + SP)
outline:
  width: {width}       # nm: the last input's track at {TRACK_X[n - 1]} + 0.48 um
pins:
  CLK: [input, CLKB]
{pins}
  CO: [output, CI]
  VDD: [inout, rail]
  VSS: [inout, rail]
clock_pins: [CLK]
sizing:               # nm, L = 0.13 um; wa: every input PMOS (the first NAND's worst case, copied)
  wn: {WN}
  wp: {WP}
  wa: {WA_NM}
function: {{CO: IQ}}
latch: {{enable: "!CLK", data_in: "{'&'.join(ins)}"}}
arcs:                 # one output edge each, reached through a sequence of input states (prime)
""" + "\n".join(arcs) + f"""
dynamic:              # held nodes: CO while CLK is high, nd while CLK is low
  hold: {st(1)}
  states:
    - {{set: {st(0)}, level: 1}}                     # CO high, then CLK rises: CO held high
    - {{set: {st(0, 'A0')}, level: 0}}                    # CO low, then CLK rises: CO held low
damage:               # where the test suite damages copies of the reference
{damage(n)}"""



def damage(n):
    x0 = 1000 + 510                      # c0 of forge/dynamic.py:cla
    f0 = x0 + 510 + 255                  # the first input finger
    lines = [f"  contact_box: [{f0 - 80}, 720, {f0 + 80}, 880]       # A0's pad contact (below its PMOS)",
             f"  cut_node: [{1000 + 200}, 1700, {1000 + 400}, 1980]   # a 0.20 um gap in nd's lane-U wire",
             f"  wa_min: [{f0 - 110}, {3280 - WA_NM - 10}, {f0 + 110}, {3280 - 150}]   # Activ cut under A0's gate: 0.15 um left"]
    lines.insert(0, "  swap_inputs: [CLK, A0]")
    return "\n".join(lines) + "\n"


def cdl(n):
    ins = [f"A{i}" for i in range(n)]
    rows = [f"MPA{i} nd A{i} x VDD sg13_lv_pmos m=1 w={WA_NM / 1000:.2f}u l=0.13u ng=1" for i in range(n)]
    return f"""* fs_cla{n}: carry-lookahead stage of the pulse counter for {n} input{'s' if n > 1 else ''} (thesis 3.5.1, figure 3.10),
* SG13G2 sizes. Written from the circuit description by make_cells.py, not extracted.
* NAND PP: PMOS CLK at VDD to x, the input PMOS in parallel from x to nd (each {WA_NM / 1000:.2f} um: the first
* NAND's worst case copied, thesis 6.1); NMOS CLK pre-discharges nd. SP: NMOS nd pulls CO to VSS, PMOS nd
* (at VDD) and CLK (at CO) in series pull it to VDD.
.SUBCKT fs_cla{n} CLK {' '.join(ins)} CO VDD VSS
*.PININFO CLK:I {' '.join(p + ':I' for p in ins)} CO:O VDD:B VSS:B
MP0 x CLK VDD VDD sg13_lv_pmos m=1 w={WP / 1000:.2f}u l=0.13u ng=1
""" + "\n".join(rows) + f"""
MN0 nd CLK VSS VSS sg13_lv_nmos m=1 w={WN / 1000:.2f}u l=0.13u ng=1
MP1 y1 nd VDD VDD sg13_lv_pmos m=1 w={WP / 1000:.2f}u l=0.13u ng=1
MP2 CO CLK y1 VDD sg13_lv_pmos m=1 w={WP / 1000:.2f}u l=0.13u ng=1
MN1 CO nd VSS VSS sg13_lv_nmos m=1 w={WN / 1000:.2f}u l=0.13u ng=1
.ENDS
"""


def verilog(n):
    ins = [f"A{i}" for i in range(n)]
    a = " & ".join(ins)
    arcs = "\n".join(f"    ({p} => CO) = (0.0, 0.0);" for p in ins)
    sh = "\n".join(f"    $setuphold(posedge CLK, negedge {p}, 0.0, 0.0);" for p in ins)
    return f"""// fs_cla{n}: carry-lookahead stage (thesis 3.5.1, figure 3.10): NAND precharge PP then SP, CO = {a}.
// CLK high: nd pre-discharged, CO held. CLK low: an input low charges nd and CO falls; all inputs high
// leave nd low and CO rises; once charged, nd stays high until CLK rises, so an input rising while CLK
// is low leaves CO low (locked). Written by make_cells.py. Delays come from the Liberty views through SDF.
`timescale 1ns/10ps
`celldefine
module fs_cla{n} (CLK, {', '.join(ins)}, CO);
  input CLK, {', '.join(ins)};
  output CO;
  reg nd, CO;

  always @(CLK or {' or '.join(ins)}) begin
    if (CLK)
      nd = 1'b0;
    else if (!({a}))
      nd = 1'b1;
    if (!CLK)
      CO = !nd;
  end

  specify
    (negedge CLK => (CO : {ins[0]})) = (0.0, 0.0);
{arcs}
{sh}
  endspecify
endmodule
`endcelldefine
"""


def stimulus(n):
    ins = [f"A{i}" for i in range(n)]
    rows, notes = [], []

    def add(clk, zero=None, note=""):
        rows.append(([clk] + [0 if p == zero else 1 for p in ins], note))
    add(0, "A0", "A0 low while CLK is low: nd charged, CO = 0")
    add(1, "A0", "CLK high: nd pre-discharged, CO kept")
    add(1, None, "all inputs high while CLK is high")
    add(0, None, "CLK low: all ones, CO rises")
    for p in ins:
        add(1, None)
        add(1, p, f"{p} falls while CLK is high (the single-zero case)")
        add(0, p, f"CLK low: {p} alone pulls nd up through one PMOS, CO falls")
        add(1, p)
        add(1, None, "all ones again")
        add(0, None, "CO rises")
    last = ins[-1]
    add(0, last, f"{last} falls while CLK is low: CO falls")
    add(0, None, f"{last} rises while CLK is low: nd stays charged, CO locked low")
    add(1, None)
    add(0, None, "all ones: CO rises")
    head = ("# Lab 6 carry-lookahead stimulus (written by make_cells.py): one vector per 2 ns period (CLK is an\n"
            "# input: a vector is half a clock period); CO sampled at 90 % of each period; one input changes per\n"
            "# vector. Every single-zero case follows an all-ones evaluation, so CO must fall through one PMOS.\n")
    w = max(len(s) for s in ["CLK"] + ins)
    lines = [" ".join(s.ljust(w) for s in ["CLK"] + ins)]
    for vals, note in rows:
        text = " ".join(str(v).ljust(w) for v in vals)
        lines.append(text + (f"   # {note}" if note else ""))
    return head + "\n".join(lines) + "\n"


CHECKER = '''#!/usr/bin/env python3
"""Grade a student's GDS for lab 6, cell {cell} (carry-lookahead stage, {n} input{s}): python checker.py STUDENT.gds [--json]."""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent.parent))

from forge.grading import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main(HERE))
'''

GENERATOR = '''"""Reference layout of {cell} (lab 6): the shared drawer forge/dynamic.py:cla, one per input count."""
from forge.dynamic import cla as build  # noqa: F401
'''


def main():
    for n in range(1, 7):
        cell = f"fs_cla{n}"
        d = HERE / cell
        (d / "tests" / "cases").mkdir(parents=True, exist_ok=True)
        (d / "cell.yaml").write_text(cell_yaml(n))
        (d / f"{cell}.cdl").write_text(cdl(n))
        (d / f"{cell}.v").write_text(verilog(n))
        (d / "tests" / "cases" / "stimulus.txt").write_text(stimulus(n))
        (d / "checker.py").write_text(CHECKER.format(cell=cell, n=n, s="s" if n > 1 else ""))
        (d / "generator.py").write_text(GENERATOR.format(cell=cell))
        print(d)


if __name__ == "__main__":
    main()
