# A student's fs_ls_up drawn as the lab hands it out: the starter layout (rails, VSS taps, tracks, the
# VDDH strap) opened in KLayout, the kit's SG13_dev PCells placed in both rows (nmosHV/pmosHV for the
# 3.3 V latch and output inverter, nmos/pmos for the 1.2 V inverter), the wells, the VDD tap, the VDDH
# NWell tie and the wiring drawn by hand. Written for the test suite; it shares no code with generator.py.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
#       -rd starter=fs_ls_up_starter.gds -rd out=student.gds -r student_pcells.py
#
# Plan (nm, lower-row terms; the upper row is mirrored about the VDD rail at 3780):
#   lower row  MN1 (nmosHV 4 x 0.64, Activ 950-4570 from y 950; gates joined by a poly bar below the
#              Activ, A's contact on it under the A track), MP1 (pmosHV 0.30, Activ 3440 from y 2830:
#              its NWell 0.62 below it keeps NW.d1 from MN1) with X's drains joined at 1770-1980;
#              MNO (nmosHV 0.64, x 5170) and MPO (pmosHV 0.64, x 7540, y 2740-3380: its NWell 0.62 from
#              MNO sideways; it cannot sit above MNO: its Metal1 would come within 0.18 of the VDD rail).
#   upper row  MN2 (as MN1, A_b's contact on its bar at x 4900), MP2 (pmosHV 0.30, x 4300) with Z's
#              drains; the 1.2 V inverter at x 11400 in its own NWell 1.8 um (NW.b1) from the VDDH one.
#   X goes up to MP2's gate on a Metal2 jumper at x 4940, Z down to MP1's at 4080; Y to its track on
#   Metal2 at y 1170-1370; A reaches the 1.2 V inverter on Metal3 at y 5510-5810; PMOS sources and the
#   NWell tie (drawn by hand) reach the VDDH strap through Via1, Metal2, Via2. One ThickGateOx over
#   every thick-oxide device, one NWell over every HV PMOS.
import pya

ly = pya.Layout()
ly.read(starter)   # noqa: F821  (starter and out come from klayout -rd)
ly.technology_name = "sg13g2"
top = ly.top_cell()
NUM = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Via1": (19, 0),
       "Metal3": (30, 0), "Via2": (29, 0), "NWell": (31, 0), "ThickGateOx": (44, 0)}
A_X, Y_X, VDD_Y = 3360, 9600, 3780


def b(layer, x1, y1, x2, y2, up=False):
    if up:
        y1, y2 = 7560 - y2, 7560 - y1
    top.shapes(ly.layer(*NUM[layer])).insert(pya.Box(x1, y1, x2, y2))


def dev(name, w, l, ng, x, y, up=False):
    cell = ly.create_cell(name, "SG13_dev", {"w": w, "l": l, "ng": str(ng)})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Trans.M0, x, 7560 - y) if up else pya.Trans(x, y)))


def contact(x, y, up=False):
    """Poly pad 0.30 with its contact and a 0.32 x 0.29 Metal1 pad."""
    b("GatPoly", x - 150, y - 150, x + 150, y + 150, up)
    b("Cont", x - 80, y - 80, x + 80, y + 80, up)
    b("Metal1", x - 160, y - 145, x + 160, y + 145, up)


def via1(x, y, up=False):
    b("Via1", x - 95, y - 95, x + 95, y + 95, up)


def to_vddh(x, y_abs):
    """Via1 at (x, y_abs) on a source pad, Metal2 to the strap, Via2 under it."""
    b("Via1", x - 95, y_abs - 95, x + 95, y_abs + 95)
    b("Metal2", x - 100, min(y_abs, VDD_Y) - 145, x + 100, max(y_abs, VDD_Y) + 145)
    b("Via2", x - 95, VDD_Y - 95, x + 95, VDD_Y + 95)


def latch_half(up, gate_pad_x, drain_lane_to, p_x):
    """4-finger pull-down (sources 1100, 2760, 4420 to VSS; drains 1930, 3590 on a lane at 1770-1980),
    its fingers joined below the Activ with the gate's contact at gate_pad_x; the latch PMOS (0.30) at
    p_x, its drain (p_x + 150) on the lane; returns nothing."""
    dev("nmosHV", "2.56u", "0.45u", 4, 950, 950, up)
    b("GatPoly", 1290, 470, max(4230, gate_pad_x + 150), 770, up)
    b("Cont", gate_pad_x - 80, 540, gate_pad_x + 80, 700, up)
    b("Metal1", gate_pad_x - 160, 475, gate_pad_x + 160, 765, up)
    for s in (1100, 2760, 4420):
        b("Metal1", s - 80, 0, s + 80, 950, up)
    for d in (1930, 3590):
        b("Metal1", d - 80, 1590, d + 80, 1980, up)
    b("Metal1", 1850, 1770, drain_lane_to, 1980, up)
    dev("pmosHV", "0.3u", "0.45u", 1, p_x, 2830, up)
    b("Metal1", p_x + 70, 1770, p_x + 230, 2830, up)                  # drain up to the PMOS
    b("Metal1", p_x + 900, 2780, p_x + 1220, 3180, up)               # source pad (M1.d) for the via


