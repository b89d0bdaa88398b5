"""Every bound of a grade is a count or a size (data/spec.yaml `limits:`), never seconds.

Two layouts made from lab 2's reference at test time get the grade their geometry deserves: with
300 000 tiny boxes on TEXT (63/0) inside the outline (no stage reads them as shapes: the grade and the
extracted netlist are the reference's), and with one 0.1 um Metal1 box 1 m away (the outline and the
kit DRC lost, the box named by both; extraction reads the outline's window only). One input past each
bound gets a reason naming it, never a hang or a checker error; forge/ngrun.py, the ngspice runner that
counts accepted time points, measures as `ngspice -b` does.
"""
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

from forge import build, charact, grading, model, normalise, signoff, sim, spec, starter
from forge.tech import NGSPICE_DIR

LAB = grading.Lab(grading.find_lab("fs_c2mos_n"))
LIMITS = spec.limits()
FAR_NM = 1_000_000_000                 # 1 m


def stage(report, name):
    return next(s for s in report.stages if s.name == name)


def no_checker_error(report):
    return not any("checker error" in r or "traceback" in r for r in report.reasons)


# -- the layouts --------------------------------------------------------------------------------------
def with_text_boxes(ref: Path, out: Path) -> Path:
    """The reference with 300 000 boxes of 5 x 5 nm on TEXT (63/0), 12 x 15 nm apart, inside the outline."""
    ly = kdb.Layout()
    ly.read(str(ref))
    top = ly.top_cell()
    region = kdb.Region()
    for i in range(600):
        for j in range(500):
            x, y = 10 + 12 * i, 10 + 15 * j
            region.insert(kdb.Box(x, y, x + 5, y + 5))
    top.shapes(ly.layer(63, 0)).insert(region)
    assert top.shapes(ly.layer(63, 0)).size() == 300_000
    ly.write(str(out))
    return out


def with_far_box(ref: Path, out: Path) -> Path:
    """The reference with one 0.1 x 0.1 um Metal1 box 1 m to the right."""
    ly = kdb.Layout()
    ly.read(str(ref))
    ly.top_cell().shapes(ly.layer(8, 0)).insert(kdb.Box(FAR_NM, 0, FAR_NM + 100, 100))
    ly.write(str(out))
    return out


def transistor_grid(out: Path) -> Path:
    """The lab's starter frame with Activ strips crossed by GatPoly lines inside the outline: one
    transistor a crossing, more than the extracted netlist may hold."""
    ly = kdb.Layout()
    ly.read(str(starter.write(LAB, out.with_name("starter.gds"))))
    top = ly.top_cell()
    w, h = LAB.spec["outline"]["width"], LAB.spec["outline"]["height"]
    ys, xs = range(600, h - 600, 360), range(400, w - 400, 320)
    for y in ys:
        top.shapes(ly.layer(1, 0)).insert(kdb.Box(300, y, w - 300, y + 150))
    for x in xs:
        top.shapes(ly.layer(5, 0)).insert(kdb.Box(x, 450, x + 130, h - 450))
    assert len(ys) * len(xs) > LIMITS["extracted_devices"], "the grid must pass the limit"
    ly.write(str(out))
    return out


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    out = tmp_path_factory.mktemp("limits")
    return build.build_reference(LAB, out=out / "ref" / f"{LAB.cell}.gds")


@pytest.fixture(scope="module")
def pex(reference, tmp_path_factory):
    """The reference's Magic netlist as the checker extracts it."""
    return signoff.run_magic_pex(reference, LAB.cell, tmp_path_factory.mktemp("limits_pex"))


def canonical(gds: Path, out: Path) -> Path:
    layout = normalise.read_layout(gds)
    return normalise.write_canonical(layout, normalise.top_cells(layout)[0], out).path


@pytest.fixture(scope="module")
def graded(reference, tmp_path_factory):
    """The three layouts graded side by side, each run kept."""
    out = tmp_path_factory.mktemp("limits_graded")
    made = {"text": with_text_boxes(reference, out / "text.gds"), "far": with_far_box(reference, out / "far.gds"),
            "grid": transistor_grid(out / "grid.gds")}
    with ThreadPoolExecutor(len(made)) as pool:
        futs = {k: pool.submit(grading.grade, gds, LAB.folder, out / f"run_{k}") for k, gds in made.items()}
        return {k: (f.result(), out / f"run_{k}") for k, f in futs.items()}


