"""The checker framework: grade a student's GDS for one lab, with a reason for every mark.

The student's file is first normalised (forge/normalise.py): every valid way to save the same cell
grades the same. DRC and LVS run side by side; the layout is then extracted (Magic) and
simulated as drawn, whatever LVS said, so a wrong connection shows up in its behaviour too.

Stages and points: outline and slice invariants 15, kit DRC 20, kit LVS 20, extracted netlist
against the Verilog model at typical 10, slow 10 and fast 10, the lab's objective 15 (cell.yaml
`objectives:`, forge/objectives.py; a lab without one gives its 15 points to the three corners).
Energy per output transition and delay are reported as ratios to the reference and carry no
points. Everything runs in a private temporary folder.
"""
import json
import re
import shutil
import sys
import tempfile
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import yaml

from . import spec

MAX_BYTES = 20 * 1024 * 1024          # a slice is a few kB; anything this large is not a slice
NAME_OK = re.compile(r"^[A-Za-z_][A-Za-z0-9_]{0,63}$")
POINTS = dict(spec.spec()["points"])
POINTS_NO_OBJECTIVE = {**{k: v for k, v in POINTS.items() if k != "objective"}, **spec.spec()["points_no_objective"]}
SIM_CORNERS = tuple(spec.corners())


@dataclass
class Stage:
    name: str
    points: int
    max: int
    reason: str
    seconds: float = 0.0
    data: dict = field(default_factory=dict)
    findings: list = field(default_factory=list)     # one short line each: where the fault is


@dataclass
class Report:
    lab: str
    cell: str
    stages: list = field(default_factory=list)
    reasons: list = field(default_factory=list)
    seconds: float = 0.0

    @property
    def grade(self):
        return sum(s.points for s in self.stages)

    def add(self, stage):
        self.stages.append(stage)
        if stage.points < stage.max or stage.max == 0:
            self.reasons.append(f"{stage.name}: {stage.reason}")
            self.reasons += [f"{stage.name}:   {line}" for line in stage.findings]
        return stage

    def as_dict(self):
        return {"grade": self.grade, "max": 100, "lab": self.lab, "cell": self.cell, "seconds": round(self.seconds, 1),
                "stages": [asdict(s) for s in self.stages], "reasons": self.reasons}


def cell_spec(folder: Path) -> dict:
    """A cell's cell.yaml completed from data/spec.yaml: the slice height and the lab's objectives."""
    cell = yaml.safe_load((Path(folder) / "cell.yaml").read_text())
    cell["outline"]["height"] = spec.spec()["slice"]["height"]
    objectives = spec.objectives(cell["cell"])
    if objectives:
        cell["objectives"] = objectives
    return cell


class Lab:
    """A lab folder: cell.yaml, hand netlist, Verilog model, stimulus, reference figures."""

    def __init__(self, folder: Path):
        self.folder = Path(folder)
        self.spec = cell_spec(self.folder)
        self.cell = self.spec["cell"]
        self.netlist = self.folder / f"{self.cell}.cdl"
        self.verilog = self.folder / f"{self.cell}.v"
        self.stimulus = self.folder / "tests" / "cases" / "stimulus.txt"
        self.reference_file = self.folder / "reference.yaml"

    @property
    def name(self):
        """labNN_<name>, or labNN_<name>/<cell> for a lab with several cells (one folder per cell)."""
        if re.match(r"lab\d", self.folder.parent.name):
            return f"{self.folder.parent.name}/{self.folder.name}"
        return self.folder.name

    def pins(self, direction):
        return [p for p, (d, _) in self.spec["pins"].items() if d == direction]

    def reference(self):
        return yaml.safe_load(self.reference_file.read_text()) if self.reference_file.exists() else {}

    @property
    def points(self):
        return POINTS if self.spec.get("objectives") else POINTS_NO_OBJECTIVE


