# A student's fs_toggle drawn as the lab hands it out: the starter layout opened in KLayout, the kit's
# SG13_dev nmos/pmos PCells placed in both rows and wired by hand. Written for the test suite; it shares
# no code with generator.py. Lab 7's student bit slice draws this same toggle (toggle() below).
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
#       -rd starter=fs_toggle_starter.gds -rd out=student.gds -r student_pcells.py
#
# Plan (nm, lower-row terms; the upper row is mirrored about the VDD rail at 3780). Columns every 510
# from X0 = ox + 600. Gate pads sit low in the mid gap (Metal1 1300-1540, 0.18 over the NMOS source
# strips); drains meet on a Metal1 lane at 1720-1880 (0.18 under the PMOS strips). Nets between groups
# go up on Metal2 at their pad's x to their own Metal3 lane, which runs on to the net's track.
#   lower row  SN (NMOS pno, CI, CLK in series under the PMOS pno), the dual inverter's 0.30 um pair,
#              SP (B finger for both devices, then the PMOS CLK finger), PN (NMOS CLK, CI, spon in
#              series under the PMOS CLK); the SP's and PN's CLK fingers share one pad.
#   upper row  output inverter (2 fingers) BN = !B, then preset PMOS and clear NMOS.
import pya

TOP = 7560
# net -> (Metal3 lane y, absolute): one lane each, 0.41 um apart
LANE = {"spon": 1105, "CI": 1515, "CLK": 1925, "pno": 2335, "spop": 2745, "B": 3155,
        "PRE_N": 5160, "BN": 5785, "CLR": 6295}
TRACKS = {"B": 9120, "BN": 10560, "PRE_N": 11040, "CI": 11520, "CLR": 12480, "CLK": 12960}


