"""NLDM characterisation with ngspice on the extracted netlist, written as kit-style Liberty.

Thresholds as the kit's Liberty: delays at 50 %, transitions 20-80 %, slew index = 20-80 % time.
Internal energy: the rising output's supply energy less C*V^2 (the load's charge), the falling
output's supply energy as is; tools add 0.5*C*V^2 per transition for the load.

One ngspice process per arc: every slew and load of the arc is a point in one `.control` loop
(slew, settle window and prime step are deck parameters; `alterparam` + `reset` per point). Every
point is checked: the output crossed 20 % and 80 %, ended within SETTLE_BAND of its rail and still
(a TSPC output may rest a few % off its rail: it must have stopped moving, not reached it), and for a
rising output the supply gave at least the load's C V^2, less the charge the input's edge itself
delivered (gate coupling pushes charge into VDD; a falling output's supply energy may be negative). A point that fails is run again in a window twice as
long, up to SETTLE_GROWTHS times; then the run stops naming the arc, slew, load and corner.
Pin capacitance and leakage share one more process per cell.
"""
import itertools
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import sim
from .tech import CORNERS, LIB_SUFFIX, VDDH, cpus, pin_volts

SLEWS_NS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]   # kit TIMING_DELAY_7x7ds1
LOADS_PF = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
SIDE_LOAD_F = 1e-15            # outputs not under test
HOLD_LOAD_F = 1e-9             # pin capacitance: outputs held at their level (as the kit's Liberty)
CAP_SLEW_NS = SLEWS_NS[1]      # pin capacitance: the input's edge

# ngspice's largest step is min(tstep, span/50) unless given: a 5 ps tstep forced 13,000 steps through
# every held phase. Tight truncation control keeps steps small on edges only: against a 1 ps step,
# fs_tspc_nff's delays and transitions within 1.5 % at a 50 ps step (40 times faster); a 200 ps
# largest step then moved fs_bit3's figures by at most 1.5 % and the kit cells' errors by < 0.5 %.
TRAN_STEP_S = 50e-12
TRAN_TMAX_S = 200e-12
# The benches' options (sim.BENCH_OPTIONS); its 1 POhm shunt on every node also lets the operating
# point of a cell whose loops fight (fs_bit0's clear against its dual inverter) converge.
TRAN_OPTIONS = sim.BENCH_OPTIONS

SETTLE_S = 2e-9                # a point's first window after its edge, plus
SETTLE_S_PER_PF = 40e-9        # this much per pF of load (a stacked output takes ~10 ns at 0.3 pF, slow)
SETTLE_GROWTHS = 4             # window doubled at most this often (16 x) before the run stops
SETTLE_BAND = 0.10             # the output must end within 10 % of its rail,
SETTLE_STILL = 0.005           # and have moved less than 0.5 % of its swing over the window's last fifth
ENERGY_SLACK_J = 1e-15         # sign checks allow this much (numerical noise)
FAILED = -1e30                 # a measurement that did not happen keeps this value

# Input edges are S-shaped (tanh), as a driving gate's output, not linear ramps: the kit's tables of
# sg13g2_inv_1 and nand2_1 came out 3-6 % closer with this shape (docs/charact-accuracy.md). An edge
# lasts `ramp` = RAMP_PER_SLEW x its 20-80 % time, sampled at EDGE_POINTS points.
EDGE_POINTS = 33
_TANH4 = math.tanh(4.0)
RAMP_PER_SLEW = 8.0 / (2 * math.atanh(0.6 * _TANH4))     # ~5.77: 20-80 % of the shape is the slew


def _edge_shape(f):
    """Fraction of the swing reached at fraction f of the edge (0 -> 0, 1 -> 1)."""
    return (math.tanh(8.0 * (f - 0.5)) + _TANH4) / (2 * _TANH4)


def edge_points(start, lo, hi):
    """PWL points of one edge from level lo to hi starting at deck expression `start`."""
    fracs = [k / (EDGE_POINTS - 1) for k in range(EDGE_POINTS)]
    return [(f"{{{start}+{f:.5f}*ramp}}", lo + (hi - lo) * _edge_shape(f)) for f in fracs]


def _pwl(points):
    return "PWL(" + " ".join(f"{t if isinstance(t, str) else f'{t:.5e}'} {v:.5g}" for t, v in points) + ")"


PRIME_STEP_S = 1.5e-9      # each state of a primed arc's or constraint's sequence, plus
PRIME_S_PER_PF = 40e-9     # this much per pF of load: a stacked output settles 0.3 pF at slow in ~10 ns
PRIME_EDGE_S = 20e-12      # inputs' edges inside that sequence
T1_S = 0.1e-9              # first input edge of a combinational or clock arc


def pin_slews(spec, pin, index=SLEWS_NS):
    """The slews of an index a pin is characterised at: all of them, or those up to the
    `max_transition` (ns) cell.yaml gives the pin (a TSPC clock input fails with slower edges)."""
    limit = spec.get("max_transition", {}).get(pin)
    return [s for s in index if limit is None or s <= limit + 1e-9]


def arc_slews(spec, arc):
    """The input slews an arc's tables are characterised at."""
    return pin_slews(spec, arc["from"])


def clocked(arc):
    """A clock arc (timing type rising_edge / falling_edge): one input edge, one output edge."""
    return arc.get("type", "combinational") in ("rising_edge", "falling_edge")


def one_edge(arc):
    """An arc with one output edge: a clock arc, or a primed arc (its `edge`)."""
    return clocked(arc) or "prime" in arc


def arc_key(arc, slew_ns):
    """Key of an arc's tables in characterise()'s data: primed arcs of one input pair differ by edge."""
    if "prime" in arc:
        return (arc["from"], arc["to"], slew_ns, arc["edge"])
    return (arc["from"], arc["to"], slew_ns)


