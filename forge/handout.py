"""What a student is handed, per lab cell: build/handout/<lab>/ (or <lab>/<cell>/ for a lab with several cells).

lab_sheet.md (one page: objective, circuit and its thesis section, pins and tracks, the slice
outline's numbers, devices by PCell or by hand, points per stage and what this lab's simulation
asks, how to run the checker), the xschem schematic, symbol and its picture (SVG exported by xschem),
the hand CDL, the starter GDS (forge/starter.py), the Verilog model and the stimulus.

python -m forge.handout [LAB PREFIX ...]   (make handout LAB=lab02, make handouts)
"""
import re
import shutil
import sys
from pathlib import Path

from . import schematic, starter
from .grading import Lab
from .layout import FRAME, ROW, THICK, TRACKS
from .tech import BUILD, CORNERS, REPO, VDDH

OUT = BUILD / "handout"
# The pulse-counter thesis, found by its title in the reference documents' index (the index names
# each document's file; a file name is never fixed here).
THESIS_TITLE = "4-7GHz Tunable Programmable Pulse Generator in 65nm CMOS"
THESIS_PLACES = [REPO.parent / "shared" / "seeds", REPO.parent.parent / "shared" / "seeds"]


def thesis_path(places=None):
    """The thesis's text, by its title in <place>/INDEX.md; an error naming every place looked in."""
    places = THESIS_PLACES if places is None else places
    looked = []
    for place in places:
        index = Path(place) / "INDEX.md"
        looked.append(str(index))
        if not index.is_file():
            continue
        for line in index.read_text().splitlines():
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if line.startswith("|") and len(cells) >= 2 and cells[0] == THESIS_TITLE:
                path = Path(place) / cells[1]
                if path.is_file():
                    return path
                looked[-1] += f" (lists it as {cells[1]}, not there)"
    raise FileNotFoundError(f"the thesis '{THESIS_TITLE}' is not found by its title in: {'; '.join(looked)}")


def thesis_sections(places=None):
    """Section number -> title, from the thesis's table of contents."""
    out = {}
    for line in thesis_path(places).read_text(errors="replace").splitlines():
        m = re.match(r"^(\d+(?:\.\d+)+)\.?\s+(.+?)\s*(?:\.\s*){3,}\s*\d+\s*$", line)
        if m and m.group(1) not in out:
            out[m.group(1)] = re.sub(r"\s*<sup>(.*?)</sup>\s*", r"\1", m.group(2)).strip()
    return out


def description(lab: Lab):
    """The cell.yaml header comment: the project's own description of the circuit."""
    lines = []
    for line in (lab.folder / "cell.yaml").read_text().splitlines():
        if not line.startswith("#"):
            break
        lines.append(line.lstrip("#").strip())
    return " ".join(lines)


def circuit_text(lab: Lab):
    """The description without its opening 'Lab N, cell M:'."""
    text = re.sub(r"^Lab \w+(, (cell|bit) \d+)?:\s*", "", description(lab))
    return text[:1].upper() + text[1:]


def thesis_refs(lab: Lab):
    """The section numbers in the description's '(thesis ...)': figures and tables named there are not sections."""
    m = re.search(r"\(thesis ([^)]*)\)", description(lab))
    if not m:
        return []
    text = re.sub(r"(appendix\s+)?(figures?|tables?)\s+[\d.]+((\s*,\s*|\s+and\s+)[\d.]+)*", "", m.group(1))
    return re.findall(r"\d+(?:\.\d+)+", text)


def device_classes(lab: Lab):
    return sorted({d.model for d in schematic.read_cdl(lab.netlist).devices})


