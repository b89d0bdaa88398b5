# Landing-check stage times

`.ci/run` prints the stage minutes and the per-cell cost at its end (`build/test-stage-times.txt`);
the per-cell cost is (total less the fixed stages) / cells. Budget: 60 minutes on 2 cores, and
1.5 minutes per cell so that 30 cells fit (data/spec.yaml `landing`). Re-measure when cells or checks are added.

## 27 cells, 703 tests (commit 7882fee), after merging parallel transistors and setting leakage states by `alter`

Clean clones of commit 7882fee (the code of the final commit; later commits changed documents and
the summary's layout only), the machine otherwise idle. A second 2-core run, on commit 6112364 (the
same code), took **55.3 min, per-cell cost 1.78 min** (grading 11.0, Liberty 26.0, klayout-pex 2.4,
batched DRC 2.6 min; 703 passed): the host's speed changed by a fifth between the two, so the 1.5-min
target is not held (docs/unmet.md). The final commit's 8-core run took 24.7 min (0.71 per cell).

| stage | before (149b25a, 2 cores) | after, 2 cores (`CI=true taskset -c 0,1 bash .ci/run`) | before (7e76f6d, 8 cores) | after, 8 cores (`CI=true bash .ci/run`) |
|---|---|---|---|---|
| make setup | 0.2 min | 0.2 min | 0.2 min | 0.2 min |
| characterise kit cells, 3 corners (fixed) | 2.6 min | 2.4 min | 0.6 min | 0.8 min |
| grade references + damaged copies (163 grades) | 10.6 min | 9.6 min | 2.4 min | 3.5 min |
| (inside the grading) batched kit DRC | - | 2.1 min | - | 1.6 min |
| labs 4-6 own damaged copies and benches | 1.6 min | 1.4 min | 1.2 min | 1.6 min |
| lab 7 column (fixed) | 1.4 min | 1.0 min | 1.0 min | 1.2 min |
| klayout-pex of the references | 2.2 min | 1.8 min | 0.5 min | 0.7 min |
| regenerate Liberty (27 cells x 3 corners) | 26.1 min | 21.6 min | 7.3 min | 6.0 min |
| re-simulate one arc, setup/hold, pulse widths | 1.0 min | 1.3 min | 1.5 min | 1.3 min |
| abutment DRC, block, one DRC alone, grade-all (fixed) | 2.7 min | 3.5 min | 2.7 min | 3.4 min |
| student PCell layouts, XOR | 0.8 min | 0.8 min | 0.5 min | 0.7 min |
| **make test** | **54.3 min** (passed) | **46.9 min** (703 passed) | 22.1 min (passed; 3b3ed05: 19.1 min) | **23.1 min** (703 passed) |
| **per-cell cost** | **1.74 min** | **1.48 min** | 0.65 min | **0.66 min** |

- The 2-core "before" ran beside a 6-core run on the other cores, so it is an upper bound; the 2-core
  "after" had the machine to itself. The 8-core runs are on a shared machine: the same `make` took
  369 s in one run and 470 s in another of the same code, so stage differences under a minute are noise.
