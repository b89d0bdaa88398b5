"""The checker framework: grade a student's GDS for one lab, with a reason for every mark.

DRC and LVS run side by side; the layout is then extracted (klayout-pex) and simulated as drawn,
whatever LVS said, so a wrong connection shows up in its behaviour too.

Stages and points: outline and slice invariants 20, kit DRC 25, kit LVS 25, extracted netlist
against the Verilog model at typical 15 and slow 15. Energy per output transition is reported as
a ratio to the reference and carries no points. Everything runs in a private temporary folder.
"""
import json
import re
import shutil
import sys
import tempfile
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import yaml

MAX_BYTES = 20 * 1024 * 1024          # a slice is a few kB; anything this large is not a slice
NAME_OK = re.compile(r"^[A-Za-z_][A-Za-z0-9_]{0,63}$")
GDS_CONTEXT_CELL = "$$$CONTEXT_INFO$$$"   # gdsfactory/KLayout metadata cell, not a layout cell
POINTS = {"outline": 20, "drc": 25, "lvs": 25, "sim_typ": 15, "sim_slow": 15}


@dataclass
class Stage:
    name: str
    points: int
    max: int
    reason: str
    seconds: float = 0.0
    data: dict = field(default_factory=dict)


@dataclass
class Report:
    lab: str
    cell: str
    stages: list = field(default_factory=list)
    reasons: list = field(default_factory=list)

    @property
    def grade(self):
        return sum(s.points for s in self.stages)

    def add(self, stage):
        self.stages.append(stage)
        if stage.points < stage.max or stage.max == 0:
            self.reasons.append(f"{stage.name}: {stage.reason}")
        return stage

    def as_dict(self):
        return {"grade": self.grade, "max": 100, "lab": self.lab, "cell": self.cell,
                "stages": [asdict(s) for s in self.stages], "reasons": self.reasons}


class Lab:
    """A lab folder: cell.yaml, hand netlist, Verilog model, stimulus, reference figures."""

    def __init__(self, folder: Path):
        self.folder = Path(folder)
        self.spec = yaml.safe_load((self.folder / "cell.yaml").read_text())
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


# -- stage 0: is this a GDS we can grade at all? -------------------------------------------------
def admit(gds: Path, lab: Lab, work: Path):
    """Return (clean copy path, None) or (None, reason). Never raises."""
    import klayout.db as kdb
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
        layout = kdb.Layout()
        opts = kdb.LoadLayoutOptions()
        opts.warn_level = 0
        layout.read(str(gds), opts)
    except Exception as exc:          # a damaged stream must end in a reason, not a traceback
        return None, f"the GDS cannot be read: {str(exc).splitlines()[0][:200]}"
    tops = [c for c in layout.top_cells() if c.name != GDS_CONTEXT_CELL]
    if not tops:
        return None, "the GDS has no top cell"
    if len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops)[:5])
        return None, f"the GDS has {len(tops)} top cells ({names}); it must have exactly one, {lab.cell}"
    top = tops[0]
    if top.name != lab.cell:
        return None, f"the top cell is {top.name!r}; this lab grades a cell named {lab.cell!r}"
    for cid in [top.cell_index()] + list(top.each_child_cell()):
        name = layout.cell(cid).name
        if not NAME_OK.match(name):
            return None, f"cell name {name!r} has characters outside A-Z a-z 0-9 _ (or is too long)"
    for li in layout.layer_indexes():
        shapes_iter = top.begin_shapes_rec(li)
        while not shapes_iter.at_end():
            shape = shapes_iter.shape()
            if shape.is_text() and not NAME_OK.match(shape.text_string):
                return None, f"label {shape.text_string!r} has characters outside A-Z a-z 0-9 _"
            shapes_iter.next()
    if top.bbox().empty():
        return None, "the top cell is empty"
    # write the graded copy: the top cell's tree only, flattened, under the lab's own name
    clean = kdb.Layout()
    clean.dbu = layout.dbu
    new_top = clean.create_cell(lab.cell)
    new_top.copy_tree(top)
    new_top.flatten(True)
    out = work / f"{lab.cell}.gds"
    clean.write(str(out))
    return out, None


