# AOCV depth derates

Run: `vexarc aocv config/full.toml`, configuration full, commit 7aa6e365d9ba, started 2026-12-22 05:07 UTC. Verdict: pass.

## 1. typ_1p20V_25C

Each derate is the mean plus or minus 3 sigma over nominal of an eight-stage chain of each cell through its slowest arc, 200 samples of the kit's mismatch section (mos_tt_mismatch), fitted against depth as m plus or minus k sqrt((1 + (d - 1) rho) / d) per output edge. The table applies to a cell arc by the edge at the arc's output. OpenSTA keys a cell delay derate by the edge at the arc's input, so the playback sets an inverting cell's fall table as its -rise derate.

These cells' derates are left out of the written library, as signoff/pending lists them:

- sg13g2_inv_1: left out of the full configuration's library: variation part -4.86 ps against 3.76 ps at depth 4 (input fall, late, OpenSTA 20.18 ps against 25.04 ps; vexarc aocv config/full.toml at e09e9b6 on tables from the input edge, run 1bdfdac); its nominal chain now meets the 10% gate at every depth, -7.9% at depth 8, where ramp-made tables gave -10.3%
- sg13g2_mux2_1: left out of the full configuration's library: check-seed variation part +3.06 ps against 2.92 ps at depth 1 (input rise, late, OpenSTA 14.74 ps against 11.67 ps under seed 5000; vexarc aocv config/full.toml at e09e9b6 on tables from the input edge, run 1bdfdac); its nominal chain meets the 10% gate, -2.0% at depth 8
- sg13g2_nand2_1: left out of the full configuration's library: variation part -3.58 ps against 3.56 ps at depth 3 (input fall, late, OpenSTA 20.15 ps against 23.73 ps; vexarc aocv config/full.toml at e09e9b6 on tables from the input edge, run 1bdfdac); its nominal chain meets the 10% gate, -6.2% at depth 8, where ramp-made tables gave -7.7%
- sg13g2_nor3_2: left out of the full configuration's library: variation part -2.97 ps against 2.50 ps at depth 3 (input rise, late, OpenSTA 13.69 ps against 16.66 ps; vexarc aocv config/full.toml on the build of the tree committed as 3f79344); its nominal chain meets the 10% gate, -4.5% at depth 7

### 1.1 sg13g2_nand4_1

The chain runs through sg13g2_nand4_1_D_Y_A1B1C1 (negative_unate), with 23.4 fF on every stage output, a 96.6 ps input edge, a window of 5.81 ns an edge and a 10.0 ps maximum step. The fit per output edge is given below with its residuals over all 32 paths, in path sigmas.

| output edge | m | k | rho | rms residual | largest residual |
|---|---:|---:|---:|---:|---:|
| rise | 1.00031 | 0.06892 | +0.0550 | 0.136 | 0.292 |
| fall | 1.00181 | 0.06123 | +0.0550 | 0.136 | 0.292 |

The written table, read back from the AOCV file, is the following.

| output edge | sense | d1 | d2 | d3 | d4 | d5 | d6 | d7 | d8 |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| rise | early | 0.9314 | 0.9503 | 0.9584 | 0.9631 | 0.9663 | 0.9685 | 0.9703 | 0.9716 |
| rise | late | 1.0692 | 1.0504 | 1.0422 | 1.0375 | 1.0343 | 1.0321 | 1.0303 | 1.0290 |
| fall | early | 0.9406 | 0.9573 | 0.9646 | 0.9688 | 0.9716 | 0.9736 | 0.9751 | 0.9763 |
| fall | late | 1.0630 | 1.0463 | 1.0391 | 1.0349 | 1.0321 | 1.0300 | 1.0285 | 1.0273 |

The path statistics of the written seed follow. Path sigma is set beside the sum and the root-sum-square of the stage sigmas, each stage's sigma being that of its own delay.

