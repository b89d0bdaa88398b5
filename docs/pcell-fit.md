# Does the slice frame admit the kit's PCells?

Students draw with the kit's SG13_dev PCells (`nmos`, `pmos`, `nmosHV`, `pmosHV`). Measured
2026-12-16 with `python -m forge.pcellfit` (KLayout 0.30.8 in batch, `KLAYOUT_PATH` = the kit's
`libs.tech/klayout`, technology `sg13g2`, parameters as strings such as `'0.64u'`; kit
`run_drc.py --no_density`). Layouts and DRC runs are in `build/pcellfit/<lab>/`.

## Method

For each cell, every distinct device of its hand CDL (model, W per finger, L, ng) is placed once as a
kit PCell in the lower row and once, mirrored, in the upper row of the cell's frame, at the row
plan's heights: thin-oxide NMOS Activ from y 0.48 um, PMOS Activ up to 3.28 um (`data/slice.yaml`).
Thick-oxide devices sit on the thick-oxide plan (`data/slice.yaml` `thick_oxide`: NMOS Activ from y
0.95 um, PMOS Activ up to 3.16 um), their PMOS above their NMOS where the rows allow it, 0.62 um inside
the cell's thick-oxide zone (labs 8, 10b); lab 9, whose frame has no zone, with the VDD tap and 1.2 V
NWell kept 1.8 um off the devices, without ("cut") and with ("cut+tgo") one ThickGateOx over both
rows. (The study's first run, on the frame as it was then, placed them as tight as the PCell's TGO
allowed: 0.27 um (TGO.b) from the rail taps.) Nothing is wired, except a short Metal1 stub on each
source/drain strip smaller than M1.d's 0.09 um2 (an unwired 0.30 um thick-oxide NMOS strip is
0.16 x 0.30 um; any wire fixes it): the question is only whether the devices as the kit draws them
sit in the frame.

## PCell geometry (measured on the kit's PCells)

| PCell | W / L / ng | Activ (from origin) | ThickGateOx | NWell | pSD |
|---|---|---|---|---|---|
| nmos | 0.64 / 0.13 / 1 | 0.81 x 0.64 | - | - | - |
| pmos | 1.22 / 0.13 / 1 | 0.81 x 1.22 | - | 0.31 past Activ | 0.18 (x), 0.30 (y) past Activ |
| nmosHV | 0.60 / 0.45 / 2 | 1.96 x 0.30 | 0.27 (x), **0.52 (y)** past Activ | - | - |
| pmosHV | 1.26 / 0.45 / 2 | 1.96 x 0.63 | **0.62** past Activ | **0.62** past Activ | 0.18 (x), 0.40 (y) |

Multi-finger PCells keep the frame's 0.51 um column pitch at L 0.13 um (Activ 0.30 + 0.51 ng um).

## Results

