"""Valid variants of a reference, made by code at test time: the same cell saved the ways KLayout,
Magic or gdsfactory may save it. Each must normalise to the reference's canonical layout
(forge/normalise.py) and so earn the same grade.

Every function reads a GDS and writes one variant; it returns None when the variant cannot
represent the geometry (a coarser database unit the coordinates are not on).
"""
import collections
from pathlib import Path

import klayout.db as kdb

PIN, TEXT = 2, 25          # kit purposes: pin shapes, labels


def _open(src):
    ly = kdb.Layout()
    ly.read(str(src))
    tops = [c for c in ly.top_cells() if not c.bbox().empty()]     # a stray empty cell is no design
    return ly, tops[0]


def _write(ly, dst: Path):
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return dst


def _scaled(src, dst, dbu):
    """The same geometry in another database unit (coordinates multiplied)."""
    ly, _ = _open(src)
    factor = ly.dbu / dbu
    if factor < 1:          # coarser: only if every coordinate lands on the new unit
        step = round(1 / factor)
        for cell in ly.each_cell():
            for li in ly.layer_indexes():
                for shape in cell.shapes(li).each():
                    pts = ([shape.text.x, shape.text.y] if shape.is_text() else
                           [c for p in shape.polygon.each_point_hull() for c in (p.x, p.y)])
                    if any(v % step for v in pts):
                        return None
            for inst in cell.each_inst():
                arr = inst.cell_inst
                if any(v % step for v in (arr.trans.disp.x, arr.trans.disp.y, arr.a.x, arr.a.y, arr.b.x, arr.b.y)):
                    return None
    ly.transform(kdb.ICplxTrans(factor))
    ly.dbu = dbu
    return _write(ly, dst)


def dbu_half_nm(src, dst):
    return _scaled(src, dst, 0.0005)


def dbu_tenth_nm(src, dst):
    return _scaled(src, dst, 0.0001)


def dbu_5nm(src, dst):
    return _scaled(src, dst, 0.005)


def _flat_shapes(ly, top):
    """{layer index: [shapes]} of a flat top cell (our references are flat)."""
    return {li: list(top.shapes(li).each()) for li in ly.layer_indexes() if not top.shapes(li).is_empty()}


def _cell_layers(ly):
    """(cell, layer index, [shapes]) for every cell and layer with shapes: shape kinds work at any
    level of a hierarchy, so they compose with the hierarchy kinds."""
    for cell in list(ly.each_cell()):
        for li in ly.layer_indexes():
            if not cell.shapes(li).is_empty():
                yield cell, li, list(cell.shapes(li).each())


def _move_into(ly, top, shapes, name, trans):
    """Move shapes into a new child cell drawn in its own frame: the child holds trans^-1 * shape,
    the instance applies trans, so the flat geometry is unchanged."""
    child = ly.create_cell(name)
    inv = trans.inverted()
    for li, lst in shapes.items():
        for s in lst:
            child.shapes(li).insert(s, kdb.ICplxTrans(inv))
            top.shapes(li).erase(s)
    top.insert(kdb.CellInstArray(child.cell_index(), trans))
    return child


def hierarchy(src, dst, names=None):
    """Each layer in its own sub-cell, in three frames: shifted, mirrored about x, rotated by 90 degrees;
    the layer cells sit under two intermediate cells (two levels of hierarchy)."""
    ly, top = _open(src)
    names = names or {}
    frames = [kdb.Trans(kdb.Trans.R0, 1000, 500), kdb.Trans(kdb.Trans.M0, 0, 7560), kdb.Trans(kdb.Trans.R90, 13000, 0)]
    groups = [ly.create_cell(names.get("group0", "lower_half")), ly.create_cell(names.get("group1", "upper_half"))]
    for k, (li, shapes) in enumerate(sorted(_flat_shapes(ly, top).items())):
        info = ly.get_info(li)
        child = ly.create_cell(names.get(k, f"layer_{info.layer}_{info.datatype}"))
        trans = frames[k % len(frames)]
        inv = trans.inverted()
        for s in shapes:
            child.shapes(li).insert(s, kdb.ICplxTrans(inv))
            top.shapes(li).erase(s)
        groups[k % 2].insert(kdb.CellInstArray(child.cell_index(), trans))
    for g in groups:
        top.insert(kdb.CellInstArray(g.cell_index(), kdb.Trans()))
    return _write(ly, dst)


def odd_names(src, dst):
    """The hierarchy variant with the sub-cell names KLayout, Magic and students produce."""
    odd = ["pmos$1", "nmos$2", "$$$CONTEXT_INFO", "via stack #2 (copy)", "Zelle_\u00fcber_\u00e4", "-",
           "x" * 200, "sub/cell.gds", "VIA1$$2"]
    names = {k: odd[k % len(odd)] + ("" if k < len(odd) else f"_{k}") for k in range(64)}
    names.update(group0="$1", group1="cell name with spaces")
    return hierarchy(src, dst, names)


