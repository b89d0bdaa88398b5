"""docs/unmet.md: the one list of figures not yet met. Printed by .ci/run; `make release` needs it empty."""
import argparse
import sys

from .tech import REPO

UNMET = REPO / "docs" / "unmet.md"


def rows(text=None):
    """The table's rows (list of cell lists), header and rule excluded."""
    text = UNMET.read_text() if text is None else text
    out = []
    for line in text.splitlines():
        if not line.startswith("|"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cells[0] == "figure" or set("".join(cells)) <= set("-: "):
            continue
        out.append(cells)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--require-empty", action="store_true", help="exit 1 while a row is listed")
    args = parser.parse_args(argv)
    listed = rows()
    print(f"Figures not yet met ({UNMET.relative_to(REPO)}): {len(listed)}")
    for figure, measured, target, where in (r + [""] * (4 - len(r)) for r in listed):
        print(f"  - {figure}: measured {measured}; target {target} ({where})")
    if args.require_empty and listed:
        print("release refused: the list of figures not yet met is not empty", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
