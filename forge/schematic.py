"""xschem schematics and symbols of the lab cells, drawn from the hand CDL with the kit's device symbols.

The drawing is a transistor-level schematic a lecturer can show: a VDD rail wire across the top, VSS
across the bottom (VDDH above VDD where a cell has it), one column per stage output with its PMOS
stack above and its NMOS stack below the output node, series stacks drawn as stacks, parallel
devices side by side joined on the output wire. Gates, outputs and stack nodes carry net labels
(lab_pin). Bulks tied to their source are drawn as the classic bulk-to-source wire.

`netlist` runs xschem in batch mode with the kit's xschemrc (LVS netlist: .subckt, M devices) and
`compare` checks it against the hand CDL with KLayout's NetlistComparer: same devices, W, L, ng,
m and connections, or a list of what differs.
"""
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .tech import KIT

XSCHEMRC = KIT / "libs.tech" / "xschem" / "xschemrc"
HEADER = "v {xschem version=3.4.7 file_version=1.2}\n"

# drawing grid (xschem units); kit MOS symbols: G (-20, 0), B (20, 0), NMOS D (20, -30) S (20, 30),
# PMOS S (20, -30) D (20, 30)
COL_PITCH = 300
STACK_STEP = 110          # centre-to-centre of two stacked devices
FIRST = 70                # output node (y 0) to the centre of the device at the output
RAIL_GAP = 50             # last device's rail pin to its rail wire
GATE_WIRE = 40
BAND_COLUMNS = 7          # columns per band; a longer cell continues in a band below
BULK_JOG = 6             # a bulk wire runs 6 units right of the drain/source line


@dataclass
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: str
    l: str
    ng: str
    m: str

    @property
    def p(self):
        return "pmos" in self.model


@dataclass
class Subckt:
    name: str
    ports: list
    directions: dict     # port -> I / O / B
    devices: list


def read_cdl(path: Path) -> Subckt:
    """The one .SUBCKT of a hand CDL: ports, *.PININFO directions, M devices with w, l, ng, m."""
    lines = Path(path).read_text().splitlines()
    sub, dirs, devices = None, {}, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        key = words[0].upper()
        if key == ".SUBCKT":
            sub = (words[1], words[2:])
        elif key == "*.PININFO":
            dirs.update(w.split(":") for w in words[1:])
        elif key[0] == "M" and sub:
            params = dict(w.lower().split("=") for w in words[6:])
            devices.append(Device(words[0], *words[1:6], params["w"], params["l"],
                                  params.get("ng", "1"), params.get("m", "1")))
    if sub is None:
        raise ValueError(f"{path}: no .SUBCKT")
    return Subckt(sub[0], sub[1], dirs, devices)


# -- placement ---------------------------------------------------------------------------------
def rails_of(sub: Subckt):
    """Supply nets: bidirectional ports. PMOS-side rails are those a PMOS source sits on."""
    rails = [p for p in sub.ports if sub.directions.get(p) == "B"]
    high = [r for r in rails if any(d.p and d.s == r for d in sub.devices)]
    low = [r for r in rails if r not in high]
    return high, low


def chains(sub: Subckt, p: bool, rails):
    """Series stacks of one polarity, each listed from its rail to its output: a device sits on the
    previous one's drain where that net joins just those two devices."""
    devs = [d for d in sub.devices if d.p == p]
    uses = {}
    for d in sub.devices:
        for n in (d.d, d.s):
            uses[n] = uses.get(n, 0) + 1
    out, used = [], set()

    def grow(start):
        chain = [start]
        used.add(start.name)
        while uses.get(chain[-1].d, 0) == 2 and chain[-1].d not in sub.ports:
            nxt = [d for d in devs if d.s == chain[-1].d and d.name not in used]
            if len(nxt) != 1:
                break
            chain.append(nxt[0])
            used.add(nxt[0].name)
        out.append(chain)
    for start in devs:
        if start.s in rails and start.name not in used:
            grow(start)
    # the rest branch off an inner node (the toggle's SN stack and dual-inverter NMOS share one):
    # stacks that start at a net other than a rail, drawn with that net's label in the rail's place
    for start in devs:
        if start.name not in used and any(start.s == c[-1].d or any(start.s == d.d for d in c) for c in out):
            grow(start)
    left = [d.name for d in devs if d.name not in used]
    if left:
        raise ValueError(f"{sub.name}: devices {left} are on no series stack from a rail")
    return out


