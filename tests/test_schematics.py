"""Every cell's xschem schematic, netlisted by xschem in batch mode, equals its hand CDL (KLayout's
NetlistComparer: devices, W, L, ng, m, connections); its symbol carries the CDL's ports."""
import re
import subprocess

import pytest

from forge import build, grading, schematic

LABS = [grading.Lab(f) for f in build.lab_folders()]
IDS = [lab.name for lab in LABS]


def views(lab):
    return lab.folder / f"{lab.cell}.sch", lab.folder / f"{lab.cell}.sym"


@pytest.mark.parametrize("lab", LABS, ids=IDS)
def test_schematic_netlist_equals_hand_cdl(lab, tmp_path):
    sch, _ = views(lab)
    assert sch.exists(), f"no schematic {sch.name}: python -m forge.schematic {lab.name}"
    text = sch.read_text()
    for model in re.findall(r"model=(\S+)", text):
        assert model in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
    assert "sg13g2_pr/sg13_" in text, "the kit's device symbols are not used"
    ok, why = schematic.check(lab.netlist, sch, tmp_path)
    assert ok, why


@pytest.mark.parametrize("lab", LABS, ids=IDS)
def test_a_changed_width_or_gate_fails_the_comparison(lab, tmp_path):
    """The comparison can fail: a temp copy with one device's width changed, and one with a gate
    label moved to another input, both differ from the CDL."""
    sch, _ = views(lab)
    text = sch.read_text()
    w = re.search(r"\nw=(\d+(?:\.\d+)?)u\n", text)
    wider = text[:w.start()] + f"\nw={float(w.group(1)) + 0.02:g}u\n" + text[w.end():]
    ins = lab.pins("input")
    gate = next(line for line in text.splitlines() if "lab_pin" in line and f"lab={ins[0]}}}" in line)
    other = ins[1] if len(ins) > 1 else "VSS"
    swapped = text.replace(gate, gate.replace(f"lab={ins[0]}}}", f"lab={other}}}"))
    for name, changed, says in (("wider", wider, "only in the schematic"), ("gate", swapped, "connections")):
        copy = tmp_path / name / sch.name
        copy.parent.mkdir()
        copy.write_text(changed)
        ok, why = schematic.check(lab.netlist, copy, tmp_path / name / "net")
        assert not ok and says in why, (name, why)


@pytest.mark.parametrize("lab", LABS, ids=IDS)
def test_symbol_has_the_cdl_ports_and_netlists_as_an_instance(lab, tmp_path):
    sch, sym = views(lab)
    sub = schematic.read_cdl(lab.netlist)
    boxes = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\w+)\}", sym.read_text(), re.M)
    assert [b[4] for b in boxes] == sub.ports
    want = {"I": "in", "O": "out", "B": "inout"}
    assert all(b[5] == want[sub.directions[b[4]]] for b in boxes)
    # a one-instance wrapper, a label on each symbol pin: xschem descends into the cell's schematic
    top = tmp_path / "wrap.sch"
    centre = lambda b: ((float(b[0]) + float(b[2])) / 2 + 400, (float(b[1]) + float(b[3])) / 2)  # noqa: E731
    labels = "\n".join(f"C {{devices/lab_pin.sym}} {centre(b)[0]:g} {centre(b)[1]:g} 0 0 {{name=l{k} lab=n_{b[4]}}}"
                       for k, b in enumerate(boxes))
    top.write_text(schematic.HEADER + f"G {{}}\nK {{}}\nV {{}}\nS {{}}\nE {{}}\n"
                   f"C {{{sym.resolve()}}} 400 0 0 0 {{name=x1}}\n" + labels + "\n")
    out = schematic.netlist(top, tmp_path / "net")
    text = out.read_text()
    inst = next(line for line in text.splitlines() if line.lower().startswith("x1 "))
    assert inst.split()[1:-1] == [f"n_{p}" for p in sub.ports] and inst.split()[-1] == lab.cell, inst
    assert re.search(rf"^\.subckt {lab.cell} {' '.join(sub.ports)}$", text, re.M | re.I), text[:500]


def test_xschem_exports_a_picture(tmp_path):
    sch, _ = views(LABS[0])
    out = schematic.svg(sch, tmp_path / "s.svg")
    text = out.read_text()
    assert text.startswith("<svg") and "sg13_lv_pmos" in text
    assert subprocess.run(["xschem", "--version"], capture_output=True).returncode == 0
