"""The block flow (forge/block.py): a block of every slice beside kit cells is placed, routed and signed
off (kit DRC, LVS), extracted with OpenRCX and timed by OpenSTA at every corner with the SDC written from
data/spec.yaml `block:`; what OpenSTA applied is read back and equals that section, and a planted SDC or
RC set one step past the tolerance is caught while half a step is not."""
import math
import re
from pathlib import Path

import pytest

from conftest import JOBS, REPO, timed
from forge import block, sdc, spec


@pytest.fixture(scope="module")
def routed(references, labs, work):
    cells = [block.SliceCell.from_lab(lab.folder, lab.cell, gds=references[lab.name]) for lab in labs]
    with timed("block place, route, DRC, LVS", fixed=True):
        res = block.place_and_route_block(work / "block", cells, threads=max(2, JOBS))
    return cells, res


def test_block_places_routes_and_signs_off(routed):
    """OpenROAD places and routes a block of every slice beside kit cells (abutting them); the merged
    GDS passes the kit DRC and LVS."""
    _, res = routed
    assert res.get("placement_ok") and res.get("route_drc") == 0, res
    assert res["drc_errors"] == 0, res["drc_by_rule"]
    assert res["lvs_match"], res["lvs_summary"]


def test_block_is_timed_at_every_corner(routed):
    """OpenRCX SPEF and OpenSTA at typ, slow and fast: each corner has a finite worst setup and hold
    slack (the figures, negative or not, are in build/block/timing.txt), and every CLK pin of the
    block's Verilog is on the one clock port."""
    _, res = routed
    assert "error" not in res, res.get("error")
    assert set(res["timing"]) == set(spec.corners()) == set(spec.block()["period"]), res["timing"]
    for corner, t in res["timing"].items():
        assert math.isfinite(t["setup_wns"]) and math.isfinite(t["hold_wns"]), (corner, t)
        assert t["setup_violating_endpoints"] >= 0 and t["hold_violating_endpoints"] >= 0, (corner, t)
    text = Path(res["files"]["timing"]).read_text()
    assert all(re.search(rf"^{c}\s", text, re.M) for c in res["timing"]), text
    (REPO / "build" / "block").mkdir(parents=True, exist_ok=True)
    (REPO / "build" / "block" / "timing.txt").write_text(text)     # where `make test` leaves it
    clk_pins = re.findall(rf"\.{block.CLOCK_PIN}\((\S+?)\)", Path(res["files"]["verilog"]).read_text())
    port = spec.block()["clock"]["port"]
    assert clk_pins and set(clk_pins) == {port}, set(clk_pins)
    for corner, applied in res["applied"].items():
        assert len(applied["clock_pins"]) == len(clk_pins), (corner, len(applied["clock_pins"]))


def test_what_opensta_applied_equals_the_specification(routed):
    """OpenSTA's own write_sdc, its ports and CLK pins, the Liberty it read and the parasitics it holds
    (every net's capacitance against the SPEF of the corner's OpenRCX rules and model, as the OpenRCX
    log names them) equal data/spec.yaml `block:` at every corner, within block.tolerance."""
    _, res = routed
    assert res["readback_problems"] == [], res["readback_problems"]
    for corner, applied in res["applied"].items():
        assert applied["rc"]["nets"] > 0 and applied["rc"]["matches"], (corner, applied["rc"])


def scaled_rules(src: Path, dst: Path, factor: float):
    """A planted RC set: the OpenRCX rules with every capacitance (the two middle columns of a DIST row
    outside the RESOVER tables; the last is resistance) times factor."""
    lines, res_table = [], False
    for line in src.read_text().splitlines():
        w = line.split()
        if w and w[0] == "Metal" and len(w) >= 3:
            res_table = w[2] == "RESOVER"
        if len(w) == 4 and not res_table and all(re.fullmatch(r"[-+.\deE]+", x) for x in w):
            line = f"{w[0]} {float(w[1]) * factor!r} {float(w[2]) * factor!r} {w[3]}"
        lines.append(line)
    dst.write_text("\n".join(lines) + "\n")