def lab_folders():
    """Every lab folder with a cell.yaml: labs/labNN_*/ or labs/labNN_*/<cell>/."""
    from .tech import REPO
    labs = REPO / "labs"
    return sorted(p.parent for p in list(labs.glob("lab*/cell.yaml")) + list(labs.glob("lab*/*/cell.yaml")))


def find_lab(name: str) -> Path:
    """The lab folder for a cell name (fs_c2mos_n), a lab path (lab02_c2mos/fs_c2mos_n, labs/... too)
    or a prefix naming one cell (lab01). LookupError (one line, the valid names) otherwise."""
    key = name.strip().strip("/")
    key = key[len("labs/"):] if key.startswith("labs/") else key
    labs = [Lab(f) for f in lab_folders()]
    hits = [lab for lab in labs if key in (lab.cell, lab.name)]
    hits = hits or [lab for lab in labs if key and lab.name.startswith(key)]
    if len(hits) == 1:
        return hits[0].folder
    valid = ", ".join(f"{lab.cell} ({lab.name})" for lab in labs)
    what = "is ambiguous" if hits else "names no cell"
    raise LookupError(f"{name!r} {what}; valid names: {valid}")


# -- stage 0: is this a GDS we can grade at all? -------------------------------------------------
def admit(gds: Path, lab: Lab, work: Path):
    """Return (normalise.Canonical, None) or (None, reason). Never raises.
    Only the top cell's name is the student's; the graded copy is the canonical flat layout
    (forge/normalise.py), so every valid way to save the same cell earns the same grade."""
    from . import normalise
    try:
        if not gds.is_file():
            return None, f"no such file: {gds.name!r}"
        size = gds.stat().st_size
        if size == 0:
            return None, "the file is empty"
        if size > MAX_BYTES:
            return None, f"the file is {size / 1e6:.1f} MB; a slice is far below the {MAX_BYTES / 1e6:.0f} MB limit"
        with open(gds, "rb") as fh:
            head = fh.read(4)
        # a GDSII stream starts with the HEADER record: length 6, type 0x00, datatype 0x02
        if head != b"\x00\x06\x00\x02":
            return None, "not a GDSII stream (no HEADER record at the start of the file)"
        layout = normalise.read_layout(gds)
    except Exception as exc:          # a damaged stream must end in a reason, not a traceback
        return None, f"the GDS cannot be read: {str(exc).splitlines()[0][:200]}"
    max_cells = spec.limits()["cells"]
    if layout.cells() > max_cells:
        return None, f"the GDS holds {layout.cells()} cells; the limit is {max_cells} (a slice needs a few)"
    tops = normalise.top_cells(layout)
    if not tops:
        return None, "the GDS has no top cell" + (" with any shapes" if layout.cells() else "")
    if len(tops) > 1:
        names = ", ".join(sorted(repr(c.name) for c in tops)[:5])
        return None, f"the GDS has {len(tops)} top cells ({names}); it must have exactly one, {lab.cell}"
    top = tops[0]
    if top.name != lab.cell:
        shown = top.name if len(top.name) <= 80 else top.name[:80] + "..."
        return None, f"the top cell is {shown!r}; this lab grades a cell named {lab.cell!r}"
    try:
        canon = normalise.write_canonical(layout, top, work / f"{lab.cell}.gds")
    except normalise.TooLarge as exc:
        return None, str(exc)
    # labels on the net-label layers become net names in LVS and extraction: plain names only
    check = normalise.read_layout(canon.path)
    for li in check.layer_indexes():
        if check.get_info(li).datatype != normalise.LABEL_PURPOSE:
            continue
        for shape in check.top_cell().shapes(li).each():
            if shape.is_text() and not NAME_OK.match(shape.text_string):
                return None, f"label {shape.text_string[:80]!r} has characters outside A-Z a-z 0-9 _"
    return canon, None


# -- stage a: outline and slice invariants -------------------------------------------------------
def outline_window(lab: Lab):
    """The slice outline grown by the overhang the outline stage allows (a kdb.DBox, um): what the
    extraction reads of a layout."""
    import klayout.db as kdb
    grow = spec.limits()["outline_overhang_um"]
    outline = kdb.DBox(0, 0, lab.spec["outline"]["width"] / 1000, lab.spec["outline"]["height"] / 1000)
    return outline.enlarged(grow, grow)


