"""A small placed-and-routed block that uses the slices next to kit standard cells.

place_and_route_block(out_dir, cells) writes a structural Verilog block (several instances of
each slice, chained output -> input, plus a kit inverter and NAND2 so that real CoreSite rows
are used), runs OpenROAD (floorplan with the slices' DoubleSite rows, placement, the kit's power
grid, global and detailed routing), merges the DEF with the kit std-cell GDS and the slices' GDS
in KLayout, and runs the kit DRC (--no_density) and LVS on the merged layout.

Everything built goes to out_dir (by default build/block/); nothing is written into the repo.
"""
import argparse
import json
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .libviews import LEF_FILE, LIB_DIR, liberty_file
from .signoff import run_drc, run_lvs
from .tech import BUILD, REPO, STDCELL

PLATFORM = Path("/opt/orfs/flow/platforms/ihp-sg13g2")
TECH_LEF = PLATFORM / "lef" / "sg13g2_tech.lef"
SC_LEF = PLATFORM / "lef" / "sg13g2_stdcell.lef"
SC_LIB = PLATFORM / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
SC_GDS = PLATFORM / "gds" / "sg13g2_stdcell.gds"
SC_CDL = STDCELL / "cdl" / "sg13g2_stdcell.cdl"
LYP_MAP = PLATFORM / "sg13g2.map"
TOP = "fs_block"
SITE_W, ROW_H = 0.48, 3.78
MARGIN_X, MARGIN_Y = 18.72, 18.90   # die edge to core (site / row multiples): room for the TopMetal1/2 ring
FILL_CELLS = "sg13g2_fill_2 sg13g2_fill_1"   # no decaps: they hold devices the netlist would need


@dataclass
class SliceCell:
    name: str
    lef: Path
    lib: Path
    gds: Path
    cdl: Path
    chain: tuple = None   # (output pin, input pin) joining one instance to the next; default: last of each

    @classmethod
    def from_lab(cls, lab_dir, name, gds=None, **kw):
        """A slice with the library views (lib/: one LEF, one typ Liberty for every cell), as a kit's
        user reads them; its GDS and hand netlist from the lab."""
        lab_dir = Path(lab_dir)
        gds = Path(gds) if gds else BUILD / lab_dir.name / f"{name}.gds"
        return cls(name, LIB_DIR / LEF_FILE, LIB_DIR / liberty_file("typ"), gds, lab_dir / f"{name}.cdl", **kw)


def distinct(paths):
    """Each file once, in first-seen order: cells share the library views, read once."""
    return list(dict.fromkeys(Path(p).resolve() for p in paths))


def lab01_cell():
    return SliceCell.from_lab(REPO / "labs" / "lab01_clock_buffers", "fs_clkbuf_pair")


def lef_macro(lef: Path, name: str):
    """Signal pins (name, direction) in LEF order, and the macro size."""
    text = lef.read_text()
    body = re.search(rf"MACRO {name}\b(.*?)END {name}\b", text, re.S).group(1)
    size = tuple(map(float, re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body).groups()))
    pins = []
    for m in re.finditer(r"PIN (\S+)(.*?)END \1\b", body, re.S):
        use = re.search(r"USE (\w+)", m.group(2))
        if use and use.group(1) in ("POWER", "GROUND"):
            continue
        pins.append((m.group(1), re.search(r"DIRECTION (\w+)", m.group(2)).group(1)))
    return pins, size


# ---------------------------------------------------------------- netlist
@dataclass
class Inst:
    name: str
    master: str
    conns: dict   # pin -> net