def test_text_boxes_inside_the_outline_cost_nothing(graded, reference, tmp_path):
    """300 000 boxes on TEXT: every stage full, and Magic read the reference's own layers (no 63/0):
    the extracted netlist is the reference's, line for line."""
    report, run = graded["text"]
    assert report.grade == 100, report.reasons
    assert no_checker_error(report)
    assert all(s.points == s.max for s in report.stages), report.reasons
    extract = normalise.read_layout(run / "pex" / f"{LAB.cell}_extract.gds")
    layers = {(i.layer, i.datatype) for i in (extract.get_info(li) for li in extract.layer_indexes())}
    assert (63, 0) not in layers and (8, 0) in layers
    canon = normalise.read_layout(run / f"{LAB.cell}.gds")
    assert all(canon.get_info(li).layer != 63 for li in canon.layer_indexes())
    ref_pex = signoff.run_magic_pex(canonical(reference, tmp_path / "ref.gds"), LAB.cell, tmp_path / "pex",
                                    window=grading.outline_window(LAB))
    assert (run / "pex" / f"{LAB.cell}_magic_pex.spice").read_text() == ref_pex.read_text()


def test_a_box_one_metre_away_loses_outline_and_drc_only(graded):
    """The far box: the outline stage names it (layer, place in um), the kit DRC names it, LVS and the
    simulations pass on the outline's window: 65/100."""
    report, run = graded["far"]
    assert no_checker_error(report)
    outline, drc = stage(report, "outline"), stage(report, "drc")
    assert outline.points == 0 and "outside the outline" in outline.reason, outline.reason
    assert "Metal1 (8/0) at (1000000.0, 0.0)-(1000000.1, 0.1) um" in outline.reason, outline.reason
    assert drc.points == 0 and any("1000000.050" in line for line in drc.findings), drc.findings
    assert report.grade == 65, report.reasons
    for name in ("lvs", "sim_typ", "sim_slow", "sim_fast", "objective"):
        assert stage(report, name).points == stage(report, name).max, report.reasons
    window = grading.outline_window(LAB)
    extract = normalise.read_layout(run / "pex" / f"{LAB.cell}_extract.gds")
    assert extract.top_cell().dbbox().inside(window), extract.top_cell().dbbox()


def test_a_shape_past_the_overhang_fails_the_outline(reference, tmp_path):
    """A Metal1 box 0.5 um past the allowed overhang (not far) is named too; the outline stage alone
    (the reference passes it: its NWell passes the outline by 0.24 um)."""
    assert grading.check_outline(canonical(reference, tmp_path / "ref.gds"), LAB) == []
    ly = kdb.Layout()
    ly.read(str(reference))
    x = LAB.spec["outline"]["width"] + int(LIMITS["outline_overhang_um"] * 1000) + 500
    ly.top_cell().shapes(ly.layer(10, 0)).insert(kdb.Box(x, 1000, x + 200, 1200))
    ly.write(str(tmp_path / "near.gds"))
    canon, why = grading.admit(tmp_path / "near.gds", LAB, tmp_path)
    assert why is None
    problems = grading.check_outline(canon.path, LAB)
    assert len(problems) == 1 and "Metal2 (10/0)" in problems[0] and "is 0.7 um out" in problems[0], problems


def test_too_many_extracted_transistors_are_not_simulated(graded):
    report, _ = graded["grid"]
    assert no_checker_error(report)
    for name in ("sim_typ", "sim_slow", "sim_fast", "objective"):
        s = stage(report, name)
        assert s.points == 0 and "not simulated" in s.reason, s.reason
        assert f"the limit is {LIMITS['extracted_devices']}" in s.reason, s.reason
    assert not (Path(graded["grid"][1]) / "sim_typ").exists()       # ngspice never ran


# -- one input past each bound of the input ------------------------------------------------------------
def _cell_layout(path, cell, fill, dbu=0.001):
    ly = kdb.Layout()
    ly.dbu = dbu
    top = ly.create_cell(cell)
    fill(ly, top)
    ly.write(str(path))
    return path


def too_many_polygons(ly, top):
    """One Metal1 box arrayed once more than a layer may hold (counted through the array, then merged)."""
    unit = ly.create_cell("unit")
    unit.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 100, 100))
    top.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(), kdb.Vector(200, 0), kdb.Vector(0, 200),
                                 LIMITS["layer_polygons"] + 1, 1))


