# forge-slices

Graded full-custom layout labs for the IHP SG13G2 130 nm open kit. Each lab gives students a
schematic and a slice outline; we deliver a reference cell drawn by our own generator and a
`checker.py` that grades a student's GDS with no person in the loop: kit DRC, kit LVS against a
hand-written netlist, extraction with klayout-pex and ngspice at the typical and slow corners
against the lab's Verilog model, and a grade with the reason for every mark.

The labs build a bit-sliced TSPC pulse counter (the circuit description is the pulse-counter
thesis in `../shared/seeds/`), re-sized for SG13G2 and programmed from a 3.3 V domain.

## Two commands

```
make setup     # install everything on a fresh machine (idempotent; a second run takes seconds)
make           # build every lab's reference, grade it with its own checker, regenerate LEF,
               # Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C) and datasheet; print one table
make test      # the landing check (pytest); .ci/run runs `make setup && make test`
```

Grade a student's layout: `make grade LAB=lab01 GDS=path/to/student.gds`, or
`python labs/lab01_clock_buffers/checker.py student.gds [--json]` with the venv's Python
(`.venv/bin/python`). The last line printed is `grade: N/100`; `--json` prints
`{"grade": N, "max": 100, "stages": [...], "reasons": [...]}`. Bad input (not a GDS, empty,
zero or several top cells, a wrongly named top cell, huge files, odd names) gets 0 and a reason.
The checker works in its own temporary folder (`--keep DIR` keeps the run for inspection).

## What `make setup` installs

