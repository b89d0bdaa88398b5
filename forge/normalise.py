"""The canonical layout a grade reads: one flat top cell, 1 nm database unit, per layer the merged
polygons, the labels kept; written in a fixed order without time stamps.

Every valid way to save the same cell (another database unit, hierarchy and arrays, boxes, polygons
or paths, shapes split in pieces or drawn twice, KLayout's context cell, the kit's SG13_dev PCell
variants whatever their names, labels on the layer KLayout or Magic puts them) gives the same bytes,
hence the same grade. What is left is the student's: the top cell's name, the geometry, the labels.

Only layers some stage reads are kept (read_layers): boxes on TEXT 63/0, or on a layer no tool reads,
change no grade and cost nothing. A layout past a bound of data/spec.yaml `limits:` is refused with a
reason (TooLarge), counted through its hierarchy before anything is flattened.
"""
import functools
import re
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from . import spec

CANON_DBU = 0.001                        # the kit's database unit, 1 nm
GDS_CONTEXT_CELL = "$$$CONTEXT_INFO$$$"  # KLayout/gdsfactory metadata cell, not a layout cell
# Layers whose label purpose (datatype 25) the kit LVS reads as net names (sg13g2 layers_definitions.lvs:
# Metal1..5, TopMetal1..2). A label on the same layer's drawing (0) or pin (2) purpose means the same
# net: Magic writes port labels on the pin purpose, KLayout users often on the drawing layer.
NET_LABEL_LAYERS = (8, 10, 30, 50, 67, 126, 134)
LABEL_PURPOSE, LABEL_FROM = 25, (0, 2)
MAX_SHAPES = spec.limits()["flat_shapes"]   # all layers, before flattening (arrays can explode)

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
    flat = {}
    for ci in layout.each_cell_bottom_up():      # children first: no recursion, however deep
        cell = layout.cell(ci)
        flat[ci] = (sum(cell.shapes(li).size() for li in layout.layer_indexes())
                    + sum(inst.cell_inst.size() * flat[inst.cell_index] for inst in cell.each_inst()))
    return flat[top.cell_index()]


# -- the layers a grade reads ----------------------------------------------------------------------
def _kit_layers(kind):
    """(layer, datatype) pairs the kit's KLayout DRC and LVS decks read as `kind` (polygons, labels)."""
    from .tech import KLAYOUT_TECH
    pattern = re.compile(rf"\b(?:get_)?{kind}\(\s*(\d+)\s*,\s*(\d+)\s*\)")
    found = set()
    for deck in sorted((KLAYOUT_TECH / "drc").rglob("*.drc")) + sorted((KLAYOUT_TECH / "lvs").rglob("*.lvs")):
        found |= {(int(a), int(b)) for a, b in pattern.findall(deck.read_text(errors="replace"))}
    return found


@functools.lru_cache(maxsize=1)
def magic_layers():
    """(layer, datatype) pairs Magic's GDS input style reads as devices or connections: its `calma`
    layers less those it ignores, its comment layer (TEXT 63/0) and the cell boundary (189);
    datatype None for its `*`."""
    from .tech import KIT
    text = (KIT / "libs.tech" / "magic" / "ihp-sg13g2-cifin.tech").read_text(errors="replace")
    body = text[text.index("\ncifinput"):]
    body = body[:body.index("\nend")]
    skip = set(re.findall(r"^\s*(?:ignore|layer\s+comment|templayer\s+boundary)\s+(\S+)\s*$", body, re.M))
    return frozenset((int(layer), None if dt == "*" else int(dt))
                     for name, layer, dt in re.findall(r"^\s*calma\s+(\S+)\s+(\d+)\s+(\d+|\*)", body, re.M)
                     if name not in skip)


