# Grading on Gradescope

Every lab's `checker.py` writes Gradescope's autograder results with `--gradescope FILE`
(`results.json` in the current folder when no file is given). The format is the one in Gradescope's
autograder specification (gradescope-autograders.readthedocs.io, "Autograder Specifications"):

| field | what the checker writes |
|---|---|
| `score` | the grade, 0-100 |
| `execution_time` | seconds the grade took |
| `output` | the grade line and every reason, one per line |
| `tests[]` | one per grading stage: `name` (stage and cell), `number`, `score`, `max_score`, `status` (`passed` or `failed`), `output` (the stage's reason and its findings), `output_format` `text`, `visibility` `visible` |
| `stdout_visibility` | `hidden`: the checker's own printout is for the course staff |

The stages are those of `make grade` (README, "Grading"): `outline`, `drc`, `lvs`, `sim_typ`,
`sim_slow`, `sim_fast`, `objective`, and `energy` (0 points: energy and delay as ratios to the
reference). A refused file has an `input` test (0/0, failed) with the reason, and every stage at 0.
`tests/test_grading.py` checks the JSON against this format.

## Setting up an assignment

Gradescope runs `setup.sh` once when it builds the autograder image and `run_autograder` for each
submission, in `/autograder`; the student's files are in `/autograder/submission`, and the results
must end in `/autograder/results/results.json`.

The checker needs the tools of `make setup` (KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, ngspice,
Icarus Verilog, klayout-pex). Build the image from the course's copy of this repository: put the
repository into the autograder zip (or clone it in `setup.sh`) and run `make setup` there.

`setup.sh`:

```
#!/usr/bin/env bash
set -euo pipefail
cd /autograder/source/forge-slices
make setup          # venv, ngspice and iverilog if missing; the kit and KLayout must be in the image
```

`run_autograder` (lab 2, cell `fs_c2mos_n`; any cell name or lab path works, as for `make grade`):

```
#!/usr/bin/env bash
cd /autograder/source/forge-slices
gds=$(ls /autograder/submission/*.gds 2>/dev/null | head -1)
.venv/bin/python -m forge.grading fs_c2mos_n "${gds:-/autograder/submission/missing.gds}" \
    --gradescope /autograder/results/results.json \
    --report /autograder/results/report
```

A missing or broken file still yields a `results.json` with grade 0 and the reason (the checker
never ends in a traceback). `--report` leaves the Markdown page and the layout picture beside the
results for the staff; to show the picture to students, upload it from the page to the
assignment's feedback or publish the page elsewhere. The run takes one to two minutes per
submission on two cores (kit DRC and LVS, extraction, three ngspice corners and the lab's objective).

To try a run by hand before uploading:

```
make grade CELL=fs_c2mos_n GDS=student.gds ARGS="--gradescope results.json --report report"
```
