"""Library-level views as a kit ships them, merged from the per-cell views into lib/.

- lib/forge_slices_<suffix>.lib per corner: one `library (forge_slices_<suffix>)` group, the shared header
  once, the union of the table templates and voltage_map lines (each once), then every cell group;
- lib/forge_slices.lef: the shared LEF header (VERSION, BUSBITCHARS, DIVIDERCHAR, the DoubleSite SITE)
  once, then every MACRO;
- lib/forge_slices.v: every cell's Verilog model, each file whole (its own `timescale and celldefine).

Cells in lab-folder order (grading.lab_folders()). Per-cell files are parsed as text, in the format
forge/charact.py: liberty_text and forge/lef.py: write_lef write. A cell whose view is missing is an error
naming the files, never a cell silently left out. Output has no dates, so a rebuild is byte-identical.

    python -m forge.libviews            rebuild lib/ from the committed per-cell views (make libviews)
    python -m forge.libviews --check    list lib/ files that differ from a rebuild (exit 1 if any)
"""
import argparse
import re
import sys
from pathlib import Path

from .grading import Lab, lab_folders
from .tech import LIB_SUFFIX, REPO

LIB_DIR = REPO / "lib"
NAME = "forge_slices"
LEF_FILE = f"{NAME}.lef"
VERILOG_FILE = f"{NAME}.v"


def liberty_file(corner):
    return f"{NAME}_{LIB_SUFFIX[corner]}.lib"


def all_labs():
    return [Lab(f) for f in lab_folders()]


class MissingViews(FileNotFoundError):
    """Per-cell views the merged library needs but that do not exist (yet)."""


def cell_lef(lab):
    return lab.folder / f"{lab.cell}.lef"


def cell_liberty(lab, corner):
    return lab.folder / f"{lab.cell}_{LIB_SUFFIX[corner]}.lib"


def _require(paths):
    missing = [p for p in paths if not p.is_file()]
    if missing:
        names = "\n  ".join(str(p.relative_to(REPO)) if p.is_relative_to(REPO) else str(p) for p in missing)
        raise MissingViews(f"{len(missing)} per-cell view(s) missing, the library view would lack their cells "
                           f"(run make to build them):\n  {names}")


# ---------------------------------------------------------------- Liberty
def _depth_change(line):
    # braces outside quoted strings
    bare = re.sub(r'"[^"]*"', '""', line)
    return bare.count("{") - bare.count("}")


def _top_items(text, where):
    """The items of the library group: [(kind, name, [lines])]; kind 'attr' for a one-line statement,
    else the group's keyword (cell, operating_conditions, lu_table_template, ...)."""
    lines = text.splitlines()
    if not lines or not re.match(r"^library \((\S+)\) \{$", lines[0]):
        raise ValueError(f"{where}: does not start with 'library (<name>) {{'")
    libname = re.match(r"^library \((\S+)\) \{$", lines[0]).group(1)
    items, i, end = [], 1, None
    while i < len(lines):
        line = lines[i]
        if line == "}":
            end = i
            break
        m = re.match(r"^  (\w+) \(([^)]*)\) \{$", line)
        if m:
            depth, j = 1, i
            while depth > 0:
                j += 1
                if j >= len(lines):
                    raise ValueError(f"{where}: group {m.group(1)} ({m.group(2)}) is not closed")
                depth += _depth_change(lines[j])
            items.append((m.group(1), m.group(2), lines[i:j + 1]))
            i = j + 1
        elif re.match(r"^  \S.*;$", line):
            items.append(("attr", line.split()[0], [line]))
            i += 1
        else:
            raise ValueError(f"{where}: line {i + 1} is neither an attribute nor a group: {line!r}")
    if end is None or any(l.strip() for l in lines[end + 1:]):
        raise ValueError(f"{where}: the library group is not closed at the end of the file")
    return libname, items


TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")


def merge_liberty(labs, corner):
    """The merged Liberty text of `labs` at one corner (every file must exist)."""
    paths = [cell_liberty(lab, corner) for lab in labs]
    _require(paths)
    libname = f"{NAME}_{LIB_SUFFIX[corner]}"
    header, header_from = None, None
    templates, voltages, cells = {}, {}, []
    for lab, path in zip(labs, paths):
        where = str(path.relative_to(REPO)) if path.is_relative_to(REPO) else str(path)
        _, items = _top_items(path.read_text(), where)
        own = []
        for kind, name, lines in items:
            if kind == "cell":
                cells.append((name, lines))
                if name != lab.cell:
                    raise ValueError(f"{where}: holds cell {name}, expected {lab.cell}")
            elif kind in TEMPLATE_GROUPS:
                got = templates.setdefault(name, lines)
                if got != lines:
                    raise ValueError(f"{where}: {kind} ({name}) differs from another cell's")
            elif kind == "attr" and name == "voltage_map":
                rail, level = re.match(r"^  voltage_map \((\w+), ([^)]+)\);$", lines[0]).groups()
                if voltages.setdefault(rail, level) != level:
                    raise ValueError(f"{where}: voltage_map {rail} = {level}, another cell has {voltages[rail]}")
            elif kind == "operating_conditions":     # named after the library, whichever name that is
                own.append([f"  operating_conditions ({libname}) {{"] + lines[1:])
            elif kind == "attr" and name == "default_operating_conditions":
                own.append([f"  default_operating_conditions : {libname};"])
            elif kind == "attr":
                own.append(lines)
            else:
                raise ValueError(f"{where}: unexpected library-level group {kind} ({name})")
        if sum(1 for k, _, _ in items if k == "cell") != 1:
            raise ValueError(f"{where}: expected exactly one cell group")
        if header is None:
            header, header_from = own, where
        elif own != header:
            first = next((a for a, b in zip(own, header) if a != b), own[len(header):] or header[len(own):])
            raise ValueError(f"{where}: library header differs from {header_from}'s at {first}")
    names = [n for n, _ in cells]
    if len(set(names)) != len(names):
        raise ValueError(f"a cell appears twice: {sorted(n for n in set(names) if names.count(n) > 1)}")
    out = [f"/* {NAME} library at {corner} ({LIB_SUFFIX[corner]}): the cells' Liberty files merged by "
           f"forge/libviews.py */", f"library ({libname}) {{"]
    for lines in header:
        out += lines
    for lines in templates.values():
        out += lines
    out += [f"  voltage_map ({rail}, {level});" for rail, level in voltages.items()]
    for _, lines in cells:
        out += lines
    out += ["}", ""]
    return "\n".join(out)


