#!/usr/bin/env python3
"""Write the seven bit slices of lab 7 (fs_bit0 .. fs_bit6), one folder each, from the counter element of
the thesis (section 3.5.4, appendix figure 7.1): cell.yaml, hand netlist (.cdl), Verilog model, stimulus,
checker.py, generator.py. The layouts come from one drawer, forge/dynamic.py:bit_slice (the toggle of lab 5
and the carry-lookahead stage of lab 6, in series). Run: .venv/bin/python labs/lab07_bit_slice/make_cells.py

Bit i of the 7-bit down-counter: the carry-lookahead stage takes the complements of bits 0 .. i-1 (A0 ..
A(i-1), on the tracks BN0 .. BN(i-1)) and evaluates while CLK is low; its output is the toggle's carry in,
which toggles the bit at the rising edge. Bit 0 has no stage: its carry in is tied high (a divide-by-two).
Sizes are the labs' own (labs/lab05_toggle/cell.yaml, labs/lab06_cla/make_cells.py).
"""
from pathlib import Path

import yaml

HERE = Path(__file__).resolve().parent
REPO = HERE.parent.parent
BITS = 7
TOGGLE = yaml.safe_load((REPO / "labs" / "lab05_toggle" / "cell.yaml").read_text())["sizing"]
CLA = yaml.safe_load((REPO / "labs" / "lab06_cla" / "fs_cla1" / "cell.yaml").read_text())["sizing"]
SLICE = yaml.safe_load((REPO / "data" / "slice.yaml").read_text())
WIDTH = SLICE["column"]["vdd_strap"] + 480          # the last column track (the VDD strap) + 0.48 um
TOGGLE_X = 480                                      # forge/dynamic.py BIT_TOGGLE_X: damage places shift by it


def inputs(i):
    return [f"A{j}" for j in range(i)]


def feedthrough(i):
    """The column's signals that pass bit i (data/slice.yaml, column order): the free clock buffer's CLKSTA
    and b7's preset on their way down, the higher bits' preset and clear on their way up."""
    return ["CLKSTA", "PRE_N7"] + [f"{kind}{j}" for j in range(i + 1, BITS) for kind in ("PRE_N", "CLR")]


def carry(i):
    return "&".join(inputs(i)) if i else "1"


def fmt(values):
    return "{" + ", ".join(f"{k}: {v}" for k, v in values.items()) + "}"


def state(clk, i, zero=None, pre_n=1, clr=0):
    """An input state of bit i: CLK, every carry input high but `zero`, PRE_N, CLR."""
    return {"CLK": clk, **{a: 0 if a == zero else 1 for a in inputs(i)}, "PRE_N": pre_n, "CLR": clr}


def arcs(i):
    """As lab 5's: one output edge each, reached through a sequence of input states (prime). The carry
    must come from a full clock cycle: the stage pre-discharges while CLK is high, then CO rises in the low
    phase with every input high; A0 is low before, so the programming ends with the carry low."""
    z = "A0" if i else None
    when = {k: v for k, v in state(0, i).items() if k != "CLK"}
    cycle = [state(1, i, z), state(1, i), state(0, i)] if i else []
    from_0 = [state(0, i, z, 1, 1), state(0, i, z)] + cycle      # cleared, then the carry rises
    from_1 = [state(0, i, z, 0, 0), state(0, i, z)] + cycle      # preset
    out = []
    for pin, edge, prime, note in (("B", "rise", from_0, "   # counts 0 -> 1"), ("B", "fall", from_1, "   # counts 1 -> 0"),
                                   ("BN", "fall", from_0, ""), ("BN", "rise", from_1, "")):
        out.append(f"  - {{from: CLK, to: {pin}, type: rising_edge, edge: {edge}, when: {fmt(when)},{note}\n"
                   f"     prime: [{', '.join(map(fmt, prime))}]}}")
    held = {k: v for k, v in state(0, i, z).items() if k not in ("PRE_N", "CLR")}    # CLK low, the carry low
    out.append(f"  - {{from: PRE_N, to: B, sense: negative_unate, edge: rise, when: {fmt({**held, 'CLR': 0})},   # preset\n"
               f"     prime: [{fmt(state(0, i, z, 1, 1))}, {fmt(state(0, i, z))}]}}")
    out.append(f"  - {{from: CLR, to: B, sense: negative_unate, edge: fall, when: {fmt({**held, 'PRE_N': 1})},   # clear\n"
               f"     prime: [{fmt(state(0, i, z, 0, 0))}, {fmt(state(0, i, z))}]}}")
    return "\n".join(out)


