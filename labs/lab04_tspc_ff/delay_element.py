#!/usr/bin/env python3
"""The thesis's delay element (appendix 7.3, figures 7.7-7.10; section 6.1): six P-flip-flops in series,
built as a column of stacked fs_tspc_pff slices that join through their Metal2 tracks alone.

Stage k takes D on one of the chain tracks DLA, DLB, DLC and drives QN on the next (data/slice.yaml), so
three variants of the P-flip-flop (one generator, forge/dynamic.py:flip_flop) make the column; the only
wire added is a Metal2 strap tying the six VDD rails together, as the block's power grid would.
The column is checked with the kit DRC and LVS (against fs_delay6.cdl), extracted with klayout-pex and
simulated: each flip-flop inverts and takes D at the rising edge, so the column's Q follows D at the
sixth rising clock edge, except a D that rises while CLK is low: the first stage's ppo has already been
charged in that low phase, so it waits one edge more (the half period the thesis says a load arriving
at a low clock loses).

  python labs/lab04_tspc_ff/delay_element.py [--corners typ slow fast] [--out DIR]
"""
import argparse
import copy
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

import klayout.db as kdb  # noqa: E402

from forge import sim  # noqa: E402
from forge.grading import cell_spec  # noqa: E402
from forge.layout import FRAME, H, TRACKS, VDD_Y, write_gds  # noqa: E402
from forge.tech import BUILD, CORNERS, LAYER, RUN_LVS, TOOLS_PYTHON  # noqa: E402

CELL = "fs_delay6"
STAGES = 6
CHAIN = ("DLA", "DLB", "DLC")
WIDTH = 9120                  # the P-flip-flop's 7.68 um and the three chain tracks
VDD_STRAP_X = 1200            # clear of every Metal2 of the flip-flop (which has none left of CLK)
NETLIST = HERE / f"{CELL}.cdl"
PERIOD_S = 2e-9               # clock period of the bench (50 % duty)
EDGE_S = 50e-12


def stage_spec(base, k):
    """Stage k (0..5): D on CHAIN[k % 3], QN on CHAIN[(k + 1) % 3]."""
    spec = copy.deepcopy(base)
    a, b = CHAIN[k % 3], CHAIN[(k + 1) % 3]
    spec["cell"] = f"fs_tspc_pff_{a.lower()}_{b.lower()}"
    spec["outline"]["width"] = WIDTH
    spec["pins"]["D"] = ["input", a]
    spec["pins"]["QN"] = ["output", b]
    return spec