# -- stage a: outline and slice invariants -------------------------------------------------------
def check_outline(gds: Path, lab: Lab):
    import klayout.db as kdb
    from .layout import FRAME, TRACKS
    from .tech import LAYER
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    um = lambda v: v / 1000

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
def grade(gds_path, lab_folder, keep=None, reference_mode=False, drc=None) -> Report:
    """Grade one GDS. keep: folder to keep the run in (else a private temp folder, removed).
    drc: a signoff.DrcResult for this very layout from a batched kit DRC run (forge/drcbatch.py);
    None runs the kit deck on the GDS, as for a student."""
    import time
    from . import model, signoff, sim
    from .tech import pin_volts
    lab = Lab(lab_folder)
    report = Report(lab.name, lab.cell)
    work = Path(keep) if keep else Path(tempfile.mkdtemp(prefix="forge_grade_"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        t0 = time.time()
        gds, why = admit(Path(gds_path), lab, work)
        if gds is None:
            report.add(Stage("input", 0, 0, why, time.time() - t0))
            for name, pts in POINTS.items():
                report.add(Stage(name, 0, pts, "not run: the input was refused"))
            return report

        t0 = time.time()
        problems = check_outline(gds, lab)
        report.add(Stage("outline", 0 if problems else POINTS["outline"], POINTS["outline"],
                         "; ".join(problems) if problems else "outline, rails, taps and pin tracks as specified",
                         time.time() - t0))

        def timed(fn, *a):
            t = time.time()
            return fn(*a), time.time() - t

        with ThreadPoolExecutor(2) as pool:
            drc_f = (pool.submit(timed, signoff.run_drc, gds, lab.cell, work / "drc") if drc is None
                     else pool.submit(lambda: (drc, 0.0)))
            lvs_f = pool.submit(timed, signoff.run_lvs, gds, lab.netlist, lab.cell, work / "lvs")
            drc, drc_s = drc_f.result()
            lvs, lvs_s = lvs_f.result()
        if drc.errors == 0:
            report.add(Stage("drc", POINTS["drc"], POINTS["drc"], "kit DRC (--no_density): 0 errors", drc_s))
        elif drc.errors < 0:
            report.add(Stage("drc", 0, POINTS["drc"], "kit DRC did not run: " + drc.log[-300:], drc_s))
        else:
            rules = ", ".join(f"{r} x{n}" for r, n in sorted(drc.by_rule.items()))
            report.add(Stage("drc", 0, POINTS["drc"], f"kit DRC: {drc.errors} errors ({rules})", drc_s,
                             {"by_rule": drc.by_rule}))
        report.add(Stage("lvs", POINTS["lvs"] if lvs.match else 0, POINTS["lvs"],
                         f"kit LVS against the lab netlist: {lvs.summary}", lvs_s))
        t0 = time.time()
        try:
            # extracted and simulated as drawn even after an LVS mismatch: students see what it does
            pex = signoff.run_pex(gds, lab.netlist, lab.cell, work / "pex")
        except RuntimeError as exc:
            for corner in ("typ", "slow"):
                report.add(Stage(f"sim_{corner}", 0, POINTS[f"sim_{corner}"], f"extraction failed: {exc}"))
            return report
        pex_s = time.time() - t0
        inputs, vectors = model.read_stimulus(lab.stimulus)
        outputs = lab.pins("output")
        expect = model.model_outputs(lab.verilog, lab.cell, inputs, outputs, vectors)
        transitions = sum(1 for a, b in zip(expect, expect[1:]) for o in outputs if a[o] != b[o])
        energies, shares = {}, {c: {} for c in ("typ", "slow")}
        with ThreadPoolExecutor(2) as pool:
            futs = {c: pool.submit(timed, sim.logic_sim, pex, lab.cell, inputs, outputs, vectors, c,
                                   2e-9, work / f"sim_{c}",
                                   {p: pin_volts(lab.spec, p, c) for p in list(inputs) + list(outputs)},
                                   shares[c])
                    for c in ("typ", "slow")}
            for corner, fut in futs.items():
                (got, energy), secs = fut.result()
                energies[corner] = energy / max(transitions, 1)
                # a sample the model leaves unknown (a flip-flop's output before its first edge: no
                # reset, dynamic nodes) is not graded; every known sample must match
                bad = [k for k, (g, e) in enumerate(zip(got, expect))
                       if any(e[o] != "X" and g[o] != e[o] for o in outputs)]
                if bad:
                    k = bad[0]
                    why = (f"{len(bad)} of {len(vectors)} samples differ from the Verilog model; first at vector "
                           f"{k} (inputs {vectors[k]}): extracted {got[k]}, model {expect[k]}")
                    report.add(Stage(f"sim_{corner}", 0, POINTS[f"sim_{corner}"], why, secs + pex_s / 2))
                else:
                    report.add(Stage(f"sim_{corner}", POINTS[f"sim_{corner}"], POINTS[f"sim_{corner}"],
                                     f"extracted netlist matches the model on all {len(vectors)} vectors",
                                     secs + pex_s / 2))
        ref = lab.reference().get("energy_per_transition_fJ", {})
        parts, data = [], {}
        for corner, e in energies.items():
            data[corner] = e * 1e15
            if ref.get(corner):
                parts.append(f"{corner} {e * 1e15:.1f} fJ = {e * 1e15 / ref[corner]:.2f} x reference")
            else:
                parts.append(f"{corner} {e * 1e15:.1f} fJ (no reference figure yet: run make)")
        split = {}
        if any(sh.get("VDDH") for sh in shares.values()):      # a cell with a VDDH supply pin
            split = {c: {k: v / max(transitions, 1) * 1e15 for k, v in sh.items()} for c, sh in shares.items()}
            parts = [p + f" (VDD {split[c]['VDD']:.1f} + VDDH {split[c]['VDDH']:.1f})"
                     for p, c in zip(parts, energies)]
        report.add(Stage("energy", 0, 0, "energy per output transition (extracted, 20 fF loads): "
                         + "; ".join(parts), 0.0, {"energy_fJ": data, **({"split_fJ": split} if split else {})}))
        return report
    except Exception as exc:    # a checker bug must still give a grade and a reason
        report.add(Stage("internal", 0, 0, f"checker error: {type(exc).__name__}: {exc}"))
        report.reasons.append("traceback: " + traceback.format_exc().splitlines()[-1])
        return report
    finally:
        if not keep:
            shutil.rmtree(work, ignore_errors=True)


def main(lab_folder, argv=None):
    """Command line of every lab's checker.py: checker.py STUDENT.gds [--json] [--keep DIR]."""
    import argparse
    parser = argparse.ArgumentParser(description=f"Grade a GDS for {Path(lab_folder).name}")
    parser.add_argument("gds")
    parser.add_argument("--json", action="store_true", help="print the result as JSON")
    parser.add_argument("--keep", help="keep the run (DRC, LVS, extraction, decks) in this folder")
    args = parser.parse_args(argv)
    report = grade(args.gds, lab_folder, keep=args.keep)
    if args.json:
        print(json.dumps(report.as_dict(), indent=1))
    else:
        print(f"{report.lab} / {report.cell}: {Path(args.gds).name}")
        for s in report.stages:
            print(f"  {s.name:9s} {s.points:3d}/{s.max:<3d} {s.seconds:6.1f} s  {s.reason}")
        print(f"grade: {report.grade}/100")
    return 0
