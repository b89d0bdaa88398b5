#!/usr/bin/env python3
"""One bench, one run, the same conditions: our N- and P-TSPC flip-flops against the kit's sg13g2_dfrbp_1.

Every cell is extracted the same way (klayout-pex 2.5D CC, forge/signoff.run_pex): ours from the
references drawn by their generators, the kit's read from the kit's GDS at run time (never copied into
the repository) and checked against the kit's own CDL. Each figure is simulated with ngspice and the
kit's models at typ and slow:

- clock-to-Q, output rise and fall, into 13.7 fF and into FO4 (four copies of the same extracted cell,
  their D on the output, clocked by the same clock); CLK and D slews 96.6 ps (20-80 %), 2 ns clock;
- setup and hold per D edge by bisection (1 ps): the output must reach the captured level no more than
  10 % later than with D settled (clock-to-Q push-out) and sit within 10 % of the rail 0.45 periods
  after the edge; times are measured from the capturing clock edge;
- maximum toggle frequency: each cell wired as a divide-by-two (the inverted output to D, 1 fF on it),
  clock edges 1/8 of the period, frequency bisected (1 %) until the output no longer toggles once per
  clock period between full levels (above 80 % / below 20 % of VDD);
- supply energy per clock cycle at 500 MHz, 1 fF on the output: D held low, D held high, D toggling
  (the output toggles every cycle);
- leakage: supply power with the clock stopped, mean over CLK low/high and D low/high (each state set by
  clocking, then held 1 us, the last 0.1 us averaged);
- area: our outline; the kit's LEF size.

The kit's output is Q (Q_N unloaded), RESET_B tied high. Our flip-flops' output is QN = !D.
  python labs/lab04_tspc_ff/compare_dfrbp.py [--corners typ slow] [--write]
--write puts the table into docs/tspc-vs-dfrbp.md and both lab 4 datasheets, and the figures into
compare_dfrbp.yaml; a missed aim goes into docs/unmet.md.
"""
import argparse
import math
import re
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parent.parent
sys.path.insert(0, str(REPO))

import numpy as np  # noqa: E402
import yaml  # noqa: E402

from forge import build, grading, kitref, signoff, sim, unmet  # noqa: E402
from forge.spec import labs  # noqa: E402
from forge.tech import BUILD, CORNERS, STDCELL, cpus  # noqa: E402

KIT_CELL = "sg13g2_dfrbp_1"
SLEW_S = 96.6e-12                 # 20-80 % of CLK and D in the clock-to-Q, setup and hold benches
RAMP_S = SLEW_S / 0.6             # the full linear ramp
PERIOD_S = 2e-9                   # bench clock (50 %)
LOAD_F = 13.7e-15
SMALL_F = 1e-15                   # the output's load in the toggle, energy and constraint benches
FANOUT = 4
AIMS = labs()[HERE.name]["aims"]   # design aims against the kit cell (data/spec.yaml; never a mark)


@dataclass
class Cell:
    name: str
    capture: str                  # "rise" or "fall": the clock edge that the output follows
    out: str                      # measured output
    inverting: bool               # out = !D
    toggle: str                   # the output wired back to D in the divide-by-two
    ties: dict = field(default_factory=dict)
    pex: Path = None
    ports: list = None
    area_um2: float = 0.0


def cells():
    return [Cell("fs_tspc_nff", "fall", "QN", True, "QN"),
            Cell("fs_tspc_pff", "rise", "QN", True, "QN"),
            Cell(KIT_CELL, "rise", "Q", False, "Q_N", {"RESET_B": 1})]


# -- extraction -------------------------------------------------------------------------------------
def extract(cell: Cell, out: Path):
    """Draw (ours) or read from the kit's GDS (kit), then klayout-pex with the same settings."""
    if cell.name == KIT_CELL:
        cell.pex = kitref.extract_kit_cell(KIT_CELL, out / "kit")
        w, h = kitref.lef_size(KIT_CELL)
        cell.area_um2 = w * h
    else:
        lab = grading.Lab(HERE / cell.name)
        gds = build.build_reference(lab, out=out / cell.name / f"{cell.name}.gds")
        cell.area_um2 = build.area_um2(lab)
        cell.pex = signoff.run_pex(gds, lab.netlist, cell.name, out / cell.name / "pex")
    cell.ports = sim.subckt_ports(cell.pex, cell.name)


