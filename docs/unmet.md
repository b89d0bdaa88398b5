# Figures not yet met

The one list of stated targets the project has not reached. `.ci/run` prints it at the end of every
run; `make release` refuses to tag a version while it holds a row. A figure leaves this list only
when it is measured to meet its target. Nothing in the tests is skipped or expected to fail instead.

| figure | measured | target | where |
|---|---|---|---|
| lab 4 N-/P-TSPC flip-flops | not built | every view, graded 100 at three corners | issue 10 |
| lab 5 toggle with dual inverter, preset/clear | not built | every view, graded 100 at three corners | issue 11 |
| lab 6 carry-lookahead NAND precharge stages | not built | every view, graded 100 at three corners | issue 11 |
| lab 7 counter bit slice and stacked column | not built | every view, column counts after extraction | issue 12 |
| lab 11 7-bit column through the shifters | not built | counts 1, 2, 3, 64, 127 at typ and slow | brief |
| optional E-TSPC /2/3 prescaler | not built | every view | brief |
