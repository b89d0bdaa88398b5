"""Stimulus tables and the Verilog model run in Icarus Verilog on the same vectors."""
import shutil
import subprocess
import tempfile
from pathlib import Path


def read_stimulus(path: Path):
    """Whitespace table: '#' comments, a header line of input names, one row of 0/1 per period."""
    rows = [line.split("#")[0].split() for line in path.read_text().splitlines()]
    rows = [r for r in rows if r]
    names = rows[0]
    vectors = []
    for r in rows[1:]:
        if len(r) != len(names) or any(v not in ("0", "1") for v in r):
            raise ValueError(f"{path.name}: bad stimulus row {' '.join(r)}")
        vectors.append({n: int(v) for n, v in zip(names, r)})
    return names, vectors


def model_outputs(verilog: Path, cell: str, inputs, outputs, vectors, period_ns=2.0):
    """Simulate the model; sample outputs at 90 % of each period as the ngspice bench does."""
    tb = ["`timescale 1ns/10ps", "module tb;"]
    tb += [f"  reg {n};" for n in inputs] + [f"  wire {n};" for n in outputs]
    ports = ", ".join(f".{n}({n})" for n in list(inputs) + list(outputs))
    tb.append(f"  {cell} dut ({ports});")
    tb.append("  initial begin")
    for k, vec in enumerate(vectors):
        tb += [f"    {n} = 1'b{vec[n]};" for n in inputs]
        tb.append(f"    #{period_ns * 0.9:.3f};")
        tb.append('    $display("S%0d' + "".join(f" %b" for _ in outputs) + f'", {k}, {", ".join(outputs)});')
        tb.append(f"    #{period_ns * 0.1:.3f};")
    tb += ["    $finish;", "  end", "endmodule"]
    samples = []
    for line in icarus("\n".join(tb), [verilog]).splitlines():
        if line.startswith("S"):
            vals = line.split()[1:]
            samples.append({n: (int(v) if v in "01" else "X") for n, v in zip(outputs, vals)})
    if len(samples) != len(vectors):
        raise RuntimeError("model simulation returned %d of %d samples" % (len(samples), len(vectors)))
    return samples


def icarus(testbench: str, sources, flags=("-gspecify",)):
    """Compile a testbench with the model sources in Icarus Verilog, run it; returns what it printed."""
    work = Path(tempfile.mkdtemp(prefix="iv_"))
    try:
        (work / "tb.v").write_text(testbench + "\n")
        comp = subprocess.run(["iverilog", *flags, "-o", str(work / "sim"), str(work / "tb.v"), *map(str, sources)],
                              capture_output=True, text=True)
        if comp.returncode != 0:
            raise RuntimeError("iverilog: " + comp.stderr.strip()[:500])
        # no time limit: our models and a testbench that ends in $finish after the last vector
        return subprocess.run(["vvp", "-n", str(work / "sim")], capture_output=True, text=True).stdout
    finally:
        shutil.rmtree(work, ignore_errors=True)