def make_block(cells, copies=None):
    """Instances, input ports, output ports. Per slice: `copies` instances chained through `chain`;
    the first chain input is a top port, the remaining inputs are top ports too except one per slice
    that goes through a kit inverter; the first free output of each chain and a spare input feed a
    kit NAND2 whose output is a top port; every other free output is a top port."""
    copies = copies or (3 if len(cells) == 1 else 2)
    insts, ins, outs = [], [], []
    for s, cell in enumerate(cells):
        pins, _ = lef_macro(cell.lef, cell.name)
        i_pins = [p for p, d in pins if d == "INPUT"]
        o_pins = [p for p, d in pins if d == "OUTPUT"]
        c_out, c_in = cell.chain or (o_pins[-1], i_pins[-1])
        prev = None
        for k in range(copies):
            conns = {}
            for p in i_pins:
                if p == c_in and prev is not None:
                    conns[p] = prev
                elif p != c_in and k == 1:        # this one is driven by a kit inverter
                    conns[p] = f"s{s}_{p}_n{k}"
                    ins.append(f"s{s}_{p}_{k}")
                    insts.append(Inst(f"inv_s{s}", "sg13g2_inv_1",
                                      {"A": f"s{s}_{p}_{k}", "Y": conns[p]}))
                else:
                    conns[p] = f"s{s}_{p}_{k}" if p != c_in else f"s{s}_{p}"
                    ins.append(conns[p])
            for p in o_pins:
                if p == c_out and k < copies - 1:
                    conns[p] = prev = f"s{s}_{p}_{k}"
                else:
                    conns[p] = f"s{s}_{p}_{k}"
                    outs.append(conns[p])
            insts.append(Inst(f"u_s{s}_{k}", cell.name, conns))
        # a NAND2 on the first free output of the first instance, with an extra input port
        first_free = next(n for n in outs if n.startswith(f"s{s}_"))
        outs.remove(first_free)
        ins.append(f"s{s}_en")
        outs.append(f"s{s}_gated")
        insts.append(Inst(f"nand_s{s}", "sg13g2_nand2_1",
                          {"A": first_free, "B": f"s{s}_en", "Y": f"s{s}_gated"}))
    return insts, ins, outs


def verilog(insts, ins, outs):
    nets = sorted({n for i in insts for n in i.conns.values()} - set(ins) - set(outs))
    lines = [f"module {TOP} ({', '.join(ins + outs)});"]
    lines += [f"  input {p};" for p in ins] + [f"  output {p};" for p in outs]
    lines += [f"  wire {n};" for n in nets]
    for i in insts:
        conns = ", ".join(f".{p}({n})" for p, n in i.conns.items())
        lines.append(f"  {i.master} {i.name} ({conns});")
    return "\n".join(lines + ["endmodule", ""])


def cdl_pins(cdl_text, name):
    m = re.search(rf"^\.SUBCKT\s+{name}\s+(.*?)$", cdl_text, re.M | re.I)
    return m.group(1).split()


def spice(insts, ins, outs, cells):
    """LVS netlist: the kit CDL and the slices' hand netlists by path, the block written out here."""
    kit = SC_CDL.read_text()
    own = {c.name: c.cdl.read_text() for c in cells}
    lines = [f"* {TOP}: written by forge/block.py from the block's Verilog", f'.INCLUDE "{SC_CDL}"']
    lines += [f'.INCLUDE "{c.cdl.resolve()}"' for c in cells]
    supplies = "VDD VSS VDDH" if any(has_vddh(c) for c in cells) else "VDD VSS"
    lines.append(f".SUBCKT {TOP} {' '.join(ins + outs)} {supplies}")
    for i in insts:
        order = cdl_pins(own.get(i.master) or kit, i.master)
        nets = [i.conns.get(p, p) for p in order]   # VDD/VSS map to themselves
        lines.append(f"X{i.name} {' '.join(nets)} {i.master}")
    return "\n".join(lines + [f".ENDS {TOP}", ""])


