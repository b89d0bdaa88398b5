"""Liberty checks for the landing: committed equals regenerated, and one arc re-simulates to its table.

Regenerated and committed files must agree token for token; a number produced by simulation
may differ by at most LIB_REL_TOL relative (or LIB_ABS_TOL absolute, for values near zero), so
that a machine with another core count still compares equal while a changed table does not.
"""
import re

from . import charact, spec

LIB_REL_TOL = spec.landing()["liberty_rel_tolerance"]    # simulated numbers, relative
LIB_ABS_TOL = spec.landing()["liberty_abs_tolerance"]    # near zero, in the Liberty units (ns, pF, pJ)
ARC_TOL = spec.landing()["arc_tolerance"]                # a re-simulated arc against its table
NUM = re.compile(r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")


def _tokens(text):
    return re.findall(r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?|[A-Za-z_][\w.]*|\S", text)


def compare(committed: str, fresh: str):
    """Return a list of differences (empty when equal within the stated tolerance)."""
    a, b = _tokens(committed), _tokens(fresh)
    if len(a) != len(b):
        return [f"different structure: {len(a)} tokens committed, {len(b)} regenerated"]
    diffs = []
    for i, (x, y) in enumerate(zip(a, b)):
        if x == y:
            continue
        if NUM.fullmatch(x) and NUM.fullmatch(y):
            fx, fy = float(x), float(y)
            if abs(fx - fy) <= max(LIB_ABS_TOL, LIB_REL_TOL * max(abs(fx), abs(fy))):
                continue
        ctx = " ".join(a[max(0, i - 12):i])
        diffs.append(f"after '{ctx}': committed {x}, regenerated {y}")
        if len(diffs) >= 5:
            break
    return diffs


def timing_tables(text):
    """{(output pin, related pin, table kind): [[values]]} for the one cell in a forge Liberty."""
    tables = {}
    for pin_m in re.finditer(r"pin \((\w+)\) \{(.*?)\n    \}", text, re.S):
        pin, body = pin_m.group(1), pin_m.group(2)
        for t in re.finditer(r"timing \(\) \{(.*?)\n      \}", body, re.S):
            related = re.search(r'related_pin : "(\w+)"', t.group(1)).group(1)
            for kind, vals in re.findall(r"(cell_rise|cell_fall|rise_transition|fall_transition) \(\w+\) \{.*?"
                                         r"values \((.*?)\);", t.group(1), re.S):
                rows = re.findall(r'"([^"]*)"', vals)
                tables[(pin, related, kind)] = [[float(v) for v in r.split(",")] for r in rows]
    return tables


def verify_arc(netlist, spec, lib_text, corner, arc=None, si=3, li=3):
    """Re-simulate one arc at table point (slew index si, load index li). Returns list of problems."""
    arc = arc or spec["arcs"][0]
    slew, load = charact.SLEWS_NS[si], charact.LOADS_PF[li]
    tables = timing_tables(lib_text)
    point = charact.run_arc(netlist, spec["cell"], spec, arc, corner, slew, [load])[load]
    measured = {}
    for edge in ("rise", "fall"):          # a clock arc has one output edge only
        if edge in point:
            measured[f"cell_{edge}"] = point[edge]["delay"]
            measured[f"{edge}_transition"] = point[edge]["trans"]
    problems = []
    for kind, value in measured.items():
        key = (arc["to"], arc["from"], kind)
        if key not in tables:
            problems.append(f"no {kind} table for {arc['from']}->{arc['to']}")
            continue
        table = tables[key][si][li] * 1e-9
        if abs(value - table) > ARC_TOL * table:
            problems.append(f"{corner} {arc['from']}->{arc['to']} {kind} at slew {slew} ns, load {load} pF: "
                            f"simulated {value * 1e12:.1f} ps, Liberty {table * 1e12:.1f} ps")
    return problems


def constraint_tables(text):
    """{(pin, related pin, timing_type, rise/fall): [[values]]} of constraint groups (setup/hold,
    min_pulse_width) in a forge Liberty."""
    tables = {}
    for pin_m in re.finditer(r"pin \((\w+)\) \{(.*?)\n    \}", text, re.S):
        for t in re.finditer(r"timing \(\) \{(.*?)\n      \}", pin_m.group(2), re.S):
            related = re.search(r'related_pin : "(\w+)"', t.group(1)).group(1)
            ttype = re.search(r"timing_type : (\w+);", t.group(1)).group(1)
            for edge, vals in re.findall(r"(rise|fall)_constraint \(\w+\) \{.*?values \((.*?)\);", t.group(1), re.S):
                rows = re.findall(r'"([^"]*)"', vals)
                tables[(pin_m.group(1), related, ttype, edge)] = [[float(v) for v in r.split(",")] for r in rows]
    return tables


def verify_constraint(netlist, spec, lib_text, corner, k=0, ci=1, di=1):
    """Re-simulate constraint k of the spec at index point (clock slew ci, data slew di): within
    ARC_TOL of the table, or 1 ps for values near zero. Returns a list of problems."""
    con = spec["constraints"][k]
    cs = charact.pin_slews(spec, con["related"], charact.CONSTRAINT_SLEWS_NS)[ci]
    ds = charact.pin_slews(spec, con["pin"], charact.CONSTRAINT_SLEWS_NS)[di]
    key = (con["pin"], con["related"], con["type"], con["edge"])
    tables = constraint_tables(lib_text)
    if key not in tables:
        return [f"no {con['type']} {con['edge']}_constraint table for {con['pin']}"]
    table = tables[key][ci][di] * 1e-9
    value = charact.run_constraint(netlist, spec["cell"], spec, con, corner, cs, ds)
    if abs(value - table) > max(ARC_TOL * abs(table), 1e-12):
        return [f"{corner} {con['type']} {con['pin']} at slews {cs}/{ds} ns: simulated {value * 1e12:.1f} ps, "
                f"Liberty {table * 1e12:.1f} ps"]
    return []


def verify_pulse(netlist, spec, lib_text, corner, k=0, si=1):
    """Re-simulate pulse width k of the spec at the clock slew index si: within ARC_TOL of the table.
    Returns a list of problems."""
    pw = spec["pulse_widths"][k]
    slew = charact.pin_slews(spec, pw["pin"], charact.CONSTRAINT_SLEWS_NS)[si]
    edge = "rise" if pw["level"] else "fall"
    tables = constraint_tables(lib_text)      # min_pulse_width groups read as any constraint group
    key = (pw["pin"], pw["pin"], "min_pulse_width", edge)
    if key not in tables:
        return [f"no min_pulse_width {edge}_constraint table for {pw['pin']}"]
    table = tables[key][0][si] * 1e-9
    value = charact.run_pulse_width(netlist, spec["cell"], spec, pw, corner, slew)
    if abs(value - table) > ARC_TOL * abs(table):
        return [f"{corner} min pulse width {pw['pin']} {'high' if pw['level'] else 'low'} at slew {slew} ns: "
                f"simulated {value * 1e12:.1f} ps, Liberty {table * 1e12:.1f} ps"]
    return []


def halve_first_delay(lib_text):
    """Damaged copy: the first cell_rise table's values halved."""
    m = re.search(r"(cell_rise \(\w+\) \{.*?values \()(.*?)(\);)", lib_text, re.S)
    halved = NUM.sub(lambda n: f"{float(n.group(0)) / 2:.5g}", m.group(2))
    return lib_text[:m.start(2)] + halved + lib_text[m.end(2):]