- What changed: extracted netlists give parallel transistors as one instance with `m=N` (the kit's
  device wrapper builds its own model cards per instance; `fs_clkbuf_pair` 66 -> 30 instances, its arcs
  twice as fast), and the leakage states of the statics are set by `alter` instead of a re-read of the
  deck per state (the 27 cells' statics at 3 corners: 287 -> 133 CPU-s, every value the same).
- Characterisation CPU at typ per cell after (`charact.characterise`, ngspice CPU seconds): bit slices
  37-84 s (`fs_bit6` 84), `fs_tspc_pff` 78, `fs_clkbuf_pair` 49, `fs_tspc_nff` 48, `fs_toggle` 41,
  `fs_cla1`-`fs_cla6` 8-32, `fs_nblock`/`fs_pblock` 21, the others 5-9; 14.4 CPU-min for all 27.

## 27 cells (labs 1 to 10), 701 tests (commits 9b842d4 to 149b25a)

| stage | 9b842d4, 8 cores | after, 8 cores, clean clone (`CI=true bash .ci/run`) | after, 6 cores (`taskset -c 2-7`) | after, 2 cores, clean clone (`CI=true taskset -c 0,1 bash .ci/run`) |
|---|---|---|---|---|
| make setup | - | 0.2 min | - | 0.2 min |
| characterise kit cells, 3 corners (fixed) | 0.8 min | 0.6 min | 1.0 min | 2.6 min |
| grade references + damaged copies (163 grades, batched kit DRC) | 10.7 min | 2.4 min | 4.2 min | 10.6 min |
| labs 4-6 own damaged copies and benches | 1.9 min | 1.2 min | 1.4 min | 1.6 min |
| lab 7 column (fixed) | 1.4 min | 1.0 min | 1.2 min | 1.4 min |
| klayout-pex of the references | 0.7 min | 0.5 min | 0.7 min | 2.2 min |
| regenerate Liberty (27 cells x 3 corners) | 8.4 min | 7.3 min | 10.2 min | 26.1 min |
| re-simulate one arc, setup/hold | 1.0 min | 1.5 min (and pulse widths) | 1.1 min | 1.0 min |
| abutment array DRC, block place-route-DRC-LVS, one DRC alone (fixed) | 2.7 min | 2.7 min | 2.8 min | 2.7 min |
| student PCell layouts graded | 0.7 min | 0.5 min | 0.5 min | 0.8 min |
| **make test** | **33.4 min** (177 min CPU) | **22.1 min** (passed) | **28.8 min** (107 min CPU) | **54.3 min** (passed) |
| **per-cell cost** | 1.03 min on 8 CPUs | 0.65 min on 8 CPUs | 0.87 min on 6 CPUs | **1.74 min on 2 CPUs** |

- The first column is commit 9b842d4 (`make test`, 698 of 701 passed); the 8-core clean
  clone is commit 7e76f6d (701 passed, the machine to itself); the 6-core and 2-core runs are commit
  149b25a, run at the same time on the same machine (cores 2-7 and 0-1), so both are upper bounds.
- What changed between the columns: the checker's logic bench and the low-VDD and single-zero
  objectives gave ngspice 2 ps as the largest step (`.tran 2p STOP` caps every step at 2 ps, held phases
  too); they now give 50 ps with tight truncation control (`forge/sim.py: tran`;
  `scripts/bench_sim_step.py`: 5 to 14 times faster per bench, every sample the same, energy within
  0.1 %). Grading 163 layouts went from 10.7 to 4.2 minutes and the test's CPU time from 177 to 107
  minutes.
- With 27 cells the 2-core check fits 60 minutes; 30 cells at 1.74 min would take about 60 minutes, so
  the per-cell cost is listed in `docs/unmet.md` until it is at 1.5 or below. What is left is Liberty
  regeneration (26 of 54 minutes): the flip-flops' setup/hold bisections and the bit slices' primed
  arcs (each point re-runs the arc's priming sequence). Two ways were measured and not taken: the
  input edge as a smooth B source (1.1 times faster, a power table point moved by 29 %) and altering
  the sources in place instead of `reset` per point (1.2 times faster, points moved by up to 1.1 %:
  ngspice's operating point then depends on the point before).

## The main job (`make`, 8 cores)

| run | cells | wall | CPU |
|---|---|---|---|
| the first measurement (one lab after another) | 11 | 17.7 min | 53 min |
| before the benches' 50 ps step (side by side, a line per cell) | 27 | 12.2 min (+1.1 min for `fs_tspc_nff`) | 85.5 min |
| after | 27 | 10.6 min | 76 min |
| 3b3ed05 (a fresh checkout) | 27 | 7.95 min | - |
| merged parallel transistors | 27 | 6.2 min | 46 min |
| final (7882fee's code) | 27 | 7.9 min | 60.6 min |

The last two differ by more than their code does (the final one does less): the machine is shared.

## Earlier measurements

- 12 cells (labs 1, 2, 3, 8, 9, 10, 10b), clean clone on 2 cores: passed in 49.0 min (grading 30 min,
  Liberty at two corners 14 min); the first measurement gave 67.3 min for 11 cells on 2 cores.
- Lab 1 alone: 5.4 min on 8 cores, 12.0 min on 2 cores.
