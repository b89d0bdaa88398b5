"""The one list of figures not yet met, computed. Printed by `make unmet` and at the end of .ci/run;
`make release` needs it empty.

It holds (a) the measured rows of docs/unmet.md (figure, measured, target, where, cause) and (b) every
item of data/spec.yaml with nothing built behind it: a lab without its folder, a cell without its
folder, a cell's view (`cell_views`) or a library view (`library_views`) missing, a damage kind with
no maker in forge/damage.py (`MAKERS`, `TEXT_MAKERS`), a corner with no Liberty. A row's cause is
checked: a row whose cause no longer holds is stale (measure the figure again, then reword or remove
the row).

A cause is one or more clauses joined by `and`; paths are repo-relative or start with $KIT (the
kit's folder), and may be globs:
  holds FILES "TEXT"    every file matching FILES holds TEXT
  lacks FILES "TEXT"    no file matching FILES holds TEXT
  aim FILE A [over B] above|below SPEC
                        the figure A (divided by the figure B) of the YAML file FILE is above
                        (below) the value at SPEC in data/spec.yaml; key paths separated by /
  only GLOB NAME ...    the files matching GLOB are exactly NAME ...
A table cell writes a | inside it as \\|.
"""
import argparse
import glob
import os
import re
import shlex
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import yaml

from . import spec as specfile
from .tech import KIT, REPO

UNMET = REPO / "docs" / "unmet.md"
COLUMNS = ("figure", "measured", "target", "where", "cause")


