# A student's fs_ls_down_en drawn as the lab hands it out: the starter layout (rails, taps, tracks and
# the thick-oxide zone) opened in KLayout, the kit's SG13_dev PCells placed in its lower row, wired by
# hand. Written for the test suite; it shares no code with generator.py.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
#       -rd starter=fs_ls_down_en_starter.gds -rd out=student.gds -r student_pcells.py
#
# Plan (nm): nmosHV/pmosHV inverter in the zone (Activ 1460-3420, NMOS from y 950, PMOS 2530-3160;
# columns 1610 and 3270 sources, 2440 the drain an), its input pad under the A track at 2880 in the mid
# gap; NOR2 as one 2-finger nmos (VSS | an | nn | ISO | VSS) and one 2-finger pmos (VDD | an | pstk |
# ISO | nn) at x 4460; the inverters (1 and 2 fingers) right of the ISO track. Metal1 in the gap:
# lane A 1305-1465 (nn), pads above the PCells' NMOS strips (they end at 1120), the ISO wire 1650-1940.
import pya

ly = pya.Layout()
ly.read(starter)   # noqa: F821  (starter and out come from klayout -rd)
ly.technology_name = "sg13g2"
top = ly.top_cell()
L = {n: ly.layer(*v) for n, v in {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0)}.items()}
ISO_X, Y_X, A_X = 7200, 10080, 2880


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.Box(x1, y1, x2, y2))


def place(name, w, l, ng, x, y):
    cell = ly.create_cell(name, "SG13_dev", {"w": w, "l": l, "ng": str(ng)})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))


def gate_contact(x, y, via=False):
    box("GatPoly", x - 150, y - 150, x + 150, y + 150)
    box("Cont", x - 80, y - 80, x + 80, y + 80)
    box("Metal1", x - 160, y - 145, x + 160, y + 145)
    if via:
        box("Via1", x - 95, y - 95, x + 95, y + 95)


def to_rails(*xs, n=True, p=True):
    """Source columns to VSS (NMOS) and VDD (PMOS)."""
    for x in xs:
        if n:
            box("Metal1", x - 80, 0, x + 80, 1120)
        if p:
            box("Metal1", x - 80, 2060, x + 80, 3780)


# -- thick-oxide inverter A -> an -----------------------------------------------------------------
place("nmosHV", "0.6u", "0.45u", 2, 1460, 950)
place("pmosHV", "1.26u", "0.45u", 2, 1460, 2530)
for g in (1800, 2630):
    box("GatPoly", g, 1400, g + 450, 2380)
gate_contact(A_X, 1950, via=True)
box("GatPoly", 1800, 1800, A_X + 150, 2100)
for s in (1610, 3270):
    box("Metal1", s - 80, 0, s + 80, 1250)
    box("Metal1", s - 80, 2530, s + 80, 3780)
box("Metal1", 2360, 950, 2520, 3160)              # an: HV drain, NMOS to PMOS
box("Metal1", 2360, 1430, 4770, 1625)             # an: to the NOR's first gate pad

# -- NOR2(an, ISO) -> nn ------------------------------------------------------------------------------
place("nmos", "1.28u", "0.13u", 2, 4460, 480)
place("pmos", "2.44u", "0.13u", 2, 4460, 2060)
for g in (4800, 5310):
    box("GatPoly", g, 1290, g + 130, 1890)
gate_contact(4610, 1530)                          # an's pad over the source column
box("GatPoly", 4610, 1380, 4930, 1680)
gate_contact(6100, 1795)                          # ISO's pad, Metal1 to the ISO track
box("GatPoly", 5310, 1645, 6100, 1945)
box("Metal1", 6100, 1650, ISO_X + 160, 1940)
box("Via1", ISO_X - 95, 1700, ISO_X + 95, 1890)
to_rails(4610)
to_rails(5630, p=False)
box("Metal1", 5040, 1120, 5200, 1465)             # nn: the NMOS middle column ...
box("Metal1", 5040, 1305, 7910, 1465)             # ... lane A to the first inverter ...
box("Metal1", 5550, 1305, 5710, 2060)             # ... and up to the PMOS series end

# -- inverters nn -> y1 -> Y (Activ 7600 and 8620) ------------------------------------------------------
place("nmos", "0.64u", "0.13u", 1, 7600, 480)
place("pmos", "1.22u", "0.13u", 1, 7600, 2060)
box("GatPoly", 7940, 1290, 8070, 1890)
gate_contact(7750, 1450)
box("GatPoly", 7750, 1300, 8070, 1600)
to_rails(7750)
box("Metal1", 8180, 480, 8340, 3280)              # y1
place("nmos", "1.28u", "0.13u", 2, 8620, 480)
place("pmos", "2.44u", "0.13u", 2, 8620, 2060)
for g in (8960, 9470):
    box("GatPoly", g, 1290, g + 130, 1890)
gate_contact(8770, 1530)
box("GatPoly", 8770, 1380, 9600, 1680)
box("Metal1", 8180, 1385, 8930, 1675)             # y1 to its pad
to_rails(8770, 9790)
box("Metal1", 9200, 480, 9360, 3280)              # Y: drain NMOS to PMOS, then to its track
box("Metal1", 9200, 1385, Y_X + 160, 1675)
box("Via1", Y_X - 95, 1435, Y_X + 95, 1625)
ly.write(out)      # noqa: F821
