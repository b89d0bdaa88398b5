"""The main job: build every lab's reference, grade it with its own checker, regenerate its views.

One process for all cells (gdsfactory's import is paid once). Prints one table at the end:
lab, cell, width, DRC errors, LVS, typ/slow simulation, energy, grade, seconds.
"""
import argparse
import importlib.util
import shutil
import sys
import time
from pathlib import Path

import yaml

from . import grading
from .grading import Lab, grade
from .tech import BUILD, CORNERS, LIB_SUFFIX, REPO



def lab_folders(names=None):
    # one cell per lab folder, or one sub-folder per cell in a lab with several cells
    folders = grading.lab_folders()
    if names:
        folders = [f for f in folders if any(Lab(f).name.startswith(n) for n in names)]
    return folders


def load_generator(lab: Lab):
    spec = importlib.util.spec_from_file_location(f"{lab.name.replace('/', '_')}_generator", lab.folder / "generator.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build_reference(lab: Lab, spec=None, out=None) -> Path:
    """Draw the reference (or a variant of its spec) into build/<lab>/<cell>.gds."""
    from .layout import write_gds
    spec = spec or lab.spec
    out = out or BUILD / lab.name / f"{lab.cell}.gds"
    return write_gds(load_generator(lab).build(spec), lab.cell, out)


def lef_path(lab: Lab):
    return lab.folder / f"{lab.cell}.lef"


def lib_path(lab: Lab, corner):
    return lab.folder / f"{lab.cell}_{LIB_SUFFIX[corner]}.lib"


def area_um2(lab: Lab):
    return lab.spec["outline"]["width"] * lab.spec["outline"]["height"] / 1e6


def write_views(lab: Lab, gds: Path, pex: Path, workdir: Path):
    """LEF from the layout, Liberty per corner from the extracted netlist."""
    from . import charact, lef
    pins = {p: d for p, (d, _) in lab.spec["pins"].items()}
    lef_path(lab).write_text(lef.write_lef(gds, lab.cell, pins))
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(len(CORNERS)) as pool:      # sim bounds the ngspice processes to the CPUs
        futs = {c: pool.submit(charact.characterise, pex, lab.spec, c, workdir / f"char_{c}") for c in CORNERS}
        data = {c: f.result() for c, f in futs.items()}
    for corner in CORNERS:
        lib_path(lab, corner).write_text(charact.liberty_text(lab.spec, data[corner], area_um2(lab)))
    return data


def write_reference_figures(lab: Lab, report):
    energy = next(s for s in report.stages if s.name == "energy").data["energy_fJ"]
    figures = {"energy_per_transition_fJ": {c: round(v, 2) for c, v in energy.items()},
               "note": "measured by make on the reference, extracted, logic stimulus, 20 fF per output; "
                       "objective: the lab's lesson (forge/objectives.py), the checker's yardstick"}
    objective = next((s for s in report.stages if s.name == "objective"), None)
    if objective is not None and objective.data.get("figures"):
        figures["objective"] = objective.data["figures"]
    elif lab.reference().get("objective"):      # a run that measured none keeps the last figures
        figures["objective"] = lab.reference()["objective"]
    lab.reference_file.write_text(yaml.safe_dump(figures, sort_keys=True))


def say(text):
    print(f"[{time.strftime('%H:%M:%S')}] {text}", flush=True)


def finish_cell(lab: Lab, gds: Path, report, views: bool):
    """After a cell's grade: its reference figures, then (graded 100) LEF, Liberty and datasheet."""
    by = {s.name: s for s in report.stages}
    energy = by.get("energy")
    if energy and energy.data:
        write_reference_figures(lab, report)
    if views and report.grade == 100:
        from . import datasheet, signoff
        # the views come from klayout-pex 2.5D (the library's extraction), the grade from Magic's
        pex = signoff.run_pex(gds, lab.netlist, lab.cell, BUILD / lab.name / "kpex")
        data = write_views(lab, gds, pex, BUILD / lab.name)
        datasheet.write(lab, gds, pex, data, BUILD / lab.name)
        if lab.name.startswith("lab01"):      # docs/slice.md shows the first slice
            shutil.copy(BUILD / lab.name / f"{lab.cell}.png", REPO / "docs" / "slice.png")


def table_row(lab: Lab, report, seconds):
    by = {s.name: s for s in report.stages}
    energy = by.get("energy")
    drc = by["drc"].data.get("by_rule")
    return [lab.name, lab.cell, f"{lab.spec['outline']['width'] / 1000:.2f}",
            "0" if by["drc"].points else str(sum(drc.values())) if drc else "-",
            "match" if by["lvs"].points else "FAIL",
            "/".join("ok" if by.get(f"sim_{c}") and by[f"sim_{c}"].points else "FAIL" for c in CORNERS),
            "/".join(f"{v:.1f}" for v in energy.data["energy_fJ"].values()) if energy and energy.data else "-",
            f"{report.grade}", f"{seconds:.0f}"]


def main(argv=None):
    from concurrent.futures import ThreadPoolExecutor, as_completed
    from . import drcbatch
    from .tech import cpus
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("labs", nargs="*", help="lab name prefixes (default: all)")
    parser.add_argument("--no-views", action="store_true", help="skip LEF, Liberty and datasheet")
    args = parser.parse_args(argv)
    t_start = time.time()
    labs = [Lab(f) for f in lab_folders(args.labs)]
    gds = {}
    for lab in labs:                      # one process draws them all: gdsfactory is imported once
        gds[lab.name] = build_reference(lab)
    say(f"{len(labs)} references drawn in {time.time() - t_start:.0f} s; kit DRC of all of them")
    drcs = dict(zip(gds, drcbatch.run_drc_many(list(gds.values()), BUILD / "drc_batch")))
    say(f"kit DRC done; grading and views on {cpus()} CPUs")

    def one(lab):
        t0 = time.time()
        report = grade(gds[lab.name], lab.folder, keep=BUILD / lab.name / "grade", drc=drcs[lab.name])
        say(f"{lab.cell:16s} grade {report.grade:3d}/100  {time.time() - t0:5.0f} s  ({lab.name}); views next")
        try:
            finish_cell(lab, gds[lab.name], report, not args.no_views)
        except Exception as err:       # one cell's views failing must not stop the others
            return lab, report, time.time() - t0, f"views failed: {err}"
        return lab, report, time.time() - t0, None

    rows, failed = [], False
    with ThreadPoolExecutor(cpus()) as pool:
        for fut in as_completed([pool.submit(one, lab) for lab in labs]):
            lab, report, secs, error = fut.result()
            say(f"{lab.cell:16s} done in {secs:5.0f} s  ({lab.name})" + (f": {error}" if error else ""))
            rows.append(table_row(lab, report, secs))
            failed |= report.grade != 100 or error is not None
            if report.grade != 100:
                print(f"{lab.name}: " + "; ".join(report.reasons), file=sys.stderr)
            if error:
                print(f"{lab.name}: {error}", file=sys.stderr)
    rows.sort()
    head = ["lab", "cell", "width um", "DRC", "LVS", "sim " + "/".join(CORNERS), "E fJ/tr " + "/".join(CORNERS),
            "grade", "s"]
    widths = [max(len(str(r[i])) for r in rows + [head]) for i in range(len(head))]
    for r in [head] + rows:
        print("  ".join(str(v).ljust(w) for v, w in zip(r, widths)))
    say(f"all {len(labs)} cells in {time.time() - t_start:.0f} s")
    if not args.labs and not args.no_views:     # a partial run leaves lib/ to `make libviews`
        from . import libviews
        try:
            say("library views: " + ", ".join(f"lib/{n}" for n in libviews.write()))
        except (libviews.MissingViews, ValueError) as e:
            print(f"library views not written: {e}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