def shapes_outside(ly, top, window):
    """(count, distance, layer key, bounding box) of the shapes not inside `window` (database units)
    with the farthest one's, or None; a layer lying inside is not walked shape by shape."""
    found, far = 0, None
    for li in ly.layer_indexes():
        bbox = top.bbox_per_layer(li)
        if bbox.empty() or bbox.inside(window):
            continue
        info = ly.get_info(li)
        for shape in top.shapes(li).each():
            b = shape.bbox()
            if b.inside(window):
                continue
            found += 1
            dist = max(window.left - b.left, b.right - window.right, window.bottom - b.bottom, b.top - window.top)
            if far is None or dist > far[0]:
                far = (dist, (info.layer, info.datatype), b)
    return (found, *far) if found else None


def check_outline(gds: Path, lab: Lab):
    import klayout.db as kdb
    from . import normalise
    from .layout import FRAME, TRACKS
    from .tech import LAYER
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    if abs(ly.dbu - 0.001) > 1e-12:       # admit() writes 1 nm; cell.yaml and the frame are in nm
        raise ValueError(f"check_outline reads the canonical layout (1 nm unit), not dbu {ly.dbu}")
    um = lambda v: round(v / 1000, 3)  # noqa: E731

    def region(name):
        return kdb.Region(top.begin_shapes_rec(ly.layer(*LAYER[name]))).merged()

    problems = []
    want_w, want_h = lab.spec["outline"]["width"], lab.spec["outline"]["height"]
    bnd = region("prBoundary").bbox()
    if bnd.empty():
        return ["no prBoundary (189/4) drawn"]
    w, h = bnd.width(), bnd.height()
    if (bnd.left, bnd.bottom) != (0, 0):
        problems.append(f"prBoundary starts at ({um(bnd.left)}, {um(bnd.bottom)}) um, not at the origin")
    if h != want_h:
        problems.append(f"height {um(h)} um, the slice is {um(want_h)} um")
    if w % FRAME["grid"]:
        problems.append(f"width {um(w)} um is not on the {um(FRAME['grid'])} um grid")
    if w != want_w:
        problems.append(f"width {um(w)} um, the outline says {um(want_w)} um")
    outside = shapes_outside(ly, top, outline_window(lab).to_itype(ly.dbu))
    if outside:
        n, dist, key, box = outside
        problems.append(f"{n} shape(s) outside the outline ({um(want_w)} x {um(want_h)} um, passed by at most "
                        f"{spec.limits()['outline_overhang_um']} um); the farthest, on {normalise.layer_name(key)} at "
                        f"({um(box.left)}, {um(box.bottom)})-({um(box.right)}, {um(box.top)}) um, is {um(dist)} um out")
    m1, activ, cont, psd, nwell = (region(n) for n in ("Metal1", "Activ", "Cont", "pSD", "NWell"))
    half = FRAME["rail_half_width"]
    for label, y, tap in (("VSS", 0, "p"), ("VDD", FRAME["vdd_rail_y"], "n"), ("VSS", want_h, "p")):
        rail = kdb.Region(kdb.Box(0, y - half, w, y + half))
        inside = rail - m1
        if not inside.is_empty():
            problems.append(f"{label} rail at y={um(y)} um is not solid Metal1 0.44 um wide across the slice")
        taps = cont & activ & rail
        taps = taps & psd if tap == "p" else (taps - psd) & nwell
        if taps.is_empty():
            kind = "substrate (pSD Activ)" if tap == "p" else "NWell (Activ in NWell)"
            problems.append(f"no {kind} tap contacts under the {label} rail at y={um(y)} um")
    texts = {}
    for purpose in ("Metal1.text", "Metal2.text", "Metal3.text"):
        it = top.begin_shapes_rec(ly.layer(*LAYER[purpose]))
        while not it.at_end():
            if it.shape().is_text():
                pos = it.shape().text.transformed(it.trans()).position()
                texts.setdefault(it.shape().text_string, []).append((purpose, pos))
            it.next()
    m2pin = region("Metal2.pin")
    tw = FRAME["m2_track_width"] // 2
    for pin, (direction, track) in lab.spec["pins"].items():
        if track == "rail":
            if not any(p == "Metal1.text" for p, _ in texts.get(pin, [])):
                problems.append(f"no {pin} label on Metal1.text (8/25)")
            continue
        if track == "strap":     # a second supply (VDDH): a Metal3 pin shape under its own label
            m3pin = region("Metal3.pin")
            if not any(p == "Metal3.text" and m3pin.interacting(kdb.Region(kdb.Box(pos.x - 1, pos.y - 1,
                       pos.x + 1, pos.y + 1))).count() for p, pos in texts.get(pin, [])):
                problems.append(f"no {pin} Metal3 pin shape (30/2) under a Metal3.text label")
            continue
        x = TRACKS[track]
        want = kdb.Region(kdb.Box(x - tw, 0, x + tw, want_h))
        if not (want - m2pin).is_empty():
            problems.append(f"pin {pin}: no full-height Metal2 pin shape (10/2) on its track at x={um(x)} um")
        if not any(p == "Metal2.text" and abs(pos.x - x) <= tw for p, pos in texts.get(pin, [])):
            problems.append(f"pin {pin}: no Metal2.text label on its track at x={um(x)} um")
    known = set(lab.spec["pins"])
    for text in texts:
        if text not in known:
            problems.append(f"label {text!r} is not a pin of this lab")
    return problems