| input | depth | output | nominal (ps) | mean (ps) | sigma (ps) | sum of stage sigmas (ps) | root-sum-square (ps) | late derate | early derate |
|---|---:|---|---:|---:|---:|---:|---:|---:|---:|
| rise | 1 | fall | 313.99 | 314.43 | 5.93 | 5.93 | 5.93 | 1.0581 | 0.9447 |
| rise | 2 | rise | 566.01 | 566.69 | 9.01 | 11.16 | 7.91 | 1.0490 | 0.9534 |
| rise | 3 | fall | 908.82 | 909.64 | 11.93 | 17.75 | 10.29 | 1.0403 | 0.9615 |
| rise | 4 | rise | 1161.05 | 1162.27 | 14.16 | 23.16 | 11.63 | 1.0376 | 0.9645 |
| rise | 5 | fall | 1503.88 | 1505.70 | 16.25 | 30.29 | 13.64 | 1.0336 | 0.9688 |
| rise | 6 | rise | 1756.11 | 1758.41 | 17.72 | 36.13 | 14.83 | 1.0316 | 0.9710 |
| rise | 7 | fall | 2098.95 | 2101.63 | 19.45 | 43.08 | 16.39 | 1.0291 | 0.9735 |
| rise | 8 | rise | 2339.72 | 2342.71 | 20.82 | 48.06 | 17.12 | 1.0280 | 0.9746 |
| fall | 1 | rise | 144.84 | 144.71 | 3.14 | 3.14 | 3.14 | 1.0642 | 0.9341 |
| fall | 2 | fall | 469.39 | 470.28 | 7.46 | 9.62 | 7.20 | 1.0496 | 0.9542 |
| fall | 3 | rise | 721.56 | 722.92 | 9.97 | 14.86 | 8.91 | 1.0433 | 0.9604 |
| fall | 4 | fall | 1055.37 | 1056.93 | 13.16 | 21.70 | 11.23 | 1.0389 | 0.9641 |
| fall | 5 | rise | 1307.57 | 1309.09 | 14.42 | 26.87 | 12.36 | 1.0342 | 0.9681 |
| fall | 6 | fall | 1641.39 | 1643.29 | 16.13 | 33.38 | 13.97 | 1.0306 | 0.9717 |
| fall | 7 | rise | 1893.59 | 1895.79 | 17.26 | 39.19 | 15.13 | 1.0285 | 0.9738 |
| fall | 8 | fall | 2206.15 | 2208.15 | 18.14 | 45.14 | 16.26 | 1.0256 | 0.9762 |

Each gate is applied at every depth, input edge and sense. Nominal chain: the OpenSTA arrival without derates against the nominal chain in ngspice, within 10%. Whole path: the derated OpenSTA arrival against mean plus or minus 3 sigma of the check seed (5000), within 10%. Variation part: derated minus nominal OpenSTA arrival against mean plus or minus 3 sigma minus the nominal chain, within 15% or 1 ps, on the written seed and, within 25% or 1 ps, on the check seed.

