"""Smoke reads of our abstract views by the flow's own tools: Liberty by OpenSTA, LEF by OpenROAD.

Each runs the tool on a small Tcl script in a temporary directory and returns (ok, log). ok is False
on a non-zero exit, on any "Error"/"[ERROR ...]" line, on any warning (unless warnings_fail=False), or
when a file did not load; the log lists what
was read (cells per library, macros per LEF) so it shows the read really happened.
"""
import re
import subprocess
import tempfile
from pathlib import Path

# OpenSTA: "Error: ..." / "Error 1234: ..."; OpenROAD: "[ERROR ODB-0123] ...", and LEF parse errors that
# OpenROAD only reports as "[WARNING ODB-0176] error: undefined layer ..." (the macro still loads).
_ERR = re.compile(r"^\s*(Error\b|\[ERROR\b)|\berror:|\bFORGE_FAIL\b", re.M | re.I)
# Tool warnings that mean the file was read wrong, not merely styled oddly: OpenSTA "Warning 1259: ... row has
# 6 columns but axis has 7" loads a truncated table with exit 0. With warnings_fail (default) any warning
# fails the read; the kit's own typ Liberty and LEFs read with none.
_WARN = re.compile(r"^\s*(Warning\b|\[WARNING\b)", re.M)


def _tcl_path(p):
    # brace-quote for Tcl; paths with braces are refused rather than mis-quoted
    s = str(Path(p).resolve())
    if any(c in s for c in "{}\\"):
        raise ValueError(f"unsupported path for Tcl: {s}")
    return "{" + s + "}"


def _run(cmd, script, warnings_fail):
    with tempfile.TemporaryDirectory(prefix="forge_sta_") as d:
        tcl = Path(d) / "script.tcl"
        tcl.write_text(script)
        # no time limit: OpenSTA / OpenROAD reading our own views with a script that ends in `exit`
        proc = subprocess.run(cmd + [str(tcl)], capture_output=True, text=True, cwd=d)
    log = proc.stdout + proc.stderr
    ok = (proc.returncode == 0 and not _ERR.search(log) and "FORGE_DONE" in log
          and not (warnings_fail and _WARN.search(log)))
    return ok, f"$ {' '.join(cmd)} script.tcl  (exit {proc.returncode})\n{log}"


def read_liberty(lib_paths, lef_paths=None, warnings_fail=True):
    """OpenSTA reads each Liberty file, then lists every library cell.

    With lef_paths the same script runs in openroad (its STA is OpenSTA; standalone sta has no read_lef),
    LEFs first, so Liberty cells are also bound to the LEF masters.
    """
    lines = []
    # catch per file so one bad library does not hide whether the others load
    for p in lef_paths or []:
        lines.append(f"if {{[catch {{read_lef {_tcl_path(p)}}} m]}} {{puts \"FORGE_FAIL read_lef: $m\"}}")
    for p in lib_paths:
        lines.append(f"if {{[catch {{read_liberty {_tcl_path(p)}}} m]}} "
                     f"{{puts \"FORGE_FAIL read_liberty {Path(p).name}: $m\"}}")
    lines += [
        "foreach lib [get_libs *] {",
        "  set n [get_name $lib]",
        "  set cells [lsort [lmap c [get_lib_cells $n/*] {get_name $c}]]",
        "  puts \"library $n: [llength $cells] cells\"",
        "  foreach c $cells {puts \"  $c\"}",
        "}",
        "puts FORGE_DONE",
    ]
    tool = "openroad" if lef_paths else "sta"
    ok, log = _run([tool, "-no_init", "-exit"], "\n".join(lines) + "\n", warnings_fail)
    # every file must give a library with cells (a failed parse can leave an empty library behind)
    if ok and len(re.findall(r"^library \S+: [1-9]\d* cells", log, re.M)) < len(lib_paths):
        ok = False
    return ok, log


def openroad_reads_lef(tech_lef, cell_lefs, warnings_fail=True, list_limit=20):
    """OpenROAD reads the tech LEF then each cell LEF (kit stdcell LEF and ours), then lists the macros
    (by name for a library of at most list_limit macros: the kit's stdcell LEF holds hundreds)."""
    lines = [f"if {{[catch {{read_lef {_tcl_path(tech_lef)}}} m]}} {{puts \"FORGE_FAIL tech: $m\"}}"]
    for p in cell_lefs:
        lines.append(f"if {{[catch {{read_lef {_tcl_path(p)}}} m]}} "
                     f"{{puts \"FORGE_FAIL read_lef {Path(p).name}: $m\"}}")
    lines += [
        "set db [ord::get_db]",
        "foreach lib [$db getLibs] {",
        "  set ms [lsort [lmap m [$lib getMasters] {$m getName}]]",
        "  puts \"lef library [$lib getName]: [llength $ms] macros\"",
        f"  if {{[llength $ms] <= {int(list_limit)}}} {{foreach m $ms {{puts \"  $m\"}}}}",
        "}",
        "foreach site [lsort [lmap s [concat {*}[lmap l [$db getLibs] {$l getSites}]] {$s getName}]] {",
        "  puts \"site $site\"",
        "}",
        "puts FORGE_DONE",
    ]
    return _run(["openroad", "-no_init", "-exit"], "\n".join(lines) + "\n", warnings_fail)