def columns(sub: Subckt):
    """Columns (pmos chain or None, nmos chain or None, output net), in netlist order; the columns
    of one output net are adjacent."""
    high, low = rails_of(sub)
    pch, nch = chains(sub, True, high), chains(sub, False, low)
    order = {d.name: i for i, d in enumerate(sub.devices)}
    first = lambda ch: order[ch[0].name]       # noqa: E731
    outs = []
    for ch in sorted(pch + nch, key=first):
        if ch[-1].d not in outs:
            outs.append(ch[-1].d)
    cols = []
    for net in outs:
        ps = sorted([c for c in pch if c[-1].d == net], key=first)
        ns = sorted([c for c in nch if c[-1].d == net], key=first)
        for i in range(max(len(ps), len(ns))):
            cols.append((ps[i] if i < len(ps) else None, ns[i] if i < len(ns) else None, net))
    return cols


# -- drawing -----------------------------------------------------------------------------------
class Sheet:
    def __init__(self):
        self.items = []
        self.n = 0

    def wire(self, x1, y1, x2, y2, net):
        self.items.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, x, y, net, rot=0):
        """lab_pin: rot 0 text on the left of (x, y), 2 on the right."""
        self.n += 1
        self.items.append(f"C {{devices/lab_pin.sym}} {x} {y} {rot} 0 {{name=l{self.n} sig_type=std_logic lab={net}}}")

    def pin(self, kind, x, y, net):
        self.n += 1
        self.items.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{self.n} lab={net}}}")

    def text(self, x, y, s, size=0.4):
        self.items.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def mos(self, d: Device, x, y):
        kind = "hv" if "_hv_" in d.model else "lv"
        sym = f"sg13g2_pr/sg13_{kind}_{'pmos' if d.p else 'nmos'}.sym"
        self.items.append(f"C {{{sym}}} {x} {y} 0 0 {{name={d.name}\nl={d.l}\nw={d.w}\nng={d.ng}\nm={d.m}\n"
                          f"model={d.model}\nspiceprefix=X\n}}")

    def text_out(self):
        return HEADER + "G {}\nK {}\nV {}\nS {}\nE {}\n" + "\n".join(self.items) + "\n"


def bands(cols, most=BAND_COLUMNS):
    """Split the columns into bands of at most `most`, never between columns of one output net."""
    out, band = [], []
    for i, col in enumerate(cols):
        group_start = i == 0 or cols[i - 1][2] != col[2]
        group = [c for c in cols[i:] if c[2] == col[2]] if group_start else []
        if group_start and band and len(band) + len(group) > most:
            out.append(band)
            band = []
        band.append(col)
    return out + [band] if band else out


