"""Damaged copies of a reference, made by code at test time: each must be caught by the right check.

Every function reads a clean GDS and writes a damaged one; lab-specific places (which inputs to
swap, where to cut a node) come from the lab's cell.yaml `damage:` section.
"""
import re
from pathlib import Path

import klayout.db as kdb

from .tech import LAYER


def _open(gds):
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly, ly.top_cell()


def _layer(ly, name):
    return ly.layer(*LAYER[name])


def spacing_cut(src: Path, dst: Path, gap_nm=100):
    """Grow one Metal1 shape toward its nearest neighbour until 0.10 um apart (M1.b asks 0.18)."""
    ly, top = _open(src)
    li = _layer(ly, "Metal1")
    m1 = kdb.Region(top.begin_shapes_rec(li)).merged()
    pairs = sorted(m1.space_check(400).each(), key=lambda ep: (ep.distance(), str(ep)))
    ep = next(p for p in pairs if p.distance() > gap_nm)
    a, b = ep.first, ep.second
    if a.x1 == a.x2 and b.x1 == b.x2:          # vertical edges facing each other in x
        lo, hi = max(min(a.y1, a.y2), min(b.y1, b.y2)), min(max(a.y1, a.y2), max(b.y1, b.y2))
        step = ep.distance() - gap_nm
        x0 = a.x1
        x1 = x0 + step if b.x1 > a.x1 else x0 - step
        top.shapes(li).insert(kdb.Box(min(x0, x1), lo, max(x0, x1), hi))
    else:                                      # horizontal edges facing each other in y
        lo, hi = max(min(a.x1, a.x2), min(b.x1, b.x2)), min(max(a.x1, a.x2), max(b.x1, b.x2))
        step = ep.distance() - gap_nm
        y0 = a.y1
        y1 = y0 + step if b.y1 > a.y1 else y0 - step
        top.shapes(li).insert(kdb.Box(lo, min(y0, y1), hi, max(y0, y1)))
    ly.write(str(dst))
    return dst


def remove_gate_contact(src: Path, dst: Path, pin: str):
    """Remove the only contact of the gate node driven by input `pin` (its poly pad's Cont)."""
    ly, top = _open(src)
    li_c, li_v = _layer(ly, "Cont"), _layer(ly, "Via1")
    activ = kdb.Region(top.begin_shapes_rec(_layer(ly, "Activ"))).merged()
    poly = kdb.Region(top.begin_shapes_rec(_layer(ly, "GatPoly"))).merged()
    vias = kdb.Region(top.begin_shapes_rec(li_v))
    track = _pin_track_x(ly, top, pin)
    for shape in list(top.shapes(li_c).each()):
        box = shape.box
        if not activ.interacting(kdb.Region(box)).is_empty() or poly.interacting(kdb.Region(box)).is_empty():
            continue
        if box.left <= track <= box.right and not vias.interacting(kdb.Region(box.enlarged(200))).is_empty():
            top.shapes(li_c).erase(shape)
            ly.write(str(dst))
            return dst
    raise ValueError(f"no gate contact under pin {pin}'s via")


def swap_pin_labels(src: Path, dst: Path, a: str, b: str):
    """Swap the labels of two input tracks: the cell's inputs change places."""
    ly, top = _open(src)
    for name in ("Metal2.text", "Metal1.text"):
        shapes = top.shapes(_layer(ly, name))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text_string in (a, b):
                t = shape.text
                t.string = b if t.string == a else a
                shape.text = t
    ly.write(str(dst))
    return dst


def cut_metal(src: Path, dst: Path, box_nm):
    """Cut Metal1 across a box (an inner node's only wire)."""
    return cut_layer(src, dst, "Metal1", box_nm)


def cut_layer(src: Path, dst: Path, layer: str, box_nm):
    """Remove `layer` inside a box, cutting through shapes that cross it."""
    ly, top = _open(src)
    li = _layer(ly, layer)
    region = kdb.Region(top.shapes(li)) - kdb.Region(kdb.Box(*box_nm))
    top.shapes(li).clear()
    top.shapes(li).insert(region)
    ly.write(str(dst))
    return dst


