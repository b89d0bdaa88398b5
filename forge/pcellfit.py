"""Does the slice frame admit the kit's SG13_dev PCells? Measured with the kit's DRC (docs/pcell-fit.md).

For each lab cell, every distinct device of its hand CDL (model, W per finger, L, ng) is placed as a
kit PCell (nmos, pmos, nmosHV, pmosHV; KLayout in batch with the kit's KLAYOUT_PATH, technology
sg13g2, parameters as strings) in both rows of the cell's frame, at the row plan's heights: thin
oxide NMOS Activ from y 0.48, PMOS Activ up to 3.28 (data/slice.yaml row). Thick-oxide devices sit
on the thick-oxide plan (data/slice.yaml thick_oxide: NMOS Activ from 0.95, PMOS Activ up to 3.16),
0.62 um inside the cell's thick-oxide zone (labs 8, 10b: the frame draws the zone's ThickGateOx,
cuts the VDD tap and raises the NWell there); lab 9, whose frame has no zone (its thick-oxide NWell
is on VDDH), is measured with the VDD tap and 1.2 V NWell kept 1.8 um off the devices, without and
with one ThickGateOx over both rows. Nothing is wired: the question is only whether the devices, as
the kit draws them, sit in the frame without a DRC error.

python -m forge.pcellfit [LAB PREFIX ...] prints one line per cell and variant.
"""
import json
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .layout import FRAME, H, ROW, THICK, Canvas, cell_frame, frame, write_gds
from .tech import KIT

KLAYOUT_PATH = KIT / "libs.tech" / "klayout"
PCELL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}

# PCell geometry (nm), measured on the kit's PCells (docs/pcell-fit.md, "PCell geometry")
LV_PITCH = 510            # finger pitch; Activ length = 300 + ng * 510 at L 0.13
HV_STEP = 830             # finger pitch at L 0.45; Activ length = 300 + ng * 830
TGO_N = 520               # nmosHV: ThickGateOx past the Activ, above and below
TGO_P = 620               # pmosHV: ThickGateOx and NWell past the Activ on every side
NW_D1 = 620               # NWell to N+ Activ under TGO (thick-oxide NMOS)
TGO_B = 270               # TGO to Activ outside it (the rail taps)
TGO_E = 860               # TGO to TGO
ACT_SPACE = 600           # between two PCells' Activ in a row (Act.b 0.21 with the gate end caps' room)


@dataclass(frozen=True)
class Kind:
    model: str
    w_finger: int        # nm
    l: int               # nm
    ng: int

    @property
    def hv(self):
        return "_hv_" in self.model

    @property
    def p(self):
        return "pmos" in self.model

    def length(self):
        return 300 + self.ng * (HV_STEP if self.hv else LV_PITCH) + (self.l - (450 if self.hv else 130))

    def params(self):
        return {"w": f"{self.w_finger * self.ng / 1000:g}u", "l": f"{self.l / 1000:g}u", "ng": str(self.ng)}


