"""The block's timing constraints: SDC written from data/spec.yaml `block:`, and the comparison of what
OpenSTA says it applied (its own write_sdc, read back here) with that section.

One SDC per corner: SDC has no notion of a corner (a tool applies one clock set to every corner it
times), and spec.yaml states the period per corner, so each corner's file is whole and read alone,
and its readback compares one to one.

    sdc_values(block, corner)       the numbers a corner's SDC states (name -> value)
    sdc_text(block, corner, values) the SDC (values: a changed copy for a planted file)
    parse_applied_sdc(text)         OpenSTA's write_sdc output -> clocks, delays, limits, derates
    check_applied(applied, block)   every difference from spec.yaml past block.tolerance, as text
"""
import re
from pathlib import Path

from . import spec
from .tech import PLATFORM     # the ORFS platform; block.rc names rules files relative to it


def sdc_values(block: dict, corner: str) -> dict:
    period = block["period"][corner]
    io = block["io_fraction"] * period
    return {"period": period, "input_delay": io, "output_delay": io,
            "max_transition": block["max_transition"], "max_capacitance": block["max_capacitance"],
            "max_fanout": block["max_fanout"],
            "derate_early": block["derate"]["early"], "derate_late": block["derate"]["late"]}


def _num(x):
    return f"{x:.10g}"


