# Figures not yet met

The one list of stated targets the project has not reached. `.ci/run` prints it at the end of every
run; `make release` refuses to tag a version while it holds a row. A figure leaves this list only
when it is measured to meet its target. Nothing in the tests is skipped or expected to fail instead.

| figure | measured | target | where |
|---|---|---|---|
| lab 4 N-/P-TSPC flip-flops: Liberty (ff groups, setup/hold, min_pulse_width) and datasheet | layout, LEF, models, graded 100 (typ, slow; fast matches by hand); no Liberty yet | every view, graded 100 at three corners | issue 10 (waits for issue 15) |
| lab 5 toggle with dual inverter, preset/clear | not built | every view, graded 100 at three corners | issue 11 |
| lab 6 carry-lookahead NAND precharge stages | not built | every view, graded 100 at three corners | issue 11 |
| lab 7 bit slices `fs_bit0` ... `fs_bit6`: Liberty (ff groups) and datasheet; the OpenROAD block test needs their Liberty | layout, LEF, models graded 100 at three corners; the stacked column counts after extraction at three corners; no Liberty yet (arcs written in cell.yaml) | every view, graded 100 at three corners | issue 12 (waits for issue 15) |
| lab 11 7-bit column through the shifters | not built | counts 1, 2, 3, 64, 127 at typ and slow | brief |
| optional E-TSPC /2/3 prescaler | not built | every view | brief |
| lab 4 `fs_tspc_pff` clock-to-Q, output rise, 13.7 fF (typ) against sg13g2_dfrbp_1 | 0.64 x | <= 0.6 x | labs/lab04_tspc_ff/compare_dfrbp.py |
| lab 4 `fs_tspc_nff` clock-to-Q, output fall, 13.7 fF (typ) against sg13g2_dfrbp_1 | 0.63 x | <= 0.6 x | labs/lab04_tspc_ff/compare_dfrbp.py |
| lab 4 `fs_tspc_nff` maximum toggle frequency (divide-by-two) (typ) against sg13g2_dfrbp_1 | 1.84 x | >= 2.0 x | labs/lab04_tspc_ff/compare_dfrbp.py |
| lab 4 `fs_tspc_pff` maximum toggle frequency (divide-by-two) (typ) against sg13g2_dfrbp_1 | 1.73 x | >= 2.0 x | labs/lab04_tspc_ff/compare_dfrbp.py |
| lab 4 `fs_tspc_pff` energy per clock cycle, D held low (typ) against sg13g2_dfrbp_1 | 1.03 x | <= 0.5 x | labs/lab04_tspc_ff/compare_dfrbp.py |
| lab 4 `fs_tspc_nff` energy per clock cycle, D held high (typ) against sg13g2_dfrbp_1 | 0.89 x | <= 0.5 x | labs/lab04_tspc_ff/compare_dfrbp.py |
| lab 4 `fs_tspc_pff` clock-to-Q, output rise, 13.7 fF (slow) against sg13g2_dfrbp_1 | 0.63 x | <= 0.6 x | labs/lab04_tspc_ff/compare_dfrbp.py |
| lab 4 `fs_tspc_nff` clock-to-Q, output fall, 13.7 fF (slow) against sg13g2_dfrbp_1 | 0.62 x | <= 0.6 x | labs/lab04_tspc_ff/compare_dfrbp.py |
| lab 4 `fs_tspc_nff` maximum toggle frequency (divide-by-two) (slow) against sg13g2_dfrbp_1 | 1.85 x | >= 2.0 x | labs/lab04_tspc_ff/compare_dfrbp.py |
| lab 4 `fs_tspc_pff` maximum toggle frequency (divide-by-two) (slow) against sg13g2_dfrbp_1 | 1.74 x | >= 2.0 x | labs/lab04_tspc_ff/compare_dfrbp.py |
| lab 4 `fs_tspc_pff` energy per clock cycle, D held low (slow) against sg13g2_dfrbp_1 | 1.02 x | <= 0.5 x | labs/lab04_tspc_ff/compare_dfrbp.py |
| lab 4 `fs_tspc_nff` energy per clock cycle, D held high (slow) against sg13g2_dfrbp_1 | 0.88 x | <= 0.5 x | labs/lab04_tspc_ff/compare_dfrbp.py |