class Sheet:
    """Shapes in lower-row terms (mirrored about the VDD rail when up), x shifted by ox."""

    def __init__(self, ly, top, ox=0):
        self.ly, self.top, self.ox = ly, top, ox
        self.layer = {n: ly.layer(*v) for n, v in {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
                      "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0)}.items()}

    def rect(self, layer, x1, y1, x2, y2, up=False):
        if up:
            y1, y2 = TOP - y2, TOP - y1
        self.top.shapes(self.layer[layer]).insert(pya.Box(x1 + self.ox, y1, x2 + self.ox, y2))

    def mos(self, kind, w, ng, x, y, up=False):
        """A PCell of ng fingers of w um each, its first column at x, its Activ from y."""
        cell = self.ly.create_cell(kind, "SG13_dev", {"w": f"{w * ng:g}u", "l": "0.13u", "ng": str(ng)})
        x += self.ox - 150
        t = pya.Trans(pya.Trans.M0, x, TOP - y) if up else pya.Trans(x, y)
        self.top.insert(pya.CellInstArray(cell.cell_index(), t))

    def pad(self, x, y, up=False, via=True):
        """Poly pad with its contact and a 0.38 x 0.24 Metal1 pad centred at (x, y), Via1 on it."""
        self.rect("GatPoly", x - 150, y - 150, x + 150, y + 150, up)
        self.rect("Cont", x - 80, y - 80, x + 80, y + 80, up)
        self.rect("Metal1", x - 190, y - 120, x + 190, y + 120, up)
        if via:
            self.rect("Via1", x - 95, y - 95, x + 95, y + 95, up)

    def via1(self, x, y, up=False, across=False):
        """Via1 with a Metal1 landing (endcaps along y, or along x on a horizontal lane)."""
        ex, ey = (145, 105) if across else (105, 145)
        self.rect("Metal1", x - ex, y - ey, x + ex, y + ey, up)
        self.rect("Via1", x - 95, y - 95, x + 95, y + 95, up)

    def riser(self, x, y, lane_y, up=False):
        """Metal2 from a Via1 at (x, y) to a Via2 on the Metal3 lane at lane_y (absolute), >= 0.144 um2."""
        if up:
            y = TOP - y
        lo, hi = min(y, lane_y) - 145, max(y, lane_y) + 145
        if hi - lo < 720:
            hi = lo + 720
        self.rect("Metal2", x - 100, lo, x + 100, hi)
        self.rect("Via2", x - 95, lane_y - 95, x + 95, lane_y + 95)

    def lane(self, y, xs):
        """Metal3 lane at y (absolute) over the x of its risers and track."""
        self.rect("Metal3", min(xs) - 145, y - 100, max(xs) + 145, y + 100)


def toggle(ly, top, ox=0, tracks=TRACKS):
    """The toggle's devices from x = ox; every pin's lane ends on a Via2 at tracks[pin] (absolute x)."""
    s = Sheet(ly, top, ox)
    r = s.rect
    X = [600 + 510 * k for k in range(14)]
    H = 255                                           # column to the gate between two columns
    nets = {n: [] for n in LANE}                      # net -> (x, y, up) of its risers

    def rails(xs, up=False, nmos=True, pmos=True):
        for x in xs:
            if nmos:
                r("Metal1", x - 80, 0, x + 80, 480, up)
            if pmos:
                r("Metal1", x - 80, 3280, x + 80, 3780, up)

    def bridge(x, up=False):                          # one gate from the NMOS to the PMOS
        r("GatPoly", x - 65, 1120, x + 65, 2060, up)

    def low_pad(net, x, g1, g2, up=False):            # pad at x in the gap, poly bar over gates g1..g2
        r("GatPoly", min(x - 150, g1 - 65), 1270, max(x + 150, g2 + 65), 1570, up)
        s.pad(x, 1420, up)
        nets[net].append((x, 1420, up))

    def drain_lane(net, xs_n, xs_p, via_x, up=False):  # NMOS drains up, PMOS drains down, lane at 1720-1880
        for x in xs_n:
            r("Metal1", x - 80, 1000, x + 80, 1880, up)
        for x in xs_p:
            r("Metal1", x - 80, 1720, x + 80, 2200, up)
        xs = xs_n + xs_p
        r("Metal1", min(xs) - 80, 1720, max(xs) + 80, 1880, up)
        if via_x is not None:
            s.via1(via_x, 1775, up, across=True)
            nets[net].append((via_x, 1775, up))

    # -- lower row: SN (X0-X3) under MP3 (X0-X1) ----------------------------------------------------
    s.mos("nmos", 0.64, 3, X[0], 480)                 # VSS | pno | sn | CI | sn2 | CLK | B
    s.mos("pmos", 1.22, 1, X[0], 2060)                # VDD | pno | B
    rails([X[0]])
    bridge(X[0] + H)
    low_pad("pno", X[0], X[0] + H, X[0] + H)
    low_pad("CI", X[1] + H, X[1] + H, X[1] + H)
    low_pad("CLK", X[4], X[2] + H, X[2] + H)
    # the dual inverter: MN7 (B | spon | sn, 0.30) beside the SN's B, MP4 (B | spop | VDD, 0.30) above
    s.mos("nmos", 0.30, 1, X[4], 480)
    s.mos("pmos", 0.30, 1, X[4], 2980)
    rails([X[5]], nmos=False)
    r("Metal1", X[3] - 80, 480, X[4] + 80, 640)       # B: the SN's last column to MN7's
    drain_lane("B", [X[3]], [X[1], X[4]], X[3])
    r("Metal1", X[4] - 80, 2200, X[4] + 80, 2980)
    s.via1(X[1], 630)                                 # sn: the SN's inner node to MN7 on Metal2
    s.via1(X[5], 630)
    r("Metal1", X[5] - 250, 420, X[5] + 105, 780)     # MN7's 0.30 um strip is under M1.d's 0.09 um2
    r("Metal2", X[1] - 145, 530, X[5] + 145, 730)
    g = X[4] + H                                      # MN7's spon: bar over its sn column to a pad
    r("GatPoly", g - 65, 860, X[5] + 520, 990)
    r("GatPoly", X[5] + 220, 955, X[5] + 520, 1255)
    r("Cont", X[5] + 290, 1025, X[5] + 450, 1185)
    r("Metal1", X[5] + 210, 960, X[5] + 530, 1250)
    r("Via1", X[5] + 275, 1010, X[5] + 465, 1200)
    nets["spon"].append((X[5] + 370, 1105, False))
    r("GatPoly", g - 65, 2620, X[5] + 150, 2850)      # MP4's spop: bar to a pad under its VDD column
    s.pad(X[5], 2600)
    nets["spop"].append((X[5], 2600, False))

    # -- lower row: SP (X7-X9) -------------------------------------------------------------------
    s.mos("nmos", 0.64, 1, X[7], 480)                 # VSS | B | spon
    s.mos("pmos", 1.22, 2, X[7], 2060)                # VDD | B | spop | CLK | spon
    rails([X[7]])
    bridge(X[7] + H)
    low_pad("B", X[7], X[7] + H, X[7] + H)
    drain_lane("spon", [X[8]], [X[9]], X[8])
    s.via1(X[8], 2670)                                # spop, the PMOS inner node, to MP4's gate
    nets["spop"].append((X[8], 2670, False))

    # -- lower row: PN (X10-X13) under MP2 (X10-X11) -----------------------------------------------
    s.mos("nmos", 0.64, 3, X[10], 480)                # VSS | CLK | pn1 | CI | pn2 | spon | pno
    s.mos("pmos", 1.22, 1, X[10], 2060)               # VDD | CLK | pno
    rails([X[10]])
    bridge(X[10] + H)
    low_pad("CLK", X[9] + H, X[8] + H, X[10] + H)     # the SP's PMOS CLK finger and the PN's CLK
    r("GatPoly", X[8] + H - 65, 1270, X[8] + H + 65, 2060)
    low_pad("CI", X[11] + H, X[11] + H, X[11] + H)
    low_pad("spon", X[13] + 450, X[12] + H, X[12] + H)
    drain_lane("pno", [X[13]], [X[11]], X[13] - 225)   # the via's landing meets the strip

    # -- upper row: output inverter (X0-X2), preset PMOS and clear NMOS (X3-X4) ----------------------
    s.mos("nmos", 0.64, 2, X[0], 480, up=True)        # VSS | B | BN | B | VSS
    s.mos("pmos", 1.22, 2, X[0], 2060, up=True)       # VDD | B | BN | B | VDD
    rails([X[0], X[2]], up=True)
    for x in (X[0] + H, X[1] + H):
        bridge(x, up=True)
    low_pad("B", X[0], X[0] + H, X[1] + H, up=True)
    r("Metal1", X[1] - 80, 1000, X[1] + 80, 2200, up=True)   # BN: NMOS to PMOS
    s.via1(X[1], 1775, up=True)
    nets["BN"].append((X[1], 1775, True))
    s.mos("nmos", 0.45, 1, X[3], 480, up=True)        # VSS | CLR | B
    s.mos("pmos", 0.60, 1, X[3], 2680, up=True)       # VDD | PRE_N | B
    rails([X[3]], up=True)
    r("GatPoly", X[3] + H - 65, 1000, X[3] + H + 65, 1300, up=True)   # MN8's short gate up to its bar
    low_pad("CLR", X[3], X[3] + H, X[3] + H, up=True)
    r("GatPoly", X[3] - 150, 2170, X[3] + H + 65, 2520, up=True)
    s.pad(X[3], 2320, up=True)
    nets["PRE_N"].append((X[3], 2320, True))
    r("Metal1", X[4] - 80, 900, X[4] + 80, 2700, up=True)    # B: NMOS to PMOS
    s.via1(X[4], 3060, up=True)
    nets["B"].append((X[4], 3060, True))

    # -- Metal2 risers and Metal3 lanes -----------------------------------------------------------
    for net, points in nets.items():
        xs = [x + ox for x, _, _ in points]
        for x, y, up in points:
            s.riser(x, y, LANE[net], up)
        if net in tracks:
            xs.append(tracks[net])
            s.rect("Via2", tracks[net] - ox - 95, LANE[net] - 95, tracks[net] - ox + 95, LANE[net] + 95)
        s.lane(LANE[net], [x - ox for x in xs])


if __name__ == "__main__":
    layout = pya.Layout()
    layout.read(starter)   # noqa: F821  (starter and out come from klayout -rd)
    layout.technology_name = "sg13g2"
    toggle(layout, layout.top_cell())
    layout.write(out)      # noqa: F821
