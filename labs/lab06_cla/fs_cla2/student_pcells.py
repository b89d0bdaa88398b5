# A student's fs_cla2 drawn as the lab hands it out: the starter layout opened in KLayout, the kit's
# SG13_dev nmos/pmos PCells placed in the lower row and wired by hand, with the drawing functions of the
# student's lab 5 toggle (labs/lab05_toggle/student_pcells.py). Written for the test suite; it shares no
# code with generator.py. Lab 7's student bit slice draws this same stage with one input (cla() below).
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
#       -rd starter=fs_cla2_starter.gds -rd out=student.gds -r student_pcells.py
#
# Plan (nm, lower row; columns every 510 from c0):
#   PP   PMOS x | A0 | nd (| A1 | x) | CLK | VDD, the NMOS nd | CLK | VSS under its last two columns. The
#        input pads hang below the PMOS in the empty NMOS band (Activ 0.07 um clear, their Metal1
#        0.185 um from the NMOS drain); the two x columns meet on a Metal2 jumper in the PMOS band.
#   SP   two columns on: PMOS VDD | nd | y1 | CLK | CO over NMOS VSS | nd | CO (as the toggle's SP).
#   nd runs on the drain lane (1720-1880) from the PP to the SP's pad; CLK, CO and every input go up
#   on Metal2 to their own Metal3 lane and on to their track.
import importlib.util
from pathlib import Path

import pya


def load(path):
    """A student script as a module (its __main__ part not run)."""
    spec = importlib.util.spec_from_file_location(Path(path).parent.name + "_student", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lab5 = load(Path(__file__).resolve().parents[2] / "lab05_toggle" / "student_pcells.py")
LANE = {"A0": 390, "A1": 800, "CLK": 1925, "CO": 2335}
TRACKS = {"CLK": 12960, "A0": 13440, "A1": 13920, "CO": 11520}


def cla(ly, top, n, c0=600, lanes=LANE, ends=TRACKS):
    """The n-input stage (n = 1 or 2) from column c0; each net's lane ends on a Via2 at ends[net]."""
    s = lab5.Sheet(ly, top)
    r = s.rect
    c = [c0 + 510 * k for k in range(n + 7)]
    nd, last, q = n - 1, n + 1, n + 3                 # PMOS nd column, the VDD/VSS column, the SP's first
    risers = {net: [] for net in lanes}
    s.mos("pmos", 1.22, n + 1, c[0], 2060)
    s.mos("nmos", 0.64, 1, c[n], 480)
    r("Metal1", c[last] - 80, 0, c[last] + 80, 480)
    r("Metal1", c[last] - 80, 3280, c[last] + 80, 3780)
    for i in range(n):                                # input pads below the PMOS, left of the NMOS
        x, g = c[i], c[i] + 255
        r("GatPoly", g - 65, 1260, g + 65, 1900)
        r("GatPoly", x - 10, 650, x + 290, 1400)
        r("Cont", x + 60, 720, x + 220, 880)
        r("Metal1", x + 35, 585, x + 245, 1015)
        r("Via1", x + 45, 705, x + 235, 895)
        risers[f"A{i}"].append((x + 140, 800))
    if n == 2:                                        # x: both ends of the PMOS chain
        s.via1(c[0], 2670)
        s.via1(c[2], 2670)
        r("Metal2", c[0] - 145, 2570, c[2] + 145, 2770)
    r("GatPoly", c[n] + 190, 1120, c[n] + 320, 2060)   # CLK from the NMOS to the PMOS, its pad beside
    r("GatPoly", c[n] + 190, 1270, c[last] + 150, 1570)
    s.pad(c[last], 1420)
    risers["CLK"].append((c[last], 1420))
    # SP: nd finger for both devices, then the PMOS CLK finger
    s.mos("pmos", 1.22, 2, c[q], 2060)
    s.mos("nmos", 0.64, 1, c[q], 480)
    r("Metal1", c[q] - 80, 0, c[q] + 80, 480)
    r("Metal1", c[q] - 80, 3280, c[q] + 80, 3780)
    r("GatPoly", c[q] + 190, 1120, c[q] + 320, 2060)
    r("GatPoly", c[q] - 150, 1270, c[q] + 320, 1570)
    s.pad(c[q], 1420, via=False)
    r("GatPoly", c[q + 1] + 190, 1270, c[q + 1] + 320, 2060)
    r("GatPoly", c[q + 1] + 190, 1270, c[q + 2] + 150, 1570)
    s.pad(c[q + 2], 1420)
    risers["CLK"].append((c[q + 2], 1420))
    # nd: PMOS nd column and NMOS drain on the lane, on to the SP's pad; CO the same way
    r("Metal1", c[nd] - 80, 1720, c[nd] + 80, 2200)
    r("Metal1", c[n] - 80, 1000, c[n] + 80, 1880)
    r("Metal1", c[nd] - 80, 1720, c[q] + 80, 1880)
    r("Metal1", c[q] - 80, 1500, c[q] + 80, 1880)
    r("Metal1", c[q + 1] - 80, 1000, c[q + 1] + 80, 1880)
    r("Metal1", c[q + 2] - 80, 1720, c[q + 2] + 80, 2200)
    r("Metal1", c[q + 1] - 80, 1720, c[q + 2] + 80, 1880)
    s.via1(c[q + 1], 1775, across=True)
    risers["CO"].append((c[q + 1], 1775))
    for net, points in risers.items():
        for x, y in points:
            s.riser(x, y, lanes[net])
        xs = [x for x, _ in points]
        if net in ends:
            xs.append(ends[net])
            r("Via2", ends[net] - 95, lanes[net] - 95, ends[net] + 95, lanes[net] + 95)
        s.lane(lanes[net], xs)


if __name__ == "__main__":
    layout = pya.Layout()
    layout.read(starter)   # noqa: F821  (starter and out come from klayout -rd)
    layout.technology_name = "sg13g2"
    cla(layout, layout.top_cell(), 2)
    layout.write(out)      # noqa: F821