def _gons(ly, top, layer, n, points=64):
    for k in range(n):
        x, y = 2000 * (k % 100), 2000 * (k // 100)
        top.shapes(ly.layer(layer, 0)).insert(kdb.Polygon.ellipse(kdb.Box(x, y, x + 1000, y + 1000), points))


def too_many_vertices(ly, top):
    """Few shapes (64-gons), more vertices on Metal1 than a layer may hold."""
    n = LIMITS["layer_points"] // 64 + 1
    assert n <= LIMITS["layer_polygons"]
    _gons(ly, top, 8, n)


def too_many_vertices_in_all(ly, top):
    """Layers each within the per-layer limits, their vertices together past the total."""
    n = min(LIMITS["layer_points"] // 64, LIMITS["layer_polygons"])
    layers = LIMITS["points"] // (64 * n) + 1
    assert layers <= 6 and n * layers <= LIMITS["polygons"]
    for layer in [1, 5, 8, 10, 30, 31][:layers]:
        _gons(ly, top, layer, n)


def too_many_polygons_in_all(ly, top):
    """Layers each within layer_polygons, their polygons together past the total."""
    n = LIMITS["layer_polygons"] * 7 // 10
    layers = LIMITS["polygons"] // n + 1
    assert layers <= 6
    for layer in [1, 5, 8, 10, 30, 31][:layers]:
        top.shapes(ly.layer(layer, 0)).insert(kdb.Region([kdb.Box(300 * (k % 100), 300 * (k // 100),
                                                                   300 * (k % 100) + 100, 300 * (k // 100) + 100)
                                                          for k in range(n)]))


def too_many_cells(ly, top):
    for k in range(LIMITS["cells"]):
        child = ly.create_cell(f"c{k}")
        child.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 100, 100))
        top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(200 * k, 0)))


def too_far(ly, top):
    """A 1 um database unit and one box beyond the farthest coordinate a grade takes."""
    x = LIMITS["coordinate_um"] + 1000
    top.shapes(ly.layer(8, 0)).insert(kdb.Box(x, 0, x + 1, 1))
    top.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 1, 1))


OVER = {
    "layer_polygons": (too_many_polygons, 0.001,
                       f"Metal1 (8/0) holds {LIMITS['layer_polygons'] + 1} polygons once merged; "
                       f"the limit is {LIMITS['layer_polygons']} a layer"),
    "layer_points": (too_many_vertices, 0.001, f"Metal1 (8/0) holds {(LIMITS['layer_points'] // 64 + 1) * 64} "
                                               f"vertices once flattened; the limit is {LIMITS['layer_points']}"),
    "points": (too_many_vertices_in_all, 0.001, f"vertices once flattened; the limit is {LIMITS['points']}"),
    "polygons": (too_many_polygons_in_all, 0.001, f"polygons once merged; the limit is {LIMITS['polygons']}"),
    "cells": (too_many_cells, 0.001, f"the GDS holds {LIMITS['cells'] + 1} cells; the limit is {LIMITS['cells']}"),
    "coordinate_um": (too_far, 1.0, f"coordinates beyond +-{LIMITS['coordinate_um']} um cannot be graded"),
}


@pytest.mark.parametrize("bound", sorted(OVER))
def test_input_past_a_bound_gets_zero_and_a_reason(bound, tmp_path):
    fill, dbu, reason = OVER[bound]
    gds = _cell_layout(tmp_path / f"{bound}.gds", LAB.cell, fill, dbu)
    report = grading.grade(gds, LAB.folder)
    assert report.grade == 0 and no_checker_error(report), report.reasons
    assert report.stages[0].name == "input" and reason in report.reasons[0], report.reasons


def test_magic_is_not_given_a_layout_beyond_its_extent(tmp_path):
    """run_magic_pex checks its own input: a layout reaching past extract_extent_um is refused before
    Magic starts (no window given, as the lab scripts call it)."""
    def fill(ly, top):
        x = int(LIMITS["extract_extent_um"] * 1000) + 1000
        top.shapes(ly.layer(8, 0)).insert(kdb.Box(x, 0, x + 100, 100))
    gds = _cell_layout(tmp_path / "wide.gds", LAB.cell, fill)
    with pytest.raises(RuntimeError) as err:
        signoff.run_magic_pex(gds, LAB.cell, tmp_path / "pex")
    assert "not extracted" in str(err.value) and f"at most {LIMITS['extract_extent_um']} um" in str(err.value)
    assert not (tmp_path / "pex" / "magic.log").exists()