| input | depth | sense | OpenSTA nominal (ps) | ngspice nominal (ps) | nominal | OpenSTA derated (ps) | check (ps) | whole | OpenSTA variation (ps) | written (ps) | error (ps) | bound (ps) | check (ps) | error (ps) | bound (ps) | verdict |
|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| rise | 1 | early | 313.89 | 313.99 | -0.0% | 295.24 | 298.69 | -1.2% | -18.65 | -17.36 | -1.29 | 2.60 | -15.30 | -3.35 | 3.82 | pass |
| rise | 1 | late | 313.89 | 313.99 | -0.0% | 333.68 | 330.25 | +1.0% | 19.79 | 18.24 | +1.55 | 2.74 | 16.26 | +3.53 | 4.07 | pass |
| rise | 2 | early | 547.13 | 566.01 | -3.3% | 522.14 | 539.85 | -3.3% | -24.99 | -26.36 | +1.36 | 3.95 | -26.16 | +1.16 | 6.54 | pass |
| rise | 2 | late | 547.51 | 566.01 | -3.3% | 573.80 | 593.16 | -3.3% | 26.29 | 27.72 | -1.43 | 4.16 | 27.15 | -0.86 | 6.79 | pass |
| rise | 3 | early | 882.26 | 908.82 | -2.9% | 849.56 | 875.15 | -2.9% | -32.70 | -34.97 | +2.27 | 5.24 | -33.66 | +0.96 | 8.42 | pass |
| rise | 3 | late | 882.73 | 908.82 | -2.9% | 917.95 | 944.07 | -2.8% | 35.22 | 36.61 | -1.39 | 5.49 | 35.25 | -0.04 | 8.81 | pass |
| rise | 4 | early | 1115.61 | 1161.05 | -3.9% | 1078.13 | 1124.11 | -4.1% | -37.48 | -41.24 | +3.76 | 6.19 | -36.94 | -0.54 | 9.24 | pass |
| rise | 4 | late | 1116.47 | 1161.05 | -3.8% | 1156.62 | 1200.55 | -3.7% | 40.15 | 43.69 | -3.54 | 6.55 | 39.50 | +0.65 | 9.87 | pass |
| rise | 5 | early | 1450.75 | 1503.88 | -3.5% | 1407.03 | 1459.80 | -3.6% | -43.72 | -46.93 | +3.21 | 7.04 | -44.08 | +0.36 | 11.02 | pass |
| rise | 5 | late | 1451.71 | 1503.88 | -3.5% | 1499.31 | 1550.90 | -3.3% | 47.61 | 50.58 | -2.97 | 7.59 | 47.02 | +0.59 | 11.75 | pass |
| rise | 6 | early | 1684.10 | 1756.11 | -4.1% | 1636.09 | 1706.44 | -4.1% | -48.01 | -50.86 | +2.84 | 7.63 | -49.67 | +1.66 | 12.42 | pass |
| rise | 6 | late | 1685.44 | 1756.11 | -4.0% | 1737.50 | 1809.40 | -4.0% | 52.05 | 55.45 | -3.39 | 8.32 | 53.29 | -1.24 | 13.32 | pass |
| rise | 7 | early | 2019.25 | 2098.95 | -3.8% | 1965.62 | 2044.35 | -3.9% | -53.63 | -55.66 | +2.04 | 8.35 | -54.61 | +0.98 | 13.65 | pass |
| rise | 7 | late | 2020.68 | 2098.95 | -3.7% | 2079.57 | 2157.47 | -3.6% | 58.88 | 61.02 | -2.14 | 9.15 | 58.52 | +0.37 | 14.63 | pass |
| rise | 8 | early | 2242.89 | 2339.72 | -4.1% | 2185.47 | 2279.77 | -4.1% | -57.42 | -59.47 | +2.06 | 8.92 | -59.96 | +2.54 | 14.99 | pass |
| rise | 8 | late | 2244.33 | 2339.72 | -4.1% | 2307.14 | 2403.67 | -4.0% | 62.81 | 65.45 | -2.65 | 9.82 | 63.95 | -1.14 | 15.99 | pass |
| fall | 1 | early | 145.02 | 144.84 | +0.1% | 135.07 | 135.76 | -0.5% | -9.95 | -9.55 | -0.40 | 1.43 | -9.08 | -0.87 | 2.27 | pass |
| fall | 1 | late | 145.33 | 144.84 | +0.3% | 155.39 | 153.33 | +1.3% | 10.06 | 9.30 | +0.76 | 1.39 | 8.49 | +1.57 | 2.12 | pass |
| fall | 2 | early | 469.72 | 469.39 | +0.1% | 448.65 | 447.89 | +0.2% | -21.06 | -21.48 | +0.42 | 3.22 | -21.50 | +0.43 | 5.37 | pass |
| fall | 2 | late | 470.15 | 469.39 | +0.2% | 492.50 | 490.26 | +0.5% | 22.35 | 23.26 | -0.91 | 3.49 | 20.87 | +1.48 | 5.22 | pass |
| fall | 3 | early | 703.02 | 721.56 | -2.6% | 675.77 | 693.34 | -2.5% | -27.25 | -28.54 | +1.29 | 4.28 | -28.22 | +0.97 | 7.06 | pass |
| fall | 3 | late | 703.83 | 721.56 | -2.5% | 732.52 | 749.56 | -2.3% | 28.69 | 31.26 | -2.57 | 4.69 | 28.00 | +0.69 | 7.00 | pass |
| fall | 4 | early | 1038.15 | 1055.37 | -1.6% | 1003.59 | 1019.25 | -1.5% | -34.56 | -37.93 | +3.37 | 5.69 | -36.12 | +1.56 | 9.03 | pass |
| fall | 4 | late | 1039.06 | 1055.37 | -1.5% | 1076.28 | 1091.75 | -1.4% | 37.22 | 41.04 | -3.82 | 6.16 | 36.38 | +0.84 | 9.09 | pass |
| fall | 5 | early | 1271.50 | 1307.57 | -2.8% | 1232.11 | 1264.94 | -2.6% | -39.39 | -41.75 | +2.35 | 6.26 | -42.64 | +3.24 | 10.66 | pass |
| fall | 5 | late | 1272.80 | 1307.57 | -2.7% | 1315.00 | 1351.36 | -2.7% | 42.21 | 44.78 | -2.58 | 6.72 | 43.79 | -1.58 | 10.95 | pass |
| fall | 6 | early | 1606.65 | 1641.39 | -2.1% | 1561.12 | 1593.04 | -2.0% | -45.52 | -46.50 | +0.98 | 6.97 | -48.36 | +2.83 | 12.09 | pass |
| fall | 6 | late | 1608.03 | 1641.39 | -2.0% | 1657.58 | 1691.58 | -2.0% | 49.55 | 50.29 | -0.75 | 7.54 | 50.18 | -0.64 | 12.55 | pass |
| fall | 7 | early | 1840.00 | 1893.59 | -2.8% | 1790.12 | 1840.98 | -2.8% | -49.87 | -49.57 | -0.30 | 7.44 | -52.61 | +2.74 | 13.15 | pass |
| fall | 7 | late | 1841.77 | 1893.59 | -2.7% | 1895.82 | 1948.70 | -2.7% | 54.05 | 53.98 | +0.07 | 8.10 | 55.11 | -1.06 | 13.78 | pass |
| fall | 8 | early | 2154.12 | 2206.15 | -2.4% | 2099.17 | 2148.46 | -2.3% | -54.95 | -52.44 | -2.51 | 7.87 | -57.69 | +2.75 | 14.42 | pass |
| fall | 8 | late | 2155.98 | 2206.15 | -2.3% | 2216.25 | 2265.76 | -2.2% | 60.27 | 56.43 | +3.84 | 8.46 | 59.61 | +0.66 | 14.90 | pass |

