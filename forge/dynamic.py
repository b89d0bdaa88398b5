"""Dynamic TSPC stages and blocks of labs 2 and 3, drawn on the shared slice frame.

One drawer per kind; a cell's spec says which device each stacked finger gates (Row.stack2
b_gates), so the N- and P- variants share the drawing:
- c2mos_stage: the stacked stage in the lower row, drawn leftward from its D pad to its CLK pad,
  then an output inverter to Y (lab 2);
- precharge_stage: drawn rightward from its CLK pad to its D pad, then the inverter (lab 3);
- block: the precharge stage in the lower row, the C2MOS stage in the upper row, the pre-node
  across the VDD rail on a short Metal2 jumper at a free grid x (no track there), Y unbuffered;
- flip_flop: the block, then a full latch FL beside the precharge stage in the lower row (lab 4).
"""
from .layout import (CONT, ENDCAP, FINGER_L, FINGER_OFF, H, M1_END, PAD_HALF, PAD_HALF_X, PITCH, POLY_PAD_HALF,
                     STRIP_HALF, VIA1, ROW, Canvas, Row, TRACKS, VDD_Y, frame, next_stage_column, pin_tracks, track)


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