def arrays(src, dst):
    """Contacts and vias as instances of a unit cell; rows at one pitch as arrays (as a PCell or
    a student's copy-and-array would make them)."""
    ly, _ = _open(src)
    units = {}
    for cell, li, shapes in list(_cell_layers(ly)):
        info = ly.get_info(li)
        if (info.layer, info.datatype) not in ((6, 0), (19, 0), (29, 0)):      # Cont, Via1, Via2
            continue
        rows = collections.defaultdict(list)
        for s in shapes:
            if s.is_box():
                rows[(s.box.width(), s.box.height(), s.box.bottom)].append(s)
        for (w, h, y), row in rows.items():
            key = (li, w, h)
            if key not in units:
                units[key] = ly.create_cell(f"cut_{info.layer}_{w}x{h}")
                units[key].shapes(li).insert(kdb.Box(0, 0, w, h))
            row.sort(key=lambda s: s.box.left)
            k = 0
            while k < len(row):
                run = [row[k]]
                pitch = row[k + 1].box.left - row[k].box.left if k + 1 < len(row) else 0
                while k + len(run) < len(row) and row[k + len(run)].box.left - run[-1].box.left == pitch:
                    run.append(row[k + len(run)])
                cell.insert(kdb.CellInstArray(units[key].cell_index(), kdb.Trans(run[0].box.left, y),
                                              kdb.Vector(pitch, 0), kdb.Vector(0, 1), len(run), 1))
                for s in run:
                    cell.shapes(li).erase(s)
                k += len(run)
    return _write(ly, dst)


def _replace_boxes(src, dst, replace):
    """Every box in every cell replaced by replace(box, k) (a list of shapes; None keeps the box)."""
    ly, _ = _open(src)
    for cell, li, shapes in list(_cell_layers(ly)):
        for k, s in enumerate(shapes):
            new = replace(s.box, k) if s.is_box() else None
            if new is not None:
                for shape in new:
                    cell.shapes(li).insert(shape)
                cell.shapes(li).erase(s)
    return _write(ly, dst)


def polygons(src, dst):
    """Every box as a polygon: started at another corner, counter-clockwise, with redundant
    vertices on its edges (KLayout keeps what it is given when stored raw)."""
    def poly(b, _):
        xm, ym = (b.left + b.right) // 2, (b.bottom + b.top) // 2
        return [kdb.SimplePolygon([kdb.Point(b.right, b.top), kdb.Point(xm, b.top), kdb.Point(b.left, b.top),
                                   kdb.Point(b.left, ym), kdb.Point(b.left, b.bottom), kdb.Point(b.right, b.bottom),
                                   kdb.Point(b.right, ym)], True)]
    return _replace_boxes(src, dst, poly)


def paths(src, dst):
    """Every box of even width as a path along its longer side with square ends (half-width
    extensions); a box of odd width (its centre line off the grid) or a square stays a box."""
    def path(b, _):
        w = min(b.width(), b.height())
        if w % 2 or b.width() == b.height():
            return None
        e = w // 2
        if b.width() > b.height():
            pts = [kdb.Point(b.left + e, b.bottom + e), kdb.Point(b.right - e, b.bottom + e)]
        else:
            pts = [kdb.Point(b.left + e, b.bottom + e), kdb.Point(b.left + e, b.top - e)]
        return [kdb.Path(pts, w, e, e)]
    return _replace_boxes(src, dst, path)


def split(src, dst):
    """Every box cut in two pieces overlapping by 20 nm along its longer side (cuts on a 10 nm
    grid, so a coarser unit can still hold them), and every tenth drawn twice."""
    def pieces(b, k):
        if b.width() >= b.height() and b.width() >= 60:
            m = (b.left + b.right) // 20 * 10
            cut = [kdb.Box(b.left, b.bottom, m + 10, b.top), kdb.Box(m - 10, b.bottom, b.right, b.top)]
        elif b.height() >= 60:
            m = (b.bottom + b.top) // 20 * 10
            cut = [kdb.Box(b.left, b.bottom, b.right, m + 10), kdb.Box(b.left, m - 10, b.right, b.top)]
        else:
            return None
        return cut + ([b] if k % 10 == 0 else [])
    return _replace_boxes(src, dst, pieces)