def draw(sub: Subckt, title: str) -> str:
    """The .sch text of a cell: bands of columns, each between its own supply rails."""
    high, low = rails_of(sub)
    cols = columns(sub)
    dp = max((len(p) for p, _, _ in cols if p), default=1)
    dn = max((len(n) for _, n, _ in cols if n), default=1)
    y_top = -(FIRST + STACK_STEP * (dp - 1) + 30 + RAIL_GAP)
    y_bot = FIRST + STACK_STEP * (dn - 1) + 30 + RAIL_GAP
    rail_off = {r: y_top - 60 * i for i, r in enumerate(reversed(high))}   # VDD nearest the devices
    rail_off.update({r: y_bot + 60 * i for i, r in enumerate(low)})
    band_h = max(rail_off.values()) - min(rail_off.values()) + 160
    sh = Sheet()
    x0 = 600
    groups = bands(cols)
    x_end = x0 + max(len(g) for g in groups) * COL_PITCH - 100
    for k, band in enumerate(groups):
        oy = k * band_h                                     # this band's output line
        rail_y = {r: oy + y for r, y in rail_off.items()}
        xs = [x0 + i * COL_PITCH for i in range(len(band))]
        for i, (pc, nc, net) in enumerate(band):
            x = xs[i]
            xd = x + 20                                  # the drains' and sources' vertical line
            for chain, sign in ((pc, -1), (nc, 1)):
                if chain:
                    draw_stack(sh, chain, sign, x, oy, rail_y, net)
            if i > 0 and band[i - 1][2] == net:
                sh.wire(xs[i - 1] + 20, oy, xd, oy, net)     # parallel devices join on the output wire
            if i + 1 == len(band) or band[i + 1][2] != net:
                sh.wire(xd, oy, xd + 30, oy, net)
                sh.label(xd + 30, oy, net, rot=2)
        for r, y in rail_y.items():
            sh.wire(x0 - 120, y, x_end, y, r)
            sh.label(x0 - 120, y, r)
    # the cell's ports, at the left
    kinds = {"I": "ipin", "O": "opin", "B": "iopin"}
    for k, port in enumerate(sub.ports):
        sh.pin(kinds.get(sub.directions.get(port, "B"), "iopin"), 300, y_top + 40 * k, port)
    y_title = min(rail_off.values())
    sh.text(240, y_title - 110, f"{sub.name}: {title}", 0.5)
    sh.text(240, y_title - 75, f"drawn from the hand netlist {sub.name}.cdl by forge/schematic.py", 0.3)
    return sh.text_out()


def draw_stack(sh, chain, sign, x, oy, rail_y, net):
    """One series stack (listed rail first) in column x: PMOS above the output line oy (sign -1),
    NMOS below it (sign 1); gate labels, stack-node labels, bulk wires, rail and output wires."""
    xd = x + 20
    ys = [oy + sign * (FIRST + STACK_STEP * j) for j in range(len(chain))]   # from the output out
    outward = list(reversed(chain))
    for dev, yc in zip(outward, ys):
        sh.mos(dev, x, yc)
        sh.wire(x - 20, yc, x - 20 - GATE_WIRE, yc, dev.g)
        sh.label(x - 20 - GATE_WIRE, yc, dev.g)
        if dev.b == dev.s:
            sh.wire(xd, yc, xd, yc + sign * 30, dev.b)        # bulk tied to source
        elif dev.b in rail_y:                                  # past the stack to its rail, clear
            sh.wire(xd, yc, xd + BULK_JOG, yc, dev.b)           # of the leads (x 20) and the
            sh.wire(xd + BULK_JOG, yc, xd + BULK_JOG, rail_y[dev.b], dev.b)   # texts (x 31)
        else:
            sh.wire(xd, yc, xd + 10, yc, dev.b)
            sh.label(xd + 10, yc, dev.b, rot=2)
    for j in range(len(chain) - 1):                           # stack nodes, labelled
        y1, y2 = ys[j] + sign * 30, ys[j + 1] - sign * 30
        mid = (y1 + y2) // 2
        sh.wire(xd, y1, xd, mid, outward[j].s)
        sh.wire(xd, mid, xd, y2, outward[j].s)
        sh.label(xd, mid, outward[j].s, rot=2)
    if chain[0].s in rail_y:
        sh.wire(xd, ys[-1] + sign * 30, xd, rail_y[chain[0].s], chain[0].s)
    else:                                                     # a stack branching off an inner node
        sh.wire(xd, ys[-1] + sign * 30, xd, ys[-1] + sign * 60, chain[0].s)
        sh.label(xd, ys[-1] + sign * 60, chain[0].s, rot=2)
    sh.wire(xd, oy + sign * (FIRST - 30), xd, oy, net)


