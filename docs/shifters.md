# Shifter and isolation slices against the kit's IO level shifters

Measured 2026-12-16 on main after the frame's NWell moved to 1.75 um (thick-oxide PMOS 2 x 0.63 um). Our cells: the klayout-pex (2.5D, CC) netlist of the
reference, ngspice with the kit models (numbers from each lab's `datasheet.md`, input slew 96.6 ps,
load 23.4 fF, energy = VDD supply energy per output transition, load charge included). Kit cells:
`python -m forge.kitls` (their schematic netlist included in place from the kit, same slew and
load; area = the GDS bounding box, as the IO cells carry no prBoundary). Typical: VDD 1.20 V,
VDDH 3.3 V, 25 C; slow: VDD 1.08 V, VDDH 3.0 V (the kit IO library's slow_1p08V_3p0V corner), 125 C.

| cell | direction | area um2 | corner | delay rise / fall ps | energy fJ/transition (VDD) | VDDH (3.3 V domain) |
|---|---|---|---|---|---|---|
| fs_ls_down2 (lab 8, per bit) | 3.3 -> 1.2 | 25.40 (50.80 / 2 bits) | typ | 126.1 / 484.9 | 24.6 | no VDDH pin; its driver charges A (5.66 fF): C VDDH^2 = 61.6 fJ per rising A |
| fs_ls_down2 (lab 8, per bit) | 3.3 -> 1.2 | | slow | 195.3 / 772.4 | 20.0 | A 5.50 fF: 49.5 fJ per rising A |
| fs_ls_down_en (lab 10) | 3.3 -> 1.2 | 79.83 | typ | 208.7 / 524.0 | 39.8 | A 5.21 fF: 56.7 fJ per rising A |
| fs_ls_down_en (lab 10) | 3.3 -> 1.2 | | slow | 329.7 / 831.2 | 31.9 | A 5.04 fF: 45.4 fJ per rising A |
| fs_ls_up (lab 9) | 1.2 -> 3.3 | 97.98 | typ | 593.0 / 725.0 | 8.2 | 287.7 fJ |
| fs_ls_up (lab 9) | 1.2 -> 3.3 | | slow | 1168.5 / 1326.6 | 6.5 | 254.5 fJ |
| sg13g2_LevelUp (kit) | 1.2 -> 3.3 | 95.19 | typ | 613.9 / 693.1 | 9.6 | 438.8 fJ |
| sg13g2_LevelUp (kit) | 1.2 -> 3.3 | | slow | 1426.9 / 1342.0 | 7.5 | 398.9 fJ |
| sg13g2_LevelDown (kit) | 3.3 -> 1.2 | 221.4 (incl. its secondary ESD protection) | typ, slow | not measured: ngspice stops with "timestep too small" (node vdds#branch) during the first input edge, with and without `method=gear`, `gmin`, `rshunt` | | |

fs_ls_up (lab 9, 12.96 x 7.56 um, 8 transistors): a 1.2 V inverter makes A_b, two 4 x 0.64 um HV
NMOS pull-downs fight two 0.30/0.45 um HV PMOS cross-coupled to VDDH, and a 0.64/0.64 um HV inverter
on VDDH drives Y. Against the kit's LevelUp (NMOS 1.9 um, PMOS 0.3 um, output inverter 1.9/3.9 um,
schematic netlist, no wiring) it is about as fast at typ (593 / 725 ps against 614 / 693 ps), faster at
slow on the rising edge (1169 against 1427 ps), 3 % larger, and takes 34 % less VDDH energy per
transition (288 against 439 fJ at typ). Both VDDH figures include charging the 23.4 fF load to VDDH
(0.5 C V^2 = 127 fJ at typ). Our rise transition is slow (438 ps typ) because the output PMOS is
0.64 um: the VDDH NWell has to keep 1.8 um from the 1.2 V NWell, so width went to the pull-downs.

Our down shifters' slow fall delay (A falls, Y falls) comes from the thick-oxide PMOS pulling
the inverter node up with only |Vgs| = VDD: 2 x 0.63 um at L 0.45 um is what the 0.63 um PMOS band
under the TGO (NWell from 1.75 um) leaves in a 7.56 um slice. More fingers would shorten it at the cost of width.

The down shifters have no VDDH pin: the 3.3 V domain's share is what its driver spends charging
the shifter's input, C VDDH^2 per rising input, with C the input capacitance ngspice measured on
the extracted netlist (Liberty `capacitance`); it is derived from that measurement, not simulated
as a supply current.