def rows(text=None):
    """The table's rows (list of cell lists), header and rule excluded; `\\|` is a | inside a cell."""
    text = UNMET.read_text() if text is None else text
    out = []
    for line in text.splitlines():
        if not line.startswith("|"):
            continue
        cells = [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if cells[0] == "figure" or set("".join(cells)) <= set("-: "):
            continue
        out.append(cells)
    return out


# -- causes ------------------------------------------------------------------------------------------
def _files(pattern, root):
    pattern = pattern.replace("$KIT", str(KIT))
    full = pattern if os.path.isabs(pattern) else os.path.join(glob.escape(str(root)), pattern)
    return sorted(Path(p) for p in glob.glob(full))


@lru_cache(maxsize=None)
def _yaml(path: Path, mtime_ns):
    return yaml.safe_load(path.read_text())


def _key(data, path):
    for k in path.split("/"):
        data = data[k]
    return data


def _clause(words, root, spec):
    """Why the clause does not hold ([] while it holds)."""
    kind, args = words[0], words[1:]
    if kind in ("holds", "lacks") and len(args) == 2:
        pattern, text = args
        files = _files(pattern, root)
        if not files:
            return [f"no file matches {pattern}"]
        want = kind == "holds"
        return [f"{f.relative_to(root) if f.is_relative_to(root) else f} "
                f"{'no longer holds' if want else 'now holds'} {text!r}"
                for f in files if (text in f.read_text(errors="replace")) != want]
    if kind == "aim" and len(args) in (4, 6) and args[-2] in ("above", "below") and \
            (len(args) == 4 or args[2] == "over"):
        name, a, side, at = args[0], args[1], args[-2], args[-1]
        path = root / name
        if not path.is_file():
            return [f"{name} is absent"]
        data = _yaml(path, path.stat().st_mtime_ns)      # one file serves many rows
        try:
            value = _key(data, a) / (_key(data, args[3]) if len(args) == 6 else 1)
            aim = _key(spec, at)
        except (KeyError, TypeError) as e:
            return [f"{name} or data/spec.yaml has no key {e}"]
        if (value > aim) if side == "above" else (value < aim):
            return []
        return [f"{name}: {a}{' over ' + args[3] if len(args) == 6 else ''} = {value:.4g}, "
                f"no longer {side} {at} = {aim}"]
    if kind == "only" and len(args) >= 2:
        names = sorted(p.name for p in _files(args[0], root))
        return [] if names == sorted(args[1:]) else [f"{args[0]} now matches {names or 'nothing'}"]
    return [f"not a cause: {' '.join(words)!r} (holds, lacks, aim or only)"]


def cause_problems(cause, root=REPO, spec=None):
    """Why a row's cause does not hold ([] while every clause holds)."""
    spec = specfile.spec() if spec is None else spec
    try:
        words = shlex.split(cause)
    except ValueError as e:
        return [f"unreadable cause {cause!r}: {e}"]
    if not words:
        return ["no cause"]
    clauses, cur = [], []
    for w in words + ["and"]:
        if w == "and":
            clauses.append(cur)
            cur = []
        else:
            cur.append(w)
    if any(not c for c in clauses):
        return [f"unreadable cause {cause!r}: an empty clause"]
    return [p for c in clauses for p in _clause(c, Path(root), spec)]


def aim_cause(file, figure, over, side, at):
    """The cause of a figure past a design aim, as the aim clause writes it."""
    return f"aim {file} {figure}" + (f" over {over}" if over else "") + f" {side} {at}"


# -- the specification's items without anything built behind them --------------------------------------
@dataclass
class Item:
    kind: str          # lab, cell, view, library view, corner, damage
    name: str
    what: str


def _cell_folder(lab_folder: Path, cell):
    if (lab_folder / cell).is_dir():
        return lab_folder / cell
    one = lab_folder / "cell.yaml"
    if one.is_file() and (yaml.safe_load(one.read_text()) or {}).get("cell") == cell:
        return lab_folder
    return None


def damage_makers():
    """The damage kinds forge/damage.py can make: its MAKERS (layouts) and TEXT_MAKERS (views)."""
    from . import damage
    return set(getattr(damage, "MAKERS", {})) | set(getattr(damage, "TEXT_MAKERS", {}))


def not_built(spec=None, root=REPO):
    spec = specfile.spec() if spec is None else spec
    root = Path(root)
    liberty = {name: c["liberty"] for name, c in spec["corners"].items() if c.get("liberty")}
    items = [Item("corner", name, "no Liberty name (data/spec.yaml corners)")
             for name in spec["corners"] if name not in liberty]

    def expand(view, **names):
        if "{corner}" not in view:
            return [(None, view.format(**names))]
        return [(c, view.format(corner=suffix, **names)) for c, suffix in liberty.items()]

    for lab, entry in spec["labs"].items():
        folder = root / "labs" / lab
        title = entry.get("title", "")
        if entry.get("optional") and "optional" not in title:
            title += " (optional)"
        if not folder.is_dir():
            items.append(Item("lab", lab, f"{title}: no folder labs/{lab}/"))
        for cell in entry.get("cells", []):
            cf = _cell_folder(folder, cell) if folder.is_dir() else None
            if cf is None:
                items.append(Item("cell", f"{lab}/{cell}", f"no folder labs/{lab}/{cell}/ and no "
                                                           f"labs/{lab}/cell.yaml naming it"))
                continue
            missing = [name for view in spec.get("cell_views", []) for _, name in expand(view, cell=cell)
                       if not (cf / name).is_file()]
            if missing:
                items.append(Item("view", cell, f"{cf.relative_to(root)}/: no {', '.join(missing)}"))
    for view in spec.get("library_views", []):
        for corner, name in expand(view):
            if not (root / "lib" / name).is_file():
                items.append(Item("corner", corner, f"no Liberty lib/{name}") if corner else
                             Item("library view", name, f"no lib/{name}"))
    makers = damage_makers()
    for kind, entry in spec.get("damage", {}).items():
        if kind not in makers:
            labs = f", {', '.join(entry['labs'])}" if "labs" in entry else ""
            items.append(Item("damage", kind, f"no maker in forge/damage.py (caught by "
                                              f"{entry.get('caught_by')}{labs})"))
    return items


# -- the list ----------------------------------------------------------------------------------------
@dataclass
class Listing:
    rows: list = field(default_factory=list)       # measured rows whose cause holds
    stale: list = field(default_factory=list)      # (row, [why])
    unbuilt: list = field(default_factory=list)    # Item

    def empty(self):
        return not (self.rows or self.stale or self.unbuilt)


def compute(spec_path=None, root=REPO, unmet_path=None):
    """The computed list: spec_path (data/spec.yaml), root (the repository) and unmet_path
    (root/docs/unmet.md) may name copies."""
    root = Path(root)
    spec = specfile.spec(spec_path)
    text = Path(unmet_path or root / "docs" / "unmet.md").read_text()
    out = Listing(unbuilt=not_built(spec, root))
    for row in rows(text):
        why = [f"{len(row)} columns, not {len(COLUMNS)} ({', '.join(COLUMNS)})"] if len(row) != len(COLUMNS) \
            else cause_problems(row[4], root, spec)
        if why:
            out.stale.append((row, why))
        else:
            out.rows.append(row)
    return out


def report(listing: Listing, unmet_name="docs/unmet.md"):
    lines = [f"Figures not yet met ({unmet_name}): {len(listing.rows)}"]
    lines += [f"  - {r[0]}: measured {r[1]}; target {r[2]} ({r[3]})" for r in listing.rows]
    lines.append(f"Not yet built (data/spec.yaml): {len(listing.unbuilt)}")
    lines += [f"  - {i.kind} {i.name}: {i.what}" for i in listing.unbuilt]
    lines.append(f"Stale rows of {unmet_name} (their cause no longer holds: measure again, then reword "
                 f"or remove the row): {len(listing.stale)}")
    for row, why in listing.stale:
        lines.append(f"  - STALE {row[0]}: {'; '.join(why)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--require-empty", action="store_true", help="exit 1 while anything is listed")
    parser.add_argument("--spec", type=Path, help="the specification (default data/spec.yaml)")
    parser.add_argument("--root", type=Path, default=REPO, help="the repository (default this one)")
    parser.add_argument("--unmet", type=Path, help="the measured rows (default ROOT/docs/unmet.md)")
    args = parser.parse_args(argv)
    listing = compute(args.spec, args.root, args.unmet)
    print(report(listing, str(args.unmet or 'docs/unmet.md')))
    if args.require_empty and not listing.empty():
        print("release refused: the list of figures not yet met is not empty", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
