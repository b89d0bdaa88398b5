"""Slice frame and hand-drawn CMOS stages, in integer nm on the kit's layers.

A slice is two kit rows: VSS | NMOS PMOS | VDD (centre) | PMOS NMOS | VSS. Stages are drawn in
row-local coordinates (lower row) and mirrored about the centre rail for the upper row.
Every stage is a run of poly fingers between contact columns 0.51 um apart: source columns run
Metal1 to their rail, drain columns run Metal1 across the mid gap, where two lanes carry the gate
pads and the wiring between stages.
"""
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import spec
from .tech import REPO

SLICE = yaml.safe_load((REPO / "data" / "slice.yaml").read_text())
FRAME = {**spec.spec()["slice"], **SLICE["frame"]}     # the specification's frame, then our plan
ROW = SLICE["row"]
TRACKS = SLICE["tracks"]
THICK = SLICE["thick_oxide"]
H = FRAME["height"]
VDD_Y = FRAME["vdd_rail_y"]
PITCH = ROW["column_pitch"]
CONT = 160
CONT_SPACE = 180
CONT_ENC_ACT = 70
M1_END = 50
STRIP_HALF = 100          # Metal1 strip over a contact column: 0.20 um wide
PAD_HALF = 145            # Metal1 pad over a gate contact / Via1 (y)
PAD_HALF_X = 160          # 0.32 x 0.29 um: M1.d asks 0.09 um2
POLY_PAD_HALF = 150
VIA1 = 190
FINGER_L = 130
FINGER_OFF = PITCH // 2   # finger centre to column centre
ENDCAP = 180              # Gat.c


@dataclass
class Canvas:
    """Rectangles and labels per kit layer name, in nm."""
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def rect(self, layer, x1, y1, x2, y2):
        self.rects.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def merge(self, other, mirror_y=None, dx=0):
        """Add another canvas; mirror_y mirrors it about the horizontal line y = mirror_y; dx shifts it in x."""
        for layer, x1, y1, x2, y2 in other.rects:
            if mirror_y is not None:
                y1, y2 = 2 * mirror_y - y2, 2 * mirror_y - y1
            self.rect(layer, x1 + dx, y1, x2 + dx, y2)
        for layer, text, x, y in other.labels:
            self.label(layer, text, x + dx, 2 * mirror_y - y if mirror_y is not None else y)


def contacts_in(lo, hi):
    """Cont y-positions (bottom edges) packed from lo upward with top <= hi."""
    ys, y = [], lo
    while y + CONT <= hi:
        ys.append(y)
        y += CONT + CONT_SPACE
    return ys


