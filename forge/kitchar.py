"""The characteriser checked against the kit: its own cells' transistor netlists (read from $PDK_ROOT
at run time, never copied) characterised by forge/charact.py and compared point by point with the
kit's Liberty tables at typ, slow and fast.

    python -m forge.kitchar [--out docs/charact-accuracy.md]
"""
import argparse
import re
import statistics
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import charact, kitref, spec
from .tech import LIB_SUFFIX, REPO, STDCELL

KIT_SPICE = STDCELL / "spice" / "sg13g2_stdcell.spice"
KIT_LIB = STDCELL / "lib"

# Bars: median delay and transition error, every point, pin capacitance (data/spec.yaml characteriser).
_BARS = spec.spec()["characteriser"]          # accuracy on the kit's own cells, data/spec.yaml
MEDIAN_BAR, POINT_BAR, CAP_BAR = _BARS["median"], _BARS["point"], _BARS["pin_capacitance"]

# The kit cells as our cell.yaml specs would state them (pins, arcs, latch, constraints).
_IO = lambda ins, outs: {**{p: ["input", None] for p in ins}, **{p: ["output", None] for p in outs},  # noqa: E731
                         "VDD": ["inout", None], "VSS": ["inout", None]}
KIT_SPECS = {
    "sg13g2_inv_1": {"cell": "sg13g2_inv_1", "pins": _IO(["A"], ["Y"]),
                     "arcs": [{"from": "A", "to": "Y", "sense": "negative_unate"}]},
    "sg13g2_nand2_1": {"cell": "sg13g2_nand2_1", "pins": _IO(["A", "B"], ["Y"]),
                       "arcs": [{"from": "A", "to": "Y", "sense": "negative_unate", "when": {"B": 1}},
                                {"from": "B", "to": "Y", "sense": "negative_unate", "when": {"A": 1}}]},
    # the latch as lab 3's latches are characterised: primed arcs, setup/hold by bisection
    "sg13g2_dlhq_1": {
        "cell": "sg13g2_dlhq_1", "pins": _IO(["D", "GATE"], ["Q"]), "clock_pins": ["GATE"],
        "latch": {"enable": "GATE", "data_in": "D"},
        "arcs": [
            {"from": "GATE", "to": "Q", "type": "rising_edge", "edge": "rise", "when": {"D": 1},
             "prime": [{"GATE": 1, "D": 0}, {"GATE": 0, "D": 0}, {"GATE": 0, "D": 1}]},
            {"from": "GATE", "to": "Q", "type": "rising_edge", "edge": "fall", "when": {"D": 0},
             "prime": [{"GATE": 1, "D": 1}, {"GATE": 0, "D": 1}, {"GATE": 0, "D": 0}]},
            {"from": "D", "to": "Q", "sense": "positive_unate", "edge": "rise", "when": {"GATE": 1},
             "prime": [{"GATE": 1, "D": 0}]},
            {"from": "D", "to": "Q", "sense": "positive_unate", "edge": "fall", "when": {"GATE": 1},
             "prime": [{"GATE": 1, "D": 1}]}],
        "constraints": [
            {"type": "setup_falling", "pin": "D", "related": "GATE", "edge": "rise", "to": "Q",
             "prime": [{"GATE": 0, "D": 0}, {"GATE": 1, "D": 0}]},
            {"type": "setup_falling", "pin": "D", "related": "GATE", "edge": "fall", "to": "Q",
             "prime": [{"GATE": 0, "D": 1}, {"GATE": 1, "D": 1}]},
            {"type": "hold_falling", "pin": "D", "related": "GATE", "edge": "rise", "to": "Q",
             "prime": [{"GATE": 0, "D": 0}, {"GATE": 1, "D": 0}]},
            {"type": "hold_falling", "pin": "D", "related": "GATE", "edge": "fall", "to": "Q",
             "prime": [{"GATE": 0, "D": 1}, {"GATE": 1, "D": 1}]}]},
}


def _groups(text, head):
    """(argument, body) of every `head (arg) { ... }` group in text, braces matched."""
    out = []
    for m in re.finditer(rf"\b{head}\s*\(([^)]*)\)\s*\{{", text):
        depth, i = 1, m.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            i += 1
        out.append((m.group(1).strip().strip('"'), text[m.end():i - 1]))
    return out


def _values(body):
    rows = re.findall(r'"([^"]*)"', re.search(r"values\s*\((.*?)\);", body, re.S).group(1))
    return [[float(v) for v in r.split(",")] for r in rows]


