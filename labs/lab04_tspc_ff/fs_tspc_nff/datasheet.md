# fs_tspc_nff

## Against the kit's sg13g2_dfrbp_1 (one bench, extracted cells)

Measured by `compare_dfrbp.py` (same klayout-pex settings and ngspice benches for all three; see `docs/tspc-vs-dfrbp.md` for the conditions). Ratios are ours over the kit's.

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