def damage(i):
    x = TOGGLE_X
    swap = "[A0, PRE_N]" if i else "[PRE_N, CLR]"
    return (f"  swap_inputs: {swap}\n"
            f"  contact_box: [{3170 + x}, 6050, {3330 + x}, 6210]     # the PRE_N pad's only contact (upper row)\n"
            f"  cut_node: [{3800 + x}, 1700, {4000 + x}, 1980]        # a 0.20 um gap in spon's lane-U wire "
            "(SP drain to the PN gate)\n")


def cell_yaml(i):
    ins = inputs(i)
    pins = "\n".join(f"  {a}: [input, BN{j}]" for j, a in enumerate(ins))
    what = (f"the carry-lookahead stage of bits 0-{i - 1}" if i > 1 else "the carry-lookahead stage of bit 0"
            if i else "no carry-lookahead stage (carry in tied high)")
    nxt = f"({carry(i)}&!IQ)|(!({carry(i)})&IQ)" if i else "!IQ"
    return f"""# Lab 7, bit {i}: the counter element of the 7-bit down-counter (thesis 3.5.4, appendix figure 7.1), written by
# make_cells.py. {'The carry-lookahead stage (lab 6: NAND precharge PP and SP, evaluated while CLK is low) takes' if i else 'Bit 0 is the toggle alone, its carry in tied to VDD (a divide-by-two).'}
# {f'the complements of bits 0..{i - 1} (A0..A{i - 1} on tracks BN0..BN{i - 1}) and feeds its CO to the toggle (lab 5) as CI, a' if i else 'The toggle (lab 5) flips B at every rising CLK edge; preset and clear program it, a'}
# net inside the slice. The toggle flips B at the rising CLK edge while the carry is high and keeps it while
# it is low; PRE_N low presets B, CLR high clears it (programming ends while CLK is low). BN = !B drives the
# higher bits' stages (the counter counts down). Devices of forge/dynamic.py:bit_slice, every pin on a Metal3
# bridge to its column track (data/slice.yaml); the column's other signals pass on plain tracks (feedthrough).
cell: fs_bit{i}
title: Counter bit slice, bit {i} ({what}, then the toggle)
bit: {i}
outline:
  width: {WIDTH}       # nm: the column's tracks up to the VDD strap at {WIDTH - 480} + 0.48 um
pins:
  CLK: [input, CLKB]
{pins + chr(10) if pins else ''}  PRE_N: [input, PRE_N{i}]
  CLR: [input, CLR{i}]
  B: [output, B{i}]
  BN: [output, BN{i}]
  VDD: [inout, rail]
  VSS: [inout, rail]
feedthrough: [{', '.join(feedthrough(i))}]
clock_pins: [CLK]
sizing:              # nm, L = 0.13 um: the toggle's (lab 5) and the stage's input PMOS wa (lab 6)
  {{wn: {TOGGLE['wn']}, wp: {TOGGLE['wp']}, dual: {TOGGLE['dual']}, preset: {TOGGLE['preset']}, clear: {TOGGLE['clear']}, inverter: {TOGGLE['inverter']}, wa: {CLA['wa']}}}
function: {{B: IQ, BN: IQN}}
ff: {{clocked_on: CLK, next_state: "{nxt}", preset: "!PRE_N", clear: CLR}}
arcs:                # one output edge each, reached through a sequence of input states (prime)
{arcs(i)}
damage:              # where the test suite damages copies of the reference
{damage(i)}"""


TOGGLE_DEVICES = """MN0 spon B VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP0 spop B VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MP1 spon CLK spop VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MP2 pno CLK VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MN1 pn1 CLK VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN2 pn2 {ci} pn1 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN3 pno spon pn2 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP3 B pno VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MN4 sn pno VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN5 sn2 {ci} sn VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN6 B CLK sn2 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN7 B spon sn VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP4 B spop VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP5 B PRE_N VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MN8 B CLR VSS VSS sg13_lv_nmos m=1 w=0.45u l=0.13u ng=1
MP6 BN B VDD VDD sg13_lv_pmos m=1 w=2.44u l=0.13u ng=2
MN9 BN B VSS VSS sg13_lv_nmos m=1 w=1.28u l=0.13u ng=2
"""


