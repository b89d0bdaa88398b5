"""Dynamic TSPC stages and blocks of labs 2 and 3, drawn on the shared slice frame.

One drawer per kind; a cell's spec says which device each stacked finger gates (Row.stack2
b_gates), so the N- and P- variants share the drawing:
- c2mos_stage: the stacked stage in the lower row, drawn leftward from its D pad to its CLK pad,
  then an output inverter to Y (lab 2);
- precharge_stage: drawn rightward from its CLK pad to its D pad, then the inverter (lab 3);
- block: the precharge stage in the lower row, the C2MOS stage in the upper row, the pre-node
  across the VDD rail on a short Metal2 jumper at a free grid x (no track there), Y unbuffered;
- flip_flop: the block, then a full latch FL beside the precharge stage in the lower row (lab 4);
- toggle (lab 5) and cla (lab 6): the counter's toggle and carry-lookahead stages, devices left of
  x 7 um drawn piece by piece (forge/layout.py Piece), Metal3 bridges to their tracks.
"""
from .layout import (CONT, ENDCAP, FINGER_L, FINGER_OFF, H, M1_END, PAD_HALF, PAD_HALF_X, PITCH, POLY_PAD_HALF,
                     STRIP_HALF, VIA1, ROW, Canvas, Row, TRACKS, VDD_Y, frame, next_stage_column, pin_tracks, track)
from .layout import FINGER_OFF as FO, SLOT_PAD as SLOT

ROW_LANE_L, ROW_LANE_U = ROW["lane_l"], ROW["lane_u"]


def _buffered(spec, draw_stack):
    """Frame, the stack drawn by draw_stack(row) -> (dynamic node x, last pad x), then an output
    inverter from the dynamic node to Y, and the CLK, D, Y tracks."""
    size = spec["sizing"]
    c = Canvas()
    frame(c, spec["outline"]["width"])
    low = Row(size["wn"], size["wp"])
    node_x, pad_x = draw_stack(low)
    col = next_stage_column(pad_x)
    low.connect_u_down(node_x, col)                 # the dynamic node to the inverter's gate
    drain, _ = low.inverter(col, size["inverter"])
    low.connect_l(drain, TRACKS["Y"])
    low.via1(TRACKS["Y"], low.lane_l)
    c.merge(low.c)
    for name in ("CLK", "D", "Y"):
        track(c, name)
    return c


def c2mos_stage(spec):
    def stack(row):
        _, c2 = row.stack2(TRACKS["D"], TRACKS["CLK"], b_gates=spec["stage"]["b_gates"], via_a=True,
                           via_b=True, step=-PITCH)
        return c2, TRACKS["D"]
    return _buffered(spec, stack)


def precharge_stage(spec):
    def stack(row):
        c1, _ = row.stack2(TRACKS["CLK"], TRACKS["D"], b_gates=spec["stage"]["b_gates"], via_a=True,
                           via_b=True, step=PITCH)
        return c1, TRACKS["D"]
    return _buffered(spec, stack)


def block(spec):
    c = _two_rows(spec, spec["jumper_x"] + 100, TRACKS["Y"])
    pin_tracks(c, spec)
    return c


def _two_rows(spec, pre_end, out_x, lower_extra=None):
    """The block's two rows: the pre-node's lane-U wire runs to pre_end, the C2MOS output to a Via1
    at out_x; lower_extra(row) draws more in the lower row before it is placed."""
    size = spec["sizing"]
    jx = spec["jumper_x"]
    c = Canvas()
    frame(c, spec["outline"]["width"])
    # lower row: precharge stage, its node on lane U from c1 over c2 to the jumper
    low = Row(size["wn"], size["wp"])
    c1, _ = low.stack2(TRACKS["CLK"], TRACKS["D"], b_gates=spec["stage"]["pre"], via_a=True, via_b=True,
                       step=PITCH)
    low.lane_wire("U", c1 - 100, pre_end)
    y_via = low.lane_u + 565                       # Via1 above lane U: M1.b clear of the D pad in lane L
    low.c.rect("Metal1", jx - 100, low.lane_u, jx + 100, y_via)
    low.via1(jx, y_via)
    if lower_extra:
        lower_extra(low)
    c.merge(low.c)
    # upper row (mirrored): C2MOS stage gated by the pre-node at the D column, CLK finger by the track;
    # sizing `upper` gives it widths of its own (lab 4: the C2MOS stage drives one gate pair only)
    upper = size.get("upper", size)
    up = Row(upper["wn"], upper["wp"])
    c0 = TRACKS["D"]
    _, c2 = up.stack2(c0, TRACKS["CLK"], b_gates=spec["stage"]["c2mos"], via_a=False, via_b=True, step=-PITCH)
    up.lane_wire("L", c0, jx + 160)               # pre-node from the jumper to the gate pad
    up.via1(jx, up.lane_l)
    up.lane_wire("U", c2 - 100, out_x + 100)      # both drains of the output to out_x
    up.via1(out_x, up.lane_u)
    c.merge(up.c, mirror_y=VDD_Y)
    y_up = 2 * VDD_Y - up.lane_l
    c.rect("Metal2", jx - 100, y_via - 145, jx + 100, y_up + 145)
    return c


