# Does the slice frame admit the kit's PCells?

Students draw with the kit's SG13_dev PCells (`nmos`, `pmos`, `nmosHV`, `pmosHV`). Measured
2026-12-16 with `python -m forge.pcellfit` (KLayout 0.30.8 in batch, `KLAYOUT_PATH` = the kit's
`libs.tech/klayout`, technology `sg13g2`, parameters as strings such as `'0.64u'`; kit
`run_drc.py --no_density`). Layouts and DRC runs are in `build/pcellfit/<lab>/`.

## Method

For each cell, every distinct device of its hand CDL (model, W per finger, L, ng) is placed once as a
kit PCell in the lower row and once, mirrored, in the upper row of the cell's frame, at the row
plan's heights: thin-oxide NMOS Activ from y 0.48 um, PMOS Activ up to 3.28 um (`data/slice.yaml`).
Thick-oxide devices sit as tight as their PCell's ThickGateOx allows (variants below), their PMOS
above their NMOS as a student tries first. Nothing is wired, except a short Metal1 stub on each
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

| cell | devices | frame as drawn today | VDD tap and 1.2 V NWell cut over the thick-oxide devices | the same plus one ThickGateOx rectangle |
|---|---|---|---|---|
| lab01 fs_clkbuf_pair | nmos/pmos ng 1, 2, 4, 8 | **0** | | |
| lab02 fs_c2mos_n, fs_c2mos_p | nmos/pmos ng 1, 2 | **0**, **0** | | |
| lab03 fs_pre_n, fs_pre_p, fs_nblock, fs_pblock | nmos/pmos ng 1 (2) | **0** each | | |
| lab10 fs_iso_clamp0 | nmos/pmos ng 1 | **0** | | |
| lab08 fs_ls_down2 | nmosHV 0.30x2, pmosHV 0.63x2, nmos, pmos | 3: NW.d1 x2, TGO.e x1 | 2: TGO.e x2 | **0** |
| lab10b fs_ls_down_en | as lab 8, nmos/pmos ng 2 | 3: NW.d1 x2, TGO.e x1 | 2: TGO.e x2 | **0** |
| lab09 fs_ls_up | nmosHV 0.64x4 and x1, pmosHV 0.30, 0.64, nmos, pmos | (its frame has no 1.2 V NWell or VDD tap in the thick-oxide part) | 7: LU.a x2, NW.b1 x2, TGO.e x3 | 4: LU.a x2, NW.b1 x2 |

Thin-oxide PCells fit the frame as it is, in both rows, for every lab (kit DRC 0 errors).

### Thick oxide, frame as drawn today (labs 8, 10b)

The frame has full-width taps under each rail (Activ to y 0.15 and from y 3.63) and the 1.2 V NWell
band from y 1.75. A thick-oxide inverter from the PCells needs, from y 0 upwards: tap 0.15 + TGO.b 0.27
+ nmosHV's TGO 0.52 + NMOS 0.30 + NW.d1 0.62 + pmosHV's NWell 0.62 + PMOS 0.63 + pmosHV's TGO 0.62 +
TGO.b 0.27 = **4.00 um to the VDD tap, which starts at 3.63 um** (0.37 um short). Placed as tight as
the taps allow (NMOS Activ 0.94-1.24, PMOS 2.11-2.74), the kit DRC reports:

- NW.d1 (x2, one per row): the pmosHV PCell's NWell at y 1.49 is 0.25 um from the nmosHV Activ (0.62 asked);
  the frame's own NWell band (1.75) would be 0.51 um from it;
- TGO.e (x1): the two rows' TGO, 3.36 and 4.20, are 0.84 um apart (0.86 asked).

The frame's own thick-oxide plan (`forge/hvlayout.py`) fits because it draws TGO 0.34 um past the
NMOS gate (TGO.c), not the PCell's 0.52, and one TGO per row; so today lab 8 and 10b students draw
the thick-oxide devices by hand.

### Proposed frame change (measured, not applied: `forge/layout.py` is unchanged in this issue)

For a slice with thick-oxide devices spanning x1..x2 (Activ):

1. no VDD (NWell) tap within x1 - 0.62 - 0.27 .. x2 + 0.62 + 0.27 (the PCell's TGO plus TGO.b); the
   tap stays full under the rest of the rail (`frame(vdd_tap=...)` already takes such a range);
2. no 1.2 V NWell band within x1 - 0.62 .. x2 + 0.62: the pmosHV PCell's own NWell (0.62 um past its
   Activ, y 1.91-5.65 here) closes the band and stays tied to VDD through it;
3. the thick-oxide NMOS Activ from y 0.95 (its PCell TGO at 0.43: TGO.e 0.86 to a stacked slice's),
   the PMOS Activ up to 3.16 (its TGO ends on the VDD rail's centre, meeting the mirrored row's);
4. one ThickGateOx rectangle x1 - 0.62 .. x2 + 0.62, y 0.43 .. 7.13 over both rows: the NMOS PCell's
   TGO ends at 1.77 and the PMOS PCell's starts at 1.91, 0.14 um apart (TGO.e x2 without it).

With 1 and 2 alone the kit DRC reports TGO.e x2 (the 0.14 um gap in each row); with 1-4, **0
errors** for labs 8 and 10b (VSS taps stay full width: the NMOS TGO keeps 0.28 um from them). The
PMOS band (2.53-3.16) keeps the 2 x 0.63 um PMOS the labs use. Not measured yet: the changed frame
beside kit cells (the NW.b notch the 1.75 um band avoids) in the block test, and a wired PCell layout
through the checker's LVS and simulation; both belong to the issue that changes the frame and
regenerates every reference.

### Lab 9 (up shifter)

Its frame already leaves the thick-oxide part without 1.2 V NWell and VDD tap (the HV NWell is on
VDDH). The nmosHV PCell's 0.52 um TGO puts a 0.64 um NMOS at y 0.95-1.59, so a pmosHV NWell must
start at 2.21 (NW.d1) and a 0.64 um PMOS above it would end at 3.47, 0.09 um from the VDD rail's Metal1 (computed from the PCell geometry, not run)
(M1.b 0.18): the output inverter's PMOS cannot sit above its NMOS. Placed beside them (and the
devices of each kind alternating between the rows, to fit the 12.96 um width) under one TGO
rectangle, the kit DRC leaves LU.a x2 (the VDDH NWell has no tie: every lab 9 layout draws one by
hand, no PCell gives it) and NW.b1 x2 (the two rows' VDDH NWells 0.12 um apart: a student joins
them). A complete PCell-drawn lab 9 was not built; its sheet says to draw the thick-oxide devices
by hand as the reference does, or as PCells side by side.