def pcell_note(lab: Lab):
    """Which devices the student draws with the kit's PCells and which by hand (docs/pcell-fit.md)."""
    models = device_classes(lab)
    lv = [m for m in models if "_lv_" in m]
    hv = [m for m in models if "_hv_" in m]
    lines = []
    if lv:
        lines.append(f"- {', '.join(lv)}: the kit's SG13_dev PCells `nmos`/`pmos` fit the row plan as they are "
                     "(NMOS Activ from y 0.48, PMOS Activ up to 3.28; both rows; kit DRC 0 errors, docs/pcell-fit.md). "
                     "Multi-finger devices: one PCell with `ng` fingers at the 0.51 um pitch.")
    if hv and starter.has_vddh(lab.spec):
        lines.append(f"- {', '.join(hv)}: the kit's `nmosHV`/`pmosHV` PCells fit this frame, placed so: each latch "
                     "pull-down (`nmosHV`, Activ from y 0.95 um: its PCell's ThickGateOx, 0.52 um past it, keeps "
                     "TGO.e to a stacked slice's) with its 0.30 um latch PMOS above it (Activ from y 2.83 um: the "
                     "PCell's NWell, 0.62 um past it, keeps NW.d1 0.62 um from the NMOS); the output inverter's "
                     "0.64 um PMOS beside its NMOS, not above it: above, its Activ would end at y 3.47 um and the "
                     "PCell's Metal1 0.09 um from the VDD rail (M1.b asks 0.18), so place it in y 2.74-3.38 um "
                     "with its NWell 0.62 um clear of the NMOS sideways. Drawn by hand: one NWell over every HV PMOS "
                     "(0.62 um from every HV NMOS; the PCells' NWells alone leave NW.b1 gaps), its N+ tie to VDDH "
                     "as Activ, Cont and Metal1 0.62 um inside the NWell (NW.e1; without a tie LU.a; the kit's "
                     "`ntap1` PCell is extracted by the kit LVS as a device of its own, `ntap1 1 vs 0`, that the "
                     "netlist does not have), the 1.2 V NWell 1.8 um away (NW.b1) with its VDD tap, and one "
                     "ThickGateOx over every thick-oxide device (the PCells' own leave TGO.e gaps).")
    elif hv:
        z1, z2 = lab.spec["outline"]["thick_oxide"]
        m = THICK["margin"]
        lines.append(f"- {', '.join(hv)}: the kit's SG13_dev PCells `nmosHV`/`pmosHV` fit this slice's thick-oxide "
                     f"zone, x {z1 / 1000:.2f}-{z2 / 1000:.2f} um (the starter draws its ThickGateOx over both rows, "
                     f"no VDD tap within {THICK['tap_clear'] / 1000:.2f} um of it, its NWell from y "
                     f"{THICK['nwell'][0] / 1000:.2f} um): place each device's Activ {m / 1000:.2f} um inside the zone, "
                     f"the `nmosHV` from y {THICK['nmos_bottom'] / 1000:.2f} um and the `pmosHV` up to y "
                     f"{THICK['pmos_top'] / 1000:.2f} um (mirrored in the upper row). The PCells' own ThickGateOx "
                     "(0.52 um past the NMOS, 0.62 um past the PMOS, with its NWell) then sits inside the zone's, "
                     "and the kit DRC is clean (docs/pcell-fit.md). Join each finger's gate between the two PCells "
                     "in poly; the input pad fits in the mid gap (the reference puts it at y 1.95 um).")
    if (lab.folder / "student_pcells.py").exists():
        lines.append(f"- A layout drawn this way from the starter earns 100 (`labs/{lab.name}/student_pcells.py`, "
                     "a KLayout script: PCells placed, the rest drawn by hand).")
    return lines


def stimulus_notes(lab: Lab):
    """The stimulus file's comment lines (what its vectors exercise) and its vector count."""
    from .model import read_stimulus
    text = lab.stimulus.read_text()
    notes = [line.lstrip("#").strip() for line in text.splitlines() if line.startswith("#")]
    names, vectors = read_stimulus(lab.stimulus)
    return notes, names, vectors


