"""Runners for the kit's own sign-off: KLayout DRC and LVS decks, klayout-pex extraction."""
import collections
import functools
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from .tech import KIT, KLAYOUT_TECH, RUN_DRC, RUN_LVS, TOOLS_PYTHON

KIT_MAGIC = KIT / "libs.tech" / "magic"

KPEX = Path(sys.executable).parent / "kpex"
RULE_DOCS = [KLAYOUT_TECH / "drc" / "docs" / f for f in ("main_rules.md", "extra_rules.md", "precheck_rules.md")]
FIRST_LOCATIONS = 3      # locations shown per rule
MAX_MARKERS = 200        # marker boxes kept for the report page
MAX_LINES = 5            # findings per stage: a student's screen, not a log


@dataclass
class DrcResult:
    errors: int
    by_rule: dict = field(default_factory=dict)
    log: str = ""
    # rule -> [(x, y) um, ...] and [(rule, (x1, y1, x2, y2) um), ...] from the report database
    locations: dict = field(default_factory=dict)
    markers: list = field(default_factory=list)

    @property
    def clean(self):
        return self.errors == 0

    def add(self, rule, box=None):
        """Count one marker of `rule`; keep its place (a box in um) among the rule's first locations
        and the report page's marker boxes."""
        self.errors += 1
        self.by_rule[rule] = self.by_rule.get(rule, 0) + 1
        if box is None:
            return
        if len(self.locations.setdefault(rule, [])) < FIRST_LOCATIONS:
            c = box.center()
            self.locations[rule].append((round(c.x, 3), round(c.y, 3)))
        if len(self.markers) < MAX_MARKERS:
            self.markers.append((rule, (box.left, box.bottom, box.right, box.top)))


def run_drc(gds: Path, top: str, run_dir: Path) -> DrcResult:
    """Kit run_drc.py --no_density; errors counted from the report database, not the exit code.
    The deck runs inside run_dir, so every path it gets is absolute."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [TOOLS_PYTHON, str(RUN_DRC), f"--path={gds}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--no_density"]
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=run_dir)
    (run_dir / "drc.log").write_text(proc.stdout + proc.stderr)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        return DrcResult(-1, {}, proc.stdout[-2000:] + proc.stderr[-2000:])
    return read_lyrdb(dbs)


def read_lyrdb(dbs) -> DrcResult:
    """Count items per rule and keep each rule's first locations (um) from KLayout report databases."""
    import klayout.db  # noqa: F401  (binds the geometry types the report values return)
    import klayout.rdb as rdb
    result = DrcResult(0)
    for path in dbs:
        db = rdb.ReportDatabase("")
        db.load(str(path))
        for item in db.each_item():
            rule = db.category_by_id(item.category_id()).name().strip("'")
            result.add(rule, next((b for b in map(value_box, item.each_value()) if b is not None), None))
    return result


def value_box(value):
    """Bounding box in um of one report value (edge pair, polygon, box, edge), else None."""
    for kind, get in (("is_edge_pair", "edge_pair"), ("is_polygon", "polygon"), ("is_box", "box"),
                      ("is_edge", "edge")):
        if getattr(value, kind)():
            return getattr(value, get)().bbox()
    return None


@functools.lru_cache(maxsize=1)
def rule_texts():
    """{rule: 'description (value)'} from the kit's DRC rule tables (docs/*_rules.md)."""
    texts = {}
    for doc in RULE_DOCS:
        if not doc.exists():
            continue
        for line in doc.read_text().splitlines():
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if len(cells) < 3 or cells[0] in ("Rule", "") or set(cells[0]) <= set("-"):
                continue
            rule, desc, value = cells[0], cells[1], cells[2]
            desc = re.sub(rf"^[\d.]+\s+{re.escape(rule)}\s+", "", desc)     # "5.16.  M1.b Min. ..." -> "Min. ..."
            texts.setdefault(rule, desc + (f": {value}" if value not in ("", "-") else ""))
    return texts