Measured again 2026-12-16 after the frame change below was applied (`python -m forge.pcellfit`; the
columns before it are the study's first run, on the frame as it was drawn then):

| cell | devices | frame as drawn before the change | VDD tap and 1.2 V NWell cut over the thick-oxide devices | the same plus one ThickGateOx rectangle | frame as drawn now |
|---|---|---|---|---|---|
| lab01 fs_clkbuf_pair | nmos/pmos ng 1, 2, 4, 8 | **0** | | | **0** |
| lab02 fs_c2mos_n, fs_c2mos_p | nmos/pmos ng 1, 2 | **0**, **0** | | | **0**, **0** |
| lab03 fs_pre_n, fs_pre_p, fs_nblock, fs_pblock | nmos/pmos ng 1 (2) | **0** each | | | **0** each |
| lab04 fs_tspc_nff, fs_tspc_pff | nmos/pmos ng 1 (0.40/0.74 um) | | | | **0**, **0** |
| lab10 fs_iso_clamp0 | nmos/pmos ng 1 | **0** | | | **0** |
| lab08 fs_ls_down2 | nmosHV 0.30x2, pmosHV 0.63x2, nmos, pmos | 3: NW.d1 x2, TGO.e x1 | 2: TGO.e x2 | **0** | **0** |
| lab10b fs_ls_down_en | as lab 8, nmos/pmos ng 2 | 3: NW.d1 x2, TGO.e x1 | 2: TGO.e x2 | **0** | **0** |
| lab09 fs_ls_up | nmosHV 0.64x4 and x1, pmosHV 0.30, 0.64, nmos, pmos | (its frame has no 1.2 V NWell or VDD tap in the thick-oxide part) | 7: LU.a x2, NW.b1 x2, TGO.e x3 | 4: LU.a x2, NW.b1 x2 | (unchanged: see Lab 9) |

Thin-oxide PCells fit the frame as it is, in both rows, for every lab (kit DRC 0 errors). In this
study an unwired strip below M1.d's 0.09 um2 gets a 0.30 um stub away from its device's rail (lab 4's
0.40 um NMOS strips: a stub grown both ways came 0.11 um from the rail, M1.b x4, an artefact of the
study, not of the PCell).

### Thick oxide, frame as drawn before the change (labs 8, 10b)

The frame had full-width taps under each rail (Activ to y 0.15 and from y 3.63) and the 1.2 V NWell
band from y 1.75. A thick-oxide inverter from the PCells needs, from y 0 upwards: tap 0.15 + TGO.b 0.27
+ nmosHV's TGO 0.52 + NMOS 0.30 + NW.d1 0.62 + pmosHV's NWell 0.62 + PMOS 0.63 + pmosHV's TGO 0.62 +
TGO.b 0.27 = **4.00 um to the VDD tap, which started at 3.63 um** (0.37 um short). Placed as tight as
the taps allow (NMOS Activ 0.94-1.24, PMOS 2.11-2.74), the kit DRC reported:

- NW.d1 (x2, one per row): the pmosHV PCell's NWell at y 1.49 is 0.25 um from the nmosHV Activ (0.62 asked);
  the frame's own NWell band (1.75) would be 0.51 um from it;
- TGO.e (x1): the two rows' TGO, 3.36 and 4.20, are 0.84 um apart (0.86 asked).

The frame's own thick-oxide plan then fitted because it drew TGO 0.34 um past the NMOS gate (TGO.c),
not the PCell's 0.52, and one TGO per row; lab 8 and 10b students had to draw the thick-oxide devices
by hand.

### The frame change, applied (data/slice.yaml `thick_oxide`, forge/layout.py `frame`)

A shifter slice with thick-oxide devices names its **thick-oxide zone** in `cell.yaml` (`outline:
thick_oxide: [x1, x2]`, the HV devices' Activ span and 0.62 um around it: lab 8 0.76-3.96 um, lab 10b
0.84-4.04 um). Within it the frame (reference, starter and checker's frame alike) draws:

1. no VDD (NWell) tap within the zone and 0.27 um (TGO.b) beyond it; the tap stays under the rest of the rail;
2. the NWell raised to y 1.91-5.65 um (the band stays 1.75-5.81 um either side, so kit neighbours
   see no change): 0.62 um below a 0.63 um HV PMOS (NW.c1), 0.66 um above a 0.30 um HV NMOS (NW.d1);
   it is the pmosHV PCells' own NWell where they sit, and it joins the band on both sides (tied to VDD);
3. one ThickGateOx over both rows, y 0.43-7.13 um (TGO.e 0.86 um to a stacked slice's, TGO.b 0.28 um
   to the VSS taps), which closes the 0.14 um gap between the two PCells' TGO (TGO.e x2 without it).

The HV devices sit on the plan the PCells fit (`forge/hvlayout.py`): NMOS Activ from y 0.95 um (the
nmosHV PCell's TGO, 0.52 um past it, starts at the zone's 0.43), PMOS Activ up to y 3.16 um (the
pmosHV PCell's TGO and NWell end on the VDD rail's centre, meeting the mirrored row's), one contact
per column centred as the PCells put it. The reference's input pad moved into the mid gap (y 1.95 um,
its Metal1 0.18 um above the output wire at 1.41-1.575 um, which passes 0.18 um over the source
columns' contacts). Lab 10b's NOR moved from x 5.40 to 4.56 um (its Activ 0.37 um clear of the zone),
lab 8's HV inverters from x 1.44 to 1.53 um so that both input pads (1.44, 1.92 um) sit left of the
drain. Widths and tracks are unchanged.

Measured after the change: lab 8 and lab 10b references kit DRC 0, kit LVS match, checker 100
(`python -m forge.build lab08 lab10_isolation/fs_ls_down_en --no-views`, energy per transition
23.3 / 18.9 / 28.3 fJ and 38.9 / 31.2 / 47.6 fJ at typ/slow/fast); the abutment array of every
reference DRC-clean (`tests/test_landing.py::test_abutment_array_is_drc_clean`); the OpenROAD block
of every slice with a Liberty view (all but lab 4's, which has none yet) beside kit cells placed,
routed (0 route DRC), kit DRC 0 and LVS match; student layouts with nmosHV/pmosHV PCells in the zone
(`labs/lab08_down_shifter/student_pcells.py`, `labs/lab10_isolation/fs_ls_down_en/student_pcells.py`)
graded 100 by the checker.

### Lab 9 (up shifter): PCells fit its frame as it is

Its frame leaves the thick-oxide part without 1.2 V NWell and VDD tap (the HV NWell is on VDDH,
the student's design), so no frame change is needed. The nmosHV PCell's 0.52 um TGO puts a 0.64 um
NMOS at y 0.95-1.59, so a pmosHV NWell must start at 2.21 (NW.d1): a 0.30 um latch PMOS fits above its
pull-down (Activ 2.83-3.13), but a 0.64 um PMOS above would end at 3.47 with the PCell's Metal1 0.09 um
from the VDD rail's (M1.b 0.18): the output inverter's PMOS goes beside its NMOS (Activ y 2.74-3.38,
its NWell 0.62 um clear of the NMOS sideways). Placed as in the "cut" columns above (devices alternating
between the rows under one TGO rectangle), the kit DRC leaves LU.a x2 (the VDDH NWell has no tie) and
NW.b1 x2 (the two rows' VDDH NWells 0.12 um apart): both are what a student draws by hand. A complete
PCell-drawn lab 9 (`labs/lab09_up_shifter/student_pcells.py`: the PCells as above, one NWell over
every HV PMOS, an N+ tie to VDDH 0.62 um inside it (NW.e1, which a first try at 0.57 um failed), the
1.2 V NWell 1.8 um away with its VDD tap, one ThickGateOx) is graded 100. The kit's `ntap1` PCell as
the tie is extracted by the kit LVS as an `ntap1` device the hand netlist does not have (LVS `ntap1
1 vs 0`, and the VDDH nets split): the tie is drawn by hand.

## Student layouts graded by the checker

One cell of every lab is drawn as a student would (the lab's starter opened in KLayout, SG13_dev
PCells placed, the rest by hand; written without the reference generator) and graded by the real
checker in `tests/test_student_pcells.py` (all drawn in one KLayout process, graded side by side with
the kit DRC batched); lab 2's in `tests/test_grading.py`:

| lab | cell | PCells | grade |
|---|---|---|---|
| 1 | fs_clkbuf_pair | nmos, pmos (ng 1, 2, 4, 8) | 100 |
| 2 | fs_c2mos_n | nmos, pmos | 100 |
| 3 | fs_pre_n | nmos, pmos | 100 |
| 4 | fs_tspc_nff | nmos, pmos (0.40/0.74 um in the upper row) | 100 |
| 5 | fs_toggle | nmos, pmos (0.30, 0.45, 0.60 um and 2-3 finger stacks in both rows; Metal3 lanes to the tracks) | 100 |
| 6 | fs_cla2 | nmos, pmos (input pads below the PMOS in the empty NMOS band) | 100 |
| 7 | fs_bit1 | nmos, pmos (lab 5's and lab 6's student scripts, the stage with one input) | 100 |
| 8 | fs_ls_down2 | nmosHV, pmosHV in the zone; nmos, pmos | 100 |
| 9 | fs_ls_up | nmosHV, pmosHV; nmos, pmos (wells, VDDH tie, VDD tap, TGO by hand) | 100 |
| 10 | fs_ls_down_en | nmosHV, pmosHV in the zone; nmos, pmos | 100 |
