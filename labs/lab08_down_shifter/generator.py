"""Reference layout of the two-bit 3.3-to-1.2 V input shifter, drawn on the shared slice frame.

Both bits' thick-oxide inverters share one x span (the cell's thick-oxide zone, cell.yaml outline),
bit 0 in the lower row, bit 1 mirrored in the upper; each input pad sits in the mid gap under its
track, left of the drain column."""
from forge.hvlayout import check_zone, hv_inverter, hv_output
from forge.layout import Canvas, Row, TRACKS, VDD_Y, cell_frame, pin_tracks


def channel(spec, a, y, shift):
    size = spec["sizing"]
    row = Row(size["wn"], size["wp"])
    drain, span = hv_inverter(row, size["hv_column"], TRACKS[a], size["hv_fingers"])
    check_zone(spec, span)
    col = size["lv_column"] + shift
    hv_output(row, drain, col)
    row.gate_pad(col)
    drain, _ = row.inverter(col, 1)
    row.connect_l(drain, TRACKS[y])
    row.via1(TRACKS[y], row.lane_l)
    return row.c


def build(spec):
    c = Canvas()
    cell_frame(c, spec)
    c.merge(channel(spec, "DS_A0", "DS_Y0", 0))
    c.merge(channel(spec, "DS_A1", "DS_Y1", TRACKS["DS_A1"] - TRACKS["DS_A0"]), mirror_y=VDD_Y)
    pin_tracks(c, spec)
    return c