# -- deck pieces ------------------------------------------------------------------------------------
def inst(cell: Cell, name: str, conn: dict, corner: str) -> str:
    """An instance with every port named: conn (pin -> node), ties at their level, VDD/VSS, the rest
    on nodes of this instance's own."""
    nodes = []
    for p in cell.ports:
        if p == "VDD":
            nodes.append("vdd_dut")
        elif p == "VSS":
            nodes.append("0")
        elif p in conn:
            nodes.append(conn[p])
        elif p in cell.ties:
            nodes.append("vdd_dut" if cell.ties[p] else "0")
        else:
            nodes.append(f"{name.lower()}_{p.lower()}")
    return f"{name} {' '.join(nodes)} {cell.name}"


def t_capture(k, period=PERIOD_S, ramp=RAMP_S):
    """50 % time of the k-th capturing clock edge (the clock's first edge is at period / 2)."""
    return period / 2 + ramp / 2 + k * period


def clock(cell: Cell, corner, period=PERIOD_S, ramp=RAMP_S):
    """Square clock whose edges at period/2 + k period are the cell's capturing edges."""
    vdd = CORNERS[corner][1]
    a, b = (0, vdd) if cell.capture == "rise" else (vdd, 0)
    return f"VCLK clk 0 PULSE({a} {b} {period / 2:.5e} {ramp:.5e} {ramp:.5e} {period / 2 - ramp:.5e} {period:.5e})"


def pwl(name, node, start, changes, corner, ramp=RAMP_S):
    """PWL source: `start` level, then (50 % time, level) changes with a linear ramp."""
    vdd = CORNERS[corner][1]
    pts, level = [f"0 {start * vdd}"], start
    for t, v in changes:
        if v != level:
            pts.append(f"{t - ramp / 2:.5e} {level * vdd} {t + ramp / 2:.5e} {v * vdd}")
            level = v
    if len(pts) == 1:
        return f"{name} {node} 0 {start * vdd}"
    return f"{name} {node} 0 PWL({' '.join(pts)})"


def run_wave(deck_lines, stop, step, nodes, tag):
    """Run a transient; return (t, {node: v})."""
    d = Path(tempfile.mkdtemp(prefix="cmp_"))
    try:
        lines = deck_lines + [".control", "set wr_singlescale", "set wr_vecnames", f"tran {step:.4e} {stop:.5e} 0 {10 * step:.4e}",
                              f"wrdata wave.txt {' '.join(f'v({n})' for n in nodes)}", "quit", ".endc", ".end", ""]
        sim.run_deck_text("\n".join(lines), d, name=tag)
        a = np.loadtxt(d / "wave.txt", skiprows=1)
    finally:
        shutil.rmtree(d, ignore_errors=True)
    return a[:, 0], {n: a[:, i + 1] for i, n in enumerate(nodes)}


