"""Find kit cells our layout reproduces: region XOR of drawing layers against the kit libraries.
The kit GDS is only read (never copied); it is loaded once per process and kept merged."""
import klayout.db as db

from .tech import KIT, LAYER

KIT_GDS = [  # (file, name filter): whole stdcell library, level shifters of the IO library
    (KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds", lambda n: True),
    (KIT / "libs.ref" / "sg13g2_io" / "gds" / "sg13g2_io.gds", lambda n: "Level" in n),
]
ROW_H = 3780                       # kit row height in nm (dbu 1 nm)
ORIENT = [db.Trans.R0, db.Trans.M0, db.Trans.M90, db.Trans.R180]  # identity, mirror x, mirror y, rot 180
_cache = {}


def _regions(layout, cell, layers, mag=1.0):
    """Flattened, merged regions per layer, scaled to 1 nm dbu so kit and ours compare exactly."""
    out = []
    for name in layers:
        li = layout.find_layer(*LAYER[name])
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        if mag != 1.0:
            r = r.transformed(db.ICplxTrans(mag))
        out.append(r.merged())
    return out


def _bbox(regs):
    b = db.Box()
    for r in regs:
        b += r.bbox()
    return b


def _kit(layers):
    """[(name, regions, footprint box, has_transistor)], built once per layer set."""
    if layers not in _cache:
        cells = []
        for path, keep in KIT_GDS:
            ly = db.Layout()
            ly.read(str(path))
            mag = ly.dbu / 0.001
            pr = ly.find_layer(*LAYER["prBoundary"])
            for c in ly.each_cell():
                if not keep(c.name):
                    continue
                regs = _regions(ly, c, layers, mag)
                if all(r.is_empty() for r in regs):
                    continue
                # footprint = placement boundary where drawn (rails overhang it), else the layers' bbox
                fp = db.Region(c.begin_shapes_rec(pr)).transformed(db.ICplxTrans(mag)).bbox() if pr is not None else db.Box()
                fp = fp if not fp.empty() else _bbox(regs)
                li = {n: i for i, n in enumerate(layers)}
                mos = ("GatPoly" in li and "Activ" in li
                       and not (regs[li["GatPoly"]] & regs[li["Activ"]]).is_empty())
                cells.append((c.name, regs, fp, mos))
        _cache[layers] = cells
    return _cache[layers]


def _same(a, b):
    return all((x ^ y).is_empty() for x, y in zip(a, b))


def find_kit_twins(gds_path, cell_name, layers=("Activ", "GatPoly", "Metal1")) -> list[str]:
    layers = tuple(layers)
    ly = db.Layout()
    ly.read(str(gds_path))
    ours = _regions(ly, ly.cell(cell_name), layers, ly.dbu / 0.001)
    ob = _bbox(ours)
    areas = [r.area() for r in ours]
    twins = []
    for name, kregs, fp, mos in _kit(layers):
        found = False
        kareas = [r.area() for r in kregs]
        for o in ORIENT:
            t0 = o
            kt = [r.transformed(t0) for r in kregs]
            kb = _bbox(kt)
            # whole-cell twin: origin-aligned or bbox-aligned; areas are orientation-invariant, so skip early
            if kareas == areas:
                shifts = {(0, 0), (ob.left - kb.left, ob.bottom - kb.bottom)}
                if any(_same([r.moved(dx, dy) for r in kt], ours) for dx, dy in shifts):
                    found = True
                    break
            if not mos:
                continue  # a sub-block without a transistor (fill, decap-less tie) proves nothing
            # sub-block: origin-aligned in the lower row, mirrored at y=3.78, footprint placed in
            # either row (covers abutted upper-row MX at 7.56), and bbox-aligned
            ft = fp.transformed(t0)
            shifts = {(0, 0), (ob.left - kb.left, ob.bottom - kb.bottom)}
            if o == db.Trans.M0:
                shifts.add((0, ROW_H))
            for y in (0, ROW_H):
                shifts.add((-ft.left, y - ft.bottom))
            for dx, dy in shifts:
                box = db.Region(ft.moved(dx, dy))
                if not ob.contains(ft.moved(dx, dy).center()):
                    continue  # footprint outside our cell cannot be a sub-block
                if _same([r.moved(dx, dy) & box for r in kt], [r & box for r in ours]):
                    found = True
                    break
            if found:
                break
        if found:
            twins.append(name)
    return twins
