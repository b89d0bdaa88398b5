# forge-slices

Graded full-custom layout labs for the IHP SG13G2 130 nm open kit. Each lab gives students a
schematic and a slice outline; we deliver a reference cell drawn by our own generator and a
`checker.py` that grades a student's GDS with no person in the loop: kit DRC, kit LVS against a
hand-written netlist, extraction (Magic) and ngspice at the typical, slow and fast corners against
the lab's Verilog model, the lab's own lesson measured (rise/fall balance, how long a dynamic node
holds, switching at the lowest VDD), and a grade with the reason for every mark. The library views
(Liberty, datasheets) come from klayout-pex 2.5D extractions of the references
(`docs/extraction.md` says why two extractors).

The labs build a bit-sliced TSPC pulse counter (the circuit description is the pulse-counter
thesis, "4-7GHz Tunable Programmable Pulse Generator in 65nm CMOS", found by its title in the
reference documents' index), re-sized for SG13G2 and programmed from a 3.3 V domain.

## Two commands

```
make setup     # install everything on a fresh machine (idempotent; a second run takes seconds)
make           # build every lab's reference, grade it with its own checker, regenerate LEF,
               # Liberty and datasheet; print one table
make test      # the landing check (pytest); .ci/run runs `make setup && make test` (empty HOME),
               # then prints stage minutes, the per-cell cost and the list of figures not yet
               # met (make unmet)
```

Grade a student's layout: `make grade CELL=fs_c2mos_n GDS=path/to/student.gds` (or by the lab's
folder, `LAB=lab02_c2mos/fs_c2mos_n`, or a prefix naming one cell, `LAB=lab01`; an unknown or
ambiguous name gets a one-line error listing the valid names), or
`python labs/lab01_clock_buffers/checker.py student.gds [--json]` with the venv's Python
(`.venv/bin/python`). See "Grading" below.

## Library views