# ---------------------------------------------------------------- OpenROAD
TCL = r"""
set_thread_count {threads}
read_lef {tech_lef}
read_lef {sc_lef}
{read_own_lefs}
read_liberty {sc_lib}
{read_own_libs}
read_verilog {verilog}
link_design {top}

# core rows: CoreSite for the kit cells; DoubleSite rows (7.56) start on a VSS rail like the slices
initialize_floorplan -die_area {{0 0 {die_w} {die_h}}} -core_area {{{mx} {my} {core_x2} {core_y2}}} \
    -site CoreSite -additional_sites DoubleSite
source {platform}/make_tracks.tcl
cut_rows
# slices carry full-height Metal2 track pins: two slices stacked at different x would short one's
# track to another's unrelated track, so keep every other DoubleSite row (kit cells use the rest)
set k 0
foreach row [[ord::get_db_block] getRows] {{
  if {{[[$row getSite] getName] == "DoubleSite"}} {{
    if {{$k % 2 == 1}} {{ odb::dbRow_destroy $row }}
    incr k
  }}
}}
foreach row [[ord::get_db_block] getRows] {{
  puts "ROW [$row getName] [[$row getSite] getName] [$row getOrient] [lindex [$row getOrigin] 1]"
}}

place_pins -hor_layers Metal3 -ver_layers Metal2
{padding}
global_placement -density {density} -skip_io
detailed_placement
set placement_ok [expr {{[catch {{check_placement -verbose}} msg] == 0}}]
puts "PLACEMENT_OK $placement_ok $msg"
filler_placement {{{fill_cells}}}
check_placement
foreach inst [[ord::get_db_block] getInsts] {{
  set m [[$inst getMaster] getName]
  if {{![string match *fill* $m]}} {{
    puts "INST [$inst getName] $m [$inst getOrient] [$inst getLocation]"
  }}
}}

# the kit's power grid (platform pdn.tcl) without its in-core TopMetal stripes: Metal1 follow-pins on
# every row rail, extended to the TopMetal1/2 core ring and stacked up to TopMetal1 there, outside the
# core. The stripes' M1->TopMetal1 via stacks inside the core put Metal2 pads 0.18 um from the slices'
# full-height Metal2 pins (kit M2.b = 0.21; pdngen does not keep that spacing to instance pins).
add_global_connection -net {{VDD}} -pin_pattern {{^VDD$}} -power
add_global_connection -net {{VSS}} -pin_pattern {{^VSS$}} -ground
{vddh_connect}
global_connect
set_voltage_domain -name {{CORE}} -power {{VDD}} -ground {{VSS}} {vddh_domain}
define_pdn_grid -name {{grid}} -voltage_domains {{CORE}} -pins {{TopMetal1 TopMetal2}}
add_pdn_ring -grid {{grid}} -layers {{TopMetal1 TopMetal2}} -widths {{{ring_w}}} -spacings {{2.0}} \
  -core_offsets {{4.5}} -connect_to_pads
add_pdn_stripe -grid {{grid}} -layer {{Metal1}} -width {{0.44}} -pitch {{7.56}} -offset {{0}} -followpins \
  -extend_to_core_ring
add_pdn_connect -grid {{grid}} -layers {{Metal1 TopMetal1}}
add_pdn_connect -grid {{grid}} -layers {{TopMetal1 TopMetal2}}
{vddh_grid}
pdngen
check_power_grid -net VDD
check_power_grid -net VSS
{vddh_check}

set ::env(MIN_ROUTING_LAYER) Metal2
set ::env(MAX_ROUTING_LAYER) Metal5
source {platform}/fastroute.tcl
global_route -allow_congestion -verbose
detailed_route -output_drc {out}/route_drc.rpt -droute_end_iter 64 -verbose 0
puts "ROUTE_DRC [detailed_route_num_drvs]"
check_antennas
write_def {out}/{top}.def
"""


# The 3.3 V supply of the up shifters: their VDDH pin is a Metal3 strap over the slice's centre
# rail. Horizontal Metal3 VDDH stripes on every double row's centre line coincide with those
# straps; two vertical Metal4 stripes near the core's sides join them and run to a third core ring
# (narrower rings, so three fit the margin). The Metal3 stripes stop inside the core: at the ring
# they would sit on the VDD rails' Metal1-TopMetal1 via stacks.
VDDH_GRID = """
add_pdn_stripe -grid {grid} -layer {Metal3} -width {0.5} -pitch {7.56} -offset {3.53} -nets {VDDH}
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.0} -pitch {%(pitch)s} -offset {0.5} -nets {VDDH} \\
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal3 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 TopMetal2}
"""


def has_vddh(cell):
    # the cell's own MACRO only: a library LEF also holds the other cells' macros
    body = re.search(rf"^MACRO {re.escape(cell.name)}\b(.*?)^END {re.escape(cell.name)}\b", cell.lef.read_text(), re.S | re.M).group(1)
    return re.search(r"^\s*PIN VDDH\b", body, re.M) is not None