# -- the whole grade -----------------------------------------------------------------------------
PERIOD_S = 2e-9          # one stimulus vector per period; outputs sampled at 90 % of it


def _timed(fn, *args):
    t = time.time()
    return fn(*args), time.time() - t


def drc_stage(drc, canon, points, seconds):
    from . import signoff
    off = []
    if canon.off_grid:     # rounded onto 1 nm by admit(); the kit's OffGrid rules ask for 5 nm
        off = [f"OffGrid x{canon.off_grid}: {canon.off_grid} points not on the 1 nm grid (the kit's layout grid "
               "is 5 nm); they were rounded before the kit DRC ran"]
    if drc.errors < 0:
        return Stage("drc", 0, points, "kit DRC did not run: " + drc.log[-300:], seconds)
    if drc.errors == 0 and not off:
        return Stage("drc", points, points, "kit DRC (--no_density): 0 errors", seconds)
    rules = ", ".join(f"{r} x{n}" for r, n in sorted(drc.by_rule.items(), key=lambda kv: (-kv[1], kv[0])))
    rules = ", ".join(r for r in (rules, f"OffGrid x{canon.off_grid}" if off else "") if r)
    return Stage("drc", 0, points, f"kit DRC: {drc.errors + canon.off_grid} errors ({rules})", seconds,
                 {"by_rule": dict(drc.by_rule), "locations": drc.locations, "markers": drc.markers}, off + signoff.drc_findings(drc))


def sim_stage(corner, got, expect, vectors, points, seconds):
    name = f"sim_{corner}"
    # a sample the model leaves unknown (a flip-flop's output before its first edge: no reset,
    # dynamic nodes) is not graded; every known sample must match
    differs = lambda g, e, o: e[o] != "X" and g[o] != e[o]  # noqa: E731
    bad = [k for k, (g, e) in enumerate(zip(got, expect)) if any(differs(g, e, o) for o in e)]
    known = sum(1 for e in expect if any(v != "X" for v in e.values()))
    if not bad:
        if known == 0:
            return Stage(name, 0, points, "the model gives no known output to compare", seconds)
        return Stage(name, points, points, f"extracted netlist matches the model on all {len(vectors)} vectors", seconds)

    def at(k):
        t_ns = (k + 0.9) * PERIOD_S * 1e9
        ins = " ".join(f"{p}={v}" for p, v in vectors[k].items())
        outs = ", ".join(f"{o} is {got[k][o]}, the model {expect[k][o]}" for o in expect[k]
                         if differs(got[k], expect[k], o))
        return f"vector {k} at {t_ns:.1f} ns (inputs {ins}): {outs}"
    k = bad[0]
    why = f"{len(bad)} of {len(vectors)} samples differ from the Verilog model; first at " + at(k)
    return Stage(name, 0, points, why, seconds, {"bad_vectors": bad}, [at(j) for j in bad[1:3]])