Inside the bound: nominal chain 32 of 32, whole path 32 of 32, variation part 32 of 32, check-seed variation part 32 of 32. Monte Carlo core-seconds: 0 for the written seed and nominal chain, 0 for the check seed (0 where the result cache served the run).

### 1.2 sg13g2_buf_8

The chain runs through sg13g2_buf_8_A_X_none (positive_unate), with 23.4 fF on every stage output, a 96.6 ps input edge, a window of 1.28 ns an edge and a 2.0 ps maximum step. The fit per output edge is given below with its residuals over all 32 paths, in path sigmas.

| output edge | m | k | rho | rms residual | largest residual |
|---|---:|---:|---:|---:|---:|
| rise | 0.99960 | 0.04667 | +0.0281 | 0.103 | 0.262 |
| fall | 1.00039 | 0.04407 | +0.0281 | 0.103 | 0.262 |

The written table, read back from the AOCV file, is the following.

| output edge | sense | d1 | d2 | d3 | d4 | d5 | d6 | d7 | d8 |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| rise | early | 0.9529 | 0.9661 | 0.9719 | 0.9753 | 0.9776 | 0.9793 | 0.9805 | 0.9815 |
| rise | late | 1.0463 | 1.0331 | 1.0273 | 1.0239 | 1.0216 | 1.0199 | 1.0187 | 1.0176 |
| fall | early | 0.9563 | 0.9688 | 0.9742 | 0.9774 | 0.9796 | 0.9812 | 0.9824 | 0.9833 |
| fall | late | 1.0445 | 1.0320 | 1.0265 | 1.0233 | 1.0212 | 1.0196 | 1.0184 | 1.0174 |