def kit_tables(cell, corner):
    """{(pin, related, timing_type, table kind): [[values]]}, {pin: (rise cap, fall cap) pF} of a kit cell."""
    text = (KIT_LIB / f"sg13g2_stdcell_{LIB_SUFFIX[corner]}.lib").read_text()
    body = next(b for name, b in _groups(text, "cell") if name == cell)
    tables, caps = {}, {}
    for pin, pbody in _groups(body, "pin"):
        rc = re.search(r"\brise_capacitance\s*:\s*([\d.eE+-]+)", pbody)
        fc = re.search(r"\bfall_capacitance\s*:\s*([\d.eE+-]+)", pbody)
        if rc and fc:
            caps[pin] = (float(rc.group(1)), float(fc.group(1)))
        for _, tbody in _groups(pbody, "timing"):
            related = re.search(r'related_pin\s*:\s*"(\w+)"', tbody).group(1)
            ttype = re.search(r"timing_type\s*:\s*(\w+)", tbody)
            ttype = ttype.group(1) if ttype else "combinational"
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                         "rise_constraint", "fall_constraint"):
                for _, kbody in _groups(tbody, kind):
                    tables[(pin, related, ttype, kind)] = _values(kbody)
    return tables, caps


def compare_cell(name, corner, workdir, netlist=KIT_SPICE):
    """Characterise one kit cell (its transistor netlist, or `netlist`) and compare it with the kit's
    tables. Returns a dict of errors."""
    spec = KIT_SPECS[name]
    t0 = time.time()
    data = charact.characterise(netlist, spec, corner, workdir)
    seconds = time.time() - t0
    kit, kit_caps = kit_tables(name, corner)
    errs = {"delay": [], "transition": [], "constraint": []}
    worst = {}
    for arc in spec["arcs"]:
        ttype = arc.get("type", "combinational")
        for si, s in enumerate(charact.SLEWS_NS):
            row = data["tables"][charact.arc_key(arc, s)]
            for li, c in enumerate(charact.LOADS_PF):
                for edge, fig in row[c].items():
                    for kind, q, group in ((f"cell_{edge}", "delay", "delay"), (f"{edge}_transition", "trans",
                                                                                 "transition")):
                        ref = kit[(arc["to"], arc["from"], ttype, kind)][si][li] * 1e-9
                        e = fig[q] / ref - 1
                        errs[group].append(e)
                        key = f"{arc['from']}->{arc['to']} {kind}"
                        if abs(e) > abs(worst.get(key, (0,))[0]):
                            worst[key] = (e, s, c)
    for k, con in enumerate(spec.get("constraints", [])):
        ref_t = kit[(con["pin"], con["related"], con["type"], f"{con['edge']}_constraint")]
        for ci, cs in enumerate(charact.CONSTRAINT_SLEWS_NS):
            for di, ds in enumerate(charact.CONSTRAINT_SLEWS_NS):
                ours = data["constraints"][(k, con["type"], cs, ds)] * 1e9
                ref = ref_t[di][ci]      # the kit's index_1 is the constrained pin's slew
                errs["constraint"].append((con["type"], con["edge"], cs, ds, ours, ref))
    caps = {p: (tuple(v * 1e12 for v in data["pin_caps"][p]), kit_caps[p]) for p in kit_caps}
    return {"cell": name, "corner": corner, "errs": errs, "worst": worst, "caps": caps, "seconds": seconds}


def summary(result):
    """One row of figures: median and worst delay/transition error, worst pin-cap error; pass or not."""
    d, t = result["errs"]["delay"], result["errs"]["transition"]
    cap_err = max(abs(o / k - 1) for pair in result["caps"].values() for o, k in zip(*pair))
    row = {"median_delay": statistics.median(d), "median_trans": statistics.median(t),
           "worst_delay": max(d, key=abs), "worst_trans": max(t, key=abs), "worst_cap": cap_err}
    row["ok"] = (abs(row["median_delay"]) <= MEDIAN_BAR and abs(row["median_trans"]) <= MEDIAN_BAR and
                 abs(row["worst_delay"]) <= POINT_BAR and abs(row["worst_trans"]) <= POINT_BAR and
                 cap_err <= CAP_BAR)
    return row


FIGURES = (("median_delay", "median delay error", MEDIAN_BAR), ("median_trans", "median transition error", MEDIAN_BAR),
           ("worst_delay", "worst delay point", POINT_BAR), ("worst_trans", "worst transition point", POINT_BAR),
           ("worst_cap", "worst pin capacitance", CAP_BAR))
UNMET_PREFIX = "characteriser on kit"
BEGIN, END = "<!-- measured by python -m forge.kitchar --out: begin -->", "<!-- end of measured part -->"


def unmet_rows(results):
    """{figure: measured %} for every figure beyond its bar, named as in docs/unmet.md."""
    out = {}
    for r in results:
        s = summary(r)
        for key, label, bar in FIGURES:
            if abs(s[key]) > bar:
                out[f"{UNMET_PREFIX} `{r['cell']}` ({r['corner']}): {label}"] = (s[key] * 100, bar * 100)
    return out


def run_all(workdir: Path, cells=None, corners=None, extracted=False):
    """extracted: the kit cell's layout extracted by klayout-pex (as our cells) instead of its
    transistor netlist."""
    cells = cells or list(KIT_SPECS)
    nets = {c: kitref.extract_kit_cell(c, workdir / f"{c}_pex") if extracted else KIT_SPICE for c in cells}
    jobs = [(c, k) for c in cells for k in (corners or LIB_SUFFIX)]
    with ThreadPoolExecutor(len(jobs)) as pool:     # sim's semaphore bounds the ngspice processes
        futs = [pool.submit(compare_cell, c, k, workdir / f"{c}_{k}", nets[c]) for c, k in jobs]
        return [f.result() for f in futs]