def _prime_sources(spec, corner, prime, step, extra=None):
    """PWL sources for every input: the `prime` states one after another, `step` each (a number or
    a deck expression), then `extra` {pin: [(time, level 0/1), ...]} points appended (times are
    numbers or deck expressions). Returns the source lines."""
    inputs = [p for p, (d, _) in spec["pins"].items() if d == "input"]
    lines = []
    for p in inputs:
        v = pin_volts(spec, p, corner)
        pts, level = [(0.0, prime[0][p])], prime[0][p]
        for k, st in enumerate(prime[1:], 1):
            if st[p] != level:
                t = k * step if isinstance(step, float) else f"{{{k}*{step}}}"
                t2 = t + PRIME_EDGE_S if isinstance(step, float) else f"{{{k}*{step}+{PRIME_EDGE_S:.4e}}}"
                pts += [(t, level), (t2, st[p])]
                level = st[p]
        pts += (extra or {}).get(p, [])
        text = " ".join(f"{t if isinstance(t, str) else f'{t:.5e}'} {lv * v:.5g}" for t, lv in pts)
        lines.append(f"V{p} {p.lower()} 0 PWL({text})")
    return lines


# -- arcs -------------------------------------------------------------------------------------------
class _Arc:
    """One arc's deck geometry: sources, output events and where each event ends.

    kind: 'comb' (input rises at T1, falls at t2: two output events a, b), 'clock' (the clock's
    active edge at T1, one output event), 'primed' (the prime sequence, then `from` makes its edge at
    t_e = n * pstep, one output event). Times are deck expressions in ramp, settle, pstep."""

    def __init__(self, netlist, cell, spec, arc, corner):
        self.netlist, self.cell, self.spec, self.arc, self.corner = Path(netlist).resolve(), cell, spec, arc, corner
        self.vdd = CORNERS[corner][1]
        self.inp, self.out = arc["from"], arc["to"]
        self.vin = pin_volts(spec, self.inp, corner)      # a 3.3 V-domain input swings to VDDH
        self.vout = pin_volts(spec, self.out, corner)     # and so does a 3.3 V-domain output
        self.hv = sim.has_vddh(netlist, cell)
        self.kind = "primed" if "prime" in arc else "clock" if clocked(arc) else "comb"

    def times(self, ramp, settle, pstep):
        """Numeric (start of the measured edge, end of event a, end of the run) for one point."""
        if self.kind == "primed":
            t_e = len(self.arc["prime"]) * pstep
            return t_e, t_e + ramp + settle, t_e + ramp + settle
        t2 = T1_S + 2 * ramp + settle
        return T1_S, t2, (t2 + 2 * ramp + settle) if self.kind == "comb" else t2

    def sources(self):
        arc, spec, vin, vdd = self.arc, self.spec, self.vin, self.vdd
        i = self.inp
        if self.kind == "primed":
            last = arc["prime"][-1][i]
            n = len(arc["prime"])
            return _prime_sources(spec, self.corner, arc["prime"], "pstep",
                                  {i: edge_points(f"{n}*pstep", last, 1 - last)})
        t1, t2 = f"{T1_S:.4e}", f"{T1_S:.4e}+2*ramp+settle"
        if self.kind == "clock":
            a = 0.0 if arc["type"] == "rising_edge" else vin
            lines = [f"V{i} {i.lower()} 0 " + _pwl([(0.0, a)] + edge_points(t1, a, vin - a) +
                                                  edge_points(t2, vin - a, a))]
            for name, level in arc.get("when", {}).items():
                v = pin_volts(spec, name, self.corner)
                pre = arc.get("pre", {}).get(name, level)
                lines.append(f"V{name} {name.lower()} 0 PWL(0 {pre * v} 10p {pre * v} 30p {level * v})")
            return lines
        lines = [f"V{i} {i.lower()} 0 " + _pwl([(0.0, 0.0)] + edge_points(t1, 0.0, vin) + edge_points(t2, vin, 0.0))]
        lines += [f"V{name} {name.lower()} 0 {level * pin_volts(spec, name, self.corner)}"
                  for name, level in arc.get("when", {}).items()]
        return lines

    def events(self):
        """[(name, input edge, output edge)] measured per point."""
        if self.kind == "comb":
            positive = self.arc.get("sense", "positive_unate") == "positive_unate"
            return [("a", "RISE", "RISE" if positive else "FALL"), ("b", "FALL", "FALL" if positive else "RISE")]
        if self.kind == "clock":
            return [("a", "RISE" if self.arc["type"] == "rising_edge" else "FALL", self.arc["edge"].upper())]
        last = self.arc["prime"][-1][self.inp]
        return [("a", "FALL" if last else "RISE", self.arc["edge"].upper())]

    def deck(self, points):
        """points: [(slew ns, load pF, settle s)]; one `.control` loop over them."""
        o, i = self.out.lower(), self.inp.lower()
        lines = [f"* arc {self.inp}->{self.out} ({self.kind})", sim.header(self.corner), TRAN_OPTIONS,
                 f".include {self.netlist}", ".param ramp=1e-10 settle=2e-9 pstep=1.5e-9",
                 sim.supplies(self.netlist, self.cell, self.corner)] + self.sources()
        lines.append(sim.instance(self.netlist, self.cell, {p: p.lower() for p in self.spec["pins"]}))
        for p, (direction, _) in self.spec["pins"].items():
            if direction == "output":
                lines.append(f"C{p} {p.lower()} 0 {SIDE_LOAD_F}")
        lines += [".control", "set noaskquit"]
        names = POINT_FIELDS
        for k, (slew, load, settle) in enumerate(points):
            ramp = slew * RAMP_PER_SLEW * 1e-9
            pstep = PRIME_STEP_S + PRIME_S_PER_PF * load
            t_e, t_a, stop = self.times(ramp, settle, pstep)
            lines += [f"alterparam ramp = {ramp:.6e}", f"alterparam settle = {settle:.6e}",
                      f"alterparam pstep = {pstep:.6e}", "reset", f"alter c{o} {load * 1e-12:.4e}",
                      f"tran {TRAN_STEP_S:.3e} {stop:.6e} 0 {TRAN_TMAX_S:.3e}"]
            lines += [f"let {n} = {FAILED:g}" for n in names]
            ends = {"a": (t_e, t_a), "b": (t_a, stop)}
            for ev, ie, oe in self.events():
                start, end = ends[ev]
                td = f"TD={start - 10e-12:.6e}"
                lo, hi = (0.2, 0.8) if oe == "RISE" else (0.8, 0.2)
                lines += [f"meas tran d_{ev} TRIG v({i}) VAL={self.vin / 2:.4g} {td} {ie}=1 "
                          f"TARG v({o}) VAL={self.vout / 2:.4g} {td} {oe}=1",
                          f"meas tran tr_{ev} TRIG v({o}) VAL={lo * self.vout:.4g} {td} {oe}=1 "
                          f"TARG v({o}) VAL={hi * self.vout:.4g} {td} {oe}=1",
                          f"meas tran v_{ev} FIND v({o}) AT={end - 1e-12:.6e}",
                          f"meas tran w_{ev} FIND v({o}) AT={end - 0.2 * (end - start):.6e}",
                          f"meas tran q_{ev} INTEG i(VSUP) FROM={start:.6e} TO={end:.6e}",
                          f"meas tran qi_{ev} INTEG i(V{self.inp}) FROM={start:.6e} TO={end:.6e}"]
                if self.hv:      # the VDDH supply's charge, metered apart
                    lines.append(f"meas tran qh_{ev} INTEG i(VSUPH) FROM={start:.6e} TO={end:.6e}")
            lines.append(f'echo "POINT {k} ' + " ".join(f"{n}=$&{n}" for n in names) + '"')
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def judge(self, fields, load):
        """{edge: dict(delay, trans, energy, vddh)} of one point, or the reason it cannot be used."""
        c_v2 = load * 1e-12 * self.vout ** 2      # the load charges from the output's own supply
        result = {}
        for ev, _, oe in self.events():
            d, tr, v, w, q, qh, qi = (fields[f"{n}_{ev}"] for n in ("d", "tr", "v", "w", "q", "qh", "qi"))
            edge = oe.lower()
            if d == FAILED or tr == FAILED:
                return f"output {edge} did not cross 20 % and 80 % of its swing"
            if tr <= 0:
                return f"output {edge} transition {tr:.3g} s is not positive"
            rail = self.vout if edge == "rise" else 0.0
            if abs(v - rail) > SETTLE_BAND * self.vout:
                return f"output {edge} ended at {v:.3f} V, not within {SETTLE_BAND:.0%} of {rail:g} V"
            if abs(v - w) > SETTLE_STILL * self.vout:
                return f"output {edge} still moving at the window's end ({w:.4f} V -> {v:.4f} V)"
            h = -qh * VDDH[self.corner] if self.hv and qh != FAILED else 0.0
            total = -q * self.vdd + h
            # the input's edge can push at most its own charge into the supply (gate coupling; a 3.3 V
            # input into a thick-oxide gate pushes more than a 1 fF load takes)
            coupled = abs(qi) * self.vdd if qi != FAILED else 0.0
            if edge == "rise" and total < (1 - SETTLE_BAND) * c_v2 - coupled - ENERGY_SLACK_J:
                return (f"supply gave {total * 1e15:.2f} fJ for a rising output that needs C V^2 = "
                        f"{c_v2 * 1e15:.2f} fJ (less at most {coupled * 1e15:.2f} fJ the input's edge pushed in)")
            result[edge] = dict(delay=d, trans=tr, energy=total - (c_v2 if edge == "rise" else 0.0), vddh=h)
        return result

    def run(self, slews, loads, workdir=None):
        """{(slew, load): {edge: figures}} for every point, each checked (see the module's text)."""
        settle = {(s, c): SETTLE_S + SETTLE_S_PER_PF * c for s in slews for c in loads}
        todo, done, why = list(settle), {}, {}
        tag = f"{self.inp}_{self.out}_{self.arc.get('edge', '')}_{self.corner}".replace("__", "_")
        for growth in range(SETTLE_GROWTHS + 1):
            points = [(s, c, settle[(s, c)]) for s, c in todo]
            out = sim.run_deck_text(self.deck(points), workdir, name=f"arc_{tag}_{growth}")
            got = _points(out, len(points), f"arc {self.inp}->{self.out} {self.corner}")
            for k, (s, c, _) in enumerate(points):
                verdict = self.judge(got[k], c)
                if isinstance(verdict, str):
                    why[(s, c)] = verdict
                else:
                    done[(s, c)] = verdict
            todo = [p for p in todo if p not in done]
            if not todo:
                return done
            for p in todo:
                settle[p] *= 2
        s, c = todo[0]
        raise RuntimeError(f"arc {self.inp}->{self.out} ({self.arc.get('edge', 'both edges')}) at {self.corner}, "
                           f"slew {s} ns, load {c} pF: {why[(s, c)]} after a {settle[(s, c)] / 2 * 1e9:.1f} ns "
                           f"window ({len(todo)} point(s) failed)")