def sheet(lab: Lab) -> str:
    spec = lab.spec
    cell = lab.cell
    w, h = spec["outline"]["width"], spec["outline"]["height"]
    um = lambda v: f"{v / 1000:.2f}"      # noqa: E731
    refs = thesis_refs(lab)
    sub = schematic.read_cdl(lab.netlist)
    notes, names, vectors = stimulus_notes(lab)
    domains = spec.get("domains", {})
    lab_no = re.match(r"lab0*(\d+[a-z]?)", lab.name).group(1)
    out = [f"# Lab {lab_no}: {spec.get('title', cell)} (`{cell}`)", "",
           f"**Objective.** Draw the full-custom layout of `{cell}` on the SG13G2 slice frame, starting from "
           f"`{cell}_starter.gds`, so that the checker grades it 100/100: kit DRC clean, kit LVS equal to the "
           f"schematic (`{cell}.cdl`), and the extracted layout behaving as the Verilog model `{cell}.v` at the "
           "typical, slow and fast corners" + (", and the lab's lesson measured on it" if spec.get("objectives")
                                                else "") + ".", "",
           "## Circuit", "", circuit_text(lab), ""]
    if refs:
        sections = thesis_sections()
        unknown = [r for r in refs if r not in sections]
        if unknown:
            raise ValueError(f"{lab.folder / 'cell.yaml'} cites thesis sections {unknown}, not in its contents")
        named = "; ".join(f"{r} {sections[r]}" for r in refs)
        out.append(f"From the pulse-counter thesis ({THESIS_TITLE}, NTNU master's thesis), section {named}.")
    else:
        out.append("Not in the pulse-counter thesis: this cell is the counter's interface to the 3.3 V control "
                   "domain, added for SG13G2 (docs/shifters.md compares it with the kit's IO level shifters).")
    out += ["", f"{len(sub.devices)} transistors, drawn in `{cell}.sch` with the kit's xschem symbols "
            f"({', '.join(device_classes(lab))}):", "", f"![schematic]({cell}.svg)", "",
            "## Pins and Metal2 tracks", "", "| pin | direction | where | function |", "|---|---|---|---|"]
    for pin, (direction, track) in spec["pins"].items():
        where = (f"Metal2 track {track}, x = {um(TRACKS[track])} um, full height" if track in TRACKS else
                 "Metal1 rail" + (" y = 0 and 7.56 um" if pin == "VSS" else " y = 3.78 um") if track == "rail"
                 else "Metal3 strap over the VDD rail, 0.50 um wide")
        func = spec.get("function", {}).get(pin, "")
        func = "the latch's state" if func == "IQ" else func
        if pin in domains:
            func = (func + "; " if func else "") + f"3.3 V domain (driven at {VDDH['typ']} V typ, {VDDH['slow']} V slow)"
        out.append(f"| {pin} | {direction} | {where} | {func} |")
    out += ["", "## Slice outline (data/slice.yaml; the starter draws it)", "",
            f"- {um(w)} x {um(h)} um, prBoundary (189/4) from the origin; width on the {um(FRAME['grid'])} um grid.",
            f"- Metal1 rails {um(2 * FRAME['rail_half_width'])} um wide centred on y 0 (VSS), {um(FRAME['vdd_rail_y'])} "
            f"(VDD), {um(h)} (VSS); taps under them: Activ {um(2 * FRAME['tap_activ_half'])} um tall, contacts "
            f"every {um(FRAME['tap_pitch'])} um (pSD under VSS, NWell under VDD).",
            f"- NWell band y {um(FRAME['nwell'][0])}-{um(FRAME['nwell'][1])}; lower row NMOS Activ from y "
            f"{um(ROW['nmos_bottom'])} (W <= {um(ROW['nmos_width_max'])} per finger), PMOS Activ up to y "
            f"{um(ROW['pmos_top'])} (W <= {um(ROW['pmos_width_max'])}); the upper row is the mirror about the VDD rail.",
            f"- Signal pins: full-height Metal2 tracks {um(FRAME['m2_track_width'])} um wide, pin shape (10/2) and "
            "label (10/25) named as the pin; power labels on Metal1.text (8/25)."]
    if "feedthrough" in spec:
        from .layout import SLICE
        out.append(f"- A slice of the counter column: the starter also draws, without pins, the tracks of the column's "
                   f"signals that pass this slice ({', '.join(spec['feedthrough'])}) and the column's VDD strap (Metal2 at "
                   f"x {um(SLICE['column']['vdd_strap'])} um, a Via1 on the VDD rail); keep your own Metal2 off them "
                   "and keep them: stacked slices join through them alone (docs/slice.md).")
    if spec["outline"].get("thick_oxide"):
        z1, z2 = spec["outline"]["thick_oxide"]
        out.append(f"- Thick-oxide zone x {um(z1)}-{um(z2)} um (cell.yaml outline): one ThickGateOx y "
                   f"{um(THICK['tgo'][0])}-{um(THICK['tgo'][1])} um over both rows, no VDD tap within "
                   f"{um(THICK['tap_clear'])} um of it, the NWell band raised to y {um(THICK['nwell'][0])}-"
                   f"{um(THICK['nwell'][1])} um within it (NW.d1 from the HV NMOS); the 3.3 V-input inverters go here.")
    if starter.has_vddh(spec):
        out.append("- This cell's starter has no NWell, no VDD tap and no PMOS pSD: place the 3.3 V NWell (on VDDH) "
                   "and keep the 1.2 V NWell with its VDD tap 1.8 um from it (NW.b1). Until the VDD tap is drawn the "
                   "outline stage reports it missing.")
    out += ["", "## Devices: kit PCells or by hand", ""] + pcell_note(lab)
    pts = lab.points
    out += ["", "## Grading (checker.py)", "", "| stage | points | what it checks here |", "|---|---|---|",
            f"| outline | {pts['outline']} | size, rails, taps, the pin tracks above with pin shapes and labels, no other labels |",
            f"| drc | {pts['drc']} | kit run_drc.py --no_density: 0 errors |",
            f"| lvs | {pts['lvs']} | kit run_lvs.py against `{cell}.cdl` ({len(sub.devices)} devices) |"]
    for k, (corner, (_, vdd, temp)) in enumerate(CORNERS.items()):
        what = (f"Magic extraction, ngspice at {vdd:.2f} V {temp:.0f} C: the {len(vectors)} vectors of `stimulus.txt` "
                f"({', '.join(names)}), one per 2 ns, outputs sampled at 90 % of each period (20 fF loads) equal "
                f"`{cell}.v`") if k == 0 else f"the same at {vdd:.2f} V {temp:.0f} C"
        out.append(f"| sim_{corner} | {pts[f'sim_{corner}']} | {what} |")
    if "objective" in pts:
        out.append(f"| objective | {pts['objective']} | this lab's lesson, measured on the extracted layout "
                   "(README, Grading: the per-lab objective) |")
    out += ["| energy | 0 | energy per output transition and delay, reported as ratios to the reference layout's |", ""]
    if domains:
        out.append(f"Inputs in the 3.3 V domain ({', '.join(domains)}) swing to VDDH in every bench: "
                   + ", ".join(f"{v} V ({c})" for c, v in VDDH.items()) + ".")
    if notes:
        out.append("What the stimulus asks (its own comments): " + " ".join(notes))
    where = f"labs/{lab.name}"
    out += ["", "## Running the checker", "",
            f"Open the starter with the kit's technology: `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout "
            f"klayout -e -n sg13g2 {cell}_starter.gds`; keep the top cell `{cell}`. Grade from the course "
            f"repository: `.venv/bin/python {where}/checker.py my_{cell}.gds` (add `--json` for a machine-readable "
            "result). Each stage prints its points and the reason; the last line is `grade: N/100`. The starter "
            "as handed out passes the outline stage" + (" except the VDD tap" if starter.has_vddh(spec) else "")
            + "; LVS and simulation fail until the devices are drawn.", "",
            f"Files: `{cell}.sch`, `{cell}.sym`, `{cell}.svg` (schematic), `{cell}.cdl`, `{cell}_starter.gds`, "
            f"`{cell}.v`, `stimulus.txt`.", ""]
    return "\n".join(out)


