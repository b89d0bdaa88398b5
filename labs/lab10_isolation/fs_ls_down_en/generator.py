"""Reference layout of the 3.3-to-1.2 V shifter with clamp-low enable, on the shared slice frame.
The thick-oxide inverter sits in the cell's thick-oxide zone (cell.yaml outline), its input pad in
the mid gap under the LSE_A track, right of its drain column."""
from forge.hvlayout import check_zone, hv_inverter, hv_output
from forge.layout import PITCH, Canvas, Row, TRACKS, cell_frame, next_stage_column, pin_tracks


def build(spec):
    size = spec["sizing"]
    c = Canvas()
    cell_frame(c, spec)
    row = Row(size["wn"], size["wp"])
    drain, span = hv_inverter(row, size["hv_column"], TRACKS["LSE_A"], size["hv_fingers"])
    check_zone(spec, span)
    col = size["nor_column"]
    hv_output(row, drain, col)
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
