"""Each lab's lesson, measured on the student's extracted netlist and judged against the reference.

cell.yaml `objectives:` names the measurements (one entry each); the reference's figures are kept
in reference.yaml (`objective:`, written by make). Kinds:
- rise_fall_mismatch (lab 1): 20-80 % output transitions of the arcs from one input at one slew
  and load (charact.run_arc, as size_pn.py and the datasheet); passes within `band_pct` percentage
  points of the reference's worst mismatch.
- hold (labs 2, 3): how long every held state of cell.yaml `dynamic:` lasts at a corner
  (datasheet.hold_deck) and the minimum clock frequency from the shortest; passes when the shortest
  hold is at least `min_ratio` of the reference's.
- low_vdd_switching (labs 8-10): every arc switches both ways at the lowest VDD (the slow corner's
  models, voltage and temperature) with VDDH at each value of `vddh`, within `window_ns`; one
  ngspice deck, one instance per (arc, VDDH).
- toggle_hold (lab 5): the toggle keeps bit 0 and bit 1 for `cycles` clock periods of `period_ns`
  with CI low at a corner (forge/counter.py toggle_hold: the dual inverter's job); passes when both do.
- single_zero (lab 6): the carry-lookahead stage's worst case, every input low alone after an all-ones
  period, CO settling after CLK falls (forge/counter.py cla_single_zero); passes when the slowest input
  settles within half the clock period and within `max_ratio` of the reference's slowest.
Delay (the same benches) is reported as a ratio to the reference, never a pass mark here.
"""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import charact, sim
from .tech import CORNERS, VDDH, pin_volts

DELAY_SLEW_NS, DELAY_LOAD_PF = 0.0966, 0.0234     # the datasheet's point (forge/datasheet.py)


def arc_name(arc):
    return f"{arc['from']}->{arc['to']}"


# -- measurements: each returns a dict of figures (JSON-friendly) ----------------------------------
def _arc_point(pex, lab, arc, corner, workdir):
    point = charact.run_arc(pex, lab.cell, lab.spec, arc, corner, DELAY_SLEW_NS, [DELAY_LOAD_PF], workdir)
    return point[DELAY_LOAD_PF]


def measure_mismatch(obj, lab, pex, work):
    arcs = [a for a in lab.spec["arcs"] if a["from"] == obj["from"] and not charact.clocked(a)]
    with ThreadPoolExecutor(len(arcs)) as pool:
        points = list(pool.map(lambda a: _arc_point(pex, lab, a, obj["corner"], work / f"arc_{a['to']}"), arcs))
    figs = {"mismatch_pct": {}, "trans_ps": {}, "delay_ps": {}}
    for arc, p in zip(arcs, points):
        tr, tf = p["rise"]["trans"], p["fall"]["trans"]
        figs["mismatch_pct"][arc_name(arc)] = round(abs(tr - tf) / max(tr, tf) * 100, 2)
        figs["trans_ps"][arc_name(arc)] = [round(tr * 1e12, 2), round(tf * 1e12, 2)]
        figs["delay_ps"][arc_name(arc)] = [round(p["rise"]["delay"] * 1e12, 2), round(p["fall"]["delay"] * 1e12, 2)]
    return figs


def measure_hold(obj, lab, pex, work):
    from . import datasheet
    states = lab.spec["dynamic"]["states"]
    first = lab.spec["arcs"][0]

    def hold(k):
        r = sim.run_deck(datasheet.hold_deck(lab, pex, states[k], obj["corner"]), work / f"hold_{k}", "hold")
        t = r.get("t_lost")
        return None if t is None else (t - 1.05e-9) * 1e9     # ns after the hold inputs applied

    with ThreadPoolExecutor(len(states) + 1) as pool:
        delay_f = pool.submit(_arc_point, pex, lab, first, "typ", work / "delay")
        held = list(pool.map(hold, range(len(states))))
        delay = delay_f.result()
    bound = datasheet.HOLD_STOP_S * 1e9
    shortest = min(bound if h is None else h for h in held)
    edges = [e for e in ("rise", "fall") if e in delay]
    return {"held_ns": [None if h is None else round(h, 1) for h in held],
            "hold_ns": round(shortest, 1), "bounded": shortest >= bound,
            "min_clock_MHz": round(1 / (2 * shortest * 1e-9) / 1e6, 4),
            "delay_ps": {arc_name(first) + f" {e}": round(delay[e]["delay"] * 1e12, 2) for e in edges}}