POINT_FIELDS = ("d_a", "tr_a", "v_a", "w_a", "q_a", "qh_a", "qi_a", "d_b", "tr_b", "v_b", "w_b", "q_b", "qh_b", "qi_b")


def _points(out, count, what):
    """Parse `POINT k name=value ...` lines: every field named, present once, and a number (a missing
    field is an error, never a shift of the others)."""
    got = {}
    for line in out.splitlines():
        if line.startswith("POINT "):
            k, *fields = line.split()[1:]
            try:
                pairs = [f.split("=") for f in fields]
                row = {name: float(value) for name, value in pairs}
            except ValueError:
                raise RuntimeError(f"{what}: unreadable measurement line {line!r}") from None
            if sorted(row) != sorted(POINT_FIELDS) or len(pairs) != len(POINT_FIELDS):
                raise RuntimeError(f"{what}: measurement line {line!r} lacks "
                                   f"{sorted(set(POINT_FIELDS) - set(row))} or repeats a field")
            got[int(k)] = row
    if len(got) != count:
        raise RuntimeError(f"{what}: {len(got)} of {count} points printed by ngspice")
    return got


def run_arc_table(netlist, cell, spec, arc, corner, slews_ns, loads_pf, workdir=None):
    """{slew: {load: {edge: dict(delay, trans, energy, vddh)}}} from one ngspice process."""
    res = _Arc(netlist, cell, spec, arc, corner).run(slews_ns, loads_pf, workdir)
    return {s: {c: res[(s, c)] for c in loads_pf} for s in slews_ns}


