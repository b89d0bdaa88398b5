"""Reference layout of the 1.2-to-3.3 V cross-coupled up shifter, on the shared slice frame.

Plan (x in nm; rows in lower-row coordinates, the upper row mirrored about the VDD rail):
  lower row  MN1 (2 fingers, gate A) + MP1 (gate Z) share the drain X at gL + H; the output HV
             inverter (input X) drives Y; A arrives on lane LN from its track.
  upper row  MN2 (2 fingers, gate A_b) + MP2 (gate X) share the drain Z at gL; the 1.2 V inverter
             (A -> A_b) sits in the 1.2 V NWell at the right.
  The latch's two cross connections are two vertical Metal2 lines that never cross: X at gL + H
  (lower drain -> upper PMOS gate), Z at gL (upper drain -> lower PMOS gate).
  PMOS sources and the HV NWell tap reach the VDDH Metal3 strap through Via1, Metal2, Via2.
"""
from forge.hvlayout import (HV_L, TGO_BOTTOM, m2_line, poly_contact, to_vddh, via1_pad,
                            contact_column, vddh_strap)
from forge.layout import (CONT, CONT_ENC_ACT, ENDCAP, H, M1_END, STRIP_HALF, TRACKS, VDD_Y,
                          Canvas, contacts_in, frame, pin_tracks)

PL = 450                      # latch PMOS length (the NMOS, 4 x 0.64 um, win at VDD 1.08 V)
H_P = HV_L // 2 + 110 + CONT // 2        # 0.415 um gate centre to contact column (Cnt.f)
H_N = HV_L // 2 + 110 + CONT // 2        # 0.415 um: NMOS gate centre to contact column
N_ACT = (770, 1410)           # HV NMOS 0.64 um: TGO.c 0.34 above the TGO; 0.67 um below the HV NWell (NW.d1 0.62)
P_ACT = (2700, 3000)          # latch PMOS 0.30 um
PO_ACT = (2700, 3340)         # output PMOS 0.64 um (contacts 0.24 um below the VDD rail)
NWELL_LO = P_ACT[0] - 620     # NW.c1: 0.62 um NWell enclosure of the HV PMOS
Y_LN = 1630                   # lane of the NMOS gate pads and the wires between stages
Y_LP = 2130                   # lane of the PMOS gate pads (and of A_b in the upper row)
Y_BAR = (410, 590)            # poly bar joining a pull-down's two fingers below its Activ
E = CONT // 2 + CONT_ENC_ACT  # Activ beyond a contact column


def activ(c, x1, x2, ys):
    c.rect("Activ", x1 - E, ys[0], x2 + E, ys[1])


def conts(ys):
    return contacts_in(ys[0] + CONT_ENC_ACT, ys[1] - CONT_ENC_ACT)


def n_source(c, x):
    """NMOS source column: its lower contact only, Metal1 to the VSS rail (keeps the lanes free)."""
    ys = conts(N_ACT)[:1]
    contact_column(c, x, ys)
    c.rect("Metal1", x - STRIP_HALF, 0, x + STRIP_HALF, ys[-1] + CONT + M1_END)


