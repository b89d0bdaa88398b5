"""ngspice on extracted netlists with the kit's models: logic sampling, energy, and a deck runner."""
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import threading
from pathlib import Path

from . import ngrun, spec
from .tech import CORNERS, NGSPICE_DIR, VDDH, cpus

MEAS_RE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.I | re.M)
EDGE = 50e-12          # input edge of the logic stimulus
# ngspice's largest step is min(tstep, span/50) unless it is given: `.tran 2p 90n` took 2 ps steps
# through every held phase. Benches give a 50 ps largest step and tight truncation control instead, so
# steps stay small on edges only (scripts/bench_sim_step.py runs both ways side by side). rshunt: a
# 1 POhm shunt on every node (1.2 fA) lets a layout with a floating gate (a student's cut wire) simulate
# and show what it does, where ngspice stopped with "timestep too small".
BENCH_TMAX_S = 50e-12
BENCH_OPTIONS = ".options trtol=1 reltol=1e-4 rshunt=1e15"
LOGIC_LOAD = 20e-15    # every output loaded with 20 fF in logic and energy benches
# ngspice processes of this Python process at once: threads of any pool may call run_deck_text
RUNNING = threading.BoundedSemaphore(cpus())


def subckt_ports(netlist: Path, cell: str):
    """Port order of `.subckt cell` (extractors order ports differently: always read it)."""
    text = netlist.read_text().replace("\n+", " ")
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.I | re.M)
    if not m:
        raise ValueError(f"no .subckt {cell} in {netlist.name}")
    return m.group(1).split()


def header(corner: str) -> str:
    section, vdd, temp = CORNERS[corner]
    return f"* corner {corner}\n.lib cornerMOSlv.lib {section}\n.lib cornerMOShv.lib {section}\n.temp {temp}\n"


class PointLimit(RuntimeError):
    """A run stopped at data/spec.yaml's limits: tran_points (forge/ngrun.py)."""


def limited(deck: str) -> str:
    """The deck with ngspice's Newton iteration limits written after its title line (data/spec.yaml
    limits: ngspice_options; ngspice's own defaults, which no deck of ours changes): every operating point
    and time point is solved within a count of iterations, stated where it is read."""
    opts = " ".join(f"{k}={v}" for k, v in spec.limits()["ngspice_options"].items())
    title, _, rest = deck.partition("\n")
    return f"{title}\n.options {opts}\n{rest}"