def files(lab: Lab):
    """The handout's file names, in the order the sheet lists them."""
    c = lab.cell
    return ["lab_sheet.md", f"{c}.sch", f"{c}.sym", f"{c}.svg", f"{c}.cdl", f"{c}_starter.gds", f"{c}.v", "stimulus.txt"]


def folder_of(lab: Lab, root=OUT):
    return Path(root) / lab.name


def build_one(lab: Lab, root=OUT) -> Path:
    out = folder_of(lab, root)
    out.mkdir(parents=True, exist_ok=True)
    sch = lab.folder / f"{lab.cell}.sch"
    for src in (sch, lab.folder / f"{lab.cell}.sym", lab.netlist, lab.verilog, lab.stimulus):
        shutil.copy(src, out / src.name)
    schematic.svg(sch, out / f"{lab.cell}.svg")
    starter.write(lab, out / f"{lab.cell}_starter.gds")
    (out / "lab_sheet.md").write_text(sheet(lab))
    return out


def main(argv=None):
    import argparse
    from . import build
    parser = argparse.ArgumentParser(description="Build the student handouts")
    parser.add_argument("labs", nargs="*", help="lab name prefixes (default: all)")
    parser.add_argument("--out", default=str(OUT), help="root folder (default build/handout)")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    folders = build.lab_folders(args.labs)
    if not folders:
        print(f"no lab matches {args.labs}", file=sys.stderr)
        return 2
    for folder in folders:
        lab = Lab(folder)
        try:
            out = build_one(lab, Path(args.out).resolve())
        except (FileNotFoundError, ValueError) as e:      # no sheet without its thesis section titles
            print(f"handout {lab.name}: {e}", file=sys.stderr)
            return 1
        print(f"{out}/: " + ", ".join(files(lab)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