- Debian packages only for tools missing from the machine image (ngspice, iverilog).
  KLayout 0.30, Magic, OpenROAD/OpenSTA, the ihp-sg13g2 kit under `$PDK_ROOT` and the tools'
  Python (`$PYTHON_EXE`, runs the kit's `run_drc.py`/`run_lvs.py`) come with the machine.
- A Python 3.12 venv in `.venv` made with uv: `gdsfactory~=9.51.0 'gplugins[sax]~=2.1.0'
  pdk-schema scikit-rf pyyaml pytest`, then `ihp-gdsfactory==2.0.1 --no-deps` and `klayout-pex`.
  Our generators use gdsfactory with our own layer map (`forge/tech.py`, the kit's layer names;
  a test checks it against ihp-gdsfactory's `LayerMapIHP`), so the ~30 s `import ihp` is never paid.

## Layout of the repository

| where | what |
|---|---|
| `data/slice.yaml` | the slice frame and the counter-column Metal2 track plan (see `docs/slice.md`) |
| `forge/` | shared package: `tech` layer map and kit paths, `layout` frame and CMOS stages, `hvlayout` thick-oxide stages, `dynamic` the TSPC stages and blocks of labs 2-3, `signoff` kit DRC/LVS and klayout-pex runners, `sim` ngspice benches, `model` Icarus runs of the Verilog models, `charact` NLDM characterisation and Liberty writer, `lef`, `sta` (OpenSTA/OpenROAD read checks), `datasheet`, `picture`, `kitref` (kit cells under the same bench), `grading` the checker framework, `damage` damaged copies for the tests, `build` the main job |
| `labs/labNN_<name>/` (or `labs/labNN_<name>/<cell>/` for a lab with several cells) | one lab: `cell.yaml` (outline, pins, sizing, arcs), hand netlist `.cdl`, `generator.py`, Verilog model `.v`, `tests/cases/stimulus.txt`, `checker.py`, LEF, Liberty per corner, `reference.yaml` (the reference's measured energy), `datasheet.md` |
| `tests/` | the landing check |
| `build/` | everything built (GDS, runs, pictures); never committed |

## Labs

| lab | cell | status |
|---|---|---|
| 1 clock buffer pair | `fs_clkbuf_pair`: CLKB = CLK & B7 (NAND2 + 5 inverters), CLKSTA = CLK (4 inverters) | complete |
| 2 C2MOS stages (one folder per cell) | `fs_c2mos_n` (SN: CLK high evaluates, Y = D; CLK low precharges on D low, else holds), `fs_c2mos_p` (SP: CLK low evaluates; CLK high discharges on D high, else holds); each a stacked stage (`Row.stack2`) and an output inverter | complete |
| 3 precharge stages and blocks | `fs_pre_n` (PN: CLK low precharges, CLK high evaluates D) and `fs_pre_p` (PP: CLK high pre-discharges, CLK low evaluates D), each with an output inverter (Liberty: the CLK -> Y arc and the one-edge D -> Y evaluation arc); `fs_pblock` (PP then SP: a latch transparent while CLK is low) and `fs_nblock` (PN then SN: transparent while CLK is high), stage 1 in the lower row, stage 2 in the upper, the pre-node on a Metal2 jumper at x 4.80 um; Liberty `latch` group, opening-edge and transparent D -> Y arcs, 3x3 setup/hold tables | complete |
| 8 3.3-to-1.2 V input shifter | `fs_ls_down2`: Y0 = A0, Y1 = A1; per bit a thick-oxide inverter (sg13_hv_nmos/sg13_hv_pmos, L 0.45) on VDD, then a 1.2 V inverter | complete |
| 10 clamp-low isolation cell | `fs_iso_clamp0`: Q = D & !ISO (inverter, NAND2, inverter) | complete |
| 10b shifter with enable | `fs_ls_down_en`: Y = A & !ISO, A from the 3.3 V domain (thick-oxide inverter, NOR2, two inverters) | complete |
| 9 1.2-to-3.3 V up-shifter | `fs_ls_up`: Y = A; 1.2 V inverter, cross-coupled HV latch (4 x 0.64 um HV NMOS per side, 0.30 um HV PMOS), HV output inverter on VDDH; VDDH only on a Metal3 strap, HV NWell 1.8 um from the 1.2 V NWell | complete; in the block its VDDH strap joins Metal3 VDDH stripes and a third core ring |
| 4 TSPC flip-flops (one folder per cell) | `fs_tspc_nff` (PN, SN, full latch FL(P): QN = !D at the falling CLK edge), `fs_tspc_pff` (PP, SP, FL(N): QN = !D at the rising edge), 7.68 um slices from `forge/dynamic.py: flip_flop`; the thesis's delay element, six P-flip-flops stacked on the DLA/DLB/DLC tracks (`delay_element.py`); one bench against the kit's `sg13g2_dfrbp_1` (`compare_dfrbp.py`, [docs/tspc-vs-dfrbp.md](docs/tspc-vs-dfrbp.md)) | layout, LEF, models graded 100; Liberty waits for the characteriser rewrite |
| 5-7, 11, optional E-TSPC | see the open issues | planned |

## The landing check (`make test`, run by `.ci/run` on every landing)

- every reference rebuilt from source in one Python process; each earns 100 from its own checker;
- kit `run_drc.py --no_density` per cell and on an abutment array (side by side, mirrored, stacked);
- kit LVS against the hand netlist; klayout-pex extraction; ngspice at typ and slow equals the
  Verilog model (Icarus) on the lab's stimulus;
- committed LEF equals the regenerated one exactly; committed Liberty equals a fresh
  characterisation token for token, simulated numbers within 1 % (or 0.1 ps / fF / fJ);
  one arc per cell re-simulated within 10 % of its table at typ and slow; OpenSTA reads the
  Liberty, OpenROAD the LEF;
- a KLayout XOR of Activ, GatPoly and Metal1 against every kit standard cell and the IO level
  shifters (origin- and bbox-aligned, mirrored, and as a sub-block of a slice) finds no twin;
- OpenROAD places and routes a block of every slice beside abutting kit cells (double-height
  `DoubleSite` rows), VDDH included (Metal3 stripes over the up shifters' straps, Metal4 to a
  third core ring), and the merged GDS passes the kit DRC and LVS;
- damaged copies, each caught by its check (`build/damage-matrix.txt` lists which): one grid
  step too wide (outline), a spacing cut (DRC), a gate's only contact removed (LVS), two inputs
  swapped and an inner node cut (LVS and simulation), a LEF pin moved off its shape (LEF check), a
  Liberty delay halved (arc re-simulation); bad inputs to the checker get 0 and a reason.

Stage times are printed at the end of `.ci/run` and kept in `docs/ci-times.md`.

## Known issues

- Slices carry full-height Metal2 pins, so in a placed block two different slices must not stack
  at unrelated x; the block flow keeps every other double-height row for kit cells.

## Notes

- Kit `run_lvs.py` exits 0 on a mismatch; the outcome is read from its log. DRC runs with
  `--no_density` (density rules are chip-level).
- Energy per transition is reported as a ratio to the reference (`reference.yaml`, written by
  `make`), never as a pass mark.
- Liberty thresholds follow the kit's: delay at 50 %, slews 20-80 %, the kit's 7x7 index.
- ngspice with the kit's OSDI models uses OpenMP threads; several decks side by side then spin
  on shared cores (8 parallel decks ran ten times slower than one). `forge/sim.py` appends
  `set num_threads=1` to its copy of the kit's `.spiceinit` and runs `nproc` decks at once.
- Slices join a column only x-aligned (full-height Metal2 tracks meet by abutment). The block test's
  placer keeps no such alignment, so `forge/block.py` removes every second DoubleSite row: slices sit
  beside kit cells and each other, never on top of one another (the abutment array checks stacking).
- Latches (lab 3 blocks): arcs with `prime` (a sequence of input states, then one edge) reach a held state before
  the measured edge; `constraints` give setup/hold by bisection inside one ngspice run per table point
  (`forge/charact.py: constraint_deck`), passing when the held output ends within 10 % of the rail.
- Dynamic stages (lab 2): a clock arc is characterised as `rising_edge`/`falling_edge` with its one
  output edge (`forge/charact.py: clock_arc_deck`, the other inputs set by `pre` then `when`); the
  datasheet's dynamic section measures how long the held output lasts (slow, 125 C) and gives the
  minimum clock frequency from it, and the energy per clock cycle.
- The kit's `pdn.tcl` core stripes put Metal2 via pads 0.18 um from a slice's full-height Metal2
  pins (M2.b); the block flow uses Metal1 follow-pins and the ring only (`forge/block.py`).
