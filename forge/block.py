"""A small placed-and-routed block that uses the slices next to kit standard cells.

place_and_route_block(out_dir, cells) writes a structural Verilog block (several instances of
each slice, chained output -> input, every CLK pin on the one clock port, plus kit inverters and
NAND2s so that real CoreSite rows are used), runs OpenROAD (floorplan with the slices' DoubleSite
rows, placement, the kit's power grid, global and detailed routing), extracts the routed block
with OpenRCX (the rules and model data/spec.yaml `block.rc` pairs with each corner), times it with
OpenSTA at every corner (the kit's and our Liberty, the corner's SPEF, the corner's SDC written from
`block:`, forge/sdc.py), reads back what OpenSTA applied and compares it with the specification,
merges the DEF with the kit std-cell GDS and the slices' GDS in KLayout, and runs the kit DRC
(--no_density) and LVS on the merged layout.

Everything built goes to out_dir (by default build/block/); nothing is written into the repo.
"""
import argparse
import json
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spec
from .libviews import LEF_FILE, LIB_DIR, liberty_file
from .sdc import PLATFORM, check_applied, parse_applied_sdc, sdc_text
from .signoff import run_drc, run_lvs
from .tech import BUILD, LIB_SUFFIX, REPO, STDCELL

TECH_LEF = PLATFORM / "lef" / "sg13g2_tech.lef"
SC_LEF = PLATFORM / "lef" / "sg13g2_stdcell.lef"


def sc_lib(corner):
    """The kit's standard-cell Liberty of a corner, as the ORFS platform holds it."""
    return PLATFORM / "lib" / f"sg13g2_stdcell_{LIB_SUFFIX[corner]}.lib"


SC_LIB = sc_lib("typ")
SC_GDS = PLATFORM / "gds" / "sg13g2_stdcell.gds"
SC_CDL = STDCELL / "cdl" / "sg13g2_stdcell.cdl"
LYP_MAP = PLATFORM / "sg13g2.map"
TOP = "fs_block"
SITE_W, ROW_H = 0.48, 3.78
MARGIN_X, MARGIN_Y = 18.72, 18.90   # die edge to core (site / row multiples): room for the TopMetal1/2 ring
FILL_CELLS = "sg13g2_fill_2 sg13g2_fill_1"   # no decaps: they hold devices the netlist would need
CLOCK_PIN = "CLK"     # the slices' clock input; every one joins the block's clock port


@dataclass
class SliceCell:
    name: str
    lef: Path
    lib: Path
    gds: Path
    cdl: Path
    chain: tuple = None   # (output pin, input pin) joining one instance to the next; default: last of each
    libs: dict = None     # corner -> Liberty, for timing; default: the library's (lib/) per corner

    def liberty(self, corner):
        return Path(self.libs[corner]) if self.libs else LIB_DIR / liberty_file(corner)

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