def objective_stage(lab, pex, work, sims_ok, points):
    """The lab's lesson, measured only on a cell that works at every corner."""
    from . import objectives
    t0 = time.time()
    objs = lab.spec["objectives"]
    if not sims_ok:
        return Stage("objective", 0, points, "not measured: the extracted cell does not behave as the model at "
                     "every corner (see the simulation stages)", 0.0), {}
    figures = objectives.measure_all(lab, pex, work)
    ref = lab.reference().get("objective", {})
    lines, passed, data = [], 0, {}
    for k, obj in enumerate(objs):
        figs = figures[k]
        data[obj["measure"]] = figs
        if "error" in figs:
            lines.append(f"{obj['measure']}: could not be measured ({figs['error']})")
            continue
        ok, text = objectives.JUDGE[obj["measure"]](obj, figs, ref.get(obj["measure"]))
        passed += ok
        lines.append(text)
    got = points * passed // len(objs)
    return Stage("objective", got, points, "; ".join(lines), time.time() - t0, {"figures": data}), figures


def energy_stage(lab, energies, shares, transitions, figures):
    """Energy per output transition and delay, as ratios to the reference; no points."""
    from . import objectives
    ref_all = lab.reference()
    ref = ref_all.get("energy_per_transition_fJ", {})
    parts, data = [], {}
    for corner, e in energies.items():
        data[corner] = e * 1e15
        if ref.get(corner):
            parts.append(f"{corner} {e * 1e15:.1f} fJ = {e * 1e15 / ref[corner]:.2f} x reference")
        else:
            parts.append(f"{corner} {e * 1e15:.1f} fJ (no reference figure yet: run make)")
    split = {}
    if any(sh.get("VDDH") for sh in shares.values()):      # a cell with a VDDH supply pin
        split = {c: {k: v / max(transitions, 1) * 1e15 for k, v in sh.items()} for c, sh in shares.items()
                 if c in energies}
        parts = [p + f" (VDD {split[c]['VDD']:.1f} + VDDH {split[c]['VDDH']:.1f})" for p, c in zip(parts, energies)]
    delays = {}
    for k, obj in enumerate(lab.spec.get("objectives", [])):
        figs = figures.get(k, {})
        ratio, text = objectives.delay_ratio(figs, ref_all.get("objective", {}).get(obj["measure"]))
        if text:
            parts.append(text)
        if figs.get("delay_ps"):
            delays[obj["measure"]] = {"delay_ps": figs["delay_ps"], "ratio": ratio}
    return Stage("energy", 0, 0, "energy per output transition (extracted, 20 fF loads): " + "; ".join(parts), 0.0,
                 {"energy_fJ": data, **({"split_fJ": split} if split else {}), **({"delay": delays} if delays else {})})


def not_simulated(report, pts, why, objective_why):
    """The simulation stages (and the objective) lost for one reason; the report as it stands."""
    for corner in SIM_CORNERS:
        report.add(Stage(f"sim_{corner}", 0, pts[f"sim_{corner}"], why))
    if "objective" in pts:
        report.add(Stage("objective", 0, pts["objective"], objective_why))
    return report