def symbol(sub: Subckt) -> str:
    """The .sym text: a box, inputs left, outputs right, supplies top (PMOS-side) and bottom."""
    high, low = rails_of(sub)
    ins = [p for p in sub.ports if sub.directions.get(p) == "I"]
    outs = [p for p in sub.ports if sub.directions.get(p) == "O"]
    rows = max(len(ins), len(outs), 1)
    h = 40 * rows + 20
    w = max(140, 40 * max(len(high), len(low), 1) + 60)
    top, left = -h // 2, -w // 2
    pos = {}
    for k, p in enumerate(ins):
        pos[p] = (left - 20, top + 30 + 40 * k, "in", left - 15, "0 0")
    for k, p in enumerate(outs):
        pos[p] = (-left + 20, top + 30 + 40 * k, "out", -left + 15, "0 1")
    lines = [HEADER.rstrip("\n"), "G {}",
             "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
             "V {}", "S {}", "E {}",
             f"L 4 {left} {top} {-left} {top} {{}}", f"L 4 {-left} {top} {-left} {-top} {{}}",
             f"L 4 {-left} {-top} {left} {-top} {{}}", f"L 4 {left} {-top} {left} {top} {{}}"]
    for group, y_pin, y_in in ((high, top - 20, top), (low, -top + 20, -top)):
        for k, p in enumerate(group):
            x = left + 40 + 40 * k
            pos[p] = (x, y_pin, "inout", None, None)
            lines.append(f"L 4 {x} {y_pin} {x} {y_in} {{}}")
            ty = y_in + 5 if y_pin < y_in else y_in - 18
            lines.append(f"T {{{p}}} {x + 3} {ty} 0 0 0.2 0.2 {{}}")
    body = []
    for p in sub.ports:                      # pin order = netlist order of the .subckt
        x, y, direction, xt, how = pos[p]
        body.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={direction}}}")
        if xt is not None:
            x_in = left if direction == "in" else -left
            lines.append(f"L 4 {x} {y} {x_in} {y} {{}}")
            tx = x_in + 5 if direction == "in" else x_in - 5
            lines.append(f"T {{{p}}} {tx} {y - 7} 0 {how.split()[1]} 0.2 0.2 {{}}")
    lines += body
    lines.append(f"T {{@symname}} {left + 5} {-top + 25 if not low else -top + 30} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@name}} {left} {top - 40 if high else top - 20} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def write_views(cdl: Path, title: str, folder: Path):
    """Write <cell>.sch and <cell>.sym beside the CDL; returns both paths."""
    sub = read_cdl(cdl)
    sch, sym = folder / f"{sub.name}.sch", folder / f"{sub.name}.sym"
    sch.write_text(draw(sub, title))
    sym.write_text(symbol(sub))
    return sch, sym


# -- xschem batch and the comparison -----------------------------------------------------------
def _xschem(args, cwd):
    cmd = ["xschem", "-n", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", "set dark_colorscheme 0"] + args
    return _run(cmd, cwd)


def _run(cmd, cwd):
    """xschemrc puts netlist_dir under $PWD (the variable, not the working folder): both point to cwd.
    HOME too, its .xschem made first: xschem runs started together on a HOME without one race to make
    it, and some exit with no netlist. PDK names the kit for xschemrc, whatever the machine's says."""
    import os
    (Path(cwd) / ".xschem").mkdir(exist_ok=True)
    env = dict(os.environ, PWD=str(cwd), HOME=str(cwd), PDK="ihp-sg13g2")
    return subprocess.run(cmd, capture_output=True, text=True, cwd=cwd, env=env)     # our schematics: no time limit


def netlist(sch: Path, out_dir: Path) -> Path:
    """LVS netlist of a schematic (xschem batch; .subckt with M devices, the symbols' lvs_format)."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as run:        # xschemrc's netlist_dir is $PWD/simulations
        proc = _xschem(["--tcl", "set lvs_netlist 1", "-s", "-o", str(out_dir), str(Path(sch).resolve())], run)
    out = out_dir / (Path(sch).stem + ".spice")
    if not out.exists():
        raise RuntimeError(f"xschem wrote no netlist for {sch}: {proc.stdout[-500:]} {proc.stderr[-500:]}")
    return out


def extent(sch_text: str):
    """Width and height of a drawing (wire ends and instance origins), xschem units."""
    xs, ys = [], []
    for line in sch_text.splitlines():
        w = line.split()
        if line.startswith("N "):
            xs += [float(w[1]), float(w[3])]
            ys += [float(w[2]), float(w[4])]
        elif line.startswith("C "):
            xs.append(float(w[2]))
            ys.append(float(w[3]))
        elif line.startswith("T "):                    # T {text} x y ...: the text's anchor
            w = line[line.index("}") + 1:].split()
            xs.append(float(w[0]))
            ys.append(float(w[1]) - 30)
    return max(xs) - min(xs), max(ys) - min(ys)


def svg(sch: Path, out: Path, px_per_unit=0.5) -> Path:
    """A picture of the schematic, exported by xschem in batch mode (light colour scheme), sized to
    the drawing so that device sizes stay legible."""
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    w, h = extent(Path(sch).read_text())
    width = max(1000, round(w * px_per_unit))
    height = max(400, round(width * (h + 250) / (w + 250)))
    with tempfile.TemporaryDirectory() as run:
        script = Path(run) / "print.tcl"
        script.write_text(f"set dark_colorscheme 0\nxschem build_colors\n"
                          f"xschem print svg {{{out}}} {width} {height}\nexit\n")
        proc = _run(["xschem", "-n", "-x", "--rcfile", str(XSCHEMRC), "--script", str(script),
                     str(Path(sch).resolve())], run)
    if not out.exists() or out.stat().st_size == 0:
        raise RuntimeError(f"xschem wrote no SVG for {sch}: {proc.stderr[-500:]}")
    return out


def _read(path: Path):
    import klayout.db as kdb

    class KeepGeometry(kdb.NetlistSpiceReaderDelegate):
        """M lines as 4-terminal MOS of their model's class, keeping W, L, ng and m as parameters."""

        def element(self, circuit, el, name, model, value, nets, params):
            if el != "M" or len(nets) != 4:
                return super().element(circuit, el, name, model, value, nets, params)
            cls = circuit.netlist().device_class_by_name(model)
            if cls is None:
                cls = kdb.DeviceClassMOS4Transistor()
                cls.name = model
                for extra in ("NG", "M"):
                    cls.add_parameter(kdb.DeviceParameterDefinition(extra, extra, 1.0))
                circuit.netlist().add(cls)
            dev = circuit.create_device(cls, name)
            for term, net in zip(("D", "G", "S", "B"), nets):
                dev.connect_terminal(term, net)
            for key in ("W", "L", "NG", "M"):
                v = params.get(key, 1.0 if key in ("NG", "M") else None)
                if v is None:
                    raise ValueError(f"{name}: no {key}")
                dev.set_parameter(key, v * (1e6 if key in ("W", "L") else 1.0))
            return True

    nl = kdb.Netlist()
    nl.read(str(path), kdb.NetlistSpiceReader(KeepGeometry()))
    return nl


def compare(cdl: Path, spice: Path):
    """(equal, report): KLayout NetlistComparer on the hand CDL and the schematic's netlist.
    Exact device classes (model names), W and L within 1 nm, ng and m equal, same connections."""
    import klayout.db as kdb
    a, b = _read(cdl), _read(spice)
    problems = []
    for nl, what in ((a, "hand CDL"), (b, "schematic")):
        if len(list(nl.each_circuit())) != 1:
            problems.append(f"{what}: {len(list(nl.each_circuit()))} circuits")
    if problems:
        return False, "; ".join(problems)
    for cls in list(a.each_device_class()) + list(b.each_device_class()):
        eq = kdb.EqualDeviceParameters(cls.parameter_id("W"), 0.001, 0.0)
        eq += kdb.EqualDeviceParameters(cls.parameter_id("L"), 0.001, 0.0)
        eq += kdb.EqualDeviceParameters(cls.parameter_id("NG"), 0.0, 0.0)
        eq += kdb.EqualDeviceParameters(cls.parameter_id("M"), 0.0, 0.0)
        cls.equal_parameters = eq
    ca, cb = next(a.each_circuit()), next(b.each_circuit())
    if ca.name.lower() != cb.name.lower():
        return False, f"subcircuit {cb.name} in the schematic, {ca.name} in the CDL"
    pins_a = sorted(p.name().upper() for p in ca.each_pin())
    pins_b = sorted(p.name().upper() for p in cb.each_pin())
    if pins_a != pins_b:
        return False, f"ports differ: CDL {pins_a}, schematic {pins_b}"
    logger = _Log()
    comp = kdb.NetlistComparer(logger)
    ok = comp.compare(a, b)
    if ok:
        return True, "netlists match"
    inv_a, inv_b = _inventory(ca), _inventory(cb)
    only_a = [f"{k} x{inv_a[k] - inv_b.get(k, 0)}" for k in sorted(inv_a) if inv_a[k] > inv_b.get(k, 0)]
    only_b = [f"{k} x{inv_b[k] - inv_a.get(k, 0)}" for k in sorted(inv_b) if inv_b[k] > inv_a.get(k, 0)]
    parts = []
    if only_a or only_b:
        parts.append(f"devices only in the CDL: {', '.join(only_a) or 'none'}; "
                     f"only in the schematic: {', '.join(only_b) or 'none'}")
    else:
        parts.append("same devices and sizes, different connections")
    return False, "; ".join(parts + logger.lines[:6])


def _inventory(circuit):
    """Count of devices per (model W L ng m)."""
    out = {}
    for d in circuit.each_device():
        key = (f"{d.device_class().name} W={d.parameter('W'):.3f} L={d.parameter('L'):.3f} "
               f"ng={d.parameter('NG'):g} m={d.parameter('M'):g}")
        out[key] = out.get(key, 0) + 1
    return out


def _log_base():
    import klayout.db as kdb
    return kdb.GenericNetlistCompareLogger


class _Log(_log_base()):
    def __init__(self):
        super().__init__()
        self.lines = []

    def device_mismatch(self, a, b, msg=""):
        self.lines.append(f"device {a.expanded_name() if a else '-'} / {b.expanded_name() if b else '-'} differs"
                          + (f": {msg}" if msg else "") + (f" ({_params(a)} vs {_params(b)})" if a and b else ""))

    def net_mismatch(self, a, b, msg=""):
        self.lines.append(f"net {a.expanded_name() if a else '-'} / {b.expanded_name() if b else '-'} differs")

    def pin_mismatch(self, a, b, msg=""):
        self.lines.append(f"pin {a.name() if a else '-'} / {b.name() if b else '-'} differs")

    def circuit_mismatch(self, a, b, msg=""):
        self.lines.append(f"circuit mismatch {msg}")

    def device_class_mismatch(self, a, b, msg=""):
        self.lines.append(f"device class {a.name if a else '-'} / {b.name if b else '-'} has no counterpart")


def _params(d):
    return ", ".join(f"{p.name}={d.parameter(p.name):g}" for p in d.device_class().parameter_definitions()
                     if p.name in ("W", "L", "NG", "M"))


def check(cdl: Path, sch: Path, work: Path):
    """Netlist `sch` with xschem and compare it with `cdl`; (equal, report)."""
    return compare(cdl, netlist(sch, work))


def main(argv=None):
    """python -m forge.schematic [LAB PREFIX ...]: (re)draw every cell's .sch/.sym from its CDL and check it."""
    import sys
    from . import build
    from .grading import Lab
    bad = 0
    with tempfile.TemporaryDirectory() as tmp:
        for folder in build.lab_folders(argv if argv is not None else sys.argv[1:]):
            lab = Lab(folder)
            sch, _ = write_views(lab.netlist, lab.spec.get("title", lab.cell), lab.folder)
            ok, why = check(lab.netlist, sch, Path(tmp) / lab.name)
            bad += not ok
            print(f"{lab.name:32s} {'match' if ok else 'DIFFER'}  {why}")
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