The path statistics of the written seed follow. Path sigma is set beside the sum and the root-sum-square of the stage sigmas, each stage's sigma being that of its own delay.

| input | depth | output | nominal (ps) | mean (ps) | sigma (ps) | sum of stage sigmas (ps) | root-sum-square (ps) | late derate | early derate |
|---|---:|---|---:|---:|---:|---:|---:|---:|---:|
| rise | 1 | rise | 91.72 | 91.61 | 1.33 | 1.33 | 1.33 | 1.0425 | 0.9553 |
| rise | 2 | rise | 157.92 | 157.78 | 1.79 | 2.33 | 1.67 | 1.0332 | 0.9651 |
| rise | 3 | rise | 223.88 | 223.79 | 2.17 | 3.39 | 1.97 | 1.0287 | 0.9705 |
| rise | 4 | rise | 289.84 | 289.78 | 2.50 | 4.37 | 2.20 | 1.0257 | 0.9740 |
| rise | 5 | rise | 355.80 | 355.67 | 2.71 | 5.36 | 2.41 | 1.0225 | 0.9768 |
| rise | 6 | rise | 421.76 | 421.61 | 2.88 | 6.23 | 2.57 | 1.0201 | 0.9792 |
| rise | 7 | rise | 487.72 | 487.58 | 2.98 | 7.16 | 2.73 | 1.0180 | 0.9814 |
| rise | 8 | rise | 550.79 | 550.54 | 3.18 | 8.06 | 2.88 | 1.0169 | 0.9823 |
| fall | 1 | fall | 98.55 | 98.49 | 1.41 | 1.41 | 1.41 | 1.0423 | 0.9565 |
| fall | 2 | fall | 169.41 | 169.43 | 1.81 | 2.52 | 1.79 | 1.0322 | 0.9681 |
| fall | 3 | fall | 239.94 | 239.98 | 2.09 | 3.56 | 2.07 | 1.0263 | 0.9741 |
| fall | 4 | fall | 310.48 | 310.61 | 2.39 | 4.65 | 2.34 | 1.0235 | 0.9774 |
| fall | 5 | fall | 381.02 | 381.16 | 2.68 | 5.77 | 2.60 | 1.0215 | 0.9793 |
| fall | 6 | fall | 451.56 | 451.77 | 2.88 | 6.86 | 2.82 | 1.0196 | 0.9813 |
| fall | 7 | fall | 522.09 | 522.38 | 3.15 | 7.90 | 3.00 | 1.0187 | 0.9825 |
| fall | 8 | fall | 589.91 | 590.20 | 3.34 | 9.01 | 3.20 | 1.0175 | 0.9835 |

Each gate is applied at every depth, input edge and sense. Nominal chain: the OpenSTA arrival without derates against the nominal chain in ngspice, within 10%. Whole path: the derated OpenSTA arrival against mean plus or minus 3 sigma of the check seed (5000), within 10%. Variation part: derated minus nominal OpenSTA arrival against mean plus or minus 3 sigma minus the nominal chain, within 15% or 1 ps, on the written seed and, within 25% or 1 ps, on the check seed.