class Row:
    """One row's devices and local wiring, lower-row orientation."""

    def __init__(self, wn, wp):
        assert wn <= ROW["nmos_width_max"] and wp <= ROW["pmos_width_max"], (wn, wp)
        self.c = Canvas()
        self.wn, self.wp = wn, wp
        self.n_lo, self.n_hi = ROW["nmos_bottom"], ROW["nmos_bottom"] + wn
        self.p_hi, self.p_lo = ROW["pmos_top"], ROW["pmos_top"] - wp
        self.lane_l, self.lane_u = ROW["lane_l"], ROW["lane_u"]
        # contact rows: NMOS strips must end 0.18 below lane L, PMOS strips 0.18 above lane U
        n_top = min(self.n_hi - CONT_ENC_ACT, self.lane_l - PAD_HALF - 180 - M1_END)
        self.n_cont = contacts_in(self.n_lo + CONT_ENC_ACT, n_top)
        p_bot = max(self.p_lo + CONT_ENC_ACT, self.lane_u + 80 + 180 + M1_END)
        self.p_cont = contacts_in(p_bot, self.p_hi - CONT_ENC_ACT)
        assert self.n_cont and self.p_cont, "device too narrow for a contact"

    # -- primitives ----------------------------------------------------------------------
    def _cont_column(self, x, ys):
        for y in ys:
            self.c.rect("Cont", x - CONT // 2, y, x + CONT // 2, y + CONT)

    def n_source(self, x):
        self._cont_column(x, self.n_cont)
        self.c.rect("Metal1", x - STRIP_HALF, 0, x + STRIP_HALF, self.n_cont[-1] + CONT + M1_END)

    def p_source(self, x):
        self._cont_column(x, self.p_cont)
        self.c.rect("Metal1", x - STRIP_HALF, self.p_cont[0] - M1_END, x + STRIP_HALF, VDD_Y)

    def drain(self, x, n=True, p=True, to_lane=None):
        """Drain column: contacts on the chosen devices, Metal1 joining them (and a lane)."""
        ys = []
        if n:
            self._cont_column(x, self.n_cont)
            ys += [self.n_cont[0] - M1_END, self.n_cont[-1] + CONT + M1_END]
        if p:
            self._cont_column(x, self.p_cont)
            ys += [self.p_cont[0] - M1_END, self.p_cont[-1] + CONT + M1_END]
        if to_lane is not None:
            ys += [to_lane - 80, to_lane + 80]
        self.c.rect("Metal1", x - STRIP_HALF, min(ys), x + STRIP_HALF, max(ys))

    def finger(self, xc):
        self.c.rect("GatPoly", xc - FINGER_L // 2, self.n_lo - ENDCAP,
                    xc + FINGER_L // 2, self.p_hi + ENDCAP)

    def gate_pad(self, x, via=False):
        """Poly pad with a contact in lane L at x; Metal1 pad over it, optional Via1 for a track."""
        y = self.lane_l
        self.c.rect("GatPoly", x - POLY_PAD_HALF, y - POLY_PAD_HALF, x + POLY_PAD_HALF, y + POLY_PAD_HALF)
        self.c.rect("Cont", x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2)
        self.c.rect("Metal1", x - PAD_HALF_X, y - PAD_HALF, x + PAD_HALF_X, y + PAD_HALF)
        if via:
            self.via1(x, y)

    def via1(self, x, y):
        self.c.rect("Via1", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)
        self.c.rect("Metal1", x - PAD_HALF_X, y - PAD_HALF, x + PAD_HALF_X, y + PAD_HALF)

    def poly_bar(self, x1, x2):
        self.c.rect("GatPoly", x1, self.lane_l - POLY_PAD_HALF, x2, self.lane_l + POLY_PAD_HALF)

    def lane_wire(self, lane, x1, x2):
        y = self.lane_l if lane == "L" else self.lane_u
        half = PAD_HALF if lane == "L" else 80
        self.c.rect("Metal1", x1, y - half, x2, y + half)

    def diffusion(self, x1, x2):
        e = CONT // 2 + CONT_ENC_ACT
        self.c.rect("Activ", x1 - e, self.n_lo, x2 + e, self.n_hi)
        self.c.rect("Activ", x1 - e, self.p_lo, x2 + e, self.p_hi)

    # -- stages --------------------------------------------------------------------------
    def inverter(self, c0, nf, via_in=False):
        """nf-finger inverter, input pad at column c0. Returns (last drain x, last column x)."""
        cols = [c0 + i * PITCH for i in range(nf + 1)]
        self.diffusion(cols[0], cols[-1])
        for i, x in enumerate(cols):
            if i % 2 == 0:
                self.n_source(x)
                self.p_source(x)
            else:
                self.drain(x, to_lane=self.lane_l)
        for x in cols[:-1]:
            self.finger(x + FINGER_OFF)
        self.gate_pad(c0, via=via_in)
        self.poly_bar(c0 - POLY_PAD_HALF, cols[-1] - FINGER_OFF + FINGER_L // 2)
        drains = cols[1::2]
        self.lane_wire("L", drains[0] - STRIP_HALF, drains[-1] + STRIP_HALF)
        return drains[-1], cols[-1]

    def nand2(self, c0, c_b, via_a=False, via_b=False):
        """NAND2: A on the finger next to VSS-side pad c0, B on the finger by the output.
        NMOS VSS-[A]-x-[B]-OUT, PMOS VDD-[A]-OUT-[B]-VDD; the output leaves on lane U.
        Returns the x of the output's lane-U wire start."""
        return self._gate2(c0, c_b, "n", via_a, via_b)

    def nor2(self, c0, c_b, via_a=False, via_b=False):
        """NOR2: A on the finger next to pad c0, B on the second finger (pad c_b).
        NMOS VSS-[A]-OUT-[B]-VSS, PMOS VDD-[A]-x-[B]-OUT; the output leaves on lane U.
        Returns the x of the output's lane-U wire start."""
        return self._gate2(c0, c_b, "p", via_a, via_b)

    def _gate2(self, c0, c_b, series, via_a, via_b):
        """Two-input gate: the `series` device ('n' or 'p') stacks A then B to the output at c2;
        the other device has A and B in parallel, output at c1 and its rail at c0 and c2."""
        c1, c2 = c0 + PITCH, c0 + 2 * PITCH
        assert c_b >= c2 + PITCH, "B pad needs a column of clearance"
        self.diffusion(c0, c2)
        self.n_source(c0)
        self.p_source(c0)
        self.drain(c1, n=series == "p", p=series == "n", to_lane=self.lane_u)   # parallel side
        self.drain(c2, n=series == "n", p=series == "p", to_lane=self.lane_u)   # series side
        (self.p_source if series == "n" else self.n_source)(c2)
        self.finger(c0 + FINGER_OFF)
        self.finger(c1 + FINGER_OFF)
        self.gate_pad(c0, via=via_a)
        self.poly_bar(c0 - POLY_PAD_HALF, c0 + FINGER_OFF + FINGER_L // 2)
        self.gate_pad(c_b, via=via_b)
        self.poly_bar(c1 + FINGER_OFF - FINGER_L // 2, c_b + POLY_PAD_HALF)
        return c1
    def stack2(self, c0, c_b, b_gates="np", via_a=False, via_b=False, step=PITCH):
        """Two stacked fingers, each with its own gate pad in lane L (a generalised nand2).
        Finger A (pad at c0, on the rail side) gates both devices; finger B (pad at c_b, beyond
        the stage) gates the NMOS only (b_gates="n"), the PMOS only ("p") or both ("np").
        Columns c0, c1 = c0 + step, c2 = c0 + 2 step (step = -PITCH draws the stage leftward).
        A device gated by A alone spans c0..c1 and drains at c1; a device gated by A and B in
        series drains at c2 (c1 is their inner node). Both drains join on lane U.
        Returns (c1, c2): the output's lane-U columns."""
        d = 1 if step > 0 else -1
        c1, c2 = c0 + step, c0 + 2 * step
        assert d * (c_b - c2) >= PITCH, "B pad needs a column of clearance"
        assert b_gates in ("n", "p", "np")
        e = CONT // 2 + CONT_ENC_ACT
        n_end = c2 if "n" in b_gates else c1
        p_end = c2 if "p" in b_gates else c1
        self.c.rect("Activ", min(c0, n_end) - e, self.n_lo, max(c0, n_end) + e, self.n_hi)
        self.c.rect("Activ", min(c0, p_end) - e, self.p_lo, max(c0, p_end) + e, self.p_hi)
        self.n_source(c0)
        self.p_source(c0)
        xa, xb = c0 + d * FINGER_OFF, c1 + d * FINGER_OFF
        self.finger(xa)
        if b_gates == "np":
            self.finger(xb)
            self.drain(c1, n=False, p=True, to_lane=self.lane_u)
            self.drain(c2, n=True, p=False, to_lane=self.lane_u)
            self.p_source(c2)
        elif b_gates == "n":     # finger B over the NMOS only: from below the NMOS to its lane-L bar
            self.c.rect("GatPoly", xb - FINGER_L // 2, self.n_lo - ENDCAP, xb + FINGER_L // 2, self.lane_l)
            self.drain(c1, n=False, p=True, to_lane=self.lane_u)
            self.drain(c2, n=True, p=False, to_lane=self.lane_u)
        else:                    # finger B over the PMOS only: from its lane-L bar to above the PMOS
            self.c.rect("GatPoly", xb - FINGER_L // 2, self.lane_l, xb + FINGER_L // 2, self.p_hi + ENDCAP)
            self.drain(c1, n=True, p=False, to_lane=self.lane_u)
            self.drain(c2, n=False, p=True, to_lane=self.lane_u)
        self.gate_pad(c0, via=via_a)
        self.poly_bar(c0 - d * POLY_PAD_HALF, xa + d * FINGER_L // 2)
        self.gate_pad(c_b, via=via_b)
        self.poly_bar(xb - d * FINGER_L // 2, c_b + d * POLY_PAD_HALF)
        return c1, c2

    def connect_l(self, from_drain_x, to_pad_x):
        """Lane-L wire from a drain column to the next stage's gate pad."""
        self.lane_wire("L", from_drain_x - STRIP_HALF, to_pad_x + PAD_HALF_X)

    def connect_u_down(self, from_x, to_pad_x):
        """Lane-U wire from from_x to a pad column, then down into that pad."""
        self.lane_wire("U", from_x - STRIP_HALF, to_pad_x + STRIP_HALF)
        self.c.rect("Metal1", to_pad_x - STRIP_HALF, self.lane_l, to_pad_x + STRIP_HALF, self.lane_u + 80)


def next_stage_column(last_col):
    """First column of the next stage: its Activ 0.21 um (Act.b) clear of the previous stage."""
    return last_col + 2 * (CONT // 2 + CONT_ENC_ACT) + 210


def frame(c, width, nwell=True, vdd_tap=None, psd=None, thick_oxide=None):
    """Rails, rail taps, NWell, prBoundary of a slice `width` nm wide.
    vdd_tap / psd: (x1, x2) limits of the VDD tap and of the PMOS pSD bands (default: the whole
    width); a slice with a VDDH NWell keeps both off it (a tap there would tie VDD to VDDH).
    thick_oxide: (x1, x2) the slice's thick-oxide zone (data/slice.yaml thick_oxide): one ThickGateOx
    over both rows, the VDD tap cut TGO.b clear of it, the NWell raised off the HV NMOS within it."""
    half = FRAME["rail_half_width"]
    tap = FRAME["tap_activ_half"]
    for y in (0, H):
        c.rect("Metal1", 0, y - half, width, y + half)
        c.rect("Activ", 0, y - tap, width, y + tap)                 # substrate tie under VSS
        c.rect("pSD", -70, y - tap - 30, width + 70, y + tap + 30)   # as kit cells: past the edge
    c.rect("Metal1", 0, VDD_Y - half, width, VDD_Y + half)
    t1, t2 = vdd_tap or (0, width)
    taps = [(t1, t2)]
    if thick_oxide:
        z1, z2 = thick_oxide
        clear = THICK["tap_clear"]
        taps = [(a, b) for a, b in ((t1, min(t2, z1 - clear)), (max(t1, z2 + clear), t2)) if b > a]
    for a, b in taps:
        c.rect("Activ", a, VDD_Y - tap, b, VDD_Y + tap)             # NWell tie under VDD
    for y in (0, VDD_Y, H):
        x = 160
        while x + CONT <= width - 160:
            if y != VDD_Y or any(x >= a + 70 and x + CONT <= b - 70 for a, b in taps):
                c.rect("Cont", x, y - CONT // 2, x + CONT, y + CONT // 2)
            x += FRAME["tap_pitch"]
    if nwell:
        lo, hi = FRAME["nwell"]
        if thick_oxide:      # the band either side, raised within the zone
            c.rect("NWell", -240, lo, z1, hi)
            c.rect("NWell", z1, THICK["nwell"][0], z2, THICK["nwell"][1])
            c.rect("NWell", z2, lo, width + 240, hi)
        else:
            c.rect("NWell", -240, lo, width + 240, hi)   # NW.c/NW.e hold at a lone slice's edges
    if thick_oxide:
        c.rect("ThickGateOx", z1, THICK["tgo"][0], z2, THICK["tgo"][1])
    p1, p2 = psd or (0, width)
    for lo, hi in ((ROW["psd"][0], ROW["psd"][1]), (H - ROW["psd"][1], H - ROW["psd"][0])):
        c.rect("pSD", p1, lo, p2, hi)
    c.rect("prBoundary", 0, 0, width, H)
    c.label("Metal1.text", "VSS", width // 2, 0)
    c.label("Metal1.text", "VDD", width // 2, VDD_Y)
    for y in (0, H):
        c.rect("Metal1.pin", 0, y - half, width, y + half)
    c.rect("Metal1.pin", 0, VDD_Y - half, width, VDD_Y + half)


def cell_frame(c, spec, **kw):
    """The frame of a lab cell: its width and, for a shifter slice, its thick-oxide zone."""
    frame(c, spec["outline"]["width"], thick_oxide=spec["outline"].get("thick_oxide"), **kw)


def track(c, name, pin=True, label=None):
    """A full-height Metal2 track for signal `name` at its plan x; pin shape and label
    (the label is the cell's pin name where it differs from the track's)."""
    x = TRACKS[name]
    w = FRAME["m2_track_width"] // 2
    c.rect("Metal2", x - w, 0, x + w, H)
    if pin:
        c.rect("Metal2.pin", x - w, 0, x + w, H)
        c.label("Metal2.text", label or name, x, H // 2)


def pin_tracks(c, spec):
    """Every signal pin of a cell spec on its track, labelled with the pin's name."""
    for pin, (_, t) in spec["pins"].items():
        if t in TRACKS:          # rails (Metal1) and the VDDH strap (Metal3) are drawn elsewhere
            track(c, t, label=pin)


def column_tracks(c, spec):
    """A counter-column slice (cell.yaml `feedthrough:`, lab 7): the tracks of the column's signals it passes,
    full height without pins, and the column's VDD strap, a full-height Metal2 with a Via1 on the VDD rail,
    so that stacked slices join every signal and their VDD rails by abutment alone (docs/slice.md)."""
    if "feedthrough" not in spec:
        return
    for name in spec["feedthrough"]:
        track(c, name, pin=False)
    x = SLICE["column"]["vdd_strap"]
    w = FRAME["m2_track_width"] // 2
    c.rect("Metal2", x - w, 0, x + w, H)
    c.rect("Via1", x - VIA1 // 2, VDD_Y - VIA1 // 2, x + VIA1 // 2, VDD_Y + VIA1 // 2)


def write_gds(canvas, cell_name, path: Path):
    """Write the canvas as a flat GDS with one top cell, through gdsfactory."""
    import gdsfactory as gf
    from gdsfactory.gpdk import PDK as generic_pdk
    from .tech import LAYER
    generic_pdk.activate()   # layers are given as (layer, datatype) from our own map
    stale = gf.kcl.layout_cell(cell_name)     # a variant of this cell drawn earlier in this process
    if stale is not None:
        stale.delete()
    comp = gf.Component(cell_name)
    for layer, x1, y1, x2, y2 in canvas.rects:
        comp.add_polygon([(x1 / 1000, y1 / 1000), (x2 / 1000, y1 / 1000),
                          (x2 / 1000, y2 / 1000), (x1 / 1000, y2 / 1000)], layer=LAYER[layer])
    for layer, text, x, y in canvas.labels:
        comp.add_label(text, position=(x / 1000, y / 1000), layer=LAYER[layer])
    path.parent.mkdir(parents=True, exist_ok=True)
    comp.write_gds(str(path), with_metadata=False)
    return path


# -- free-form device islands (labs 5 and 6) ---------------------------------------------------
# The stages above share one device width per row and pads at the ends of a stack. The toggle and
# the carry-lookahead stage mix widths (2x and 3x minimum transistors beside 0.64/1.22 um ones) and
# need pads between fingers, above an empty PMOS band or on Metal2 jumpers across the rows, so these
# functions draw one piece at a time in row-local coordinates (lower-row orientation, as Row does).
LANE_T = 3300           # centre of a Metal1 channel above the PMOS contacts, under the VDD rail
LANE_T_HALF = 80        # 0.16 um wide: 0.185 um above the contacts' strips, 0.18 um under the rail
LANE_T_VIA = 3235       # a Via1 on lane T: its 0.29 um Metal1 pad reaches the channel's top
# A lane-T wire longer than 1 um runs beside the 0.44 um rail: 0.22 um from it (M1.e), so it sits lower,
# over PMOS columns whose contacts stop below LONG_T_CONT_TOP (two rows of a 1.22 um PMOS).
LONG_T = (3160, 3340)
LONG_T_CONT_TOP = 2930
VIA2 = 190
M2_PAD = 190            # half side of a Metal2 landing pad: 0.38 x 0.38 um meets M2.d (0.144 um2)
SLOT_PAD = 215          # a pad touching a finger from the side: pad centre to finger centre


def n_contacts(wn):
    """Contact rows (bottom edges) of an NMOS of width wn, as Row does for its own width."""
    n_hi = ROW["nmos_bottom"] + wn
    top = min(n_hi - CONT_ENC_ACT, ROW["lane_l"] - PAD_HALF - 180 - M1_END)
    return contacts_in(ROW["nmos_bottom"] + CONT_ENC_ACT, top)


def p_contacts(wp, top=None):
    """PMOS contact rows; `top` caps the highest contact's top edge (a column under a long lane-T wire)."""
    p_lo = ROW["pmos_top"] - wp
    bot = max(p_lo + CONT_ENC_ACT, ROW["lane_u"] + 80 + 180 + M1_END)
    return contacts_in(bot, min(ROW["pmos_top"] - CONT_ENC_ACT, top or ROW["pmos_top"]))


class Piece:
    """Devices and wiring of one row, drawn piece by piece (row-local, lower-row orientation).
    Side 'n' is the NMOS band, 'p' the PMOS band; widths are per call (nm)."""

    def __init__(self):
        self.c = Canvas()

    def activ(self, side, x1, x2, w, cols=None):
        """Activ of a device run between column centres x1 and x2, width w. A device narrower than a
        contact with its enclosure (0.30 um) gets a dog bone: 0.30 um of Activ around each contact column
        (`cols`, default x1 and x2), the channels between them w wide."""
        e = CONT // 2 + CONT_ENC_ACT
        def band(width):
            if side == "n":
                return ROW["nmos_bottom"], ROW["nmos_bottom"] + width
            return ROW["pmos_top"] - width, ROW["pmos_top"]
        y1, y2 = band(w)
        self.c.rect("Activ", min(x1, x2) - e, y1, max(x1, x2) + e, y2)
        if w < 2 * e:
            y1, y2 = band(2 * e)
            for x in cols or (x1, x2):
                self.c.rect("Activ", x - e, y1, x + e, y2)

    def contacts(self, side, x, w, p_top=None):
        """A contact column; returns the (bottom, top) of its Metal1 cover."""
        w = max(w, 2 * (CONT // 2 + CONT_ENC_ACT))        # a narrow device's dog bone
        ys = n_contacts(w) if side == "n" else p_contacts(w, p_top)
        assert ys, f"{side} device {w} nm too narrow for a contact"
        for y in ys:
            self.c.rect("Cont", x - CONT // 2, y, x + CONT // 2, y + CONT)
        return ys[0] - M1_END, ys[-1] + CONT + M1_END

    def column(self, x, n=None, p=None, to=None, wn=640, wp=1220, p_top=None):
        """Contacts on the NMOS (n=True) and/or PMOS (p=True) at x and one Metal1 strip over them,
        stretched to `to`: 'vss'/'vdd' (the rail), 'L'/'U'/'T' (a lane), 'np' (joins both sides and
        crosses both lanes), or a y (nm). Returns the strip's (bottom, top)."""
        ys = []
        if n:
            ys += list(self.contacts("n", x, wn))
        if p:
            ys += list(self.contacts("p", x, wp, p_top))
        lo, hi = min(ys), max(ys)
        if to == "vss":
            lo = 0
        elif to == "vdd":
            hi = VDD_Y
        elif to == "L":
            lo, hi = min(lo, ROW["lane_l"] - 80), max(hi, ROW["lane_l"] + 80)
        elif to == "U":
            lo, hi = min(lo, ROW["lane_u"] - 80), max(hi, ROW["lane_u"] + 80)
        elif to == "T":
            hi = max(hi, LANE_T + LANE_T_HALF)
        elif isinstance(to, int):
            lo, hi = min(lo, to - 80), max(hi, to + 80)
        self.c.rect("Metal1", x - STRIP_HALF, lo, x + STRIP_HALF, hi)
        return lo, hi

    def finger(self, x, on, wn=640, wp=1220, lo=None, hi=None):
        """Gate poly at x over the NMOS ('n'), the PMOS ('p') or both ('np'). A one-sided finger stops
        at lane L (where its bar or pad is) unless lo/hi stretch it (pads above or below a band)."""
        n_lo, p_hi = ROW["nmos_bottom"], ROW["pmos_top"]
        y1 = n_lo - ENDCAP if "n" in on else ROW["lane_l"]
        y2 = p_hi + ENDCAP if "p" in on else ROW["lane_l"] + POLY_PAD_HALF
        if on == "n":
            y2 = max(y2, n_lo + wn + ENDCAP)
        if on == "p":
            y1 = min(y1, p_hi - wp - ENDCAP)
        y1 = min(y1, lo) if lo is not None else y1
        y2 = max(y2, hi) if hi is not None else y2
        self.c.rect("GatPoly", x - FINGER_L // 2, y1, x + FINGER_L // 2, y2)

    def pad(self, x, y=None, via=False, m1_half_x=PAD_HALF_X):
        """Poly pad with its contact and Metal1 cover at (x, y) (default lane L); optional Via1."""
        y = ROW["lane_l"] if y is None else y
        self.c.rect("GatPoly", x - POLY_PAD_HALF, y - POLY_PAD_HALF, x + POLY_PAD_HALF, y + POLY_PAD_HALF)
        self.c.rect("Cont", x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2)
        self.c.rect("Metal1", x - m1_half_x, y - PAD_HALF, x + m1_half_x, y + PAD_HALF)
        if via:
            self.via1(x, y)

    def rails(self, x, wn=640, wp=1220):
        """A source column to both rails: NMOS to VSS, PMOS to VDD."""
        self.column(x, n=True, to="vss", wn=wn)
        self.column(x, p=True, to="vdd", wp=wp)

    def gate(self, finger_x, pad_x, y=None):
        """A finger's pad at pad_x (lane L unless y) and the poly bar from it to the finger."""
        self.pad(pad_x, y)
        self.bar(finger_x, pad_x, y)

    def bar(self, x1, x2, y=None):
        y = ROW["lane_l"] if y is None else y
        self.c.rect("GatPoly", min(x1, x2), y - POLY_PAD_HALF, max(x1, x2), y + POLY_PAD_HALF)

    def wire(self, x1, x2, y, half=80):
        self.c.rect("Metal1", min(x1, x2), y - half, max(x1, x2), y + half)

    def vwire(self, x, y1, y2, half=STRIP_HALF):
        self.c.rect("Metal1", x - half, min(y1, y2), x + half, max(y1, y2))

    def via1(self, x, y):
        """Via1 with its Metal1 pad (0.32 x 0.29) and a Metal2 landing pad."""
        self.c.rect("Via1", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)
        self.c.rect("Metal1", x - PAD_HALF_X, y - PAD_HALF, x + PAD_HALF_X, y + PAD_HALF)
        self.c.rect("Metal2", x - 100, y - M2_PAD, x + 100, y + M2_PAD)

    def t_via(self, x):
        """Via1 on lane T: its Metal1 pad fills the channel's height (0.18 um from the rail)."""
        y = LANE_T_VIA
        self.c.rect("Via1", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)
        self.c.rect("Metal1", x - PAD_HALF_X, y - 145, x + PAD_HALF_X, y + 145)
        self.c.rect("Metal2", x - 100, y - M2_PAD, x + 100, y + M2_PAD)
        return y


def m2_jumper(c, x, y1, y2):
    """A Metal2 wire at x from y1 to y2 (absolute): a connection across rows at a no-track x."""
    c.rect("Metal2", x - 100, min(y1, y2) - M2_PAD, x + 100, max(y1, y2) + M2_PAD)


def m2_stack(c, x, y1, y2, via1=True, via2=True):
    """A Metal2 stub at x (absolute coordinates) from a Via1 at y1 (with its Metal1 pad, onto Metal1
    below) to a Via2 at y2 (up to Metal3). A stub shorter than 0.72 um is widened instead of
    lengthened to meet M2.d (0.144 um2), so it stays clear of stubs above and below it."""
    lo, hi = min(y1, y2) - 145, max(y1, y2) + 145
    half = 100
    if (hi - lo) * 2 * half < 144_000:
        half = -(-144_000 // (hi - lo) // 20) * 10
    c.rect("Metal2", x - half, lo, x + half, hi)
    if via1:
        c.rect("Via1", x - VIA1 // 2, y1 - VIA1 // 2, x + VIA1 // 2, y1 + VIA1 // 2)
        c.rect("Metal1", x - PAD_HALF_X, y1 - PAD_HALF, x + PAD_HALF_X, y1 + PAD_HALF)
    if via2:
        c.rect("Via2", x - VIA2 // 2, y2 - VIA2 // 2, x + VIA2 // 2, y2 + VIA2 // 2)


def m3_line(c, x1, x2, y):
    """A Metal3 bridge at y from x1 to x2 (absolute), covering the Via2 at each end."""
    c.rect("Metal3", min(x1, x2) - 145, y - 100, max(x1, x2) + 145, y + 100)


def track_via2(c, x, y):
    """Via2 from a full-height Metal2 track at x onto a Metal3 bridge at y."""
    c.rect("Via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