# ---------------------------------------------------------------- LEF
_MACRO = re.compile(r"^MACRO (\S+)\n.*?^END \1\n", re.S | re.M)


def merge_lef(labs):
    paths = [cell_lef(lab) for lab in labs]
    _require(paths)
    header, header_from, macros = None, None, []
    for lab, path in zip(labs, paths):
        where = str(path.relative_to(REPO)) if path.is_relative_to(REPO) else str(path)
        text = path.read_text()
        found = list(_MACRO.finditer(text))
        if [m.group(1) for m in found] != [lab.cell]:
            raise ValueError(f"{where}: expected exactly one MACRO {lab.cell}, found {[m.group(1) for m in found]}")
        m = found[0]
        if text[m.end():].strip() != "END LIBRARY":
            raise ValueError(f"{where}: something other than END LIBRARY follows the MACRO")
        own = text[:m.start()]
        if header is None:
            header, header_from = own, where
        elif own != header:
            raise ValueError(f"{where}: LEF header (before MACRO) differs from {header_from}'s")
        macros.append(m.group(0))
    return header + "\n".join(macros) + "\nEND LIBRARY\n"


# ---------------------------------------------------------------- Verilog
def merge_verilog(labs):
    paths = [lab.verilog for lab in labs]
    _require(paths)
    out = [f"// {NAME}: every cell's Verilog model, merged by forge/libviews.py; each file whole, with its own\n"
           "// `timescale and `celldefine ... `endcelldefine.\n"]
    for lab, path in zip(labs, paths):
        where = str(path.relative_to(REPO)) if path.is_relative_to(REPO) else str(path)
        text = path.read_text()
        if not re.search(rf"^\s*module\s+{re.escape(lab.cell)}\b", text, re.M):
            raise ValueError(f"{where}: no module {lab.cell}")
        # a file left inside `celldefine would turn the next file's modules into cells by accident
        if len(re.findall(r"`celldefine\b", text)) != len(re.findall(r"`endcelldefine\b", text)):
            raise ValueError(f"{where}: `celldefine and `endcelldefine do not pair")
        out.append(f"\n// ---- {where}\n{text.rstrip()}\n")
    return "".join(out)


# ---------------------------------------------------------------- the folder
def expected(labs=None, kinds=("liberty", "lef", "verilog")):
    """{file name: text} the library views should hold; MissingViews if a per-cell view is missing."""
    labs = all_labs() if labs is None else labs
    needed = []          # every missing file named at once, not only the first corner's
    if "liberty" in kinds:
        needed += [cell_liberty(lab, c) for c in LIB_SUFFIX for lab in labs]
    if "lef" in kinds:
        needed += [cell_lef(lab) for lab in labs]
    if "verilog" in kinds:
        needed += [lab.verilog for lab in labs]
    _require(needed)
    names = [liberty_file(c) for c in LIB_SUFFIX] if "liberty" in kinds else []
    names += [n for k, n in (("lef", LEF_FILE), ("verilog", VERILOG_FILE)) if k in kinds]
    return {n: build(n, labs) for n in names}


def build(name, labs=None):
    """The text of one library view file (a name in lib/) merged from `labs` (default: every cell)."""
    labs = all_labs() if labs is None else labs
    if name == LEF_FILE:
        return merge_lef(labs)
    if name == VERILOG_FILE:
        return merge_verilog(labs)
    corner = next((c for c in LIB_SUFFIX if liberty_file(c) == name), None)
    if corner is None:
        raise ValueError(f"{name} is not a library view")
    return merge_liberty(labs, corner)


def stale(folder, want):
    """Names of the files in `want` that `folder` lacks or holds with other text."""
    folder = Path(folder)
    return sorted(n for n, text in want.items()
                  if not (folder / n).is_file() or (folder / n).read_text() != text)


def write(folder=LIB_DIR, want=None):
    want = expected() if want is None else want     # all built before any is written
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for n, text in want.items():
        (folder / n).write_text(text)
    return sorted(want)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--check", action="store_true", help="only list lib/ files that differ from a rebuild")
    ap.add_argument("--out", default=str(LIB_DIR), help="folder (default lib/)")
    a = ap.parse_args(argv)
    try:
        want = expected()
    except MissingViews as e:
        print(f"libviews: {e}", file=sys.stderr)
        return 1
    if a.check:
        bad = stale(a.out, want)
        for n in bad:
            print(f"libviews: {n} differs from a rebuild (run make libviews)", file=sys.stderr)
        return 1 if bad else 0
    for n in write(a.out, want):
        print(f"libviews: wrote {Path(a.out) / n}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