def drc_findings(result: DrcResult, limit=MAX_LINES):
    """One line per broken rule (most errors first): count, the kit's rule text, first locations."""
    lines = []
    ranked = sorted(result.by_rule.items(), key=lambda kv: (-kv[1], kv[0]))
    for rule, n in ranked[:limit]:
        text = rule_texts().get(rule) or rule_texts().get(rule.split(".")[0] + "." + rule.split(".")[1][:1], "")
        where = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in result.locations.get(rule, []))
        lines.append(f"{rule} x{n}" + (f": {text}" if text else "") + (f"; first at {where} um" if where else ""))
    if len(ranked) > limit:
        lines.append(f"... and {len(ranked) - limit} more rules ({', '.join(r for r, _ in ranked[limit:])})")
    return lines


@dataclass
class LvsResult:
    match: bool
    summary: str
    findings: list = field(default_factory=list)
    lvsdb: Path = None


def run_lvs(gds: Path, netlist: Path, top: str, run_dir: Path) -> LvsResult:
    """Kit run_lvs.py. It exits 0 on a mismatch, so the outcome is read from its log; the reasons
    come from the LVS database's cross-reference."""
    gds, netlist, run_dir = Path(gds).resolve(), Path(netlist).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [TOOLS_PYTHON, str(RUN_LVS), f"--layout={gds}", f"--netlist={netlist}",
           f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=deep"]
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=run_dir)
    log = proc.stdout + proc.stderr
    (run_dir / "lvs.log").write_text(log)
    db = run_dir / f"{gds.stem}.lvsdb"
    db = db if db.exists() else None
    if "Comparison mode: PASS (netlists match)" in log:
        return LvsResult(True, "netlists match", [], db)
    if "Comparison mode: FAIL" in log or "Netlists don't match" in log:
        findings = []
        if db:
            try:
                findings = lvs_findings(db)
            except Exception as exc:     # an unreadable database still leaves the verdict
                findings = [f"(the LVS database could not be read: {str(exc).splitlines()[0][:120]})"]
        if not findings:                 # nothing extracted (a starter): the database holds no circuit to compare
            findings = [no_devices_finding(netlist)]
        return LvsResult(False, "netlists do not match", findings, db)
    errors = [ln.split("|")[-1].strip() for ln in log.splitlines() if "ERROR" in ln and ln.split("|")[-1].strip()]
    return LvsResult(False, "LVS did not finish: " + (errors[-1] if errors else log.strip().splitlines()[-1]
                                                      if log.strip() else "no output")[:200])


SUPPLY_NETS = ("VDD", "VSS", "VDDH")


def _log_messages(lvsdb: Path):
    """The comparer's messages in the database text (the Python API does not expose them)."""
    text = lvsdb.read_text(errors="replace")
    return [m.replace("\\'", "'") for m in re.findall(r"M\([EWI] B\('((?:[^'\\]|\\.)*)'\)\)", text)]


def unmatched_nets(lvsdb: Path):
    """Layout nets of the top circuit that do not match, signal nets first: [(layout Net, name)]."""
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    out = []
    for cp in xref.each_circuit_pair():
        for np in xref.each_net_pair(cp):
            if np.status() in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning):
                continue
            a, b = np.first(), np.second()
            name = b.expanded_name() if b else a.expanded_name()
            out.append((a, name))
    return lvs, sorted(out, key=lambda an: (an[1].upper() in SUPPLY_NETS, an[1].startswith("$"), an[1]))