def switching_deck(lab, pex, arcs, levels, corner, window_ns):
    """One instance per (arc, VDDH level): the arc's input rises at 1 ns and falls one window later;
    the other inputs at the arc's `when`; VDD at the corner, VDDH (supply pin or input level) at `level`."""
    _, vdd, _ = CORNERS[corner]
    w = window_ns * 1e-9
    t_up, t_down, stop = 1e-9, 1e-9 + w, 1e-9 + 2 * w
    lines = [f"* low-VDD switching of {lab.cell}", sim.header(corner), f".include {pex}", f"VSUP vdd_dut 0 {vdd}"]
    ports = sim.subckt_ports(pex, lab.cell)
    cases = []
    for a, arc in enumerate(arcs):
        for v, vddh in enumerate(levels):
            k = f"{a}_{v}"

            def volts(pin):
                return vddh if lab.spec.get("domains", {}).get(pin) == "VDDH" else vdd
            nodes = []
            for p in ports:
                up = p.upper()
                nodes.append("vdd_dut" if up == "VDD" else "0" if up in ("VSS", "VSUBS", "SUB")
                             else f"vddh_{k}" if up == "VDDH" else f"{p.lower()}_{k}")
            if any(p.upper() == "VDDH" for p in ports):
                lines.append(f"VH{k} vddh_{k} 0 {vddh}")
            vin, vout = volts(arc["from"]), volts(arc["to"])
            e = sim.EDGE
            lines.append(f"VI{k} {arc['from'].lower()}_{k} 0 PWL(0 0 {t_up:.4e} 0 {t_up + e:.4e} {vin} "
                         f"{t_down:.4e} {vin} {t_down + e:.4e} 0)")
            for pin, level in arc.get("when", {}).items():
                lines.append(f"VW{pin}{k} {pin.lower()}_{k} 0 {level * volts(pin)}")
            for pin in lab.pins("input"):
                if pin != arc["from"] and pin not in arc.get("when", {}):
                    lines.append(f"VZ{pin}{k} {pin.lower()}_{k} 0 0")
            lines.append(f"X{k} {' '.join(nodes)} {lab.cell}")
            for pin in lab.pins("output"):
                load = sim.LOGIC_LOAD if pin == arc["to"] else charact.SIDE_LOAD_F
                lines.append(f"C{pin}{k} {pin.lower()}_{k} 0 {load}")
            i, o = f"{arc['from'].lower()}_{k}", f"{arc['to'].lower()}_{k}"
            first, second = ("RISE", "FALL") if arc.get("sense", "positive_unate") == "positive_unate" \
                else ("FALL", "RISE")
            lines += [f".meas tran d{k}_a TRIG v({i}) VAL={vin / 2} RISE=1 TARG v({o}) VAL={vout / 2} {first}=1",
                      f".meas tran d{k}_b TRIG v({i}) VAL={vin / 2} FALL=1 TARG v({o}) VAL={vout / 2} {second}=1",
                      f".meas tran v{k}_a FIND v({o}) AT={t_down - 1e-12:.4e}",
                      f".meas tran v{k}_b FIND v({o}) AT={stop - 1e-12:.4e}"]
            cases.append((k, arc, vddh, vout, first == "RISE"))
    lines += [sim.tran(2e-12, stop), ".end", ""]
    return "\n".join(lines), cases