def make_block(cells, copies=None, clock=None):
    """Instances, input ports, output ports. Every CLK pin joins the one clock port `clock` (spec.yaml
    block.clock.port), the block's first input. Per slice: `copies` instances chained through `chain`
    (its input never the clock); the first chain input is a top port, and so are the other inputs,
    except that those of the second copy each go through a kit inverter; the first free output of
    each chain and a spare input feed a kit NAND2 whose output is a top port; every other free output
    is a top port."""
    copies = copies or (3 if len(cells) == 1 else 2)
    clock = clock or spec.block()["clock"]["port"]
    insts, ins, outs = [], [clock], []
    for s, cell in enumerate(cells):
        pins, _ = lef_macro(cell.lef, cell.name)
        i_pins = [p for p, d in pins if d == "INPUT"]
        o_pins = [p for p, d in pins if d == "OUTPUT"]
        c_out, c_in = cell.chain or (o_pins[-1], [p for p in i_pins if p != CLOCK_PIN][-1])
        prev = None
        for k in range(copies):
            conns = {}
            for p in i_pins:
                if p == CLOCK_PIN:
                    conns[p] = clock
                elif p == c_in and prev is not None:
                    conns[p] = prev
                elif p != c_in and k == 1:        # driven by a kit inverter
                    conns[p] = f"s{s}_{p}_n{k}"
                    ins.append(f"s{s}_{p}_{k}")
                    insts.append(Inst(f"inv_s{s}_{p}", "sg13g2_inv_1",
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


# ---------------------------------------------------------------- OpenRCX
RCX_TCL = """
read_lef {tech_lef}
read_lef {sc_lef}
{read_own_lefs}
read_def {def_file}
define_process_corner -ext_model_index {model} {name}
extract_parasitics -ext_model_file {rules}
write_spef {spef}
"""


def rcx_provenance(log: str) -> dict:
    """The rules file and model index as OpenRCX's own log names them."""
    m = re.search(r"RCX-0431\] Defined process_corner \S+ with ext_model_index (\d+)", log)
    r = re.search(r"RCX-0435\] Reading extraction model file (\S+)", log)
    return {"rules": r.group(1) if r else None, "model": int(m.group(1)) if m else None}


def extract(out: Path, cells, def_file: Path, rules, model, name) -> dict:
    """One OpenRCX run on the routed DEF: {'name', 'spef', 'log', 'rules', 'model', 'exit'}."""
    out = Path(out).resolve()
    spef, script = out / f"{name}.spef", out / f"{name}.rcx.tcl"
    script.write_text(RCX_TCL.format(
        tech_lef=TECH_LEF, sc_lef=SC_LEF, def_file=Path(def_file).resolve(), model=int(model), name=name,
        rules=Path(rules).absolute(),
        spef=spef, read_own_lefs="\n".join(f"read_lef {p}" for p in distinct(c.lef for c in cells))))
    proc = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True, cwd=out)
    log = out / f"{name}.rcx.log"
    log.write_text(proc.stdout + proc.stderr)
    return {"name": name, "spef": str(spef), "log": str(log), "exit": proc.returncode,
            **rcx_provenance(proc.stdout + proc.stderr)}


def extract_corners(out: Path, cells, def_file: Path, block: dict) -> dict:
    """{corner: extraction}: one OpenRCX run per distinct (rules, model) pair of block.rc."""
    runs, by_corner = {}, {}
    for corner, rc in block["rc"].items():
        key = (rc["rules"], int(rc["model"]))
        if key not in runs:
            runs[key] = extract(out, cells, def_file, PLATFORM / rc["rules"], rc["model"], f"{TOP}_rc{len(runs)}")
        by_corner[corner] = runs[key]
    return by_corner


def spef_caps(spef) -> dict:
    """{net: total capacitance in pF} of a SPEF's D_NETs (its C_UNIT must be 1 PF, as OpenRCX writes)."""
    text = Path(spef).read_text()
    assert re.search(r"^\*C_UNIT 1 PF", text, re.M), spef
    names = dict(re.findall(r"^\*(\d+) (\S+)$", text, re.M))
    return {names.get(m.group(1), m.group(1)): float(m.group(2))
            for m in re.finditer(r"^\*D_NET \*(\S+) (\S+)", text, re.M)}


def caps_match(sta_caps: dict, caps: dict, tol: float) -> bool:
    """Every net of an extraction has the capacitance OpenSTA holds, within tol (relative)."""
    return bool(caps) and all(n in sta_caps and abs(sta_caps[n] - c) <= tol * c + 1e-9 for n, c in caps.items())


# ---------------------------------------------------------------- OpenSTA
STA_TCL = """
{read_libs}
proc readback {{tag sdc spef timing}} {{
  read_verilog {verilog}
  link_design {top}
  read_spef $spef
  read_sdc $sdc
  write_sdc -no_timestamp -digits 9 {out}/$tag.applied.sdc
  set f [open {out}/$tag.readback w]
  foreach lib [get_libs *] {{ puts $f "LIB [get_property $lib filename]" }}
  foreach p [all_inputs -no_clocks] {{ puts $f "IN [get_full_name $p]" }}
  foreach p [all_outputs] {{ puts $f "OUT [get_full_name $p]" }}
  foreach pin [get_pins -quiet */{clock_pin}] {{
    puts $f "CLKPIN [get_full_name $pin] [get_full_name [get_nets -of_objects $pin]]"
  }}
  set scene [sta::cmd_scene]
  foreach net [get_nets *] {{ puts $f "CAP [get_full_name $net] [$net wire_capacitance $scene max]" }}
  close $f
  report_parasitic_annotation > {out}/$tag.annotation
  if {{$timing}} {{
    set f [open {out}/$tag.timing w]
    foreach mm {{max min}} {{
      puts $f "WS $mm [sta::worst_slack_cmd $mm]"
      puts $f "TNS $mm [sta::total_negative_slack_cmd $mm]"
      puts $f "VIOL $mm [sta::endpoint_violation_count $mm]"
    }}
    close $f
    check_setup -verbose -unconstrained_endpoints > {out}/$tag.unconstrained
    report_check_types -max_slew -max_capacitance -max_fanout -violators > {out}/$tag.drv
    report_checks -path_delay max -fields {{slew capacitance fanout}} -digits 4 > {out}/$tag.setup
    report_checks -path_delay min -fields {{slew capacitance fanout}} -digits 4 > {out}/$tag.hold
  }}
}}
{jobs}
"""

SECONDS_INF = 1e29    # OpenSTA's "no path" slack is 1e30 s


def _ns(seconds):
    x = float(seconds)
    return float("inf") if abs(x) >= SECONDS_INF else x * 1e9


def liberty_files(cells, corner):
    return [sc_lib(corner)] + distinct(c.liberty(corner) for c in cells)


def sta_session(out: Path, verilog: Path, cells, corner, jobs, timing=False):
    """One OpenSTA process at `corner` reading back each (tag, sdc, spef) of jobs on a freshly linked
    design (link_design clears the constraints and parasitics of the one before)."""
    tcl = STA_TCL.format(
        read_libs="\n".join(f"read_liberty {p}" for p in liberty_files(cells, corner)),
        verilog=verilog, top=TOP, out=out, clock_pin=CLOCK_PIN,
        jobs="\n".join(f"readback {tag} {{{Path(sdc).resolve()}}} {{{Path(spef).resolve()}}} {int(timing)}"
                        for tag, sdc, spef in jobs))
    script = out / f"sta_{corner}.tcl"
    script.write_text(tcl)
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                          text=True, cwd=out)
    (out / f"sta_{corner}.log").write_text(proc.stdout + proc.stderr)
    return proc


