"""SG13G2 layer map (kit names, GDS numbers from the kit's sg13g2.lyp) and kit paths."""
import os
from pathlib import Path

from . import spec

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
KLAYOUT_TECH = KIT / "libs.tech" / "klayout" / "tech"
RUN_DRC = KLAYOUT_TECH / "drc" / "run_drc.py"
RUN_LVS = KLAYOUT_TECH / "lvs" / "run_lvs.py"
NGSPICE_DIR = KIT / "libs.tech" / "ngspice"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"
IO_LIB = KIT / "libs.ref" / "sg13g2_io"
TOOLS_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))     # OpenROAD-flow-scripts
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"

# (layer, datatype); drawing / pin / text purposes as the kit uses them
LAYER = {
    "Activ": (1, 0), "Activ.pin": (1, 2),
    "GatPoly": (5, 0), "GatPoly.pin": (5, 2),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "TEXT": (63, 0),
    "prBoundary": (189, 4),
}
NAME_OF = {v: k for k, v in LAYER.items()}

# Kit rule values the generators design to (docs/main_rules.md, extra_rules.md); the kit deck decides.
RULE_NM = {
    "Cnt.a": 160, "Cnt.b": 180, "Cnt.c": 70, "Cnt.d": 70, "Cnt.e": 140, "Cnt.f": 110,
    "Gat.a": 130, "Gat.b": 180, "Gat.c": 180, "Gat.d": 70,
    "M1.a": 160, "M1.b": 180, "M2.a": 200, "M2.b": 210, "V1.a": 190, "V1.b": 220,
    "Act.a": 150, "Act.b": 210,
}

# The three corners (data/spec.yaml `corners:`): name -> (kit model section, VDD, temperature C),
# the Liberty file suffix, and the second supply of the 3.3 V control domain (labs 8-10; pins in
# that domain are named in cell.yaml `domains:`).
CORNERS = {name: (c["models"], c["vdd"], c["temp_c"]) for name, c in spec.corners().items()}
LIB_SUFFIX = {name: c["liberty"] for name, c in spec.corners().items()}
VDDH = {name: c["vddh"] for name, c in spec.corners().items()}


def cpus():
    """CPUs this process may run on (taskset, cgroups), not the machine's count."""
    return max(1, len(os.sched_getaffinity(0)))


def pin_volts(spec, pin, corner):
    """Logic-high level of a pin: VDDH for pins in the 3.3 V domain, else the corner's VDD."""
    if spec.get("domains", {}).get(pin) == "VDDH":
        return VDDH[corner]
    return CORNERS[corner][1]
