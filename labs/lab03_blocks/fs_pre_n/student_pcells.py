# A student's fs_pre_n drawn as the lab hands it out: the starter layout opened in KLayout, the kit's
# SG13_dev nmos/pmos PCells placed in its lower row and wired by hand. Written for the test suite; it
# shares no code with generator.py.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
#       -rd starter=fs_pre_n_starter.gds -rd out=student.gds -r student_pcells.py
#
# Plan (nm): one 2-finger nmos at x 2250 (VSS | CLK | x | D | dn) under one 1-finger pmos (VDD | CLK |
# dn), so the CLK finger is shared; CLK's pad on the source column under the CLK track, D's on a poly
# bar under the D track; dn up to Metal1 at the PMOS level and across to the inverter's pad at
# (4800, 1870), left of the inverter (2 fingers each, x 5100); Y to its track in the gap.
import pya

ly = pya.Layout()
ly.read(starter)   # noqa: F821  (starter and out come from klayout -rd)
ly.technology_name = "sg13g2"
top = ly.top_cell()
lay = {n: ly.layer(*v) for n, v in {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0)}.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(lay[layer]).insert(pya.Box(x1, y1, x2, y2))


def device(kind, w, ng, x, y):
    cell = ly.create_cell(kind, "SG13_dev", {"w": w, "l": "0.13u", "ng": str(ng)})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))


def contact_pad(x, y, via=False):
    box("GatPoly", x - 150, y - 150, x + 150, y + 150)
    box("Cont", x - 80, y - 80, x + 80, y + 80)
    box("Metal1", x - 160, y - 145, x + 160, y + 145)
    if via:
        box("Via1", x - 95, y - 95, x + 95, y + 95)


device("nmos", "1.28u", 2, 2250, 480)
device("pmos", "1.22u", 1, 2250, 2060)
box("GatPoly", 2590, 1290, 2720, 1890)            # CLK: NMOS finger to PMOS finger
contact_pad(2400, 1445, via=True)
box("GatPoly", 2400, 1295, 2720, 1595)
contact_pad(4320, 1445, via=True)                 # D: the second NMOS finger to its track
box("GatPoly", 3100, 1295, 4320, 1595)
box("Metal1", 2320, 0, 2480, 1120)                # VSS
box("Metal1", 2320, 2060, 2480, 3780)             # VDD
box("Metal1", 3340, 1120, 3500, 2660)             # dn: NMOS end column up ...
box("Metal1", 2830, 2500, 4880, 2660)             # ... joined to the PMOS drain, across ...
box("Metal1", 4720, 1870, 4880, 2660)             # ... and down to the inverter's pad

device("nmos", "1.28u", 2, 5100, 480)             # inverter dn -> Y
device("pmos", "2.44u", 2, 5100, 2060)
for g in (5440, 5950):
    box("GatPoly", g, 1290, g + 130, 1890)
contact_pad(4800, 1870)
box("GatPoly", 4800, 1720, 6080, 1850)
for s in (5250, 6270):
    box("Metal1", s - 80, 0, s + 80, 1120)
    box("Metal1", s - 80, 2060, s + 80, 3780)
box("Metal1", 5680, 480, 5840, 3280)              # Y: drain NMOS to PMOS, then to its track
box("Metal1", 5680, 1385, 6880, 1675)
box("Via1", 6625, 1435, 6815, 1625)
ly.write(out)      # noqa: F821