def parse_readback(out: Path, tag: str, corner: str, extractions, tol, caps_cache, timing=False) -> dict:
    """What OpenSTA applied for one job: its write_sdc, the ports, the CLK pins' nets, the Liberty
    files, which extraction its parasitics equal (by every net's capacitance; the extraction's rules
    and model from its OpenRCX log)."""
    rb = {"corner": corner, "sdc": parse_applied_sdc((out / f"{tag}.applied.sdc").read_text()),
          "inputs": [], "outputs": [], "clock_pins": {}, "liberty": []}
    sta_caps = {}
    for line in (out / f"{tag}.readback").read_text().splitlines():
        w = line.split()
        if w[0] == "LIB":
            rb["liberty"].append(w[1])
        elif w[0] == "IN":
            rb["inputs"].append(w[1])
        elif w[0] == "OUT":
            rb["outputs"].append(w[1])
        elif w[0] == "CLKPIN":
            rb["clock_pins"][w[1]] = w[2]
        elif w[0] == "CAP":
            sta_caps[w[1]] = float(w[2]) * 1e12
    annotation = (out / f"{tag}.annotation").read_text()
    unannotated = sum(int(n) for n in re.findall(r"Found (\d+) (?:partially )?unannotated drivers", annotation))
    matches = []
    for e in extractions:
        caps = caps_cache.setdefault(e["spef"], spef_caps(e["spef"]))
        if caps_match(sta_caps, caps, tol):
            matches.append({"name": e["name"], "rules": e["rules"], "model": e["model"], "spef": e["spef"]})
    rb["rc"] = {"matches": matches, "unannotated": unannotated, "nets": len(sta_caps)}
    if timing:
        t = {}
        for line in (out / f"{tag}.timing").read_text().splitlines():
            key, mm, value = line.split()
            side = "setup" if mm == "max" else "hold"
            if key == "VIOL":
                t[f"{side}_violating_endpoints"] = int(value)
            else:
                t[f"{side}_{'wns' if key == 'WS' else 'tns'}"] = _ns(value)
        unc = (out / f"{tag}.unconstrained").read_text()
        t["unconstrained_endpoints"] = re.findall(r"^\s+(\S+)\s*$", unc, re.M)
        drv = (out / f"{tag}.drv").read_text()
        for kind in ("max slew", "max capacitance", "max fanout"):
            m = re.search(rf"^{kind}\s*$(.*?)(?=^max |\Z)", drv, re.M | re.S)
            t[kind.replace(" ", "_") + "_violations"] = (
                len(re.findall(r"\(VIOLATED\)", m.group(1))) if m else 0)
        for side in ("setup", "hold"):
            path = re.findall(r"^(?:Startpoint|Endpoint): (\S+)", (out / f"{tag}.{side}").read_text(), re.M)
            t[f"worst_{side}_path"] = " -> ".join(path[:2])
        t["reports"] = {k: str(out / f"{tag}.{k}") for k in ("setup", "hold", "drv", "unconstrained")}
        rb["timing"] = t
    return rb


