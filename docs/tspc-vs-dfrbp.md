# What a dynamic flip-flop buys: lab 4's TSPC flip-flops against sg13g2_dfrbp_1

The pulse-counter thesis builds its static-to-dynamic delay chain from single-clock TSPC flip-flops
(section 3.5.3, figures 3.17-3.19): the N-flip-flop (PN, SN, full latch FL(P); `fs_tspc_nff`, QN = !D
at the falling clock edge) and the P-flip-flop (PP, SP, FL(N); `fs_tspc_pff`, QN = !D at the rising
edge), and chooses the P-flip-flop for clock-phase reasons (section 6.1). This page answers the lab's
question, what such a flip-flop buys over the kit's static `sg13g2_dfrbp_1` in this process, from one
bench that treats the three cells alike.

## The bench

`labs/lab04_tspc_ff/compare_dfrbp.py` (one script, one run, about two minutes on 8 cores):

- all three cells extracted by klayout-pex with the same settings (2.5D, CC; `forge/signoff.run_pex`):
  ours from the references their generators draw, the kit's cell read from the kit's GDS at run time and
  checked against the kit's CDL (nothing of the kit is copied into the repository);
- ngspice with the kit's models at typ (1.20 V, 25 C) and slow (1.08 V, 125 C);
- clock-to-Q into 13.7 fF and into FO4 (four copies of the same extracted cell, their D on the output,
  clocked by the same clock), CLK and D slews 96.6 ps (20-80 %), a 2 ns clock;
- setup and hold by bisection (1 ps): the output must reach the captured level at most 10 % later than
  with D settled, and sit within 10 % of the rail 0.45 periods after the edge. Times are from the
  capturing edge; for the TSPC cells the D edge that the precharge stage cannot take back (N: D falling,
  P: D rising) has to come before the *evaluating* edge, half a period earlier, and is also given
  against that edge;
- maximum toggle frequency: each cell wired as a divide-by-two (its inverted output, QN or Q_N, back to
  D; 1 fF on it), clock edges 1/8 of the period; bisected (1 %) until the output no longer toggles once
  per clock period between full levels (80 % / 20 % of VDD);
- energy per clock cycle at 500 MHz with 1 fF on the output: the cell's supply energy plus the charge
  its CLK and D pins draw while rising times VDD (what their drivers take from their own supply). This
  matters: the TSPC cells put their clocked gates on the CLK pin, the kit cell its clock inverters on
  its own supply;
- leakage: supply power with the clock stopped, mean of the four CLK/D states, averaged over the last
  0.1 us of a 1 us hold (the kit cell reads its DC leakage by then; held TSPC nodes still drift);
- area: our outline, the kit's LEF size.

The kit cell's output is Q (Q_N unloaded, RESET_B high); ours is QN.

## Measured

Ratios are ours over the kit's. The aims (design targets for the reference, never a student's mark):
clock-to-Q at most 0.6 x, energy per cycle at most 0.5 x, toggle frequency at least 2 x.

<!-- table: compare_dfrbp.py --write -->
| figure | corner | `fs_tspc_nff` | `fs_tspc_pff` | `sg13g2_dfrbp_1` | N / kit | P / kit | aim |
|---|---|---|---|---|---|---|---|
| clock-to-Q, output rise, 13.7 fF | typ | 139.6 ps | 176.4 ps | 274.2 ps | 0.51 | 0.64 | <= 0.6 x |
| clock-to-Q, output fall, 13.7 fF | typ | 162.6 ps | 136.1 ps | 256.0 ps | 0.63 | 0.53 | <= 0.6 x |
| clock-to-Q, output rise, FO4 | typ | 113.3 ps | 141.1 ps | 252.9 ps | 0.45 | 0.56 | <= 0.6 x |
| clock-to-Q, output fall, FO4 | typ | 123.8 ps | 121.7 ps | 238.6 ps | 0.52 | 0.51 | <= 0.6 x |
| setup, D rising | typ | 136.1 ps | 903.1 ps (-96.9 ps vs the evaluating edge) | 156.8 ps | - | - |  |
| setup, D falling | typ | 907.0 ps (-93.0 ps vs the evaluating edge) | 132.7 ps | 149.0 ps | - | - |  |
| hold, D high taken | typ | -897.3 ps (102.7 ps vs the evaluating edge) | -104.3 ps | -35.0 ps | - | - |  |
| hold, D low taken | typ | -110.2 ps | -895.3 ps (104.7 ps vs the evaluating edge) | -50.6 ps | - | - |  |
| maximum toggle frequency (divide-by-two) | typ | 5.3 GHz | 5.0 GHz | 2.9 GHz | 1.84 | 1.73 | >= 2.0 x |
| energy per clock cycle, D held low | typ | 9.8 fJ | 30.7 fJ | 29.7 fJ | 0.33 | 1.03 | <= 0.5 x |
| energy per clock cycle, D held high | typ | 26.6 fJ | 9.6 fJ | 30.0 fJ | 0.89 | 0.32 | <= 0.5 x |
| energy per clock cycle, D toggling | typ | 28.9 fJ | 31.6 fJ | 67.3 fJ | 0.43 | 0.47 | <= 0.5 x |
|   of which the CLK pin's charge x VDD (D toggling) | typ | 10.9 fJ | 10.9 fJ | 6.1 fJ | 1.78 | 1.78 |  |
| leakage | typ | 49.2 pW | 84.1 pW | 533.6 pW | 0.09 | 0.16 |  |
| clock-to-Q, output rise, 13.7 fF | slow | 198.9 ps | 257.7 ps | 410.3 ps | 0.48 | 0.63 | <= 0.6 x |
| clock-to-Q, output fall, 13.7 fF | slow | 242.2 ps | 199.5 ps | 389.1 ps | 0.62 | 0.51 | <= 0.6 x |
| clock-to-Q, output rise, FO4 | slow | 159.3 ps | 203.4 ps | 375.9 ps | 0.42 | 0.54 | <= 0.6 x |
| clock-to-Q, output fall, FO4 | slow | 179.4 ps | 176.3 ps | 358.9 ps | 0.50 | 0.49 | <= 0.6 x |
| setup, D rising | slow | 191.1 ps | 874.5 ps (-125.5 ps vs the evaluating edge) | 264.6 ps | - | - |  |
| setup, D falling | slow | 880.1 ps (-119.9 ps vs the evaluating edge) | 184.9 ps | 244.4 ps | - | - |  |
| hold, D high taken | slow | -862.1 ps (137.9 ps vs the evaluating edge) | -135.5 ps | -45.7 ps | - | - |  |
| hold, D low taken | slow | -143.4 ps | -859.2 ps (140.8 ps vs the evaluating edge) | -53.5 ps | - | - |  |
| maximum toggle frequency (divide-by-two) | slow | 3.3 GHz | 3.1 GHz | 1.8 GHz | 1.85 | 1.74 | >= 2.0 x |
| energy per clock cycle, D held low | slow | 7.6 fJ | 24.4 fJ | 23.9 fJ | 0.32 | 1.02 | <= 0.5 x |
| energy per clock cycle, D held high | slow | 21.1 fJ | 7.4 fJ | 24.0 fJ | 0.88 | 0.31 | <= 0.5 x |
| energy per clock cycle, D toggling | slow | 23.2 fJ | 25.2 fJ | 54.1 fJ | 0.43 | 0.47 | <= 0.5 x |
|   of which the CLK pin's charge x VDD (D toggling) | slow | 8.6 fJ | 8.5 fJ | 4.7 fJ | 1.82 | 1.79 |  |
| leakage | slow | 460.2 pW | 742.5 pW | 2615.2 pW | 0.18 | 0.28 |  |
| area | - | 58.06 um2 | 58.06 um2 | 52.62 um2 | 1.10 | 1.10 | |
<!-- end of table -->

