"""Reference layout of the clamp-low isolation cell, drawn on the shared slice frame."""
from forge.layout import Canvas, Row, TRACKS, frame, next_stage_column, track


def build(spec):
    size = spec["sizing"]
    c = Canvas()
    frame(c, spec["outline"]["width"])
    low = Row(size["wn"], size["wp"])
    # ISO -> isob (inverter, input pad on the ISO track)
    drain, last = low.inverter(TRACKS["ISO"], 1, via_in=True)
    # NAND2: A (VSS side) = isob from lane L, B = D on its track
    col = next_stage_column(last)
    low.connect_l(drain, col)
    out_x = low.nand2(col, TRACKS["ISO_D"], via_b=True)
    # output inverter to Q
    col = next_stage_column(TRACKS["ISO_D"])
    low.connect_u_down(out_x, col)
    drain, last = low.inverter(col, 1)
    low.connect_l(drain, TRACKS["ISO_Q"])
    low.via1(TRACKS["ISO_Q"], low.lane_l)
    c.merge(low.c)
    for name in ("ISO", "ISO_D", "ISO_Q"):
        track(c, name, pin=False)
    for pin, (_, t) in spec["pins"].items():
        if t != "rail":
            x = TRACKS[t]
            w = 100
            c.rect("Metal2.pin", x - w, 0, x + w, 7560)
            c.label("Metal2.text", pin, x, 7560 // 2)
    return c
