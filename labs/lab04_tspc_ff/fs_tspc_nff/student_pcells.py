# A student's fs_tspc_nff drawn as the lab hands it out: the starter layout opened in KLayout, the kit's
# SG13_dev nmos/pmos PCells placed in both rows and wired by hand. Written for the test suite; it shares
# no code with generator.py.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
#       -rd starter=fs_tspc_nff_starter.gds -rd out=student.gds -r student_pcells.py
#
# Plan (nm, lower-row terms; the upper row is mirrored about the VDD rail at 3780):
#   lower row  PN at x 2250: 2-finger nmos (VSS | CLK | x | D | pno) under a 1-finger pmos (VDD | CLK |
#              pno); FL(P) at x 5550: 2-finger nmos (QN | pno | z2 | sno | VSS) and pmos (QN | CLK | z1 |
#              sno | VDD), the first finger split. CLK reaches the FL's PMOS half on a poly bar above
#              the PMOS (3350-3510); QN leaves on Metal1 at 1660-1870 to the Y track.
#   upper row  SN at x 2670: 2-finger nmos 0.80 (sno | CLK | y1 | pno | VSS) and a 0.74 pmos (sno | pno |
#              VDD) under its second finger. pno comes up on a Metal2 jumper at x 4800, sno goes down to
#              the FL on one at x 7230 (no track is at either x).
import pya

ly = pya.Layout()
ly.read(starter)   # noqa: F821  (starter and out come from klayout -rd)
ly.technology_name = "sg13g2"
top = ly.top_cell()
layers = {n: ly.layer(*v) for n, v in {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
                                       "Metal2": (10, 0)}.items()}
CLK_X, D_X, Y_X, PNO_J, SNO_J = 2400, 4320, 6720, 4800, 7230


def shape(layer, x1, y1, x2, y2, up=False):
    if up:
        y1, y2 = 7560 - y2, 7560 - y1
    top.shapes(layers[layer]).insert(pya.Box(x1, y1, x2, y2))


def mos(kind, w, ng, x, y, up=False):
    cell = ly.create_cell(kind, "SG13_dev", {"w": w, "l": "0.13u", "ng": str(ng)})
    t = pya.Trans(pya.Trans.M0, x, 7560 - y) if up else pya.Trans(x, y)
    top.insert(pya.CellInstArray(cell.cell_index(), t))


def poly_pad(x, y, up=False, via=False):
    shape("GatPoly", x - 150, y - 150, x + 150, y + 150, up)
    shape("Cont", x - 80, y - 80, x + 80, y + 80, up)
    shape("Metal1", x - 160, y - 145, x + 160, y + 145, up)
    if via:
        shape("Via1", x - 95, y - 95, x + 95, y + 95, up)


# -- lower row: PN ----------------------------------------------------------------------------------
mos("nmos", "1.28u", 2, 2250, 480)
mos("pmos", "1.22u", 1, 2250, 2060)
shape("GatPoly", 2590, 1290, 2720, 1890)          # CLK finger, NMOS to PMOS
poly_pad(CLK_X, 1445, via=True)
shape("GatPoly", CLK_X, 1295, 2720, 1595)
poly_pad(D_X, 1445, via=True)
shape("GatPoly", 3100, 1295, D_X, 1595)           # D: the NMOS-only second finger
shape("Metal1", 2320, 0, 2480, 1120)
shape("Metal1", 2320, 2060, 2480, 3780)
shape("Metal1", 3340, 1120, 3500, 2690)           # pno: NMOS end column up ...
shape("Metal1", 2830, 2480, 5330, 2690)           # ... the PMOS drain, across to the FL's pad ...
shape("Via1", PNO_J - 95, 2490, PNO_J + 95, 2680)  # ... and up the jumper
shape("Metal1", 5170, 1445, 5330, 2690)
poly_pad(5250, 1445)                              # pno's pad for the FL's NMOS half

# -- lower row: FL(P) --------------------------------------------------------------------------------
mos("nmos", "1.28u", 2, 5550, 480)
mos("pmos", "2.44u", 2, 5550, 2060)
shape("GatPoly", 5250, 1295, 6020, 1595)          # split finger, NMOS half: pno
shape("GatPoly", 2590, 3350, 6020, 3510)          # split finger, PMOS half: CLK over the PMOS tops
shape("GatPoly", 6400, 1290, 6530, 1890)          # sno finger, NMOS to PMOS
shape("GatPoly", 6400, 1295, SNO_J + 150, 1595)
poly_pad(SNO_J, 1445, via=True)
shape("Metal1", 6640, 0, 6800, 1120)
shape("Metal1", 6640, 2060, 6800, 3780)
shape("Metal1", 5620, 480, 5780, 3280)            # QN: both drains, then to the Y track
shape("Metal1", 5620, 1660, Y_X + 160, 1870)
shape("Via1", Y_X - 95, 1670, Y_X + 95, 1860)

# -- upper row: SN -----------------------------------------------------------------------------------
mos("nmos", "0.8u", 2, 2670, 480, up=True)
mos("pmos", "0.74u", 1, 3180, 2540, up=True)
shape("GatPoly", 3520, 1060, 3650, 2360, up=True)  # pno finger, NMOS to PMOS
shape("GatPoly", 3520, 1150, PNO_J, 1450, up=True)
poly_pad(PNO_J, 1300, up=True, via=True)
shape("GatPoly", 3010, 1000, 3140, 1450, up=True)  # CLK: the NMOS-only first finger ...
shape("GatPoly", CLK_X, 1150, 3140, 1450, up=True)  # ... to its pad
poly_pad(CLK_X, 1300, up=True, via=True)
shape("Metal1", 3210, 480, 3450, 880, up=True)   # y1: its 0.40 um strip widened (M1.d 0.09 um2)
shape("Metal1", 3760, 0, 3920, 880, up=True)
shape("Metal1", 3760, 2540, 3920, 3780, up=True)
shape("Metal1", 2740, 880, 2900, 1850, up=True)    # sno: NMOS end column up ...
shape("Metal1", 2740, 1640, SNO_J + 160, 1850, up=True)  # ... across to its jumper ...
shape("Metal1", 3250, 1640, 3410, 2540, up=True)   # ... and the PMOS drain
shape("Via1", SNO_J - 95, 1650, SNO_J + 95, 1840, up=True)

# -- Metal2 jumpers across the VDD rail ------------------------------------------------------------
shape("Metal2", PNO_J - 100, 2440, PNO_J + 100, 7560 - 1300 + 145)
shape("Metal2", SNO_J - 100, 1300, SNO_J + 100, 7560 - 1745 + 145)
ly.write(out)      # noqa: F821