def _pin_track_x(ly, top, pin):
    for shape in top.shapes(_layer(ly, "Metal2.text")).each():
        if shape.is_text() and shape.text_string == pin:
            return shape.text.x
    raise ValueError(f"no Metal2 label {pin}")


def lef_pin_moved(lef_text: str, pin: str, dx_um=0.48):
    """Shift the first RECT of `pin` in a LEF by dx_um."""
    out, inside, done = [], False, False
    for line in lef_text.splitlines():
        s = line.split()
        if s[:2] == ["PIN", pin]:
            inside = True
        elif s[:2] == ["END", pin]:
            inside = False
        if inside and not done and s[:1] == ["RECT"]:
            x1, y1, x2, y2 = map(float, s[1:5])
            line = line[:line.index("RECT")] + f"RECT {x1 + dx_um:.3f} {y1:.3f} {x2 + dx_um:.3f} {y2:.3f} ;"
            done = True
        out.append(line)
    if not done:
        raise ValueError(f"pin {pin} has no RECT")
    return "\n".join(out) + "\n"


def remove_in_box(src: Path, dst: Path, layer: str, box_nm):
    """Remove every `layer` shape inside a box: e.g. the Via1 that ties a cross-coupled PMOS gate
    to the opposite drain (the gate then floats)."""
    ly, top = _open(src)
    shapes = top.shapes(_layer(ly, layer))
    box = kdb.Box(*box_nm)
    gone = [s for s in shapes.each() if box.contains(s.bbox().p1) and box.contains(s.bbox().p2)]
    if not gone:
        raise ValueError(f"no {layer} shape inside {box_nm}")
    for s in gone:
        shapes.erase(s)
    ly.write(str(dst))
    return dst


def nwell_tied_to_vdd(src: Path, dst: Path, tap_box_nm, nwell_x_nm, rail_y=3780):
    """The thick-oxide NWell tied to VDD instead of VDDH: its VDDH tap's contacts removed and tap
    Activ with contacts put under the VDD rail across the well (what a frame tap there would do)."""
    ly, top = _open(src)
    cont = top.shapes(_layer(ly, "Cont"))
    box = kdb.Box(*tap_box_nm)
    for s in [s for s in cont.each() if box.contains(s.bbox().center())]:
        cont.erase(s)
    x1, x2 = nwell_x_nm
    top.shapes(_layer(ly, "Activ")).insert(kdb.Box(x1, rail_y - 150, x2, rail_y + 150))
    x = x1 + 160
    while x + 160 <= x2 - 160:
        cont.insert(kdb.Box(x, rail_y - 80, x + 160, rail_y + 80))
        x += 480
    ly.write(str(dst))
    return dst


def remove_transistor(src: Path, dst: Path, box_nm):
    """Remove one transistor: its gate poly inside a box goes, so the diffusion under it joins its source
    and drain (e.g. a TSPC full latch's NMOS gated by the pre-node: the latch passes in both phases)."""
    return remove_in_box(src, dst, "GatPoly", box_nm)


def narrow_device(src: Path, dst: Path, box_nm):
    """Cut Activ inside a box across one finger's channel (clear of its contacts): the transistor keeps
    only the Activ left outside the box, e.g. a PMOS shrunk to the minimum width (0.15 um)."""
    return cut_layer(src, dst, "Activ", box_nm)


def liberty_cell_dropped(lib_text: str, cell: str):
    """A merged Liberty without `cell`'s group (its lines from `  cell (<cell>) {` to the matching `  }`)."""
    lines = lib_text.splitlines(keepends=True)
    start = lines.index(f"  cell ({cell}) {{\n")      # ValueError if the cell is not there
    end = lines.index("  }\n", start)
    return "".join(lines[:start] + lines[end + 1:])


def lef_macro_dropped(lef_text: str, cell: str):
    """A LEF without `cell`'s MACRO ... END <cell> block."""
    out, n = re.subn(rf"^MACRO {re.escape(cell)}\n.*?^END {re.escape(cell)}\n\n?", "", lef_text, flags=re.S | re.M)
    if n != 1:
        raise ValueError(f"no MACRO {cell}")
    return out