def grade(gds_path, lab_folder, keep=None, reference_mode=False, drc=None, report_dir=None) -> Report:
    """Grade one GDS. keep: folder to keep the run in (else a private temp folder, removed).
    drc: a signoff.DrcResult for this very layout from a batched kit DRC run (forge/drcbatch.py);
    None runs the kit deck on the GDS, as for a student. report_dir: write the student's page there
    (forge/report.py). Relative paths are taken from the current folder: the tools run in theirs."""
    from . import model, signoff, sim
    from .tech import pin_volts
    t_start = time.time()
    lab = Lab(Path(lab_folder).resolve())
    pts = lab.points
    report = Report(lab.name, lab.cell)
    gds_path = Path(gds_path).absolute()
    work = Path(keep).resolve() if keep else Path(tempfile.mkdtemp(prefix="forge_grade_"))
    work.mkdir(parents=True, exist_ok=True)
    canon = lvs = None
    try:
        t0 = time.time()
        canon, why = admit(gds_path, lab, work)
        if canon is None:
            report.add(Stage("input", 0, 0, why, time.time() - t0))
            for name, p in pts.items():
                report.add(Stage(name, 0, p, "not run: the input was refused"))
            return report
        gds = canon.path

        t0 = time.time()
        problems = check_outline(gds, lab)
        report.add(Stage("outline", 0 if problems else pts["outline"], pts["outline"],
                         f"{len(problems)} problem(s): " + problems[0] if problems
                         else "outline, rails, taps and pin tracks as specified", time.time() - t0,
                         {}, problems[1:6]))

        with ThreadPoolExecutor(2) as pool:
            drc_f = (pool.submit(_timed, signoff.run_drc, gds, lab.cell, work / "drc") if drc is None
                     else pool.submit(lambda: (drc, 0.0)))
            lvs_f = pool.submit(_timed, signoff.run_lvs, gds, lab.netlist, lab.cell, work / "lvs")
            drc, drc_s = drc_f.result()
            lvs, lvs_s = lvs_f.result()
        report.add(drc_stage(drc, canon, pts["drc"], drc_s))
        report.add(Stage("lvs", pts["lvs"] if lvs.match else 0, pts["lvs"],
                         f"kit LVS against the lab netlist: {lvs.summary}", lvs_s, {}, lvs.findings))
        t0 = time.time()
        try:
            # extracted (Magic, lumped C: 0.5 s where klayout-pex takes 10 s, energies within 4 % on the
            # slices) and simulated as drawn even after an LVS mismatch: students see what it does.
            # Magic reads the outline's window only: a shape far outside costs it nothing
            pex = signoff.run_magic_pex(gds, lab.cell, work / "pex", window=outline_window(lab))
        except RuntimeError as exc:
            return not_simulated(report, pts, f"extraction failed: {exc}", "not measured: extraction failed")
        pex_s = time.time() - t0
        if not signoff.device_count(pex):      # an empty frame (the starter): say what is missing
            wanted = signoff.device_count(lab.netlist)
            why = f"the extracted layout has no transistors: draw the {wanted} devices of {lab.netlist.name}"
            return not_simulated(report, pts, why, "not measured: " + why)
        devices, max_devices = signoff.device_count(pex), spec.limits()["extracted_devices"]
        if devices > max_devices:             # ngspice's cost grows with them: bounded before it runs
            why = (f"not simulated: the extracted layout has {devices} transistors; the limit is {max_devices} "
                   f"({lab.netlist.name} has {signoff.device_count(lab.netlist)})")
            return not_simulated(report, pts, why, why)
        inputs, vectors = model.read_stimulus(lab.stimulus)
        outputs = lab.pins("output")
        expect = model.model_outputs(lab.verilog, lab.cell, inputs, outputs, vectors, PERIOD_S * 1e9)
        transitions = sum(1 for a, b in zip(expect, expect[1:]) for o in outputs if a[o] != b[o])
        energies, shares = {}, {c: {} for c in SIM_CORNERS}
        with ThreadPoolExecutor(len(SIM_CORNERS)) as pool:
            futs = {c: pool.submit(_timed, sim.logic_sim, pex, lab.cell, inputs, outputs, vectors, c,
                                   PERIOD_S, work / f"sim_{c}",
                                   {p: pin_volts(lab.spec, p, c) for p in list(inputs) + list(outputs)},
                                   shares[c])
                    for c in SIM_CORNERS}
            sims_ok = True
            for corner, fut in futs.items():
                try:
                    (got, energy), secs = fut.result()
                except RuntimeError as exc:    # ngspice gave up (a floating gate, no operating point)
                    last = [ln for ln in str(exc).splitlines() if ln.strip()][-1:] or ["no message"]
                    why = ("ngspice could not simulate the extracted layout (often a gate or node connected to "
                           f"nothing): {last[0].strip()[:160]}") if not isinstance(exc, sim.PointLimit) else str(exc)
                    report.add(Stage(f"sim_{corner}", 0, pts[f"sim_{corner}"], why))
                    sims_ok = False
                    continue
                energies[corner] = energy / max(transitions, 1)
                stage = report.add(sim_stage(corner, got, expect, vectors, pts[f"sim_{corner}"],
                                             secs + pex_s / len(SIM_CORNERS)))
                sims_ok &= stage.points == stage.max
        figures = {}
        if "objective" in pts:
            stage, figures = objective_stage(lab, pex, work, sims_ok, pts["objective"])
            report.add(stage)
        report.add(energy_stage(lab, energies, shares, transitions, figures))
        return report
    except Exception as exc:    # a checker bug must still give a grade and a reason
        report.add(Stage("internal", 0, 0, f"checker error: {type(exc).__name__}: {exc}"))
        report.reasons.append("traceback: " + traceback.format_exc().splitlines()[-1])
        return report
    finally:
        report.seconds = time.time() - t_start
        if report_dir:
            try:
                from . import report as page
                page.write(report, gds_path, canon.path if canon else None, lvs, work, Path(report_dir).resolve())
            except Exception as exc:     # the grade stands even if its picture cannot be drawn
                report.reasons.append(f"report: not written ({type(exc).__name__}: {exc})")
        if not keep:
            shutil.rmtree(work, ignore_errors=True)