def test_a_planted_value_past_the_tolerance_fails_the_readback(routed, work):
    """Each value of a corner's SDC (period, input and output delay, max transition, capacitance and
    fanout, early and late derate) changed alone by (1 + 2 x tolerance) and run through OpenSTA on the
    routed block fails the readback comparison with one problem naming it; changed by half the
    tolerance it passes. So does one corner annotated with an RC set that is not its pair (the kit has
    one RC set, so every corner's pair is the same and a swap between corners changes nothing: the
    planted set is the corner's rules with every capacitance scaled), and a corner read with another
    corner's Liberty. One OpenSTA process per corner."""
    cells, res = routed
    assert "error" not in res, res.get("error")
    blk = spec.block()
    tol = blk["tolerance"]
    out = work / "block" / "planted"
    out.mkdir(parents=True, exist_ok=True)
    corners = list(blk["period"])
    steps = (("past", 1 + 2 * tol, True), ("half", 1 + tol / 2, False))
    jobs, expect, extractions = [], {}, list(res["extractions"])
    for i, kind in enumerate(sdc.sdc_values(blk, corners[0])):
        corner = corners[i % len(corners)]          # spread over the corners: each has its own process
        for label, factor, caught in steps:
            values = sdc.sdc_values(blk, corner)
            values[kind] *= factor
            tag = f"{kind}_{label}"
            (out / f"{tag}.sdc").write_text(sdc.sdc_text(blk, corner, values))
            jobs.append((tag, corner, out / f"{tag}.sdc", res["files"]["spef"][corner]))
            expect[tag] = (corner, kind.replace("derate_", "derate "), caught)
    rc_corner = corners[-1]
    rc = blk["rc"][rc_corner]
    for label, factor, caught in steps:
        rules = out / f"rc_{label}.rules"
        scaled_rules(sdc.PLATFORM / rc["rules"], rules, factor)
        e = block.extract(out, cells, Path(res["files"]["def"]), rules, rc["model"], f"rc_{label}")
        assert e["exit"] == 0 and Path(e["rules"]).resolve() == rules.resolve(), e
        extractions.append(e)
        jobs.append((f"rc_{label}", rc_corner, res["files"]["sdc"][rc_corner], e["spef"]))
        expect[f"rc_{label}"] = (rc_corner, "parasitics", caught)
    # a corner timed with another corner's Liberty: its own SDC and SPEF, read in the other's process
    jobs.append(("liberty_swapped", corners[1], res["files"]["sdc"][corners[0]], res["files"]["spef"][corners[0]]))
    expect["liberty_swapped"] = (corners[0], "Liberty", True)
    with timed("block planted readback", fixed=True):
        planted = block.readback(out / "sta", Path(res["files"]["verilog"]), cells, jobs, extractions)
    wrong = {}
    for tag, (corner, what, caught) in expect.items():
        problems = block.check_applied({**res["applied"], corner: planted[tag]}, blk)
        ok = (len(problems) == 1 and f"{corner}: {what}" in problems[0]) if caught else problems == []
        if not ok:
            wrong[tag] = problems
    assert wrong == {}, wrong


BLOCK_ROW = "block flow (forge/block.py test block)"


def test_unmet_lists_every_block_figure_not_met(routed):
    """The test block against the specification's SDC: a corner with negative setup or hold slack, or
    a limit (max slew, capacitance, fanout) violated, is a row of docs/unmet.md with the figure as
    measured now (worst slack within 0.05 ns); a row whose figure is met has left the list."""
    from forge import unmet
    _, res = routed
    listed = {r[0]: r[1] for r in unmet.rows() if r[0].startswith(BLOCK_ROW)}
    want = {}
    for corner, t in res["timing"].items():
        for check in ("setup", "hold"):
            if t[f"{check}_wns"] < 0:
                want[f"{BLOCK_ROW}: worst {check} slack ({corner})"] = t[f"{check}_wns"]
    limits = sorted({k for t in res["timing"].values() for k in ("max_slew", "max_capacitance", "max_fanout")
                     if t[f"{k}_violations"]})
    if limits:
        want[f"{BLOCK_ROW}: {', '.join(limits)} violated"] = None
    assert sorted(listed) == sorted(want), (listed, want)
    for figure, slack in want.items():
        if slack is not None:
            value = float(re.match(r"[-+]?[\d.]+", listed[figure]).group(0))
            assert abs(value - slack) <= 0.05, (figure, listed[figure], slack)
