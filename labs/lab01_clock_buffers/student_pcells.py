# A student's fs_clkbuf_pair drawn as the lab hands it out: the starter layout opened in KLayout, the
# kit's SG13_dev nmos/pmos PCells placed in both rows (one PCell of ng fingers per device) and wired by
# hand. Written for the test suite; it shares no code with generator.py.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
#       -rd starter=fs_clkbuf_pair_starter.gds -rd out=student.gds -r student_pcells.py
#
# Plan (nm, lower-row terms; the upper row is mirrored about the VDD rail at 3780). Each stage: nmos
# from y 480 under pmos from 2060, columns every 510 from x0 + 150 (sources even, drains odd). In the
# gap between the PCells' Metal1 (NMOS strips end at 1120, PMOS start at 2060): the input pad over the
# first (source) column at 1300-1590, the wire from the previous stage at 1300-1460, the drains
# joined at 1690-1850. Lower row: NAND2 (B7 next to VSS, CLK next to the output; CLK's pad high in the
# gap at 1640-1850 so that g0 passes under it), then inverters of 1, 1, 2, 4, 8 fingers to CLKB.
# Upper row: inverters of 1, 2, 4, 8 fingers from CLK to CLKSTA.
import pya

ly = pya.Layout()
ly.read(starter)   # noqa: F821  (starter and out come from klayout -rd)
ly.technology_name = "sg13g2"
top = ly.top_cell()
LY = {n: ly.layer(*v) for n, v in {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0)}.items()}
B7_X, CLK_X, CLKB_X, CLKSTA_X = 480, 2400, 12960, 12000


def r(layer, x1, y1, x2, y2, up):
    if up:
        y1, y2 = 7560 - y2, 7560 - y1
    top.shapes(LY[layer]).insert(pya.Box(x1, y1, x2, y2))


def pcell(kind, w_finger, ng, x, y, up):
    w = f"{w_finger * ng / 1000:g}u"
    cell = ly.create_cell(kind, "SG13_dev", {"w": w, "l": "0.13u", "ng": str(ng)})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Trans.M0, x, 7560 - y) if up else pya.Trans(x, y)))


def via(x, y, up):
    r("Via1", x - 95, y - 95, x + 95, y + 95, up)


def inverter(x0, ng, up, via_in=False):
    """ng-finger inverter with its Activ from x0; returns the last drain column's x."""
    pcell("nmos", 640, ng, x0, 480, up)
    pcell("pmos", 1220, ng, x0, 2060, up)
    cols = [x0 + 150 + 510 * i for i in range(ng + 1)]
    for i, x in enumerate(cols):
        if i % 2 == 0:
            r("Metal1", x - 80, 0, x + 80, 1120, up)
            r("Metal1", x - 80, 2060, x + 80, 3780, up)
        else:
            r("Metal1", x - 80, 480, x + 80, 3280, up)
    for x in cols[:-1]:
        r("GatPoly", x + 190, 1290, x + 320, 1890, up)
    c0 = cols[0]
    r("GatPoly", c0 - 150, 1295, cols[-2] + 320, 1595, up)
    r("Cont", c0 - 80, 1365, c0 + 80, 1525, up)
    r("Metal1", c0 - 160, 1300, c0 + 160, 1590, up)
    if via_in:
        via(c0, 1445, up)
    if ng > 1:
        r("Metal1", cols[1] - 80, 1690, cols[-2] + 80, 1850, up)
    return cols[1::2][-1]


def chain(drain, x0, ngs, up):
    """Inverters from x0 on, each 0.21 um (Act.b) after the last; the previous output into each pad."""
    for ng in ngs:
        r("Metal1", drain - 80, 1300, x0 + 150, 1460, up)
        drain = inverter(x0, ng, up)
        x0 += 300 + 510 * ng + 210
    return drain


def out_via(drain, x, up):
    r("Metal1", drain - 80, 1300, x + 160, 1510, up)
    r("Via1", x - 95, 1310, x + 95, 1500, up)


# -- lower row: NAND2(B7, CLK) -> g0, then 1, 1, 2, 4, 8 fingers -> CLKB --------------------------------
pcell("nmos", 640, 2, 330, 480, False)            # VSS | B7 | nstk | CLK | g0
pcell("pmos", 1220, 2, 330, 2060, False)          # VDD | B7 | g0 | CLK | VDD
for g in (670, 1180):
    r("GatPoly", g, 1290, g + 130, 1890, False)
r("GatPoly", B7_X - 150, 1295, 800, 1595, False)   # B7 pad on the VSS column
r("Cont", B7_X - 80, 1365, B7_X + 80, 1525, False)
r("Metal1", B7_X - 160, 1300, B7_X + 160, 1590, False)
via(B7_X, 1445, False)
r("GatPoly", 1180, 1595, CLK_X + 150, 1895, False)  # CLK pad high in the gap
r("Cont", CLK_X - 80, 1665, CLK_X + 80, 1825, False)
r("Metal1", CLK_X - 215, 1640, CLK_X + 215, 1850, False)
via(CLK_X, 1745, False)
r("Metal1", 400, 0, 560, 1120, False)
for x in (480, 1500):
    r("Metal1", x - 80, 2060, x + 80, 3780, False)
r("Metal1", 1420, 1120, 1580, 1460, False)         # g0: NMOS output column, lane, PMOS middle column
r("Metal1", 910, 1300, 1580, 1460, False)
r("Metal1", 910, 1300, 1070, 2060, False)
out_via(chain(1500, 2805, [1, 1, 2, 4, 8], False), CLKB_X, False)

# -- upper row: CLK -> 1, 2, 4, 8 fingers -> CLKSTA -------------------------------------------------
first = inverter(CLK_X - 150, 1, True, via_in=True)
out_via(chain(first, 3270, [2, 4, 8], True), CLKSTA_X, True)
ly.write(out)      # noqa: F821