def p_source_vddh(c, x, act=P_ACT):
    ys = conts(act)
    contact_column(c, x, ys)
    c.rect("Metal1", x - 105, ys[0] - 190, x + 105, ys[-1] + CONT + 110)   # M1.d with one contact
    to_vddh_local.append((c, x, ys[0] + CONT // 2))


def drain(c, x, p_act=P_ACT):
    """Drain column joining NMOS and PMOS contacts across the mid gap."""
    n, p = conts(N_ACT), conts(p_act)
    contact_column(c, x, n + p)
    c.rect("Metal1", x - STRIP_HALF, n[0] - M1_END, x + STRIP_HALF, p[-1] + CONT + M1_END)


def n_gate(c, x, top):
    c.rect("GatPoly", x - HV_L // 2, Y_BAR[0], x + HV_L // 2, top)


def half_latch(c, s, g, d, step, pairs=2):
    """One half of the latch: NMOS fingers s-g-d, d-g2-s2, s2-g3-d2, ... (`pairs` drain columns, all
    gates joined by a poly bar below; the extra drains d2.. are joined to d on lane LN by the caller),
    PMOS s-g-d (L PL) with its own gate pad in lane LP; the NMOS gate g has its pad in lane LN.
    step: +/- H_N, the direction of the extra fingers from d. Returns the extra drain columns."""
    cols = [d + k * 2 * step for k in range(2 * pairs)]          # d, s2, d2, s3, ...
    activ(c, min(s, cols[-1]), max(s, cols[-1]), N_ACT)
    activ(c, min(s, d), max(s, d), P_ACT)
    n_source(c, s)
    for k, x in enumerate(cols[1:], 1):
        if k % 2:
            n_source(c, x)
        else:       # an extra drain: NMOS contacts, Metal1 up to lane LN
            ys = conts(N_ACT)
            contact_column(c, x, ys)
            c.rect("Metal1", x - STRIP_HALF, ys[0] - M1_END, x + STRIP_HALF, Y_LN + 145)
    drain(c, d)
    p_source_vddh(c, s)
    gates = [x + step for x in cols[:-1]]
    n_gate(c, g, Y_LN + 150)
    for x in gates:
        n_gate(c, x, N_ACT[1] + ENDCAP)
    c.rect("GatPoly", min([g] + gates) - HV_L // 2, Y_BAR[0], max([g] + gates) + HV_L // 2, Y_BAR[1])
    poly_contact(c, g, Y_LN)
    c.rect("GatPoly", g - PL // 2, Y_LP - 150, g + PL // 2, P_ACT[1] + ENDCAP)
    poly_contact(c, g, Y_LP, m1_half_y=175)        # 0.26 x 0.35 um: M1.d area on its own
    return cols[2::2]


to_vddh_local = []


def build(spec):
    w = spec["outline"]["width"]
    gl = spec["sizing"]["gate_l"]
    x_a, x_y = TRACKS["LSU_A"], TRACKS["LSU_Y"]
    to_vddh_local.clear()
    c = Canvas()
    lo, up = Canvas(), Canvas()

    # lower row: MN1/MP1 (drain X = gl + H_P), output inverter
    s1, x_node = gl - H_P, gl + H_P
    pairs = spec["sizing"]["pulldown_pairs"]
    half_latch(lo, s1, gl, x_node, H_N, pairs)
    n_end = x_node + (4 * pairs - 2) * H_N             # last NMOS column of the pull-down
    via1_pad(lo, x_a, Y_LN, half_x=160)                 # A from its track, lane LN to MN1's pad
    lo.rect("Metal1", x_a - 160, Y_LN - 145, gl + 130, Y_LN + 145)
    via1_pad(lo, x_node, Y_LN)                          # X up to MP2's gate (Metal2 at x_node)
    # output inverter (out_fingers): input pad on its first source column d0 in lane LN
    d0 = n_end + 2 * E + 210                            # Act.b 0.21 um from the pull-down
    nfo = spec["sizing"]["out_fingers"]
    cols = [d0 + k * 2 * H_N for k in range(nfo + 1)]
    d1, d2 = cols[1], cols[-1]
    gis = [x + H_N for x in cols[:-1]]
    activ(lo, d0, d2, N_ACT)
    activ(lo, d0, d2, PO_ACT)
    for k, x in enumerate(cols):
        if k % 2:
            drain(lo, x, PO_ACT)
        else:
            n_source(lo, x)
            p_source_vddh(lo, x, PO_ACT)
    for gi in gis:
        lo.rect("GatPoly", gi - HV_L // 2, N_ACT[0] - ENDCAP, gi + HV_L // 2, PO_ACT[1] + ENDCAP)
    poly_contact(lo, d0, Y_LN)
    lo.rect("GatPoly", d0 - 150, Y_LN - 150, gis[-1] + HV_L // 2, Y_LN + 150)
    lo.rect("Metal1", x_node - STRIP_HALF, Y_LN - 145, d0 + 130, Y_LN + 145)    # X to the inverter
    lo.rect("Metal1", d1 - STRIP_HALF, Y_LN - 145, x_y + 160, Y_LN + 145)       # Y to its track
    via1_pad(lo, x_y, Y_LN, half_x=160)
    hv_right = d2 + E                                   # rightmost HV PMOS Activ

    # upper row (lower-row coordinates): MN2/MP2 (drain Z = gl, gate gr = x_node), NWell tap,
    # A down from its track on a Metal2 jumper, the 1.2 V inverter, A_b back on lane LP
    gr, s3 = x_node, x_node + H_P
    extra = half_latch(up, s3, gr, gl, -H_N, pairs)
    up.rect("Metal1", min(extra + [gl]) - STRIP_HALF, Y_LN - 145, gl, Y_LN + 145)   # Z's extra drains
    via1_pad(up, gl, Y_LN)                              # Z down to MP1's gate (Metal2 at gl)
    tap = (s3 + 210 + E + 420, s3 + 210 + E + 420 + 480)   # N+ tie of the VDDH NWell
    up.rect("Activ", tap[0], P_ACT[0], tap[1], P_ACT[1])
    tx = (tap[0] + tap[1]) // 2
    contact_column(up, tx, conts(P_ACT))
    up.rect("Metal1", s3 - STRIP_HALF, 2720, tx + STRIP_HALF, 2980)           # tap joins MP2's source
    xj = s3 + 210                                       # A_b: lane LN from MN2's pad, up to lane LP
    up.rect("Metal1", gr - 130, Y_LN - 145, xj + 100, Y_LN + 145)
    up.rect("Metal1", xj - 100, Y_LN - 145, xj + 100, Y_LP + 80)
    xa2 = xj + 550                                      # A: jumper from the track, down to lane LN
    via1_pad(up, xa2, Y_LN, half_x=160)
    up.rect("Metal2", x_a - 100, 800, xa2 + 100, 1000)
    m2_line(up, xa2, 900, Y_LN)
    # 1.2 V inverter (L 0.13, W 0.64/0.64) in its own NWell
    lv0 = w - 890
    lv1 = lv0 + 510
    nl, pl = (480, 1120), (2640, 3280)
    activ(up, lv0, lv1, nl)
    activ(up, lv0, lv1, pl)
    nc, pc = [550, 890], [2710, 3050]
    contact_column(up, lv0, nc + pc)
    up.rect("Metal1", lv0 - STRIP_HALF, 0, lv0 + STRIP_HALF, nc[-1] + CONT + M1_END)
    up.rect("Metal1", lv0 - STRIP_HALF, pc[0] - M1_END, lv0 + STRIP_HALF, VDD_Y)
    contact_column(up, lv1, nc + pc)
    up.rect("Metal1", lv1 - STRIP_HALF, nc[0] - M1_END, lv1 + STRIP_HALF, pc[-1] + CONT + M1_END)
    fg = lv0 + 255
    up.rect("GatPoly", fg - 65, nl[0] - ENDCAP, fg + 65, pl[1] + ENDCAP)
    poly_contact(up, lv0, Y_LN, m1_half_x=160)
    up.rect("GatPoly", lv0 - 150, Y_LN - 150, fg + 65, Y_LN + 150)
    up.rect("Metal1", xa2 - 160, Y_LN - 145, lv0 + 160, Y_LN + 145)          # A to the LV pad
    up.rect("Metal1", xj - 100, Y_LP - 80, lv1 + STRIP_HALF, Y_LP + 80)       # A_b back
    lv_act = lv0 - E

    for canvas, mirror in ((lo, None), (up, VDD_Y)):
        c.merge(canvas, mirror_y=mirror)
    for canvas, x, y in to_vddh_local:
        to_vddh(c, x, y if canvas is lo else 2 * VDD_Y - y)
    m2_line(c, x_node, Y_LN, 2 * VDD_Y - Y_LP)        # X: lower drain -> upper PMOS gate
    via1_pad(c, x_node, 2 * VDD_Y - Y_LP, half_x=130)
    m2_line(c, gl, Y_LP, 2 * VDD_Y - Y_LN)             # Z: upper drain -> lower PMOS gate
    via1_pad(c, gl, Y_LP, half_x=130)

    # wells, implants, thick oxide
    hv_left = s1 - E
    nw_hv = (hv_left - 620, hv_right + 620)
    nw_lv = nw_hv[1] + 1800                             # NW.b1: 1.8 um to the 1.2 V NWell
    assert lv_act - 310 >= nw_lv, (lv_act, nw_lv)
    assert nw_hv[0] >= 1800 - 240, "HV NWell too close to a neighbour's NWell"
    c.rect("NWell", nw_hv[0], NWELL_LO, nw_hv[1], 2 * VDD_Y - NWELL_LO)
    frame(c, w, nwell=False, vdd_tap=(nw_lv + 300, w), psd=(nw_lv, w))
    lo_nw, hi_nw = (1750, 5810)
    c.rect("NWell", nw_lv, lo_nw, w + 240, hi_nw)
    for x1, x2, act, gates in ((s1, x_node, P_ACT, (gl, PL)), (d0, d2, PO_ACT, ((gis[0] + gis[-1]) // 2, HV_L + 2 * H_N * (nfo - 1)))):
        g, l = gates
        c.rect("pSD", min(x1 - E - 180, g - l // 2 - 400), act[0] - 400,
               max(x2 + E + 180, g + l // 2 + 400), act[1] + 400)
    g, l = gr, PL
    c.rect("pSD", min(gl - E - 180, g - l // 2 - 400), 2 * VDD_Y - P_ACT[1] - 400,
           max(s3 + E + 180, g + l // 2 + 400), 2 * VDD_Y - P_ACT[0] + 400)
    tgo_l = min(hv_left, gl - (4 * pairs - 2) * H_N - E) - 270
    c.rect("ThickGateOx", tgo_l, TGO_BOTTOM, hv_right + 270, H - TGO_BOTTOM)
    vddh_strap(c, w)
    pin_tracks(c, spec)
    return c
