"""Thick-oxide (3.3 V) devices for the shifter slices, in row-local nm like forge.layout.

An HV stage is a run of L = 0.45 um poly fingers between contact columns, NMOS low, PMOS high, in
the slice's thick-oxide zone (data/slice.yaml thick_oxide; forge.layout.frame draws its ThickGateOx,
NWell and the VDD tap cut). The devices sit where the kit's nmosHV/pmosHV PCells fit the zone, so a
student's PCells and this reference share one plan: HV NMOS Activ from 0.95 um, HV PMOS Activ up to
3.16 um, one contact per column centred as the PCells put it. The numbers follow the kit's rules
(the kit deck decides): TGO.a 0.27 and TGO.c 0.34 (the zone gives 0.52 and more), NW.d1 0.62 from
the HV NMOS to the NWell, NW.c1 0.62 NWell enclosure of the HV PMOS, pSD.i1/j1 0.40, Gat.a3 0.45
(NFET), Gat.a4 0.40 (PFET), TGO.e 0.86 to a stacked slice's TGO.
"""
from .layout import CONT, ENDCAP, M1_END, STRIP_HALF, THICK, VDD_Y

HV_L = 450                    # Gat.a3 (NFET 0.45); PFETs share the finger (>= Gat.a4 0.40)
HV_CNT_GATE = 110             # Cnt.f
HV_PITCH = HV_L + 2 * HV_CNT_GATE + CONT     # 0.83 um column pitch (the PCells' finger pitch)
TGO_BOTTOM = THICK["tgo"][0]  # >= 0.27 (TGO.b) above the VSS tap Activ; 0.86 (TGO.e) from a stacked
                              # slice's TGO mirrored about the shared VSS rail
HV_WN, HV_WP = 300, 630       # per finger (labs 8, 10: 2 x 0.30 um NMOS, 2 x 0.63 um PMOS)
HVN = (THICK["nmos_bottom"], THICK["nmos_bottom"] + HV_WN)
HVP = (THICK["pmos_top"] - HV_WP, THICK["pmos_top"])
E_HV = CONT // 2 + 70         # Activ past a contact column's centre (Cnt.c 0.07)
GATE_Y = 1950                 # HV input pad in the mid gap: its Metal1 0.18 clear of the output wire
OUT_Y = (1410, 1575)          # output wire: 0.18 above the NMOS contacts' Metal1 (1.23); meets lane L pads
PAD_CLEAR = 160 + 180 + STRIP_HALF            # pad centre to a drain strip's centre (M1.b)


def centred_contact(lo, hi):
    """One contact centred in an Activ strip lo..hi (as the kit's HV PCells place it)."""
    return (lo + hi) // 2 - CONT // 2


