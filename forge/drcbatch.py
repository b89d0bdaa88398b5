"""One kit DRC run over many layouts: each placed apart in one GDS, markers given back by position.

The kit deck's start-up dominates a slice's DRC (20 slices in one run took 1.8 x one slice), so the
landing check, `make` and `grade-all` check all their layouts in a few runs, one per allowed CPU.
A student's single GDS still goes through the kit deck alone (forge/signoff.run_drc).
"""
import collections
import re
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb

from .signoff import DrcResult, run_drc
from .tech import cpus

GAP_NM = 40_000      # between layouts: far beyond the kit's largest spacing rule (NWell, TGO: a few um)
NUMBER = r"-?[0-9.]+(?:e-?[0-9]+)?"


def _marker_points(value: str):
    """(x, y) in um of every coordinate in a report-database value (polygon, box, edge, edge-pair)."""
    return [(float(x), float(y)) for x, y in re.findall(rf"({NUMBER}),({NUMBER})", value)]


def _place(gds_files, out: Path, top: str):
    """Write one GDS: every layout flattened into a cell of its own, in a row, GAP_NM apart.
    Returns the placed windows (left, bottom, right, top) in nm, one per input."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    root = ly.create_cell(top)
    windows, x = [], 0
    for k, gds in enumerate(gds_files):
        src = kdb.Layout()
        src.read(str(gds))
        tops = [c for c in src.top_cells() if not c.name.startswith("$$$")]
        cell = ly.create_cell(f"L{k:04d}")
        cell.copy_tree(tops[0])             # copy_tree converts any database unit to 1 nm
        cell.flatten(True)
        box = cell.bbox()
        if box.empty():
            windows.append(None)
            continue
        dx, dy = x - box.left, -box.bottom
        root.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(dx, dy)))
        windows.append((x, 0, x + box.width(), box.height()))
        x += box.width() + GAP_NM
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return windows


def _attribute(db: Path, windows, top: str):
    """Counter per layout {rule: n}, from the markers' cell (L####) or, in the top cell, their position."""
    counts = [collections.Counter() for _ in windows]
    orphans = collections.Counter()
    root = ET.parse(db).getroot()
    for item in root.find("items").iter("item"):
        rule = item.findtext("category").strip("'")
        cell = (item.findtext("cell") or top).strip("'")
        m = re.fullmatch(r"L(\d{4})", cell.split(":")[0])
        if m:
            counts[int(m.group(1))][rule] += 1
            continue
        pts = [p for v in item.find("values").iter("value") for p in _marker_points(v.text or "")]
        owner = None
        if pts:
            x, y = (sum(c) / len(pts) * 1000 for c in zip(*pts))
            owner = next((k for k, w in enumerate(windows)
                          if w and w[0] - GAP_NM / 2 <= x <= w[2] + GAP_NM / 2), None)
        if owner is None:
            orphans[rule] += 1
        else:
            counts[owner][rule] += 1
    return counts, orphans


def run_drc_many(gds_files, run_dir: Path, runs=None):
    """Kit DRC (--no_density) on many layouts in `runs` kit runs side by side (default: one per allowed
    CPU). Returns one DrcResult per input, in order. A marker that cannot be placed is an error."""
    gds_files = [Path(g) for g in gds_files]
    runs = max(1, min(runs or cpus(), len(gds_files)))
    groups = [list(range(k, len(gds_files), runs)) for k in range(runs)]

    def one(k, members):
        d = run_dir / f"batch{k}"
        top = f"drc_batch{k}"
        windows = _place([gds_files[i] for i in members], d / f"{top}.gds", top)
        result = run_drc(d / f"{top}.gds", top, d)
        if result.errors < 0:
            raise RuntimeError(f"batched kit DRC did not run in {d}: {result.log[-500:]}")
        counts, orphans = _attribute(next(d.glob("*.lyrdb")), windows, top)
        if orphans:
            raise RuntimeError(f"batched kit DRC: markers outside every layout in {d}: {dict(orphans)}")
        return members, counts

    results = [None] * len(gds_files)
    with ThreadPoolExecutor(runs) as pool:
        for members, counts in pool.map(lambda a: one(*a), enumerate(groups)):
            for i, c in zip(members, counts):
                results[i] = DrcResult(sum(c.values()), dict(c))
    return results