def run_openroad(out: Path, cells, vfile: Path, total_area: float, threads=2, pad=0):
    slice_h = max(lef_macro(c.lef, c.name)[1][1] for c in cells)
    widths = [lef_macro(c.lef, c.name)[1][0] for c in cells]
    n_rows = 3 * max(2, round(slice_h / ROW_H))                 # three slice rows' worth, at least
    core_h = n_rows * ROW_H
    core_w = max(max(widths) + 8 * SITE_W, total_area / 0.45 / core_h)
    core_w = round(-(-core_w // SITE_W) * SITE_W, 2)
    die_w, die_h = round(core_w + 2 * MARGIN_X, 2), round(core_h + 2 * MARGIN_Y, 2)
    tcl = TCL.format(
        threads=threads, tech_lef=TECH_LEF, sc_lef=SC_LEF, sc_lib=SC_LIB, platform=PLATFORM,
        read_own_lefs="\n".join(f"read_lef {p}" for p in distinct(c.lef for c in cells)),
        read_own_libs="\n".join(f"read_liberty {p}" for p in distinct(c.lib for c in cells)),
        verilog=vfile, top=TOP, die_w=die_w, die_h=die_h, mx=MARGIN_X, my=MARGIN_Y,
        core_x2=round(MARGIN_X + core_w, 2), core_y2=round(MARGIN_Y + core_h, 2),
        padding=" ".join(f"set_placement_padding -masters {c.name} -left {pad} -right {pad}"
                         for c in cells) if pad else "",
        density=0.6, fill_cells=FILL_CELLS, out=out, **vddh_parts(cells, core_w))
    script = out / "pnr.tcl"
    script.write_text(tcl)
    proc = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True,
                          text=True, cwd=out)
    log = proc.stdout + proc.stderr
    (out / "openroad.log").write_text(log)
    return proc.returncode, log


def vddh_parts(cells, core_w):
    hv = [c for c in cells if has_vddh(c)]
    if not hv:
        return dict(vddh_connect="", vddh_domain="", vddh_grid="", vddh_check="", ring_w="5.0")
    return dict(vddh_connect="add_global_connection -net {VDDH} -pin_pattern {^VDDH$} -power",
                vddh_domain="-secondary_power {VDDH}",
                vddh_grid=VDDH_GRID % dict(pitch=round(core_w - 2.0, 2)),
                vddh_check="check_power_grid -net VDDH", ring_w="3.0")


def parse_openroad(log: str):
    res = {}
    m = re.search(r"^PLACEMENT_OK (\d)", log, re.M)
    res["placement_ok"] = bool(m and m.group(1) == "1")
    m = re.search(r"^ROUTE_DRC (\d+)", log, re.M)
    res["route_drc"] = int(m.group(1)) if m else None
    res["rows"] = re.findall(r"^ROW (\S+) (\S+) (\S+) (\S+)", log, re.M)
    res["instances"] = re.findall(r"^INST (\S+) (\S+) (\S+) \{?(\S+ \S+?)\}?$", log, re.M)
    res["power_grid"] = re.findall(r"^.*(?:PDN|PSM)-\d+.*$", log, re.M)[:10]
    return res


# ---------------------------------------------------------------- GDS merge
def merge_gds(def_file: Path, gds_out: Path, cells):
    """DEF -> GDS in KLayout: routing and pins through the kit's layer map, cells from their GDS."""
    import klayout.db as db
    libs = []
    for g in [SC_GDS] + [c.gds for c in cells]:
        ly = db.Layout()
        ly.read(str(g))
        libs.append(ly)
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = str(LYP_MAP)
    cfg.lef_files = [str(TECH_LEF), str(SC_LEF)] + [str(p) for p in distinct(c.lef for c in cells)]
    cfg.read_lef_with_def = False
    cfg.macro_resolution_mode = 0          # FOREIGN cells taken from macro_layouts
    cfg.macro_layouts = libs
    cfg.produce_cell_outlines = False
    cfg.produce_placement_blockages = False
    cfg.produce_regions = False
    cfg.produce_obstructions = False
    cfg.produce_blockages = False
    cfg.produce_lef_pins = False            # the cells bring their own pins and labels
    cfg.produce_fills = False
    ly = db.Layout()
    ly.read(str(def_file), opt)
    top = ly.cell(TOP)
    # any cell still empty was not found in a GDS: that is an error, not something to hide
    missing = [c.name for c in ly.each_cell() if c.cell_index() != top.cell_index()
               and c.is_empty() and c.child_cells() == 0 and not c.name.startswith("VIA")]
    top_idx = top.cell_index()
    for c in list(ly.each_cell()):
        if c.cell_index() != top_idx and c.is_top():
            ly.delete_cell(c.cell_index())
    ly.write(str(gds_out))
    return missing


# ---------------------------------------------------------------- driver
def place_and_route_block(out_dir=None, cells=None, copies=None, threads=2, pad_sites=0) -> dict:
    """Build, place, route and sign off a small block of `cells` (SliceCell list) next to kit cells.

    pad_sites: placement padding (sites) left and right of every slice; 0 lets kit cells abut them.
    Returns {'placement_ok', 'route_drc', 'drc_errors', 'drc_by_rule', 'lvs_match', 'lvs_summary',
    'seconds': {step: s}, 'files': {...}, ...}."""
    out = Path(out_dir or BUILD / "block").resolve()
    out.mkdir(parents=True, exist_ok=True)
    cells = cells or [lab01_cell()]
    t, times = time.time(), {}
    # work on copies of the slices' GDS (a running build may be rewriting them)
    local = []
    for c in cells:
        g = out / f"{c.name}.gds"
        shutil.copyfile(c.gds, g)
        local.append(SliceCell(c.name, c.lef.resolve(), c.lib.resolve(), g, c.cdl.resolve(), c.chain))
    cells = local

    insts, ins, outs = make_block(cells, copies)
    vfile, sfile = out / f"{TOP}.v", out / f"{TOP}.cdl"
    vfile.write_text(verilog(insts, ins, outs))
    sfile.write_text(spice(insts, ins, outs, cells))
    sizes = {c.name: lef_macro(c.lef, c.name)[1] for c in cells}
    area = sum(sizes[i.master][0] * sizes[i.master][1] for i in insts if i.master in sizes) + 30.0
    times["netlist"] = round(time.time() - t, 2)

    t = time.time()
    rc, log = run_openroad(out, cells, vfile, area, threads, pad_sites)
    times["openroad"] = round(time.time() - t, 2)
    res = parse_openroad(log)
    res.update(openroad_exit=rc, files={"verilog": str(vfile), "netlist": str(sfile),
                                        "log": str(out / "openroad.log")})
    def_file = out / f"{TOP}.def"
    if rc != 0 or not def_file.exists():
        res["error"] = "openroad failed: " + "\n".join(log.strip().splitlines()[-5:])
        res["seconds"] = times
        return res

    t = time.time()
    gds = out / f"{TOP}.gds"
    res["cells_without_gds"] = merge_gds(def_file, gds, cells)
    res["files"].update({"def": str(def_file), "gds": str(gds)})
    times["merge"] = round(time.time() - t, 2)

    t = time.time()
    drc = run_drc(gds, TOP, out / "drc")
    res.update(drc_errors=drc.errors, drc_by_rule=drc.by_rule)
    times["drc"] = round(time.time() - t, 2)

    t = time.time()
    lvs = run_lvs(gds, sfile, TOP, out / "lvs")
    res.update(lvs_match=lvs.match, lvs_summary=lvs.summary)
    times["lvs"] = round(time.time() - t, 2)
    res["seconds"] = times
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default=str(BUILD / "block"))
    ap.add_argument("--copies", type=int, default=None)
    ap.add_argument("--threads", type=int, default=2)
    ap.add_argument("--pad-sites", type=int, default=0)
    a = ap.parse_args(argv)
    res = place_and_route_block(a.out, None, a.copies, a.threads, a.pad_sites)
    res.pop("instances", None)
    print(json.dumps(res, indent=1))


if __name__ == "__main__":
    main()
