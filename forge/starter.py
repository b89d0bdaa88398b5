"""The starter layout a student is handed: the slice outline of one cell, generated, never drawn.

prBoundary, the VSS/VDD rails with their taps as the frame draws them (forge/layout.py: frame), the
Metal2 tracks of this cell's pins with pin shapes and labels (pin_tracks), a counter-column slice's pinless
tracks and VDD strap (column_tracks), the VDDH strap where the
cell has that pin, a shifter slice's thick-oxide zone (its ThickGateOx, the VDD tap cut clear of it,
the NWell raised within it: where the kit's nmosHV/pmosHV PCells go), and nothing else. A cell with a VDDH supply gets no NWell, no NWell tap and no
PMOS pSD: where its 3.3 V NWell sits (1.8 um from the 1.2 V NWell, NW.b1) is the student's design,
and a VDD tap or 1.2 V NWell there would be wrong.
"""
from pathlib import Path

from .layout import VDD_Y, Canvas, cell_frame, column_tracks, frame, pin_tracks, write_gds


def has_vddh(spec):
    return any(track == "strap" for _, track in spec["pins"].values())


def starter(spec) -> Canvas:
    c = Canvas()
    w = spec["outline"]["width"]
    if has_vddh(spec):
        from .hvlayout import vddh_strap
        full = Canvas()
        frame(full, w, nwell=False)
        # the frame's rails, VSS taps and prBoundary; the VDD rail's tap and the PMOS pSD bands left out
        for r in full.rects:
            layer, _, y1, _, y2 = r
            on_vdd = y1 <= VDD_Y <= y2
            if layer in ("Activ", "Cont") and on_vdd or layer == "pSD" and not (y1 < 0 or y2 > spec["outline"]["height"]):
                continue
            c.rects.append(r)
        c.labels += full.labels
        vddh_strap(c, w)
    else:
        cell_frame(c, spec)        # a shifter slice's thick-oxide zone included
    column_tracks(c, spec)         # a counter-column slice: the signals it passes and the VDD strap
    pin_tracks(c, spec)
    return c


def write(lab, out: Path) -> Path:
    """Write the starter GDS of a lab cell (top cell named as the cell) to `out`."""
    return write_gds(starter(lab.spec), lab.cell, Path(out))
