"""NLDM characterisation with ngspice on the extracted netlist, written as kit-style Liberty.

Thresholds as the kit's Liberty: delays at 50 %, transitions 20-80 %, slew index = 20-80 % time.
Internal energy: the rising output's supply energy less C*V^2 (the load's charge), the falling
output's supply energy as is; tools add 0.5*C*V^2 per transition for the load.
"""
import itertools
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import sim
from .tech import CORNERS, LIB_SUFFIX, VDDH, cpus, pin_volts

SLEWS_NS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]   # kit TIMING_DELAY_7x7ds1
LOADS_PF = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
SIDE_LOAD_F = 1e-15            # outputs not under test


def jobs():
    return cpus()


def _edge_times(slew_ns, settle_ns=3):
    """settle_ns: time after each input edge for the output to settle (cell.yaml `settle_ns`;
    the up shifter's 0.3 pF on a 0.64 um HV PMOS needs more than 3 ns)."""
    ramp = slew_ns / 0.6 * 1e-9
    t1 = 0.1e-9
    t2 = t1 + ramp + settle_ns * 1e-9 + ramp
    stop = t2 + ramp + settle_ns * 1e-9 + ramp
    return ramp, t1, t2, stop


def arc_deck(netlist, cell, spec, arc, corner, slew_ns, loads_pf):
    """One deck: input `arc['from']` rises then falls at slew_ns, for each load in loads_pf."""
    _, vdd, _ = CORNERS[corner]
    ramp, t1, t2, stop = _edge_times(slew_ns, spec.get("settle_ns", 3))
    inp, out = arc["from"], arc["to"]
    positive = arc.get("sense", "positive_unate") == "positive_unate"
    pins = spec["pins"]
    vin = pin_volts(spec, inp, corner)      # a 3.3 V-domain input swings to VDDH
    vout = pin_volts(spec, out, corner)     # and so does a 3.3 V-domain output (up shifter)
    hv = sim.has_vddh(netlist, cell)
    lines = [f"* arc {inp}->{out} slew {slew_ns} ns", sim.header(corner), f".include {netlist}",
             sim.supplies(netlist, cell, corner),
             f"V{inp} {inp.lower()} 0 PWL(0 0 {t1:.4e} 0 {t1 + ramp:.4e} {vin} {t2:.4e} {vin} {t2 + ramp:.4e} 0)"]
    for name, level in arc.get("when", {}).items():
        lines.append(f"V{name} {name.lower()} 0 {level * pin_volts(spec, name, corner)}")
    conn = {p: p.lower() for p in pins}
    lines.append(sim.instance(netlist, cell, conn))
    for p, (direction, _) in pins.items():
        if direction == "output":
            lines.append(f"C{p} {p.lower()} 0 {SIDE_LOAD_F}")
    o, i, h, h_in = out.lower(), inp.lower(), vout / 2, vin / 2
    r_out, f_out = ("RISE", "FALL") if positive else ("FALL", "RISE")
    step = 5e-12
    lines += [".control", "set noaskquit"]
    for load in loads_pf:
        lines += [f"alter c{o} {load * 1e-12:.4e}",
                  f"tran {step:.3e} {stop:.4e}",
                  f"meas tran d_a TRIG v({i}) VAL={h_in} RISE=1 TARG v({o}) VAL={h} {r_out}=1",
                  f"meas tran d_b TRIG v({i}) VAL={h_in} FALL=1 TARG v({o}) VAL={h} {f_out}=1",
                  f"meas tran tr_a TRIG v({o}) VAL={0.2 * vout if positive else 0.8 * vout} {r_out}=1 "
                  f"TARG v({o}) VAL={0.8 * vout if positive else 0.2 * vout} {r_out}=1",
                  f"meas tran tr_b TRIG v({o}) VAL={0.8 * vout if positive else 0.2 * vout} {f_out}=1 "
                  f"TARG v({o}) VAL={0.2 * vout if positive else 0.8 * vout} {f_out}=1",
                  f"meas tran q_a INTEG i(VSUP) FROM=0 TO={t2:.4e}",
                  f"meas tran q_b INTEG i(VSUP) FROM={t2:.4e} TO={stop:.4e}"]
        if hv:      # the VDDH supply's charge, metered apart
            lines += [f"meas tran qh_a INTEG i(VSUPH) FROM=0 TO={t2:.4e}",
                      f"meas tran qh_b INTEG i(VSUPH) FROM={t2:.4e} TO={stop:.4e}",
                      f'echo "POINT {load} $&d_a $&d_b $&tr_a $&tr_b $&q_a $&q_b $&qh_a $&qh_b"']
        else:
            lines.append(f'echo "POINT {load} $&d_a $&d_b $&tr_a $&tr_b $&q_a $&q_b"')
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def clocked(arc):
    """A clock arc (timing type rising_edge / falling_edge): one input edge, one output edge."""
    return arc.get("type", "combinational") in ("rising_edge", "falling_edge")