def cdl(i):
    ins = inputs(i)
    um = lambda nm: f"{nm / 1000:.2f}u"  # noqa: E731
    stage = ""
    if i:
        stage = (f"* Carry-lookahead stage (lab 6, thesis figure 3.10): NAND PP, PMOS CLK at VDD to x, the input PMOS\n"
                 f"* in parallel from x to nd ({um(CLA['wa'])}m each), NMOS CLK pre-discharges nd; SP: NMOS nd pulls ci to VSS,\n"
                 f"* PMOS nd and CLK in series pull it to VDD while CLK is low: ci = {' & '.join(ins)}.\n"
                 f"MPC0 x CLK VDD VDD sg13_lv_pmos m=1 w={um(CLA['wp'])} l=0.13u ng=1\n"
                 + "".join(f"MPA{j} nd A{j} x VDD sg13_lv_pmos m=1 w={um(CLA['wa'])} l=0.13u ng=1\n" for j in range(i))
                 + f"MNC0 nd CLK VSS VSS sg13_lv_nmos m=1 w={um(CLA['wn'])} l=0.13u ng=1\n"
                 f"MPC1 y1 nd VDD VDD sg13_lv_pmos m=1 w={um(CLA['wp'])} l=0.13u ng=1\n"
                 f"MPC2 ci CLK y1 VDD sg13_lv_pmos m=1 w={um(CLA['wp'])} l=0.13u ng=1\n"
                 f"MNC1 ci nd VSS VSS sg13_lv_nmos m=1 w={um(CLA['wn'])} l=0.13u ng=1\n")
    ci = "ci" if i else "VDD"
    return (f"* fs_bit{i}: bit {i} of the pulse counter's 7-bit down-counter (thesis 3.5.4, appendix figure 7.1), SG13G2 sizes.\n"
            f"* Written from the circuit description by make_cells.py, not extracted.\n"
            f".SUBCKT fs_bit{i} {' '.join(['CLK'] + ins)} PRE_N CLR B BN VDD VSS\n"
            f"*.PININFO {' '.join(a + ':I' for a in ['CLK'] + ins)} PRE_N:I CLR:I B:O BN:O VDD:B VSS:B\n"
            + stage
            + f"* Toggle (lab 5, thesis figures 3.11, 3.14, 3.16): SP, PN and SN with the carry transistors "
              f"(gate {ci}{', tied high' if not i else ''}),\n"
              f"* the dual-inverter locking loop, preset PMOS and clear NMOS, the output inverter BN = !B.\n"
            + TOGGLE_DEVICES.format(ci=ci) + ".ENDS\n")


def verilog(i):
    ins = inputs(i)
    ports = ", ".join(["CLK"] + ins + ["PRE_N", "CLR", "B", "BN"])
    sens = " or ".join(["CLK"] + ins + ["PRE_N", "CLR"])
    stage = (f"    if (CLK)                     // carry-lookahead stage: pre-discharge, CO held\n"
             f"      nd = 1'b0;\n"
             f"    else if (!({' & '.join(ins)}))\n"
             f"      nd = 1'b1;                  // one input low charges nd: it stays charged until CLK rises\n"
             f"    if (!CLK)\n"
             f"      ci = !nd;\n") if i else ""
    specify = ["    (posedge CLK => (B : A0)) = (0.0, 0.0);" if i else "    (CLK => B) = (0.0, 0.0);",
               "    (posedge CLK => (BN : A0)) = (0.0, 0.0);" if i else "    (CLK => BN) = (0.0, 0.0);",
               "    (PRE_N => B) = (0.0, 0.0);", "    (PRE_N => BN) = (0.0, 0.0);",
               "    (CLR => B) = (0.0, 0.0);", "    (CLR => BN) = (0.0, 0.0);"]
    specify += [f"    $setuphold(negedge CLK, posedge {a}, 0.0, 0.0);" for a in ins]
    specify += [f"    $setuphold(posedge CLK, negedge {a}, 0.0, 0.0);" for a in ins]
    return f"""// fs_bit{i}: bit {i} of the pulse counter's down-counter (thesis 3.5.4, appendix figure 7.1), written by make_cells.py.
// {'The carry-lookahead stage evaluates while CLK is low: ci = ' + ' & '.join(ins) + ', kept while CLK is high; an input' if i else 'The carry in is tied high: B toggles at every rising CLK edge (a divide-by-two).'}
// {'rising while CLK is low leaves ci low (nd stays charged). ' if i else ''}The toggle (lab 5) flips B at the rising CLK edge while ci is
// high and keeps it while ci is low; PRE_N low presets B, CLR high clears it (never both; programming ends
// while CLK is low). BN = !B, the down-counter's output to the higher bits. Delays come from the Liberty
// views through SDF, as in the kit's own models.
`timescale 1ns/10ps
`celldefine
module fs_bit{i} ({ports});
  input CLK, {', '.join(ins + ['PRE_N', 'CLR'])};
  output B, BN;
  reg bi, spon, pno{', nd, ci' if i else ''};
{'' if i else "  wire ci = 1'b1;" + chr(10)}
  always @({sens}) begin
{stage}    if (!CLK)                     // toggle: PN precharges, SN holds
      pno = 1'b1;
    else if (ci && spon)
      pno = 1'b0;
    if (pno === 1'b0)
      bi = 1'b1;
    else if (CLK && ci)
      bi = 1'b0;
    if (!PRE_N)
      bi = 1'b1;
    if (CLR)
      bi = 1'b0;
    if (bi)
      spon = 1'b0;
    else if (!CLK)
      spon = 1'b1;
  end

  assign B = bi;
  assign BN = !bi;

  specify
{chr(10).join(specify)}
  endspecify
endmodule
`endcelldefine
"""


