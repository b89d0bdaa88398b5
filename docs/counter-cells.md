# The counter's toggle and carry-lookahead stages (labs 5 and 6)

The pulse-counter thesis ("4-7GHz Tunable Programmable Pulse Generator in 65nm CMOS", sections
2.2.2, 3.5.1, 3.5.2, 6.1) counts down with one TSPC toggle per bit and one carry-lookahead stage per
bit above bit 0. Every figure below is measured
after extraction (Magic, as the checker extracts) with the kit's models by the lab folders' scripts;
their output is committed beside them (`bench.txt`, `size_program.txt`, `size_wa.txt`). The design
clock of labs 5 and 6 is 500 MHz (2 ns): the toggle divides by two at every corner with 2 ns, not
with 1.5 ns at slow (20 fF on B and BN, the checker's load).

## Lab 5: `fs_toggle` (13.44 x 7.56 um, 17 transistors)

SP, PN and SN with the CI transistors (thesis figure 3.11), the dual-inverter locking loop (3.14: NMOS
spon from bi to the SN's pno-NMOS drain, PMOS spop from VDD to bi), preset PMOS and clear NMOS (3.16),
and the output inverter that makes the counter count down (6.1): B = bi, BN = !bi.

Sizes (L 0.13 um): stages 0.64 / 1.22 um; dual inverter 0.30 um (2 x the 0.15 um minimum, as the
thesis); clear 0.45 um (3 x); preset 0.60 um (4 x, not the thesis's 3 x). Re-checked by
`size_program.py` at slow, 125 C, clock stopped low (the locking loop alone holds the bit):

| preset / clear / dual um | preset sets B in | clear in | bit 0 kept (1000 cycles, 100 MHz) |
|---|---|---|---|
| 0.30 / 0.30 / 0.30 | never (the loop wins) | 875 ps | 1000 |
| 0.45 / 0.45 / 0.30 | 1777 ps | 559 ps | 1000 |
| **0.60 / 0.45 / 0.30** | **1032 ps** | **560 ps** | **1000** |
| 0.80 / 0.45 / 0.30 | 686 ps | 563 ps | 1000 |
| 0.60 / 0.45 / 0.15 | 910 ps | 522 ps | 1000 |
| 0.60 / 0.45 / 0.45 | 1396 ps | 622 ps | 1000 |

As the thesis found (7.12: "b7 can't go high"), a narrow preset never beats the loop; at 3 x it needs
1.8 ns at slow, which the checker's 2 ns stimulus vector does not leave (it sampled B as unknown), so
the preset PMOS is 4 x. A 1 x dual inverter still holds: the thesis's 2 x is kept for programming
stability (7.11, 7.15).

`bench.py`: with CI low and a 100 MHz clock the reference keeps bit 0 and bit 1 for the whole
1000 cycles (10 us) at slow, 125 C; the same layout without the dual inverter's connection to bi
(cell.yaml `damage: dual_removed`) loses a 0 after 99 cycles (0.99 us) and keeps a 1 (the PMOS leakage
pulls up). CI high: B flips on every rising edge at typ, slow and fast (500 MHz). Preset and clear set
the bit with the clock running, stopped low or high (slow: preset 0.97-1.03 ns, clear 0.47-0.56 ns), and
with CI high and the clock running (the counter's bit 0, carry in tied high) the programmed level is
there when the next rising edge comes. Delays from the rising CLK edge (CI high, 20 fF):

| corner | B rise | B fall | BN rise | BN fall |
|---|---|---|---|---|
| typ | 218 ps | 294 ps | 459 ps | 337 ps |
| slow | 342 ps | 465 ps | 748 ps | 537 ps |
| fast | 149 ps | 219 ps | 319 ps | 224 ps |

The checker's objective (`toggle_hold`, forge/objectives.py) runs the hold bench at slow with 200
cycles of a 20 MHz clock (the same 10 us, a fifth of the clock edges): the reference keeps both bits,
the copy without its dual inverter does not. The copy without its two CI transistors (thesis 3.13, a
plain divide-by-two) fails the simulation at every corner: it toggles where the stimulus holds CI low.

## Lab 6: `fs_cla1` ... `fs_cla6` (13.92 to 16.32 x 7.56 um)

A NAND precharge PP (NMOS CLK pre-discharges nd while CLK is high; PMOS CLK at VDD, then the input PMOS
in parallel to nd) followed by an SP (figure 3.10): CO = A0 & ... & A(n-1), evaluated while CLK is low,
on the CI track (the same bit's toggle input). One drawer (`forge/dynamic.py: cla`) and one writer
(`labs/lab06_cla/make_cells.py`) for the six cells.

Sizing rule (thesis 6.1): the input PMOS width is chosen on the first NAND (`fs_cla1`) and copied to
every input of every wider NAND, so that the worst case of a wider stage, all inputs high but one,
still has one PMOS as strong as the first NAND's. `size_wa.py` takes the narrowest width whose nd rise
(one input PMOS and the clock PMOS in series) is no slower than its fall (the pre-discharge NMOS),
thesis 3.2; no width up to the row's 1.22 um gets there (rise/fall 2.63 at 0.64 um, 1.78 at 1.22 um), so
every input PMOS is 1.22 um.

Margin per cell (`bench.py`): after an all-ones period (CO high), one input low alone must pull nd up
and CO down within the low half of the clock; the slowest input, from CLK falling to CO below 10 %:

| cell | typ | slow | fast | margin at slow (half of 2 ns less it) | clock limit at slow |
|---|---|---|---|---|---|
| fs_cla1 | 157 ps | 247 ps | 105 ps | 753 ps | 2.03 GHz |
| fs_cla2 | 166 ps | 261 ps | 110 ps | 739 ps | 1.91 GHz |
| fs_cla3 | 178 ps | 281 ps | 118 ps | 719 ps | 1.78 GHz |
| fs_cla4 | 187 ps | 295 ps | 124 ps | 705 ps | 1.70 GHz |
| fs_cla5 | 199 ps | 314 ps | 131 ps | 686 ps | 1.59 GHz |
| fs_cla6 | 207 ps | 327 ps | 136 ps | 673 ps | 1.53 GHz |
| fs_cla1, A0 PMOS 0.15 um | 277 ps | 481 ps | 186 ps | 519 ps | 1.04 GHz |
| fs_cla6, A0 PMOS 0.15 um | 389 ps | 682 ps | 258 ps | 318 ps | 0.73 GHz |

CO rises 205-216 ps (slow) after CLK falls with all inputs high (20 fF). The truth table (every
single-zero vector, all zeros, all ones) is right at typ, slow and fast at 500 MHz for all six.
The checker's objective (`single_zero`) passes within 1.25 x the reference's slowest input at slow;
a minimum-width input PMOS doubles it (2.1 x in `fs_cla6`) and fails, as the thesis's worst-case argument
predicts. At the 500 MHz design clock even that copy still settles inside the half period: in this
process the toggle, not the carry-lookahead stage, limits the counter's clock.

## Lab 7: the bit slices `fs_bit0` ... `fs_bit6` and the column `fs_count7`

Bit i of the 7-bit down-counter is the counter element of thesis 3.5.4 (appendix figure 7.1): the lab 6
carry-lookahead stage over the lower bits' complements (A0 ... A(i-1) on the tracks BN0 ... BN(i-1)),
evaluated while CLK is low, then the lab 5 toggle, which flips the bit at the rising edge when the stage's
CO (its CI) is high. CI is a net inside the slice. Bit 0 has no stage: its CI is tied to VDD (a
divide-by-two, thesis 2.2.1). One drawer, `forge/dynamic.py: bit_slice`, places `toggle_core` (lab 5's
devices, shifted 0.48 um) and `cla_core` (lab 6's, at x 6.72 um) and routes them to the counter column's
tracks ([slice.md](slice.md)); `labs/lab07_bit_slice/make_cells.py` writes the seven folders (cell.yaml,
hand CDL, Verilog model, stimulus, checker). Sizes are labs 5 and 6's. Every slice is 28.80 x 7.56 um
(217.7 um2): the devices take x 0.48-12.0 um, the rest is the column's Metal2 bus (its B, BN, PRE_N, CLR
tracks, the feedthroughs and the VDD strap).

Delays from the rising CLK edge, carry inputs high, 4 ns clock, 20 fF on B and BN (`bench.py`, `bench.txt`):

| cell | corner | B rise | B fall | BN rise | BN fall |
|---|---|---|---|---|---|
| fs_bit0 | typ / slow / fast | 223 / 350 / 152 ps | 311 / 492 / 231 ps | 480 / 782 / 333 ps | 345 / 550 / 229 ps |
| fs_bit1 | typ / slow / fast | 219 / 343 / 150 ps | 274 / 424 / 209 ps | 436 / 700 / 309 ps | 342 / 545 / 228 ps |
| fs_bit6 | typ / slow / fast | 223 / 347 / 152 ps | 278 / 432 / 212 ps | 444 / 713 / 314 ps | 348 / 552 / 231 ps |

(bits 2 to 5 lie between bits 1 and 6.) Bit 0 falls slower than the others: its CI gates sit at VDD, while a
stage's CO, held while CLK is high, is lifted above VDD by the clock edge through the SP's clock PMOS.

The column (`labs/lab07_bit_slice/column.py`): b0 ... b6 stacked, b0 at the bottom, joined by abutment
alone (CLKB, the BN tracks, the programming feedthroughs, the VDD strap, the shared VSS rails), 28.80 x
52.92 um = 1524 um2; kit DRC 0 errors, kit LVS equal to `fs_count7.cdl` (the seven bit netlists wired by
hand). Extracted by Magic as the checker extracts, it is programmed with the clock running (preset and
clear held two periods, released while CLK is low, thesis 2.2.3) and counts down: at 500 MHz, programmed 5,
then 5 4 3 2 1 0 127 126; programmed 65, then 65 64 63 62, at typ, slow and fast, as the Verilog model
(`fs_count7.v` over the bit slices' models, Icarus) on the same waveform; at typ also 127 down to 0 and
the wrap (the landing test `tests/test_lab07_bit_slice.py`); the klayout-pex 2.5D extraction counts the
same at the three corners (`column.py --kpex`). Highest clock at which the extracted column counts the
default sequence as the model does (`column.py --fmax`, `fmax.txt`; bisection to 5 ps, and every period up
to 40 ps longer checked too, since passing is not monotonic near the limit):

| corner | shortest period | highest clock |
|---|---|---|
| typ | 680 ps | 1.47 GHz |
| slow | 1115 ps | 0.90 GHz |
| fast | 540 ps | 1.85 GHz |

Just past the limit (typ 675 ps, slow 1110 ps) the count goes 65 64 61 (and 4 -> 1): bit 1 misses its toggle.
Its one-input stage reads BN0, which rises in the high phase after bit 0 falls: in the extracted column at
slow, 692 ps after the rising edge, 137 ps after CLK fell at 1110 ps. A stage whose input is still low when
CLK falls charges nd and locks its CO low for the cycle; the one-input stage, with the least capacitance on
nd, locks first. The limit is the toggle's BN delay against the high half period, as the thesis's
separation of the evaluations (3.5.4) says.