Besides each cell's own views in its lab folder, `lib/` holds the library as a kit ships it:
`forge_slices_<corner>.lib` (one `library (forge_slices_<corner>)` per corner, typ_1p20V_25C,
slow_1p08V_125C and fast_1p32V_m40C, with every cell), `forge_slices.lef` (every MACRO under one
header) and `forge_slices.v` (every cell's Verilog model). `forge/libviews.py` merges them from the
per-cell files; a run of `make` over all labs rebuilds them at the end, and `make libviews` rebuilds
only `lib/` from the committed per-cell views. A missing per-cell view is an error naming the file,
never a cell left out. `tests/test_libviews.py` checks that `lib/` equals a rebuild byte for byte,
that OpenSTA reads the three Liberty files in one run and OpenROAD the LEF, listing every cell,
and that Icarus compiles the Verilog; the block test (`forge/block.py`) places and routes with them.

## Grading a course

`make grade-all LAB=lab02_c2mos/fs_c2mos_n DIR=submissions/` grades a folder of submissions, one
file per student (file name = student id), side by side on every CPU the process may use: the
readable layouts' kit DRC runs in a few batched runs (`forge/drcbatch.py`: the layouts placed
40 um apart in one GDS, each marker given back to its layout; a layout with shapes outside its
outline's window runs the kit deck alone, as `checker.py` would), then each submission is graded by
the same code as `checker.py`. It prints a line per finished submission and writes
`submissions-grades/grades.csv` (student, grade, points per stage, first reason) and
`reports/<student>.txt|json` (`OUT=dir` puts them elsewhere). `LAB` is a cell name, a lab folder
path or a prefix naming one cell; anything else gets one line listing the valid names.

A course larger than one machine uses its cluster's scheduler: `make grade-all LAB=... DIR=...
SLURM=1` writes `grade-all.slurm`, a Slurm job array with one task per submission (each runs the
lab's `checker.py --json`); submit it with `sbatch`, then merge the reports into `grades.csv` with
`.venv/bin/python -m forge.gradeall LAB DIR --merge OUT` (the command is in the script's header).
`scripts/bench_gradeall.py` measures grade-all against grading one by one.

## Figures not yet met, releases

`make unmet` prints the one list of stated targets not yet reached, computed by `forge/unmet.py`:
the measured rows of `docs/unmet.md` (a figure past its aim, a CI time over budget: the figure
measured, the target, where it is measured and its cause), then every part of the specification
(`data/spec.yaml`) with nothing built behind it (a lab or cell without its folder, a cell's or the
library's view missing, a damage kind without its maker in `forge/damage.py`, a corner without
Liberty), then the rows whose cause no longer holds. A row's cause is a fact the list checks (a file
holds a text, a figure of a YAML file is past the specification's aim, a kit folder holds only these
files); a row whose cause is gone is stale and fails `tests/test_house_rules.py` until it is measured
again and reworded or removed. `.ci/run` prints the list at the end; `make release VERSION=x.y.z`
refuses to tag while it holds anything. No test is skipped or expected to fail
(`tests/test_house_rules.py`, and a skipped test fails the run).

## What `make setup` installs

`scripts/setup.sh` (as root; needs no HOME of its own):

- Debian 13 packages with `apt-get`, each only when its command is missing (the image's builds in
  `/usr/local/bin` are newer): `ngspice`, `klayout`, `xschem`, `iverilog`, `mawk` (awk, which xschem
  netlists through), `make`, `git`, `bash`; and `libngspice0` when `ldconfig` knows no `libngspice.so`
  (`forge/ngrun.py` loads it). `tests/test_setup.py` fails when the code runs a program or loads a library that is in
  none of setup's lists, or when a list names one that nothing uses.
- Checks, one line each for what is absent, then a non-zero exit: `openroad`, `sta` and `magic`
  (no Debian 13 package, or a 2019 OpenSTA), `xschem` 3.4.7 or newer (Debian's 3.4.4 has no
  `lvs_format`, so it cannot write the kit's LVS netlist: installed from Debian, it fails this
  check), `iverilog`/`vvp` 13 or newer (Debian's 12 warns on the library's specify blocks under
  `-Wall`); the ihp-sg13g2 kit under `$PDK_ROOT` with the
  files we read (`run_drc.py`, `run_lvs.py`, ngspice `.spiceinit`, `xschemrc`, the Magic rc);
  `$PYTHON_EXE` (runs the kit's `run_drc.py`/`run_lvs.py`) importing `klayout.db`; the
  OpenROAD-flow-scripts platform `$FLOW_HOME/platforms/ihp-sg13g2` (block test, kit LEF); and
  Python 3.12 (pyenv's under `$PYENV_ROOT`, `$HOME` or `/root`, or `python3.12` on `PATH`).
- A Python 3.12 venv in `.venv` made with uv: `gdsfactory~=9.51.0 'gplugins[sax]~=2.1.0'
  pdk-schema scikit-rf pyyaml pytest`, then `ihp-gdsfactory==2.0.1 --no-deps` and `klayout-pex`.
  Our generators use gdsfactory with our own layer map (`forge/tech.py`, the kit's layer names;
  a test checks it against ihp-gdsfactory's `LayerMapIHP`), so the ~30 s `import ihp` is never paid.

CI (`.ci/run`) runs `make setup` and `make test` with `CI=true` and HOME set to a new empty folder
(XDG folders unset), so nothing leans on a developer's dotfiles or caches: uv, pip, matplotlib and
KLayout make their folders there; xschem gets a HOME of its own per run (`forge/schematic.py`), as
runs started together on a HOME without `.xschem` race to make it and some write no netlist, and
`PDK=ihp-sg13g2` as ngspice does (a machine's own `PDK` may name another kit, and the kit's
`xschemrc` then stops at that kit's missing files).

## Layout of the repository

| where | what |
|---|---|
| `data/spec.yaml` | the specification's values, once: corners, the slice frame, the landing check's limits, points, each lab's cells and objective limit, cell and library views, damage kinds, the block flow's SDC, derates and corner-RC pairs (read through `forge/spec.py`; `tests/test_spec.py` finds no second copy) |
| `data/slice.yaml` | the slice's device plan and the counter-column Metal2 track plan (see `docs/slice.md`) |
| `forge/` | shared package: `tech` layer map and kit paths, `layout` frame and CMOS stages, `hvlayout` thick-oxide stages, `dynamic` the TSPC stages and blocks of labs 2-3, `signoff` kit DRC/LVS and klayout-pex runners, `sim` ngspice benches, `model` Icarus runs of the Verilog models, `charact` NLDM characterisation and Liberty writer, `lef`, `sta` (OpenSTA/OpenROAD read checks), `datasheet`, `picture`, `kitref` (kit cells under the same bench), `grading` the checker framework, `normalise` the canonical layout a grade reads, `objectives` each lab's lesson measured, `report` the student's page, `gradescope` results.json, `damage` damaged copies and `variants` valid re-saves for the tests, `build` the main job, `libviews` the library-level views, `spec` the specification file, `unmet` the computed list of figures not yet met, `block` and `sdc` the block flow and its SDC, `ngrun` ngspice with a time-point limit |
| `labs/labNN_<name>/` (or `labs/labNN_<name>/<cell>/` for a lab with several cells) | one lab: `cell.yaml` (outline, pins, sizing, arcs, objectives), hand netlist `.cdl`, `generator.py`, Verilog model `.v`, `tests/cases/stimulus.txt`, `checker.py`, LEF, Liberty per corner, `reference.yaml` (the reference's measured energy), `datasheet.md` |
| `lib/` | library-level views merged from the cells' (see "Library views") |
| `tests/` | the landing check |
| `build/` | everything built (GDS, runs, pictures); never committed |

## Labs

| lab | cell | status |
|---|---|---|
| 1 clock buffer pair | `fs_clkbuf_pair`: CLKB = CLK & B7 (NAND2 + 5 inverters), CLKSTA = CLK (4 inverters) | complete |
| 2 C2MOS stages (one folder per cell) | `fs_c2mos_n` (SN: CLK high evaluates, Y = D; CLK low precharges on D low, else holds), `fs_c2mos_p` (SP: CLK low evaluates; CLK high discharges on D high, else holds); each a stacked stage (`Row.stack2`) and an output inverter | complete |
| 3 precharge stages and blocks | `fs_pre_n` (PN: CLK low precharges, CLK high evaluates D) and `fs_pre_p` (PP: CLK high pre-discharges, CLK low evaluates D), each with an output inverter (Liberty: the CLK -> Y arc and the one-edge D -> Y evaluation arc); `fs_pblock` (PP then SP: a latch transparent while CLK is low) and `fs_nblock` (PN then SN: transparent while CLK is high), stage 1 in the lower row, stage 2 in the upper, the pre-node on a Metal2 jumper at x 4.80 um; Liberty `latch` group, opening-edge and transparent D -> Y arcs, 3x3 setup/hold tables | complete |
| 8 3.3-to-1.2 V input shifter | `fs_ls_down2`: Y0 = A0, Y1 = A1; per bit a thick-oxide inverter (sg13_hv_nmos/sg13_hv_pmos, L 0.45) on VDD, then a 1.2 V inverter | complete |
| 10 isolation (one folder per cell) | `fs_iso_clamp0`: clamp-low isolation cell, Q = D & !ISO (inverter, NAND2, inverter); `fs_ls_down_en`: 3.3-to-1.2 V shifter with enable, Y = A & !ISO, A from the 3.3 V domain (thick-oxide inverter, NOR2, two inverters) | complete |
| 9 1.2-to-3.3 V up-shifter | `fs_ls_up`: Y = A; 1.2 V inverter, cross-coupled HV latch (4 x 0.64 um HV NMOS per side, 0.30 um HV PMOS), HV output inverter on VDDH; VDDH only on a Metal3 strap, HV NWell 1.8 um from the 1.2 V NWell | complete; in the block its VDDH strap joins Metal3 VDDH stripes and a third core ring |
| 4 TSPC flip-flops (one folder per cell) | `fs_tspc_nff` (PN, SN, full latch FL(P): QN = !D at the falling CLK edge), `fs_tspc_pff` (PP, SP, FL(N): QN = !D at the rising edge), 7.68 um slices from `forge/dynamic.py: flip_flop`; the thesis's delay element, six P-flip-flops stacked on the DLA/DLB/DLC tracks (`delay_element.py`); one bench against the kit's `sg13g2_dfrbp_1` (`compare_dfrbp.py`, [docs/tspc-vs-dfrbp.md](docs/tspc-vs-dfrbp.md)) | complete: layout, LEF, models, Liberty at three corners (`ff` group, clock-to-QN arcs, D setup/hold against the edge that takes it), CLK `min_pulse_width` (high and low pulses, bisected on the extracted netlist), graded 100; characterised for CLK edges up to 0.6408 ns (`fs_tspc_nff`) and 1.263 ns (`fs_tspc_pff`): slower edges at fast lose a pulse (Liberty `max_transition` on CLK, docs/unmet.md) |
| 5 toggle | `fs_toggle`: SP, PN and SN with the CI transistors, the dual-inverter locking loop (2 x minimum), preset PMOS (4 x) and clear NMOS (3 x), output inverter (B = bi, BN = !bi, the down-counter's output); CI low keeps the bit (1000 cycles at slow, 125 C; without the loop a 0 is lost in 99), CI high toggles it on every rising CLK edge; devices left of 7 um (`forge/dynamic.py: toggle`), Metal3 bridges to the B, BN, PRE_N, CI, CLR tracks; benches and sizing in [docs/counter-cells.md](docs/counter-cells.md) | complete: layout, LEF, models, Liberty at three corners (`ff` group, clock, preset and clear arcs), objective graded 100; CI setup/hold not yet (docs/unmet.md) |
| 6 carry-lookahead stages (one folder per cell) | `fs_cla1` ... `fs_cla6`: NAND precharge PP then SP, CO = A0 & ... (on the CI track), one drawer (`forge/dynamic.py: cla`) and one writer (`make_cells.py`); every input PMOS 1.22 um (the first NAND's worst case copied, thesis 6.1); worst single-zero margin at slow and 500 MHz 753 ps (`fs_cla1`) to 673 ps (`fs_cla6`) | complete: layout, LEF, models, Liberty at three corners, objective graded 100 (`latch` group, opening-edge and evaluation arcs) |
| 7 counter bit slice (one folder per cell) | `fs_bit0` ... `fs_bit6`: bit i of the 7-bit down-counter (thesis 3.5.4, figure 7.1), the carry-lookahead stage of lab 6 over the lower bits' BN (evaluates while CLK is low) and the toggle of lab 5 (at the rising edge) in series, CI a net inside the slice; `fs_bit0` the toggle alone with CI tied high; one drawer (`forge/dynamic.py: bit_slice`) and one writer (`make_cells.py`), 28.80 um wide (the column's tracks, [docs/slice.md](docs/slice.md)); `column.py`: b0 ... b6 stacked by abutment alone (`fs_count7`, 28.80 x 52.92 um), kit DRC and LVS clean, extracted (Magic) it counts down as the Verilog model at typ, slow and fast, up to 1.47 / 0.90 / 1.85 GHz (typ / slow / fast, `fmax.txt`) | complete: layout, LEF, models, Liberty (`ff` group, clock, preset and clear arcs) at three corners, graded 100; A0..A5 setup/hold and `min_pulse_width` not yet (docs/unmet.md) |
| 11 pulse counter through the shifters, 12 optional E-TSPC divide-by-2/3 | as `data/spec.yaml` `labs:` names them | not yet built (listed by `make unmet`) |

## What a student is handed

`make handout LAB=lab02` (a lab name prefix) or `make handouts` writes `build/handout/<lab>/` (or
`<lab>/<cell>/` for a lab with several cells): a one-page Markdown `lab_sheet.md` (objective, circuit
and its thesis section, pins and Metal2 tracks, the slice outline's numbers, which devices the kit's
PCells can draw and which are drawn by hand, points per stage and what the lab's simulation asks,
how to run the checker), the xschem schematic `<cell>.sch`, its symbol `<cell>.sym` and an SVG of it
exported by xschem, the hand CDL, the starter layout `<cell>_starter.gds`, the Verilog model and
the stimulus.

- Schematics (`labs/.../<cell>.sch`, `.sym`) use the kit's device symbols (`sg13g2_pr/sg13_lv_nmos`...)
  and are drawn from the hand CDL by `forge/schematic.py` (`make schematics` redraws and checks them).
  `tests/test_schematics.py` netlists each with xschem in batch mode (the kit's xschemrc, LVS netlist)
  and compares it with the CDL through KLayout's NetlistComparer: same devices, W, L, ng, m and
  connections; a widened device and a moved gate label in a temp copy fail it.
- The starter (`forge/starter.py`) is generated from `data/slice.yaml` and the cell's pins: prBoundary,
  rails with the frame's taps, NWell band, PMOS pSD bands, the pin tracks with pin shapes and labels
  (and the VDDH strap; a VDDH cell gets no NWell and no VDD tap, which the student places).
  `tests/test_handout.py` builds every handout and runs the checker on starters.
- Kit PCells in the frame: `make pcellfit` / [`docs/pcell-fit.md`](docs/pcell-fit.md). Thin-oxide
  `nmos`/`pmos` fit every lab; `nmosHV`/`pmosHV` fit the shifter slices' thick-oxide zone (labs 8, 10b:
  the frame draws one ThickGateOx over both rows there, no VDD tap, the NWell raised) and lab 9's frame
  as it is. One cell of every lab has a student-style layout drawn with the PCells from its starter
  (`labs/.../student_pcells.py`, KLayout scripts), graded 100 by the checker in `tests/test_student_pcells.py`.

## Grading

`make grade CELL=<cell> GDS=<file> [ARGS="..."]` runs the cell's `checker.py`; options:
`--json` (`{"grade", "max", "stages": [...], "reasons": [...]}`), `--keep DIR` (keep the run: DRC,
LVS, extraction, decks; a relative folder is fine), `--report DIR` (one Markdown page per
submission: grade table, reasons, and a KLayout picture of the outline's window with the DRC markers in
red and the first net LVS could not match in blue; shapes outside the window are named under it), `--gradescope [FILE]` (Gradescope's `results.json`,
see `docs/gradescope.md`). The last line printed is `grade: N/100`. Bad input (not a GDS, empty, no
or several top cells with shapes, a wrongly named top cell, huge files or hierarchies, labels that
are not plain names) gets 0 and a reason, never a traceback. The checker works in its own temporary
folder.

**Limits are counts, never seconds.** Every run a grade starts is bounded by what it is given, checked
before it runs (`data/spec.yaml` `limits:`, each with the need measured on the references, their
re-saves and the student PCell layouts): a layout past a limit (flattened shapes, cells, vertices or
merged polygons per layer and in all, coordinates) gets 0 with the limit named. Shapes on layers no
check reads (TEXT 63/0 boxes) are dropped by the normalisation; Magic extracts only the layers that
carry devices or connections, cut to the outline's window, and a layout with a device count past
`extracted_devices` is not simulated. A shape beyond the outline (plus `outline_overhang_um`) fails
the outline stage with its layer, place and distance; the kit DRC still runs on the whole layout and
names it. ngspice runs through `forge/ngrun.py`, which drives ngspice's shared library and stops a
run past `tran_points` accepted time points with that reason (ngspice has no such option); its
Newton iteration limits are written into every deck. Bisections stop after a fixed number of steps
(`forge/charact.py` `CONSTRAINT_STEPS`). Tools whose input is ours alone (Icarus on our models,
xschem, OpenROAD and OpenSTA on our block) have no limit but that input.
`scripts/bench_ngrun.py` runs the same decks through `ngspice -b` and the runner side by side.

**Only the top cell's name is the student's.** Before grading, the file is normalised
(`forge/normalise.py`) into one flat top cell with a 1 nm database unit, per layer the merged
polygons and the labels, in a fixed order: any database unit (a point off the 1 nm grid is rounded
and charged to DRC as OffGrid), hierarchy and arrays, boxes, polygons or paths, shapes split or
drawn twice, KLayout's `$$$CONTEXT_INFO$$$` cell, the kit's SG13_dev PCell variants whatever their
names (`pmos$1`), empty leftover cells, labels on the pin or drawing purpose of a metal (as Magic
and KLayout users write them) all give the same canonical GDS, hence the same grade. The tests
check this for 15 kinds of re-save of every reference (`forge/variants.py`) and grade four
compositions of them, and a lab 2 layout drawn with the kit's PCells
(`labs/lab02_c2mos/fs_c2mos_n/student_pcells.py`), end to end at 100; so do the PCell layouts of labs
1, 3, 4, 5, 6, 7, 8, 9 and 10 (`tests/test_student_pcells.py`).

| stage | points | what earns them |
|---|---|---|
| outline | 15 | prBoundary at the origin, width and height, solid rails with taps, full-height Metal2 pins and labels on the lab's tracks |
| drc | 20 | kit DRC (`--no_density`) clean; the reason lists per rule the count, the kit's rule text and the first locations in um |
| lvs | 20 | kit LVS against the hand netlist; the reason lists device counts per type (layout vs schematic), mislabelled, missing or shorted pins, and the nets and devices that do not match |
| sim_typ, sim_slow, sim_fast | 10 each | the extracted netlist equals the Verilog model on the lab's stimulus at typ (1.20 V, 25 C), slow (1.08 V, 125 C) and fast (1.32 V, -40 C; VDDH 3.6 V); the reason gives the vector, its time in ns, the inputs and the outputs that differ |
| objective | 15 | the lab's lesson (`data/spec.yaml` `labs: <lab>: objective`, `forge/objectives.py`), measured on the extracted netlist when every corner works; per lab below |
| energy | 0 | energy per output transition at every corner and the delay, as ratios to the reference (`reference.yaml`, written by `make`) |

Each objective's limit is stated once, in `data/spec.yaml` (`labs:`); the table says what it means.

| lab | objective (15 points) |
|---|---|
| 1 `fs_clkbuf_pair` | rise/fall balance: the worst 20-80 % transition mismatch of the CLK arcs at typ (96.6 ps slew, 23.4 fF) within 3 percentage points of the reference's (1.2 %); the figure is in the reason |
| 2 `fs_c2mos_n`, `fs_c2mos_p`; 3 `fs_pre_n`, `fs_pre_p`, `fs_pblock`, `fs_nblock` | how long the dynamic node holds: every held state of cell.yaml `dynamic:` at slow, the shortest at least half the reference's (reference: 15.9, 16.0, 16.1, 15.8, 2.27, 2.78 us), reported with the minimum clock frequency against the reference's |
| 8 `fs_ls_down2`; 9 `fs_ls_up`; 10 `fs_ls_down_en` | switching at the lowest VDD: every arc switches both ways within 10 ns at VDD 1.08 V (slow models, 125 C) with VDDH at 3.0 V and at 3.6 V (inputs from the 3.3 V domain, or the up shifter's supply) |
| 10 `fs_iso_clamp0` | every arc (data and clamp) switches both ways within 10 ns at VDD 1.08 V (slow models, 125 C) |
| 5 `fs_toggle` | the bit kept with CI low: bit 0 and bit 1 for all of 200 cycles of a 20 MHz clock (10 us) at slow, 125 C (the dual inverter's job: without it a 0 is lost in about 1 us) |
| 6 `fs_cla1` ... `fs_cla6` | the worst case, one input low after an all-ones period: CO below 10 % of VDD within half the 2 ns clock period and within 1.25 x the reference's slowest input at slow (reference: 247 to 327 ps) |
| 7 `fs_bit0` ... `fs_bit6` | none: the lesson is the column's (it counts after extraction, `labs/lab07_bit_slice/column.py`), so the 15 points go to the three corners |

A lab without objectives gives their 15 points to the three corners (15 each).

## The landing check (`make test`, run by `.ci/run` on every landing)

- every reference rebuilt from source in one Python process; each earns 100 from its own checker;
- kit `run_drc.py --no_density` per cell and on an abutment array (side by side, mirrored, stacked);
- kit LVS against the hand netlist; klayout-pex extraction; ngspice at typ, slow and fast equals the
  Verilog model (Icarus) on the lab's stimulus; each lab's objective met;
- the counter column: the bit slices b0 ... b6 stacked by abutment alone are kit DRC and LVS clean and,
  extracted, count down as the Verilog model at typ, slow and fast (and from 127 to 0 at typ);
- every reference re-saved 15 ways (database unit, hierarchy, arrays, polygons, paths, split
  shapes, Magic strips and port labels, context cell, odd and stray cells) normalises to the same
  canonical layout; four compositions of them and a student's PCell layout earn 100;
- committed LEF equals the regenerated one exactly; committed Liberty equals a fresh
  characterisation token for token, simulated numbers within 1 % (or 0.1 ps / fF / fJ);
  one arc per cell re-simulated within 10 % of its table at typ and slow; OpenSTA reads the
  Liberty, OpenROAD the LEF (the tolerances: `data/spec.yaml` `landing:`);
- a KLayout XOR of Activ, GatPoly and Metal1 against every kit standard cell and the IO level
  shifters (origin- and bbox-aligned, mirrored, and as a sub-block of a slice) finds no twin;
- OpenROAD places and routes a block of every slice beside abutting kit cells (double-height
  `DoubleSite` rows), VDDH included (Metal3 stripes over the up shifters' straps, Metal4 to a
  third core ring), and the merged GDS passes the kit DRC and LVS; the block is extracted with
  OpenRCX and timed by OpenSTA at typ, slow and fast with the SDC that `forge/sdc.py` writes from
  `data/spec.yaml` `block:` (one clock on one port, input and output delays, max transition,
  capacitance and fanout, early and late derates) and each corner's RC pair; OpenSTA's own
  `write_sdc`, the Liberty it read and every net's capacitance against the paired SPEF are read back
  and equal the specification, and a planted SDC value or RC set one step past `block.tolerance`
  is caught while half a step is not (`tests/test_block.py`; worst slack per corner in
  `build/block/timing.txt`, figures not met in `make unmet`);
- damaged copies, each kind of `data/spec.yaml` `damage:` caught by the check it names
  (`build/damage-matrix.txt` lists which; `forge/damage.py` `MAKERS` makes them): one grid
  step too wide (outline), a spacing cut (DRC), a gate's only contact removed (LVS), two inputs
  swapped and an inner node cut (LVS and simulation), a LEF pin moved off its shape (LEF check), a
  Liberty delay halved (arc re-simulation), lab 1 with unbalanced buffers (objective); bad inputs
  to the checker get 0 and a reason; reasons name the rule, place, pin or net; the report page and
  Gradescope's JSON are checked.

Stage times are printed at the end of `.ci/run` and kept in `docs/ci-times.md`.

## Known issues

- Slices carry full-height Metal2 pins, so in a placed block two different slices must not stack
  at unrelated x; the block flow keeps every other double-height row for kit cells.

## Notes

- Kit `run_lvs.py` exits 0 on a mismatch; the outcome is read from its log. DRC runs with
  `--no_density` (density rules are chip-level).
- Energy per transition is reported as a ratio to the reference (`reference.yaml`, written by
  `make`), never as a pass mark.
- Liberty thresholds follow the kit's: delay at 50 %, slews 20-80 %, the kit's 7x7 index; a cell.yaml
  `max_transition` (ns, per input pin) ends an arc's slew index there and is written on the pin, for a
  cell that fails with slower edges (the TSPC flip-flops' CLK, listed in docs/unmet.md); its setup/hold
  and `min_pulse_width` tables keep the clock slews up to it.
- Flip-flops (lab 4): cell.yaml `pulse_widths` give `min_pulse_width` (Liberty `rise_constraint` the high
  pulse, `fall_constraint` the low one, over the clock's slew): after `prime`, a clock pulse, then `after`,
  the output must end at `takes`; ngspice bisects the width (`forge/charact.py: pulse_deck`). A pulse is
  never narrower than its own edges, so at 0.52 ns slews the table gives the edge's length.
- Benches give ngspice their largest time step (`forge/sim.py: tran`, 50 ps, `trtol=1 reltol=1e-4`):
  without it ngspice caps every step at the printing step, and `.tran 2p 90n` crept through held
  phases in 2 ps steps. `scripts/bench_sim_step.py` runs the checker's logic bench both ways side by
  side (5 to 14 times faster, every sample the same, energy within 0.1 %).
- klayout-pex numbers and orders a layout's devices and capacitors differently from run to run; the
  operating point of a cell with a bistable or floating node follows that order (a bit slice's CLK
  capacitance moved by 7 %). `forge/signoff.py: canonical_spice` writes its netlist in a fixed order,
  with parallel transistors (a driver drawn as fingers) as one instance with `m=N`: the kit's device
  wrapper builds its own model cards per instance, so `fs_clkbuf_pair`'s 66 instances (30 after) made
  every `reset` and every step twice as slow, and the merged netlist is closer to a 1 ps-step run.
- ngspice with the kit's OSDI models uses OpenMP threads; several decks side by side then spin
  on shared cores (8 parallel decks ran ten times slower than one). `forge/sim.py` appends
  `set num_threads=1` to its copy of the kit's `.spiceinit` and runs `nproc` decks at once.
- Slices join a column only x-aligned (full-height Metal2 tracks meet by abutment). The block test's
  placer keeps no such alignment, so `forge/block.py` removes every second DoubleSite row: slices sit
  beside kit cells and each other, never on top of one another (the abutment array checks stacking).
- Latches (lab 3 blocks): arcs with `prime` (a sequence of input states, then one edge) reach a held state before
  the measured edge; `constraints` give setup/hold by bisection inside one ngspice run per table point
  (`forge/charact.py: constraint_deck`), passing when the held output ends on the passing side of VDD / 2 (flip-flops: after the states named in `after`).
- Characterisation (`forge/charact.py`, checked against the kit's own cells in
  [docs/charact-accuracy.md](docs/charact-accuracy.md)): one ngspice process per arc holds every slew
  and load of its table; input edges are S-shaped (tanh) with the index's 20-80 % time; each point must
  cross 20 % and 80 %, end within 10 % of its rail and still (less than 0.5 % of the swing over the
  window's last fifth), and (rising) draw at least C V^2 from the supply less the charge the input edge
  itself delivered, else it is re-run in a window twice as long, up to four times, and then the run stops naming the arc,
  slew, load and corner. Pin capacitance is measured over the 20-80 % band with the outputs held
  (`rise_capacitance`, `fall_capacitance`), in one process with the leakage states. A clock arc or an
  arc reached through a sequence of input states (`prime`) has its one output edge; flip-flops carry an
  `ff` group and `preset`/`clear` arcs. `scripts/bench_charact.py` times an earlier commit's
  characteriser against today's on the same netlist (wall and CPU seconds);
  `scripts/charact_step_error.py` compares an arc's points with a 1 ps-step run;
  `python -m forge.kitchar --cap-slews ...` measures the kit cells' pin capacitance with other edges.
- The kit's `pdn.tcl` core stripes put Metal2 via pads 0.18 um from a slice's full-height Metal2
  pins (M2.b); the block flow uses Metal1 follow-pins and the ring only (`forge/block.py`).
