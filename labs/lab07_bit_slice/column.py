#!/usr/bin/env python3
"""The 7-bit down-counter as one column: the bit slices b0 .. b6 stacked (b0 at the bottom) and joined by
abutment alone, no wire added: the clock on CLKB, each bit's BN on the track the higher bits' carry-lookahead
stages read, the VDD rails on the slices' VDD strap, the VSS rails shared.

The column is checked with the kit DRC and LVS (against fs_count7.cdl), extracted by Magic as the checker
extracts (klayout-pex with --kpex) and simulated with a running clock: the counter is programmed (preset and
clear held for two clock periods, released while CLK is low, as the thesis's static-to-dynamic block does,
2.2.3), then counts down; B0 .. B6 are read just before every rising edge and compared with the Verilog
model (fs_count7.v over the bit slices' models, Icarus) on the same waveform.

  python labs/lab07_bit_slice/column.py [--corners typ slow fast] [--period-ns 2] [--long] [--kpex]
  python labs/lab07_bit_slice/column.py --fmax      # highest clock frequency that counts, per corner

The default run programs 5 and counts to 0 and on through the wrap to 127 (every bit toggles, the full
borrow), then programs 65 and counts through 64 -> 63 (bit 6's six-input stage after bit 0's BN rose in the
same high phase). --long programs 127 and counts all the way down (typ). --fmax bisects the clock period on
the default sequence at each corner and writes fmax.txt.
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

import klayout.db as kdb  # noqa: E402

from forge import model, sim  # noqa: E402
from forge.grading import Lab  # noqa: E402
from forge.layout import FRAME, H, TRACKS, VDD_Y  # noqa: E402
from forge.tech import BUILD, CORNERS, LAYER, cpus  # noqa: E402

CELL = "fs_count7"
BITS = 7
NETLIST = HERE / f"{CELL}.cdl"
MODEL = HERE / f"{CELL}.v"
LABS = [Lab(HERE / f"fs_bit{i}") for i in range(BITS)]
WIDTH = LABS[0].spec["outline"]["width"]
PERIOD_S = 2e-9                      # the design clock of labs 5-7 (500 MHz)
EDGE_S = 30e-12
LOAD_F = 5e-15                       # on every B (a readout) and on BN6 (b7's stage in the full counter)
SAMPLE_BEFORE_S = 10e-12             # B read this long before each rising edge
STEPS_PER_PERIOD = 100               # the time step cap: 20 ps at the 2 ns clock, far from the limit
FMAX_STEPS_PER_PERIOD = 400          # near the limit: 100 moved it by up to 2 % (fast); 400 and 800 agree
PLAN = [(5, 7), (65, 3)]             # (programmed value, rising edges counted)
LONG_PLAN = [(127, 128)]
INPUTS = ["CLK"] + [f"PRE_N{i}" for i in range(BITS)] + [f"CLR{i}" for i in range(BITS)]
OUTPUTS = [f"B{i}" for i in range(BITS)]


def build_column(out: Path) -> Path:
    """Draw b0 .. b6 and stack them (no mirror: both edges are VSS rails); the slices' own pin labels go,
    the column's nets are named where their tracks are."""
    from forge.build import build_reference
    out.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(CELL)
    texts = {LAYER[n] for n in ("Metal1.text", "Metal2.text", "Metal3.text")}
    for i, lab in enumerate(LABS):
        gds = build_reference(lab, out=out / f"{lab.cell}.gds")
        src = kdb.Layout()
        src.read(str(gds))
        cell = ly.create_cell(lab.cell)
        cell.copy_tree(src.cell(lab.cell))
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            if (info.layer, info.datatype) in texts:
                cell.shapes(li).clear()
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(0, i * H)))
    top.flatten(True)

    def text(layer, s, x, y):
        top.shapes(ly.layer(*LAYER[layer])).insert(kdb.Text(s, kdb.Trans(x, y)))
    text("Metal2.text", "CLK", TRACKS["CLKB"], H // 2)
    for i in range(BITS):
        for net in (f"B{i}", f"BN{i}", f"PRE_N{i}", f"CLR{i}"):
            text("Metal2.text", net, TRACKS[net], i * H + H // 2)
    text("Metal1.text", "VDD", WIDTH // 2, VDD_Y)
    text("Metal1.text", "VSS", WIDTH // 2, 0)
    path = out / f"{CELL}.gds"
    ly.write(str(path))
    return path


# -- the waveform: programming phases, then counting ------------------------------------------------
def schedule(plan, period):
    """Times of one run: [(value, t_program, t_release)], sample times [(phase, t)] and the stop time.
    The clock starts low; rising edges at (k + 0.5) period. A phase starting at cycle k programs from the
    middle of its low phase for two periods (two high phases against a counting toggle), releases in the
    middle of cycle k + 2's low phase, and reads the count before each of the next edges + 1 rising edges."""
    phases, samples, k = [], [], 0
    for p, (value, edges) in enumerate(plan):
        t_prog, t_rel = (k + 0.25) * period, (k + 2.25) * period
        phases.append((value, t_prog, t_rel))
        for n in range(k + 2, k + 3 + edges):
            samples.append((p, (n + 0.5) * period - SAMPLE_BEFORE_S))
        k += 3 + edges
    return phases, samples, (k + 0.5) * period


def expected(plan):
    """The count sequence a down-counter gives: per phase value, value - 1, ... (modulo 128)."""
    return [[(v - n) % 2 ** BITS for n in range(edges + 1)] for v, edges in plan]


def program_levels(value):
    """{PRE_Ni: level while programming, CLRi: ...}: preset the ones, clear the zeros."""
    out = {}
    for i in range(BITS):
        one = value >> i & 1
        out[f"PRE_N{i}"], out[f"CLR{i}"] = (0, 0) if one else (1, 1)
    return out


def bench(pex: Path, corner: str, period: float, plan, workdir: Path, steps=STEPS_PER_PERIOD):
    """One transient of the extracted column. Returns the counts read (per phase, a list; None for a read
    with a bit between 20 % and 80 % of VDD)."""
    _, vdd, _ = CORNERS[corner]
    phases, samples, stop = schedule(plan, period)
    deck = [f"* {CELL} counting, {period * 1e9:.4g} ns clock", sim.header(corner), f".include {pex}",
            f"VSUP vdd_dut 0 {vdd}",
            f"VCLK clk 0 PULSE(0 {vdd} {period / 2:.5e} {EDGE_S} {EDGE_S} {period / 2 - EDGE_S:.5e} {period:.5e})"]
    for pin in INPUTS[1:]:
        idle = 1 if pin.startswith("PRE_N") else 0
        pts, level = [(0.0, idle)], idle
        for value, t_prog, t_rel in phases:
            on = program_levels(value)[pin]
            for t, v in ((t_prog, on), (t_rel, idle)):
                if v != level:
                    pts += [(t, level), (t + EDGE_S, v)]
                    level = v
        deck.append(f"V{pin} {pin.lower()} 0 PWL({' '.join(f'{t:.5e} {v * vdd:.4g}' for t, v in pts)})")
    deck.append(sim.instance(pex, CELL, {p: p.lower() for p in INPUTS + OUTPUTS + [f"BN{i}" for i in range(BITS)]}))
    deck += [f"C{o} {o.lower()} 0 {LOAD_F}" for o in OUTPUTS + ["BN6"]]
    deck.append(f".tran {period / steps:.3e} {stop:.5e}")
    for k, (_, t) in enumerate(samples):
        deck += [f".meas tran s{k}_b{i} FIND v(b{i}) AT={t:.5e}" for i in range(BITS)]
    deck.append(".end\n")
    res = sim.run_deck("\n".join(deck), workdir, name=f"count_{corner}")
    counts = [[] for _ in plan]
    for k, (p, _) in enumerate(samples):
        bits = [res.get(f"s{k}_b{i}") for i in range(BITS)]
        known = all(v is not None and (v > 0.8 * vdd or v < 0.2 * vdd) for v in bits)
        counts[p].append(sum(1 << i for i, v in enumerate(bits) if v > 0.8 * vdd) if known else None)
    return counts


def model_counts(plan, period):
    """The same waveform on the Verilog model (fs_count7.v over the bit slices' models) in Icarus."""
    phases, samples, stop = schedule(plan, period)
    ps = lambda t: round(t * 1e12)  # noqa: E731
    tb = ["`timescale 1ps/1ps", "module tb;", f"  reg {', '.join(INPUTS)};", f"  wire [{BITS - 1}:0] b, bn;",
          f"  {CELL} dut (.CLK(CLK), " + ", ".join(f".{p}({p})" for p in INPUTS[1:]) + ", "
          + ", ".join(f".B{i}(b[{i}]), .BN{i}(bn[{i}])" for i in range(BITS)) + ");",
          "  initial begin", "    CLK = 1'b0;"]
    tb += [f"    {p} = 1'b{1 if p.startswith('PRE_N') else 0};" for p in INPUTS[1:]]
    events = []                          # every edge at its own absolute time: no drift from a rounded period
    for k in range(round(stop / period) + 1):
        events += [(ps((k + 0.5) * period), ["CLK = 1'b1;"]), (ps((k + 1) * period), ["CLK = 1'b0;"])]
    for value, t_prog, t_rel in phases:
        events.append((ps(t_prog), [f"{p} = 1'b{v};" for p, v in program_levels(value).items()]))
        events.append((ps(t_rel), [f"{p} = 1'b{1 if p.startswith('PRE_N') else 0};" for p in INPUTS[1:]]))
    events += [(ps(t), [f'$display("S{p} %b", b);']) for p, t in samples]
    now = 0
    for t, stmts in sorted((e for e in events if e[0] <= ps(stop)), key=lambda e: e[0]):
        tb.append(f"    #{t - now} " + " ".join(stmts))
        now = t
    tb += ["    $finish;", "  end", "endmodule"]
    printed = model.icarus("\n".join(tb), [MODEL] + [lab.verilog for lab in LABS])
    counts = [[] for _ in plan]
    for line in printed.splitlines():
        if line.startswith("S"):
            p, word = line[1:].split()
            counts[int(p)].append(int(word, 2) if set(word) <= {"0", "1"} else None)
    return counts


def counts_ok(corner, pex, period, plan, workdir, steps=STEPS_PER_PERIOD):
    """(the extracted column's counts, the model's, equal and a down-count) at one period."""
    got = bench(pex, corner, period, plan, workdir, steps)
    want = model_counts(plan, period)
    return got, want, got == want == expected(plan)


def fmax(pex: Path, corner: str, workdir: Path, lo=0.4e-9, hi=PERIOD_S, resolution=5e-12, above=8):
    """The shortest clock period at which the column counts the default plan as the model does, and every
    period up to `above` resolution steps longer does too (near the limit a pass is not monotonic in the
    period: a late BN can still meet the next edge). Bisection, then that check; a failure found above
    restarts the bisection from it. Returns (period, the failing period just below it)."""
    runs = iter(range(10 ** 6))
    ok = lambda period: counts_ok(corner, pex, period, PLAN, workdir / f"r{next(runs)}",  # noqa: E731
                                  FMAX_STEPS_PER_PERIOD)[2]
    step = lambda t: round(t / resolution) * resolution  # noqa: E731
    if not ok(hi):
        raise RuntimeError(f"{corner}: the column does not count at {hi * 1e9} ns")
    if ok(lo):
        return lo, None
    top = hi
    while True:
        while hi - lo > resolution * 1.001:
            mid = step((hi + lo) / 2)
            mid = mid if lo < mid < hi else lo + resolution
            hi, lo = (mid, lo) if ok(mid) else (hi, mid)
        fails = [p for p in (step(hi + k * resolution) for k in range(1, above + 1)) if p < top and not ok(p)]
        if not fails:
            return hi, lo
        lo, hi = max(fails), top


def run(out: Path, corners, period=PERIOD_S, plan=PLAN, kpex=False, signoff=None):
    """Build, DRC, LVS, extract, simulate. Returns {"drc", "drc_rules", "lvs", "counts": {corner: (got, want)},
    "area_um2"}."""
    from forge import signoff as so
    signoff = signoff or so
    gds = build_column(out)
    with ThreadPoolExecutor(max(3, len(corners))) as pool:
        drc = pool.submit(signoff.run_drc, gds, CELL, out / "drc")
        lvs = pool.submit(signoff.run_lvs, gds, NETLIST, CELL, out / "lvs")
        pex = signoff.run_magic_pex(gds, CELL, out / "pex")
        kp = pool.submit(signoff.run_pex, gds, NETLIST, CELL, out / "kpex") if kpex else None
        sims = {c: pool.submit(bench, pex, c, period, plan, out / f"sim_{c}") for c in corners}
        want = model_counts(plan, period)
        result = {"drc": drc.result().errors, "drc_rules": drc.result().by_rule, "lvs": lvs.result().match,
                  "lvs_summary": lvs.result().summary, "lvs_findings": lvs.result().findings,
                  "counts": {c: (f.result(), want) for c, f in sims.items()}, "pex": pex,
                  "area_um2": WIDTH * BITS * H / 1e6, "expected": expected(plan)}
        if kp:
            kpex_net = kp.result()
            result["counts_kpex"] = {c: bench(kpex_net, c, period, plan, out / f"kpex_sim_{c}") for c in corners}
    return result


def show(counts):
    return " | ".join(" ".join("?" if c is None else str(c) for c in phase) for phase in counts)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="*", default=list(CORNERS))
    ap.add_argument("--period-ns", type=float, default=PERIOD_S * 1e9)
    ap.add_argument("--long", action="store_true", help="program 127 and count all the way down")
    ap.add_argument("--kpex", action="store_true", help="also simulate the klayout-pex 2.5D extraction")
    ap.add_argument("--fmax", action="store_true", help="bisect the clock period per corner, write fmax.txt")
    ap.add_argument("--out", default=str(BUILD / "lab07_bit_slice" / "column"))
    args = ap.parse_args(argv)
    out = Path(args.out).resolve()
    period = args.period_ns * 1e-9
    plan = LONG_PLAN if args.long else PLAN
    if args.fmax:
        return main_fmax(out, args.corners)
    r = run(out, args.corners, period, plan, args.kpex)
    print(f"{CELL}: {BITS} bit slices stacked, {WIDTH / 1000:.2f} x {BITS * H / 1000:.2f} um = {r['area_um2']:.1f} um2; "
          f"kit DRC {r['drc']} errors {r['drc_rules'] or ''}; LVS {r['lvs_summary']}")
    for line in r["lvs_findings"]:
        print("   ", line)
    ok = r["drc"] == 0 and r["lvs"]
    print(f"  expected      {show(r['expected'])}")
    for corner, (got, want) in r["counts"].items():
        good = got == want == r["expected"]
        ok &= good
        print(f"  {corner:4s} Magic   {show(got)}   {'counts as the model' if good else 'DIFFERS from the model ' + show(want)}")
    for corner, got in r.get("counts_kpex", {}).items():
        print(f"  {corner:4s} kpex    {show(got)}   {'counts as the model' if got == r['expected'] else 'DIFFERS'}")
    return 0 if ok else 1


def main_fmax(out: Path, corners):
    from forge import signoff
    gds = build_column(out)
    pex = signoff.run_magic_pex(gds, CELL, out / "pex")
    with ThreadPoolExecutor(min(len(corners), cpus())) as pool:
        found = dict(zip(corners, pool.map(lambda c: fmax(pex, c, out / f"fmax_{c}"), corners)))
    lines = ["# labs/lab07_bit_slice/column.py --fmax: the extracted column (Magic, as the checker extracts) counts",
             f"# the default sequence ({', '.join(f'program {v}, {e} edges' for v, e in PLAN)}) as the Verilog model",
             f"# does; the clock period bisected to 5 ps (time step at most 1/{FMAX_STEPS_PER_PERIOD} of it), every period up to",
             "# 40 ps longer checked too. 5 fF on every B and on BN6, 30 ps clock edges.",
             "| corner | shortest period that counts | highest clock | first period that fails |", "|---|---|---|---|"]
    for corner, (good, bad) in found.items():
        lines.append(f"| {corner} | {good * 1e12:.0f} ps | {1e-9 / good * 1e3:.0f} MHz | "
                     + (f"{bad * 1e12:.0f} ps |" if bad else "(none down to the search's floor) |"))
    text = "\n".join(lines) + "\n"
    print(text)
    (HERE / "fmax.txt").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