# -- ngspice: the time point limit and the runner ------------------------------------------------------
def test_a_deck_past_the_time_point_limit_stops_with_a_reason(tmp_path):
    """A deck that needs twice the limit's accepted points (1 ps steps): the run stops at the limit,
    the reason says so, and the count is the limit's (not the deck's length)."""
    stop_ps = 2 * LIMITS["tran_points"]
    deck = "\n".join(["* past the limit", "V1 a 0 SIN(0 1 1e9)", "R1 a b 1k", "C1 b 0 1f",
                      f".tran 1p {stop_ps}p 0 1p", f".meas tran vb FIND v(b) AT={stop_ps - 1}p", ".end", ""])
    with pytest.raises(sim.PointLimit) as err:
        sim.run_deck_text(deck, tmp_path, "long")
    assert f"passed {LIMITS['tran_points']} accepted time points" in str(err.value)
    assert sim.accepted_points((tmp_path / "long.log").read_text()) == LIMITS["tran_points"] + 1


def test_a_logic_bench_past_the_limit_is_the_stage_reason(reference, tmp_path, monkeypatch):
    """With the limit below what the logic bench needs (about 1000 points), each corner's stage says the
    run stopped at the limit; no checker error (the kit DRC result is handed in, as from a batched run)."""
    monkeypatch.setitem(spec.limits(), "tran_points", 500)
    report = grading.grade(reference, LAB.folder, drc=signoff.DrcResult(0))
    assert no_checker_error(report) and stage(report, "lvs").points == stage(report, "lvs").max, report.reasons
    for corner in ("typ", "slow", "fast"):
        s = stage(report, f"sim_{corner}")
        assert s.points == 0 and "time point limit: the run passed 500 accepted time points" in s.reason, s.reason
    assert stage(report, "objective").points == 0


def _cli(deck: str, folder: Path):
    """`ngspice -b` on the deck as sim.run_deck_text writes it (same .spiceinit, same options)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((NGSPICE_DIR / ".spiceinit").read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(sim.limited(deck))
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))


def _values(text, deck):
    names = {w.split()[2].lower() for w in deck.splitlines()
             if w.strip().lower().startswith((".meas", "meas ")) and len(w.split()) > 2}
    return ([ln for ln in text.splitlines() if ln.startswith("POINT ")]
            + [(k.lower(), v) for k, v in sim.MEAS_RE.findall(text) if k.lower() in names])


def test_runner_measures_as_ngspice_b(pex, tmp_path, monkeypatch):
    """The checker's logic bench (a plain deck with .meas) and a characterisation arc table (.control:
    alterparam, reset, alter, meas, echo, quit) on the reference's Magic netlist: every value the same
    through forge/ngrun.py as through `ngspice -b`; a deck with a netlist error fails both ways."""
    inputs, vectors = model.read_stimulus(LAB.stimulus)
    decks = {}
    real = sim.run_deck_text

    def keep(deck, workdir=None, name="deck"):
        decks[name] = deck
        return real(deck, workdir, name)
    monkeypatch.setattr(sim, "run_deck_text", keep)
    sim.logic_sim(pex, LAB.cell, inputs, LAB.pins("output"), vectors, "slow", grading.PERIOD_S, tmp_path / "logic")
    monkeypatch.undo()
    arc = LAB.spec["arcs"][0]
    decks["arc"] = charact._Arc(pex, LAB.cell, LAB.spec, arc, "typ").deck(
        [(0.0186, 0.001, 2e-9), (0.3294, 0.108, 6e-9)])
    assert set(decks) == {"logic_slow", "arc"}
    for name, deck in decks.items():
        cli = _cli(deck, tmp_path / f"cli_{name}")
        got = sim.run_deck_text(deck, tmp_path / f"lib_{name}", name)
        want = _values(cli.stdout, deck)
        assert cli.returncode == 0 and len(want) >= 4, cli.stdout[-2000:]
        assert _values(got, deck) == want, name
        assert 0 < sim.accepted_points(got) <= LIMITS["tran_points"]
    broken = ("* broken\nV1 a 0 1\nM1 a a 0 0 nosuchmodel w=1u l=1u\n.tran 1p 1n\n"
              ".meas tran va FIND v(a) AT=0.5n\n.end\n")
    assert _cli(broken, tmp_path / "cli_broken").returncode != 0
    with pytest.raises(RuntimeError) as err:
        sim.run_deck_text(broken, tmp_path / "lib_broken", "broken")
    assert not isinstance(err.value, sim.PointLimit) and "nosuchmodel" in str(err.value).lower()


def test_bisections_are_bounded_by_a_step_count(pex):
    """charact's setup/hold and pulse-width searches bisect a fixed number of times inside one deck."""
    deck = charact._bisection_deck("t", pex, LAB.cell, LAB.spec, "typ", [], "Y", 1e-9, 1, "tau", "0", 1e-9, -1e-9)
    assert f"while k < {charact.CONSTRAINT_STEPS}" in deck and "let k = k + 1" in deck
    assert 0 < charact.CONSTRAINT_STEPS <= 30