def first_unmatched_net(lvsdb: Path):
    """(name, Region of its layout shapes in database units) of the first net LVS could not match,
    or of the first mislabelled pin's net; (None, None) when there is none."""
    import klayout.db as kdb
    lvs, nets = unmatched_nets(lvsdb)
    net, name = nets[0] if nets else (None, None)
    if net is None:
        for msg in _log_messages(lvsdb):
            m = re.match(r"Port mismatch '(.*)' vs\. '(.*)'", msg)
            circuit = lvs.netlist().top_circuit() if m else None
            net = circuit.net_by_name(m.group(1)) if circuit else None
            if net is not None:
                name = f"{m.group(1)} (in the place of pin {m.group(2)})"
                break
    if net is None:
        return None, None
    shapes = kdb.Region()
    for layer in lvs.layer_names():
        shapes += lvs.shapes_of_net(net, lvs.layer_by_name(layer), True)
    return name, shapes.merged()


def no_devices_finding(netlist: Path):
    """The finding for a layout in which the kit LVS extracts no device: the schematic's per type."""
    from .schematic import read_cdl
    counts = collections.Counter(d.model for d in read_cdl(netlist).devices)
    return ("devices per type, layout vs schematic: " + ", ".join(f"{k} 0 vs {n}" for k, n in sorted(counts.items()))
            + " (the layout has no devices)")


def lvs_findings(lvsdb: Path, limit=MAX_LINES):
    """Short lines from the cross-reference: device counts per type, pins missing, mislabelled or
    shorted, nets and devices that do not match."""
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    S = kdb.NetlistCrossReference
    lines = []
    for cp in xref.each_circuit_pair():
        lay, sch = cp.first(), cp.second()
        if lay is None or sch is None:
            lines.append(f"circuit {(lay or sch).name} exists only in the {'layout' if lay else 'schematic'}")
            continue
        count = lambda c: collections.Counter(d.device_class().name for d in c.each_device())  # noqa: E731
        cl, cs = count(lay), count(sch)
        diff = [f"{k} {cl.get(k, 0)} vs {cs.get(k, 0)}" for k in sorted(set(cl) | set(cs)) if cl.get(k) != cs.get(k)]
        if diff:
            lines.append("devices per type, layout vs schematic: " + ", ".join(diff))
        for kind in sorted(set(cl) & set(cs)):       # same kind, other sizes: W/L per device, um
            size = lambda c: collections.Counter(  # noqa: E731
                f"{d.parameter('W'):.3g}/{d.parameter('L'):.3g}" for d in c.each_device() if d.device_class().name == kind)
            sl, ss = size(lay), size(sch)
            if sl != ss:
                text = lambda c: ", ".join(f"{k} x{n}" for k, n in sorted(c.items()))  # noqa: E731
                lines.append(f"{kind} sizes W/L um, layout {text(sl - ss)} where the schematic has {text(ss - sl)}")
        pin_lines, mentioned = [], set()
        for msg in _log_messages(lvsdb):
            m = re.match(r"Port mismatch '(.*)' vs\. '(.*)'", msg)
            if m:
                got = "an unlabelled net" if m.group(1).startswith("$") else f"net {m.group(1)!r}"
                pin_lines.append(f"pin {m.group(2)}: the layout has {got} where the schematic has {m.group(2)}")
                mentioned.add(m.group(2))
        # (Net.each_pin crashes KLayout 0.30.12 on a read database: go from the pins to their nets)
        by_net = collections.defaultdict(list)
        for pin in lay.each_pin():
            net = lay.net_for_pin(pin.id())
            if net is not None and pin.name():
                by_net[net.expanded_name()].append(pin.name())
        laid = {p for names in by_net.values() for p in names}
        for pin in sch.each_pin():
            if pin.name() and pin.name() not in laid and pin.name() not in mentioned:
                pin_lines.append(f"pin {pin.name()}: no layout net carries it (a label missing, or its net reaches no device)")
        for names in by_net.values():
            if len(names) > 1:
                pin_lines.append(f"pins {', '.join(sorted(names))} are shorted in the layout (one net)")
        lines += pin_lines
        nets = []
        for np in xref.each_net_pair(cp):
            if np.status() in (S.Match, S.MatchWithWarning):
                continue
            a, b = np.first(), np.second()
            nets.append(f"{b.expanded_name()} (layout {a.expanded_name()})" if a and b else
                        f"{b.expanded_name()} (schematic only)" if b else f"{a.expanded_name()} (layout only)")
        if nets:
            nets.sort(key=lambda n: (n.split()[0].upper() in SUPPLY_NETS, "layout only" in n, n))
            lines.append("nets that do not match: " + ", ".join(nets[:6]) + (" ..." if len(nets) > 6 else ""))
        devs = []
        for dp in xref.each_device_pair(cp):
            if dp.status() in (S.Match, S.MatchWithWarning):
                continue
            a, b = dp.first(), dp.second()
            if a and b:
                sizes = [f"{p} {a.parameter(p):.3g}/{b.parameter(p):.3g} um" for p in ("W", "L")
                         if abs(a.parameter(p) - b.parameter(p)) > 1e-6]
                devs.append(f"{b.expanded_name()} ({b.device_class().name}" + (", layout/schematic " + ", ".join(sizes)
                                                                              if sizes else "") + ")")
            else:
                d = a or b
                devs.append(f"{d.expanded_name()} ({d.device_class().name}, {'layout' if a else 'schematic'} only)")
        if devs:
            lines.append("devices that do not match: " + ", ".join(devs[:5]) + (" ..." if len(devs) > 5 else ""))
    return lines[:limit]


