# The slice frame and the counter-column track plan

Every lab cell is a *slice*: two kit rows (CoreSite 0.48 x 3.78 um), the upper one mirrored, so
that slices stack into the pulse counter's bit column and abut side by side. The numbers below
live in one data file, [`data/slice.yaml`](../data/slice.yaml); the frame drawer
(`forge/layout.py: frame, track`), the checker (`forge/grading.py: check_outline`) and the LEF
writer read it from there.

![clock buffer slice](slice.png)

*The lab 1 reference (`fs_clkbuf_pair`), rendered by `make` with the kit's layer colours.*

## Cross-section (y, um)

| y | what | layers |
|---|---|---|
| 7.56 | VSS rail, 0.44 wide, centred on the edge; substrate tap under it | Metal1, Activ + pSD, Cont every 0.48 |
| 5.81 | top of the NWell band | NWell |
| 4.28 - 5.50 | upper row: PMOS (near VDD), pSD band 3.98 - 5.88 | Activ, GatPoly, pSD |
| 6.44 - 7.08 | upper row: NMOS near the top VSS rail | Activ, GatPoly |
| 3.78 | VDD rail (centre), 0.44 wide; NWell tap under it (Activ without pSD) | Metal1, Activ, Cont |
| 1.75 | bottom of the NWell band (the kit cells' own height) | NWell |
| 2.06 - 3.28 | lower row PMOS (W up to 1.22 per finger, top fixed at 3.28), pSD band 1.68 - 3.58 | Activ, GatPoly, pSD |
| 0.48 - 1.12 | lower row NMOS (W up to 0.64 per finger) | Activ, GatPoly |
| 0.00 | VSS rail, substrate tap | Metal1, Activ + pSD |
| (zone) | a shifter slice's thick-oxide zone: TGO 0.43 - 7.13, HV NMOS from 0.95, HV PMOS up to 3.16, NWell 1.91 - 5.65, no VDD tap | ThickGateOx, Activ, NWell |

The mid gap between NMOS and PMOS holds two Metal1 lanes: lane L (y 1.43) carries every gate
pad and the wire from one stage's drains to the next stage's gate; lane U (y 1.835) is for complex
gates (the NAND's output). Source columns run Metal1 to their rail and never enter the mid gap,
so a lane wire can pass over them.

## Rules the frame is built to (the kit deck decides)

- Height 7.56 um; width a multiple of 0.48 um; prBoundary on 189/4 from (0, 0).
- pSD of the VSS taps ends 0.30 um below the NMOS gates (pSD.j); PMOS pSD encloses P+Activ by
  0.18 (pSD.c) and the PFET gate by 0.30 (pSD.i); NWell encloses P+Activ by 0.31 (NW.c) and keeps
  0.31 from N+Activ, also from a kit neighbour's NMOS (NW.d: kit cells' NMOS reach y 1.33 within
  0.2 um of their edge); it starts at 1.75 um like the kit cells' NWell, so a one-site kit
  filler between two slices leaves no notch (NW.b, which caught 1.64 um in the block test); NWell and tap pSD extend past the left and
  right edges as in the kit's cells, so a lone slice is DRC-clean and abutted slices merge. The
  OpenROAD block test places kit cells abutting slices on both sides and checks this.
- Taps in every slice: a full-width substrate tie under each VSS rail, an NWell tie under VDD across
  the width but a shifter slice's thick-oxide zone (LU.a/LU.b hold everywhere).
- Thick-oxide devices (`forge/hvlayout.py`) sit in the slice's **thick-oxide zone** (cell.yaml
  `outline: thick_oxide: [x1, x2]`, plan in `data/slice.yaml` `thick_oxide`), drawn by the frame for
  the reference, the starter and the student alike: one ThickGateOx (44/0) y 0.43-7.13 over both rows
  (TGO.b 0.28 to the VSS taps, TGO.e 0.86 to a stacked slice's TGO), no VDD tap within it and 0.27
  (TGO.b) beyond, the NWell raised to 1.91-5.65 within it (the band stays 1.75-5.81 either side).
  L 0.45 um fingers; HV NMOS Activ from 0.95 (up to 1.25 at 0.30 um: NW.d1 0.66 to the NWell), HV PMOS
  Activ up to 3.16 (from 2.53 at 0.63 um: NW.c1 0.62). These are the heights at which the kit's
  nmosHV/pmosHV PCells, with their own TGO 0.52/0.62 um and NWell 0.62 um past the Activ, fit
  (docs/pcell-fit.md); the zone reaches 0.62 um past the devices' Activ. The HV input pad sits in the
  mid gap (y 1.95), the HV output leaves at 1.41-1.575 (0.18 over the HV source contacts' Metal1).
  Inputs in the 3.3 V domain (cell.yaml `domains:`) swing to VDDH in every bench: 3.3 V typical, 3.0 V
  slow (the kit IO library's slow corner).
- 1.2 V NWell only in the centre band. Shifter slices (labs 8-10) put their thick-oxide NWell on
  VDDH in their own band, 1.8 um (NW.b1) from any 1.2 V NWell, and VDDH only on a Metal3 strap.

## Metal2 tracks (x from the slice's left edge)

Signals run vertically on Metal2, 0.20 um wide, on the 0.48 um pitch, over the full slice height,
so a slice stacked on another connects with no extra wiring. A signal owns its track in every
slice; a slice that uses a signal draws the track full height and puts a pin shape (10/2) and a
label (10/25) on it.

| signal | x um | driven by | used by |
|---|---|---|---|
| B7 | 0.48 | counter bit 7 (lab 7) | gated clock buffer (lab 1) |
| CLK | 2.40 | the fast clock input | both clock buffers (lab 1) |
| CLKSTA | 12.00 | free clock buffer (lab 1) | static-to-dynamic flip-flops (labs 4, 11) |
| CLKB | 12.96 | gated clock buffer (lab 1) | counter slices (labs 5-7, 11) |
| ISO | 0.96 | power controller | isolation cell (lab 10) |
| ISO_D | 3.84 | 1.2 V logic | isolation cell (lab 10) |
| ISO_Q | 5.28 | isolation cell (lab 10) | 1.2 V logic |
| DS_A0, DS_A1 | 1.44, 1.92 | 3.3 V control domain | input shifter (lab 8) |
| DS_Y0, DS_Y1 | 5.76, 6.24 | input shifter (lab 8) | 1.2 V logic |
| LSE_A, LSE_ISO, LSE_Y | 2.88, 7.20, 10.08 | 3.3 V domain, power controller / shifter with enable (lab 10) | lab 10 / 1.2 V logic |
| D | 4.32 | the stage's data source | dynamic stages and blocks (labs 2, 3) |
| Y | 6.72 | dynamic stages and blocks (labs 2, 3) | the next stage |
| LSU_A, LSU_Y | 3.36, 9.60 | 1.2 V logic / up shifter (lab 9, Y swings to VDDH) | up shifter / 3.3 V domain |
| DLA, DLB, DLC | 7.68, 8.16, 8.64 | delay element stage k's QN (lab 4, six P-flip-flops stacked) | stage k+1's D |
| **labs 5-6 block** | | | |
| B | 9.12 | toggle (lab 5): its bit bi | counter's readout, b7 to the gated clock buffer (lab 7) |
| BN | 10.56 | toggle (lab 5): !bi, the down-counter's output (thesis 6.1) | higher bits' carry-lookahead (lab 7) |
| PRE_N, CLR | 11.04, 12.48 | static-to-dynamic block (labs 4, 11): preset (active low), clear | toggle (lab 5) |
| CI | 11.52 | carry-lookahead stage (lab 6, its pin CO) | toggle (lab 5), the same bit's |
| A0 ... A5 | 13.44, 13.92, 14.40, 14.88, 15.36, 15.84 | the lower bits' BN | carry-lookahead stages (lab 6) |
| **the counter column (lab 7)** | | | |
| BN0 ... BN5 | 13.44 ... 15.84 (A0 ... A5's) | bit j's toggle: !bj | bits j+1 ... 6 (their stages' input Aj), b7 |
| BN6 | 16.32 | bit 6 | b7's carry-lookahead stage (lab 11) |
| B0 ... B6 | 16.80, 17.28, ... 19.68 | bit j: bj | the counter's readout |
| PRE_N0 ... PRE_N7 | 20.16, 20.64, ... 23.52 | static-to-dynamic block (labs 4, 11) | bit j's preset (b7 preset only) |
| CLR0 ... CLR6 | 24.00, 24.48, ... 26.88 | static-to-dynamic block | bit j's clear |
| LOAD | 27.36 | 3.3 V control through the down shifter (lab 8) | static-to-dynamic block |
| EN | 27.84 | enable gate: b7 or the delayed preset[7] (thesis 2.2.5) | the switch |
| (VDD strap) | 28.32 | every counter slice, Metal2 full height, Via1 on its VDD rail | joins the stacked VDD rails |

x 4.80 is no track: the lab 3 blocks carry their pre-node across the VDD rail on a short Metal2
jumper there (it stays clear of the slice's top and bottom edges, so it touches no stacked slice).
The lab 4 flip-flops use it too, and carry their C2MOS output down to the full latch on a second
jumper at x 7.23 (off the 0.48 um grid, between the Y track and DLA).

Labs 5-6 (`forge/dynamic.py: toggle, cla`) keep their devices left of x 7.0 um and reach the tracks above
on Metal3 bridges: a Metal2 stub with a Via1 on the device's pad and a Via2 to a horizontal Metal3 wire,
a Via2 onto the track. Metal3 stays between y 0.33 and 2.99 um (lower row) and 4.57 and 7.23 um (upper
row), clear of the block's VDDH stripes (3.53 - 4.03 um, `forge/block.py`) and of a stacked slice's Metal3.
The stubs and the row-crossing jumpers (the toggle's pno and sn, the stages' nd) are short Metal2 at x
below 7 um, off every track of this block and clear of the slice's top and bottom edges; a column plan
that runs the labs 1-3 and 8-10 tracks through these slices must move them (the counter column of lab 7 does not: see below).
CI is one signal in a bit slice (the stage's output is the same bit's toggle input), so both cells draw
it at one x; across bits it must not run as a full-height track (lab 7). The cells are 13.44 um (toggle)
to 16.32 um (six-input stage) wide because CLKB sits at 12.96 um and the new tracks right of the others.

### The counter column (lab 7)

The 7-bit down-counter (thesis figures 2.2, 2.3) is one column, bottom to top: input shifters (lab 8), the
static-to-dynamic block (labs 4, 11), the bit slices b0 ... b6 (lab 7), b7, the enable gate, the clock
buffers (lab 1). Every signal of the column owns a track in the plan above: the clocks (CLK, CLKB,
CLKSTA), each bit's B and BN, each bit's PRE_N and CLR (PRE_N7 for b7, preset only), LOAD and EN. The
tracks of labs 1 to 10 stay where they were; bit j's complement runs on the track the carry-lookahead
stages already read as their input Aj (BN0 = A0 ... BN5 = A5), and the new tracks sit right of x 16.0 um.

A bit slice (`forge/dynamic.py: bit_slice`, 28.80 um wide, `labs/lab07_bit_slice/`) puts the toggle's devices
at x 0.48 um (lab 5's shifted by one track, clear of B7's track at 0.48 um) and the carry-lookahead stage's at
x 6.72 um; all their local Metal2 stays left of x 12.0 um, so no column track crosses it. Bit i draws, with
pins, CLKB, BN0 ... BN(i-1) (its stage's inputs), its own B, BN, PRE_N and CLR; and, without pins
(cell.yaml `feedthrough:`), the signals that pass it in the column order above: CLKSTA (clock buffers to
the flip-flops), PRE_N7 (to b7), and the higher bits' PRE_N and CLR. CI is the slice's own net (the stage's
CO to the toggle's CI pads on a Metal3 wire and a Metal2 jumper), never a track: each bit has its own.
Stacked slices share their VSS rails by abutment; their VDD rails (one per slice, at the centre) join on
the VDD strap, a full-height Metal2 at x 28.32 um with a Via1 on the slice's VDD rail. The column of b0 ...
b6 (`labs/lab07_bit_slice/column.py`) is therefore made by abutment alone, with no wire added.

The delay element (lab 4) is the one place where a track carries different signals along the column:
stage k of the six stacked P-flip-flops takes D on one of DLA, DLB, DLC and drives QN on the next one
(DLA -> DLB -> DLC -> DLA ...), so a track's segment joins one stage's output to the next stage's input and
ends at the stage after, which leaves that track undrawn. Its slices reach those tracks from the
flip-flop's own D and Y positions by a Metal2 stub and a Metal3 bridge (Via2 at both ends).

Power: VSS and VDD on the Metal1 rails (pins 8/2, labels 8/25); in a block they join the kit's
Metal1 follow-pins, since the rails sit where the kit's rows put them (VSS, VDD, VSS).
VDDH (3.3 V, lab 9 only) is a 0.50 um Metal3 strap over the centre rail, full slice width (pin
on Metal3, LEF `USE POWER`); in a block, Metal3 VDDH stripes on the double rows' centre line join
the straps, and Metal4 stripes take them to a VDDH core ring (`forge/block.py`).