| input | depth | sense | OpenSTA nominal (ps) | ngspice nominal (ps) | nominal | OpenSTA derated (ps) | check (ps) | whole | OpenSTA variation (ps) | written (ps) | error (ps) | bound (ps) | check (ps) | error (ps) | bound (ps) | verdict |
|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| rise | 1 | early | 91.80 | 91.72 | +0.1% | 87.48 | 88.02 | -0.6% | -4.32 | -4.10 | -0.22 | 1.00 | -3.70 | -0.62 | 1.00 | pass |
| rise | 1 | late | 91.80 | 91.72 | +0.1% | 96.05 | 95.45 | +0.6% | 4.25 | 3.89 | +0.35 | 1.00 | 3.73 | +0.52 | 1.00 | pass |
| rise | 2 | early | 154.62 | 157.92 | -2.1% | 149.38 | 152.99 | -2.4% | -5.24 | -5.52 | +0.28 | 1.00 | -4.93 | -0.31 | 1.23 | pass |
| rise | 2 | late | 154.62 | 157.92 | -2.1% | 159.73 | 162.98 | -2.0% | 5.11 | 5.24 | -0.13 | 1.00 | 5.06 | +0.05 | 1.27 | pass |
| rise | 3 | early | 216.74 | 223.88 | -3.2% | 210.65 | 217.79 | -3.3% | -6.09 | -6.60 | +0.51 | 1.00 | -6.09 | +0.00 | 1.52 | pass |
| rise | 3 | late | 216.74 | 223.88 | -3.2% | 222.66 | 229.91 | -3.2% | 5.91 | 6.43 | -0.51 | 1.00 | 6.03 | -0.12 | 1.51 | pass |
| rise | 4 | early | 278.86 | 289.84 | -3.8% | 271.97 | 282.71 | -3.8% | -6.89 | -7.55 | +0.66 | 1.13 | -7.13 | +0.24 | 1.78 | pass |
| rise | 4 | late | 278.86 | 289.84 | -3.8% | 285.52 | 296.89 | -3.8% | 6.66 | 7.44 | -0.77 | 1.12 | 7.06 | -0.39 | 1.76 | pass |
| rise | 5 | early | 340.98 | 355.80 | -4.2% | 333.34 | 347.98 | -4.2% | -7.64 | -8.27 | +0.63 | 1.24 | -7.81 | +0.17 | 1.95 | pass |
| rise | 5 | late | 340.98 | 355.80 | -4.2% | 348.35 | 363.56 | -4.2% | 7.37 | 8.01 | -0.65 | 1.20 | 7.76 | -0.40 | 1.94 | pass |
| rise | 6 | early | 403.10 | 421.76 | -4.4% | 394.74 | 413.12 | -4.4% | -8.36 | -8.78 | +0.42 | 1.32 | -8.64 | +0.28 | 2.16 | pass |
| rise | 6 | late | 403.10 | 421.76 | -4.4% | 411.14 | 430.17 | -4.4% | 8.04 | 8.50 | -0.46 | 1.27 | 8.41 | -0.37 | 2.10 | pass |
| rise | 7 | early | 465.22 | 487.72 | -4.6% | 456.17 | 478.35 | -4.6% | -9.06 | -9.07 | +0.01 | 1.36 | -9.37 | +0.31 | 2.34 | pass |
| rise | 7 | late | 465.22 | 487.72 | -4.6% | 473.91 | 496.85 | -4.6% | 8.68 | 8.79 | -0.11 | 1.32 | 9.13 | -0.45 | 2.28 | pass |
| rise | 8 | early | 524.36 | 550.79 | -4.8% | 514.68 | 540.76 | -4.8% | -9.68 | -9.77 | +0.10 | 1.47 | -10.03 | +0.36 | 2.51 | pass |
| rise | 8 | late | 524.36 | 550.79 | -4.8% | 533.61 | 560.40 | -4.8% | 9.25 | 9.28 | -0.03 | 1.39 | 9.61 | -0.36 | 2.40 | pass |
| fall | 1 | early | 98.53 | 98.55 | -0.0% | 94.23 | 94.77 | -0.6% | -4.30 | -4.28 | -0.02 | 1.00 | -3.77 | -0.53 | 1.00 | pass |
| fall | 1 | late | 98.53 | 98.55 | -0.0% | 102.92 | 102.25 | +0.6% | 4.38 | 4.17 | +0.21 | 1.00 | 3.71 | +0.67 | 1.00 | pass |
| fall | 2 | early | 167.96 | 169.41 | -0.9% | 162.72 | 164.29 | -1.0% | -5.24 | -5.40 | +0.16 | 1.00 | -5.11 | -0.13 | 1.28 | pass |
| fall | 2 | late | 167.96 | 169.41 | -0.9% | 173.33 | 174.50 | -0.7% | 5.37 | 5.46 | -0.08 | 1.00 | 5.10 | +0.28 | 1.27 | pass |
| fall | 3 | early | 236.71 | 239.94 | -1.3% | 230.61 | 233.41 | -1.2% | -6.10 | -6.22 | +0.13 | 1.00 | -6.53 | +0.44 | 1.63 | pass |
| fall | 3 | late | 236.71 | 239.94 | -1.3% | 242.99 | 246.42 | -1.4% | 6.28 | 6.30 | -0.02 | 1.00 | 6.48 | -0.20 | 1.62 | pass |
| fall | 4 | early | 305.45 | 310.48 | -1.6% | 298.56 | 303.01 | -1.5% | -6.89 | -7.03 | +0.14 | 1.05 | -7.47 | +0.58 | 1.87 | pass |
| fall | 4 | late | 305.45 | 310.48 | -1.6% | 312.58 | 317.69 | -1.6% | 7.13 | 7.29 | -0.16 | 1.09 | 7.21 | -0.08 | 1.80 | pass |
| fall | 5 | early | 374.19 | 381.02 | -1.8% | 366.56 | 372.64 | -1.6% | -7.63 | -7.90 | +0.27 | 1.18 | -8.38 | +0.75 | 2.10 | pass |
| fall | 5 | late | 374.19 | 381.02 | -1.8% | 382.12 | 389.19 | -1.8% | 7.92 | 8.18 | -0.25 | 1.23 | 8.17 | -0.24 | 2.04 | pass |
| fall | 6 | early | 442.94 | 451.56 | -1.9% | 434.60 | 442.29 | -1.7% | -8.34 | -8.42 | +0.09 | 1.26 | -9.27 | +0.93 | 2.32 | pass |
| fall | 6 | late | 442.94 | 451.56 | -1.9% | 451.62 | 460.67 | -2.0% | 8.68 | 8.85 | -0.17 | 1.33 | 9.12 | -0.43 | 2.28 | pass |
| fall | 7 | early | 511.68 | 522.09 | -2.0% | 502.67 | 512.10 | -1.8% | -9.01 | -9.16 | +0.15 | 1.37 | -10.00 | +0.98 | 2.50 | pass |
| fall | 7 | late | 511.68 | 522.09 | -2.0% | 521.09 | 531.87 | -2.0% | 9.41 | 9.74 | -0.33 | 1.46 | 9.77 | -0.36 | 2.44 | pass |
| fall | 8 | early | 577.71 | 589.91 | -2.1% | 568.09 | 579.21 | -1.9% | -9.62 | -9.73 | +0.11 | 1.46 | -10.70 | +1.08 | 2.68 | pass |
| fall | 8 | late | 577.71 | 589.91 | -2.1% | 587.78 | 600.33 | -2.1% | 10.07 | 10.31 | -0.23 | 1.55 | 10.41 | -0.34 | 2.60 | pass |