def measure_switching(obj, lab, pex, work):
    arcs = [a for a in lab.spec["arcs"] if not charact.clocked(a)]
    hv = "VDDH" in lab.spec.get("supplies", {}) or bool(lab.spec.get("domains"))
    levels = [VDDH[c] for c in obj.get("vddh_of", [obj["corner"]])] if hv else [None]   # VDDH of the named corners
    deck, cases = switching_deck(lab, pex, arcs, levels, obj["corner"], obj["window_ns"])
    r = sim.run_deck(deck, work / "switching", "switching")
    figs = {"vdd": CORNERS[obj["corner"]][1], "cases": [], "delay_ps": {}}
    for k, arc, vddh, vout, rises_first in cases:
        hi_a, hi_b = (True, False) if rises_first else (False, True)
        va, vb = r.get(f"v{k}_a"), r.get(f"v{k}_b")
        ok = lambda v, hi: v is not None and (v > 0.9 * vout if hi else v < 0.1 * vout)  # noqa: E731
        da, db = r.get(f"d{k}_a"), r.get(f"d{k}_b")
        case = {"arc": arc_name(arc), "vddh": vddh, "switched": ok(va, hi_a) and ok(vb, hi_b),
                "end_v": [None if va is None else round(va, 3), None if vb is None else round(vb, 3)],
                "out_high": vout, "rises_first": rises_first,
                "delay_ps": [None if da is None else round(da * 1e12, 1), None if db is None else round(db * 1e12, 1)]}
        figs["cases"].append(case)
        if vddh == levels[0]:
            for edge, d in zip(("a", "b"), case["delay_ps"]):
                if d is not None:
                    figs["delay_ps"][f"{arc_name(arc)} {'in rise' if edge == 'a' else 'in fall'}"] = d
    return figs


def measure_toggle_hold(obj, lab, pex, work):
    from . import counter
    period = obj["period_ns"] * 1e-9
    with ThreadPoolExecutor(2) as pool:
        kept = list(pool.map(lambda lv: counter.toggle_hold(pex, lab.cell, obj["corner"], lv, obj["cycles"], period,
                                                            workdir=work / f"bit{lv}"), (0, 1)))
    return {"cycles": obj["cycles"], "kept_cycles": [n for n, _ in kept],
            "kept_us": [round(t * 1e6, 3) for _, t in kept]}


def measure_single_zero(obj, lab, pex, work):
    from . import counter
    inputs = [p for p in lab.pins("input") if p not in lab.spec.get("clock_pins", [])]
    period = obj["period_ns"] * 1e-9
    with ThreadPoolExecutor(len(inputs)) as pool:
        times = list(pool.map(lambda k: counter.cla_single_zero(pex, lab.cell, len(inputs), obj["corner"], period,
                                                                only=k, workdir=work / f"zero_{k}")[k],
                              range(len(inputs))))
    settle = {p: None if t is None else round(t * 1e12, 1) for p, t in zip(inputs, times)}
    known = [t for t in settle.values() if t is not None]
    worst = None if len(known) < len(settle) else max(known)
    return {"settle_ps": settle, "worst_ps": worst,
            **({"delay_ps": {"CLK->CO, one input low": worst}} if worst is not None else {})}


MEASURE = {"rise_fall_mismatch": measure_mismatch, "hold": measure_hold, "low_vdd_switching": measure_switching,
           "toggle_hold": measure_toggle_hold, "single_zero": measure_single_zero}


# -- judging: (passed, reason) for one objective --------------------------------------------------
def judge_mismatch(obj, figs, ref):
    worst_arc = max(figs["mismatch_pct"], key=figs["mismatch_pct"].get)
    worst = figs["mismatch_pct"][worst_arc]
    tr, tf = figs["trans_ps"][worst_arc]
    text = (f"rise/fall mismatch at {obj['corner']} {worst:.1f} % ({worst_arc}: transitions rise {tr:.1f} / "
            f"fall {tf:.1f} ps at {DELAY_SLEW_NS * 1000:.1f} ps, {DELAY_LOAD_PF * 1000:.1f} fF)")
    if not ref:
        return False, text + "; no reference figure yet: run make"
    limit = max(ref["mismatch_pct"].values()) + obj["band_pct"]
    return worst <= limit, text + f"; the reference's is {max(ref['mismatch_pct'].values()):.1f} %, " \
        f"within {obj['band_pct']} points passes (at most {limit:.1f} %)"


def judge_hold(obj, figs, ref):
    more = "more than " if figs["bounded"] else ""
    text = (f"shortest hold at {obj['corner']} {more}{figs['hold_ns']:.0f} ns, minimum clock "
            f"{'at most ' if more else ''}{figs['min_clock_MHz']:.3g} MHz")
    if not ref:
        return False, text + "; no reference figure yet: run make"
    ratio = figs["hold_ns"] / ref["hold_ns"]
    return ratio >= obj["min_ratio"], text + (
        f" ({ratio:.2f} x the reference's {'more than ' if ref['bounded'] else ''}{ref['hold_ns']:.0f} ns, "
        f"{ref['min_clock_MHz']:.3g} MHz); at least {obj['min_ratio']} x passes")