def build_column(out: Path) -> Path:
    """Draw the three stage variants and stack six of them (no mirror: both edges are VSS rails)."""
    from forge.dynamic import flip_flop
    base = cell_spec(HERE / "fs_tspc_pff")
    variants = {}
    for k in range(3):
        spec = stage_spec(base, k)
        variants[k] = write_gds(flip_flop(spec), spec["cell"], out / f"{spec['cell']}.gds"), spec["cell"]
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(CELL)
    texts = {LAYER[n] for n in ("Metal1.text", "Metal2.text", "Metal3.text")}
    for k in range(STAGES):
        gds, name = variants[k % 3]
        src = kdb.Layout()
        src.read(str(gds))
        cell = ly.cell(name) or ly.create_cell(name)
        if cell.is_empty():
            cell.copy_tree(src.cell(name))
            for li in ly.layer_indexes():       # the stage's own pin labels: the column names its nets
                info = ly.get_info(li)
                if (info.layer, info.datatype) in texts:
                    cell.shapes(li).clear()
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(0, k * H)))
    top.flatten(True)

    def box(layer, x1, y1, x2, y2):
        top.shapes(ly.layer(*LAYER[layer])).insert(kdb.Box(x1, y1, x2, y2))

    def text(layer, s, x, y):
        top.shapes(ly.layer(*LAYER[layer])).insert(kdb.Text(s, kdb.Trans(x, y)))

    vdd = [VDD_Y + k * H for k in range(STAGES)]
    box("Metal2", VDD_STRAP_X - 100, vdd[0] - 145, VDD_STRAP_X + 100, vdd[-1] + 145)
    for y in vdd:
        box("Via1", VDD_STRAP_X - 95, y - 95, VDD_STRAP_X + 95, y + 95)
    text("Metal2.text", "CLK", TRACKS["CLK"], H // 2)
    text("Metal2.text", "D", TRACKS[CHAIN[0]], H // 2)
    text("Metal2.text", "Q", TRACKS[CHAIN[STAGES % 3]], (STAGES - 1) * H + H // 2)
    text("Metal1.text", "VDD", WIDTH // 2, VDD_Y)
    text("Metal1.text", "VSS", WIDTH // 2, 0)
    path = out / f"{CELL}.gds"
    ly.write(str(path))
    return path


def run_lvs(gds: Path, run_dir: Path):
    """Kit LVS against the hand netlist; it exits 0 on a mismatch, so the log decides."""
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [TOOLS_PYTHON, str(RUN_LVS), f"--layout={gds}", f"--netlist={NETLIST}", f"--topcell={CELL}",
           f"--run_dir={run_dir}", "--run_mode=deep"]
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=run_dir)
    (run_dir / "lvs.log").write_text(proc.stdout + proc.stderr)
    return "Comparison mode: PASS (netlists match)" in proc.stdout + proc.stderr


def changes():
    """(time, new level, clock phase) of each D change: a rise and a fall in each phase, 8 periods apart
    (the column needs 6.5), each in the middle of its phase, after 8 periods with D low that set every
    stage. CLK rises at k * PERIOD_S + PERIOD_S / 2."""
    p = PERIOD_S
    return [(10.75 * p, 1, "high"), (18.25 * p, 0, "low"), (26.25 * p, 1, "low"), (34.75 * p, 0, "high")]


def bench(pex: Path, corner: str, workdir: Path):
    """One transient: CLK square wave, D stepping as changes(), Q loaded with 1 fF. Returns per change:
    (new level, phase, rising clock edges from the change to Q's 50 % crossing, delay in clock periods)."""
    _, vdd, _ = CORNERS[corner]
    p = PERIOD_S
    evs = changes()
    pts, level = ["0 0"], 0
    for t, v, _ in evs:
        pts.append(f"{t:.4e} {level * vdd} {t + EDGE_S:.4e} {v * vdd}")
        level = v
    stop = evs[-1][0] + 8 * p
    deck = [f"* {CELL} latency", sim.header(corner), f".include {pex}", f"VSUP vdd_dut 0 {vdd}",
            f"VCLK clk 0 PULSE(0 {vdd} {p / 2:.4e} {EDGE_S} {EDGE_S} {p / 2 - EDGE_S:.4e} {p:.4e})",
            f"VD d 0 PWL({' '.join(pts)})",
            sim.instance(pex, CELL, {"CLK": "clk", "D": "d", "Q": "q"}), "CL q 0 1f",
            sim.tran(5e-12, stop)]
    for k, (t, v, _) in enumerate(evs):
        deck.append(f".meas tran tq{k} WHEN v(q)={vdd / 2} {'RISE' if v else 'FALL'}=1 TD={t:.4e}")
    deck.append(".end\n")
    r = sim.run_deck("\n".join(deck), workdir, name=f"delay6_{corner}")
    out = []
    for k, (t, v, phase) in enumerate(evs):
        tq = r.get(f"tq{k}")
        nxt = evs[k + 1][0] if k + 1 < len(evs) else stop
        if tq is None or tq > nxt:
            out.append((v, phase, None, None))
            continue
        edges = sum(1 for n in range(int(stop / p) + 1) if t < n * p + p / 2 < tq)
        out.append((v, phase, edges, (tq - t) / p))
    return out


EXPECTED_EDGES = {(1, "high"): 6, (0, "high"): 6, (0, "low"): 6, (1, "low"): 7}


def main(argv=None):
    from forge import signoff
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="*", default=list(CORNERS))
    ap.add_argument("--out", default=str(BUILD / "lab04_tspc_ff" / "delay6"))
    args = ap.parse_args(argv)
    out = Path(args.out).resolve()
    result = run(out, args.corners, signoff)
    print(f"{CELL}: {STAGES} x fs_tspc_pff, {WIDTH / 1000:.2f} x {STAGES * H / 1000:.2f} um; "
          f"kit DRC {result['drc']} errors; LVS {'match' if result['lvs'] else 'MISMATCH'}")
    ok = result["drc"] == 0 and result["lvs"]
    for corner, rows in result["latency"].items():
        for v, phase, edges, periods in rows:
            want = EXPECTED_EDGES[(v, phase)]
            ok &= edges == want
            print(f"  {corner:4s} D {'rises' if v else 'falls'} while CLK is {phase:4s}: Q follows at rising edge "
                  f"{edges} (expected {want}), {periods:.2f} periods after D" if edges else
                  f"  {corner:4s} D {'rises' if v else 'falls'} while CLK is {phase:4s}: Q never follows")
    return 0 if ok else 1


def run(out: Path, corners, signoff):
    """Build, DRC, LVS, extract, simulate. Returns {"drc": n, "lvs": bool, "latency": {corner: rows}}."""
    from concurrent.futures import ThreadPoolExecutor
    gds = build_column(out)
    with ThreadPoolExecutor(3) as pool:         # three kit tools side by side, then one deck per corner
        drc = pool.submit(signoff.run_drc, gds, CELL, out / "drc")
        lvs = pool.submit(run_lvs, gds, out / "lvs")
        pex = pool.submit(signoff.run_pex, gds, NETLIST, CELL, out / "pex").result()
        latency = {c: pool.submit(bench, pex, c, out / f"sim_{c}") for c in corners}
        return {"drc": drc.result().errors, "drc_rules": drc.result().by_rule, "lvs": lvs.result(),
                "latency": {c: f.result() for c, f in latency.items()}}


if __name__ == "__main__":
    sys.exit(main())
