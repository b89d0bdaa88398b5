"""The characteriser: the kit's own cells against the kit's Liberty tables, and no point of a table
from a failed or unsettled measurement."""
import re

import pytest

from conftest import REPO, timed
from forge import charact, kitchar, unmet


@pytest.fixture(scope="session")
def kit_results(work):
    with timed("characterise kit cells (3 corners)", fixed=True):
        return kitchar.run_all(work / "kitchar")


def test_kit_cells_reproduce_the_kits_tables(kit_results):
    """inv_1, nand2_1 and the latch dlhq_1 at typ, slow and fast: every figure within its bar (median
    delay and transition error 5 %, every point 15 %, pin capacitance 10 %), or listed in
    docs/unmet.md with the figure measured; a listed figure that now meets its bar must leave the list."""
    print("\n" + kitchar.report(kit_results))
    over = kitchar.unmet_rows(kit_results)
    listed = {r[0]: r[1] for r in unmet.rows() if r[0].startswith(kitchar.UNMET_PREFIX)}
    missing = sorted(set(over) - set(listed))
    stale = sorted(set(listed) - set(over))
    assert not missing, f"beyond the bar and not in docs/unmet.md: {[(f, over[f]) for f in missing]}"
    assert not stale, f"in docs/unmet.md but now within the bar (remove the row): {stale}"
    for figure, text in listed.items():          # the list gives the figure as measured now
        value = float(re.match(r"[-+]?[\d.]+", text).group(0))
        assert abs(value - over[figure][0]) <= 0.5, (figure, text, over[figure])


def test_committed_accuracy_report_is_current(kit_results):
    committed = (REPO / "docs" / "charact-accuracy.md").read_text()
    assert kitchar.report(kit_results) in committed, "docs/charact-accuracy.md is stale: python -m forge.kitchar --out"


NAND2 = kitchar.KIT_SPECS["sg13g2_nand2_1"]


def test_an_output_that_never_switches_stops_the_run_naming_the_point(tmp_path):
    stuck = {**NAND2["arcs"][0], "when": {"B": 0}}       # B low holds Y high: A cannot move it
    with pytest.raises(RuntimeError) as err:
        charact.run_arc(kitchar.KIT_SPICE, "sg13g2_nand2_1", NAND2, stuck, "typ", 0.0966, [0.0234], tmp_path)
    text = str(err.value)
    assert "A->Y" in text and "typ" in text and "slew 0.0966 ns" in text and "load 0.0234 pF" in text, text
    assert "did not cross" in text, text


def test_a_short_window_grows_until_the_point_settles(tmp_path, monkeypatch):
    """0.3 pF at slow needs far more than 50 ps: the window doubles until the output settles, and the
    point then equals the one from a long window."""
    arc = NAND2["arcs"][0]
    good = charact.run_arc(kitchar.KIT_SPICE, "sg13g2_nand2_1", NAND2, arc, "slow", 0.0966, [0.3], tmp_path / "a")
    monkeypatch.setattr(charact, "SETTLE_S", 50e-12)
    monkeypatch.setattr(charact, "SETTLE_S_PER_PF", 0.0)
    monkeypatch.setattr(charact, "SETTLE_GROWTHS", 8)
    grown = charact.run_arc(kitchar.KIT_SPICE, "sg13g2_nand2_1", NAND2, arc, "slow", 0.0966, [0.3], tmp_path / "b")
    assert len(list((tmp_path / "b").glob("arc_*.sp"))) > 1, "the first window was long enough: no growth tested"
    for edge in ("rise", "fall"):
        for q in ("delay", "trans"):
            a, b = good[0.3][edge][q], grown[0.3][edge][q]
            assert abs(a - b) <= 0.01 * a, (edge, q, a, b)
    monkeypatch.setattr(charact, "SETTLE_GROWTHS", 1)       # too few doublings: a named error
    with pytest.raises(RuntimeError, match=r"slew 0.0966 ns, load 0.3 pF: output (rise|fall) (ended at|did not cross)"):
        charact.run_arc(kitchar.KIT_SPICE, "sg13g2_nand2_1", NAND2, arc, "slow", 0.0966, [0.3], tmp_path / "c")


@pytest.mark.parametrize("cell", ["sg13g2_dlhq_1", "sg13g2_nand2_1"])
def test_leakage_states_set_by_alter_equal_a_reset_per_state(tmp_path, cell):
    """The statics set each leakage state by `alter` (the operating point starts from the state
    before); a reset per state starts each from nothing. Same values, the latch's bistable loop too."""
    for corner in ("typ", "slow", "fast"):
        spec = kitchar.KIT_SPECS[cell]
        by_alter = charact.run_static(kitchar.KIT_SPICE, cell, spec, corner, tmp_path / f"a_{corner}")
        by_reset = charact.run_static(kitchar.KIT_SPICE, cell, spec, corner, tmp_path / f"r_{corner}", leak_reset=True)
        assert by_alter == by_reset, (corner, by_alter, by_reset)
        assert "alter @V" in (tmp_path / f"a_{corner}" / "static.sp").read_text()


def test_a_missing_measured_field_is_an_error_not_a_shift():
    full = "POINT 0 " + " ".join(f"{n}=1e-12" for n in charact.POINT_FIELDS)
    assert charact._points(full, 1, "x")[0]["qh_b"] == 1e-12
    short = full.replace(" qh_a=1e-12", "")
    with pytest.raises(RuntimeError, match="lacks"):
        charact._points(short, 1, "x")
    with pytest.raises(RuntimeError, match="unreadable"):
        charact._points(full.replace("qh_a=1e-12", "qh_a=no"), 1, "x")