def crossings(t, v, level, rising):
    """Times where v crosses level upward (rising) or downward, linearly interpolated."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    return [t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i]) for i in idx]


def header(cell: Cell, corner, extra_cells=()):
    vdd = CORNERS[corner][1]
    incs = {cell.pex} | {c.pex for c in extra_cells}
    return [f"* {cell.name} {corner}", sim.header(corner)] + [f".include {p}" for p in sorted(map(str, incs))] + \
           [f"VSUP vdd_dut 0 {vdd}"]


def out_level(cell: Cell, d):
    return 1 - d if cell.inverting else d


# -- clock-to-Q ---------------------------------------------------------------------------------------
def clk_to_q(cell: Cell, corner, load):
    """Mean clock-to-Q of the output's rising and falling edges over 4 captures (D toggling, changed a
    quarter period after each capture)."""
    vdd = CORNERS[corner][1]
    n = 6
    changes = [(t_capture(k - 1) + PERIOD_S / 4, k % 2) for k in range(1, n)]
    deck = header(cell, corner) + [clock(cell, corner), pwl("VD", "d", 0, changes, corner),
                                   inst(cell, "Xdut", {"CLK": "clk", "D": "d", cell.out: "q"}, corner)]
    if load == "fo4":
        deck += [inst(cell, f"Xl{i}", {"CLK": "clk", "D": "q"}, corner) for i in range(FANOUT)]
    else:
        deck.append(f"CL q 0 {LOAD_F}")
    stop = t_capture(n - 1) + PERIOD_S / 2
    t, w = run_wave(deck, stop, 2e-12, ["q"], f"cq_{cell.name}_{corner}_{load}")
    res = {"rise": [], "fall": []}
    for k in range(2, n):
        tc = t_capture(k)
        edge = "rise" if out_level(cell, k % 2) else "fall"
        xs = [x for x in crossings(t, w["q"], vdd / 2, edge == "rise") if tc < x < tc + PERIOD_S / 2]
        res[edge].append(xs[0] - tc if xs else float("nan"))
    return {e: float(np.mean(v)) for e, v in res.items()}


# -- setup and hold -----------------------------------------------------------------------------------
CAPTURE_K = 3


def _captures(cell: Cell, corner, d_changes, d_start, want_d, nominal, tag):
    """Does capture CAPTURE_K take `want_d`: the output crosses 50 % toward its level within 1.1 x
    nominal after the edge (nominal None: any time) and sits within 10 % of the rail 0.45 P after it?
    Returns (pass, clock-to-Q)."""
    vdd = CORNERS[corner][1]
    deck = header(cell, corner) + [clock(cell, corner), pwl("VD", "d", d_start, d_changes, corner),
                                   inst(cell, "Xdut", {"CLK": "clk", "D": "d", cell.out: "q"}, corner),
                                   f"CL q 0 {SMALL_F}"]
    tc = t_capture(CAPTURE_K)
    t, w = run_wave(deck, tc + 0.5 * PERIOD_S, 1e-12, ["q"], tag)
    level = out_level(cell, want_d)
    xs = [x for x in crossings(t, w["q"], vdd / 2, level == 1) if tc - PERIOD_S / 4 < x < tc + 0.45 * PERIOD_S]
    end = float(np.interp(tc + 0.45 * PERIOD_S, t, w["q"]))
    settled = end > 0.9 * vdd if level else end < 0.1 * vdd
    if not xs or not settled:
        return False, None
    cq = xs[-1] - tc
    return (nominal is None or cq <= 1.1 * nominal), cq


def bisect(passes, lo, hi, tol=1e-12):
    """Smallest x in [lo, hi] that passes, assuming fail below and pass above; hi must pass."""
    if not passes(hi):
        return float("nan")
    if passes(lo):
        return lo
    while hi - lo > tol:
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if passes(mid) else (mid, hi)
    return hi


def setup(cell: Cell, corner, new_d):
    """Setup of a D edge to `new_d`: the latest D change before the capturing edge that is taken in time."""
    old = 1 - new_d
    tc = t_capture(CAPTURE_K)
    tag = f"su_{cell.name}_{corner}_{new_d}"
    _, nominal = _captures(cell, corner, [(tc - 0.75 * PERIOD_S, new_d)], old, new_d, None, tag)
    return bisect(lambda s: _captures(cell, corner, [(tc - s, new_d)], old, new_d, nominal, tag)[0],
                  -0.4 * PERIOD_S, 0.75 * PERIOD_S)


def hold(cell: Cell, corner, kept_d):
    """Hold of `kept_d`: the earliest D change away from it (after, or before: negative) the capturing
    edge that still leaves `kept_d` taken in time."""
    tc = t_capture(CAPTURE_K)
    tag = f"ho_{cell.name}_{corner}_{kept_d}"
    arrive = (tc - 0.75 * PERIOD_S, kept_d)
    _, nominal = _captures(cell, corner, [arrive], 1 - kept_d, kept_d, None, tag)
    return bisect(lambda h: _captures(cell, corner, [arrive, (tc + h, 1 - kept_d)], 1 - kept_d, kept_d,
                                      nominal, tag)[0], -0.6 * PERIOD_S, 0.4 * PERIOD_S)


# -- maximum toggle frequency -------------------------------------------------------------------------
def toggles(cell: Cell, corner, f):
    """Divide-by-two at f: after 8 settling cycles, one output crossing per clock period for 16 periods,
    alternating, and each half output period reaching above 80 % / below 20 % of VDD."""
    vdd = CORNERS[corner][1]
    p = 1 / f
    ramp = p / 8
    deck = header(cell, corner) + [clock(cell, corner, p, ramp),
                                   inst(cell, "Xdut", {"CLK": "clk", "D": "q", cell.toggle: "q"}, corner),
                                   f"CL q 0 {SMALL_F}"]
    n0, n = 8, 16
    t0 = t_capture(n0, p, ramp)
    t, w = run_wave(deck, t_capture(n0 + n, p, ramp), p / 200, ["q"], f"tg_{cell.name}_{corner}")
    q = w["q"]
    xs = sorted([(x, 1) for x in crossings(t, q, vdd / 2, True)] + [(x, 0) for x in crossings(t, q, vdd / 2, False)])
    xs = [x for x in xs if t0 <= x[0] < t0 + n * p]
    if len(xs) != n or any(a[1] == b[1] for a, b in zip(xs, xs[1:])):
        return False
    for k in range(n):               # one crossing per clock period, full level between crossings
        if not t0 + k * p <= xs[k][0] < t0 + (k + 1) * p:
            return False
        seg = q[(t >= xs[k][0]) & (t < (xs[k + 1][0] if k + 1 < n else t0 + n * p))]
        if seg.size and (seg.max() < 0.8 * vdd if xs[k][1] else seg.min() > 0.2 * vdd):
            return False
    return True


def fmax(cell: Cell, corner, lo=0.5e9, hi=40e9):
    if not toggles(cell, corner, lo) or toggles(cell, corner, hi):
        return float("nan")
    while hi / lo > 1.01:
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if toggles(cell, corner, mid) else (lo, mid)
    return lo


# -- energy and leakage -------------------------------------------------------------------------------
def energy(cell: Cell, corner, mode):
    """Energy per clock cycle over cycles 4..12 at 500 MHz; mode 'low', 'high' or 'toggle'. The cell's
    supply energy, plus the charge its CLK and D pins take while rising, times VDD: what the drivers of
    those pins draw from their own supply (the TSPC cells' clocked gates sit on the CLK pin; the kit
    cell's clock inverters on its VDD). Returns {"supply", "clk_pin", "d_pin", "total"} in J."""
    vdd = CORNERS[corner][1]
    n0, n = 4, 8
    if mode == "toggle":
        start, changes = 0, [(t_capture(k - 1) + PERIOD_S / 4, k % 2) for k in range(1, n0 + n + 1)]
    else:
        start, changes = (1 if mode == "high" else 0), []
    a, b = t_capture(n0) - PERIOD_S / 2, t_capture(n0 + n) - PERIOD_S / 2
    deck = header(cell, corner) + [clock(cell, corner), pwl("VD", "d", start, changes, corner),
                                   inst(cell, "Xdut", {"CLK": "clk", "D": "d", cell.out: "q"}, corner),
                                   f"CL q 0 {SMALL_F}",
                                   "Bqclk qclk 0 V=max(0,-i(VCLK))", "Bqd qd 0 V=max(0,-i(VD))",
                                   f".tran 2p {b:.5e} 0 20p",
                                   f".meas tran qsup INTEG i(VSUP) FROM={a:.5e} TO={b:.5e}",
                                   f".meas tran qclk INTEG v(qclk) FROM={a:.5e} TO={b:.5e}",
                                   f".meas tran qd INTEG v(qd) FROM={a:.5e} TO={b:.5e}", ".end", ""]
    r = sim.run_deck("\n".join(deck), name=f"en_{cell.name}_{corner}_{mode}")
    e = {"supply": -r["qsup"] * vdd / n, "clk_pin": r["qclk"] * vdd / n, "d_pin": r["qd"] * vdd / n}
    e["total"] = sum(e.values())
    return e


HOLD_S = 1e-6


def leakage(cell: Cell, corner):
    """Mean supply power over the four (CLK, D) states, each set by three clock cycles with D held, then
    the clock stopped at its level: the mean over the last 0.1 us of HOLD_S (held nodes still move for
    some 100 ns after the clock stops; the kit cell then reads its DC leakage)."""
    vdd = CORNERS[corner][1]
    first = 0 if cell.capture == "rise" else 1          # the clock's level before its first edge
    powers = []
    for clk_level in (0, 1):
        for d in (0, 1):
            edges = 6 if clk_level == first else 7
            pts, level = [f"0 {first * vdd}"], first
            for m in range(edges):
                e = PERIOD_S / 2 * (m + 1)
                pts.append(f"{e:.5e} {level * vdd} {e + RAMP_S:.5e} {(1 - level) * vdd}")
                level = 1 - level
            end = PERIOD_S / 2 * edges + HOLD_S
            deck = header(cell, corner) + [f"VCLK clk 0 PWL({' '.join(pts)})", f"VD d 0 {d * vdd}",
                                           inst(cell, "Xdut", {"CLK": "clk", "D": "d", cell.out: "q"}, corner),
                                           f"CL q 0 {SMALL_F}", f".tran 5p {end:.5e} 0 1n",
                                           f".meas tran i AVG i(VSUP) FROM={end - 0.1e-6:.5e} TO={end:.5e}",
                                           ".end", ""]
            r = sim.run_deck("\n".join(deck), name=f"lk_{cell.name}_{corner}_{clk_level}{d}")
            powers.append(-r["i"] * vdd)
    return float(np.mean(powers))


# -- the run ------------------------------------------------------------------------------------------
def measure(corners, out: Path):
    cs = cells()
    with ThreadPoolExecutor(3) as pool:
        list(pool.map(lambda c: extract(c, out), cs))
    jobs = {}
    with ThreadPoolExecutor(cpus()) as pool:
        for c in cs:
            for k in corners:
                for load in ("13.7f", "fo4"):
                    jobs[(c.name, k, f"cq_{load}")] = pool.submit(clk_to_q, c, k, load)
                for d in (1, 0):
                    jobs[(c.name, k, f"setup_d{'rise' if d else 'fall'}")] = pool.submit(setup, c, k, d)
                    jobs[(c.name, k, f"hold_d{'high' if d else 'low'}")] = pool.submit(hold, c, k, d)
                jobs[(c.name, k, "fmax")] = pool.submit(fmax, c, k)
                for mode in ("low", "high", "toggle"):
                    jobs[(c.name, k, f"energy_{mode}")] = pool.submit(energy, c, k, mode)
                jobs[(c.name, k, "leakage")] = pool.submit(leakage, c, k)
        res = {}
        for (name, k, what), fut in jobs.items():
            res.setdefault(name, {}).setdefault(k, {})[what] = fut.result()
    for c in cs:
        res[c.name]["area_um2"] = round(c.area_um2, 4)
    return res


def figures(res, corners):
    """Rows: (label, corner, key, unit scale, unit, aim key or None)."""
    rows = []
    for k in corners:
        rows += [(f"clock-to-Q, output rise, {LOAD_F * 1e15:.1f} fF", k, ("cq_13.7f", "rise"), 1e12, "ps", "clk_q"),
                 (f"clock-to-Q, output fall, {LOAD_F * 1e15:.1f} fF", k, ("cq_13.7f", "fall"), 1e12, "ps", "clk_q"),
                 ("clock-to-Q, output rise, FO4", k, ("cq_fo4", "rise"), 1e12, "ps", "clk_q"),
                 ("clock-to-Q, output fall, FO4", k, ("cq_fo4", "fall"), 1e12, "ps", "clk_q"),
                 ("setup, D rising", k, ("setup_drise",), 1e12, "ps", None),
                 ("setup, D falling", k, ("setup_dfall",), 1e12, "ps", None),
                 ("hold, D high taken", k, ("hold_dhigh",), 1e12, "ps", None),
                 ("hold, D low taken", k, ("hold_dlow",), 1e12, "ps", None),
                 ("maximum toggle frequency (divide-by-two)", k, ("fmax",), 1e-9, "GHz", "fmax"),
                 ("energy per clock cycle, D held low", k, ("energy_low", "total"), 1e15, "fJ", "energy"),
                 ("energy per clock cycle, D held high", k, ("energy_high", "total"), 1e15, "fJ", "energy"),
                 ("energy per clock cycle, D toggling", k, ("energy_toggle", "total"), 1e15, "fJ", "energy"),
                 ("  of which the CLK pin's charge x VDD (D toggling)", k, ("energy_toggle", "clk_pin"), 1e15,
                  "fJ", None),
                 ("leakage", k, ("leakage",), 1e12, "pW", None)]
    return rows


def value(res, cell, corner, key):
    v = res[cell][corner][key[0]]
    return v[key[1]] if len(key) > 1 else v


STICKY = {"fs_tspc_nff": ("setup_dfall", "hold_dhigh"), "fs_tspc_pff": ("setup_drise", "hold_dlow")}


def table(res, corners):
    """Markdown rows and the missed aims [(cell, figure, corner, ratio, aim)]."""
    names = [c.name for c in cells()]
    lines = ["| figure | corner | " + " | ".join(f"`{n}`" for n in names) + " | N / kit | P / kit | aim |",
             "|---|---|" + "---|" * len(names) + "---|---|---|"]
    missed = []
    for label, k, key, scale, unit, aim in figures(res, corners):
        vals = [value(res, n, k, key) for n in names]
        ratios = [v / vals[2] for v in vals[:2]]
        aim_text = ""
        if aim:
            want = AIMS[aim]
            aim_text = f"{'>=' if aim == 'fmax' else '<='} {want} x"
            for n, r in zip(names[:2], ratios):
                if not (r >= want if aim == "fmax" else r <= want):
                    missed.append((n, label, k, r, aim_text, key, aim))
        cols = []
        for n, v in zip(names, vals):
            text = f"{v * scale:.1f} {unit}"
            if key[0] in STICKY.get(n, ()):        # the edge the precharge stage cannot take back
                text += f" ({(v - PERIOD_S / 2 if key[0].startswith('setup') else v + PERIOD_S / 2) * scale:.1f} " \
                        f"{unit} vs the evaluating edge)"
            cols.append(text)
        ratio_text = ["-", "-"] if key[0].startswith(("setup", "hold")) else [f"{r:.2f}" for r in ratios]
        lines.append(f"| {label} | {k} | " + " | ".join(cols) + " | " + " | ".join(ratio_text) + f" | {aim_text} |")
    area = [res[n]["area_um2"] for n in names]
    lines.append("| area | - | " + " | ".join(f"{a:.2f} um2" for a in area) + " | "
                 + " | ".join(f"{a / area[2]:.2f}" for a in area[:2]) + " | |")
    return lines, missed


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="*", default=["typ", "slow"])
    ap.add_argument("--out", default=str(BUILD / "lab04_tspc_ff" / "compare"))
    ap.add_argument("--write", action="store_true", help="write the docs, datasheets and compare_dfrbp.yaml")
    args = ap.parse_args(argv)
    res = measure(args.corners, Path(args.out).resolve())
    lines, missed = table(res, args.corners)
    print("\n".join(lines))
    for m in missed:
        print(f"aim missed: {m[0]} {m[1]} ({m[2]}): {m[3]:.2f} x, aim {m[4]}")
    if args.write:
        write(res, lines, missed)
    return 0


