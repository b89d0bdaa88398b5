# A student's fs_ls_down2 drawn as the lab hands it out: the starter layout (rails, taps, tracks and the
# thick-oxide zone) opened in KLayout, the kit's SG13_dev PCells placed in it (nmosHV/pmosHV for the
# 3.3 V inverters, nmos/pmos for the 1.2 V ones), wired by hand. Written for the test suite; it shares
# no code with generator.py.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
#       -rd starter=fs_ls_down2_starter.gds -rd out=student.gds -r student_pcells.py
#
# Plan (nm; bit 0 in the lower row, bit 1 the same mirrored about the VDD rail at 3780, its 1.2 V
# inverter one track to the right): the HV inverter's Activ 1380-3340 (the zone's TGO is 0.62 um
# around it), NMOS from y 950, PMOS 2530-3160; columns 1530 (sources), 2360 (drain), 3190 (sources).
# The input pad sits in the mid gap under the track; the drain goes right on a Metal1 wire at
# 1430-1625 (0.18 over the PCells' source strips) to the 1.2 V inverter's pad.
import pya

ly = pya.Layout()
ly.read(starter)   # noqa: F821  (starter and out come from klayout -rd)
ly.technology_name = "sg13g2"
top = ly.top_cell()
L = {n: ly.layer(*v) for n, v in {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0)}.items()}


def put(name, params, x, y, up):
    """A PCell with its Activ's lower-left corner at (x, y) in lower-row terms (mirrored if up)."""
    cell = ly.create_cell(name, "SG13_dev", params)
    t = pya.Trans(pya.Trans.M0, x, 7560 - y) if up else pya.Trans(x, y)
    top.insert(pya.CellInstArray(cell.cell_index(), t))


def rect(layer, x1, y1, x2, y2, up):
    if up:
        y1, y2 = 7560 - y2, 7560 - y1
    top.shapes(L[layer]).insert(pya.Box(x1, y1, x2, y2))


def pad(x, y, up, via):
    """Poly pad, contact and a 0.32 x 0.29 Metal1 pad at (x, y); Via1 up to the track above it."""
    rect("GatPoly", x - 150, y - 150, x + 150, y + 150, up)
    rect("Cont", x - 80, y - 80, x + 80, y + 80, up)
    rect("Metal1", x - 160, y - 145, x + 160, y + 145, up)
    if via:
        rect("Via1", x - 95, y - 95, x + 95, y + 95, up)


def bit(a_x, lv, y_x, up):
    put("nmosHV", {"w": "0.6u", "l": "0.45u", "ng": "2"}, 1380, 950, up)
    put("pmosHV", {"w": "1.26u", "l": "0.45u", "ng": "2"}, 1380, 2530, up)
    for g in (1720, 2550):                        # each HV finger from the NMOS to the PMOS
        rect("GatPoly", g, 1400, g + 450, 2380, up)
    pad(a_x, 1950, up, via=True)                  # A: from its track into the mid gap
    rect("GatPoly", min(a_x - 150, 1720), 1800, 3000, 2100, up)
    for s in (1530, 3190):                        # HV sources to VSS and VDD
        rect("Metal1", s - 80, 0, s + 80, 1250, up)
        rect("Metal1", s - 80, 2530, s + 80, 3780, up)
    rect("Metal1", 2280, 950, 2440, 3160, up)     # the HV drain, NMOS to PMOS
    # 1.2 V inverter: Activ from lv (nmos 0.64, pmos 1.22); columns lv+150 (source), lv+660 (drain)
    put("nmos", {"w": "0.64u", "l": "0.13u", "ng": "1"}, lv, 480, up)
    put("pmos", {"w": "1.22u", "l": "0.13u", "ng": "1"}, lv, 2060, up)
    rect("GatPoly", lv + 340, 1290, lv + 470, 1890, up)
    pad(lv + 150, 1530, up, via=False)            # its gate pad over the source column, in the gap
    rect("GatPoly", lv + 150, 1380, lv + 470, 1680, up)
    rect("Metal1", 2280, 1430, lv + 310, 1625, up)      # the HV drain to it
    rect("Metal1", lv + 70, 0, lv + 230, 1120, up)
    rect("Metal1", lv + 70, 2060, lv + 230, 3780, up)
    rect("Metal1", lv + 580, 480, lv + 740, 3280, up)   # Y: drain NMOS to PMOS, then to its track
    rect("Metal1", lv + 580, 1385, y_x + 160, 1675, up)
    rect("Via1", y_x - 95, 1435, y_x + 95, 1625, up)


bit(1440, 4600, 5760, up=False)
bit(1920, 5080, 6240, up=True)
ly.write(out)      # noqa: F821
