# A student's fs_bit1 drawn as the lab hands it out: the starter layout (with the column's pinless tracks
# and VDD strap) opened in KLayout, and the student's own lab 5 toggle and lab 6 one-input carry-lookahead
# stage drawn in it with the kit's SG13_dev nmos/pmos PCells (labs/lab05_toggle/student_pcells.py,
# labs/lab06_cla/fs_cla2/student_pcells.py). Written for the test suite; it shares no code with
# generator.py or make_cells.py.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
#       -rd starter=fs_bit1_starter.gds -rd out=student.gds -r student_pcells.py
#
# Plan (nm): the toggle as in lab 5 (devices 450-7870), its lanes run on to this slice's tracks; the
# stage from column 8160 (devices up to 11410, 0.49 um clear of the CLKSTA track). The stage's CO rises
# straight onto the toggle's CI lane, its CLK risers onto the toggle's CLK lane.
import importlib.util
from pathlib import Path

import pya

spec = importlib.util.spec_from_file_location(
    "fs_cla2_student", Path(__file__).resolve().parents[2] / "lab06_cla" / "fs_cla2" / "student_pcells.py")
lab6 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lab6)
C0 = 8160
CO_X = C0 + 510 * 5                                   # the stage's CO riser (column q + 1)

layout = pya.Layout()
layout.read(starter)   # noqa: F821  (starter and out come from klayout -rd)
layout.technology_name = "sg13g2"
top = layout.top_cell()
lab6.lab5.toggle(layout, top, 0, {"B": 17280, "BN": 13920, "PRE_N": 20640, "CLR": 24480, "CLK": 12960,
                                  "CI": CO_X})
lane = lab6.lab5.LANE
lab6.cla(layout, top, 1, C0, lanes={"A0": 390, "CLK": lane["CLK"], "CO": lane["CI"]}, ends={"A0": 13440})
layout.write(out)      # noqa: F821