def run_pex(gds: Path, netlist: Path, top: str, out_dir: Path) -> Path:
    """klayout-pex 2.5D, CC mode (coupling and ground capacitance; MOS-only cells)."""
    gds, netlist, out_dir = Path(gds).resolve(), Path(netlist).resolve(), Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    cmd = [str(KPEX), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--schematic", str(netlist),
           "--cell", top, "--2.5D", "--mode", "CC", "--out-dir", str(out_dir)]
    env = dict(os.environ)
    proc = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=out_dir)
    (out_dir / "kpex.log").write_text(proc.stdout + proc.stderr)
    found = sorted(out_dir.rglob(f"{top}_k25d_pex_netlist.spice"))
    if proc.returncode != 0 or not found:
        raise RuntimeError(f"klayout-pex failed (exit {proc.returncode}); see {out_dir / 'kpex.log'}")
    found[0].write_text(canonical_spice(found[0].read_text()))
    return found[0]


MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos", re.I)
SWAPPED_ON_REVERSE = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


def merge_parallel_mos(rows):
    """Transistor rows (words after the element name: d g s b model k=v ...) with the same gate, bulk,
    model and sizes whose drain and source are the same two nets (either way round, the diffusion
    areas and perimeters following them) written once with m = their count. PSP103's `mult` scales
    an instance's currents and charges exactly; a wide driver drawn as fingers then costs ngspice one
    evaluation instead of one per finger (fs_clkbuf_pair: 66 -> 30 instances, its characterisation
    twice as fast and closer to a 1 ps-step run). Other rows are returned as they are."""
    merged, order, rest = {}, [], []
    for words in rows:
        if len(words) < 5 or not MOS_MODEL.fullmatch(words[4]) or any("=" not in w for w in words[5:]):
            rest.append(words)
            continue
        d, g, s, b = words[:4]
        params = [w.split("=", 1) for w in words[5:]]
        if d > s:                                   # one way round: drain before source
            d, s = s, d
            params = [[SWAPPED_ON_REVERSE.get(k.lower(), k), v] for k, v in params]
        count = 1.0
        kept = []
        for k, v in params:
            if k.lower() == "m":
                count = float(v)
            else:
                kept.append((k.lower(), v))
        key = (d, g, s, b, words[4], tuple(sorted(kept)))
        if key not in merged:
            order.append(key)
            merged[key] = [0.0, kept]
        merged[key][0] += count
    out = []
    for key in order:
        count, kept = merged[key]
        m = [f"m={count:g}"] if count != 1 else []
        out.append(list(key[:5]) + [f"{k}={v}" for k, v in kept] + m)
    return out + rest


