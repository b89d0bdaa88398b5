# A student's fs_c2mos_n drawn the way the lab hands it out: the kit's SG13_dev nmos/pmos PCells
# placed in KLayout, wired by hand on the slice frame of docs/slice.md, saved with KLayout's default
# options (PCell variants keep the names KLayout gives them: nmos, nmos$1, pmos, pmos$1, and a
# $$$CONTEXT_INFO$$$ cell). Written for the test suite; it shares no code with generator.py.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=student.gds -r student_pcells.py
#
# Plan (lower row, nm): NMOS stack MN1 (CLK, gate on the CLK track) and MN0 (D, gate on the D track)
# joined by x; MP0 (D) at the left; the output inverter (2 fingers each) at the right. D reaches MP0's
# gate on a poly bar across the mid gap; dn runs on Metal1 over the PMOS level to the inverter's gate pad.
import pya

W, H = 7200, 7560
CLK_X, D_X, Y_X = 2400, 4320, 6720        # Metal2 tracks (data/slice.yaml)

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("fs_c2mos_n")
L = {name: ly.layer(*num) for name, num in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.text": (8, 25),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "pSD": (14, 0), "Via1": (19, 0),
    "NWell": (31, 0), "prBoundary": (189, 4)}.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.Box(x1, y1, x2, y2))


def device(kind, w, ng, x, y):
    """One SG13_dev PCell, its Activ's lower-left corner at (x, y)."""
    cell = ly.create_cell(kind, "SG13_dev", {"w": w, "l": "0.13u", "ng": str(ng)})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))


def gate_pad(x, y, via):
    """Poly pad 0.30 x 0.30 centred at (x, y) with its contact and a Metal1 pad (and a Via1 onto a track)."""
    box("GatPoly", x - 150, y - 150, x + 150, y + 150)
    box("Cont", x - 80, y - 80, x + 80, y + 80)
    box("Metal1", x - 160, y - 145, x + 160, y + 145)
    if via:
        box("Via1", x - 95, y - 95, x + 95, y + 95)


# -- frame: rails with taps, NWell band, tracks, boundary ---------------------------------------
box("prBoundary", 0, 0, W, H)
for y in (0, 3780, H):
    box("Metal1", 0, y - 220, W, y + 220)
    box("Activ", 0, y - 150, W, y + 150)
    for x in range(160, W, 480):
        box("Cont", x, y - 80, x + 160, y + 80)
    if y != 3780:                                  # substrate ties; the VDD tie is N+ in the NWell
        box("pSD", -70, y - 180, W + 70, y + 180)
box("NWell", -240, 1750, W + 240, 5810)
for name, x in (("CLK", CLK_X), ("D", D_X), ("Y", Y_X)):
    box("Metal2", x - 100, 0, x + 100, H)
    box("Metal2.pin", x - 100, 0, x + 100, H)
    top.shapes(L["Metal2.text"]).insert(pya.Text(name, pya.Trans(x, 6000)))
top.shapes(L["Metal1.text"]).insert(pya.Text("VDD", pya.Trans(3600, 3780)))
top.shapes(L["Metal1.text"]).insert(pya.Text("VSS", pya.Trans(3600, 0)))

# -- devices (PCell origin: Activ lower left; columns at +70 and +580 (+1090); gates at +340 (+850)) --
device("nmos", "0.64u", 1, CLK_X - 405, 480)      # MN1: dn | CLK | x
device("nmos", "0.64u", 1, D_X - 405, 480)        # MN0: x | D | VSS
device("pmos", "1.22u", 1, 1120, 2060)            # MP0: VDD | D | dn
device("nmos", "1.28u", 2, 5100, 480)             # MN2: VSS | dn | Y | dn | VSS
device("pmos", "2.44u", 2, 5100, 2060)            # MP1: VDD | dn | Y | dn | VDD

# -- gates ----------------------------------------------------------------------------------------
gate_pad(CLK_X, 1480, via=True)                   # CLK: MN1's gate up to its pad under the CLK track
box("GatPoly", CLK_X - 65, 1280, CLK_X + 65, 1340)
gate_pad(D_X, 1480, via=True)                     # D: MN0's gate, and on to MP0's gate by a poly bar
box("GatPoly", D_X - 65, 1280, D_X + 65, 1340)
box("GatPoly", D_X - 65, 1620, D_X + 65, 1990)
box("GatPoly", 1460, 1860, D_X + 65, 1990)
gate_pad(4800, 1870, via=False)                   # dn: the inverter's gate pad left of its PMOS
box("GatPoly", 4950, 1720, 6080, 1850)            # joins both fingers
for gx in (5440, 5950):                           # each finger runs from the NMOS to the PMOS
    box("GatPoly", gx, 1280, gx + 130, 1900)

# -- Metal1 -----------------------------------------------------------------------------------------
box("Metal1", 2575, 480, 4145, 640)               # x: MN1's right column to MN0's left column
box("Metal1", 4495, 0, 4655, 1120)                # MN0 source to VSS
box("Metal1", 1700, 960, 2225, 1120)              # dn: MN1's left column ...
box("Metal1", 1700, 960, 1860, 2660)              # ... up to MP0's drain column
box("Metal1", 1700, 2500, 4880, 2660)             # ... along the PMOS level
box("Metal1", 4720, 1870, 4880, 2660)             # ... down to the inverter's gate pad
box("Metal1", 1190, 2060, 1350, 3780)             # MP0 source to VDD
for sx in (5170, 6190):                           # inverter sources to the rails
    box("Metal1", sx, 0, sx + 160, 1120)
    box("Metal1", sx, 2060, sx + 160, 3780)
box("Metal1", 5680, 480, 5840, 3280)              # Y: both drains ...
box("Metal1", 5680, 1300, Y_X + 160, 1590)        # ... to the Y track
box("Via1", Y_X - 95, 1350, Y_X + 95, 1540)

ly.write(out)      # noqa: F821  (out comes from klayout -rd out=...)