def cause(cell, corner, key, aim):
    """The row's cause in docs/unmet.md: the ratio in compare_dfrbp.yaml past the spec's aim."""
    path = "/".join((corner,) + key)
    return unmet.aim_cause(f"labs/{HERE.name}/compare_dfrbp.yaml", f"{cell}/{path}", f"{KIT_CELL}/{path}",
                           "below" if aim == "fmax" else "above", f"labs/{HERE.name}/aims/{aim}")


def write(res, lines, missed):
    (HERE / "compare_dfrbp.yaml").write_text(
        "# Written by compare_dfrbp.py --write: measured on the extracted cells; seconds, joules, watts, hertz\n"
        + yaml.safe_dump(res, sort_keys=True))
    section = ["## Against the kit's sg13g2_dfrbp_1 (one bench, extracted cells)", "",
               "Measured by `compare_dfrbp.py` (same klayout-pex settings and ngspice benches for all three; "
               "see `docs/tspc-vs-dfrbp.md` for the conditions). Ratios are ours over the kit's.", ""] + lines + [""]
    for n in ("fs_tspc_nff", "fs_tspc_pff"):
        sheet = HERE / n / "datasheet.md"
        text = sheet.read_text() if sheet.exists() else f"# {n}\n"
        text = re.sub(r"## Against the kit's sg13g2_dfrbp_1.*?(?=\n## |\Z)", "", text, flags=re.S).rstrip() + "\n\n"
        sheet.write_text(text + "\n".join(section))
    doc = REPO / "docs" / "tspc-vs-dfrbp.md"
    text = doc.read_text()
    start, end = "<!-- table: compare_dfrbp.py --write -->", "<!-- end of table -->"
    text = text[:text.index(start) + len(start)] + "\n" + "\n".join(lines) + "\n" + text[text.index(end):]
    doc.write_text(text)
    unmet_md = REPO / "docs" / "unmet.md"
    rows = [r for r in unmet_md.read_text().splitlines() if "compare_dfrbp.py" not in r]
    rows += [f"| lab 4 `{n}` {label} ({k}) against sg13g2_dfrbp_1 | {r:.2f} x | {aim} | "
             f"labs/lab04_tspc_ff/compare_dfrbp.py | {cause(n, k, key, name)} |"
             for n, label, k, r, aim, key, name in missed]
    unmet_md.write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    sys.exit(main())
