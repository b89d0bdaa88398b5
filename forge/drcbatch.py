"""One kit DRC run over many layouts: each placed apart in one GDS, markers given back by position.

The kit deck's start-up dominates a slice's DRC (20 slices in one run took 1.8 x one slice), so the
landing check, `make` and `grade-all` check all their layouts in a few runs, one per allowed CPU.
A student's single GDS still goes through the kit deck alone (forge/signoff.run_drc), and so does a
layout with shapes outside its outline's window (forge/grading.outline_window): one reaching far out
would overflow the batch's 32-bit coordinates or cover its neighbours.
"""
import collections
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb

from .signoff import DrcResult, run_drc, value_box
from .tech import cpus

GAP_NM = 40_000      # between layouts: far beyond the kit's largest spacing rule (NWell, TGO: a few um)


def _top(src):
    """The layout's own top cell, as _place copies it (not KLayout's context cell)."""
    return [c for c in src.top_cells() if not c.name.startswith("$$$")][0]


def _lab_of_cell():
    """{cell name: Lab} of the cells exactly one lab grades."""
    from . import grading
    labs = [grading.Lab(f) for f in grading.lab_folders()]
    cells = collections.Counter(lab.cell for lab in labs)
    return {lab.cell: lab for lab in labs if cells[lab.cell] == 1}


def _flat(gds: Path):
    """(layout, cell): the layout's top cell flattened at 1 nm, as _place copies it."""
    src = kdb.Layout()
    src.read(str(gds))
    top = _top(src)
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(top.name)
    cell.copy_tree(top)
    cell.flatten(True)
    return ly, cell


def _place(gds_files, out: Path, top: str):
    """Write one GDS: every layout flattened into a cell of its own, in a row, GAP_NM apart.
    Returns the placed windows (left, bottom, right, top) and offsets (dx, dy) in nm, one per input."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    root = ly.create_cell(top)
    windows, offsets, x = [], [], 0
    for k, gds in enumerate(gds_files):
        src = kdb.Layout()
        src.read(str(gds))
        cell = ly.create_cell(f"L{k:04d}")
        cell.copy_tree(_top(src))           # copy_tree converts any database unit to 1 nm
        cell.flatten(True)
        box = cell.bbox()
        if box.empty():
            windows.append(None)
            offsets.append(None)
            continue
        dx, dy = x - box.left, -box.bottom
        root.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(dx, dy)))
        windows.append((x, 0, x + box.width(), box.height()))
        offsets.append((dx, dy))
        x += box.width() + GAP_NM
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return windows, offsets


def _attribute(db: Path, windows, offsets, top: str):
    """One DrcResult per layout from the batch's report database: each item given to the layout whose
    cell (L####) holds it or, in the top cell, whose window holds its centre; its locations and marker
    boxes moved back into that layout's own coordinates (um), as the kit deck run alone reports them.
    Returns (results, orphans: Counter of rules placed in no window)."""
    import klayout.rdb as rdb
    results = [DrcResult(0) for _ in windows]
    orphans = collections.Counter()
    rdbase = rdb.ReportDatabase("")
    rdbase.load(str(db))
    for item in rdbase.each_item():
        rule = rdbase.category_by_id(item.category_id()).name().strip("'")
        cell = rdbase.cell_by_id(item.cell_id()).name() if item.cell_id() is not None else top
        box = next((b for b in map(value_box, item.each_value()) if b is not None), None)
        m = re.fullmatch(r"L(\d{4})", cell.split(":")[0])
        if m:                                        # a layout's own cell: already its coordinates
            owner = int(m.group(1))
        else:
            x = box.center().x * 1000 if box else None
            owner = next((k for k, w in enumerate(windows)
                          if x is not None and w and w[0] - GAP_NM / 2 <= x <= w[2] + GAP_NM / 2), None)
            if owner is not None:
                box = box.moved(-offsets[owner][0] / 1000, -offsets[owner][1] / 1000)
        if owner is None:
            orphans[rule] += 1
            continue
        results[owner].add(rule, box)
    return results, orphans


def split(gds_files, labs=None):
    """(indices of the layouts a batch may hold, {index: top cell name} of those that run alone).
    labs: the Lab (or lab folder) of every layout, or a list with one per layout; by default the lab
    grading the layout's top cell. A layout with shapes outside that lab's outline window, or with no
    lab, runs alone."""
    from . import grading
    given = None
    if labs is not None:
        given = list(labs) if isinstance(labs, (list, tuple)) else [labs] * len(gds_files)
        if len(given) != len(gds_files):
            raise ValueError(f"{len(given)} labs for {len(gds_files)} layouts")
        given = [lab if isinstance(lab, grading.Lab) else grading.Lab(lab) for lab in given]
    by_cell = _lab_of_cell() if given is None else {}
    batched, alone = [], {}
    for i, gds in enumerate(gds_files):
        ly, flat = _flat(gds)
        lab = given[i] if given is not None else by_cell.get(flat.name)
        if lab is None or grading.shapes_outside(ly, flat, grading.outline_window(lab).to_itype(ly.dbu)):
            alone[i] = flat.name
        else:
            batched.append(i)
    return batched, alone


def run_drc_many(gds_files, run_dir: Path, runs=None, labs=None):
    """Kit DRC (--no_density) on many layouts in `runs` kit runs side by side (default: one per allowed
    CPU). Returns one DrcResult per input, in order. A marker that cannot be placed is an error.
    A layout split() keeps out of the batches gets the kit deck on its own file, as checker.py runs it
    (labs: as for split)."""
    gds_files = [Path(g) for g in gds_files]
    batched, alone = split(gds_files, labs)
    runs = max(1, min(runs or cpus(), len(gds_files)))
    groups = [batched[k::runs] for k in range(min(runs, len(batched)))]

    def one(k, members):
        d = run_dir / f"batch{k}"
        top = f"drc_batch{k}"
        windows, offsets = _place([gds_files[i] for i in members], d / f"{top}.gds", top)
        result = run_drc(d / f"{top}.gds", top, d)
        if result.errors < 0:
            raise RuntimeError(f"batched kit DRC did not run in {d}: {result.log[-500:]}")
        each, orphans = _attribute(next(d.glob("*.lyrdb")), windows, offsets, top)
        if orphans:
            raise RuntimeError(f"batched kit DRC: markers outside every layout in {d}: {dict(orphans)}")
        return members, each

    def single(i):
        return [i], [run_drc(gds_files[i], alone[i], run_dir / f"alone{i:04d}")]

    results = [None] * len(gds_files)
    with ThreadPoolExecutor(runs) as pool:
        futs = [pool.submit(one, k, members) for k, members in enumerate(groups)]
        futs += [pool.submit(single, i) for i in alone]
        for fut in futs:
            members, each = fut.result()
            for i, r in zip(members, each):
                results[i] = r
    return results