def kinds(cdl: Path):
    from .schematic import read_cdl
    out = []
    for d in read_cdl(cdl).devices:
        um = lambda v: round(float(v.rstrip("u")) * 1000)   # noqa: E731
        k = Kind(d.model, um(d.w) // int(d.ng), um(d.l), int(d.ng))
        if k not in out:
            out.append(k)
    return out


def y_bottom(k: Kind):
    """Activ bottom of a device in the lower row: thin oxide on the row plan, thick oxide on the
    thick-oxide plan (data/slice.yaml thick_oxide: the nmosHV PCell's TGO 0.43 um from the VSS rail,
    TGO.e to a stacked slice's; the pmosHV PCell's TGO and NWell ending on the VDD rail's centre)."""
    if not k.hv:
        return ROW["nmos_bottom"] if not k.p else ROW["pmos_top"] - k.w_finger
    return THICK["nmos_bottom"] if not k.p else THICK["pmos_top"] - k.w_finger


def stackable(ks):
    """Can every thick-oxide PMOS sit above every thick-oxide NMOS in one x column? The PMOS PCell's
    NWell (0.62 um below its Activ) must keep NW.d1 0.62 um from the NMOS Activ."""
    n_top = max((y_bottom(k) + k.w_finger for k in ks if k.hv and not k.p), default=0)
    nw_bottom = min((y_bottom(k) - TGO_P for k in ks if k.hv and k.p), default=H)
    return nw_bottom - NW_D1 >= n_top


def plan(spec, cdl):
    """Placements (pcell, params, x, y, upper): every distinct device in the lower row and, mirrored,
    in the upper; where they do not fit in one row's width, the devices of each kind alternate between
    the rows. Thick oxide at the left, its PMOS above its NMOS where the vertical budget allows (else
    beside them), thin oxide to the right. Returns the placements and the thick-oxide x ranges."""
    try:
        return _plan(spec, cdl, split=False)
    except ValueError:
        return _plan(spec, cdl, split=True)


def _plan(spec, cdl, split):
    ks = kinds(cdl)
    width = spec["outline"]["width"]
    vddh = any(t == "strap" for _, t in spec["pins"].values())
    places, hv_x = [], []
    for row in (False, True):
        def mine(group):
            return [k for i, k in enumerate(group) if not split or i % 2 == row]

        def put(k, x):
            if x + k.length() > width - 300:
                raise ValueError(f"{spec['cell']}: the devices do not fit in the rows")
            places.append((PCELL[k.model], k.params(), x, y_bottom(k), row))
            return x + k.length()

        zone = spec["outline"].get("thick_oxide")
        x0 = zone[0] + THICK["margin"] if zone else 300 + TGO_P
        hv_end = x0
        for group in (mine([k for k in ks if k.hv and not k.p]), mine([k for k in ks if k.hv and k.p])):
            x = x0
            for k in group:
                end = put(k, x)
                hv_x.append((x, end))
                hv_end = max(hv_end, end)
                x = end + ACT_SPACE + 2 * TGO_P
            if group and not stackable(ks):
                x0 = hv_end + NW_D1 + TGO_P + 10    # the PMOS beside the NMOS, NW.d1 apart
        any_hv = any(k.hv for k in ks)
        lv_x0 = (hv_end + TGO_P + 1800 + 310 if vddh else zone[1] + TGO_B + ACT_SPACE) if any_hv else 300
        for group in (mine([k for k in ks if not k.hv and not k.p]), mine([k for k in ks if not k.hv and k.p])):
            x = lv_x0
            for k in group:
                x = put(k, x) + ACT_SPACE
    return places, hv_x


def frame_variant(spec, variant, hv_x):
    """The cell's frame as forge.layout draws it ('frame': a shifter slice's thick-oxide zone
    included), or for lab 9 (VDDH NWell, no zone in its frame) the frame with the VDD tap and the
    1.2 V NWell 1.8 um (NW.b1) clear of the thick-oxide devices ('cut'), plus one ThickGateOx over
    both rows' devices ('cut+tgo')."""
    c = Canvas()
    w = spec["outline"]["width"]
    if variant == "frame":
        cell_frame(c, spec)
        return c
    lo = min(a for a, _ in hv_x) - TGO_P
    hi = max(b for _, b in hv_x) + TGO_P
    nw_lv = hi + 1800
    frame(c, w, nwell=False, vdd_tap=(nw_lv + 300, w), psd=(nw_lv, w))
    c.rect("NWell", nw_lv, FRAME["nwell"][0], w + 240, FRAME["nwell"][1])
    if variant == "cut+tgo":
        c.rect("ThickGateOx", lo, TGO_E // 2, hi, H - TGO_E // 2)
    return c


KLAYOUT_SCRIPT = r'''
import json, pya
spec = json.load(open(spec_path))
ly = pya.Layout()
ly.read(spec["frame"])
ly.technology_name = "sg13g2"
top = ly.top_cell()
for name, params, x, y, upper in spec["places"]:
    pc = ly.create_cell(name, "SG13_dev", params)
    if pc is None:
        raise SystemExit("no PCell " + name)
    t = pya.Trans(pya.Trans.M0, x, spec["H"] - y) if upper else pya.Trans(x, y)
    top.insert(pya.CellInstArray(pc.cell_index(), t))
    # a wire on every source/drain strip: an unwired PCell's narrow strip is below M1.d (0.09 um2);
    # it grows away from the device's rail (an NMOS's VSS below it, a PMOS's VDD above it)
    m1 = ly.layer(8, 0)
    for poly in pya.Region(pc.begin_shapes_rec(m1)).merged().each():
        if poly.area() < 90000:
            b = poly.bbox()
            grow = (0, 300) if name.startswith("nmos") else (-300, 0)
            top.shapes(m1).insert(pya.Box(b.left, b.bottom + grow[0], b.right, b.top + grow[1]).transformed(t))
ly.write(spec["out"])
'''


def build_gds(spec, cdl, variant, out: Path):
    """Frame + PCells written to `out` (top cell = the lab's cell); returns the placements."""
    places, hv_x = plan(spec, cdl)
    out.parent.mkdir(parents=True, exist_ok=True)
    frame_gds = write_gds(frame_variant(spec, variant, hv_x), spec["cell"], out.with_suffix(".frame.gds"))
    with tempfile.TemporaryDirectory() as tmp:
        js, script = Path(tmp) / "spec.json", Path(tmp) / "place.py"
        js.write_text(json.dumps({"frame": str(frame_gds), "out": str(out), "H": H, "places": places}))
        script.write_text(KLAYOUT_SCRIPT)
        env = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH))
        # no time limit: our script placing a known list of the kit's PCells
        proc = subprocess.run(["klayout", "-zz", "-rd", f"spec_path={js}", "-r", str(script)],
                              capture_output=True, text=True, env=env)
    if proc.returncode or not out.exists():
        raise RuntimeError(f"klayout PCell placement failed: {proc.stdout[-800:]} {proc.stderr[-800:]}")
    return places


def variants(spec, cdl):
    hv = any(k.hv for k in kinds(cdl))
    vddh = any(t == "strap" for _, t in spec["pins"].values())
    return ["cut", "cut+tgo"] if hv and vddh else ["frame"]


def main(argv=None):
    from concurrent.futures import ThreadPoolExecutor
    from . import build, signoff
    from .grading import Lab
    from .tech import BUILD, cpus
    args = sys.argv[1:] if argv is None else argv
    jobs = []
    for folder in build.lab_folders(args):
        lab = Lab(folder)
        for v in variants(lab.spec, lab.netlist):
            out = BUILD / "pcellfit" / lab.name / f"{v}.gds"
            build_gds(lab.spec, lab.netlist, v, out)
            jobs.append((lab, v, out))

    def drc(job):
        lab, v, out = job
        return signoff.run_drc(out, lab.cell, out.parent / f"drc_{v}")

    with ThreadPoolExecutor(max(1, cpus() // 2)) as pool:
        results = list(pool.map(drc, jobs))
    for (lab, v, out), r in zip(jobs, results):
        devices = ", ".join(f"{PCELL[k.model]} {k.w_finger / 1000:g}/{k.l / 1000:g} ng{k.ng}" for k in kinds(lab.netlist))
        print(f"{lab.name:28s} {v:8s} DRC {r.errors:3d} {dict(sorted(r.by_rule.items()))}  [{devices}]")
    return 0


if __name__ == "__main__":
    sys.exit(main())