def readback(out: Path, verilog: Path, cells, jobs, extractions, tol=None, timing=False) -> dict:
    """{tag: what OpenSTA applied} for jobs [(tag, corner, sdc, spef)]: one OpenSTA process per corner,
    side by side; `extractions` are the candidates (forge/block.py: extract) the parasitics are matched to."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    verilog = Path(verilog).resolve()
    tol = spec.block()["tolerance"] if tol is None else tol
    by_corner = {}
    for tag, corner, sdc, spef in jobs:
        by_corner.setdefault(corner, []).append((tag, sdc, spef))
    with ThreadPoolExecutor(len(by_corner)) as pool:
        procs = dict(zip(by_corner, pool.map(lambda c: sta_session(out, verilog, cells, c, by_corner[c], timing),
                                             by_corner)))
    failed = {c: p.returncode for c, p in procs.items() if p.returncode != 0}
    if failed:
        raise RuntimeError(f"OpenSTA failed {failed}: see {out}/sta_<corner>.log")
    caps_cache = {}
    return {tag: parse_readback(out, tag, corner, extractions, tol, caps_cache, timing)
            for tag, corner, _, _ in jobs}


def timing_summary(timing: dict, insts) -> dict:
    """The figures of one corner; unconstrained endpoints counted on our cells' pins only."""
    own = {i.name for i in insts if not i.master.startswith("sg13g2_")}
    t = {k: v for k, v in timing.items() if k not in ("unconstrained_endpoints", "reports")}
    t["unconstrained_own"] = sorted(p for p in timing["unconstrained_endpoints"]
                                    if "/" in p and p.split("/")[0] in own)
    t["unconstrained_ports"] = sorted(p for p in timing["unconstrained_endpoints"] if "/" not in p)
    return t


