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


def nwell_tied_to_vdd(src: Path, dst: Path, tap_box_nm, nwell_x_nm, rail_y=None):
    """The thick-oxide NWell tied to VDD instead of VDDH: its VDDH tap's contacts removed and tap
    Activ with contacts put under the VDD rail across the well (what a frame tap there would do)."""
    from .layout import VDD_Y
    rail_y = VDD_Y if rail_y is None else rail_y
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


# -- the damage kinds of data/spec.yaml `damage:` ------------------------------------------------
def _too_wide(lab, ref, out):
    """The reference drawn one grid step wider than its outline."""
    import copy
    from .build import build_reference
    from .layout import FRAME
    wide = copy.deepcopy(lab.spec)
    wide["outline"]["width"] += FRAME["grid"]
    return build_reference(lab, wide, out / "too_wide" / f"{lab.cell}.gds")


def _contact_removed(lab, ref, out):
    dmg = lab.spec["damage"]
    if "contact_box" in dmg:       # a pad away from the input's track
        return remove_in_box(ref, out / "contact_removed.gds", "Cont", dmg["contact_box"])
    return remove_gate_contact(ref, out / "contact_removed.gds", dmg["contact_of"])


def _nwell_on_vdd(lab, ref, out):
    dmg = lab.spec["damage"]
    return nwell_tied_to_vdd(ref, out / "nwell_on_vdd.gds", dmg["hv_tap"], dmg["hv_nwell_x"])


# kind -> maker(lab, reference GDS, output folder) -> damaged GDS; the layout kinds graded by the checker
MAKERS = {
    "too_wide": _too_wide,
    "spacing_cut": lambda lab, ref, out: spacing_cut(ref, out / "spacing_cut.gds"),
    "contact_removed": _contact_removed,
    "inputs_swapped": lambda lab, ref, out: swap_pin_labels(ref, out / "inputs_swapped.gds",
                                                            *lab.spec["damage"]["swap_inputs"]),
    "inner_node_cut": lambda lab, ref, out: cut_metal(ref, out / "inner_node_cut.gds", lab.spec["damage"]["cut_node"]),
    "cross_gate_cut": lambda lab, ref, out: remove_in_box(ref, out / "cross_gate_cut.gds", "Via1",
                                                          lab.spec["damage"]["cross_gate_via"]),
    "nwell_on_vdd": _nwell_on_vdd,
}
# the view kinds: damaged LEF or Liberty text, caught by the view checks
TEXT_MAKERS = {
    "lef_pin_moved": lambda lab, lef_text, lib_text: lef_pin_moved(lef_text, lab.pins("input")[0]),
    "liberty_delay_halved": lambda lab, lef_text, lib_text: _halve_first_delay(lib_text),
}


def _halve_first_delay(lib_text):
    from .libcheck import halve_first_delay
    return halve_first_delay(lib_text)


def applies(entry, lab):
    """A spec damage kind applies to a lab when the cell.yaml gives one of the places it needs."""
    needs = entry.get("needs")
    return not needs or any(k in lab.spec.get("damage", {}) for k in needs)


def layout_kinds(lab):
    """{kind: spec entry} of the layout damage kinds the checker must catch on this lab's cell."""
    from . import spec
    lab_name = lab.name.split("/")[0]
    return {k: v for k, v in spec.damage_kinds(lab_name).items() if k in MAKERS and applies(v, lab)}
