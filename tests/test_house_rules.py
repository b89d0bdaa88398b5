"""House rules the landing check enforces: no test is skipped or expected to fail (a figure not yet met
goes into docs/unmet.md instead), the unmet list is well formed and none of its rows is stale, and
`make release` honours the computed list."""
import re
import subprocess

from conftest import REPO
from forge import unmet

SKIP = re.compile(r"pytest\.(mark\.)?(skip|xfail)|skipif|importorskip|unittest\.skip")


def test_no_test_is_skipped_or_expected_to_fail():
    found = [f"{p.name}:{n}" for p in (REPO / "tests").rglob("*.py") if p.name != "test_house_rules.py"
             for n, line in enumerate(p.read_text().splitlines(), 1) if SKIP.search(line)]
    assert found == [], f"skips or xfails in the tests (list the figure in docs/unmet.md instead): {found}"


def test_unmet_list_rows_have_figure_measured_target_where_cause():
    for row in unmet.rows():
        assert len(row) == len(unmet.COLUMNS) and all(row), row


def test_no_unmet_row_is_stale():
    """Every row's cause still holds; a row whose cause is gone must be measured again and reworded or
    removed."""
    listing = unmet.compute()
    assert listing.stale == [], unmet.report(listing)


def test_release_is_refused_while_a_figure_is_unmet(tmp_path):
    assert unmet.rows("| figure | measured | target | where | cause |\n|---|---|---|---|---|\n") == []
    listing = unmet.compute()
    proc = subprocess.run(["make", "-s", "release", "VERSION=0.0.0-test", "DRY_RUN=1"], cwd=REPO,
                          capture_output=True, text=True)
    if listing.empty():
        assert proc.returncode == 0, proc.stdout + proc.stderr
    else:
        assert proc.returncode != 0 and "release refused" in proc.stderr, proc.stdout + proc.stderr
    # with no typed row at all, a part of the specification not yet built still refuses it
    empty = tmp_path / "unmet.md"
    empty.write_text("| figure | measured | target | where | cause |\n|---|---|---|---|---|\n")
    assert (unmet.main(["--require-empty", "--unmet", str(empty)]) == 1) == bool(unmet.compute(unmet_path=empty).unbuilt)
