"""Functional benches of the counter cells (labs 5 and 6, and the bit slice of lab 7), on an extracted
netlist with the kit's models: what the checker's short logic stimulus cannot show.

- toggle_hold: how many clock cycles the toggle keeps its bit with CI low (the dual inverter's job);
- toggle_program: how long preset or clear take to set the bit against the locking loop;
- divides: whether the toggle flips on every clock cycle with CI high at a given period;
- cla_single_zero: the carry-lookahead stage's worst case, one input low pulling its NAND node up
  through one PMOS while the clock is low; and its truth table at a clock period.

Every bench is one ngspice run; `stop when` ends a hold bench as soon as the bit is lost.
Each function returns plain numbers; forge/objectives.py grades toggle_hold and cla_single_zero as the
labs' objectives (cell.yaml `objectives:`).
"""
from pathlib import Path

from . import sim
from .tech import CORNERS

EDGE = 30e-12


def _pwl(points):
    """PWL text from [(t, volts)], steps drawn with EDGE-long ramps."""
    out, last = [], None
    for t, v in points:
        if last is not None and v != last:
            out.append(f"{t:.5e} {last:.4g}")
            t += EDGE
        out.append(f"{t:.5e} {v:.4g}")
        last = v
    return "PWL(" + " ".join(out) + ")"


def _clock(period, vdd, start_low=True, delay=None):
    """A 50 % clock: low for the first half period (start_low), then rising."""
    d = period / 2 if delay is None else delay
    lo, hi = (0, vdd) if start_low else (vdd, 0)
    return f"PULSE({lo} {hi} {d:.5e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.5e} {period:.5e})"


def _deck(netlist, cell, corner, sources, loads, body):
    _, vdd, _ = CORNERS[corner]
    lines = [f"* {cell} bench", sim.header(corner), f".include {netlist}", sim.supplies(netlist, cell, corner)]
    lines += [f"V{n} {n.lower()} 0 {src}" for n, src in sources.items()]
    pins = {p: p.lower() for p in sim.subckt_ports(netlist, cell)}
    lines.append(sim.instance(netlist, cell, pins))
    lines += [f"C{n} {n.lower()} 0 {c:.4e}" for n, c in loads.items()]
    return "\n".join(lines + body + [".end", ""])


# -- the toggle --------------------------------------------------------------------------------------
def _set_then(level, vdd, t_set):
    """PRE_N and CLR sources that set the bit to `level` until t_set, then release (while CLK is low)."""
    if level:
        return {"PRE_N": _pwl([(0, 0), (t_set, vdd)]), "CLR": "0"}
    return {"PRE_N": f"{vdd}", "CLR": _pwl([(0, vdd), (t_set, 0)])}


