"""results.json in Gradescope's autograder format (gradescope-autograders.readthedocs.io, specs):
top-level score, execution_time, output and tests[]; one test per grading stage with its name,
score, max_score, status ("passed"/"failed") and output (the stage's reason and findings)."""
import json
from pathlib import Path

FAILED_WITHOUT_POINTS = ("input", "internal")     # stages worth 0 points that still mean a failure


def stage_output(stage):
    return "\n".join([stage.reason] + [f"- {line}" for line in stage.findings])


def results(report) -> dict:
    tests = []
    for number, s in enumerate(report.stages, 1):
        failed = s.points < s.max or s.name in FAILED_WITHOUT_POINTS
        tests.append({"name": f"{s.name} ({report.cell})", "number": str(number),
                      "score": float(s.points), "max_score": float(s.max),
                      "status": "failed" if failed else "passed",
                      "output": stage_output(s), "output_format": "text", "visibility": "visible"})
    summary = [f"{report.lab} / {report.cell}: {report.grade}/100"] + report.reasons
    return {"score": float(report.grade), "execution_time": int(round(report.seconds)),
            "output": "\n".join(summary), "output_format": "text", "visibility": "visible",
            "stdout_visibility": "hidden", "tests": tests}


def write(report, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(results(report), indent=1) + "\n")
    return path
