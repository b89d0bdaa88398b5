"""A layout with a shape far outside its outline (a 0.1 um Metal1 box 1 m out): the batched kit DRC
gives it a run of its own and every layout the result of the kit deck run on it alone; its report
page draws the outline's window and names the far shape under the picture."""
import shutil
from concurrent.futures import ThreadPoolExecutor

import klayout.db as kdb
import pytest
from PIL import Image, ImageChops

from conftest import timed
from forge import build, drcbatch, grading, report, signoff
from forge.tech import LAYER

LAB = "lab02_c2mos/fs_c2mos_n"
FAR_BOX = (1e6, 1.0, 1e6 + 0.1, 1.1)       # um: 1 m to the right of the slice, narrower than M1.a


def inside(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    """(lab, [reference, far, reference copy], folder): the far one is the reference plus the box."""
    lab = grading.Lab(grading.find_lab(LAB))
    d = tmp_path_factory.mktemp("far")
    ref = build.build_reference(lab, out=d / "ref" / f"{lab.cell}.gds")
    twin = d / "twin" / f"{lab.cell}.gds"
    twin.parent.mkdir()
    shutil.copy(ref, twin)
    ly = kdb.Layout()
    ly.read(str(ref))
    ly.top_cell().shapes(ly.layer(*LAYER["Metal1"])).insert(kdb.DBox(*FAR_BOX))
    far = d / "far" / f"{lab.cell}.gds"
    far.parent.mkdir()
    ly.write(str(far))
    return lab, [ref, far, twin], d


@pytest.fixture(scope="module")
def drc(layouts):
    """(batched results, results of the kit deck run on each file alone): one batched call with a
    single batch run, next to the two lone runs (the two references are the same bytes)."""
    lab, files, d = layouts
    with timed("far layouts: kit DRC batched and alone", fixed=True), ThreadPoolExecutor(3) as pool:
        batched = pool.submit(drcbatch.run_drc_many, files, d / "batched", 1)
        ref, far = (pool.submit(signoff.run_drc, files[k], lab.cell, d / f"alone{k}") for k in (0, 1))
        return batched.result(), [ref.result(), far.result(), ref.result()]


def test_far_layout_is_kept_out_of_the_batch(layouts):
    lab, files, _ = layouts
    assert files[0].read_bytes() == files[2].read_bytes()
    for labs in (None, lab, lab.folder, [lab] * 3):      # by top cell name, one lab for all, one each
        assert drcbatch.split(files, labs) == ([0, 2], {1: lab.cell}), labs


def test_batched_drc_of_far_layout_is_the_kit_deck_run_alone(layouts, drc):
    _, files, d = layouts
    got, alone = drc
    assert len(got) == 3
    for k, (g, a) in enumerate(zip(got, alone)):
        assert (g.errors, g.by_rule, g.locations) == (a.errors, a.by_rule, a.locations), files[k]
    assert got[0].errors == got[2].errors == 0
    far = got[1]
    assert far.errors > 0 and "M1.a" in far.by_rule, far.by_rule
    assert any(inside(p, FAR_BOX) for places in far.locations.values() for p in places), far.locations
    assert any("first at (1000000.050, 1.050) um" in line for line in signoff.drc_findings(far))
    # the batch run held the two references only: nothing near the far box's coordinates
    batches = sorted((d / "batched").glob("batch*/drc_batch*.gds"))
    assert len(batches) == 1
    ly = kdb.Layout()
    ly.read(str(batches[0]))
    assert ly.top_cell().dbbox().width() < 100, ly.top_cell().dbbox()
    assert sum(1 for c in ly.each_cell() if not c.is_top()) == 2


def page_for(lab, gds, drc_result, work):
    """The report page of one layout, graded for outline and DRC (the stages the far box fails)."""
    work.mkdir(parents=True)
    canon, why = grading.admit(gds, lab, work)
    assert canon is not None, why
    problems = grading.check_outline(canon.path, lab)
    rep = grading.Report(lab.name, lab.cell)
    rep.add(grading.Stage("outline", 0 if problems else 15, 15, "; ".join(problems) or "as specified"))
    rep.add(grading.drc_stage(drc_result, canon, 20, 0.0))
    page = report.write(rep, gds, canon.path, None, work, work / "pages")
    return page, problems


def test_report_picture_is_the_outline_window_and_names_the_far_box(layouts, drc, tmp_path):
    lab, files, _ = layouts
    got, _ = drc
    window = grading.outline_window(lab)
    ref_page, ref_problems = page_for(lab, files[0], got[0], tmp_path / "ref")
    far_page, far_problems = page_for(lab, files[1], got[1], tmp_path / "far")
    assert ref_problems == [] and len(far_problems) == 1, far_problems

    text = far_page.read_text()
    notes = [line for line in text.splitlines() if "outside the picture;" in line]
    assert len(notes) == 1, text
    note = notes[0]
    assert note.startswith("1 shape(s) lie outside the picture; the farthest, on Metal1 (8/0) at "
                           "(1000000.0, 1.0)-(1000000.1, 1.1) um"), note
    assert note.split("; ", 1)[1].rstrip(".") in far_problems[0]      # worded as the outline stage's reason
    assert f"red: {got[1].errors} DRC marker(s), {got[1].errors} of them outside the picture" in text
    assert "outside the picture" not in ref_page.read_text()

    # the picture is the window: its aspect, and the reference's extent where the window puts it
    far_png = Image.open(far_page.with_suffix(".png")).convert("RGB")
    ref_png = Image.open(ref_page.with_suffix(".png")).convert("RGB")
    width, height = far_png.size
    assert width == 1200 and height == round(width * window.height() / window.width()), far_png.size
    assert ImageChops.difference(far_png, ref_png).getbbox() is None       # the far box changes nothing in it
    ly = kdb.Layout()
    ly.read(str(files[0]))
    b, scale = ly.top_cell().dbbox(), width / window.width()
    want = ((b.left - window.left) * scale, (window.top - b.top) * scale,
            (b.right - window.left) * scale, (window.top - b.bottom) * scale)
    drawn = ImageChops.invert(far_png).getbbox()                          # non-white pixels
    assert all(abs(g - w) <= 2 for g, w in zip(drawn, want)), (drawn, want)