def toggle_hold(netlist, cell, corner, level, cycles=1000, period=10e-9, load=1e-15, workdir=None):
    """The bit set to `level` by preset/clear, then CI low with the clock running for `cycles` periods.
    Returns (cycles held, seconds held): the full count if B stayed in its band (80 % of VDD for a 1,
    20 % for a 0) to the end, else the time it left the band."""
    _, vdd, _ = CORNERS[corner]
    t_set = 2.25 * period                                      # released in the middle of a low phase
    stop = t_set + cycles * period
    src = {"CLK": _clock(period, vdd), "CI": "0", **_set_then(level, vdd, t_set)}
    band = 0.8 * vdd if level else 0.2 * vdd
    edge = "FALL" if level else "RISE"
    t_watch = t_set + period                                   # the bit is watched from here on
    body = [f"Bwatch watch 0 V = time > {t_watch:.5e} ? v(b) : {level * vdd:.4g}",
            ".control", "set noaskquit",
            f"stop when v(watch) {'<' if level else '>'} {band:.4g}",
            f"tran 10p {stop:.5e} 0 {period / 40:.4e}",
            f"meas tran tlost WHEN v(watch)={band:.4g} {edge}=1",
            'echo "TLOST $&tlost"', "quit", ".endc"]
    out = sim.run_deck_text(_deck(netlist, cell, corner, src, {"B": load, "BN": load}, body), workdir, "hold")
    lost = next((float(line.split()[1]) for line in out.splitlines() if line.startswith("TLOST")
                 and len(line.split()) > 1 and _is_num(line.split()[1])), None)
    if lost is None:
        return cycles, cycles * period
    held = lost - t_set
    return int(held // period), held


def _is_num(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


def toggle_program(netlist, cell, corner, level, clock="run", period=4e-9, load=20e-15, workdir=None):
    """Preset (level 1) or clear (level 0) from the opposite state with CI low; the clock running
    ('run', the pulse starts in a low phase), stopped low ('lo') or high ('hi'). Returns the time from
    the programming edge to B crossing 80 % (preset) or 20 % (clear) of VDD, or None if it never does
    within 4 periods (the locking loop wins)."""
    _, vdd, _ = CORNERS[corner]
    t_set, t0 = 2.25 * period, 4.25 * period
    stop = t0 + 4 * period
    clk = {"run": _clock(period, vdd), "lo": "0", "hi": f"{vdd}"}[clock]
    src = {"CLK": clk, "CI": "0"}
    if level:       # clear first, then preset
        src.update(CLR=_pwl([(0, vdd), (t_set, 0)]), PRE_N=_pwl([(0, vdd), (t0, 0)]))
        meas = f"meas tran tp TRIG v(pre_n) VAL={vdd / 2:.4g} FALL=1 TARG v(b) VAL={0.8 * vdd:.4g} RISE=1"
    else:
        src.update(PRE_N=_pwl([(0, 0), (t_set, vdd)]), CLR=_pwl([(0, 0), (t0, vdd)]))
        meas = f"meas tran tp TRIG v(clr) VAL={vdd / 2:.4g} RISE=1 TARG v(b) VAL={0.2 * vdd:.4g} FALL=1"
    body = [f".tran 5p {stop:.5e}", "." + meas]
    res = sim.run_deck(_deck(netlist, cell, corner, src, {"B": load, "BN": load}, body), workdir, "program")
    return res.get("tp")


def divides(netlist, cell, corner, period, cycles=6, workdir=None):
    """CI high, the clock running at `period`: does B flip on every rising edge? (sampled at 90 % of
    every half period, as the checker samples; 20 fF on both outputs)"""
    vectors = [{"CLK": 0, "CI": 0, "PRE_N": 1, "CLR": 1}, {"CLK": 0, "CI": 0, "PRE_N": 1, "CLR": 0},
               {"CLK": 0, "CI": 1, "PRE_N": 1, "CLR": 0}]
    for k in range(2 * cycles):
        vectors.append({"CLK": 1 - k % 2, "CI": 1, "PRE_N": 1, "CLR": 0})
    got, _ = sim.logic_sim(Path(netlist), cell, ["CLK", "CI", "PRE_N", "CLR"], ["B", "BN"], vectors, corner,
                           period / 2, workdir)
    want, b = [], 0
    for v in vectors:
        if v["CLR"]:
            b = 0
        elif v["CLK"] and v["CI"] and (not want or want[-1]["CLK"] == 0):
            b = 1 - b
        want.append({"CLK": v["CLK"], "B": b, "BN": 1 - b})
    return all(g["B"] == w["B"] and g["BN"] == w["BN"] for g, w in zip(got, want))


# -- the carry-lookahead stage -------------------------------------------------------------------------
def cla_single_zero(netlist, cell, n, corner, period, load=5e-15, workdir=None, only=None):
    """For each input k: one clock period with every input high (CO rises while CLK is low), then input k
    falls while CLK is high. Returns {k: seconds from the falling CLK edge to CO below 10 % of VDD}
    (None if CO is still above it when CLK rises again) and the first period's CO level at the end of
    its low phase (`all_ones`, a list). only: measure input k alone."""
    _, vdd, _ = CORNERS[corner]
    out = {}
    for k in range(n) if only is None else [only]:
        src = {"CLK": _clock(period, vdd, start_low=False, delay=period / 2)}
        t_fall = period + period / 4                                  # inside the second high phase
        for i in range(n):
            src[f"A{i}"] = _pwl([(0, vdd), (t_fall, 0)]) if i == k else f"{vdd}"
        body = [sim.tran(2e-12, 2 * period),
                f".meas tran co_one FIND v(co) AT={period - EDGE:.5e}",
                f".meas tran tsz TRIG v(clk) VAL={vdd / 2:.4g} FALL=2 TARG v(co) VAL={0.1 * vdd:.4g} FALL=1",
                f".meas tran co_end FIND v(co) AT={2 * period - EDGE:.5e}"]
        res = sim.run_deck(_deck(netlist, cell, corner, src, {"CO": load}, body), workdir, f"sz{k}")
        t = res.get("tsz")
        out[k] = t if t is not None and t < period / 2 and res.get("co_end", vdd) < 0.1 * vdd else None
        out.setdefault("all_ones", []).append(res.get("co_one"))
    return out


def cla_truth(netlist, cell, n, corner, period, workdir=None):
    """Every input vector with at most one zero, and all zeros, each held for one clock period (inputs
    change while CLK is high): CO sampled at 90 % of each low phase. Returns a list of (inputs, CO level
    0/1/'X', expected)."""
    vectors, want = [], []
    patterns = [[1] * n] + [[0 if i == k else 1 for i in range(n)] for k in range(n)] + [[0] * n]
    patterns = [p for pat in patterns for p in (pat, [1] * n)]       # all ones between: CO must rise again
    for pat in patterns:
        for clk in (1, 0):
            vectors.append({"CLK": clk, **{f"A{i}": pat[i] for i in range(n)}})
    got, _ = sim.logic_sim(Path(netlist), cell, ["CLK"] + [f"A{i}" for i in range(n)], ["CO"], vectors, corner,
                           period / 2, workdir)
    rows = []
    for k, pat in enumerate(patterns):
        rows.append((pat, got[2 * k + 1]["CO"], int(all(pat))))
    return rows


def gate_of(netlist, cell, a, b, model):
    """The gate net of the `model` transistor between nets a and b in an extracted netlist (Magic
    names internal nets by position): e.g. the CLA's nd is the gate of the NMOS between CO and VSS."""
    text = Path(netlist).read_text().replace("\n+", " ")
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and len(words) > 5 and words[0][0] in "XxMm" and words[5] == model:
            d, g, s = words[1:4]
            if {d, s} == {a, b}:
                return g
    raise ValueError(f"no {model} between {a} and {b} in {cell}")


def toggle_program_ci_high(netlist, cell, corner, level, period=2e-9, load=20e-15, workdir=None):
    """The counter's bit 0 (carry in tied high, thesis 2.2.2): the clock running and CI high, preset
    (level 1) or clear (level 0) held for two clock periods from the opposite state, released while CLK
    is low. Returns B's voltage just before the next rising CLK edge: the programmed level if the
    programming transistor won every high phase against the toggling SN."""
    _, vdd, _ = CORNERS[corner]
    t_set, t0 = 2.25 * period, 4.25 * period       # both inside low phases (the clock starts low)
    t_rel = t0 + 2 * period
    src = {"CLK": _clock(period, vdd), "CI": f"{vdd}"}
    if level:
        src.update(CLR=_pwl([(0, vdd), (t_set, 0)]), PRE_N=_pwl([(0, vdd), (t0, 0), (t_rel, vdd)]))
    else:
        src.update(PRE_N=_pwl([(0, 0), (t_set, vdd)]), CLR=_pwl([(0, 0), (t0, vdd), (t_rel, 0)]))
    t_edge = t_rel + period / 4                      # the next rising edge after the release
    body = [f".tran 5p {t_edge + period / 4:.5e}", f".meas tran b_end FIND v(b) AT={t_edge - 2 * EDGE:.5e}"]
    return sim.run_deck(_deck(netlist, cell, corner, src, {"B": load, "BN": load}, body), workdir,
                        "program_ci")["b_end"]


def toggle_delays(netlist, cell, corner, period=4e-9, load=20e-15, workdir=None, carry=("CI",), skip=0):
    """CI high, the clock running: 50 %-50 % delays from the rising CLK edge to B and BN, both edges
    (seconds; keys B_rise, B_fall, BN_rise, BN_fall), 20 fF on each output. carry: the pins held high to
    make it count (a bit slice of lab 7: its carry-lookahead inputs A0 .., none for bit 0); skip: clock
    periods before the measured edges (a bit slice's stage needs one high phase to pre-discharge)."""
    _, vdd, _ = CORNERS[corner]
    src = {"CLK": _clock(period, vdd), **{p: f"{vdd}" for p in carry}, "PRE_N": f"{vdd}",
           "CLR": _pwl([(0, vdd), (period / 4, 0)])}
    h = vdd / 2
    td = (skip + 0.4) * period
    body = [f".tran 5p {(skip + 3) * period:.5e}"]
    for out in ("b", "bn"):
        for edge in ("rise", "fall"):
            body.append(f".meas tran {out}_{edge} TRIG v(clk) VAL={h:.4g} RISE=1 TD={td:.4e} "
                        f"TARG v({out}) VAL={h:.4g} {edge.upper()}=1 TD={td:.4e}")
    res = sim.run_deck(_deck(netlist, cell, corner, src, {"B": load, "BN": load}, body), workdir, "delays")
    # the first edge after TD toggles B one way; its other edge comes one period later: subtract it
    out = {}
    for o in ("b", "bn"):
        first = min(("rise", "fall"), key=lambda e: res[f"{o}_{e}"])
        out[f"{o.upper()}_{first}"] = res[f"{o}_{first}"]
        other = "fall" if first == "rise" else "rise"
        out[f"{o.upper()}_{other}"] = res[f"{o}_{other}"] - period
    return out


def cla_delay(netlist, cell, n, corner, period=4e-9, load=20e-15, workdir=None):
    """A0 low for the first low phase (CO low), then every input high: the 50 %-50 % delay from the
    next falling CLK edge to CO rising (seconds), 20 fF on CO."""
    _, vdd, _ = CORNERS[corner]
    src = {"CLK": _clock(period, vdd), "A0": _pwl([(0, 0), (0.75 * period, vdd)]),
           **{f"A{i}": f"{vdd}" for i in range(1, n)}}
    h = vdd / 2
    body = [f".tran 5p {1.5 * period:.5e}",
            f".meas tran d TRIG v(clk) VAL={h:.4g} FALL=1 TARG v(co) VAL={h:.4g} RISE=1"]
    return sim.run_deck(_deck(netlist, cell, corner, src, {"CO": load}, body), workdir, "delay")["d"]
