"""The canonical layout a grade reads: one flat top cell, 1 nm database unit, per layer the merged
polygons, the labels kept; written in a fixed order without time stamps.

Every valid way to save the same cell (another database unit, hierarchy and arrays, boxes, polygons
or paths, shapes split in pieces or drawn twice, KLayout's context cell, the kit's SG13_dev PCell
variants whatever their names, labels on the layer KLayout or Magic puts them) gives the same bytes,
hence the same grade. What is left is the student's: the top cell's name, the geometry, the labels.
"""
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

CANON_DBU = 0.001                        # the kit's database unit, 1 nm
GDS_CONTEXT_CELL = "$$$CONTEXT_INFO$$$"  # KLayout/gdsfactory metadata cell, not a layout cell
# Layers whose label purpose (datatype 25) the kit LVS reads as net names (sg13g2 layers_definitions.lvs:
# Metal1..5, TopMetal1..2). A label on the same layer's drawing (0) or pin (2) purpose means the same
# net: Magic writes port labels on the pin purpose, KLayout users often on the drawing layer.
NET_LABEL_LAYERS = (8, 10, 30, 50, 67, 126, 134)
LABEL_PURPOSE, LABEL_FROM = 25, (0, 2)
MAX_SHAPES = 1_000_000                   # flat shapes; a slice has a few thousand (arrays can explode)


class TooLarge(ValueError):
    pass


@dataclass
class Canonical:
    path: Path
    top: str
    off_grid: int = 0              # vertices or label points not on the 1 nm grid (rounded)
    notes: list = field(default_factory=list)


def read_layout(gds: Path):
    layout = kdb.Layout()
    opts = kdb.LoadLayoutOptions()
    opts.warn_level = 0
    layout.read(str(gds), opts)
    return layout


def top_cells(layout):
    """Top cells that carry geometry; PCell variants or library cells nobody uses (a deleted
    instance's leftovers), empty cells and the context cell are not the student's cell."""
    layout.cleanup()     # drops unused PCell variants and library proxies
    return [c for c in layout.top_cells()
            if c.name != GDS_CONTEXT_CELL and not c.bbox().empty() and not c.is_proxy()]


def flat_shape_count(layout, top):
    """Shapes the top cell holds once flattened, counted through the hierarchy (arrays multiply)."""
    memo = {}

    def flat(cell):
        if cell.cell_index() not in memo:
            own = sum(cell.shapes(li).size() for li in layout.layer_indexes())
            memo[cell.cell_index()] = own + sum(inst.cell_inst.size() * flat(inst.cell) for inst in cell.each_inst())
        return memo[cell.cell_index()]
    return flat(top)


def label_layer(layer, datatype):
    if layer in NET_LABEL_LAYERS and datatype in LABEL_FROM:
        return layer, LABEL_PURPOSE
    return layer, datatype


def canonical_layout(layout, top):
    """(new Layout with one flat cell named like `top`, count of points rounded to 1 nm)."""
    scale = Fraction(layout.dbu).limit_denominator(10 ** 7) / Fraction(CANON_DBU).limit_denominator(10 ** 7)
    rounded = 0

    def nm(v):
        nonlocal rounded
        exact = v * scale
        if exact.denominator != 1:
            rounded += 1
        return round(exact)

    if flat_shape_count(layout, top) > MAX_SHAPES:
        raise TooLarge(f"more than {MAX_SHAPES} shapes once flattened; a slice has a few thousand")
    polygons, texts = {}, {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            shape, trans = it.shape(), it.trans()
            if shape.is_text():
                t = shape.text.transformed(trans)
                key = label_layer(info.layer, info.datatype)
                texts.setdefault(key, set()).add((t.string, nm(t.x), nm(t.y)))
            elif shape.is_box() or shape.is_polygon() or shape.is_path() or shape.is_simple_polygon():
                poly = shape.polygon.transformed(trans)
                hull = [kdb.Point(nm(p.x), nm(p.y)) for p in poly.each_point_hull()]
                holes = [[kdb.Point(nm(p.x), nm(p.y)) for p in poly.each_point_hole(h)] for h in range(poly.holes())]
                out = kdb.Polygon(hull)
                for hole in holes:
                    out.insert_hole(hole)
                polygons.setdefault((info.layer, info.datatype), kdb.Region()).insert(out)
            it.next()
    canon = kdb.Layout()
    canon.dbu = CANON_DBU
    cell = canon.create_cell(top.name)
    for key in sorted(set(polygons) | set(texts)):
        li = canon.layer(*key)
        merged = sorted(polygons.get(key, kdb.Region()).merged().each(),
                        key=lambda p: (p.bbox().bottom, p.bbox().left, p.bbox().top, p.bbox().right, str(p)))
        for p in merged:
            cell.shapes(li).insert(p)
        for string, x, y in sorted(texts.get(key, ())):
            cell.shapes(li).insert(kdb.Text(string, kdb.Trans(x, y)))
    return canon, rounded


def write_canonical(layout, top, out: Path) -> Canonical:
    canon, rounded = canonical_layout(layout, top)
    opts = kdb.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False
    opts.gds2_libname = "FORGE"
    opts.write_context_info = False
    canon.write(str(out), opts)
    return Canonical(out, top.name, rounded)


def canonical_bytes(gds: Path, work: Path) -> bytes:
    """The canonical GDS of a file with one top cell (tests compare these)."""
    layout = read_layout(gds)
    tops = top_cells(layout)
    if len(tops) != 1:
        raise ValueError(f"{gds.name}: {len(tops)} top cells")
    return write_canonical(layout, tops[0], work / f"{gds.stem}.canonical.gds").path.read_bytes()