## Reading the table

- **Clock-to-Q.** One edge of each TSPC cell is a single stage from the clock (N: QN rises through the
  full latch's PMOS gated by CLK; P: QN falls through its NMOS gated by CLK): 0.42-0.53 x the kit's.
  The other edge waits for the pre-node first (N: pno precharges, then the NMOS pair pulls QN down; P:
  ppo discharges, then the PMOS pair pulls QN up) and drives 13.7 fF through two stacked single-finger
  devices: 0.62-0.64 x, just over the 0.6 x aim (into FO4 it is 0.49-0.56 x). A second finger in the
  full latch would take it below; it is not drawn, because the latch's clock half is reached by a poly
  bar from the precharge stage's CLK finger, which a second finger in the way would cut (see
  `forge/dynamic.py: flip_flop`). Listed in `docs/unmet.md`.
- **Toggle frequency.** 1.73-1.85 x the kit's (5.3 / 5.0 GHz against 2.9 GHz at typ), short of 2 x.
  Widening devices did not help: in the divide-by-two each stage also drives its own next stage, and
  the extracted parasitics of the full-height Metal2 tracks and the pre-node's route (about 1.9 fF on
  pno) cost a third of the schematic's figure (7.7 GHz for the N-flip-flop without layout). The narrower
  C2MOS stage in the upper row (chosen on this bench) raised it from 5.1 / 4.4 GHz.
- **Energy.** With D toggling, 0.43 / 0.47 x: the kit cell's master-slave latches and clock inverters
  switch every cycle, ours only the precharge stage and the CLK gates (whose charge, counted at the CLK
  pin, is 1.8 x the kit's clock-pin charge). With D held, the TSPC cells depend on the level: held at the
  level that makes the precharge stage evaluate (N: D high, P: D low), the pre-node is charged and
  discharged every cycle and the energy is 0.88-1.03 x the kit's; held at the other level, 0.31-0.33 x.
  The aim cannot be met for the evaluating level by sizing: it is what a precharged stage costs. Listed
  in `docs/unmet.md`.
- **Setup and hold.** The edge a precharge stage takes at once (N: D rising, P: D falling) has a setup of
  0.13-0.19 ns before the capturing edge, like the kit's; the other must arrive before the evaluating
  edge, half a period earlier (its setup against that edge is negative: about 0.1 ns after it still
  counts), and a level already taken stays taken for the rest of the evaluating phase (the hold of about
  0.1 ns is against the evaluating edge). So the TSPC cells want D settled for the whole evaluating phase:
  the thesis's latency of half a period or a whole period depending on the phase D changes in (section
  3.5.3), which the lab's stimulus reproduces and the delay element shows on six stacked P-flip-flops.
- **Leakage.** 0.09-0.28 x: ten transistors, no static feedback. The held TSPC nodes are still drifting
  after 1 us (at slow they have decayed towards their leakage balance), so this is the leakage of a
  stopped clock, not of a working cell; a TSPC cell needs its clock running (lab 2 and 3 datasheets give
  the minimum clock frequency from the held-node time).
- **Area.** 1.10 x: 7.68 x 7.56 um, ten transistors, against the kit's 13.92 x 3.78 um with reset and two
  outputs. The slice carries full-height pins and the second jumper that brings sno/spo down to the
  full latch.

In short: at this process, after extraction, the single-clock dynamic flip-flop gives about half the
clock-to-Q and half the energy of the kit's static flip-flop when its data moves, 1.7-1.9 x its toggle
frequency, a tenth of its leakage, at the same area; it pays with a data window tied to the clock phase,
energy that depends on the held data level, and a minimum clock frequency.