def sdc_text(block: dict, corner: str, values=None, design="fs_block") -> str:
    v = values or sdc_values(block, corner)
    clk = block["clock"]
    lines = [f"# {design} at {corner}: written by forge/block.py from data/spec.yaml block:",
             f"create_clock -name {clk['name']} -period {_num(v['period'])} [get_ports {{{clk['port']}}}]"]
    if clk.get("propagated"):
        lines.append(f"set_propagated_clock [get_clocks {{{clk['name']}}}]")
    lines += [f"set_input_delay {_num(v['input_delay'])} -clock [get_clocks {{{clk['name']}}}] [all_inputs -no_clocks]",
              f"set_output_delay {_num(v['output_delay'])} -clock [get_clocks {{{clk['name']}}}] [all_outputs]",
              f"set_max_transition {_num(v['max_transition'])} [current_design]",
              f"set_max_capacitance {_num(v['max_capacitance'])} [current_design]",
              f"set_max_fanout {_num(v['max_fanout'])} [current_design]",
              f"set_timing_derate -early {_num(v['derate_early'])}",
              f"set_timing_derate -late {_num(v['derate_late'])}"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- readback
def _objects(text, kind="ports"):
    """Names in the last [get_<kind> {a b}] of a line (braces optional)."""
    found = re.findall(rf"\[get_{kind}\s+(?:\{{([^}}]*)\}}|([^\]\s]+))\]", text)
    return (found[-1][0] or found[-1][1]).split() if found else []


def parse_applied_sdc(text: str) -> dict:
    """OpenSTA's write_sdc: {'clocks': {name: {'period', 'ports'}}, 'propagated': [clock],
    'input_delay'/'output_delay': {port: [values]}, 'max_transition'/'max_capacitance'/'max_fanout':
    [values], 'derate': {'early': [values], 'late': [values]}}. A value stated twice is listed twice."""
    out = {"clocks": {}, "propagated": [], "input_delay": {}, "output_delay": {},
           "max_transition": [], "max_capacitance": [], "max_fanout": [], "derate": {"early": [], "late": []}}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        cmd = words[0]
        if cmd == "create_clock":
            name = re.search(r"-name\s+(\S+)", line).group(1)
            period = float(re.search(r"-period\s+(\S+)", line).group(1))
            ports = _objects(line)
            out["clocks"][name] = {"period": period, "ports": ports}
        elif cmd == "set_propagated_clock":
            out["propagated"] += _objects(line, "clocks")
        elif cmd in ("set_input_delay", "set_output_delay"):
            value = float(words[1])
            for p in _objects(line):
                out[cmd[4:]].setdefault(p, []).append(value)
        elif cmd in ("set_max_transition", "set_max_capacitance", "set_max_fanout"):
            out[cmd[4:]].append(float(words[1]))
        elif cmd == "set_timing_derate":
            side = "early" if "-early" in words else "late"
            out["derate"][side].append(float(words[-1]))
    return out


def _off(got, want, tol):
    return abs(got - want) > tol * abs(want)


def check_applied(applied: dict, block: dict, corners=None) -> list:
    """What OpenSTA applied at each corner against spec.yaml `block:`; one line per difference.

    applied: {corner: {'sdc': parse_applied_sdc(...), 'inputs': [non-clock input ports],
    'outputs': [...], 'clock_pins': {pin: net}, 'liberty': [files read], 'rc': {'matches':
    [{'rules', 'model'}...], 'unannotated': n}}} (forge/block.py: readback)."""
    tol = block["tolerance"]
    corners = corners or spec.corners()
    clk = block["clock"]
    problems = []
    for corner in block["period"]:
        a = applied.get(corner)
        if a is None:
            problems.append(f"{corner}: no readback")
            continue
        want = sdc_values(block, corner)
        sdc = a["sdc"]

        def say(text, corner=corner):
            problems.append(f"{corner}: {text}")
        # the clock: one, by name, on its one port, its period
        if list(sdc["clocks"]) != [clk["name"]]:
            say(f"clocks {sorted(sdc['clocks'])}, spec {clk['name']!r}")
        c = sdc["clocks"].get(clk["name"])
        if c:
            if c["ports"] != [clk["port"]]:
                say(f"clock {clk['name']} on {c['ports']}, spec [{clk['port']!r}]")
            if _off(c["period"], want["period"], tol):
                say(f"period {c['period']:.6g}, spec {want['period']:.6g}")
        if bool(clk.get("propagated")) != (clk["name"] in sdc["propagated"]):
            say(f"clock propagated {clk['name'] in sdc['propagated']}, spec {bool(clk.get('propagated'))}")
        off_clock = sorted(p for p, n in a["clock_pins"].items() if n != clk["port"])
        if not a["clock_pins"] or off_clock:
            say(f"CLK pins not on port {clk['port']}: {off_clock[:5] or 'none found'}")
        # I/O delays: every non-clock input and every output, each value
        for kind, ports in (("input_delay", a["inputs"]), ("output_delay", a["outputs"])):
            got = sdc[kind]
            missing = sorted(set(ports) - set(got))
            if missing or not ports:
                say(f"{kind} missing on {len(missing)} of {len(ports)} ports ({missing[:3]})")
            extra = sorted(set(got) - set(ports))
            if extra:
                say(f"{kind} on ports it should not be on: {extra[:3]}")
            bad = sorted({v for p in ports for v in got.get(p, []) if _off(v, want[kind], tol)})
            if bad:
                say(f"{kind} {[round(v, 6) for v in bad]}, spec {want[kind]:.6g}")
        for kind in ("max_transition", "max_capacitance", "max_fanout"):
            vals = sdc[kind]
            if len(vals) != 1 or _off(vals[0], want[kind], tol):
                say(f"{kind} {vals}, spec {want[kind]:.6g}")
        for side in ("early", "late"):
            vals = sdc["derate"][side]
            if not vals or any(_off(v, want[f"derate_{side}"], tol) for v in vals):
                say(f"derate {side} {vals}, spec {want[f'derate_{side}']:.6g}")
        # the corner's Liberty: every file read is this corner's
        suffix = corners[corner]["liberty"]
        libs = [Path(f).name for f in a["liberty"]]
        if f"sg13g2_stdcell_{suffix}.lib" not in libs or any(not n.endswith(f"_{suffix}.lib") for n in libs):
            say(f"Liberty {libs}, spec *_{suffix}.lib")
        # the corner's RC set: the parasitics OpenSTA holds equal an extraction with the spec's pair
        rc = block["rc"][corner]
        pair = ((PLATFORM / rc["rules"]).resolve(), int(rc["model"]))
        matches = [(Path(m["rules"]).resolve(), int(m["model"])) for m in a["rc"]["matches"]]
        if pair not in matches:
            say(f"parasitics match {[(str(r), m) for r, m in matches] or 'no extraction'}, "
                f"spec {rc['rules']} model {rc['model']}")
        if a["rc"]["unannotated"]:
            say(f"{a['rc']['unannotated']} drivers without parasitics")
    return problems