def print_report(report, gds_name):
    print(f"{report.lab} / {report.cell}: {gds_name}")
    for s in report.stages:
        print(f"  {s.name:9s} {s.points:3d}/{s.max:<3d} {s.seconds:6.1f} s  {s.reason}")
        for line in s.findings:
            print(f"  {'':9s} {'':7s} {'':8s}  - {line}")
    print(f"grade: {report.grade}/100")


def main(lab_folder, argv=None):
    """Command line of every lab's checker.py:
    checker.py STUDENT.gds [--json] [--keep DIR] [--report DIR] [--gradescope [FILE]]."""
    import argparse
    parser = argparse.ArgumentParser(description=f"Grade a GDS for {Lab(lab_folder).name}")
    parser.add_argument("gds")
    parser.add_argument("--json", action="store_true", help="print the result as JSON")
    parser.add_argument("--keep", help="keep the run (DRC, LVS, extraction, decks) in this folder")
    parser.add_argument("--report", metavar="DIR", help="write a Markdown page with a layout picture into DIR")
    parser.add_argument("--gradescope", nargs="?", const="results.json", metavar="FILE",
                        help="write Gradescope's results.json (default ./results.json)")
    args = parser.parse_args(argv)
    report = grade(args.gds, lab_folder, keep=args.keep, report_dir=args.report)
    if args.gradescope:
        from . import gradescope
        gradescope.write(report, Path(args.gradescope))
    if args.json:
        print(json.dumps(report.as_dict(), indent=1))
    else:
        print_report(report, Path(args.gds).name)
    return 0


def cli(argv=None):
    """make grade: python -m forge.grading NAME STUDENT.gds [checker options]; NAME is a cell name,
    a lab path or a prefix naming one cell."""
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) < 2:
        print("usage: python -m forge.grading CELL_OR_LAB STUDENT.gds [--json] [--keep DIR] [--report DIR] "
              "[--gradescope [FILE]]", file=sys.stderr)
        return 2
    try:
        folder = find_lab(argv[0])
    except LookupError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    return main(folder, argv[1:])


if __name__ == "__main__":
    sys.exit(cli())