def stimulus(i):
    """Counts down (every rising edge with the carry high), holds with the carry low (each input low alone,
    and an input rising while CLK is low), programs (preset, clear) while CLK is low. The carry inputs
    change while CLK is high, as the lower bits' BN do in the column."""
    ins = inputs(i)
    rows = []

    def add(clk, zero=None, pre_n=1, clr=0, note="", ones=()):
        vals = [clk] + [0 if a == zero and a not in ones else 1 for a in ins] + [pre_n, clr]
        rows.append((vals, note))
    if not i:
        add(0, clr=1, note="clear while CLK is low: B = 0")
        add(0, note="released")
        for k in range(3):
            add(1, note=f"the carry is tied high: B toggles at every rising edge ({1 - k % 2})")
            add(0)
        add(0, note="the clock stopped low: B kept")
        add(0)
        add(1, note="0")
        add(1, note="the clock stopped high: B kept")
        add(1)
        add(0)
        add(0, pre_n=0, note="preset while CLK is low: B = 1")
        add(0, note="released")
        add(1, note="0")
        add(0)
        add(1, note="1")
        add(0)
        add(0, clr=1, note="clear while CLK is low: B = 0")
        add(0, note="released")
        add(1, note="1")
        add(0)
    else:
        add(0, "A0", clr=1, note="A0 low while CLK is low (the carry 0); clear: B = 0")
        add(0, "A0", note="released")
        add(1, "A0", note="the carry low: B kept")
        add(1, note="A0 rises while CLK is high (the lower bits' BN change after a rising edge)")
        add(0, note="CLK low: every input high, the carry rises")
        for k in range(3):
            add(1, note=f"counts: B toggles at the rising edge ({1 - k % 2})")
            add(0)
        for a in ins:
            add(1, a, note=f"{a} falls while CLK is high")
            add(0, a, note=f"CLK low: {a} alone pulls nd up, the carry falls")
            add(1, a, note="the carry low: B kept")
            add(1, note="every input high again")
            add(0, note="the carry rises")
            add(1, note="counts")
        last = ins[-1]
        add(0, note="")
        add(1, last, note=f"{last} falls while CLK is high")
        add(0, last, note="the carry falls")
        add(0, note=f"{last} rises while CLK is low: nd stays charged, the carry stays low")
        add(1, note="B kept")
        add(0)
        add(0, pre_n=0, note="preset while CLK is low: B = 1")
        add(0, note="released")
        add(1, note="counts: 0")
        add(0)
        add(1, note="1")
        add(0)
        add(0, clr=1, note="clear while CLK is low: B = 0")
        add(0, note="released")
        add(1, note="counts: 1")
        add(0)
    names = ["CLK"] + ins + ["PRE_N", "CLR"]
    w = max(len(s) for s in names)
    lines = [" ".join(s.ljust(w) for s in names)]
    for vals, note in rows:
        lines.append(" ".join(str(v).ljust(w) for v in vals) + (f"   # {note}" if note else ""))
    head = (f"# Lab 7 bit-slice stimulus for fs_bit{i} (written by make_cells.py): one vector per 2 ns period (CLK is an\n"
            "# input: a vector is half a clock period); B and BN sampled at 90 % of each period. The carry inputs\n"
            "# change while CLK is high, as in the column; programming ends while CLK is low.\n")
    return head + "\n".join(lines) + "\n"


CHECKER = '''#!/usr/bin/env python3
"""Grade a student's GDS for lab 7, cell {cell} (counter bit slice, bit {i}): python checker.py STUDENT.gds [--json]."""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent.parent))

from forge.grading import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main(HERE))
'''

GENERATOR = '''"""Reference layout of {cell} (lab 7): the shared drawer forge/dynamic.py:bit_slice, one per bit position."""
from forge.dynamic import bit_slice as build  # noqa: F401
'''


def main():
    for i in range(BITS):
        cell = f"fs_bit{i}"
        d = HERE / cell
        (d / "tests" / "cases").mkdir(parents=True, exist_ok=True)
        (d / "cell.yaml").write_text(cell_yaml(i))
        (d / f"{cell}.cdl").write_text(cdl(i))
        (d / f"{cell}.v").write_text(verilog(i))
        (d / "tests" / "cases" / "stimulus.txt").write_text(stimulus(i))
        (d / "checker.py").write_text(CHECKER.format(cell=cell, i=i))
        (d / "generator.py").write_text(GENERATOR.format(cell=cell))
        print(d)


if __name__ == "__main__":
    main()
