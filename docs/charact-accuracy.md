# The characteriser against the kit's own tables

`forge/charact.py` writes every Liberty file of the library. To trust it, the landing check
(`tests/test_charact.py`) runs it on three kit cells, from the kit's own transistor netlist
(`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`, read at run time, never
copied), with the same code and settings as our cells, and compares every table point with the kit's
Liberty at typ (1.20 V, 25 C), slow (1.08 V, 125 C) and fast (1.32 V, -40 C):
`sg13g2_inv_1`, `sg13g2_nand2_1` and the latch `sg13g2_dlhq_1` (enable-to-Q and D-to-Q arcs,
setup and hold by the same bisection as lab 3's latches). Regenerate the measured part with
`.venv/bin/python -m forge.kitchar --out docs/charact-accuracy.md`.

Bars (data/spec.yaml `characteriser`): median delay and transition error within 5 %, every point
within 15 %, pin capacitance within 10 %. A figure beyond its bar is listed in `docs/unmet.md` with
its value; the test fails when such a figure is missing from that list, or listed while it now meets
its bar.

## What changed, and what it bought

| change | effect on the kit cells |
|---|---|
| S-shaped (tanh) input edges instead of linear ramps, same 20-80 % time | worst delay and transition points from -12 % / -19 % to -7 % / -8 % (inv_1); the linear ramp reaches the rail early, which drives the output harder in the last 20 % of the edge |
| pin capacitance over the 20-80 % band of the input with the outputs held (1 nF), rise and fall apart | inv_1 A 2.76 fF against the kit's 2.92 / 2.82 fF (rise / fall); the old deck integrated the full swing with the output switching: 3.75 fF (+31 %) |
| each point checked (crossed 20 % and 80 %, ended within 10 % of the rail and still, a rising output got at least C V^2) and re-run in a doubled window | no table point from an unsettled window; nand2_1 at 0.3 pF, slow needed no manual `settle_ns` |
| 50 ps step, 200 ps largest step, `trtol=1 reltol=1e-4` instead of a 5 ps largest step | `fs_tspc_nff` within 1.5 % of a 1 ps step; the kit cells' errors moved by less than 0.5 % (our cells: see "Numerical error" below) |
| parallel transistors of an extracted netlist as one instance with `m=N` (`signoff.canonical_spice`) | `fs_clkbuf_pair` (66 -> 30 instances): its arcs 2.0 times faster, worst transition against a 1 ps step 5.6 % -> 1.7 %; the kit cells are transistor netlists and do not change |

## Numerical error of our own cells' tables

`scripts/charact_step_error.py` runs 12 points of one arc (slews 18.6 ps to 2.5 ns, loads 1 to 300 fF)
with the bench's settings and with a 1 ps step, side by side (worst error against the 1 ps run, typ):

| arc | delay | transition | energy | with `chgtol=1e-15` added: transition |
|---|---|---|---|---|
| `fs_c2mos_n` D -> Y | 0.46 % | 4.94 % (0.64 ns, 1 fF) | 1.08 % | 1.07 % |
| `fs_clkbuf_pair` CLK -> CLKB | 0.16 % | 1.74 % | 0.29 % | 0.74 % |
| `fs_bit3` CLK -> B (primed) | 0.29 % | 1.60 % | 1.02 % | 0.71 % |

The largest errors are transitions of a few tens of picoseconds at 1 fF: ngspice's truncation control
works on charge with a 10 fC floor (`chgtol`), above a 1 fF node's whole charge, so the step on such an
edge is set by the edge's breakpoints alone. A 1e-15 floor cuts those errors three to five times for
10 to 20 % more CPU time per arc; it is not taken: the landing check's 2-core budget
(data/spec.yaml `landing`, 1.5 minutes per cell) has no room for it (1.48 and 1.78 minutes in two
runs of the same code).

## Causes of what is still beyond a bar

- **Median delay -3 to -4 % at every corner, pin capacitance 5-10 % low on inv_1 and nand2_1 A.**
  Our run uses the kit's transistor netlist, without wiring capacitance. The same cells extracted from
  the kit's GDS by klayout-pex (`python -m forge.kitchar --extracted`) give pin capacitances 3 % to
  18 % *above* the kit's, and delays within 0.5 % of the transistor-netlist run: the kit's tables
  come from a netlist between the two (some parasitics), which neither of ours reproduces.
- **nand2_1 fast, A -> Y `cell_rise` at 2.5 ns input slew and 1 fF (-20 %).** The delay there is a few
  picoseconds under a 2.5 ns edge: the output crosses 50 % while the input is still far from its
  50 % point, so the figure depends on the exact shape of the input edge's foot, which the kit does
  not state. Every other point of that table is within 8 %.
- **dlhq_1 pin capacitance (GATE fall 1.69 fF in the kit's typ table, range 1.69-2.72 fF).** The kit
  states one value per pin over a range of input states; ours is measured in one state (the `when`
  of the pin's first arc). The kit's GATE value changes by 60 % across its own range. The latch's
  figure also depends on the measuring edge, unlike the gates' (`python -m forge.kitchar --cap-slews
  0.0186 0.0966 0.3294 --corners typ`): D and GATE each drive an inverter inside the latch whose
  output swings within a slower edge, and its Miller charge falls inside the band.

  | pin (typ, rise / fall fF) | edge 18.6 ps | edge 96.6 ps (ours) | edge 329 ps | kit |
  |---|---|---|---|---|
  | inv_1 A | 2.74 / 2.79 | 2.76 / 2.76 | 2.76 / 2.76 | 2.92 / 2.82 |
  | nand2_1 B | 2.89 / 3.03 | 3.31 / 3.06 | 3.32 / 3.09 | 3.10 / 2.86 |
  | dlhq_1 D | 2.09 / 2.08 | 2.62 / 2.54 | 3.31 / 3.26 | 2.31 / 2.25 |
  | dlhq_1 GATE | 2.40 / 2.36 | 2.97 / 2.74 | 3.76 / 3.46 | 2.58 / 1.69 |

  The kit's D and GATE-rise values lie between our 18.6 ps and 96.6 ps figures; no edge, band
  (10-90 %, 30-70 %, full swing; one-off decks) or input state of ours gives GATE fall near 1.69 fF
  (2.36-3.84 fF), so the kit's measurement of that pin is not one we can name. The edge was not
  changed to suit the latch: the gates' figures barely move with it.
- **Pin capacitance of a cell with a loop (latches, flip-flops, bit slices) is measured in the state
  the operating point gives** (the outputs are held by 1 nF, so a sequence of input states cannot set
  the loop first). That state can change with the netlist's details: merging parallel transistors
  moved `fs_bit5`'s CLK capacitance at typ from 13.70 to 14.87 fF (rise) and `fs_toggle`'s leakage in
  one input state from 591 pW to 127 uA at fast (a state where preset and clear fight). Not yet measured
  in a defined state.
- **Leakage of the counter's flip-flops (not a kit-cell bar; listed in docs/unmet.md).** Each input
  state's leakage is ngspice's DC operating point. In a cell with dynamic nodes or a ratioed loop that
  point can be a fight (preset or clear against the loop) or a node at its leakage balance driving an
  inverter half on: `fs_toggle` and the bit slices average 47-59 uW at typ, five orders above
  `sg13g2_dfrbp_1` (567 pW). The state a legal input sequence reaches, held for a clock period, is what
  a library should state; the statics do not yet do that.
- **Setup and hold (listed, no bar).** Ours pass when the held output ends at the new (setup) or old
  (hold) level; the kit's setup for D rising at a slow clock edge is larger than ours (102 ps against
  37 ps at typ, 1.263 / 0.0186 ns), as a clock-to-Q push-out criterion would give. Hold agrees within
  10 ps everywhere.

<!-- measured by python -m forge.kitchar --out: begin -->
| cell | corner | median delay | median transition | worst delay | worst transition | worst pin cap | bars met |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | typ | -3.9 % | -1.3 % | -6.6 % | -8.0 % | 5.6 % | yes |
| sg13g2_inv_1 | slow | -3.1 % | -0.5 % | -7.3 % | -7.5 % | 6.6 % | yes |
| sg13g2_inv_1 | fast | -4.4 % | -3.4 % | -6.7 % | -7.7 % | 4.6 % | yes |
| sg13g2_nand2_1 | typ | -2.0 % | -0.1 % | +6.0 % | +10.9 % | 9.5 % | yes |
| sg13g2_nand2_1 | slow | -0.8 % | +0.1 % | +6.3 % | +10.9 % | 10.4 % | NO |
| sg13g2_nand2_1 | fast | -3.0 % | -1.4 % | -20.8 % | -6.5 % | 8.7 % | NO |
| sg13g2_dlhq_1 | typ | -3.4 % | -0.3 % | -6.8 % | -7.5 % | 62.6 % | NO |
| sg13g2_dlhq_1 | slow | -3.2 % | -0.2 % | -6.9 % | -5.2 % | 53.4 % | NO |
| sg13g2_dlhq_1 | fast | -3.7 % | -0.4 % | -7.2 % | -7.0 % | 77.3 % | NO |

Pin capacitance, ours / kit's (fF, rise and fall):

- sg13g2_inv_1 typ: A 2.76/2.92 rise, 2.76/2.82 fall
- sg13g2_inv_1 slow: A 2.58/2.76 rise, 2.58/2.65 fall
- sg13g2_inv_1 fast: A 2.96/3.10 rise, 2.96/3.01 fall
- sg13g2_nand2_1 typ: A 2.65/2.93 rise, 2.65/2.84 fall; B 3.31/3.10 rise, 3.06/2.86 fall
- sg13g2_nand2_1 slow: A 2.49/2.77 rise, 2.48/2.67 fall; B 3.05/2.88 rise, 2.83/2.69 fall
- sg13g2_nand2_1 fast: A 2.82/3.09 rise, 2.82/3.06 fall; B 3.55/3.34 rise, 3.31/3.05 fall
- sg13g2_dlhq_1 typ: D 2.62/2.31 rise, 2.54/2.25 fall; GATE 2.97/2.58 rise, 2.74/1.69 fall
- sg13g2_dlhq_1 slow: D 2.20/2.17 rise, 2.15/2.10 fall; GATE 2.52/2.42 rise, 2.38/1.55 fall
- sg13g2_dlhq_1 fast: D 3.12/2.49 rise, 3.05/2.45 fall; GATE 3.57/2.79 rise, 3.26/1.84 fall

Worst point per table (error, slew ns, load pF):

- sg13g2_inv_1 typ: A->Y cell_fall -6.6 % at 0.0966/0.001; A->Y cell_rise -5.9 % at 2.5074/0.0648; A->Y fall_transition -8.0 % at 2.5074/0.039; A->Y rise_transition -7.9 % at 1.263/0.0234
- sg13g2_inv_1 slow: A->Y cell_fall -7.3 % at 0.3294/0.001; A->Y cell_rise -6.8 % at 0.3294/0.001; A->Y fall_transition -7.5 % at 1.263/0.0234; A->Y rise_transition -6.3 % at 0.6408/0.001
- sg13g2_inv_1 fast: A->Y cell_fall -6.7 % at 0.174/0.001; A->Y cell_rise -5.4 % at 2.5074/0.108; A->Y fall_transition -7.7 % at 0.174/0.001; A->Y rise_transition -6.9 % at 2.5074/0.0648
- sg13g2_nand2_1 typ: A->Y cell_fall -5.3 % at 2.5074/0.18; A->Y cell_rise +6.0 % at 2.5074/0.001; A->Y fall_transition +7.0 % at 0.0186/0.001; A->Y rise_transition +10.4 % at 0.0186/0.001; B->Y cell_fall +5.3 % at 2.5074/0.001; B->Y cell_rise +6.0 % at 2.5074/0.001; B->Y fall_transition +7.9 % at 0.0186/0.001; B->Y rise_transition +10.9 % at 0.0186/0.001
- sg13g2_nand2_1 slow: A->Y cell_fall -4.9 % at 2.5074/0.108; A->Y cell_rise +5.2 % at 0.0186/0.001; A->Y fall_transition +9.9 % at 0.0186/0.001; A->Y rise_transition +10.7 % at 0.0186/0.001; B->Y cell_fall +5.7 % at 0.0186/0.001; B->Y cell_rise +6.3 % at 0.0186/0.001; B->Y fall_transition +10.9 % at 0.0186/0.001; B->Y rise_transition +10.7 % at 0.0186/0.001
- sg13g2_nand2_1 fast: A->Y cell_fall -5.2 % at 0.3294/0.039; A->Y cell_rise -20.8 % at 2.5074/0.001; A->Y fall_transition -6.0 % at 1.263/0.039; A->Y rise_transition -6.5 % at 2.5074/0.0648; B->Y cell_fall -4.4 % at 2.5074/0.3; B->Y cell_rise +6.3 % at 2.5074/0.001; B->Y fall_transition -5.8 % at 1.263/0.039; B->Y rise_transition -6.5 % at 2.5074/0.0648
- sg13g2_dlhq_1 typ: D->Q cell_fall -6.8 % at 1.263/0.001; D->Q cell_rise -6.0 % at 0.174/0.001; D->Q fall_transition -7.5 % at 0.0966/0.001; D->Q rise_transition -3.8 % at 0.3294/0.001; GATE->Q cell_fall -6.7 % at 0.0966/0.001; GATE->Q cell_rise -4.3 % at 0.174/0.001; GATE->Q fall_transition -4.7 % at 0.0966/0.001; GATE->Q rise_transition +3.2 % at 0.3294/0.001
- sg13g2_dlhq_1 slow: D->Q cell_fall -6.9 % at 0.6408/0.001; D->Q cell_rise -5.9 % at 0.3294/0.001; D->Q fall_transition -5.2 % at 0.0966/0.001; D->Q rise_transition -3.0 % at 0.0966/0.001; GATE->Q cell_fall -6.7 % at 0.3294/0.001; GATE->Q cell_rise -4.7 % at 0.3294/0.001; GATE->Q fall_transition -3.6 % at 0.0966/0.001; GATE->Q rise_transition -2.9 % at 0.0966/0.001
- sg13g2_dlhq_1 fast: D->Q cell_fall -7.2 % at 0.0966/0.001; D->Q cell_rise -6.8 % at 0.174/0.001; D->Q fall_transition -7.0 % at 1.263/0.001; D->Q rise_transition -3.2 % at 0.0966/0.001; GATE->Q cell_fall -7.2 % at 0.174/0.001; GATE->Q cell_rise -5.4 % at 0.174/0.001; GATE->Q fall_transition -4.3 % at 0.0966/0.001; GATE->Q rise_transition -1.7 % at 2.5074/0.001

Setup and hold, ours / kit's (ps; clock slew / data slew ns):

- sg13g2_dlhq_1 typ setup_falling D rise at 0.0186/0.0186: 89.9 / 102.7
- sg13g2_dlhq_1 typ setup_falling D rise at 0.0186/0.51636: 204.1 / 214.4
- sg13g2_dlhq_1 typ setup_falling D rise at 0.0186/1.263: 283.2 / 291.6
- sg13g2_dlhq_1 typ setup_falling D rise at 0.51636/0.0186: 58.1 / 87.6
- sg13g2_dlhq_1 typ setup_falling D rise at 0.51636/0.51636: 168.5 / 191.0
- sg13g2_dlhq_1 typ setup_falling D rise at 0.51636/1.263: 241.5 / 260.6
- sg13g2_dlhq_1 typ setup_falling D rise at 1.263/0.0186: 38.4 / 101.9
- sg13g2_dlhq_1 typ setup_falling D rise at 1.263/0.51636: 149.9 / 193.1
- sg13g2_dlhq_1 typ setup_falling D rise at 1.263/1.263: 223.0 / 256.3
- sg13g2_dlhq_1 typ setup_falling D fall at 0.0186/0.0186: 34.2 / 46.5
- sg13g2_dlhq_1 typ setup_falling D fall at 0.0186/0.51636: 142.8 / 154.5
- sg13g2_dlhq_1 typ setup_falling D fall at 0.0186/1.263: 206.8 / 219.6
- sg13g2_dlhq_1 typ setup_falling D fall at 0.51636/0.0186: -80.3 / -72.1
- sg13g2_dlhq_1 typ setup_falling D fall at 0.51636/0.51636: 22.6 / 33.1
- sg13g2_dlhq_1 typ setup_falling D fall at 0.51636/1.263: 82.3 / 92.8
- sg13g2_dlhq_1 typ setup_falling D fall at 1.263/0.0186: -151.6 / -139.9
- sg13g2_dlhq_1 typ setup_falling D fall at 1.263/0.51636: -51.2 / -40.3
- sg13g2_dlhq_1 typ setup_falling D fall at 1.263/1.263: 5.2 / 16.2
- sg13g2_dlhq_1 typ hold_falling D rise at 0.0186/0.0186: -89.8 / -95.4
- sg13g2_dlhq_1 typ hold_falling D rise at 0.0186/0.51636: -203.9 / -209.4
- sg13g2_dlhq_1 typ hold_falling D rise at 0.0186/1.263: -283.0 / -286.5
- sg13g2_dlhq_1 typ hold_falling D rise at 0.51636/0.0186: -58.0 / -62.6
- sg13g2_dlhq_1 typ hold_falling D rise at 0.51636/0.51636: -168.3 / -173.2
- sg13g2_dlhq_1 typ hold_falling D rise at 0.51636/1.263: -241.2 / -244.9
- sg13g2_dlhq_1 typ hold_falling D rise at 1.263/0.0186: -38.2 / -42.7
- sg13g2_dlhq_1 typ hold_falling D rise at 1.263/0.51636: -149.6 / -153.8
- sg13g2_dlhq_1 typ hold_falling D rise at 1.263/1.263: -222.7 / -226.7
- sg13g2_dlhq_1 typ hold_falling D fall at 0.0186/0.0186: -34.1 / -36.7
- sg13g2_dlhq_1 typ hold_falling D fall at 0.0186/0.51636: -142.6 / -147.0
- sg13g2_dlhq_1 typ hold_falling D fall at 0.0186/1.263: -206.6 / -211.9
- sg13g2_dlhq_1 typ hold_falling D fall at 0.51636/0.0186: 80.4 / 79.6
- sg13g2_dlhq_1 typ hold_falling D fall at 0.51636/0.51636: -22.4 / -25.5
- sg13g2_dlhq_1 typ hold_falling D fall at 0.51636/1.263: -82.0 / -84.9
- sg13g2_dlhq_1 typ hold_falling D fall at 1.263/0.0186: 151.8 / 150.2
- sg13g2_dlhq_1 typ hold_falling D fall at 1.263/0.51636: 51.5 / 48.2
- sg13g2_dlhq_1 typ hold_falling D fall at 1.263/1.263: -4.9 / -8.1
- sg13g2_dlhq_1 slow setup_falling D rise at 0.0186/0.0186: 144.2 / 158.9
- sg13g2_dlhq_1 slow setup_falling D rise at 0.0186/0.51636: 297.6 / 316.7
- sg13g2_dlhq_1 slow setup_falling D rise at 0.0186/1.263: 413.0 / 427.9
- sg13g2_dlhq_1 slow setup_falling D rise at 0.51636/0.0186: 96.8 / 130.0
- sg13g2_dlhq_1 slow setup_falling D rise at 0.51636/0.51636: 246.2 / 280.1
- sg13g2_dlhq_1 slow setup_falling D rise at 0.51636/1.263: 356.2 / 386.5
- sg13g2_dlhq_1 slow setup_falling D rise at 1.263/0.0186: 70.1 / 145.6
- sg13g2_dlhq_1 slow setup_falling D rise at 1.263/0.51636: 221.6 / 290.1
- sg13g2_dlhq_1 slow setup_falling D rise at 1.263/1.263: 330.7 / 391.3
- sg13g2_dlhq_1 slow setup_falling D fall at 0.0186/0.0186: 55.7 / 75.8
- sg13g2_dlhq_1 slow setup_falling D fall at 0.0186/0.51636: 204.1 / 224.4
- sg13g2_dlhq_1 slow setup_falling D fall at 0.0186/1.263: 303.4 / 327.6
- sg13g2_dlhq_1 slow setup_falling D fall at 0.51636/0.0186: -95.5 / -82.1
- sg13g2_dlhq_1 slow setup_falling D fall at 0.51636/0.51636: 47.6 / 63.7
- sg13g2_dlhq_1 slow setup_falling D fall at 0.51636/1.263: 143.4 / 160.9
- sg13g2_dlhq_1 slow setup_falling D fall at 1.263/0.0186: -199.5 / -186.2
- sg13g2_dlhq_1 slow setup_falling D fall at 1.263/0.51636: -58.9 / -45.5
- sg13g2_dlhq_1 slow setup_falling D fall at 1.263/1.263: 32.1 / 51.3
- sg13g2_dlhq_1 slow hold_falling D rise at 0.0186/0.0186: -144.1 / -146.7
- sg13g2_dlhq_1 slow hold_falling D rise at 0.0186/0.51636: -297.5 / -304.2
- sg13g2_dlhq_1 slow hold_falling D rise at 0.0186/1.263: -412.8 / -417.6
- sg13g2_dlhq_1 slow hold_falling D rise at 0.51636/0.0186: -96.6 / -100.1
- sg13g2_dlhq_1 slow hold_falling D rise at 0.51636/0.51636: -246.0 / -252.1
- sg13g2_dlhq_1 slow hold_falling D rise at 0.51636/1.263: -356.0 / -360.2
- sg13g2_dlhq_1 slow hold_falling D rise at 1.263/0.0186: -69.9 / -71.0
- sg13g2_dlhq_1 slow hold_falling D rise at 1.263/0.51636: -221.3 / -224.6
- sg13g2_dlhq_1 slow hold_falling D rise at 1.263/1.263: -330.4 / -331.9
- sg13g2_dlhq_1 slow hold_falling D fall at 0.0186/0.0186: -55.6 / -61.1
- sg13g2_dlhq_1 slow hold_falling D fall at 0.0186/0.51636: -203.9 / -211.9
- sg13g2_dlhq_1 slow hold_falling D fall at 0.0186/1.263: -303.1 / -314.8
- sg13g2_dlhq_1 slow hold_falling D fall at 0.51636/0.0186: 95.6 / 94.6
- sg13g2_dlhq_1 slow hold_falling D fall at 0.51636/0.51636: -47.4 / -50.9
- sg13g2_dlhq_1 slow hold_falling D fall at 0.51636/1.263: -143.1 / -150.4
- sg13g2_dlhq_1 slow hold_falling D fall at 1.263/0.0186: 199.7 / 199.0
- sg13g2_dlhq_1 slow hold_falling D fall at 1.263/0.51636: 59.1 / 58.7
- sg13g2_dlhq_1 slow hold_falling D fall at 1.263/1.263: -31.7 / -37.8
- sg13g2_dlhq_1 fast setup_falling D rise at 0.0186/0.0186: 59.9 / 68.5
- sg13g2_dlhq_1 fast setup_falling D rise at 0.0186/0.51636: 142.0 / 152.0
- sg13g2_dlhq_1 fast setup_falling D rise at 0.0186/1.263: 197.3 / 201.6
- sg13g2_dlhq_1 fast setup_falling D rise at 0.51636/0.0186: 39.4 / 62.6
- sg13g2_dlhq_1 fast setup_falling D rise at 0.51636/0.51636: 117.2 / 135.0
- sg13g2_dlhq_1 fast setup_falling D rise at 0.51636/1.263: 167.6 / 179.3
- sg13g2_dlhq_1 fast setup_falling D rise at 1.263/0.0186: 24.2 / 78.7
- sg13g2_dlhq_1 fast setup_falling D rise at 1.263/0.51636: 102.5 / 140.6
- sg13g2_dlhq_1 fast setup_falling D rise at 1.263/1.263: 152.6 / 175.4
- sg13g2_dlhq_1 fast setup_falling D fall at 0.0186/0.0186: 26.9 / 31.8
- sg13g2_dlhq_1 fast setup_falling D fall at 0.0186/0.51636: 100.4 / 104.6
- sg13g2_dlhq_1 fast setup_falling D fall at 0.0186/1.263: 139.1 / 142.4
- sg13g2_dlhq_1 fast setup_falling D fall at 0.51636/0.0186: -57.8 / -52.2
- sg13g2_dlhq_1 fast setup_falling D fall at 0.51636/0.51636: 9.8 / 15.3
- sg13g2_dlhq_1 fast setup_falling D fall at 0.51636/1.263: 44.4 / 48.2
- sg13g2_dlhq_1 fast setup_falling D fall at 1.263/0.0186: -109.0 / -98.7
- sg13g2_dlhq_1 fast setup_falling D fall at 1.263/0.51636: -43.6 / -35.1
- sg13g2_dlhq_1 fast setup_falling D fall at 1.263/1.263: -11.5 / -2.7
- sg13g2_dlhq_1 fast hold_falling D rise at 0.0186/0.0186: -59.8 / -63.6
- sg13g2_dlhq_1 fast hold_falling D rise at 0.0186/0.51636: -141.9 / -147.0
- sg13g2_dlhq_1 fast hold_falling D rise at 0.0186/1.263: -197.1 / -196.5
- sg13g2_dlhq_1 fast hold_falling D rise at 0.51636/0.0186: -39.3 / -42.7
- sg13g2_dlhq_1 fast hold_falling D rise at 0.51636/0.51636: -117.0 / -122.2
- sg13g2_dlhq_1 fast hold_falling D rise at 0.51636/1.263: -167.4 / -168.8
- sg13g2_dlhq_1 fast hold_falling D rise at 1.263/0.0186: -24.0 / -27.3
- sg13g2_dlhq_1 fast hold_falling D rise at 1.263/0.51636: -102.2 / -109.2
- sg13g2_dlhq_1 fast hold_falling D rise at 1.263/1.263: -152.3 / -153.8
- sg13g2_dlhq_1 fast hold_falling D fall at 0.0186/0.0186: -26.8 / -26.9
- sg13g2_dlhq_1 fast hold_falling D fall at 0.0186/0.51636: -100.3 / -99.6
- sg13g2_dlhq_1 fast hold_falling D fall at 0.0186/1.263: -138.9 / -134.7
- sg13g2_dlhq_1 fast hold_falling D fall at 0.51636/0.0186: 58.0 / 57.2
- sg13g2_dlhq_1 fast hold_falling D fall at 0.51636/0.51636: -9.6 / -10.2
- sg13g2_dlhq_1 fast hold_falling D fall at 0.51636/1.263: -44.2 / -42.9
- sg13g2_dlhq_1 fast hold_falling D fall at 1.263/0.0186: 109.2 / 103.9
- sg13g2_dlhq_1 fast hold_falling D fall at 1.263/0.51636: 43.9 / 40.3
- sg13g2_dlhq_1 fast hold_falling D fall at 1.263/1.263: 11.8 / 10.8
<!-- end of measured part -->
