"""Runners for the kit's own sign-off: KLayout DRC and LVS decks, klayout-pex extraction."""
import collections
import os
import subprocess
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from .tech import KIT, RUN_DRC, RUN_LVS, TOOLS_PYTHON

KIT_MAGIC = KIT / "libs.tech" / "magic"

KPEX = Path(sys.executable).parent / "kpex"


@dataclass
class DrcResult:
    errors: int
    by_rule: dict = field(default_factory=dict)
    log: str = ""

    @property
    def clean(self):
        return self.errors == 0


def run_drc(gds: Path, top: str, run_dir: Path) -> DrcResult:
    """Kit run_drc.py --no_density; errors counted from the report database, not the exit code."""
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [TOOLS_PYTHON, str(RUN_DRC), f"--path={gds}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--no_density"]
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=run_dir)
    (run_dir / "drc.log").write_text(proc.stdout + proc.stderr)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        return DrcResult(-1, {}, proc.stdout[-2000:] + proc.stderr[-2000:])
    counts = collections.Counter()
    for db in dbs:
        root = ET.parse(db).getroot()
        for item in root.find("items").iter("item"):
            counts[item.findtext("category").strip("'")] += 1
    return DrcResult(sum(counts.values()), dict(counts))


@dataclass
class LvsResult:
    match: bool
    summary: str


def run_lvs(gds: Path, netlist: Path, top: str, run_dir: Path) -> LvsResult:
    """Kit run_lvs.py. It exits 0 on a mismatch, so the outcome is read from its log."""
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [TOOLS_PYTHON, str(RUN_LVS), f"--layout={gds}", f"--netlist={netlist}",
           f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=deep"]
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=run_dir)
    log = proc.stdout + proc.stderr
    (run_dir / "lvs.log").write_text(log)
    if "Comparison mode: PASS (netlists match)" in log:
        return LvsResult(True, "netlists match")
    if "Comparison mode: FAIL" in log or "Netlists don't match" in log:
        return LvsResult(False, "netlists do not match" + lvs_detail(run_dir, top))
    return LvsResult(False, "LVS did not finish: " + log.strip().splitlines()[-1][:200] if log.strip() else "no output")


def lvs_detail(run_dir: Path, top: str) -> str:
    """Short reason from the extracted netlist: device and net counts against the schematic."""
    ext = run_dir / f"{top}_extracted.cir"
    if not ext.exists():
        return ""
    text = ext.read_text()
    devices = sum(1 for line in text.splitlines() if line[:1] in "MX" or line.startswith("M$"))
    return f" (layout has {devices} device lines; see {ext.name})"


def run_pex(gds: Path, netlist: Path, top: str, out_dir: Path) -> Path:
    """klayout-pex 2.5D, CC mode (coupling and ground capacitance; MOS-only cells)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    cmd = [str(KPEX), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--schematic", str(netlist),
           "--cell", top, "--2.5D", "--mode", "CC", "--out-dir", str(out_dir)]
    env = dict(os.environ)
    proc = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=out_dir)
    (out_dir / "kpex.log").write_text(proc.stdout + proc.stderr)
    found = sorted(out_dir.rglob(f"{top}_k25d_pex_netlist.spice"))
    if proc.returncode != 0 or not found:
        raise RuntimeError(f"klayout-pex failed (exit {proc.returncode}); see {out_dir / 'kpex.log'}")
    return found[0]


MAGICRC = KIT_MAGIC / "ihp-sg13g2.magicrc"


def run_magic_pex(gds: Path, top: str, out_dir: Path, timeout=300) -> Path:
    """Magic's extraction with lumped coupling and ground capacitance (ext2spice cthresh 0) of a flat
    GDS: the devices as drawn and every net's capacitance, in under a second for a slice."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    spice = out_dir / f"{top}_magic_pex.spice"
    script = out_dir / "extract.tcl"
    script.write_text("\n".join([
        f"gds read {Path(gds).resolve()}", f"load {top}", "select top cell", f"extract path {out_dir}",
        "extract all", "ext2spice lvs", "ext2spice cthresh 0", f"ext2spice -o {spice}", "quit -noprompt", ""]))
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                          capture_output=True, text=True, cwd=out_dir, timeout=timeout, stdin=subprocess.DEVNULL)
    (out_dir / "magic.log").write_text(proc.stdout + proc.stderr)
    if not spice.exists() or f".subckt {top}" not in spice.read_text():
        raise RuntimeError(f"Magic extraction failed (exit {proc.returncode}); see {out_dir / 'magic.log'}")
    return spice