def cap_survey(workdir: Path, slews_ns, cells=None, corners=None):
    """Pin capacitance of the kit cells with the measuring edge at each of `slews_ns` (the deck's band
    and held outputs unchanged): [(cell, corner, slew, {pin: ((rise, fall) ours, (rise, fall) kit's) pF})]."""
    jobs = [(c, k, s) for c in cells or list(KIT_SPECS) for k in corners or LIB_SUFFIX for s in slews_ns]

    def one(job):
        cell, corner, slew = job
        caps, _ = charact.run_static(KIT_SPICE, cell, KIT_SPECS[cell], corner, workdir / f"{cell}_{corner}_{slew}", slew)
        kit = kit_tables(cell, corner)[1]
        return cell, corner, slew, {p: (tuple(v * 1e12 for v in caps[p]), kit[p]) for p in kit}
    with ThreadPoolExecutor(len(jobs)) as pool:
        return list(pool.map(one, jobs))


def report(results):
    pct = lambda v: f"{v * 100:+.1f} %"  # noqa: E731
    lines = ["| cell | corner | median delay | median transition | worst delay | worst transition | "
             "worst pin cap | bars met |", "|---|---|---|---|---|---|---|---|"]
    for r in results:
        s = summary(r)
        lines.append(f"| {r['cell']} | {r['corner']} | {pct(s['median_delay'])} | {pct(s['median_trans'])} | "
                     f"{pct(s['worst_delay'])} | {pct(s['worst_trans'])} | {s['worst_cap'] * 100:.1f} % | "
                     f"{'yes' if s['ok'] else 'NO'} |")
    lines += ["", "Pin capacitance, ours / kit's (fF, rise and fall):", ""]
    for r in results:
        lines.append(f"- {r['cell']} {r['corner']}: " + "; ".join(
            f"{p} {o[0] * 1e3:.2f}/{k[0] * 1e3:.2f} rise, {o[1] * 1e3:.2f}/{k[1] * 1e3:.2f} fall"
            for p, (o, k) in r["caps"].items()))
    lines += ["", "Worst point per table (error, slew ns, load pF):", ""]
    for r in results:
        lines.append(f"- {r['cell']} {r['corner']}: " + "; ".join(
            f"{k} {pct(e)} at {s}/{c}" for k, (e, s, c) in sorted(r["worst"].items())))
    cons = [(r, c) for r in results for c in r["errs"]["constraint"]]
    if cons:
        lines += ["", "Setup and hold, ours / kit's (ps; clock slew / data slew ns):", ""]
        for r, (ttype, edge, cs, ds, ours, ref) in cons:
            lines.append(f"- {r['cell']} {r['corner']} {ttype} D {edge} at {cs}/{ds}: "
                         f"{ours * 1e3:.1f} / {ref * 1e3:.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", nargs="*")
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--extracted", action="store_true", help="the kit's layout through klayout-pex")
    parser.add_argument("--out", type=Path, help="write the report (docs/charact-accuracy.md)")
    parser.add_argument("--cap-slews", nargs="*", type=float,
                        help="only the pin capacitance, measured with edges of these slews (ns)")
    args = parser.parse_args(argv)
    if args.cap_slews:
        with tempfile.TemporaryDirectory(prefix="kitcap_") as d:
            for cell, corner, slew, caps in cap_survey(Path(d), args.cap_slews, args.cells, args.corners):
                print(f"{cell} {corner} edge {slew} ns: " + "; ".join(
                    f"{p} {o[0] * 1e3:.2f}/{k[0] * 1e3:.2f} rise, {o[1] * 1e3:.2f}/{k[1] * 1e3:.2f} fall"
                    for p, (o, k) in caps.items()))
        return 0
    with tempfile.TemporaryDirectory(prefix="kitchar_") as d:
        results = run_all(Path(d), args.cells, args.corners, args.extracted)
    text = report(results)
    print(text)
    print("seconds per cell and corner: " + ", ".join(f"{r['cell']} {r['corner']} {r['seconds']:.0f}" for r in results))
    table = {tuple(line.split(" | ")[:2]): line for line in text.splitlines() if line.startswith("| sg13g2_")}
    for figure, (measured, bar) in unmet_rows(results).items():
        cell, corner = re.search(r"`(\S+)` \((\w+)\)", figure).groups()
        row = table[(f"| {cell}", corner)].replace("|", "\\|")      # the cause: this line of the report
        print(f"| {figure} | {measured:+.1f} % | within {bar:.0f} % | forge/kitchar.py | "
              f'holds docs/charact-accuracy.md "{row}" |')
    if args.out:          # the measured part between the markers; the prose around it is kept
        old = args.out.read_text() if args.out.exists() else f"{BEGIN}\n{END}\n"
        head, rest = old.split(BEGIN)
        args.out.write_text(f"{head}{BEGIN}\n{text}\n{END}{rest.split(END)[1]}")
    return 0 if all(summary(r)["ok"] for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
