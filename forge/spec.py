"""data/spec.yaml: the specification's values, read once. Every check takes its limits from here."""
from functools import lru_cache
from pathlib import Path

import yaml

SPEC_FILE = Path(__file__).resolve().parent.parent / "data" / "spec.yaml"


@lru_cache(maxsize=None)
def _load(path: str):
    return yaml.safe_load(Path(path).read_text())


def spec(path=None) -> dict:
    """The whole specification (a shared dict: do not modify it; copy first)."""
    return _load(str(path or SPEC_FILE))


def corners():
    return spec()["corners"]


def landing():
    return spec()["landing"]


def labs():
    return spec()["labs"]


def lab_of_cell(cell: str):
    """(lab folder name, lab entry) of a cell named in the specification, or (None, None)."""
    for name, lab in labs().items():
        if cell in lab.get("cells", []):
            return name, lab
    return None, None


def objectives(cell: str):
    """The objective list of a cell: its lab's `objective`, or its own under `objective_by_cell`."""
    _, lab = lab_of_cell(cell)
    if lab is None:
        return []
    return list(lab.get("objective_by_cell", {}).get(cell, lab.get("objective", [])))


def damage_kinds(lab_name=None):
    """{kind: entry} of the damage kinds that apply to a lab (all labs when an entry names none)."""
    return {k: v for k, v in spec()["damage"].items()
            if lab_name is None or "labs" not in v or lab_name in v["labs"]}


def block():
    return spec()["block"]


def limits():
    """Input and run sizes every check bounds by count, never by seconds (`limits:`)."""
    return spec()["limits"]