Inside the bound: nominal chain 32 of 32, whole path 32 of 32, variation part 32 of 32, check-seed variation part 32 of 32. Monte Carlo core-seconds: 0 for the written seed and nominal chain, 0 for the check seed (0 where the result cache served the run).

### 1.3 Seed-to-seed spread of the variation part

The sg13g2_nand4_1 chain was run under 5 base seeds (1000, 2000, 3000, 4000, 5000). For each depth, input edge and sense the variation part (mean plus or minus 3 sigma minus nominal) has a standard deviation across seeds, here over its mean. The median is 4.7% and the largest 8.1%, so the difference of two seeds has a standard deviation of about 6.7% (median). That spread is the basis of the 25% check-seed bound. A halved sigma moves the variation part by about half. As a score, the variation parts of the written seed (1000) and the check seed (5000) differ by a median of 4.2% and at most 13.5% over the 32 paths, against the spread above.

| input | sense | d1 | d2 | d3 | d4 | d5 | d6 | d7 | d8 |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| rise | early | 7.1% | 5.7% | 4.8% | 7.2% | 4.4% | 5.0% | 4.2% | 3.8% |
| rise | late | 5.8% | 4.0% | 2.4% | 4.0% | 4.2% | 5.2% | 4.2% | 5.4% |
| fall | early | 2.4% | 4.6% | 6.7% | 5.0% | 3.3% | 3.6% | 3.0% | 4.9% |
| fall | late | 4.6% | 4.5% | 5.5% | 6.0% | 4.2% | 5.4% | 6.6% | 8.1% |
