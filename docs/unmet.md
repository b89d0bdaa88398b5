# Figures not yet met

The measured half of the one list of stated targets the project has not reached. `make unmet` prints
the whole list: these rows, then every part of the specification (`data/spec.yaml`) with nothing built
behind it (a lab, a cell, a cell's or the library's view, a damage kind without its maker, a corner
without Liberty), computed by `forge/unmet.py` and never typed here, then the rows whose cause no
longer holds (stale). `.ci/run` prints it at the end of every run; `make release` refuses to tag a
version while it holds anything. A figure leaves this list only when it is measured to meet its
target. Nothing in the tests is skipped or expected to fail instead.

Every row names its cause, a fact `forge/unmet.py` checks (one or more clauses joined by `and`):
`holds FILES "TEXT"` / `lacks FILES "TEXT"` (every file matching the glob holds / none holds the
text), `aim FILE A over B above|below SPEC` (a figure of a YAML file, divided by another, is past the
aim at that key of `data/spec.yaml`), `only GLOB NAMES` (the files matching the glob are exactly
those). A row whose cause is gone is flagged stale and fails the landing check
(`tests/test_house_rules.py`): measure the figure again, then reword or remove the row.

| figure | measured | target | where | cause |
|---|---|---|---|---|
| Liberty of the counter's flip-flop cells (`fs_toggle`, `fs_bit1` ... `fs_bit6`): setup/hold of CI and A0..A5 against CLK; `min_pulse_width` of the toggle and the bit slices (labs 5, 7) | `ff` group, clock-to-output, preset and clear arcs at three corners; lab 4's D setup/hold and CLK `min_pulse_width` at three corners; none for CI / A0..A5 (a rising CI toggles the bit anywhere in the high phase and a rising A is taken only before the falling edge: each needs its own reference edge and a bench that reads the bit a clock edge later, 4 tables per input, 24 for `fs_bit6`) | setup/hold and `min_pulse_width` at three corners, as lab 4's flip-flops and the kit's `sg13g2_dfrbp_1` | forge/charact.py constraint_deck, pulse_deck | lacks labs/lab05_toggle/*.lib "timing_type : setup" and lacks labs/lab07_bit_slice/fs_bit*/*.lib "timing_type : setup" and lacks labs/lab05_toggle/*.lib "min_pulse_width" and lacks labs/lab07_bit_slice/fs_bit*/*.lib "min_pulse_width" |
| lab 4 `fs_tspc_pff` clock-to-Q, output rise, 13.7 fF (typ) against sg13g2_dfrbp_1 | 0.64 x | <= 0.6 x | labs/lab04_tspc_ff/compare_dfrbp.py | aim labs/lab04_tspc_ff/compare_dfrbp.yaml fs_tspc_pff/typ/cq_13.7f/rise over sg13g2_dfrbp_1/typ/cq_13.7f/rise above labs/lab04_tspc_ff/aims/clk_q |
| lab 4 `fs_tspc_nff` clock-to-Q, output fall, 13.7 fF (typ) against sg13g2_dfrbp_1 | 0.63 x | <= 0.6 x | labs/lab04_tspc_ff/compare_dfrbp.py | aim labs/lab04_tspc_ff/compare_dfrbp.yaml fs_tspc_nff/typ/cq_13.7f/fall over sg13g2_dfrbp_1/typ/cq_13.7f/fall above labs/lab04_tspc_ff/aims/clk_q |
| lab 4 `fs_tspc_nff` maximum toggle frequency (divide-by-two) (typ) against sg13g2_dfrbp_1 | 1.84 x | >= 2.0 x | labs/lab04_tspc_ff/compare_dfrbp.py | aim labs/lab04_tspc_ff/compare_dfrbp.yaml fs_tspc_nff/typ/fmax over sg13g2_dfrbp_1/typ/fmax below labs/lab04_tspc_ff/aims/fmax |
| lab 4 `fs_tspc_pff` maximum toggle frequency (divide-by-two) (typ) against sg13g2_dfrbp_1 | 1.73 x | >= 2.0 x | labs/lab04_tspc_ff/compare_dfrbp.py | aim labs/lab04_tspc_ff/compare_dfrbp.yaml fs_tspc_pff/typ/fmax over sg13g2_dfrbp_1/typ/fmax below labs/lab04_tspc_ff/aims/fmax |
| lab 4 `fs_tspc_pff` energy per clock cycle, D held low (typ) against sg13g2_dfrbp_1 | 1.03 x | <= 0.5 x | labs/lab04_tspc_ff/compare_dfrbp.py | aim labs/lab04_tspc_ff/compare_dfrbp.yaml fs_tspc_pff/typ/energy_low/total over sg13g2_dfrbp_1/typ/energy_low/total above labs/lab04_tspc_ff/aims/energy |
| lab 4 `fs_tspc_nff` energy per clock cycle, D held high (typ) against sg13g2_dfrbp_1 | 0.89 x | <= 0.5 x | labs/lab04_tspc_ff/compare_dfrbp.py | aim labs/lab04_tspc_ff/compare_dfrbp.yaml fs_tspc_nff/typ/energy_high/total over sg13g2_dfrbp_1/typ/energy_high/total above labs/lab04_tspc_ff/aims/energy |
| lab 4 `fs_tspc_pff` clock-to-Q, output rise, 13.7 fF (slow) against sg13g2_dfrbp_1 | 0.63 x | <= 0.6 x | labs/lab04_tspc_ff/compare_dfrbp.py | aim labs/lab04_tspc_ff/compare_dfrbp.yaml fs_tspc_pff/slow/cq_13.7f/rise over sg13g2_dfrbp_1/slow/cq_13.7f/rise above labs/lab04_tspc_ff/aims/clk_q |
| lab 4 `fs_tspc_nff` clock-to-Q, output fall, 13.7 fF (slow) against sg13g2_dfrbp_1 | 0.62 x | <= 0.6 x | labs/lab04_tspc_ff/compare_dfrbp.py | aim labs/lab04_tspc_ff/compare_dfrbp.yaml fs_tspc_nff/slow/cq_13.7f/fall over sg13g2_dfrbp_1/slow/cq_13.7f/fall above labs/lab04_tspc_ff/aims/clk_q |
| lab 4 `fs_tspc_nff` maximum toggle frequency (divide-by-two) (slow) against sg13g2_dfrbp_1 | 1.85 x | >= 2.0 x | labs/lab04_tspc_ff/compare_dfrbp.py | aim labs/lab04_tspc_ff/compare_dfrbp.yaml fs_tspc_nff/slow/fmax over sg13g2_dfrbp_1/slow/fmax below labs/lab04_tspc_ff/aims/fmax |
| lab 4 `fs_tspc_pff` maximum toggle frequency (divide-by-two) (slow) against sg13g2_dfrbp_1 | 1.74 x | >= 2.0 x | labs/lab04_tspc_ff/compare_dfrbp.py | aim labs/lab04_tspc_ff/compare_dfrbp.yaml fs_tspc_pff/slow/fmax over sg13g2_dfrbp_1/slow/fmax below labs/lab04_tspc_ff/aims/fmax |
| lab 4 `fs_tspc_pff` energy per clock cycle, D held low (slow) against sg13g2_dfrbp_1 | 1.02 x | <= 0.5 x | labs/lab04_tspc_ff/compare_dfrbp.py | aim labs/lab04_tspc_ff/compare_dfrbp.yaml fs_tspc_pff/slow/energy_low/total over sg13g2_dfrbp_1/slow/energy_low/total above labs/lab04_tspc_ff/aims/energy |
| lab 4 `fs_tspc_nff` energy per clock cycle, D held high (slow) against sg13g2_dfrbp_1 | 0.88 x | <= 0.5 x | labs/lab04_tspc_ff/compare_dfrbp.py | aim labs/lab04_tspc_ff/compare_dfrbp.yaml fs_tspc_nff/slow/energy_high/total over sg13g2_dfrbp_1/slow/energy_high/total above labs/lab04_tspc_ff/aims/energy |
| lab 3 `fs_pblock` / `fs_nblock`: held Y level after the closing clock edge, fast corner, 1.263 ns clock edge | 0.36 V low, 1.40 V high (27 % and 106 % of 1.32 V: clock feedthrough on the unbuffered C2MOS node) | within 10 % of the rail (an output buffer, as the thesis's other stages have) | forge/charact.py constraint bench | holds forge/charact.py "CONSTRAINT_BAND = 0.5" |
| characteriser on kit `sg13g2_nand2_1` (slow): worst pin capacitance | +10.4 % | within 10 % (data/spec.yaml characteriser.pin_capacitance) | forge/kitchar.py | holds docs/charact-accuracy.md "\| sg13g2_nand2_1 \| slow \| -0.8 % \| +0.1 % \| +6.3 % \| +10.9 % \| 10.4 % \| NO \|" |
| characteriser on kit `sg13g2_nand2_1` (fast): worst delay point | -20.8 % | within 15 % (data/spec.yaml characteriser.point) | forge/kitchar.py | holds docs/charact-accuracy.md "\| sg13g2_nand2_1 \| fast \| -3.0 % \| -1.4 % \| -20.8 % \| -6.5 % \| 8.7 % \| NO \|" |
| characteriser on kit `sg13g2_dlhq_1` (typ): worst pin capacitance | +62.6 % | within 10 % (data/spec.yaml characteriser.pin_capacitance) | forge/kitchar.py | holds docs/charact-accuracy.md "\| sg13g2_dlhq_1 \| typ \| -3.4 % \| -0.3 % \| -6.8 % \| -7.5 % \| 62.6 % \| NO \|" |
| characteriser on kit `sg13g2_dlhq_1` (slow): worst pin capacitance | +53.4 % | within 10 % (data/spec.yaml characteriser.pin_capacitance) | forge/kitchar.py | holds docs/charact-accuracy.md "\| sg13g2_dlhq_1 \| slow \| -3.2 % \| -0.2 % \| -6.9 % \| -5.2 % \| 53.4 % \| NO \|" |
| characteriser on kit `sg13g2_dlhq_1` (fast): worst pin capacitance | +77.3 % | within 10 % (data/spec.yaml characteriser.pin_capacitance) | forge/kitchar.py | holds docs/charact-accuracy.md "\| sg13g2_dlhq_1 \| fast \| -3.7 % \| -0.4 % \| -7.2 % \| -7.0 % \| 77.3 % \| NO \|" |
| lab 4 `fs_tspc_nff`: slowest CLK edge the flip-flop is characterised for (Liberty `max_transition` on CLK; its CLK tables stop there) | 0.6408 ns (fast, -40 C: a low CLK pulse with 1.263 ns edges is not taken, one with 1.1 ns edges is; after a 2.5 ns falling edge SN's node sits at 0.72 V and QN at 0.135 V drawing 22 uA) | the kit's whole slew index, 2.5074 ns, as `sg13g2_dfrbp_1` (data/spec.yaml block.max_transition) | labs/lab04_tspc_ff/fs_tspc_nff/cell.yaml | holds labs/lab04_tspc_ff/fs_tspc_nff/*.lib "max_transition : 0.6408;" |
| lab 4 `fs_tspc_pff`: slowest CLK edge the flip-flop is characterised for (Liberty `max_transition` on CLK) | 1.263 ns (fast, -40 C: a high CLK pulse with 2.5074 ns edges is not taken, even 7.2 ns wide) | the kit's whole slew index, 2.5074 ns, as `sg13g2_dfrbp_1` (data/spec.yaml block.max_transition) | labs/lab04_tspc_ff/fs_tspc_pff/cell.yaml | holds labs/lab04_tspc_ff/fs_tspc_pff/*.lib "max_transition : 1.263;" |
| Liberty leakage of the counter's flip-flop cells (`fs_toggle`, `fs_bit0` ... `fs_bit6`), typ | mean 47 uW (`fs_toggle`) and 56-59 uW (bit slices) against `sg13g2_dfrbp_1`'s 567 pW: each input state's DC operating point, and in states where preset or clear fights the loop, or a dynamic node sits at its leakage balance, that point draws 12-148 uW (`fs_bit3`: median of 64 states 12 uW; `fs_toggle`: median 380 pW, 4 of 16 states above 100 uW) | each state's leakage in the state a legal input sequence reaches, held for a clock period, as a library states it | forge/charact.py static_deck | holds labs/lab05_toggle/fs_toggle_typ_1p20V_25C.lib "cell_leakage_power : 4.7446e+07;" and holds labs/lab07_bit_slice/fs_bit0/fs_bit0_typ_1p20V_25C.lib "cell_leakage_power : 5.8642e+07;" and holds labs/lab07_bit_slice/fs_bit3/fs_bit3_typ_1p20V_25C.lib "cell_leakage_power : 5.6029e+07;" |
| landing check's per-cell cost on 2 cores | 1.48 min (commit 7882fee: 46.9 min, Liberty 21.6) and 1.78 min (commit 6112364, the same code: 55.3 min, Liberty 26.0), both clean clones with the machine otherwise idle (`CI=true taskset -c 0,1 bash .ci/run`, 703 tests): the host's speed varies by a fifth between runs, so the target is not held | <= 1.5 min in every run (data/spec.yaml landing.per_cell_minutes), so that 30 cells fit 60 minutes (landing.budget_minutes) | docs/ci-times.md | holds docs/ci-times.md "per-cell cost 1.78 min" |
| block flow: interconnect RC of the slow and fast corners | the typical RC set at every corner: the kit ships one interconnect corner (`libs.tech/parasitics/itf` holds `sg13g2_typ.itf` alone; the ORFS platform's OpenRCX rules `rcx_patterns.rules` hold that one model), so the block's slow and fast corners are timed with typical RC | an RC set per Liberty corner (data/spec.yaml block.rc) | forge/block.py; data/spec.yaml block.rc | only $KIT/libs.tech/parasitics/itf/* sg13g2_typ.itf and holds data/spec.yaml "slow: {rules: rcx_patterns.rules, model: 0, source: sg13g2_typ.itf}" and holds data/spec.yaml "fast: {rules: rcx_patterns.rules, model: 0, source: sg13g2_typ.itf}" |
| block flow (forge/block.py test block): worst setup slack (typ) | -0.377 ns (6 endpoints, each a path from an input port to an output port: 0.4 ns input and 0.4 ns output delay around two chained `fs_ls_up`, a NAND2 and 80 fF of wire; no path between our cells fails) | >= 0 at the clock period 2.0 ns (data/spec.yaml block.period, io_fraction) | tests/test_block.py, build/block/timing.txt | holds tests/test_block.py "def test_unmet_lists_every_block_figure_not_met" |
| block flow (forge/block.py test block): worst setup slack (slow) | -1.686 ns (16 endpoints, input port to output port as at typ; `fs_ls_up` takes 1.22 and 1.19 ns at slow) | >= 0 at the clock period 2.0 ns (data/spec.yaml block.period, io_fraction) | tests/test_block.py, build/block/timing.txt | holds tests/test_block.py "def test_unmet_lists_every_block_figure_not_met" |
| block flow (forge/block.py test block): max_capacitance, max_fanout violated | the clock net `clk`: fanout 46 and 0.52 pF at every corner (the test block has no clock tree) | fanout <= 8 and <= 0.3 pF (data/spec.yaml block.max_fanout, max_capacitance) | tests/test_block.py, build/block/timing.txt | holds tests/test_block.py "def test_unmet_lists_every_block_figure_not_met" |
