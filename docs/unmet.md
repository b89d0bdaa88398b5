# Figures not yet met

The one list of stated targets the project has not reached. `.ci/run` prints it at the end of every
run; `make release` refuses to tag a version while it holds a row. A figure leaves this list only
when it is measured to meet its target. Nothing in the tests is skipped or expected to fail instead.

| figure | measured | target | where |
|---|---|---|---|
| Liberty of the counter's flip-flop cells (`fs_toggle`, `fs_bit1` ... `fs_bit6`): setup/hold of CI and A0..A5 against CLK; `min_pulse_width` of the toggle and the bit slices (labs 5, 7) | `ff` group, clock-to-output, preset and clear arcs at three corners; lab 4's D setup/hold and CLK `min_pulse_width` at three corners; none for CI / A0..A5 (a rising CI toggles the bit anywhere in the high phase and a rising A is taken only before the falling edge: each needs its own reference edge and a bench that reads the bit a clock edge later, 4 tables per input, 24 for `fs_bit6`) | setup/hold and `min_pulse_width` at three corners | issues 11, 12 |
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
| lab 3 `fs_pblock` / `fs_nblock`: held Y level after the closing clock edge, fast corner, 1.263 ns clock edge | 0.36 V low, 1.40 V high (27 % and 106 % of 1.32 V: clock feedthrough on the unbuffered C2MOS node) | within 10 % of the rail (an output buffer, as the thesis's other stages have) | forge/charact.py constraint bench |
| characteriser on kit `sg13g2_nand2_1` (slow): worst pin capacitance | +10.4 % | within 10 % | forge/kitchar.py |
| characteriser on kit `sg13g2_nand2_1` (fast): worst delay point | -20.8 % | within 15 % | forge/kitchar.py |
| characteriser on kit `sg13g2_dlhq_1` (typ): worst pin capacitance | +62.6 % | within 10 % | forge/kitchar.py |
| characteriser on kit `sg13g2_dlhq_1` (slow): worst pin capacitance | +53.4 % | within 10 % | forge/kitchar.py |
| characteriser on kit `sg13g2_dlhq_1` (fast): worst pin capacitance | +77.3 % | within 10 % | forge/kitchar.py |
| lab 4 `fs_tspc_nff`: slowest CLK edge the flip-flop is characterised for (Liberty `max_transition` on CLK; its CLK tables stop there) | 0.6408 ns (fast, -40 C: a low CLK pulse with 1.263 ns edges is not taken, one with 1.1 ns edges is; after a 2.5 ns falling edge SN's node sits at 0.72 V and QN at 0.135 V drawing 22 uA) | the kit's whole slew index, 2.5074 ns, as `sg13g2_dfrbp_1` | labs/lab04_tspc_ff/fs_tspc_nff/cell.yaml |
| lab 4 `fs_tspc_pff`: slowest CLK edge the flip-flop is characterised for (Liberty `max_transition` on CLK) | 1.263 ns (fast, -40 C: a high CLK pulse with 2.5074 ns edges is not taken, even 7.2 ns wide) | the kit's whole slew index, 2.5074 ns, as `sg13g2_dfrbp_1` | labs/lab04_tspc_ff/fs_tspc_pff/cell.yaml |
| Liberty leakage of the counter's flip-flop cells (`fs_toggle`, `fs_bit0` ... `fs_bit6`), typ | mean 47 uW (`fs_toggle`) and 56-59 uW (bit slices) against `sg13g2_dfrbp_1`'s 567 pW: each input state's DC operating point, and in states where preset or clear fights the loop, or a dynamic node sits at its leakage balance, that point draws 12-148 uW (`fs_bit3`: median of 64 states 12 uW; `fs_toggle`: median 380 pW, 4 of 16 states above 100 uW) | each state's leakage in the state a legal input sequence reaches, held for a clock period, as a library states it | forge/charact.py static_deck |
| landing check's per-cell cost on 2 cores (issue 9) | 1.48 min (commit 7882fee: 46.9 min, Liberty 21.6) and 1.78 min (commit 6112364, the same code: 55.3 min, Liberty 26.0), both clean clones with the machine otherwise idle (`CI=true taskset -c 0,1 bash .ci/run`, 703 tests): the host's speed varies by a fifth between runs, so the target is not held | <= 1.5 min in every run, so that 30 cells fit 60 minutes | docs/ci-times.md |