@functools.lru_cache(maxsize=1)
def read_layers():
    """(polygon layers, label layers) some stage of a grade reads: the kit DRC and LVS decks, Magic's
    extraction, the outline stage. Shapes elsewhere change no grade: the canonical layout leaves them
    out (300 000 boxes on TEXT 63/0, which the kit reads for labels only, cost nothing), and the
    per-layer limits count only these."""
    from .tech import LAYER
    ours = {v for k, v in LAYER.items() if k != "TEXT"}    # the outline stage's (prBoundary 189/4)
    polygons = frozenset(_kit_layers("polygons") | set(magic_layers()) | ours)
    labels = frozenset(polygons | _kit_layers("labels") | {(lay, d) for lay in NET_LABEL_LAYERS for d in LABEL_FROM})
    return polygons, labels


def _in(key, layers):
    return key in layers or (key[0], None) in layers


def layer_name(key):
    from .tech import NAME_OF
    return f"{NAME_OF[key]} ({key[0]}/{key[1]})" if key in NAME_OF else f"layer {key[0]}/{key[1]}"


def _kept(layout):
    """{layer index: (key, polygons read, labels read)} of the layers some stage reads."""
    polygons, labels = read_layers()
    out = {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        key = (info.layer, info.datatype)
        if _in(key, polygons) or _in(key, labels):
            out[li] = (key, _in(key, polygons), _in(key, labels))
    return out


def layer_counts(layout, top, kept):
    """{layer index: [shapes, vertices]} of `kept` layers once flattened, counted through the hierarchy
    (arrays multiply) without flattening. Labels count one vertex; a layer read for labels only counts
    its labels. A cell's layer with more shapes than a layer may hold vertices counts 4 a shape."""
    limit = spec.limits()["layer_points"]
    flat = {}
    for ci in layout.each_cell_bottom_up():
        cell = layout.cell(ci)
        counts = {}
        for li, (_, polys, _) in kept.items():
            shapes = cell.shapes(li)
            if shapes.is_empty():
                continue
            if not polys:
                n = sum(1 for _ in shapes.each(kdb.Shapes.STexts))
                counts[li] = [n, n]
            elif shapes.size() > limit:
                counts[li] = [shapes.size(), 4 * shapes.size()]
            else:
                pts = sum(1 if s.is_text() else 4 if s.is_box() else s.polygon.num_points() for s in shapes.each())
                counts[li] = [shapes.size(), pts]
        for inst in cell.each_inst():
            k = inst.cell_inst.size()
            for li, (n, pts) in flat[inst.cell_index].items():
                c = counts.setdefault(li, [0, 0])
                c[0] += k * n
                c[1] += k * pts
        flat[ci] = counts
    return flat[top.cell_index()]


def _farthest(layout, top, kept):
    """(distance from the origin in um, layer key, (x, y) um) of the shape reaching farthest, over the
    kept layers (labels only on label-only layers)."""
    best = (0.0, None, (0.0, 0.0))
    for li, (key, polys, _) in kept.items():
        if polys:
            boxes = [top.dbbox_per_layer(li)]
        else:
            it = top.begin_shapes_rec(li)
            it.shape_flags = kdb.Shapes.STexts
            boxes = []
            while not it.at_end():
                boxes.append(it.shape().dbbox().transformed(it.dtrans()))
                it.next()
        for box in boxes:
            if box.empty():
                continue
            for x, y in ((box.left, box.bottom), (box.right, box.top)):
                far = max(abs(x), abs(y))
                if far > best[0]:
                    best = (far, key, (x, y))
    return best


def check_size(layout, top):
    """Raise TooLarge with a reason when the layout as drawn passes a limit (data/spec.yaml `limits:`):
    shapes of all layers once flattened, vertices per layer a grade reads and their sum, the farthest
    coordinate. Counted through the hierarchy, before anything is flattened or merged (what normalising
    costs); check_polygons bounds what the tools then read. Returns the kept layers (_kept)."""
    lim = spec.limits()
    if flat_shape_count(layout, top) > MAX_SHAPES:
        raise TooLarge(f"more than {MAX_SHAPES} shapes once flattened; a slice has a few thousand")
    kept = _kept(layout)
    counts = layer_counts(layout, top, kept)
    for li, (n, pts) in sorted(counts.items(), key=lambda kv: -kv[1][1]):
        if pts > lim["layer_points"]:
            raise TooLarge(f"{layer_name(kept[li][0])} holds {pts} vertices once flattened; the limit is "
                           f"{lim['layer_points']} a layer (a slice has a few thousand)")
    total = sum(pts for _, pts in counts.values())
    if total > lim["points"]:
        raise TooLarge(f"the layers the grade reads hold {total} vertices once flattened; the limit is "
                       f"{lim['points']} (a slice has a few thousand)")
    far, key, (x, y) = _farthest(layout, top, kept)
    if far > lim["coordinate_um"]:
        raise TooLarge(f"a shape on {layer_name(key)} reaches ({x:.3f}, {y:.3f}) um; coordinates beyond "
                       f"+-{lim['coordinate_um']} um cannot be graded (a slice is about 30 um wide)")
    return kept


def check_polygons(merged):
    """Raise TooLarge when the merged polygons the kit DRC, LVS and Magic read ({layer key: merged
    Region}) pass layer_polygons on one layer or polygons in all (data/spec.yaml `limits:`)."""
    lim = spec.limits()
    counts = sorted(((region.count(), key) for key, region in merged.items()), reverse=True)
    if counts and counts[0][0] > lim["layer_polygons"]:
        n, key = counts[0]
        raise TooLarge(f"{layer_name(key)} holds {n} polygons once merged; the limit is {lim['layer_polygons']} "
                       "a layer (a slice has a few hundred)")
    total = sum(n for n, _ in counts)
    if total > lim["polygons"]:
        raise TooLarge(f"the layers the grade reads hold {total} polygons once merged; the limit is "
                       f"{lim['polygons']} (a slice has a few hundred)")


def label_layer(layer, datatype):
    if layer in NET_LABEL_LAYERS and datatype in LABEL_FROM:
        return layer, LABEL_PURPOSE
    return layer, datatype


def _scaler(scale):
    """nm(v) for integer v in the source unit: the nearest 1 nm value (ties to even, as round() of the
    exact fraction), counting the values not on the grid in nm.rounded."""
    p, q = scale.numerator, scale.denominator

    def nm(v):
        quot, rem = divmod(v * p, q)
        if rem:
            nm.rounded += 1
            if 2 * rem > q or (2 * rem == q and quot % 2):
                quot += 1
        return quot
    nm.rounded = 0
    return nm


def canonical_layout(layout, top):
    """(new Layout with one flat cell named like `top`, count of points rounded to 1 nm). Only the
    layers a grade reads are kept (read_layers); a layout past a limit raises TooLarge."""
    scale = Fraction(layout.dbu).limit_denominator(10 ** 7) / Fraction(CANON_DBU).limit_denominator(10 ** 7)
    kept = check_size(layout, top)
    nm = _scaler(scale)
    polygons, texts = {}, {}
    for li, (key, polys, labels) in kept.items():
        if polys and scale.denominator == 1:          # a whole multiple of 1 nm: exact, in KLayout
            region = kdb.Region(top.begin_shapes_rec(li))
            if scale != 1:
                region = region.transformed(kdb.ICplxTrans(float(scale)))
            polygons.setdefault(key, kdb.Region()).insert(region)
        elif polys:
            it = top.begin_shapes_rec(li)
            it.shape_flags = kdb.Shapes.SAll & ~kdb.Shapes.STexts
            while not it.at_end():
                poly = it.shape().polygon.transformed(it.trans())
                out = kdb.Polygon([kdb.Point(nm(p.x), nm(p.y)) for p in poly.each_point_hull()])
                for h in range(poly.holes()):
                    out.insert_hole([kdb.Point(nm(p.x), nm(p.y)) for p in poly.each_point_hole(h)])
                polygons.setdefault(key, kdb.Region()).insert(out)
                it.next()
        if labels:
            it = top.begin_shapes_rec(li)
            it.shape_flags = kdb.Shapes.STexts
            while not it.at_end():
                t = it.shape().text.transformed(it.trans())
                texts.setdefault(label_layer(*key), set()).add((t.string, nm(t.x), nm(t.y)))
                it.next()
    merged = {key: region.merged() for key, region in polygons.items()}
    check_polygons(merged)
    canon = kdb.Layout()
    canon.dbu = CANON_DBU
    cell = canon.create_cell(top.name)
    for key in sorted(set(polygons) | set(texts)):
        li = canon.layer(*key)
        ordered = sorted(merged.get(key, kdb.Region()).each(),
                         key=lambda p: (p.bbox().bottom, p.bbox().left, p.bbox().top, p.bbox().right, str(p)))
        for p in ordered:
            cell.shapes(li).insert(p)
        for string, x, y in sorted(texts.get(key, ())):
            cell.shapes(li).insert(kdb.Text(string, kdb.Trans(x, y)))
    return canon, nm.rounded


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


def extraction_gds(gds: Path, top: str, out: Path, window=None) -> Path:
    """A copy of `gds` for Magic's extraction: only the layers that carry devices or connections
    (magic_layers: TEXT 63/0 boxes, the boundary and layers Magic ignores are left out), cut to
    `window` (a kdb.DBox in um) when given, so a shape far outside the slice costs Magic nothing."""
    ly = read_layout(gds)
    cell = ly.cell(top)
    ex = kdb.Layout()
    ex.dbu = ly.dbu
    dest = ex.create_cell(top)
    box = window.to_itype(ly.dbu) if window is not None else None
    clip = kdb.Region(box) if box is not None else None
    keep = magic_layers()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if not _in((info.layer, info.datatype), keep):
            continue
        region = kdb.Region(cell.begin_shapes_rec(li))
        region = region & clip if clip is not None else region
        target = ex.layer(info.layer, info.datatype)
        dest.shapes(target).insert(region)
        it = cell.begin_shapes_rec(li)
        it.shape_flags = kdb.Shapes.STexts
        while not it.at_end():
            t = it.shape().text.transformed(it.trans())
            if box is None or box.contains(kdb.Point(t.x, t.y)):
                dest.shapes(target).insert(t)
            it.next()
    opts = kdb.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False
    opts.write_context_info = False
    out.parent.mkdir(parents=True, exist_ok=True)
    ex.write(str(out), opts)
    return out


def extraction_size(gds: Path, top: str, counts=True):
    """The reason Magic may not be given `gds` (data/spec.yaml `limits:`: cells, vertices and merged
    polygons per layer and in all, the farthest coordinate against extract_extent_um), or None.
    counts=False checks the cells and the extent only: the vertex and polygon limits are a slice's,
    and a layout of several slices that we drew (the lab 7 column) holds more."""
    lim = spec.limits()
    layout = read_layout(gds)
    if layout.cells() > lim["cells"]:
        return f"the layout holds {layout.cells()} cells; the limit is {lim['cells']}"
    cell = layout.cell(top)
    if cell is None:
        return f"no cell {top} in {Path(gds).name}"
    try:
        if counts:
            kept = check_size(layout, cell)
            check_polygons({key: kdb.Region(cell.begin_shapes_rec(li)).merged()
                            for li, (key, polys, _) in kept.items() if polys})
    except TooLarge as exc:
        return str(exc)
    box = cell.dbbox()
    far = max(abs(box.left), abs(box.right), abs(box.bottom), abs(box.top)) if not box.empty() else 0.0
    if far > lim["extract_extent_um"]:
        return (f"the layout reaches {far:.3f} um from the origin; extraction takes at most "
                f"{lim['extract_extent_um']} um (data/spec.yaml limits: extract_extent_um)")
    return None