def hv_inverter(row, c0, pad_x, nf=2, via_in=True):
    """HV inverter (sg13_hv_nmos + sg13_hv_pmos, L 0.45) on row.c: columns from c0 (sources on even
    columns), input pad at pad_x in the mid gap (Via1 to the input's track above it). Returns
    (drain x, (x1, x2) the Activ span, which the zone must enclose by its margin: check_zone)."""
    c = row.c
    cols = [c0 + i * HV_PITCH for i in range(nf + 1)]
    drains = cols[1::2]
    assert all(abs(pad_x - d) >= PAD_CLEAR for d in drains), (pad_x, drains)
    c.rect("Activ", cols[0] - E_HV, HVN[0], cols[-1] + E_HV, HVN[1])
    c.rect("Activ", cols[0] - E_HV, HVP[0], cols[-1] + E_HV, HVP[1])
    yn, yp = centred_contact(*HVN), centred_contact(*HVP)
    for i, x in enumerate(cols):
        for y in (yn, yp):
            c.rect("Cont", x - CONT // 2, y, x + CONT // 2, y + CONT)
        if i % 2 == 0:      # sources to the rails
            c.rect("Metal1", x - STRIP_HALF, 0, x + STRIP_HALF, yn + CONT + M1_END)
            c.rect("Metal1", x - STRIP_HALF, yp - M1_END, x + STRIP_HALF, VDD_Y)
        else:               # drains join across the mid gap
            c.rect("Metal1", x - STRIP_HALF, yn - M1_END, x + STRIP_HALF, yp + CONT + M1_END)
    gates = [x + HV_PITCH // 2 for x in cols[:-1]]
    for g in gates:
        c.rect("GatPoly", g - HV_L // 2, HVN[0] - ENDCAP, g + HV_L // 2, HVP[1] + ENDCAP)
    c.rect("GatPoly", min(pad_x - 150, gates[0] - HV_L // 2), GATE_Y - 150,
           max(pad_x + 150, gates[-1] + HV_L // 2), GATE_Y + 150)
    c.rect("Cont", pad_x - CONT // 2, GATE_Y - CONT // 2, pad_x + CONT // 2, GATE_Y + CONT // 2)
    if via_in:
        row.via1(pad_x, GATE_Y)
    else:
        c.rect("Metal1", pad_x - 160, GATE_Y - 145, pad_x + 160, GATE_Y + 145)
    return drains[-1], (cols[0] - E_HV, cols[-1] + E_HV)


def hv_output(row, drain_x, to_pad_x):
    """The HV inverter's output from its drain column to a 1.2 V gate pad (lane L) at to_pad_x,
    passing over the HV source columns above their NMOS contacts."""
    row.c.rect("Metal1", drain_x - STRIP_HALF, OUT_Y[0], to_pad_x + 160, OUT_Y[1])


def check_zone(spec, *spans):
    """The cell's thick-oxide zone (cell.yaml outline) encloses every HV Activ span by the margin."""
    z1, z2 = spec["outline"]["thick_oxide"]
    m = THICK["margin"]
    for x1, x2 in spans:
        assert z1 <= x1 - m and x2 + m <= z2, f"thick-oxide zone {z1}..{z2} must enclose {x1}..{x2} by {m}"


# -- drawers for the up-shifter (lab 9): VDDH on a Metal3 strap, HV NWell apart from the 1.2 V NWell --
VIA = 190
M2_HALF = 100                 # Metal2 line 0.20 um: Via1/Via2 enclosure 0.005 (M2.c, V2.c), 0.05 at the ends
VDDH_STRAP_HALF = 250         # Metal3 strap 0.50 um over the centre rail


def contact_column(c, x, ys):
    for y in ys:
        c.rect("Cont", x - CONT // 2, y, x + CONT // 2, y + CONT)


def via1_pad(c, x, y, half_x=105):
    """Via1 with a Metal1 pad (0.01 um enclosure across, 0.05 um at the ends) and a Metal2 pad."""
    c.rect("Via1", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
    c.rect("Metal1", x - half_x, y - VIA // 2 - 50, x + half_x, y + VIA // 2 + 50)
    c.rect("Metal2", x - M2_HALF, y - VIA // 2 - 50, x + M2_HALF, y + VIA // 2 + 50)


def m2_line(c, x, y1, y2):
    """Vertical Metal2 line between two via centres (ends cover the vias by 0.05 um)."""
    lo, hi = min(y1, y2), max(y1, y2)
    c.rect("Metal2", x - M2_HALF, lo - VIA // 2 - 50, x + M2_HALF, hi + VIA // 2 + 50)


def via2(c, x, y):
    c.rect("Via2", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def to_vddh(c, x, y_via1, y_strap=VDD_Y):
    """A PMOS source or NWell tap at (x, y_via1) up to the VDDH Metal3 strap: Via1, Metal2, Via2."""
    via1_pad(c, x, y_via1)
    m2_line(c, x, y_via1, y_strap)
    via2(c, x, y_strap)


def poly_contact(c, x, y, m1_half_x=130, m1_half_y=145, poly_half=150):
    """Contact on a poly pad; the Metal1 pad is 0.26 um wide so that it clears a drain strip 0.415 um away."""
    c.rect("GatPoly", x - poly_half, y - poly_half, x + poly_half, y + poly_half)
    c.rect("Cont", x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2)
    c.rect("Metal1", x - m1_half_x, y - m1_half_y, x + m1_half_x, y + m1_half_y)


def vddh_strap(c, width, label=True):
    """The VDDH Metal3 strap across the slice over the centre rail, with its pin and label."""
    c.rect("Metal3", 0, VDD_Y - VDDH_STRAP_HALF, width, VDD_Y + VDDH_STRAP_HALF)
    if label:
        c.rect("Metal3.pin", 0, VDD_Y - VDDH_STRAP_HALF, width, VDD_Y + VDDH_STRAP_HALF)
        c.label("Metal3.text", "VDDH", width // 2, VDD_Y)