def judge_switching(obj, figs, ref):
    where = lambda c: f"VDD {figs['vdd']} V" + (f", VDDH {c['vddh']} V" if c["vddh"] else "")  # noqa: E731
    bad = [c for c in figs["cases"] if not c["switched"]]
    if not bad:
        levels = sorted({c["vddh"] for c in figs["cases"] if c["vddh"]})
        return True, (f"every arc switches both ways within {obj['window_ns']} ns at VDD {figs['vdd']} V "
                      f"({obj['corner']} models)" + (f", VDDH {' and '.join(map(str, levels))} V" if levels else ""))
    lines = []
    for c in bad[:3]:
        first, second = ("rise", "fall") if c["rises_first"] else ("fall", "rise")
        for edge, v, t_in in ((first, c["end_v"][0], "input rose"), (second, c["end_v"][1], "input fell")):
            want_hi = edge == "rise"
            if v is None or (v <= 0.9 * c["out_high"] if want_hi else v >= 0.1 * c["out_high"]):
                lines.append(f"{c['arc']} at {where(c)}: the output did not {edge} within {obj['window_ns']} ns "
                             f"after the {t_in} (ends at {v if v is not None else '?'} V)")
    return False, "; ".join(lines)


def judge_toggle_hold(obj, figs, ref):
    kept = ", ".join(f"bit {lv} {n} cycles ({us:.2f} us)" for lv, (n, us) in
                     enumerate(zip(figs["kept_cycles"], figs["kept_us"])))
    ok = min(figs["kept_cycles"]) >= figs["cycles"]
    return ok, (f"CI low, {obj['corner']}, {1e3 / obj['period_ns']:.0f} MHz clock: kept {kept}; "
                f"all {figs['cycles']} cycles for both bits passes (the dual inverter's job)")


def judge_single_zero(obj, figs, ref):
    half = obj["period_ns"] * 500
    if figs["worst_ps"] is None:
        slow = [p for p, t in figs["settle_ps"].items() if t is None]
        return False, (f"one input low after all ones, {obj['corner']}: with only {slow[0]} low CO is not below "
                       f"10 % of VDD within half the {obj['period_ns']} ns clock period ({half:.0f} ps)")
    worst_pin = max(figs["settle_ps"], key=figs["settle_ps"].get)
    text = (f"one input low after all ones, {obj['corner']}: CO settles {figs['worst_ps']:.0f} ps after CLK falls "
            f"(slowest input {worst_pin})")
    if not ref or not ref.get("worst_ps"):
        return False, text + "; no reference figure yet: run make"
    limit = obj["max_ratio"] * ref["worst_ps"]
    return figs["worst_ps"] <= limit, text + (f"; the reference's {ref['worst_ps']:.0f} ps, at most "
                                              f"{obj['max_ratio']} x ({limit:.0f} ps) passes")


JUDGE = {"rise_fall_mismatch": judge_mismatch, "hold": judge_hold, "low_vdd_switching": judge_switching,
         "toggle_hold": judge_toggle_hold, "single_zero": judge_single_zero}


def measure_all(lab, pex, work: Path):
    """{objective index: figures or {'error': text}} for every objective of the lab."""
    out = {}
    for k, obj in enumerate(lab.spec.get("objectives", [])):
        try:
            out[k] = MEASURE[obj["measure"]](obj, lab, pex, work / f"objective_{k}")
        except Exception as exc:     # a cell that cannot be measured gets a reason, not a traceback
            out[k] = {"error": f"{type(exc).__name__}: {str(exc).splitlines()[0][:200] if str(exc) else ''}"}
    return out


def delay_ratio(figs, ref):
    """Worst (largest) delay ratio against the reference over the delays both measured; text."""
    pairs = [(name, d, (ref or {}).get("delay_ps", {}).get(name)) for name, d in figs.get("delay_ps", {}).items()]
    pairs = [(n, d, r) for n, d, r in pairs if d is not None and r]
    if not pairs:
        return None, ""
    flat = []
    for n, d, r in pairs:
        for dv, rv in (zip(d, r) if isinstance(d, list) else [(d, r)]):
            if dv is not None and rv:
                flat.append((dv / rv, n, dv))
    if not flat:
        return None, ""
    worst = max(flat)
    return worst[0], f"delay {worst[0]:.2f} x reference (slowest: {worst[1]} {worst[2]:.1f} ps)"