def run_deck_text(deck: str, workdir: Path = None, name="deck") -> str:
    """Run one batch deck and return what ngspice printed. Raises on a simulator error, PointLimit when
    the run passes the accepted time point limit (forge/ngrun.py: `ngspice -b` through the shared
    library, counting them; bounded by a count, not seconds)."""
    own = workdir is None
    workdir = Path(tempfile.mkdtemp(prefix="ngs_")) if own else workdir
    workdir.mkdir(parents=True, exist_ok=True)
    # the kit's .spiceinit, plus one OpenMP thread: decks run side by side, and OSDI threads
    # spin-waiting on shared cores made 8 parallel decks ten times slower than one
    init = (NGSPICE_DIR / ".spiceinit").read_text() + "\nset num_threads=1\n"
    (workdir / ".spiceinit").write_text(init)
    (workdir / f"{name}.sp").write_text(limited(deck))
    env = dict(os.environ, PDK="ihp-sg13g2")
    # -I: the script's folder (forge/, with its array.py) must not shadow the standard library; -S: the
    # runner needs nothing from site-packages (its start-up is most of what it adds to a run)
    cmd = [sys.executable, "-I", "-S", str(Path(ngrun.__file__)), f"{name}.sp", "--max-points",
           str(spec.limits()["tran_points"])]
    with RUNNING:
        proc = subprocess.run(cmd, cwd=workdir, env=env, capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(out)
    if own:
        shutil.rmtree(workdir, ignore_errors=True)
    if proc.returncode == ngrun.LIMIT_EXIT:
        reason = next((ln for ln in proc.stdout.splitlines() if ln.startswith(ngrun.LIMIT_MARK)),
                      f"{ngrun.LIMIT_MARK} passed {spec.limits()['tran_points']} accepted time points")
        raise PointLimit(f"ngspice stopped on {name}: {reason}")
    if proc.returncode != 0 or "simulation(s) aborted" in out or "no such vector" in out:
        said = [ln for ln in out.splitlines() if not ln.startswith("ngrun: ")]
        raise RuntimeError(f"ngspice failed on {name}: " + "\n".join(said[-15:]))
    return out


def accepted_points(log: str) -> int:
    """The accepted time points of a run, from its log (forge/ngrun.py's last line)."""
    m = re.search(r"^ngrun: (\d+) accepted time points", log, re.M)
    return int(m.group(1)) if m else -1


def child_cpu_seconds():
    """CPU seconds (user + system) of this process's finished children: the ngspice runs' cost."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run_deck(deck: str, workdir: Path = None, name="deck") -> dict:
    """Run one batch deck; return {measure name: value}."""
    out = run_deck_text(deck, workdir, name)
    return {k.lower(): float(v) for k, v in MEAS_RE.findall(out)}


SUPPLY_NODES = {"VDDH": "vddh_dut"}     # second supply pins: node of their own metered source


def has_vddh(netlist: Path, cell: str):
    return any(p.upper() == "VDDH" for p in subckt_ports(netlist, cell))


def supplies(netlist: Path, cell: str, corner: str) -> str:
    """Supply sources of a bench: VSUP (VDD) always, VSUPH (VDDH) for a cell with a VDDH pin."""
    lines = [f"VSUP vdd_dut 0 {CORNERS[corner][1]}"]
    if has_vddh(netlist, cell):
        lines.append(f"VSUPH {SUPPLY_NODES['VDDH']} 0 {VDDH[corner]}")
    return "\n".join(lines)


def instance(netlist: Path, cell: str, conn: dict, supply="vdd_dut") -> str:
    """X line for the extracted cell; VDD (and VDDH) on metered supply nodes, VSS to ground."""
    nodes = []
    for p in subckt_ports(netlist, cell):
        if p.upper() == "VDD":
            nodes.append(supply)
        elif p.upper() in SUPPLY_NODES:
            nodes.append(SUPPLY_NODES[p.upper()])
        elif p.upper() in ("VSS", "VSUBS", "SUB"):
            nodes.append("0")
        else:
            nodes.append(conn.get(p, conn.get(p.upper(), p.lower() + "_nc")))
    return f"Xdut {' '.join(nodes)} {cell}\n"


def tran(step_s, stop_s, tmax_s=BENCH_TMAX_S):
    """A bench's transient: BENCH_OPTIONS and `.tran` with its largest step given."""
    return f"{BENCH_OPTIONS}\n.tran {step_s:.4e} {stop_s:.5e} 0 {min(tmax_s, stop_s / 50):.4e}"


def pwl(values, period, vdd, edge=EDGE):
    """PWL text for a bit sequence, one bit per period."""
    pts, level, t = [(0.0, values[0] * vdd)], values[0], 0.0
    for i, v in enumerate(values[1:], 1):
        t = i * period
        if v != level:
            pts += [(t, level * vdd), (t + edge, v * vdd)]
            level = v
    return "PWL(" + " ".join(f"{a:.4e} {b:.4g}" for a, b in pts) + ")"


def logic_sim(netlist: Path, cell: str, inputs, outputs, vectors, corner: str, period=2e-9, workdir=None,
              levels=None, split=None):
    """Drive `vectors` (list of dicts input->0/1) one per period; sample outputs at 90 % of each period.
    levels: logic-high level per pin (inputs and outputs of the 3.3 V domain), else VDD.
    Returns (list of output dicts with 0, 1 or 'X' for a level between 20 % and 80 %, energy J);
    the energy is VDD's plus VDDH's; `split` (a dict), if given, receives each supply's share."""
    _, vdd, _ = CORNERS[corner]
    hv = has_vddh(netlist, cell)
    deck = [f"* logic {cell}", header(corner), f".include {netlist}", supplies(netlist, cell, corner)]
    for name in inputs:
        level = (levels or {}).get(name, vdd)    # 3.3 V-domain inputs swing to their own level
        deck.append(f"V{name} {name.lower()} 0 {pwl([v[name] for v in vectors], period, level)}")
    deck.append(instance(netlist, cell, {n: n.lower() for n in list(inputs) + list(outputs)}))
    for name in outputs:
        deck.append(f"CL{name} {name.lower()} 0 {LOGIC_LOAD}")
    stop = period * len(vectors)
    deck.append(tran(2e-12, stop))
    for k in range(len(vectors)):
        for name in outputs:
            deck.append(f".meas tran s{k}_{name.lower()} FIND v({name.lower()}) AT={(k + 0.9) * period:.4e}")
    deck.append(f".meas tran qsup INTEG i(VSUP) FROM=0 TO={stop:.4e}")
    if hv:
        deck.append(f".meas tran qsuph INTEG i(VSUPH) FROM=0 TO={stop:.4e}")
    deck.append(".end\n")
    res = run_deck("\n".join(deck), workdir, name=f"logic_{corner}")
    samples = []
    for k in range(len(vectors)):
        row = {}
        for name in outputs:
            v = res.get(f"s{k}_{name.lower()}")
            top = (levels or {}).get(name, vdd)
            row[name] = "X" if v is None else (1 if v > 0.8 * top else 0 if v < 0.2 * top else "X")
        samples.append(row)
    e_vdd = -res.get("qsup", 0.0) * vdd
    e_vddh = -res.get("qsuph", 0.0) * VDDH[corner] if hv else 0.0
    if split is not None:
        split.update(VDD=e_vdd, VDDH=e_vddh)
    return samples, e_vdd + e_vddh
