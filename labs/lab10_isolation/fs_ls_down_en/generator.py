"""Reference layout of the 3.3-to-1.2 V shifter with clamp-low enable, on the shared slice frame."""
from forge.hvlayout import hv_inverter
from forge.layout import H, PITCH, Canvas, Row, TRACKS, frame, next_stage_column, pin_tracks


def build(spec):
    size = spec["sizing"]
    w = spec["outline"]["width"]
    c = Canvas()
    frame(c, w)
    row = Row(size["wn"], size["wp"])
    drain, _ = hv_inverter(row, TRACKS["LSE_A"], size["hv_fingers"])
    col = size["nor_column"]
    row.connect_l(drain, col)
    out_x = row.nor2(col, TRACKS["LSE_ISO"], via_b=True)
    col = next_stage_column(TRACKS["LSE_ISO"])
    row.connect_u_down(out_x, col)
    drain, last = row.inverter(col, size["buffer"][0])
    for nf in size["buffer"][1:]:
        col = last + PITCH
        row.connect_l(drain, col)
        drain, last = row.inverter(col, nf)
    row.connect_l(drain, TRACKS["LSE_Y"])
    row.via1(TRACKS["LSE_Y"], row.lane_l)
    c.merge(row.c)
    pin_tracks(c, spec)
    return c