# -- lower row: MN1/MP1 (X), the output inverter (Y) -----------------------------------------------------
latch_half(False, A_X, 8265, 3440)
via1(A_X, 620)                                          # A from its track onto MN1's gate bar
contact(4080, 2430)                                     # MP1's gate (Z) below it
b("GatPoly", 3930, 2430, 4230, 2650)
via1(4080, 2430)
to_vddh(4500, 2980)                                     # MP1's source
dev("nmosHV", "0.64u", "0.45u", 1, 5170, 950)           # MNO: 5320 VSS | X | 6150 Y
b("Metal1", 5240, 0, 5400, 950)
contact(5735, 2000)
b("GatPoly", 5585, 1770, 5885, 1850)
dev("pmosHV", "0.64u", "0.45u", 1, 7540, 2740)          # MPO: 7690 VDDH | X | 8520 Y
contact(8105, 2000)
b("GatPoly", 7880, 2000, 8330, 2560)
b("Metal1", 7585, 2740, 7795, 3380)
to_vddh(7690, 3060)
b("Metal1", 6045, 950, 6255, 1590)                      # Y: MNO's drain, MPO's drain, on Metal2 to the track
via1(6150, 1270)
b("Metal1", 8415, 2740, 8625, 3380)
via1(8520, 3060)
b("Metal2", 6000, 1170, Y_X, 1370)
b("Metal2", 8420, 1170, 8620, 3205)
b("Via1", 4845, 1780, 5035, 1970)                       # X up to MP2's gate
b("Metal2", 4840, 1730, 5040, 7560 - 2430 + 145)

# -- upper row: MN2/MP2 (Z), the 1.2 V inverter (A -> A_b) --------------------------------------------
latch_half(True, 4900, 4530, 4300)
contact(4940, 2430, up=True)                            # MP2's gate (X)
b("GatPoly", 4790, 2430, 5090, 2650, up=True)
via1(4940, 2430, up=True)
to_vddh(5360, 7560 - 2980)                              # MP2's source
via1(4080, 1875, up=True)                               # Z down to MP1's gate
b("Metal2", 3980, 2430 - 145, 4180, 7560 - 1875 + 145)
b("Metal1", 4820, 620, 4980, 1460, up=True)             # A_b: from MN2's gate contact to the inverter
b("Metal1", 4820, 1300, 12140, 1460, up=True)
dev("nmos", "0.64u", "0.13u", 1, 11400, 480, up=True)   # 11550 VSS/VDD | A | 12060 A_b
dev("pmos", "0.64u", "0.13u", 1, 11400, 2640, up=True)
b("GatPoly", 11740, 1300, 11870, 2460, up=True)
contact(11100, 1900, up=True)
b("GatPoly", 11100, 1750, 11870, 2050, up=True)
b("Metal1", 11470, 0, 11630, 1120, up=True)
b("Metal1", 11470, 2640, 11630, 3780, up=True)
b("Metal1", 11980, 480, 12140, 3280, up=True)
via1(11100, 1900, up=True)                              # A arrives on Metal3 from its track
b("Metal2", 10950, 7560 - 1900 - 250, 11250, 7560 - 1900 + 250)
for x in (A_X, 11100):
    b("Via2", x - 95, 7560 - 1900 - 95, x + 95, 7560 - 1900 + 95)
b("Metal3", A_X - 100, 7560 - 1900 - 150, 11250, 7560 - 1900 + 150)

# -- wells, the VDDH NWell tie, the VDD tap, one ThickGateOx ------------------------------------------
b("NWell", 2820, 2210, 9290, 7560 - 2210)               # every HV PMOS, 0.62 from every HV NMOS (NW.d1)
b("Activ", 6300, 4250, 6780, 4730)                      # N+ tie of the VDDH NWell, by hand (NW.e1: 0.62 inside)
b("Cont", 6460, 4410, 6620, 4570)
b("Metal1", 6340, 4290, 6740, 4690)
to_vddh(6540, 4490)
b("NWell", 11090, 1750, 13200, 5810)                    # the 1.2 V NWell, 1.8 um from the VDDH one (NW.b1)
b("Activ", 11400, VDD_Y - 150, 12960, VDD_Y + 150)      # its VDD tap
for x in (11520, 12000, 12480):
    b("Cont", x, VDD_Y - 80, x + 160, VDD_Y + 80)
b("ThickGateOx", 680, 430, 9290, 7130)
ly.write(out)      # noqa: F821
