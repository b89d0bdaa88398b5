"""Lab 7: the bit slices b0 .. b6 stacked into the 7-bit down-counter's column, joined through their Metal2
tracks alone (no wire added), are DRC- and LVS-clean and, extracted as the checker extracts (Magic), count
down as the Verilog model does at typ, slow and fast: programmed to 5, to 0 and through the wrap to 127
(every bit toggles), then programmed to 65 and through 64 -> 63 (bit 6's six-input stage); and at typ from
127 all the way down to 0 (labs/lab07_bit_slice/column.py)."""
import importlib.util

from conftest import REPO, timed
from forge import signoff

LAB7 = REPO / "labs" / "lab07_bit_slice"


def load_column():
    spec = importlib.util.spec_from_file_location("lab07_column", LAB7 / "column.py")
    col = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(col)
    return col


def test_column_of_bit_slices_counts_down_after_extraction(work):
    col = load_column()
    with timed("lab 7 column", fixed=True):
        result = col.run(work / "count7", ["typ", "slow", "fast"], signoff=signoff)
        long = col.counts_ok("typ", result["pex"], col.PERIOD_S, col.LONG_PLAN, work / "count7" / "long")
    assert result["drc"] == 0, result["drc_rules"]
    assert result["lvs"], result["lvs_findings"]
    for corner, (got, want) in result["counts"].items():
        assert want == result["expected"], ("the model does not count down", want)
        assert got == want, (corner, got, want)
    got, want, ok = long
    assert ok, (got, want)
