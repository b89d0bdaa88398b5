# Extraction: Magic for grades, klayout-pex for the library

Every grade extracts the student's (or a damaged copy's) layout and simulates it at three corners.
The landing check grades each reference and five or more damaged copies per cell, so the extractor's
run time is paid some seven times per cell. Measured side by side on every slice (one run,
`make`'s references, 8-core machine shared with other work; logic bench of each lab's stimulus,
20 fF per output, energy over the whole stimulus):

| cell | Magic s | klayout-pex 2.5D s | logic typ/slow/fast (Magic / kpex) | energy typ, Magic / kpex fJ |
|---|---|---|---|---|
| fs_clkbuf_pair | 0.4 | 11.4 | ok ok ok / ok ok ok | 1376.6 / 1348.9 (+2.1 %) |
| fs_c2mos_n | 0.5 | 7.5 | ok ok ok / ok ok ok | 164.8 / 161.8 (+1.9 %) |
| fs_c2mos_p | 0.4 | 7.9 | ok ok ok / ok ok ok | 208.2 / 204.5 (+1.8 %) |
| fs_nblock | 0.4 | 9.9 | ok ok ok / ok ok ok | 164.2 / 157.8 (+4.1 %) |
| fs_pblock | 0.7 | 13.2 | ok ok ok / ok ok ok | 160.5 / 154.9 (+3.6 %) |
| fs_pre_n | 0.7 | 14.6 | ok ok ok / ok ok ok | 163.9 / 161.1 (+1.7 %) |
| fs_pre_p | 0.7 | 12.1 | ok ok ok / ok ok ok | 166.7 / 163.8 (+1.8 %) |
| fs_ls_down2 | 0.5 | 13.5 | ok ok ok / ok ok ok | 232.8 / 226.2 (+2.9 %) |
| fs_ls_up | 0.7 | 16.6 | ok ok ok / ok ok ok | 1866.9 / 1681.9 (+11 %) |
| fs_iso_clamp0 | 0.5 | 10.9 | ok ok ok / ok ok ok | 196.4 / 192.1 (+2.2 %) |
| fs_ls_down_en | 0.5 | 9.6 | ok ok ok / ok ok ok | 270.2 / 264.9 (+2.0 %) |

klayout-pex spends most of its time in its own LVS run (6.3 s of 9.4 s on fs_c2mos_n); it cannot
take the kit LVS's database instead (`--lvsdb` with the kit's .lvsdb finds no extracted layers).
Magic (`forge/signoff.run_magic_pex`: `extract all`, `ext2spice lvs`, `ext2spice cthresh 0`) gives
the devices as drawn and lumped coupling and ground capacitance.

So the checker extracts with Magic, and the library views (Liberty, datasheets, the arc and
constraint re-simulations of the landing check) keep klayout-pex 2.5D CC, run once per reference.
Energy ratios in a student's report are against the reference graded the same way (Magic).
The up shifter's 11 % is its cross-coupled latch's contention current, sensitive to the latch
nodes' capacitance, where the two extractors differ most.