def run_arc(netlist, cell, spec, arc, corner, slew_ns, loads_pf, workdir=None):
    """One slew over loads: {load: {edge: dict(delay, trans, energy, vddh)}}."""
    return run_arc_table(netlist, cell, spec, arc, corner, [slew_ns], loads_pf, workdir)[slew_ns]


# -- pin capacitance and leakage: one process per cell ------------------------------------------------
def static_deck(netlist, cell, spec, corner, caps, states, cap_slew_ns=CAP_SLEW_NS, leak_reset=False):
    """caps: [(pin, {other input: level})]: each input's charge over the 20-80 % band of its rising
    and its falling edge, the outputs held (HOLD_LOAD_F), as the kit's rise_/fall_capacitance.
    states: input states for leakage (operating point), measured first: the pin capacitances'
    `reset` re-reads the deck, which drops the leakage part's `alter`s."""
    inputs = [p for p, (d, _) in spec["pins"].items() if d == "input"]
    ramp = cap_slew_ns / 0.6 * 1e-9
    t1, t2, stop = 0.2e-9, 2.2e-9, 4.4e-9
    params = " ".join(f"b_{p}=0 s_{p}=0" for p in inputs)
    lines = ["* pin capacitance and leakage", sim.header(corner), TRAN_OPTIONS, f".include {netlist}",
             f".param {params}", sim.supplies(netlist, cell, corner)]
    for p in inputs:
        lines.append(f"V{p} {p.lower()} 0 PWL(0 {{b_{p}}} {t1:.4e} {{b_{p}}} {t1 + ramp:.4e} {{b_{p}+s_{p}}} "
                     f"{t2:.4e} {{b_{p}+s_{p}}} {t2 + ramp:.4e} {{b_{p}}})")
    lines.append(sim.instance(netlist, cell, {p: p.lower() for p in spec["pins"]}))
    for p, (direction, _) in spec["pins"].items():
        if direction == "output":
            lines.append(f"C{p} {p.lower()} 0 {HOLD_LOAD_F}")
    lines += [".control", "set noaskquit"]

    def set_levels(levels, swing=None):
        out = []
        for p in inputs:
            v = pin_volts(spec, p, corner)
            out += [f"alterparam b_{p} = {levels.get(p, 0) * v:.4g}", f"alterparam s_{p} = {v if p == swing else 0:.4g}"]
        return out + ["reset"]
    # leakage states set by `alter` (a `reset` re-reads the deck: 47 ms a state on fs_bit6): every
    # leakage value of the 27 cells at 3 corners came out the same as with a reset per state, and the
    # statics took 133 instead of 287 CPU-s. leak_reset=True is the reset way (the tests compare them).
    echo = f'echo "LEAK {{k}} $&i(VSUP)' + (' $&i(VSUPH)"' if sim.has_vddh(netlist, cell) else '"')
    level = {}
    for k, state in enumerate(states):
        if not leak_reset:
            for p in inputs:
                v = state.get(p, 0) * pin_volts(spec, p, corner)
                if level.get(p) != v:
                    lines.append(f"alter @V{p}[pwl] = [ 0 {v:.4g} {stop:.4e} {v:.4g} ]")
                    level[p] = v
            lines += ["op", echo.format(k=k)]
        else:
            lines += set_levels(state) + ["op", echo.format(k=k)]
    for pin, when in caps:
        v = pin_volts(spec, pin, corner)
        lines += set_levels({**when, pin: 0}, pin) + [f"tran {TRAN_STEP_S / 10:.3e} {stop:.4e}", "let qr = 1e30", "let qf = 1e30"]
        for name, edge, a, b in (("qr", "RISE", 0.2, 0.8), ("qf", "FALL", 0.8, 0.2)):
            lines += [f"meas tran {name}_a WHEN v({pin.lower()})={a * v:.4g} {edge}=1",
                      f"meas tran {name}_b WHEN v({pin.lower()})={b * v:.4g} {edge}=1",
                      f"meas tran {name} INTEG i(V{pin}) FROM=$&{name}_a TO=$&{name}_b"]
        lines.append(f'echo "CAP {pin} $&qr $&qf"')
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_static(netlist, cell, spec, corner, workdir=None, cap_slew_ns=CAP_SLEW_NS, leak_reset=False):
    """({pin: (rise cap F, fall cap F)}, [(state, leakage W)])."""
    inputs = [p for p, (d, _) in spec["pins"].items() if d == "input"]
    caps = [(p, next((a.get("when", {}) for a in spec["arcs"] if a["from"] == p), {})) for p in inputs]
    states = [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
    out = sim.run_deck_text(static_deck(Path(netlist).resolve(), cell, spec, corner, caps, states, cap_slew_ns,
                                        leak_reset),
                            workdir, "static")
    vdd = CORNERS[corner][1]
    pin_caps, leakage = {}, []
    for line in out.splitlines():
        f = line.split()
        if f[:1] == ["CAP"]:
            qr, qf = float(f[2]), float(f[3])
            if max(abs(qr), abs(qf)) >= 1e29:
                raise RuntimeError(f"{cell} {corner}: the input {f[1]} did not cross its 20-80 % band")
            band = 0.6 * pin_volts(spec, f[1], corner)
            pin_caps[f[1]] = (abs(qr) / band, abs(qf) / band)
        elif f[:1] == ["LEAK"]:
            k, i, *ih = f[1:]
            leakage.append((states[int(k)], abs(float(i)) * vdd + sum(abs(float(v)) * VDDH[corner] for v in ih)))
    if len(pin_caps) != len(inputs) or len(leakage) != len(states):
        raise RuntimeError(f"{cell} {corner}: {len(pin_caps)} of {len(inputs)} pin capacitances and "
                           f"{len(leakage)} of {len(states)} leakage states measured")
    return pin_caps, leakage


def characterise(netlist: Path, spec: dict, corner: str, workdir: Path):
    """Full Liberty data for one corner: tables per arc, pin caps, leakage per state, constraints.
    One ngspice process per arc, one for pin caps and leakage, one per constraint point; the number
    running at once is bounded by sim's semaphore (the CPUs this process may use)."""
    cell = spec["cell"]
    _, vdd, _ = CORNERS[corner]
    arcs = spec["arcs"]
    cons = [(k, c, cs, ds) for k, c in enumerate(spec.get("constraints", []))
            for cs in pin_slews(spec, c["related"], CONSTRAINT_SLEWS_NS)
            for ds in pin_slews(spec, c["pin"], CONSTRAINT_SLEWS_NS)]
    pulses = [(k, pw, cs) for k, pw in enumerate(spec.get("pulse_widths", []))
              for cs in pin_slews(spec, pw["pin"], CONSTRAINT_SLEWS_NS)]
    with ThreadPoolExecutor(len(arcs) + len(cons) + len(pulses) + 1) as pool:
        futs = [pool.submit(run_arc_table, netlist, cell, spec, a, corner, arc_slews(spec, a), LOADS_PF,
                            workdir / f"arc{n}") for n, a in enumerate(arcs)]
        static = pool.submit(run_static, netlist, cell, spec, corner, workdir / "static")
        con_futs = {(k, c["type"], cs, ds): pool.submit(run_constraint, netlist, cell, spec, c, corner, cs, ds,
                                                         workdir / f"con{k}_{cs}_{ds}") for k, c, cs, ds in cons}
        pulse_futs = {(k, cs): pool.submit(run_pulse_width, netlist, cell, spec, pw, corner, cs,
                                           workdir / f"pulse{k}_{cs}") for k, pw, cs in pulses}
        tables = {}
        for a, f in zip(arcs, futs):
            for s, row in f.result().items():
                tables[arc_key(a, s)] = row
        pin_caps, leakage = static.result()
        constraints = {k: f.result() for k, f in con_futs.items()}
        pulse_widths = {k: f.result() for k, f in pulse_futs.items()}
    return {"corner": corner, "vdd": vdd, "tables": tables, "pin_caps": pin_caps, "leakage": leakage,
            "constraints": constraints, "pulse_widths": pulse_widths}


# -- setup / hold of a latch: bisection on the held output, inside one ngspice run per point ------
CONSTRAINT_SLEWS_NS = [0.0186, 0.51636, 1.263]   # a 3 x 3 subset of the kit's CONSTRAINT_4x4 index
CONSTRAINT_RANGE_S = 1.5e-9      # D edge searched from this far before to this far after the clock
CONSTRAINT_STEPS = 15            # bisection steps: up to 11.4 ns / 2^15 = 0.35 ps
CONSTRAINT_BAND = 0.5            # the held output must end on the passing side of VDD / 2 (what the
                                 # next gate reads: a block's unbuffered Y rests at 27 % of VDD after a
                                 # slow closing clock edge at fast, docs/unmet.md)


def constraint_deck(netlist, cell, spec, con, corner, clk_slew_ns, d_slew_ns):
    """Setup or hold of input `pin` against the closing clock edge (`type` setup_rising, hold_falling...).
    The inputs run through `prime` (ending with the latch transparent and `pin` at its old level), then
    `pin` makes its `edge` with its 50 % point tau before the clock's 50 % point. The output `to`
    (1 fF) is read well after both edges: setup passes when it ends at the new level, hold when it
    ends at the old level (`levels`: the output's [new, old] level; default Y = D). A flip-flop whose
    output moves only at a later edge (the TSPC flip-flops' whole-period latency) names the states
    that follow the closing edge (`after`, PRIME_STEP_S each) before the output is read.
    ngspice bisects tau between the two outcomes."""
    kind, clk_edge = con["type"].split("_")
    clk, pin, out = con["related"], con["pin"], con["to"]
    rc, rd = clk_slew_ns / 0.6 * 1e-9, d_slew_ns / 0.6 * 1e-9
    old = con["prime"][-1][pin]
    shut = 1 if clk_edge == "rising" else 0
    assert con["prime"][-1][clk] == 1 - shut, "prime must end with the latch transparent"
    t_p = len(con["prime"]) * PRIME_STEP_S
    # the search reaches past both edges' own lengths (a 1.263 ns clock edge at fast closes the
    # latch long before its 50 % point)
    span = constraint_span(clk_slew_ns, d_slew_ns)
    tcm = t_p + 0.3e-9 + span
    t_after = tcm + span + 0.5e-9
    after = con.get("after", [])
    stop = t_after + len(after) * PRIME_STEP_S + 2e-9
    extra = {clk: [(tcm - rc / 2, 1 - shut), (tcm + rc / 2, shut)],
             pin: [(f"{{{tcm - rd / 2:.5e}-tau}}", old), (f"{{{tcm + rd / 2:.5e}-tau}}", 1 - old)]}
    _after_edges(extra, after, {**con["prime"][-1], clk: shut, pin: 1 - old}, t_after)
    src = _prime_sources(spec, corner, con["prime"], PRIME_STEP_S, extra)
    new_level, old_level = con.get("levels", [1 - old, old])
    want = new_level if kind == "setup" else old_level      # the output level that passes
    # setup passes for large tau (D early), hold for small tau (D late)
    lo, hi = (-span, span)
    good, bad = (hi, lo) if kind == "setup" else (lo, hi)
    return _bisection_deck(f"{con['type']} {pin} {con['edge']} vs {clk}, slews {clk_slew_ns} / {d_slew_ns} ns",
                           netlist, cell, spec, corner, src, out, stop, want, "tau", "0", good, bad)


def _bisection_deck(title, netlist, cell, spec, corner, src, out, stop, want, param, default, good, bad):
    """A deck that bisects deck parameter `param` between a passing value `good` and a failing one
    `bad` (both tried first): each try runs the sources `src` to `stop` and passes when the output
    `out` (1 fF) ends on `want`'s side of CONSTRAINT_BAND. It prints `BOUND ok_good ok_bad good bad`."""
    _, vdd, _ = CORNERS[corner]
    cond = f"vy < {CONSTRAINT_BAND * vdd:.4g}" if want == 0 else f"vy > {(1 - CONSTRAINT_BAND) * vdd:.4g}"
    lines = [f"* {title}", sim.header(corner), TRAN_OPTIONS, f".include {netlist}", f".param {param}={default}",
             f"VSUP vdd_dut 0 {vdd}"] + src
    lines.append(sim.instance(netlist, cell, {p: p.lower() for p in spec["pins"]}))
    lines.append(f"C{out} {out.lower()} 0 {SIDE_LOAD_F}")
    run = [f"tran {TRAN_STEP_S:.3e} {stop:.5e} 0 {TRAN_TMAX_S:.3e}", f"meas tran vy FIND v({out.lower()}) AT={stop - 1e-12:.5e}"]
    return "\n".join(lines + [".control", "set noaskquit", f"alterparam {param} = {good:.5e}", "reset"] + run + [
        f"if {cond}", "  set ok_good = 1", "else", "  set ok_good = 0", "end",
        f"alterparam {param} = {bad:.5e}", "reset"] + run + [
        f"if {cond}", "  set ok_bad = 1", "else", "  set ok_bad = 0", "end",
        f"set good = {good:.5e}", f"set bad = {bad:.5e}", "setplot const", "let k = 0",
        f"while k < {CONSTRAINT_STEPS}", "  setplot const", "  let mid = ($good + $bad) / 2",
        f"  alterparam {param} = $&mid", "  reset", *["  " + r for r in run],
        f"  if {cond}", "    set good = $&mid", "  else", "    set bad = $&mid", "  end",
        "  setplot const", "  let k = k + 1", "end",
        'echo "BOUND $ok_good $ok_bad $good $bad"', "quit", ".endc", ".end", ""])


def _bound(out, what):
    """(the passing value passed, the failing value passed, the bisection's passing end) from a
    bisection deck's output."""
    line = next((l for l in out.splitlines() if l.startswith("BOUND")), None)
    if line is None:
        raise RuntimeError(f"{what}: no result\n" + out[-1500:])
    ok_good, ok_bad, good, _ = line.split()[1:]
    return ok_good == "1", ok_bad == "1", float(good)


def _after_edges(extra, after, level, t_after):
    """Append to `extra` the edges that take the inputs from `level` through the states of `after`,
    one every PRIME_STEP_S from t_after."""
    for k, state in enumerate(after):
        for p, v in state.items():
            if v != level[p]:
                t = t_after + k * PRIME_STEP_S
                extra.setdefault(p, []).extend([(t, level[p]), (t + PRIME_EDGE_S, v)])
                level[p] = v


def constraint_span(clk_slew_ns, d_slew_ns):
    """How far before and after the clock's 50 % point the data edge is searched."""
    return CONSTRAINT_RANGE_S + (clk_slew_ns + d_slew_ns) / 0.6 * 1e-9


def run_constraint(netlist, cell, spec, con, corner, clk_slew_ns, d_slew_ns, workdir=None):
    """Setup (D before the clock) or hold (D after the clock) time in s, at the bisection's passing end."""
    out = sim.run_deck_text(constraint_deck(Path(netlist).resolve(), cell, spec, con, corner, clk_slew_ns, d_slew_ns), workdir,
                            name=f"{con['type']}_{con['pin']}_{corner}_{clk_slew_ns}_{d_slew_ns}")
    ok_good, ok_bad, tau = _bound(out, f"{con['type']} {corner}")
    if not ok_good or ok_bad:
        raise RuntimeError(f"{con['type']} {con['pin']} {corner} slews {clk_slew_ns}/{d_slew_ns} ns: the held "
                           f"output does not change outcome within +-{constraint_span(clk_slew_ns, d_slew_ns) * 1e9:.2f} ns")
    return tau if con["type"].startswith("setup") else -tau


# -- min_pulse_width of a flip-flop's clock: bisection on the pulse, inside one ngspice run ----------
PULSE_RANGE_S = 3e-9             # pulses searched from the edges' own length to this much longer


def pulse_deck(netlist, cell, spec, pw, corner, slew_ns):
    """The narrowest pulse of `pin` to `level` (50 % to 50 %, edges of `slew_ns`) after which the output
    `to` (1 fF) still ends at `takes` (0/1). The inputs run through `prime` (ending with `pin` at the
    other level and the flip-flop ready to take a new value), then the pulse, then the states of
    `after` (PRIME_STEP_S each); the output is read at the end. A pulse is never narrower than its
    own edges: the search starts there. ngspice bisects the width between a failing and a passing one."""
    pin, out, level = pw["pin"], pw["to"], pw["level"]
    ramp = slew_ns / 0.6 * 1e-9
    assert pw["prime"][-1][pin] == 1 - level, "prime must end with the pin at the pulse's other level"
    t_p = len(pw["prime"]) * PRIME_STEP_S
    t_l = t_p + ramp / 2                                    # the leading edge's 50 % point
    t_after = t_l + ramp + PULSE_RANGE_S + 0.5e-9
    after = pw.get("after", [])
    stop = t_after + len(after) * PRIME_STEP_S + 2e-9
    extra = {pin: [(t_l - ramp / 2, 1 - level), (t_l + ramp / 2, level),
                   (f"{{{t_l - ramp / 2:.5e}+width}}", level), (f"{{{t_l + ramp / 2:.5e}+width}}", 1 - level)]}
    _after_edges(extra, after, dict(pw["prime"][-1]), t_after)
    src = _prime_sources(spec, corner, pw["prime"], PRIME_STEP_S, extra)
    good, bad = ramp + PULSE_RANGE_S, ramp + 1e-12      # (the PWL's times must increase)
    return _bisection_deck(f"min pulse width {pin} {'high' if level else 'low'}, slew {slew_ns} ns",
                           netlist, cell, spec, corner, src, out, stop, pw["takes"], "width", "1n", good, bad)


def run_pulse_width(netlist, cell, spec, pw, corner, slew_ns, workdir=None):
    """The narrowest pulse (s, 50 % to 50 %) the flip-flop takes; its edges' own length when even
    that pulse is taken."""
    deck = pulse_deck(Path(netlist).resolve(), cell, spec, pw, corner, slew_ns)
    out = sim.run_deck_text(deck, workdir, name=f"pulse_{pw['pin']}_{pw['level']}_{corner}_{slew_ns}")
    ok_good, ok_bad, width = _bound(out, f"min pulse width {pw['pin']} {corner}")
    if not ok_good:
        raise RuntimeError(f"min pulse width {pw['pin']} {'high' if pw['level'] else 'low'} {corner} slew {slew_ns} "
                           f"ns: even a {width * 1e9:.2f} ns pulse is not taken")
    return width if not ok_bad else slew_ns / 0.6 * 1e-9



def _fmt(v):
    return f"{v:.5g}"


def _table(kind, grid, slews=SLEWS_NS):
    rows = ", \\\n".join('            "' + ", ".join(_fmt(v) for v in row) + '"' for row in grid)
    return (f"        {kind} (TIMING_DELAY_7x7ds1) {{\n"
            f'          index_1 ("{", ".join(_fmt(s) for s in slews)}");\n'
            f'          index_2 ("{", ".join(_fmt(c) for c in LOADS_PF)}");\n'
            f"          values ( \\\n{rows} \\\n          );\n        }}\n")


def _ptable(kind, grid, slews=SLEWS_NS):
    return _table(kind, grid, slews).replace("TIMING_DELAY_7x7ds1", "POWER_7x7ds1")


def _when(state):
    return "&".join(("" if v else "!") + p for p, v in state.items())


def _clock_arc_text(arc, data, spec):
    """A clock arc: the active clock edge and the one output edge it causes (no timing_sense)."""
    edge, pin, slews = arc["edge"], arc["to"], arc_slews(spec, arc)
    tab = lambda q, k: [[data["tables"][(arc["from"], pin, s)][c][edge][q] * k for c in LOADS_PF]  # noqa: E731
                        for s in slews]
    out = ["      timing () {", f'        related_pin : "{arc["from"]}";', f"        timing_type : {arc['type']};",
           _table(f"cell_{edge}", tab("delay", 1e9), slews).rstrip("\n"),
           _table(f"{edge}_transition", tab("trans", 1e9), slews).rstrip("\n"), "      }",
           "      internal_power () {", f'        related_pin : "{arc["from"]}";',
           _ptable(f"{edge}_power", tab("energy", 1e12), slews).rstrip("\n"), "      }"]
    return out


def timing_type(arc, spec):
    """A flip-flop's asynchronous preset / clear input drives its output through a `preset` or `clear`
    arc (Liberty), any other arc is its `type` (combinational, rising_edge, falling_edge)."""
    ff = spec.get("ff", {})
    for kind in ("preset", "clear"):
        if ff.get(kind, "").lstrip("!") == arc["from"] and not clocked(arc):
            return kind
    return arc.get("type", "combinational")


def _primed_group_text(group, data, spec):
    """Primed arcs of one input and timing type (e.g. a latch's opening edge to Y rising and to Y
    falling) as one timing group, each with its own output edge."""
    first = group[0]
    out = ["      timing () {", f'        related_pin : "{first["from"]}";']
    if not clocked(first):
        out.append(f"        timing_sense : {first.get('sense', 'positive_unate')};")
    out.append(f"        timing_type : {timing_type(first, spec)};")
    power = []
    for arc in group:
        edge, slews = arc["edge"], arc_slews(spec, arc)
        tab = lambda q, k: [[data["tables"][arc_key(arc, s)][c][edge][q] * k for c in LOADS_PF]  # noqa: E731
                            for s in slews]
        out += [_table(f"cell_{edge}", tab("delay", 1e9), slews).rstrip("\n"),
                _table(f"{edge}_transition", tab("trans", 1e9), slews).rstrip("\n")]
        power.append(_ptable(f"{edge}_power", tab("energy", 1e12), slews).rstrip("\n"))
    return out + ["      }", "      internal_power () {", f'        related_pin : "{first["from"]}";'] + power + \
        ["      }"]


def _constraint_text(spec, data, pin):
    """Setup and hold tables of an input against its clock: index_1 the clock's slew, index_2 the pin's."""
    out = []
    for k, con in enumerate(spec.get("constraints", [])):
        if con["pin"] != pin:
            continue
        clock_slews = pin_slews(spec, con["related"], CONSTRAINT_SLEWS_NS)
        data_slews = pin_slews(spec, pin, CONSTRAINT_SLEWS_NS)
        rows = ", \\\n".join('            "' + ", ".join(
            _fmt(data["constraints"][(k, con["type"], cs, ds)] * 1e9) for ds in data_slews) + '"'
            for cs in clock_slews)
        out += ["      timing () {", f'        related_pin : "{con["related"]}";',
                f"        timing_type : {con['type']};",
                f"        {con['edge']}_constraint (CONSTRAINT_3x3) {{",
                f'          index_1 ("{", ".join(_fmt(s) for s in clock_slews)}");',
                f'          index_2 ("{", ".join(_fmt(s) for s in data_slews)}");',
                f"          values ( \\\n{rows} \\\n          );", "        }", "      }"]
    return out


def _pulse_text(spec, data, pin):
    """min_pulse_width of a clock pin: rise_constraint the high pulse, fall_constraint the low one,
    over the clock's slew."""
    widths = [(k, pw) for k, pw in enumerate(spec.get("pulse_widths", [])) if pw["pin"] == pin]
    if not widths:
        return []
    slews = pin_slews(spec, pin, CONSTRAINT_SLEWS_NS)
    idx = ", ".join(_fmt(s) for s in slews)
    out = ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;"]
    for k, pw in sorted(widths, key=lambda kp: -kp[1]["level"]):
        vals = ", ".join(_fmt(data["pulse_widths"][(k, s)] * 1e9) for s in slews)
        out += [f"        {'rise' if pw['level'] else 'fall'}_constraint (MPW_CONSTRAINT_3) {{",
                f'          index_1 ("{idx}");', f'          values ("{vals}");', "        }"]
    return out + ["      }"]


def liberty_text(spec, data, area_um2):
    corner = data["corner"]
    section, vdd, temp = CORNERS[corner]
    cell = spec["cell"]
    lib = f"{cell}_{LIB_SUFFIX[corner]}"      # one name per file: OpenSTA reads them side by side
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
    if spec.get("pulse_widths"):
        out += ["  lu_table_template (MPW_CONSTRAINT_3) {", "    variable_1 : related_pin_transition;",
                f'    index_1 ("{", ".join(_fmt(s) for s in CONSTRAINT_SLEWS_NS)}");', "  }"]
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
    if spec.get("ff"):                       # an edge-triggered flip-flop: state IQ
        out += ['    ff ("IQ", "IQN") {'] + [f'      {k} : "{spec["ff"][k]}";' for k in
                                              ("clocked_on", "next_state", "clear", "preset") if k in spec["ff"]]
        out.append("    }")
    if spec.get("latch"):                    # a level-sensitive latch: state IQ, enable, data
        out += ['    latch ("IQ", "IQN") {', f'      enable : "{spec["latch"]["enable"]}";',
                f'      data_in : "{spec["latch"]["data_in"]}";', "    }"]
    for pin, (direction, _) in spec["pins"].items():
        if direction == "input":
            out += [f"    pin ({pin}) {{", '      direction : "input";']
            if pin in spec.get("clock_pins", []):
                out.append("      clock : true;")
            rise, fall = data["pin_caps"][pin]
            out += [f"      capacitance : {_fmt((rise + fall) / 2 * 1e12)};",
                    f"      rise_capacitance : {_fmt(rise * 1e12)};", f"      fall_capacitance : {_fmt(fall * 1e12)};"]
            out += rails(pin)
            if pin in spec.get("max_transition", {}):      # the slowest edge the cell works with
                out.append(f"      max_transition : {_fmt(spec['max_transition'][pin])};")
            out += [attr(k, v) for k, v in extra.get("pins", {}).get(pin, {}).items()]
            out += _constraint_text(spec, data, pin)
            out += _pulse_text(spec, data, pin)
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
                                               (a["from"], a.get("type", "combinational")) == key], data, spec)
                continue
            if clocked(arc):
                out += _clock_arc_text(arc, data, spec)
                continue
            slews = arc_slews(spec, arc)
            grid = {k: [[data["tables"][(arc["from"], pin, s)][c][edge][q] for c in LOADS_PF] for s in slews]
                    for k, (edge, q) in {"cell_rise": ("rise", "delay"), "rise_transition": ("rise", "trans"),
                                         "cell_fall": ("fall", "delay"), "fall_transition": ("fall", "trans"),
                                         "rise_power": ("rise", "energy"), "fall_power": ("fall", "energy")}.items()}
            scale = {"cell_rise": 1e9, "rise_transition": 1e9, "cell_fall": 1e9, "fall_transition": 1e9,
                     "rise_power": 1e12, "fall_power": 1e12}
            grid = {k: [[v * scale[k] for v in row] for row in g] for k, g in grid.items()}
            out += ["      timing () {", f'        related_pin : "{arc["from"]}";',
                    f"        timing_sense : {arc.get('sense', 'positive_unate')};",
                    "        timing_type : combinational;"]
            out += [_table(k, grid[k], slews).rstrip("\n") for k in ("cell_rise", "rise_transition", "cell_fall",
                                                                     "fall_transition")]
            out += ["      }", "      internal_power () {", f'        related_pin : "{arc["from"]}";',
                    _ptable("rise_power", grid["rise_power"], slews).rstrip("\n"),
                    _ptable("fall_power", grid["fall_power"], slews).rstrip("\n"), "      }"]
        out.append("    }")
    out += ["  }", "}", ""]
    return "\n".join(out)