def timing_text(summary: dict, block: dict, files: dict) -> str:
    def f(x):
        return f"{x:8.3f}" if x != float("inf") else "     inf"
    lines = [f"{TOP}: OpenSTA on the routed block, OpenRCX SPEF per corner (data/spec.yaml block:)",
             f"clock {block['clock']['name']} on port {block['clock']['port']}; ns",
             "", "corner  period  setup WNS  setup TNS  viol  hold WNS  hold TNS  viol  slew/cap/fanout viol  "
             "unconstrained (own pins / ports)"]
    for c, t in summary.items():
        lines.append(f"{c:6s} {block['period'][c]:7.3f} {f(t['setup_wns'])}   {f(t['setup_tns'])}  "
                     f"{t['setup_violating_endpoints']:4d} {f(t['hold_wns'])}  {f(t['hold_tns'])}  "
                     f"{t['hold_violating_endpoints']:4d}  {t['max_slew_violations']:4d} "
                     f"{t['max_capacitance_violations']:4d} {t['max_fanout_violations']:4d}        "
                     f"{len(t['unconstrained_own'])} / {len(t['unconstrained_ports'])}")
    for c, t in summary.items():
        lines.append(f"{c}: worst setup {t['worst_setup_path']}, worst hold {t['worst_hold_path']}")
    for c, t in summary.items():
        if t["unconstrained_own"]:
            lines.append(f"{c}: unconstrained pins of our cells: {' '.join(t['unconstrained_own'])}")
    lines += ["", "paths and limit reports: " + ", ".join(f"{k} {v}" for k, v in files.items())]
    return "\n".join(lines) + "\n"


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
    'timing': {corner: figures}, 'applied': {corner: OpenSTA's readback}, 'readback_problems': [...],
    'extractions': [...], 'seconds': {step: s}, 'files': {...}, ...}."""
    out = Path(out_dir or BUILD / "block").resolve()
    out.mkdir(parents=True, exist_ok=True)
    cells = cells or [lab01_cell()]
    t, times = time.time(), {}
    # work on copies of the slices' GDS (a running build may be rewriting them)
    local = []
    for c in cells:
        g = out / f"{c.name}.gds"
        shutil.copyfile(c.gds, g)
        local.append(SliceCell(c.name, c.lef.resolve(), c.lib.resolve(), g, c.cdl.resolve(), c.chain, c.libs))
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
    timed_block = time_block(out, cells, vfile, def_file, insts)
    res["files"].update(timed_block.pop("files", {}))
    res.update(timed_block)
    times["rcx_sta"] = round(time.time() - t, 2)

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


def time_block(out: Path, cells, vfile: Path, def_file: Path, insts) -> dict:
    """The routed block timed at every corner of block.period: an SDC per corner from spec.yaml, OpenRCX
    per distinct RC pair, OpenSTA per corner; what OpenSTA applied compared with spec.yaml."""
    block = spec.block()
    sdcs = {}
    for corner in block["period"]:
        sdcs[corner] = out / f"{TOP}_{corner}.sdc"
        sdcs[corner].write_text(sdc_text(block, corner, design=TOP))
    rc = extract_corners(out, cells, def_file, block)
    bad = {c: e["log"] for c, e in rc.items() if e["exit"] != 0 or not Path(e["spef"]).exists()}
    if bad:
        return {"error": f"OpenRCX failed: {bad}"}
    extractions = list({e["name"]: e for e in rc.values()}.values())
    jobs = [(corner, corner, sdcs[corner], rc[corner]["spef"]) for corner in sdcs]
    applied = readback(out / "sta", vfile, cells, jobs, extractions, timing=True)
    summary = {c: timing_summary(applied[c].pop("timing"), insts) for c in applied}
    report = out / "timing.txt"
    files = {"sdc": {c: str(p) for c, p in sdcs.items()}, "spef": {c: e["spef"] for c, e in rc.items()},
             "rcx_log": {c: e["log"] for c, e in rc.items()}, "timing": str(report)}
    report.write_text(timing_text(summary, block, {"OpenSTA": out / "sta" / "<corner>.{setup,hold,drv}",
                                                   "SDC": out / f"{TOP}_<corner>.sdc"}))
    return {"timing": summary, "applied": applied, "readback_problems": check_applied(applied, block),
            "extractions": extractions, "files": files}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default=str(BUILD / "block"))
    ap.add_argument("--copies", type=int, default=None)
    ap.add_argument("--threads", type=int, default=2)
    ap.add_argument("--pad-sites", type=int, default=0)
    a = ap.parse_args(argv)
    res = place_and_route_block(a.out, None, a.copies, a.threads, a.pad_sites)
    res.pop("instances", None)
    res.pop("applied", None)
    print(json.dumps(res, indent=1))


if __name__ == "__main__":
    main()