def magic_strips(src, dst):
    """Each layer as Magic stores it: merged, then cut into maximal horizontal strips (its tiles)."""
    ly, _ = _open(src)
    for top, li, shapes in list(_cell_layers(ly)):
        polys = [s for s in shapes if not s.is_text()]
        if not polys:
            continue
        region = kdb.Region()
        for s in polys:
            region.insert(s.polygon)
            top.shapes(li).erase(s)
        top.shapes(li).insert(region.merged().decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids))
    return _write(ly, dst)


def _move_labels(src, dst, purpose, rotate=False):
    ly, top = _open(src)
    for cell in ly.each_cell():
        for li in list(ly.layer_indexes()):
            info = ly.get_info(li)
            if info.datatype != TEXT:
                continue
            target = ly.layer(info.layer, purpose)
            for s in list(cell.shapes(li).each()):
                if s.is_text():
                    t = s.text.dup()
                    if rotate:        # Magic writes port labels rotated and sized; the point is what counts
                        t.trans = kdb.Trans(kdb.Trans.R90, t.x, t.y)
                        t.size = 100
                        t.halign = kdb.HAlign.HAlignCenter
                    cell.shapes(target).insert(t)
                    cell.shapes(li).erase(s)
    return _write(ly, dst)


def magic_port_labels(src, dst):
    """Labels on the pin purpose, as Magic writes a port's label (e.g. Metal2.pin 10/2, not 10/25)."""
    return _move_labels(src, dst, PIN, rotate=True)


def drawing_labels(src, dst):
    """Labels on the metal's drawing layer (e.g. Metal1 8/0), as a KLayout user often places them."""
    return _move_labels(src, dst, 0)


def context_cell(src, dst):
    """Meta information saved with the layout: KLayout writes it into a $$$CONTEXT_INFO$$$ cell."""
    ly, _ = _open(src)
    ly.add_meta_info(kdb.LayoutMetaInfo("saved_by", "KLayout 0.30", None, True))
    return _write(ly, dst)


def stray_cells(src, dst):
    """An empty cell left over from editing (a second, empty top cell) beside the design."""
    ly, _ = _open(src)
    ly.create_cell("Untitled")
    ly.create_cell("scratch$1")
    return _write(ly, dst)


def wrapped(src, dst):
    """Everything in one child cell the top cell places once, as a 1 x 1 array at the origin."""
    ly, top = _open(src)
    _move_into(ly, top, _flat_shapes(ly, top), "core", kdb.Trans())
    inst = next(iter(top.each_inst()))
    inst.cell_inst = kdb.CellInstArray(inst.cell_index, kdb.Trans(), kdb.Vector(0, 0), kdb.Vector(0, 0), 1, 1)
    return _write(ly, dst)


# Kinds in the order a composition applies them: the hierarchy kinds need the flat reference, the
# shape kinds work in every cell (one of the four per composition: each rewrites boxes), the rest
# apply to the whole layout.
KINDS = {"hierarchy": hierarchy, "odd_names": odd_names, "wrapped": wrapped,
         "arrays": arrays, "polygons": polygons, "paths": paths, "split": split, "magic_strips": magic_strips,
         "magic_port_labels": magic_port_labels, "drawing_labels": drawing_labels,
         "context_cell": context_cell, "stray_cells": stray_cells,
         "dbu_half_nm": dbu_half_nm, "dbu_tenth_nm": dbu_tenth_nm, "dbu_5nm": dbu_5nm}
EXCLUSIVE = [("hierarchy", "odd_names", "wrapped"), ("polygons", "paths", "split", "magic_strips"),
             ("magic_port_labels", "drawing_labels"), ("dbu_half_nm", "dbu_tenth_nm", "dbu_5nm")]
# The compositions the test suite grades end to end, one per cell: together they hold every kind.
COMPOSITIONS = [("hierarchy", "arrays", "polygons", "magic_port_labels", "dbu_half_nm", "context_cell"),
                ("odd_names", "paths", "drawing_labels", "dbu_tenth_nm", "stray_cells"),
                ("wrapped", "split", "dbu_5nm"),
                ("magic_strips", "arrays", "context_cell")]


def make(kinds, src: Path, dst: Path):
    """Apply one kind or a composition (at most one of each EXCLUSIVE group) to src;
    None if the variant cannot represent the geometry."""
    kinds = [kinds] if isinstance(kinds, str) else sorted(kinds, key=list(KINDS).index)
    for group in EXCLUSIVE:
        if sum(k in group for k in kinds) > 1:
            raise ValueError(f"{kinds}: at most one of {group}")
    current = Path(src)
    for k, kind in enumerate(kinds):
        out = dst if k == len(kinds) - 1 else dst.with_name(f"{dst.stem}.{kind}.gds")
        current = KINDS[kind](current, out)
        if current is None:
            return None
    return current