def clock_arc_deck(netlist, cell, spec, arc, corner, slew_ns, loads_pf):
    """One deck for a clock arc: the other inputs start at `pre` (which sets the dynamic node),
    change to `when` before the clock edge, then the clock makes its active edge (`type`) and the
    output its one transition (`edge`); the clock's other edge (at t2) leaves the output held."""
    _, vdd, _ = CORNERS[corner]
    ramp, t1, t2, _ = _edge_times(slew_ns, spec.get("settle_ns", 3))
    inp, out = arc["from"], arc["to"]
    a = 0.0 if arc["type"] == "rising_edge" else vdd
    b = vdd - a
    pins = spec["pins"]
    lines = [f"* clock arc {inp}->{out} slew {slew_ns} ns", sim.header(corner), f".include {netlist}",
             f"VSUP vdd_dut 0 {vdd}",
             f"V{inp} {inp.lower()} 0 PWL(0 {a} {t1:.4e} {a} {t1 + ramp:.4e} {b} {t2:.4e} {b} {t2 + ramp:.4e} {a})"]
    for name, level in arc.get("when", {}).items():
        pre = arc.get("pre", {}).get(name, level)
        lines.append(f"V{name} {name.lower()} 0 PWL(0 {pre * vdd} 10p {pre * vdd} 30p {level * vdd})")
    lines.append(sim.instance(netlist, cell, {p: p.lower() for p in pins}))
    for p, (direction, _) in pins.items():
        if direction == "output":
            lines.append(f"C{p} {p.lower()} 0 {SIDE_LOAD_F}")
    o, i, h = out.lower(), inp.lower(), vdd / 2
    ie = "RISE" if arc["type"] == "rising_edge" else "FALL"
    oe = arc["edge"].upper()
    lo, hi = (0.2 * vdd, 0.8 * vdd) if oe == "RISE" else (0.8 * vdd, 0.2 * vdd)
    lines += [".control", "set noaskquit"]
    for load in loads_pf:
        lines += [f"alter c{o} {load * 1e-12:.4e}",
                  f"tran 5e-12 {t2:.4e}",
                  f"meas tran d_a TRIG v({i}) VAL={h} {ie}=1 TARG v({o}) VAL={h} {oe}=1",
                  f"meas tran tr_a TRIG v({o}) VAL={lo} {oe}=1 TARG v({o}) VAL={hi} {oe}=1",
                  f"meas tran q_a INTEG i(VSUP) FROM=0 TO={t2:.4e}",
                  f'echo "POINT {load} $&d_a $&tr_a $&q_a"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_clock_arc(netlist, cell, spec, arc, corner, slew_ns, loads_pf, workdir=None, deck=None):
    """Simulate one clock (or primed) arc at one slew over loads.
    Returns {load: {edge: dict(delay/trans/energy)}}."""
    _, vdd, _ = CORNERS[corner]
    out = sim.run_deck_text((deck or clock_arc_deck)(netlist, cell, spec, arc, corner, slew_ns, loads_pf), workdir,
                            name=f"arc_{arc['from']}_{arc['to']}_{corner}_{slew_ns}")
    points = {}
    for line in out.splitlines():
        if line.startswith("POINT"):
            load, d, tr, q = map(float, line.split()[1:])
            e = -q * vdd - (load * 1e-12 * vdd * vdd if arc["edge"] == "rise" else 0.0)
            points[load] = {arc["edge"]: dict(delay=d, trans=tr, energy=e)}
    if len(points) != len(loads_pf):
        raise RuntimeError(f"clock arc {arc['from']}->{arc['to']} {corner} slew {slew_ns}: "
                           f"{len(points)} of {len(loads_pf)} points measured")
    return points


PRIME_STEP_S = 1.5e-9      # each state of a primed arc's or constraint's sequence, plus
PRIME_S_PER_PF = 40e-9     # this much per pF of load: a stacked output settles 0.3 pF at slow in ~10 ns
PRIME_EDGE_S = 20e-12      # inputs' edges inside that sequence


def one_edge(arc):
    """An arc with one output edge: a clock arc, or a primed arc (its `edge`)."""
    return clocked(arc) or "prime" in arc


def _prime_step(loads_pf):
    return PRIME_STEP_S + PRIME_S_PER_PF * max(loads_pf)


def _prime_sources(spec, corner, prime, step, extra=None):
    """PWL sources for every input: the `prime` states one after another (PRIME_STEP_S each), then
    `extra` {pin: [(time, level 0/1), ...]} points appended. Returns (lines, end of the sequence).
    `prime` states last `step` s each."""
    _, vdd, _ = CORNERS[corner]
    inputs = [p for p, (d, _) in spec["pins"].items() if d == "input"]
    lines = []
    for p in inputs:
        v = pin_volts(spec, p, corner)
        pts, level = [(0.0, prime[0][p])], prime[0][p]
        for k, st in enumerate(prime[1:], 1):
            if st[p] != level:
                t = k * step
                pts += [(t, level), (t + PRIME_EDGE_S, st[p])]
                level = st[p]
        pts += (extra or {}).get(p, [])
        text = " ".join(f"{t if isinstance(t, str) else f'{t:.5e}'} {lv * v:.4g}" for t, lv in pts)
        lines.append(f"V{p} {p.lower()} 0 PWL({text})")
    return lines, len(prime) * step


def primed_arc_deck(netlist, cell, spec, arc, corner, slew_ns, loads_pf):
    """One deck for an arc with one output edge reached through a sequence of input states
    (`prime`, e.g. a clock cycle that sets the dynamic nodes); then `from` makes its edge at slew_ns
    and the output its one transition (`edge`). Energy: supply charge from that edge on."""
    _, vdd, _ = CORNERS[corner]
    ramp = slew_ns / 0.6 * 1e-9
    inp, out = arc["from"], arc["to"]
    last = arc["prime"][-1][inp]
    step = _prime_step(loads_pf)
    t_e = len(arc["prime"]) * step
    stop = t_e + ramp + 12e-9      # Y is the C2MOS stack itself: 0.3 pF at slow takes a few ns
    src, _ = _prime_sources(spec, corner, arc["prime"], step, {inp: [(t_e, last), (t_e + ramp, 1 - last)]})
    lines = [f"* primed arc {inp}->{out} slew {slew_ns} ns", sim.header(corner), f".include {netlist}",
             f"VSUP vdd_dut 0 {vdd}"] + src
    lines.append(sim.instance(netlist, cell, {p: p.lower() for p in spec["pins"]}))
    for p, (direction, _) in spec["pins"].items():
        if direction == "output":
            lines.append(f"C{p} {p.lower()} 0 {SIDE_LOAD_F}")
    o, i, h = out.lower(), inp.lower(), vdd / 2
    ie = "FALL" if last else "RISE"
    oe = arc["edge"].upper()
    lo, hi = (0.2 * vdd, 0.8 * vdd) if oe == "RISE" else (0.8 * vdd, 0.2 * vdd)
    td = f"TD={t_e - 10e-12:.5e}"
    lines += [".control", "set noaskquit"]
    for load in loads_pf:
        lines += [f"alter c{o} {load * 1e-12:.4e}",
                  f"tran 5e-12 {stop:.5e}",
                  f"meas tran d_a TRIG v({i}) VAL={h} {td} {ie}=1 TARG v({o}) VAL={h} {td} {oe}=1",
                  f"meas tran tr_a TRIG v({o}) VAL={lo} {td} {oe}=1 TARG v({o}) VAL={hi} {td} {oe}=1",
                  f"meas tran q_a INTEG i(VSUP) FROM={t_e:.5e} TO={stop:.5e}",
                  f'echo "POINT {load} $&d_a $&tr_a $&q_a"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def arc_key(arc, slew_ns):
    """Key of an arc's tables in characterise()'s data: primed arcs of one input pair differ by edge."""
    if "prime" in arc:
        return (arc["from"], arc["to"], slew_ns, arc["edge"])
    return (arc["from"], arc["to"], slew_ns)


# -- setup / hold of a latch: bisection on the held output, inside one ngspice run per point ------
CONSTRAINT_SLEWS_NS = [0.0186, 0.51636, 1.263]   # a 3 x 3 subset of the kit's CONSTRAINT_4x4 index
CONSTRAINT_RANGE_S = 1.5e-9      # D edge searched from this far before to this far after the clock
CONSTRAINT_STEPS = 13            # bisection steps: 3 ns / 2^13 = 0.37 ps
CONSTRAINT_BAND = 0.1            # the held output must end within 10 % of the rail


def constraint_deck(netlist, cell, spec, con, corner, clk_slew_ns, d_slew_ns):
    """Setup or hold of input `pin` against the closing clock edge (`type` setup_rising, hold_falling...).
    The inputs run through `prime` (ending with the latch transparent and `pin` at its old level), then
    `pin` makes its `edge` with its 50 % point tau before the clock's 50 % point. The output `to`
    (1 fF) is read well after both edges: setup passes when it ends at the new level (Y = D),
    hold when it ends at the old level. ngspice bisects tau between the two outcomes."""
    _, vdd, _ = CORNERS[corner]
    kind, clk_edge = con["type"].split("_")
    clk, pin, out = con["related"], con["pin"], con["to"]
    rc, rd = clk_slew_ns / 0.6 * 1e-9, d_slew_ns / 0.6 * 1e-9
    old = con["prime"][-1][pin]
    shut = 1 if clk_edge == "rising" else 0
    assert con["prime"][-1][clk] == 1 - shut, "prime must end with the latch transparent"
    t_p = len(con["prime"]) * PRIME_STEP_S
    span = max(CONSTRAINT_RANGE_S + rd / 2, rc / 2)
    tcm = t_p + 0.3e-9 + span
    stop = tcm + span + 2e-9
    extra = {clk: [(tcm - rc / 2, 1 - shut), (tcm + rc / 2, shut)],
             pin: [(f"{{{tcm - rd / 2:.5e}-tau}}", old), (f"{{{tcm + rd / 2:.5e}-tau}}", 1 - old)]}
    src, _ = _prime_sources(spec, corner, con["prime"], PRIME_STEP_S, extra)
    want = (1 - old) if kind == "setup" else old           # the level that passes
    cond = f"vy < {CONSTRAINT_BAND * vdd:.4g}" if want == 0 else f"vy > {(1 - CONSTRAINT_BAND) * vdd:.4g}"
    # setup passes for large tau (D early), hold for small tau (D late)
    lo, hi = (-CONSTRAINT_RANGE_S, CONSTRAINT_RANGE_S)
    good, bad = (hi, lo) if kind == "setup" else (lo, hi)
    lines = [f"* {con['type']} {pin} {con['edge']} vs {clk}, slews {clk_slew_ns} / {d_slew_ns} ns",
             sim.header(corner), f".include {netlist}", ".param tau=0", f"VSUP vdd_dut 0 {vdd}"] + src
    lines.append(sim.instance(netlist, cell, {p: p.lower() for p in spec["pins"]}))
    lines.append(f"C{out} {out.lower()} 0 {SIDE_LOAD_F}")
    run = [f"tran 5e-12 {stop:.5e}", f"meas tran vy FIND v({out.lower()}) AT={stop - 1e-12:.5e}"]
    lines += [".control", "set noaskquit", f"alterparam tau = {good:.5e}", "reset"] + run + [
        f"if {cond}", "  set ok_good = 1", "else", "  set ok_good = 0", "end",
        f"alterparam tau = {bad:.5e}", "reset"] + run + [
        f"if {cond}", "  set ok_bad = 1", "else", "  set ok_bad = 0", "end",
        f"set good = {good:.5e}", f"set bad = {bad:.5e}", "setplot const", "let k = 0",
        f"while k < {CONSTRAINT_STEPS}", "  setplot const", "  let mid = ($good + $bad) / 2", "  alterparam tau = $&mid", "  reset",
        *["  " + r for r in run],
        f"  if {cond}", "    set good = $&mid", "  else", "    set bad = $&mid", "  end",
        "  setplot const", "  let k = k + 1", "end",
        'echo "BOUND $ok_good $ok_bad $good $bad"', "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_constraint(netlist, cell, spec, con, corner, clk_slew_ns, d_slew_ns, workdir=None):
    """Setup (D before the clock) or hold (D after the clock) time in s, at the bisection's passing end."""
    out = sim.run_deck_text(constraint_deck(netlist, cell, spec, con, corner, clk_slew_ns, d_slew_ns), workdir,
                            name=f"{con['type']}_{con['pin']}_{corner}_{clk_slew_ns}_{d_slew_ns}")
    line = next((l for l in out.splitlines() if l.startswith("BOUND")), None)
    if line is None:
        raise RuntimeError(f"{con['type']} {corner}: no result\n" + out[-1500:])
    ok_good, ok_bad, good, _ = line.split()[1:]
    if ok_good != "1" or ok_bad != "0":
        raise RuntimeError(f"{con['type']} {con['pin']} {corner} slews {clk_slew_ns}/{d_slew_ns} ns: the held "
                           f"output does not change outcome within +-{CONSTRAINT_RANGE_S * 1e9} ns")
    tau = float(good)
    return tau if con["type"].startswith("setup") else -tau


def run_arc(netlist, cell, spec, arc, corner, slew_ns, loads_pf, workdir=None):
    """Simulate one arc at one slew over loads. Returns {load: dict(delay/transition/energy)}."""
    if "prime" in arc:
        return run_clock_arc(netlist, cell, spec, arc, corner, slew_ns, loads_pf, workdir,
                             deck=primed_arc_deck)
    if clocked(arc):
        return run_clock_arc(netlist, cell, spec, arc, corner, slew_ns, loads_pf, workdir)
    _, vdd, _ = CORNERS[corner]
    vout = pin_volts(spec, arc["to"], corner)
    positive = arc.get("sense", "positive_unate") == "positive_unate"
    out = sim.run_deck_text(arc_deck(netlist, cell, spec, arc, corner, slew_ns, loads_pf), workdir,
                        name=f"arc_{arc['from']}_{arc['to']}_{corner}_{slew_ns}")
    points = {}
    for line in out.splitlines():
        if line.startswith("POINT"):
            vals = list(map(float, line.split()[1:]))
            load, d_a, d_b, tr_a, tr_b, q_a, q_b = vals[:7]
            qh_a, qh_b = vals[7:9] if len(vals) == 9 else (0.0, 0.0)
            h_a, h_b = -qh_a * VDDH[corner], -qh_b * VDDH[corner]     # VDDH shares
            e_a, e_b = -q_a * vdd + h_a, -q_b * vdd + h_b
            c_v2 = load * 1e-12 * vout * vout      # the load charges from the output's own supply
            # input rise makes the output rise (positive) or fall (negative unate)
            rise = dict(delay=d_a, trans=tr_a, energy=e_a - c_v2, vddh=h_a) if positive else \
                dict(delay=d_b, trans=tr_b, energy=e_b - c_v2, vddh=h_b)
            fall = dict(delay=d_b, trans=tr_b, energy=e_b, vddh=h_b) if positive else \
                dict(delay=d_a, trans=tr_a, energy=e_a, vddh=h_a)
            points[load] = {"rise": rise, "fall": fall}
    if len(points) != len(loads_pf):
        raise RuntimeError(f"arc {arc['from']}->{arc['to']} {corner} slew {slew_ns}: "
                           f"{len(points)} of {len(loads_pf)} points measured")
    return points


def pin_cap_deck(netlist, cell, spec, pin, when, corner):
    _, vdd, _ = CORNERS[corner]
    vin = pin_volts(spec, pin, corner)
    lines = [f"* input capacitance of {pin}", sim.header(corner), f".include {netlist}",
             sim.supplies(netlist, cell, corner),
             f"V{pin} {pin.lower()} 0 PWL(0 0 0.1n 0 0.2n {vin} 2.1n {vin} 2.2n 0)"]
    for name, level in when.items():
        if name != pin:
            lines.append(f"V{name} {name.lower()} 0 {level * pin_volts(spec, name, corner)}")
    lines.append(sim.instance(netlist, cell, {p: p.lower() for p in spec["pins"]}))
    for p, (direction, _) in spec["pins"].items():
        if direction == "output":
            lines.append(f"C{p} {p.lower()} 0 {SIDE_LOAD_F}")
    lines += [".tran 2p 4.2n", ".meas tran qr INTEG i(V%s) FROM=0.05n TO=2n" % pin,
              ".meas tran qf INTEG i(V%s) FROM=2.05n TO=4.1n" % pin, ".end", ""]
    return "\n".join(lines)


def leakage_deck(netlist, cell, spec, states, corner):
    _, vdd, _ = CORNERS[corner]
    inputs = [p for p, (d, _) in spec["pins"].items() if d == "input"]
    hv = sim.has_vddh(netlist, cell)
    lines = ["* leakage per input state", sim.header(corner), f".include {netlist}",
             sim.supplies(netlist, cell, corner)]
    lines += [f"V{p} {p.lower()} 0 0" for p in inputs]
    lines.append(sim.instance(netlist, cell, {p: p.lower() for p in spec["pins"]}))
    lines += [".control", "set noaskquit"]
    for k, state in enumerate(states):
        lines += [f"alter V{p} dc={state[p] * pin_volts(spec, p, corner)}" for p in inputs]
        lines += ["op", f'echo "LEAK {k} $&i(VSUP)' + (' $&i(VSUPH)"' if hv else '"')]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def characterise(netlist: Path, spec: dict, corner: str, workdir: Path):
    """Full Liberty data for one corner: tables per arc, pin caps, leakage per state."""
    cell = spec["cell"]
    _, vdd, _ = CORNERS[corner]
    arcs = spec["arcs"]
    inputs = [p for p, (d, _) in spec["pins"].items() if d == "input"]
    tasks = [(a, s) for a in arcs for s in SLEWS_NS]
    with ThreadPoolExecutor(jobs()) as pool:
        futs = {arc_key(a, s): pool.submit(run_arc, netlist, cell, spec, a, corner, s, LOADS_PF,
                                                     workdir / "_".join(map(str, arc_key(a, s))))
                for a, s in tasks}
        caps = {}
        for p in inputs:
            when = next((a.get("when", {}) for a in arcs if a["from"] == p), {})
            caps[p] = pool.submit(lambda p=p, when=when: sim.run_deck(
                pin_cap_deck(netlist, cell, spec, p, when, corner), workdir / f"cap_{p}", name="cap"))
        states = [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
        leak = pool.submit(sim.run_deck_text, leakage_deck(netlist, cell, spec, states, corner),
                           workdir / "leak", "leak")
        cons = {(k, c["type"], cs, ds): pool.submit(run_constraint, netlist, cell, spec, c, corner, cs, ds,
                                                     workdir / f"con{k}_{cs}_{ds}")
                for k, c in enumerate(spec.get("constraints", []))
                for cs in CONSTRAINT_SLEWS_NS for ds in CONSTRAINT_SLEWS_NS}
        tables = {k: f.result() for k, f in futs.items()}
        constraints = {k: f.result() for k, f in cons.items()}
        pin_caps = {}
        for p, f in caps.items():
            r = f.result()
            pin_caps[p] = (abs(r["qr"]) + abs(r["qf"])) / 2 / pin_volts(spec, p, corner)
        leakage = []
        for line in leak.result().splitlines():
            if line.startswith("LEAK"):
                k, i, *ih = line.split()[1:]
                leakage.append((states[int(k)], abs(float(i)) * vdd + sum(abs(float(v)) * VDDH[corner] for v in ih)))
    return {"corner": corner, "vdd": vdd, "tables": tables, "pin_caps": pin_caps, "leakage": leakage,
            "constraints": constraints}


# -- Liberty writer -----------------------------------------------------------------------------
def _fmt(v):
    return f"{v:.5g}"


def _table(kind, grid):
    rows = ", \\\n".join('            "' + ", ".join(_fmt(v) for v in row) + '"' for row in grid)
    return (f"        {kind} (TIMING_DELAY_7x7ds1) {{\n"
            f'          index_1 ("{", ".join(_fmt(s) for s in SLEWS_NS)}");\n'
            f'          index_2 ("{", ".join(_fmt(c) for c in LOADS_PF)}");\n'
            f"          values ( \\\n{rows} \\\n          );\n        }}\n")


def _ptable(kind, grid):
    return _table(kind, grid).replace("TIMING_DELAY_7x7ds1", "POWER_7x7ds1")


def _when(state):
    return "&".join(("" if v else "!") + p for p, v in state.items())


def _clock_arc_text(arc, data):
    """A clock arc: the active clock edge and the one output edge it causes (no timing_sense)."""
    edge, pin = arc["edge"], arc["to"]
    tab = lambda q, k: [[data["tables"][(arc["from"], pin, s)][c][edge][q] * k for c in LOADS_PF]  # noqa: E731
                        for s in SLEWS_NS]
    out = ["      timing () {", f'        related_pin : "{arc["from"]}";', f"        timing_type : {arc['type']};",
           _table(f"cell_{edge}", tab("delay", 1e9)).rstrip("\n"),
           _table(f"{edge}_transition", tab("trans", 1e9)).rstrip("\n"), "      }",
           "      internal_power () {", f'        related_pin : "{arc["from"]}";',
           _ptable(f"{edge}_power", tab("energy", 1e12)).rstrip("\n"), "      }"]
    return out


def _primed_group_text(group, data):
    """Primed arcs of one input and timing type (e.g. a latch's opening edge to Y rising and to Y
    falling) as one timing group, each with its own output edge."""
    first = group[0]
    out = ["      timing () {", f'        related_pin : "{first["from"]}";']
    if not clocked(first):
        out.append(f"        timing_sense : {first.get('sense', 'positive_unate')};")
    out.append(f"        timing_type : {first.get('type', 'combinational')};")
    power = []
    for arc in group:
        edge = arc["edge"]
        tab = lambda q, k: [[data["tables"][arc_key(arc, s)][c][edge][q] * k for c in LOADS_PF]  # noqa: E731
                            for s in SLEWS_NS]
        out += [_table(f"cell_{edge}", tab("delay", 1e9)).rstrip("\n"),
                _table(f"{edge}_transition", tab("trans", 1e9)).rstrip("\n")]
        power.append(_ptable(f"{edge}_power", tab("energy", 1e12)).rstrip("\n"))
    return out + ["      }", "      internal_power () {", f'        related_pin : "{first["from"]}";'] + power + \
        ["      }"]


def _constraint_text(spec, data, pin):
    """Setup and hold tables of an input against its clock: index_1 the clock's slew, index_2 the pin's."""
    out = []
    idx = ", ".join(_fmt(s) for s in CONSTRAINT_SLEWS_NS)
    for k, con in enumerate(spec.get("constraints", [])):
        if con["pin"] != pin:
            continue
        rows = ", \\\n".join('            "' + ", ".join(
            _fmt(data["constraints"][(k, con["type"], cs, ds)] * 1e9) for ds in CONSTRAINT_SLEWS_NS) + '"'
            for cs in CONSTRAINT_SLEWS_NS)
        out += ["      timing () {", f'        related_pin : "{con["related"]}";',
                f"        timing_type : {con['type']};",
                f"        {con['edge']}_constraint (CONSTRAINT_3x3) {{",
                f'          index_1 ("{idx}");', f'          index_2 ("{idx}");',
                f"          values ( \\\n{rows} \\\n          );", "        }", "      }"]
    return out


def liberty_text(spec, data, area_um2):
    corner = data["corner"]
    section, vdd, temp = CORNERS[corner]
    lib = f"forge_slices_{LIB_SUFFIX[corner]}"
    cell = spec["cell"]
    out = [f"library ({lib}) {{",
           '  comment : "forge-slices: characterised with ngspice on the klayout-pex (2.5D, CC) netlist";',
           "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);", '  current_unit : "1uA";',
           '  leakage_power_unit : "1pW";', '  pulling_resistance_unit : "1kohm";', '  time_unit : "1ns";',
           '  voltage_unit : "1V";', "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
           "  default_inout_pin_cap : 0.006;", "  default_input_pin_cap : 0.006;",
           "  default_max_capacitance : 0.3;", "  default_max_transition : 2.5074;",
           "  default_output_pin_cap : 0;",
           "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
           "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
           "  slew_derate_from_library : 1;",
           "  slew_lower_threshold_pct_fall : 20;", "  slew_lower_threshold_pct_rise : 20;",
           "  slew_upper_threshold_pct_fall : 80;", "  slew_upper_threshold_pct_rise : 80;",
           "  nom_process : 1;", f"  nom_temperature : {_fmt(temp)};", f"  nom_voltage : {_fmt(vdd)};",
           f"  operating_conditions ({lib}) {{", "    process : 1;", f"    temperature : {_fmt(temp)};",
           f"    voltage : {_fmt(vdd)};", "  }", f"  default_operating_conditions : {lib};",
           "  lu_table_template (TIMING_DELAY_7x7ds1) {", "    variable_1 : input_net_transition;",
           "    variable_2 : total_output_net_capacitance;",
           f'    index_1 ("{", ".join(_fmt(s) for s in SLEWS_NS)}");',
           f'    index_2 ("{", ".join(_fmt(c) for c in LOADS_PF)}");', "  }",
           "  power_lut_template (POWER_7x7ds1) {", "    variable_1 : input_transition_time;",
           "    variable_2 : total_output_net_capacitance;",
           f'    index_1 ("{", ".join(_fmt(s) for s in SLEWS_NS)}");',
           f'    index_2 ("{", ".join(_fmt(c) for c in LOADS_PF)}");', "  }",
           ]
    if spec.get("constraints"):
        out += ["  lu_table_template (CONSTRAINT_3x3) {", "    variable_1 : related_pin_transition;",
                "    variable_2 : constrained_pin_transition;",
                f'    index_1 ("{", ".join(_fmt(s) for s in CONSTRAINT_SLEWS_NS)}");',
                f'    index_2 ("{", ".join(_fmt(s) for s in CONSTRAINT_SLEWS_NS)}");', "  }"]
    # supply rails: VDD and VSS for every cell; VDDH where a pin is in the 3.3 V domain or the cell
    # has a VDDH supply pin (level shifters)
    power = ["VDD"] + list(spec.get("supplies", {}))
    levels = {"VDD": vdd, "VSS": 0.0}
    if spec.get("supplies") or "VDDH" in spec.get("domains", {}).values():
        levels["VDDH"] = VDDH[corner]
    out += [f"  voltage_map ({n}, {_fmt(v)});" for n, v in levels.items()]
    out += [f"  cell ({cell}) {{", f"    area : {_fmt(area_um2)};", f'    cell_footprint : "{cell}";']
    extra = spec.get("liberty", {})          # optional attributes (isolation / level-shifter cells)
    out += [f"    {k} : {v};" for k, v in extra.get("cell", {}).items()]
    for n in power + ["VSS"]:
        kind = "primary_ground" if n == "VSS" else "primary_power"
        out += [f"    pg_pin ({n}) {{", f"      voltage_name : {n};", f"      pg_type : {kind};", "    }"]

    def rails(pin):
        """related power / ground pins of a signal pin (and the level of a 3.3 V input)."""
        dom = spec.get("domains", {}).get(pin, "VDD")
        own = dom if dom in power else "VDD"
        lines = [f"      related_power_pin : {own};", "      related_ground_pin : VSS;"]
        if dom != own:       # driven from a supply the cell does not have (down shifters' inputs)
            lines.append(f"      input_signal_level : {dom};")
        return lines

    def attr(k, v):
        v = str(v)
        return f"      {k} {v};" if v.startswith("(") else f"      {k} : {v};"
    leaks = data["leakage"]
    out.append(f"    cell_leakage_power : {_fmt(sum(l for _, l in leaks) / len(leaks) * 1e12)};")
    for state, l in leaks:
        out += ["    leakage_power () {", f"      value : {_fmt(l * 1e12)};", f'      when : "{_when(state)}";', "    }"]
    if spec.get("latch"):                    # a level-sensitive latch: state IQ, enable, data
        out += ['    latch ("IQ", "IQN") {', f'      enable : "{spec["latch"]["enable"]}";',
                f'      data_in : "{spec["latch"]["data_in"]}";', "    }"]
    for pin, (direction, _) in spec["pins"].items():
        if direction == "input":
            out += [f"    pin ({pin}) {{", '      direction : "input";']
            if pin in spec.get("clock_pins", []):
                out.append("      clock : true;")
            out.append(f"      capacitance : {_fmt(data['pin_caps'][pin] * 1e12)};")
            out += rails(pin)
            out += [attr(k, v) for k, v in extra.get("pins", {}).get(pin, {}).items()]
            out += _constraint_text(spec, data, pin)
            out.append("    }")
    for pin, (direction, _) in spec["pins"].items():
        if direction != "output":
            continue
        out += [f"    pin ({pin}) {{", '      direction : "output";']
        out += rails(pin)
        out += [attr(k, v) for k, v in extra.get("pins", {}).get(pin, {}).items()]
        if pin in spec.get("function", {}):
            out.append(f'      function : "{spec["function"][pin]}";')
        out.append("      max_capacitance : 0.3;")
        done = set()
        for arc in (a for a in spec["arcs"] if a["to"] == pin):
            if "prime" in arc:
                key = (arc["from"], arc.get("type", "combinational"))
                if key not in done:
                    done.add(key)
                    out += _primed_group_text([a for a in spec["arcs"] if a["to"] == pin and "prime" in a and
                                               (a["from"], a.get("type", "combinational")) == key], data)
                continue
            if clocked(arc):
                out += _clock_arc_text(arc, data)
                continue
            grid = {k: [[data["tables"][(arc["from"], pin, s)][c][edge][q] for c in LOADS_PF] for s in SLEWS_NS]
                    for k, (edge, q) in {"cell_rise": ("rise", "delay"), "rise_transition": ("rise", "trans"),
                                         "cell_fall": ("fall", "delay"), "fall_transition": ("fall", "trans"),
                                         "rise_power": ("rise", "energy"), "fall_power": ("fall", "energy")}.items()}
            scale = {"cell_rise": 1e9, "rise_transition": 1e9, "cell_fall": 1e9, "fall_transition": 1e9,
                     "rise_power": 1e12, "fall_power": 1e12}
            grid = {k: [[v * scale[k] for v in row] for row in g] for k, g in grid.items()}
            out += ["      timing () {", f'        related_pin : "{arc["from"]}";',
                    f"        timing_sense : {arc.get('sense', 'positive_unate')};",
                    "        timing_type : combinational;"]
            out += [_table(k, grid[k]).rstrip("\n") for k in ("cell_rise", "rise_transition", "cell_fall",
                                                              "fall_transition")]
            out += ["      }", "      internal_power () {", f'        related_pin : "{arc["from"]}";',
                    _ptable("rise_power", grid["rise_power"]).rstrip("\n"),
                    _ptable("fall_power", grid["fall_power"]).rstrip("\n"), "      }"]
        out.append("    }")
    out += ["  }", "}", ""]
    return "\n".join(out)