def canonical_spice(text: str) -> str:
    """The same netlist with its elements in a fixed order: klayout-pex and Magic number and order
    devices and capacitors differently from run to run on one layout, and ngspice's operating point
    of a cell with a bistable or floating node follows the order (a Liberty pin capacitance moved by
    7 %, energies by 0.1 %). Parallel transistors are one instance with m = N (merge_parallel_mos).
    Element lines are sorted by what they connect and are named by their place (X1.., C1..)."""
    lines = text.replace("\n+", " ").splitlines()
    out, body, inside = [], [], False

    def flush():
        kinds = []                                  # element letters in the order they first appear
        for words in body:
            if words[0][0].upper() not in kinds:
                kinds.append(words[0][0].upper())
        for kind in kinds:
            rows = [w[1:] for w in body if w[0][0].upper() == kind]
            if kind in "XM":
                rows = merge_parallel_mos(rows)
            rows = sorted(" ".join(r) for r in rows)
            out.extend(f"{kind}{k} {row}" for k, row in enumerate(rows, 1))
        body.clear()
    for line in lines:
        words = line.split()
        if words[:1] and words[0].upper() == ".SUBCKT":
            inside = True
        elif words[:1] and words[0].upper() == ".ENDS":
            flush()
            inside = False
        elif inside and words and words[0][0] not in "*.":
            body.append(words)
            continue
        out.append(line)
    return "\n".join(out) + "\n"


MAGICRC = KIT_MAGIC / "ihp-sg13g2.magicrc"


def device_count(netlist: Path) -> int:
    """Transistor lines (M..., or X... of an sg13 MOS model) in a SPICE/CDL netlist."""
    return sum(1 for line in Path(netlist).read_text().splitlines()
               if line[:1] in "MmXx" and re.search(r"\bsg13_(lv|hv)_[np]mos\b", line))


def run_magic_pex(gds: Path, top: str, out_dir: Path, window=None) -> Path:
    """Magic's extraction with lumped coupling and ground capacitance (ext2spice cthresh 0) of a flat
    GDS: the devices as drawn and every net's capacitance, in under a second for a slice.
    window (a kdb.DBox, um), given for a student's layout: Magic reads a copy with only the layers that
    carry devices or connections, cut to it (normalise.extraction_gds; the grade gives the slice outline
    and the overhang the outline stage allows). Magic's run is bounded by its input, checked first
    against data/spec.yaml `limits:` (cells, extent; with a window also vertices and merged polygons
    per layer and in all, a slice's): past one, RuntimeError says which. Without a window the layout
    is one we drew (a bench's slice, the lab 7 column of seven slices)."""
    from . import normalise
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    if window is not None:
        gds = normalise.extraction_gds(gds, top, out_dir / f"{top}_extract.gds", window)
    too_large = normalise.extraction_size(gds, top, counts=window is not None)
    if too_large:
        raise RuntimeError(f"not extracted: {too_large}")
    spice = out_dir / f"{top}_magic_pex.spice"
    script = out_dir / "extract.tcl"
    script.write_text("\n".join([
        # every label a port: a student's rail labels on Metal1.text alone (no pin shape) still name ports
        f"gds read {Path(gds).resolve()}", f"load {top}", "select top cell", "port makeall", f"extract path {out_dir}",
        "extract all", "ext2spice lvs", "ext2spice cthresh 0", f"ext2spice -o {spice}", "quit -noprompt", ""]))
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                          capture_output=True, text=True, cwd=out_dir, stdin=subprocess.DEVNULL)
    (out_dir / "magic.log").write_text(proc.stdout + proc.stderr)
    if not spice.exists() or f".subckt {top}" not in spice.read_text():
        raise RuntimeError(f"Magic extraction failed (exit {proc.returncode}); see {out_dir / 'magic.log'}")
    spice.write_text(canonical_spice(spice.read_text()))     # Magic's order varies too: one grade per layout
    return spice