def flip_flop(spec):
    """TSPC flip-flop (thesis 3.5.3): the block (precharge stage, C2MOS stage), then a full latch in the
    lower row right of the jumper, its columns k0 | k1 = the output's track | k2 (spec["stage"]["latch"]:
    'p' = FL(P) of the N-flip-flop, 'n' = FL(N) of the P-flip-flop).

    The latch: from its output column k0, a split finger (NMOS and PMOS halves gated by different nets),
    then a shared finger gated by the C2MOS stage's output (s), to the rails at k2. FL(P): NMOS pre-node,
    PMOS CLK; FL(N): NMOS CLK, PMOS pre-node. The clock half reaches the precharge stage's CLK finger on a
    poly bar past the PMOS (FL(P)) or under the NMOS (FL(N)); the pre-node half has its pad on the finger
    (FL(P), lane L) or above the NMOS half (FL(N), joining the pre-node's lane-U wire). The output's two
    drains go to the output track by a Via1 each at k1, so no Metal1 crosses the mid gap at k0.
    s comes down from the upper row on a Metal2 jumper at k2, off the 0.48 um grid (no track there)."""
    kind = spec["stage"]["latch"]
    q_x = TRACKS["Y"]                                # the output's home track: the latch is drawn at it
    k0, k1, k2 = q_x - PITCH, q_x, q_x + PITCH
    xs, xf = k0 + FINGER_OFF, k1 + FINGER_OFF
    clk_finger = TRACKS["CLK"] + FINGER_OFF          # the precharge stage's finger A (CLK, both devices)
    fh = FINGER_L // 2
    q_vias = []                                      # y of the output's two Via1s on its track

    def latch(row):
        row.diffusion(k0, k2)
        for ys in (row.n_cont, row.p_cont):            # output drains: each to the track by its own Via1
            row._cont_column(k0, ys)
            lo, hi = ys[0] - M1_END, ys[-1] + CONT + M1_END
            row.c.rect("Metal1", k0 - STRIP_HALF, lo, k0 + STRIP_HALF, hi)
            ym = (lo + hi) // 2
            row.c.rect("Metal1", k0 - STRIP_HALF, ym - PAD_HALF, k1, ym + PAD_HALF)
            row.via1(k1, ym)
            q_vias.append(ym)
        row.n_source(k2)
        row.p_source(k2)
        row.finger(xf)                                 # shared finger: s, pad on the finger, Via1 at k2
        row.gate_pad(xf)
        row.lane_wire("L", xf, k2 + PAD_HALF_X)
        row.via1(k2, row.lane_l)
        top, bot = row.p_hi + ENDCAP, row.n_lo - ENDCAP
        if kind == "p":                                # NMOS half: pre-node, pad on the finger in lane L
            row.c.rect("GatPoly", xs - fh, bot, xs + fh, row.lane_l)
            row.gate_pad(xs)
            row.c.rect("Metal1", xs - STRIP_HALF, row.lane_l, xs + STRIP_HALF, row.lane_u + 80)
            # PMOS half: CLK, joined to the CLK finger by a bar between the PMOS and the VDD tap
            row.c.rect("GatPoly", xs - fh, row.p_lo - ENDCAP, xs + fh, top)
            row.c.rect("GatPoly", clk_finger - fh, row.p_hi + 70, xs + fh, row.p_hi + 200)
        else:                                          # NMOS half: CLK, joined by a bar under the NMOS
            n_top = row.n_hi + ENDCAP
            row.c.rect("GatPoly", xs - fh, bot, xs + fh, n_top)
            row.c.rect("GatPoly", clk_finger - fh, row.n_lo - 230, xs + fh, row.n_lo - 100)
            # PMOS half: pre-node, its pad 0.18 above the NMOS half, reaching the lane-U wire
            pad_lo = n_top + 180
            yc = pad_lo + POLY_PAD_HALF
            row.c.rect("GatPoly", xs - fh, pad_lo, xs + fh, top)
            row.c.rect("GatPoly", xs - POLY_PAD_HALF, pad_lo, xs + POLY_PAD_HALF, pad_lo + 2 * POLY_PAD_HALF)
            row.c.rect("Cont", xs - CONT // 2, yc - CONT // 2, xs + CONT // 2, yc + CONT // 2)
            row.c.rect("Metal1", xs - PAD_HALF_X, yc - PAD_HALF, xs + PAD_HALF_X, row.lane_u)

    c = _two_rows(spec, xs + 100, k2, latch)
    c.rect("Metal2", k2 - 100, ROW["lane_l"] - PAD_HALF, k2 + 100, H - ROW["lane_u"] + PAD_HALF)
    out_pin = next(p for p, (d, _) in spec["pins"].items() if d == "output")
    # a pin placed off its home track (the delay element's chain, lab 4): a Metal2 stub over its home
    # Via1s, then a Metal3 bridge to the pin's track, a Via2 at each end; else the home track itself
    y_d = ROW["lane_u"] + 565                        # D: stub from the pad's Via1 up to here
    homes = {"D": (TRACKS["D"], ROW["lane_l"], y_d),
             out_pin: (q_x, min(q_vias), (min(q_vias) + max(q_vias)) // 20 * 10)}   # on the 5 nm grid
    for pin, (home, y_via1, y) in homes.items():
        target = TRACKS[spec["pins"][pin][1]]
        if target == home:
            continue
        top = max(q_vias) if pin == out_pin else y_d
        c.rect("Metal2", home - 100, y_via1 - PAD_HALF, home + 100, top + PAD_HALF)
        for x in (home, target):
            c.rect("Via2", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)
        c.rect("Metal3", min(home, target) - 145, y - 100, max(home, target) + 145, y + 100)
    pin_tracks(c, spec)
    return c


# -- lab 5: the toggle ----------------------------------------------------------------------------
LVL_LO = {"ci": 430, "clk": 840, "b": 2480, "spop": 2890}            # Metal3 levels, lower row
LVL_HI = {"bn": 4670, "pre": 5080, "clr": 5490, "b": 5900, "ci": 6310, "clk": 6720, "sn": 7130}
N_VIA = 630                                  # a Via1 on an NMOS contact strip, inside the band


def up_y(y):
    """Upper row: a row-local y -> absolute y."""
    from .layout import H
    return H - y


def toggle_core(c, s, ox=0):
    """The toggle's devices and its local nets, shifted right by ox (lab 5 draws it at 0, the bit slice of
    lab 7 at its own x). Returns the x (absolute) of the pads and contacts the bridges start from.

    Lower row, left to right: the dual inverter (PMOS spop VDD->B, NMOS spon B->sn, 2x minimum), the SP
    (B finger for both devices, then the PMOS CLK finger), the PN (NMOS spon, CI and CLK in series to VSS,
    the CLK finger shared with the PMOS precharge; the CI pad between the CI and spon fingers).
    Upper row: the output inverter (2 B fingers), preset PMOS and clear NMOS, the SN (pno finger for both
    devices, NMOS CI and CLK; the CI pad and the sn contact between fingers).
    Local nets: spon on the lower row's lane U; pno on a Metal2 jumper; sn on a jumper and a Metal3 bridge;
    spop on a Metal3 bridge; B on the upper row's lane U."""
    from .layout import Piece, m2_stack, m3_line
    wn, wp, wd, w_pre, w_clr = s["wn"], s["wp"], s["dual"], s["preset"], s["clear"]
    LL, LU = ROW_LANE_L, ROW_LANE_U

    # ---- lower row ---------------------------------------------------------------------------
    lo = Piece()
    # dual inverter: g0 (P VDD) | spop (P) | g1 (B) | spon (N) | g2 (N sn)
    gp = PITCH if wd >= 300 else PITCH + 60          # a dog-bone device keeps its gate 0.07 um off the bone
    g0, g1, g2 = 600, 600 + gp, 600 + 2 * gp
    lo.activ("p", g0, g1, wd)
    lo.activ("n", g1, g2, wd)
    lo.column(g0, p=True, to="vdd", wp=wd)
    lo.column(g1, n=True, p=True, wn=wd, wp=wd)
    lo.column(g2, n=True, wn=wd)
    lo.finger(g0 + gp // 2, "p", wp=wd)
    lo.finger(g1 + gp // 2, "n", wn=wd)
    lo.gate(g0 + gp // 2, g0)
    lo.gate(g1 + gp // 2, g2)
    # SP: c1 (rails) | B (both) | c0 (N spon, P spop) | CLK (P) | cm (P spon)
    c1, c0, cm = 2640, 3150, 3660
    lo.activ("n", c1, c0, wn)
    lo.activ("p", c1, cm, wp)
    lo.rails(c1, wn, wp)
    lo.column(c0, n=True, to="U", wn=wn)
    lo.column(c0, p=True, to="T", wp=wp)
    lo.column(cm, p=True, to="U", wp=wp)
    lo.finger(c1 + FO, "np", wn=wn, wp=wp)
    lo.finger(c0 + FO, "p", wp=wp)
    lo.gate(c1 + FO, c1)
    lo.gate(c0 + FO, cm)
    # PN: a2 (N pno) | spon (N) | [CI pad] | CI (N) | a1 (P pno) | CLK (both) | a0 (rails)
    a2 = 4680
    f_spon = a2 + FO
    f_ci = f_spon + 610
    a1 = f_ci + FO
    a0 = a1 + PITCH
    ci_pad = f_ci - SLOT
    lo.activ("n", a2, a0, wn)
    lo.activ("p", a1, a0, wp)
    lo.column(a2, n=True, to="U", wn=wn)
    lo.column(a1, p=True, to="U", wp=wp)
    lo.rails(a0, wn, wp)
    lo.finger(f_spon, "n", wn=wn)
    lo.finger(f_ci, "n", wn=wn)
    lo.finger(a1 + FO, "np", wn=wn, wp=wp)
    lo.pad(ci_pad)
    lo.gate(a1 + FO, a0)
    spon_pad = a2 - PITCH
    lo.gate(f_spon, spon_pad)
    # lower-row wiring: spon on lane U (dual pad, SP drains, PN pad); pno on lane U (PN drains)
    lo.wire(g2 - 100, spon_pad + 100, LU)
    lo.vwire(g2, LL, LU)
    lo.vwire(spon_pad, LL, LU)
    lo.wire(a2 - 100, a1 + 100, LU)
    c.merge(lo.c, dx=ox)

    # ---- upper row (drawn in lower-row orientation, mirrored) ----------------------------------
    hi = Piece()
    # inverter: i0 (rails) | B | i1 (BN) | B | i2 (rails, B pad)
    i0, i1, i2 = 1720, 2230, 2740
    hi.activ("n", i0, i2, wn)
    hi.activ("p", i0, i2, wp)
    for x in (i0, i2):
        hi.rails(x, wn, wp)
    hi.column(i1, n=True, p=True, wn=wn, wp=wp)
    hi.finger(i0 + FO, "np", wn=wn, wp=wp)
    hi.finger(i1 + FO, "np", wn=wn, wp=wp)
    hi.gate(i0 + FO, i2)
    hi.vwire(i2, LL, LU)
    # preset PMOS and clear NMOS: p0 (P VDD) | PRE_N (P) | q (B) | CLR (N) | n0 (N VSS)
    p0, q, n0 = 3250, 3760, 4270
    hi.activ("p", p0, q, w_pre)
    hi.activ("n", q, n0, w_clr)
    hi.column(p0, p=True, to="vdd", wp=w_pre)
    hi.column(q, n=True, p=True, wn=w_clr, wp=w_pre)
    hi.column(n0, n=True, to="vss", wn=w_clr)
    hi.finger(p0 + FO, "p", wp=w_pre)
    hi.finger(q + FO, "n", wn=w_clr)
    hi.gate(p0 + FO, p0)
    hi.gate(q + FO, n0)
    # SN: ap (rails, pno pad) | pno (both) | xs (N sn, P B) | [CI pad] | CI (N) | CLK (N) | e (N B) | CLK pad
    ap = 4780
    xs = ap + PITCH
    f_ci2 = xs + 355
    f_clk = f_ci2 + 310
    e = f_clk + FO
    clk_pad = e + PITCH
    ci_pad2 = f_ci2 - SLOT
    hi.activ("n", ap, e, wn)
    hi.activ("p", ap, xs, wp)
    hi.rails(ap, wn, wp)
    hi.column(xs, n=True, wn=wn)
    hi.column(xs, p=True, to="U", wp=wp)
    hi.column(e, n=True, to="U", wn=wn)
    hi.finger(ap + FO, "np", wn=wn, wp=wp)
    hi.finger(f_ci2, "n", wn=wn)
    hi.finger(f_clk, "n", wn=wn)
    hi.gate(ap + FO, ap)
    hi.pad(ci_pad2)
    hi.gate(f_clk, clk_pad)
    hi.wire(i2 - 100, e + 100, LU)                   # B: inverter gate, preset/clear drains, SN drains
    c.merge(hi.c, mirror_y=VDD_Y, dx=ox)

    # ---- local nets (absolute coordinates) -------------------------------------------------------
    X = {k: v + ox for k, v in dict(g0=g0, g1=g1, g2=g2, c0=c0, c1=c1, cm=cm, a0=a0, ci_pad=ci_pad, ap=ap, xs=xs,
                                    i1=i1, q=q, p0=p0, n0=n0, ci_pad2=ci_pad2, clk_pad=clk_pad, e=e).items()}
    hi_n_via = up_y(N_VIA)
    # spop: the dual PMOS's gate pad to the SP's inner node on lane T
    m2_stack(c, X["g0"], LL, LVL_LO["spop"])
    m2_stack(c, X["c0"], lo_t_via(c, X["c0"]), LVL_LO["spop"])
    m3_line(c, X["g0"], X["c0"], LVL_LO["spop"])
    # pno: the PN's lane-U wire up to the SN's pno pad
    jx = X["ap"]
    c.rect("Via1", jx - 95, LU - 95, jx + 95, LU + 95)
    c.rect("Metal1", jx - 160, LU - 145, jx + 160, LU + 145)
    c.rect("Via1", jx - 95, up_y(LL) - 95, jx + 95, up_y(LL) + 95)
    c.rect("Metal2", jx - 100, LU - 190, jx + 100, up_y(LL) + 190)
    # sn: the dual NMOS's source (lower row, g2) to the SN's sn contact (upper row, xs)
    g2x, xsx = X["g2"], X["xs"]
    c.rect("Via1", g2x - 95, N_VIA - 95, g2x + 95, N_VIA + 95)
    c.rect("Metal1", g2x - 160, N_VIA - 145, g2x + 160, N_VIA + 145)
    c.rect("Metal2", g2x - 100, N_VIA - 190, g2x + 100, LVL_HI["sn"] + 145)
    c.rect("Via2", g2x - 95, LVL_HI["sn"] - 95, g2x + 95, LVL_HI["sn"] + 95)
    c.rect("Metal1", xsx - 160, hi_n_via - 145, xsx + 160, hi_n_via + 145)
    m2_stack(c, xsx, hi_n_via, LVL_HI["sn"])
    m3_line(c, g2x, xsx, LVL_HI["sn"])
    return X


def bridge(c, x, y_via1, level, track_x):
    """A pad at (x, y_via1) to a full-height track at track_x: Metal2 stub, Via2, Metal3 at `level`, Via2."""
    from .layout import m2_stack, m3_line, track_via2
    m2_stack(c, x, y_via1, level)
    m3_line(c, x, track_x, level)
    track_via2(c, track_x, level)


def toggle(spec):
    """TSPC toggle with dual-inverter locking loop and preset/clear (lab 5; thesis 3.5.2, 2.2.2, 6.1): the
    devices of toggle_core left of x 7.0 um, every pin on a Metal3 bridge to its track (Via2 on the track);
    B's two rows meet on the B track."""
    from .layout import m2_stack, m3_line
    s = spec["sizing"]
    LL, LU = ROW_LANE_L, ROW_LANE_U
    c = Canvas()
    frame(c, spec["outline"]["width"])
    X = toggle_core(c, s)
    t = TRACKS
    # lower row
    m2_stack(c, X["g1"], LL, LVL_LO["b"])                       # B: dual drains, SP gate pad, track
    bridge(c, X["c1"], LL, LVL_LO["b"], t["B"])
    m3_line(c, X["g1"], X["c1"], LVL_LO["b"])
    m2_stack(c, X["a0"], LL, LVL_LO["clk"])                     # CLK: SP and PN pads
    bridge(c, X["cm"], LL, LVL_LO["clk"], t["CLKB"])
    bridge(c, X["ci_pad"], LL, LVL_LO["ci"], t["CI"])
    # upper row
    for x, net, track in ((X["i1"], "bn", "BN"), (X["p0"], "pre", "PRE_N"), (X["n0"], "clr", "CLR"),
                          (X["ci_pad2"], "ci", "CI"), (X["clk_pad"], "clk", "CLKB")):
        bridge(c, x, up_y(LL), LVL_HI[net], t[track])
    bridge(c, X["e"], up_y(LU), LVL_HI["b"], t["B"])
    pin_tracks(c, spec)
    return c


def lo_t_via(c, x):
    """Via1 on lane T of the lower row at x (Metal1 pad filling the channel); returns its y."""
    from .layout import LANE_T_VIA
    return LANE_T_VIA


# -- lab 6: the carry-lookahead stage -------------------------------------------------------------
CLA_INPUT_LEVELS = [430, 1250, 1660, 2070, 2480, 2890]   # Metal3 levels of the inputs' bridges (the pads sit at 800)


def cla_core(c, s, n, ox=0):
    """The carry-lookahead stage's devices for n inputs and its local nets, shifted right by ox. Returns the
    x (absolute) of the CLK pads (lower c0, upper clk_pad), the CO contact (s2) and the input fingers.

    Lower row: c_ (N nd) | CLK (N) | c0 (rails, CLK pad) | CLK (P) | c1 (P x) | A0 | c2 (P nd) | A1 | ...
    The input fingers gate PMOS only; their pads sit below them in the empty NMOS band (y 0.80 um).
    nd joins on lane U, x on lane T. Upper row: the SP as in the lab 3 P-block (nd finger for both devices,
    PMOS CLK finger), nd coming up on a Metal2 jumper at c_. Every input PMOS has the width s["wa"]."""
    from .layout import LONG_T, LONG_T_CONT_TOP, Piece
    wn, wp, wa = s["wn"], s["wp"], s["wa"]
    LL, LU = ROW_LANE_L, ROW_LANE_U
    lo = Piece()
    cn = 1000                                        # c_: the pre-discharge NMOS's drain (nd)
    c0 = cn + PITCH
    cols = [c0 + PITCH * (k + 1) for k in range(n + 1)]  # c1 .. c(n+1): x, nd, x, nd, ...
    lo.activ("n", cn, c0, wn)
    lo.activ("p", c0, cols[0], wp)
    lo.activ("p", cols[0], cols[-1], wa)
    lo.column(cn, n=True, to="U", wn=wn)
    lo.rails(c0, wn, wp)
    for k, x in enumerate(cols):           # x columns up to a long lane T, nd columns down to lane U
        lo.column(x, p=True, to=LONG_T[1] - 80 if k % 2 == 0 else "U", wp=wa if k else max(wa, wp),
                  p_top=LONG_T_CONT_TOP)
    lo.finger(c0 - FO, "n", wn=wn)
    lo.finger(c0 + FO, "p", wp=wp)
    lo.pad(c0)
    lo.bar(c0 - FO, c0 + FO)
    fingers = [x + FO for x in cols[:-1]]
    for f in fingers:
        lo.finger(f, "p", wp=wa, lo=CLA_PAD_Y - 150)
        lo.pad(f, CLA_PAD_Y)
    nd_cols = [cn] + cols[1::2]
    lo.wire(cn - 100, nd_cols[-1] + 100, LU)
    x_cols = cols[0::2]
    if len(x_cols) > 1:
        lo.c.rect("Metal1", x_cols[0] - 100, LONG_T[0], x_cols[-1] + 100, LONG_T[1])
    c.merge(lo.c, dx=ox)

    hi = Piece()                                     # SP: s0 (rails, nd pad) | nd | s1 (N CO) | CLK (P) | s2 (P CO)
    s0 = cn
    s1, s2 = s0 + PITCH, s0 + 2 * PITCH
    clk_pad = s2 + PITCH
    hi.activ("n", s0, s1, wn)
    hi.activ("p", s0, s2, wp)
    hi.rails(s0, wn, wp)
    hi.column(s1, n=True, to="U", wn=wn)
    hi.column(s2, p=True, to="U", wp=wp)
    hi.finger(s0 + FO, "np", wn=wn, wp=wp)
    hi.finger(s1 + FO, "p", wp=wp)
    hi.gate(s0 + FO, s0)
    hi.gate(s1 + FO, clk_pad)
    hi.wire(s1 - 100, s2 + 100, LU)
    c.merge(hi.c, mirror_y=VDD_Y, dx=ox)

    # nd: lower row lane U (at c_) up to the SP's nd pad
    x = cn + ox
    c.rect("Metal1", x - 160, LU - 145, x + 160, LU + 145)
    c.rect("Via1", x - 95, LU - 95, x + 95, LU + 95)
    c.rect("Via1", x - 95, up_y(LL) - 95, x + 95, up_y(LL) + 95)
    c.rect("Metal2", x - 100, LU - 190, x + 100, up_y(LL) + 190)
    return {"c0": c0 + ox, "clk_pad": clk_pad + ox, "s2": s2 + ox, "fingers": [f + ox for f in fingers]}


CLA_PAD_Y = 800                                  # input pads: in the NMOS band, empty under the PMOS


def cla_inputs(c, X, spec, inputs):
    """Each input's pad to its track, one Metal3 level each."""
    for k, (pin, f) in enumerate(zip(inputs, X["fingers"])):
        bridge(c, f, CLA_PAD_Y, CLA_INPUT_LEVELS[k], TRACKS[spec["pins"][pin][1]])


def cla(spec):
    """Carry-lookahead stage for n inputs A0..A(n-1) (lab 6; thesis 3.5.1, figure 3.10, 6.1): a NAND
    precharge PP (NMOS CLK pre-discharges nd while CLK is high; PMOS CLK at VDD, then the n input PMOS in
    parallel from x to nd) followed by an SP (NMOS nd pulls CO low; PMOS nd at VDD and PMOS CLK pull it
    high while CLK is low): CO = A0 & ... & A(n-1), evaluated while CLK is low.

    Devices from cla_core; each input pad on a Metal2 stub and a Metal3 bridge to its track. CLK: the lower
    pad on a jumper, the upper pad on a stub, one bridge; CO from the SP's lane-U wire to the CI track."""
    from .layout import m2_stack, m3_line
    s = spec["sizing"]
    inputs = [p for p, (d, _) in spec["pins"].items() if d == "input" and p != "CLK"]
    LL, LU = ROW_LANE_L, ROW_LANE_U
    c = Canvas()
    frame(c, spec["outline"]["width"])
    X = cla_core(c, s, len(inputs))
    t = TRACKS
    lvl_clk, lvl_co = 4670, 6310                 # apart: CO is held while CLK is high
    m2_stack(c, X["c0"], LL, lvl_clk)            # CLK: lower pad on a jumper, upper pad on a stub, one bridge
    m2_stack(c, X["clk_pad"], up_y(LL), lvl_clk)
    m3_line(c, X["c0"], t["CLKB"], lvl_clk)
    c.rect("Via2", t["CLKB"] - 95, lvl_clk - 95, t["CLKB"] + 95, lvl_clk + 95)
    bridge(c, X["s2"], up_y(LU), lvl_co, t["CI"])   # CO: the SP's lane-U wire to the CI track
    cla_inputs(c, X, spec, inputs)
    pin_tracks(c, spec)
    return c


# -- lab 7: the counter's bit slice ---------------------------------------------------------------
BIT_TOGGLE_X = 480        # the toggle's devices shifted clear of B7's track (x 0.48 um, bit 7's own)
BIT_CLA_X = 6720          # the carry-lookahead stage right of the toggle: its first Metal2 0.32 um off the toggle's


def bit_slice(spec):
    """The counter element for bit i (lab 7; thesis 3.5.4, figure 7.1): the carry-lookahead stage of the
    lower bits' complements (CO = A0 & ... & A(i-1), evaluated while CLK is low) and the toggle in series,
    its CI the stage's CO (bit 0: CI tied to VDD, a divide-by-two). The toggle of toggle_core at x 0.48,
    the stage of cla_core at x 6.72 um; every pin on a Metal3 bridge to its column track (data/slice.yaml).

    Local nets inside the slice: CI on a Metal2 jumper between the toggle's two CI pads (on the VDD rail for
    bit 0) and a Metal3 wire to the stage's CO; B's lower row (dual drains, SP pad) joins its upper row
    through the preset/clear drain column on a jumper, so only the upper row bridges to the B track.
    Tracks of signals the slice passes (cell.yaml `feedthrough:`) and the column's VDD strap are drawn full
    height without pins; every local Metal2 stays left of x 12.0 um."""
    from .layout import column_tracks, m2_stack, m3_line, track_via2
    s = spec["sizing"]
    inputs = [p for p, (d, _) in spec["pins"].items() if d == "input" and p.startswith("A")]
    LL, LU = ROW_LANE_L, ROW_LANE_U
    c = Canvas()
    frame(c, spec["outline"]["width"])
    X = toggle_core(c, s, BIT_TOGGLE_X)
    track_of = lambda pin: TRACKS[spec["pins"][pin][1]]  # noqa: E731
    clk = track_of("CLK")
    # B: the lower row on a Metal3 wire to the preset/clear drains' column, a jumper up to it
    m2_stack(c, X["g1"], LL, LVL_LO["b"])
    m2_stack(c, X["c1"], LL, LVL_LO["b"])
    m2_stack(c, X["q"], up_y(LL), LVL_LO["b"])
    m3_line(c, X["g1"], X["q"], LVL_LO["b"])
    bridge(c, X["e"], up_y(LU), LVL_HI["b"], track_of("B"))
    # CLK: the lower row's two pads on one wire, the upper row's pad on another, both to the track
    m2_stack(c, X["a0"], LL, LVL_LO["clk"])
    bridge(c, X["cm"], LL, LVL_LO["clk"], clk)
    bridge(c, X["clk_pad"], up_y(LL), LVL_HI["clk"], clk)
    for x, net, pin in ((X["i1"], "bn", "BN"), (X["p0"], "pre", "PRE_N"), (X["n0"], "clr", "CLR")):
        bridge(c, x, up_y(LL), LVL_HI[net], track_of(pin))
    # CI: a jumper joining the toggle's two CI pads
    x1, x2 = X["ci_pad"], X["ci_pad2"]
    top = LVL_HI["ci"] if inputs else up_y(LL)
    c.rect("Metal2", x1 - 100, LL - 190, x2 + 100, top + 145)
    for x, y in ((x1, LL), (x2, up_y(LL))):
        c.rect("Via1", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)
        c.rect("Metal1", x - 160, y - 145, x + 160, y + 145)
    if not inputs:                                   # bit 0: carry in tied high
        xm = (x1 + x2) // 2
        c.rect("Via1", xm - VIA1 // 2, VDD_Y - VIA1 // 2, xm + VIA1 // 2, VDD_Y + VIA1 // 2)
    else:
        C = cla_core(c, s, len(inputs), BIT_CLA_X)
        m2_stack(c, C["c0"], LL, LVL_LO["clk"])          # its CLK pads on the toggle's CLK wires
        m2_stack(c, C["clk_pad"], up_y(LL), LVL_HI["clk"])
        m2_stack(c, C["s2"], up_y(LU), LVL_HI["ci"])      # CO on a Metal3 wire to the CI jumper
        track_via2(c, x2, LVL_HI["ci"])
        m3_line(c, x2, C["s2"], LVL_HI["ci"])
        cla_inputs(c, C, spec, inputs)
    column_tracks(c, spec)
    pin_tracks(c, spec)
    return c
