"""Library-level views (lib/): equal to a rebuild from the per-cell views; OpenSTA, OpenROAD and Icarus read
them; a damaged copy or a missing per-cell view is caught."""
import re
import shutil
import subprocess

import pytest

from forge import damage, libviews, sta
from forge.grading import Lab
from forge.libviews import LEF_FILE, LIB_DIR, VERILOG_FILE, liberty_file
from forge.tech import LIB_SUFFIX, PLATFORM

TECH_LEF = str(PLATFORM / "lef" / "sg13g2_tech.lef")
LABS = libviews.all_labs()
CELLS = sorted(lab.cell for lab in LABS)
FILES = [liberty_file(c) for c in LIB_SUFFIX] + [LEF_FILE, VERILOG_FILE]


def labs_with_liberty(corner):
    """Cells whose per-cell Liberty exists at `corner`: the merger's own checks run on these even while
    some cells' Liberty is still being built (the library view itself refuses a missing file)."""
    return [lab for lab in LABS if libviews.cell_liberty(lab, corner).is_file()]


def listed(log, header):
    """Names listed under a `header` line of a forge/sta.py log (indented two spaces)."""
    lines = log.splitlines()
    start = lines.index(header)
    names = []
    for line in lines[start + 1:]:
        if not line.startswith("  "):
            break
        names.append(line.strip())
    return names


@pytest.mark.parametrize("name", FILES)
def test_committed_library_view_equals_rebuild(name):
    fresh = libviews.build(name)       # raises MissingViews naming any per-cell view not built yet
    assert (LIB_DIR / name).is_file(), f"lib/{name} is not committed: run make libviews"
    assert (LIB_DIR / name).read_text() == fresh, f"lib/{name} differs from a rebuild: run make libviews"


def test_opensta_reads_the_three_merged_liberty_files_in_one_session():
    ok, log = sta.read_liberty([LIB_DIR / liberty_file(c) for c in LIB_SUFFIX])
    assert ok, log[-3000:]
    for c in LIB_SUFFIX:
        header = f"library {liberty_file(c)[:-len('.lib')]}: {len(CELLS)} cells"
        assert header in log.splitlines(), (header, log[-3000:])
        assert listed(log, header) == CELLS


def test_openroad_reads_the_merged_lef():
    ok, log = sta.openroad_reads_lef(TECH_LEF, [LIB_DIR / LEF_FILE], list_limit=len(CELLS))
    assert ok, log[-3000:]
    header = f"lef library {LEF_FILE[:-len('.lef')]}: {len(CELLS)} macros"
    assert listed(log, header) == CELLS, log[-3000:]
    assert "site DoubleSite" in log.splitlines()


def test_icarus_compiles_the_merged_verilog_with_every_cell(tmp_path):
    vvp = tmp_path / "forge_slices.vvp"
    proc = subprocess.run(["iverilog", "-Wall", "-o", str(vvp), str(LIB_DIR / VERILOG_FILE)],
                          capture_output=True, text=True)     # our merged Verilog: no time limit
    assert proc.returncode == 0 and not proc.stderr.strip(), proc.stdout + proc.stderr
    # every module Icarus elaborated, by its definition name
    modules = sorted(set(re.findall(r'^\S+ \.scope module, "[^"]+" "([^"]+)"', vvp.read_text(), re.M)))
    assert modules == CELLS


def test_a_damaged_library_view_fails_the_equality_check(tmp_path):
    typ = labs_with_liberty("typ")
    assert len(typ) >= 2, "fewer than two cells have a typ Liberty"
    want = {liberty_file("typ"): libviews.merge_liberty(typ, "typ"), LEF_FILE: libviews.merge_lef(LABS)}
    libviews.write(tmp_path, want)
    assert libviews.stale(tmp_path, want) == []          # the intact copy passes
    lib = tmp_path / liberty_file("typ")
    lib.write_text(damage.liberty_cell_dropped(lib.read_text(), typ[-1].cell))
    assert libviews.stale(tmp_path, want) == [liberty_file("typ")]
    lib.write_text(want[liberty_file("typ")])
    lef = tmp_path / LEF_FILE
    lef.write_text(damage.lef_macro_dropped(lef.read_text(), LABS[len(LABS) // 2].cell))
    assert libviews.stale(tmp_path, want) == [LEF_FILE]


def copy_cell(lab, dst, corner="typ"):
    """A lab folder holding only what the merger reads: cell.yaml, LEF, Verilog, one corner's Liberty."""
    dst.mkdir(parents=True)
    for p in (lab.folder / "cell.yaml", libviews.cell_lef(lab), lab.verilog, libviews.cell_liberty(lab, corner)):
        shutil.copy(p, dst / p.name)
    return Lab(dst)


def test_a_missing_per_cell_view_is_refused_by_name(tmp_path):
    lab = labs_with_liberty("typ")[0]
    copy = copy_cell(lab, tmp_path / lab.cell)      # typ only: slow and fast are missing
    with pytest.raises(libviews.MissingViews) as err:
        libviews.expected([copy])
    for c in ("slow", "fast"):
        assert libviews.cell_liberty(copy, c).name in str(err.value)
    assert libviews.cell_liberty(copy, "typ").name not in str(err.value)
    libviews.cell_lef(copy).unlink()
    with pytest.raises(libviews.MissingViews, match=re.escape(libviews.cell_lef(copy).name)):
        libviews.merge_lef([copy])


def test_merger_takes_either_per_cell_library_name(tmp_path):
    """Per-cell files named `forge_slices_<suffix>` (shared) or `<cell>_<suffix>` merge to the same text."""
    lab = labs_with_liberty("typ")[0]
    merged = {}
    for name in (f"forge_slices_{LIB_SUFFIX['typ']}", f"{lab.cell}_{LIB_SUFFIX['typ']}"):
        copy = copy_cell(lab, tmp_path / name / lab.cell)
        path = libviews.cell_liberty(copy, "typ")
        text = re.sub(r"^library \(\S+\)", f"library ({name})", path.read_text(), count=1, flags=re.M)
        text = re.sub(r"^  operating_conditions \(\S+\)", f"  operating_conditions ({name})", text, flags=re.M)
        text = re.sub(r"^  default_operating_conditions : \S+;", f"  default_operating_conditions : {name};",
                      text, flags=re.M)
        assert f"library ({name})" in text
        path.write_text(text)
        merged[name] = libviews.merge_liberty([copy], "typ")
    assert len(set(merged.values())) == 1
    assert f"library (forge_slices_{LIB_SUFFIX['typ']}) {{" in merged[name]
    assert f"library ({lab.cell}_" not in merged[name] and f"conditions ({lab.cell}_" not in merged[name]
