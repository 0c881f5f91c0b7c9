# AOCV depth derates

Run: `vexarc aocv config/full.toml`, configuration full, commit 358565935fb6, started 2026-12-21 14:09 UTC. Verdict: pass.

## 1. typ_1p20V_25C

Each derate is the mean plus or minus 3 sigma over nominal of an eight-stage chain of each cell through its slowest arc, 200 samples of the kit's mismatch section (mos_tt_mismatch), fitted against depth as m plus or minus k sqrt((1 + (d - 1) rho) / d) per output edge. The table applies to a cell arc by the edge at the arc's output. OpenSTA keys a cell delay derate by the edge at the arc's input, so the playback sets an inverting cell's fall table as its -rise derate.

These cells' derates are left out of the written library, as signoff/pending lists them:

- sg13g2_inv_1: left out of the full configuration's library: whole path -10.6% against the 10% bound at depth 8 (input fall, early, OpenSTA 907.48 ps against 1015.25 ps under seed 5000), and the variation part -5.36 ps against 3.75 ps at depth 4 (input fall, late; vexarc aocv config/full.toml at f8574f4); OpenSTA times the nominal chain 10.3% fast at depth 8 (project:unbuilt:driver_waveform)
- sg13g2_mux2_1: left out of the full configuration's library: check-seed variation part +3.12 ps against 2.88 ps at depth 1 (input rise, late, OpenSTA 14.65 ps against 11.53 ps under seed 5000, where the written seed gives 13.06 ps; vexarc aocv config/full.toml at f8574f4)
- sg13g2_nand2_1: left out of the full configuration's library: variation part -3.79 ps against 3.55 ps at depth 3 (input fall, late, OpenSTA 19.88 ps against 23.67 ps; vexarc aocv config/full.toml at f8574f4); OpenSTA times the nominal chain 7.7% fast at depth 8 (project:unbuilt:driver_waveform)

### 1.1 sg13g2_nand4_1

The chain runs through sg13g2_nand4_1_D_Y_A1B1C1 (negative_unate), with 23.4 fF on every stage output, a 96.6 ps input ramp, a window of 4.99 ns an edge and a 10.0 ps maximum step. The fit per output edge is given below with its residuals over all 32 paths, in path sigmas.

| output edge | m | k | rho | rms residual | largest residual |
|---|---:|---:|---:|---:|---:|
| rise | 1.00027 | 0.06937 | +0.0542 | 0.136 | 0.289 |
| fall | 1.00183 | 0.06115 | +0.0542 | 0.136 | 0.289 |

The written table, read back from the AOCV file, is the following.

| output edge | sense | d1 | d2 | d3 | d4 | d5 | d6 | d7 | d8 |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| rise | early | 0.9309 | 0.9499 | 0.9581 | 0.9629 | 0.9661 | 0.9683 | 0.9701 | 0.9715 |
| rise | late | 1.0696 | 1.0506 | 1.0424 | 1.0377 | 1.0345 | 1.0322 | 1.0305 | 1.0291 |
| fall | early | 0.9407 | 0.9574 | 0.9647 | 0.9689 | 0.9717 | 0.9737 | 0.9752 | 0.9764 |
| fall | late | 1.0630 | 1.0462 | 1.0390 | 1.0348 | 1.0320 | 1.0300 | 1.0284 | 1.0272 |

The path statistics of the written seed follow. Path sigma is set beside the sum and the root-sum-square of the stage sigmas, each stage's sigma being that of its own delay.

| input | depth | output | nominal (ps) | mean (ps) | sigma (ps) | sum of stage sigmas (ps) | root-sum-square (ps) | late derate | early derate |
|---|---:|---|---:|---:|---:|---:|---:|---:|---:|
| rise | 1 | fall | 314.78 | 315.22 | 5.94 | 5.94 | 5.94 | 1.0580 | 0.9448 |
| rise | 2 | rise | 566.81 | 567.48 | 9.02 | 11.17 | 7.91 | 1.0489 | 0.9535 |
| rise | 3 | fall | 909.61 | 910.43 | 11.93 | 17.76 | 10.30 | 1.0403 | 0.9615 |
| rise | 4 | rise | 1161.84 | 1163.07 | 14.16 | 23.17 | 11.63 | 1.0376 | 0.9645 |
| rise | 5 | fall | 1504.66 | 1506.49 | 16.26 | 30.29 | 13.64 | 1.0336 | 0.9688 |
| rise | 6 | rise | 1756.90 | 1759.20 | 17.72 | 36.13 | 14.84 | 1.0316 | 0.9710 |
| rise | 7 | fall | 2099.73 | 2102.43 | 19.45 | 43.09 | 16.39 | 1.0291 | 0.9735 |
| rise | 8 | rise | 2340.50 | 2343.51 | 20.83 | 48.06 | 17.13 | 1.0280 | 0.9746 |
| fall | 1 | rise | 142.30 | 142.16 | 3.11 | 3.11 | 3.11 | 1.0646 | 0.9335 |
| fall | 2 | fall | 466.65 | 467.54 | 7.44 | 9.59 | 7.19 | 1.0497 | 0.9541 |
| fall | 3 | rise | 718.82 | 720.17 | 9.95 | 14.82 | 8.89 | 1.0434 | 0.9604 |
| fall | 4 | fall | 1052.39 | 1053.93 | 13.15 | 21.66 | 11.21 | 1.0390 | 0.9640 |
| fall | 5 | rise | 1304.59 | 1306.09 | 14.41 | 26.83 | 12.35 | 1.0343 | 0.9680 |
| fall | 6 | fall | 1638.15 | 1640.04 | 16.12 | 33.34 | 13.96 | 1.0307 | 0.9716 |
| fall | 7 | rise | 1890.35 | 1892.54 | 17.25 | 39.14 | 15.12 | 1.0285 | 0.9738 |
| fall | 8 | fall | 2202.66 | 2204.65 | 18.13 | 45.09 | 16.25 | 1.0256 | 0.9762 |

Each gate is applied at every depth, input edge and sense. Whole path: the derated OpenSTA arrival against mean plus or minus 3 sigma of the check seed (5000), within 10%. Variation part: derated minus nominal OpenSTA arrival against mean plus or minus 3 sigma minus the nominal chain, within 15% or 1 ps, on the written seed and, within 25% or 1 ps, on the check seed.

| input | depth | sense | OpenSTA nominal (ps) | OpenSTA derated (ps) | check (ps) | whole | OpenSTA variation (ps) | written (ps) | error (ps) | bound (ps) | check (ps) | error (ps) | bound (ps) | verdict |
|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| rise | 1 | early | 314.58 | 295.92 | 299.47 | -1.2% | -18.66 | -17.38 | -1.28 | 2.61 | -15.32 | -3.34 | 3.83 | pass |
| rise | 1 | late | 314.58 | 334.39 | 331.06 | +1.0% | 19.81 | 18.26 | +1.56 | 2.74 | 16.28 | +3.53 | 4.07 | pass |
| rise | 2 | early | 550.05 | 524.87 | 540.63 | -2.9% | -25.19 | -26.38 | +1.20 | 3.96 | -26.18 | +0.99 | 6.54 | pass |
| rise | 2 | late | 550.05 | 576.52 | 593.97 | -2.9% | 26.47 | 27.73 | -1.26 | 4.16 | 27.16 | -0.69 | 6.79 | pass |
| rise | 3 | early | 883.63 | 850.86 | 875.94 | -2.9% | -32.77 | -34.98 | +2.21 | 5.25 | -33.67 | +0.91 | 8.42 | pass |
| rise | 3 | late | 883.63 | 918.90 | 944.87 | -2.7% | 35.27 | 36.62 | -1.35 | 5.49 | 35.26 | +0.01 | 8.82 | pass |
| rise | 4 | early | 1119.11 | 1081.44 | 1124.89 | -3.9% | -37.66 | -41.25 | +3.59 | 6.19 | -36.95 | -0.71 | 9.24 | pass |
| rise | 4 | late | 1119.11 | 1159.40 | 1201.35 | -3.5% | 40.30 | 43.70 | -3.41 | 6.56 | 39.51 | +0.78 | 9.88 | pass |
| rise | 5 | early | 1452.68 | 1408.88 | 1460.58 | -3.5% | -43.80 | -46.94 | +3.13 | 7.04 | -44.08 | +0.28 | 11.02 | pass |
| rise | 5 | late | 1452.68 | 1500.34 | 1551.70 | -3.3% | 47.66 | 50.60 | -2.94 | 7.59 | 47.04 | +0.62 | 11.76 | pass |
| rise | 6 | early | 1688.16 | 1639.97 | 1707.23 | -3.9% | -48.19 | -50.87 | +2.68 | 7.63 | -49.68 | +1.49 | 12.42 | pass |
| rise | 6 | late | 1688.16 | 1740.33 | 1810.20 | -3.9% | 52.17 | 55.46 | -3.29 | 8.32 | 53.30 | -1.12 | 13.32 | pass |
| rise | 7 | early | 2021.73 | 1968.02 | 2045.13 | -3.8% | -53.71 | -55.67 | +1.96 | 8.35 | -54.60 | +0.89 | 13.65 | pass |
| rise | 7 | late | 2021.73 | 2080.65 | 2158.27 | -3.6% | 58.92 | 61.05 | -2.13 | 9.16 | 58.53 | +0.39 | 14.63 | pass |
| rise | 8 | early | 2248.71 | 2191.10 | 2280.55 | -3.9% | -57.62 | -59.48 | +1.86 | 8.92 | -59.95 | +2.33 | 14.99 | pass |
| rise | 8 | late | 2248.71 | 2311.66 | 2404.47 | -3.9% | 62.95 | 65.48 | -2.54 | 9.82 | 63.96 | -1.01 | 15.99 | pass |
| fall | 1 | early | 142.34 | 132.50 | 133.31 | -0.6% | -9.83 | -9.46 | -0.38 | 1.42 | -8.99 | -0.85 | 2.25 | pass |
| fall | 1 | late | 142.34 | 152.25 | 150.68 | +1.0% | 9.91 | 9.19 | +0.73 | 1.38 | 8.38 | +1.53 | 2.09 | pass |
| fall | 2 | early | 467.14 | 446.18 | 445.20 | +0.2% | -20.95 | -21.43 | +0.48 | 3.22 | -21.45 | +0.49 | 5.36 | pass |
| fall | 2 | late | 467.14 | 489.36 | 487.47 | +0.4% | 22.22 | 23.21 | -0.99 | 3.48 | 20.82 | +1.40 | 5.21 | pass |
| fall | 3 | early | 702.61 | 675.31 | 690.63 | -2.2% | -27.30 | -28.50 | +1.20 | 4.27 | -28.19 | +0.88 | 7.05 | pass |
| fall | 3 | late | 702.61 | 731.31 | 746.78 | -2.1% | 28.70 | 31.22 | -2.52 | 4.68 | 27.96 | +0.74 | 6.99 | pass |
| fall | 4 | early | 1036.19 | 1001.66 | 1016.29 | -1.4% | -34.52 | -37.90 | +3.38 | 5.69 | -36.10 | +1.58 | 9.03 | pass |
| fall | 4 | late | 1036.19 | 1073.33 | 1088.73 | -1.4% | 37.14 | 40.99 | -3.85 | 6.15 | 36.34 | +0.81 | 9.08 | pass |
| fall | 5 | early | 1271.66 | 1232.19 | 1261.97 | -2.4% | -39.47 | -41.73 | +2.26 | 6.26 | -42.62 | +3.15 | 10.66 | pass |
| fall | 5 | late | 1271.66 | 1313.88 | 1348.34 | -2.6% | 42.22 | 44.73 | -2.51 | 6.71 | 43.74 | -1.52 | 10.94 | pass |
| fall | 6 | early | 1605.24 | 1559.73 | 1589.81 | -1.9% | -45.51 | -46.47 | +0.96 | 6.97 | -48.34 | +2.83 | 12.08 | pass |
| fall | 6 | late | 1605.24 | 1654.72 | 1688.30 | -2.0% | 49.48 | 50.25 | -0.77 | 7.54 | 50.15 | -0.67 | 12.54 | pass |
| fall | 7 | early | 1840.71 | 1790.76 | 1837.75 | -2.6% | -49.96 | -49.54 | -0.42 | 7.43 | -52.59 | +2.63 | 13.15 | pass |
| fall | 7 | late | 1840.71 | 1894.77 | 1945.43 | -2.6% | 54.06 | 53.93 | +0.12 | 8.09 | 55.08 | -1.02 | 13.77 | pass |
| fall | 8 | early | 2153.25 | 2098.31 | 2144.98 | -2.2% | -54.95 | -52.41 | -2.54 | 7.86 | -57.68 | +2.74 | 14.42 | pass |
| fall | 8 | late | 2153.25 | 2213.44 | 2262.25 | -2.2% | 60.19 | 56.39 | +3.80 | 8.46 | 59.59 | +0.60 | 14.90 | pass |

Inside the bound: whole path 32 of 32, variation part 32 of 32, check-seed variation part 32 of 32. Monte Carlo core-seconds: 0 for the written seed and nominal chain, 0 for the check seed (0 where the result cache served the run).

### 1.2 sg13g2_a221oi_1

The chain runs through sg13g2_a221oi_1_A2_Y_A11B11B20C10 (negative_unate), with 23.4 fF on every stage output, a 96.6 ps input ramp, a window of 6.12 ns an edge and a 10.0 ps maximum step. The fit per output edge is given below with its residuals over all 32 paths, in path sigmas.

| output edge | m | k | rho | rms residual | largest residual |
|---|---:|---:|---:|---:|---:|
| rise | 0.99952 | 0.04795 | +0.0453 | 0.223 | 0.368 |
| fall | 1.00054 | 0.08277 | +0.0453 | 0.223 | 0.368 |

The written table, read back from the AOCV file, is the following.

| output edge | sense | d1 | d2 | d3 | d4 | d5 | d6 | d7 | d8 |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| rise | early | 0.9516 | 0.9649 | 0.9706 | 0.9740 | 0.9762 | 0.9778 | 0.9791 | 0.9801 |
| rise | late | 1.0475 | 1.0342 | 1.0284 | 1.0251 | 1.0228 | 1.0212 | 1.0200 | 1.0190 |
| fall | early | 0.9178 | 0.9407 | 0.9506 | 0.9564 | 0.9603 | 0.9631 | 0.9653 | 0.9670 |
| fall | late | 1.0833 | 1.0604 | 1.0504 | 1.0446 | 1.0408 | 1.0380 | 1.0358 | 1.0341 |

The path statistics of the written seed follow. Path sigma is set beside the sum and the root-sum-square of the stage sigmas, each stage's sigma being that of its own delay.

| input | depth | output | nominal (ps) | mean (ps) | sigma (ps) | sum of stage sigmas (ps) | root-sum-square (ps) | late derate | early derate |
|---|---:|---|---:|---:|---:|---:|---:|---:|---:|
| rise | 1 | fall | 193.52 | 193.95 | 4.88 | 4.88 | 4.88 | 1.0779 | 0.9265 |
| rise | 2 | rise | 609.85 | 610.47 | 9.11 | 11.42 | 8.16 | 1.0458 | 0.9562 |
| rise | 3 | fall | 925.03 | 924.30 | 12.39 | 20.12 | 11.93 | 1.0394 | 0.9590 |
| rise | 4 | rise | 1348.06 | 1346.93 | 14.19 | 26.51 | 13.53 | 1.0307 | 0.9676 |
| rise | 5 | fall | 1663.29 | 1661.65 | 17.30 | 36.36 | 16.74 | 1.0302 | 0.9678 |
| rise | 6 | rise | 2086.30 | 2085.05 | 18.70 | 42.59 | 17.86 | 1.0263 | 0.9725 |
| rise | 7 | fall | 2401.54 | 2400.29 | 20.69 | 52.38 | 20.37 | 1.0253 | 0.9736 |
| rise | 8 | rise | 2798.12 | 2796.35 | 21.41 | 58.07 | 21.15 | 1.0223 | 0.9764 |
| fall | 1 | rise | 368.77 | 368.39 | 5.33 | 5.33 | 5.33 | 1.0423 | 0.9556 |
| fall | 2 | fall | 681.53 | 681.73 | 11.81 | 15.44 | 11.43 | 1.0523 | 0.9483 |
| fall | 3 | rise | 1092.08 | 1092.48 | 13.98 | 21.22 | 12.81 | 1.0388 | 0.9620 |
| fall | 4 | fall | 1405.11 | 1405.69 | 17.54 | 31.96 | 16.71 | 1.0379 | 0.9630 |
| fall | 5 | rise | 1815.68 | 1816.85 | 19.38 | 37.92 | 17.74 | 1.0327 | 0.9686 |
| fall | 6 | fall | 2128.72 | 2130.10 | 21.51 | 46.74 | 19.82 | 1.0310 | 0.9703 |
| fall | 7 | rise | 2539.28 | 2540.65 | 22.67 | 52.80 | 20.72 | 1.0273 | 0.9738 |
| fall | 8 | fall | 2838.54 | 2840.58 | 24.41 | 61.97 | 22.66 | 1.0265 | 0.9749 |

Each gate is applied at every depth, input edge and sense. Whole path: the derated OpenSTA arrival against mean plus or minus 3 sigma of the check seed (5000), within 10%. Variation part: derated minus nominal OpenSTA arrival against mean plus or minus 3 sigma minus the nominal chain, within 15% or 1 ps, on the written seed and, within 25% or 1 ps, on the check seed.

| input | depth | sense | OpenSTA nominal (ps) | OpenSTA derated (ps) | check (ps) | whole | OpenSTA variation (ps) | written (ps) | error (ps) | bound (ps) | check (ps) | error (ps) | bound (ps) | verdict |
|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| rise | 1 | early | 195.24 | 179.19 | 178.83 | +0.2% | -16.06 | -14.22 | -1.83 | 2.13 | -14.69 | -1.36 | 3.67 | pass |
| rise | 1 | late | 195.24 | 211.51 | 207.19 | +2.1% | 16.26 | 15.08 | +1.18 | 2.26 | 13.67 | +2.60 | 3.42 | pass |
| rise | 2 | early | 598.70 | 572.95 | 584.17 | -1.9% | -25.76 | -26.73 | +0.97 | 4.01 | -25.68 | -0.07 | 6.42 | pass |
| rise | 2 | late | 598.70 | 624.28 | 634.33 | -1.6% | 25.58 | 27.96 | -2.38 | 4.19 | 24.47 | +1.11 | 6.12 | pass |
| rise | 3 | early | 899.05 | 862.73 | 882.98 | -2.3% | -36.32 | -37.88 | +1.56 | 5.68 | -42.05 | +5.72 | 10.51 | pass |
| rise | 3 | late | 899.05 | 935.52 | 964.64 | -3.0% | 36.47 | 36.43 | +0.04 | 5.46 | 39.61 | -3.14 | 9.90 | pass |
| rise | 4 | early | 1307.84 | 1265.11 | 1300.57 | -2.7% | -42.74 | -43.70 | +0.97 | 6.56 | -47.49 | +4.75 | 11.87 | pass |
| rise | 4 | late | 1307.84 | 1350.34 | 1393.26 | -3.1% | 42.49 | 41.44 | +1.05 | 6.22 | 45.20 | -2.71 | 11.30 | pass |
| rise | 5 | early | 1608.25 | 1557.34 | 1606.93 | -3.1% | -50.91 | -53.52 | +2.61 | 8.03 | -56.35 | +5.44 | 14.09 | pass |
| rise | 5 | late | 1608.25 | 1659.24 | 1718.29 | -3.4% | 50.99 | 50.25 | +0.74 | 7.54 | 55.01 | -4.02 | 13.75 | pass |
| rise | 6 | early | 2017.05 | 1960.63 | 2026.20 | -3.2% | -56.41 | -57.36 | +0.94 | 8.60 | -60.11 | +3.69 | 15.03 | pass |
| rise | 6 | late | 2017.05 | 2073.14 | 2147.47 | -3.5% | 56.10 | 54.84 | +1.26 | 8.23 | 61.17 | -5.07 | 15.29 | pass |
| rise | 7 | early | 2317.45 | 2253.82 | 2331.91 | -3.3% | -63.63 | -63.32 | -0.31 | 9.50 | -69.63 | +6.00 | 17.41 | pass |
| rise | 7 | late | 2317.45 | 2381.09 | 2472.54 | -3.7% | 63.64 | 60.83 | +2.81 | 9.12 | 71.00 | -7.36 | 17.75 | pass |
| rise | 8 | early | 2701.81 | 2633.58 | 2726.01 | -3.4% | -68.23 | -66.00 | -2.23 | 9.90 | -72.11 | +3.88 | 18.03 | pass |
| rise | 8 | late | 2701.81 | 2769.68 | 2870.55 | -3.5% | 67.87 | 62.47 | +5.40 | 9.37 | 72.44 | -4.57 | 18.11 | pass |
| fall | 1 | early | 375.72 | 357.52 | 352.24 | +1.5% | -18.20 | -16.36 | -1.83 | 2.45 | -16.53 | -1.67 | 4.13 | pass |
| fall | 1 | late | 375.72 | 393.55 | 384.34 | +2.4% | 17.83 | 15.61 | +2.23 | 2.34 | 15.57 | +2.26 | 3.89 | pass |
| fall | 2 | early | 676.02 | 645.01 | 647.39 | -0.4% | -31.01 | -35.23 | +4.22 | 5.28 | -34.14 | +3.13 | 8.53 | pass |
| fall | 2 | late | 676.02 | 706.99 | 716.12 | -1.3% | 30.98 | 35.62 | -4.65 | 5.34 | 34.58 | -3.61 | 8.65 | pass |
| fall | 3 | early | 1084.80 | 1046.92 | 1050.31 | -0.3% | -37.88 | -41.55 | +3.67 | 6.23 | -41.76 | +3.88 | 10.44 | pass |
| fall | 3 | late | 1084.80 | 1122.26 | 1133.94 | -1.0% | 37.45 | 42.36 | -4.91 | 6.35 | 41.86 | -4.41 | 10.47 | pass |
| fall | 4 | early | 1385.21 | 1338.62 | 1354.53 | -1.2% | -46.59 | -52.06 | +5.47 | 7.81 | -50.58 | +3.99 | 12.64 | pass |
| fall | 4 | late | 1385.21 | 1431.70 | 1456.82 | -1.7% | 46.49 | 53.21 | -6.72 | 7.98 | 51.71 | -5.22 | 12.93 | pass |
| fall | 5 | early | 1794.00 | 1741.78 | 1761.65 | -1.1% | -52.22 | -56.98 | +4.76 | 8.55 | -54.03 | +1.81 | 13.51 | pass |
| fall | 5 | late | 1794.00 | 1845.73 | 1870.82 | -1.3% | 51.73 | 59.32 | -7.60 | 8.90 | 55.14 | -3.42 | 13.79 | pass |
| fall | 6 | early | 2094.41 | 2034.73 | 2068.60 | -1.6% | -59.68 | -63.15 | +3.48 | 9.47 | -60.13 | +0.45 | 15.03 | pass |
| fall | 6 | late | 2094.41 | 2153.91 | 2190.16 | -1.7% | 59.50 | 65.90 | -6.40 | 9.88 | 61.43 | -1.93 | 15.36 | pass |
| fall | 7 | early | 2503.20 | 2438.39 | 2473.44 | -1.4% | -64.82 | -66.65 | +1.84 | 10.00 | -65.85 | +1.03 | 16.46 | pass |
| fall | 7 | late | 2503.20 | 2567.45 | 2606.24 | -1.5% | 64.25 | 69.39 | -5.14 | 10.41 | 66.96 | -2.71 | 16.74 | pass |
| fall | 8 | early | 2792.00 | 2720.75 | 2766.05 | -1.6% | -71.25 | -71.17 | -0.08 | 10.68 | -72.49 | +1.24 | 18.12 | pass |
| fall | 8 | late | 2792.00 | 2863.00 | 2912.78 | -1.7% | 71.00 | 75.26 | -4.26 | 11.29 | 74.24 | -3.24 | 18.56 | pass |

Inside the bound: whole path 32 of 32, variation part 32 of 32, check-seed variation part 32 of 32. Monte Carlo core-seconds: 0 for the written seed and nominal chain, 0 for the check seed (0 where the result cache served the run).

### 1.3 sg13g2_buf_8

The chain runs through sg13g2_buf_8_A_X_none (positive_unate), with 23.4 fF on every stage output, a 96.6 ps input ramp, a window of 1.13 ns an edge and a 2.0 ps maximum step. The fit per output edge is given below with its residuals over all 32 paths, in path sigmas.

| output edge | m | k | rho | rms residual | largest residual |
|---|---:|---:|---:|---:|---:|
| rise | 0.99961 | 0.04359 | +0.0531 | 0.134 | 0.324 |
| fall | 1.00039 | 0.04101 | +0.0531 | 0.134 | 0.324 |

The written table, read back from the AOCV file, is the following.

| output edge | sense | d1 | d2 | d3 | d4 | d5 | d6 | d7 | d8 |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| rise | early | 0.9560 | 0.9680 | 0.9731 | 0.9761 | 0.9781 | 0.9796 | 0.9807 | 0.9816 |
| rise | late | 1.0432 | 1.0312 | 1.0261 | 1.0231 | 1.0211 | 1.0196 | 1.0185 | 1.0177 |
| fall | early | 0.9594 | 0.9706 | 0.9755 | 0.9783 | 0.9802 | 0.9816 | 0.9826 | 0.9834 |
| fall | late | 1.0414 | 1.0302 | 1.0253 | 1.0225 | 1.0206 | 1.0192 | 1.0182 | 1.0174 |

The path statistics of the written seed follow. Path sigma is set beside the sum and the root-sum-square of the stage sigmas, each stage's sigma being that of its own delay.

| input | depth | output | nominal (ps) | mean (ps) | sigma (ps) | sum of stage sigmas (ps) | root-sum-square (ps) | late derate | early derate |
|---|---:|---|---:|---:|---:|---:|---:|---:|---:|
| rise | 1 | rise | 92.35 | 92.25 | 1.23 | 1.23 | 1.23 | 1.0389 | 0.9590 |
| rise | 2 | rise | 158.28 | 158.15 | 1.72 | 2.23 | 1.58 | 1.0317 | 0.9666 |
| rise | 3 | rise | 224.24 | 224.15 | 2.12 | 3.28 | 1.90 | 1.0279 | 0.9713 |
| rise | 4 | rise | 290.20 | 290.15 | 2.45 | 4.27 | 2.14 | 1.0251 | 0.9745 |
| rise | 5 | rise | 356.16 | 356.03 | 2.67 | 5.25 | 2.36 | 1.0221 | 0.9772 |
| rise | 6 | rise | 422.12 | 421.98 | 2.84 | 6.12 | 2.51 | 1.0198 | 0.9795 |
| rise | 7 | rise | 488.08 | 487.94 | 2.94 | 7.05 | 2.68 | 1.0178 | 0.9817 |
| rise | 8 | rise | 551.14 | 550.91 | 3.14 | 7.96 | 2.83 | 1.0167 | 0.9825 |
| fall | 1 | fall | 98.62 | 98.57 | 1.29 | 1.29 | 1.29 | 1.0386 | 0.9603 |
| fall | 2 | fall | 169.17 | 169.20 | 1.72 | 2.40 | 1.70 | 1.0307 | 0.9696 |
| fall | 3 | fall | 239.71 | 239.75 | 2.01 | 3.44 | 1.99 | 1.0254 | 0.9750 |
| fall | 4 | fall | 310.24 | 310.38 | 2.32 | 4.53 | 2.27 | 1.0229 | 0.9780 |
| fall | 5 | fall | 380.78 | 380.93 | 2.62 | 5.65 | 2.53 | 1.0210 | 0.9798 |
| fall | 6 | fall | 451.32 | 451.54 | 2.82 | 6.74 | 2.76 | 1.0192 | 0.9817 |
| fall | 7 | fall | 521.86 | 522.15 | 3.09 | 7.78 | 2.95 | 1.0183 | 0.9828 |
| fall | 8 | fall | 589.68 | 589.97 | 3.28 | 8.88 | 3.15 | 1.0172 | 0.9838 |

Each gate is applied at every depth, input edge and sense. Whole path: the derated OpenSTA arrival against mean plus or minus 3 sigma of the check seed (5000), within 10%. Variation part: derated minus nominal OpenSTA arrival against mean plus or minus 3 sigma minus the nominal chain, within 15% or 1 ps, on the written seed and, within 25% or 1 ps, on the check seed.

| input | depth | sense | OpenSTA nominal (ps) | OpenSTA derated (ps) | check (ps) | whole | OpenSTA variation (ps) | written (ps) | error (ps) | bound (ps) | check (ps) | error (ps) | bound (ps) | verdict |
|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| rise | 1 | early | 92.44 | 88.37 | 88.94 | -0.6% | -4.07 | -3.79 | -0.28 | 1.00 | -3.41 | -0.66 | 1.00 | pass |
| rise | 1 | late | 92.44 | 96.43 | 95.77 | +0.7% | 3.99 | 3.59 | +0.40 | 1.00 | 3.43 | +0.57 | 1.00 | pass |
| rise | 2 | early | 154.24 | 149.30 | 153.57 | -2.8% | -4.94 | -5.29 | +0.35 | 1.00 | -4.71 | -0.23 | 1.18 | pass |
| rise | 2 | late | 154.24 | 159.06 | 163.11 | -2.5% | 4.82 | 5.02 | -0.21 | 1.00 | 4.83 | -0.01 | 1.21 | pass |
| rise | 3 | early | 215.77 | 209.98 | 218.34 | -3.8% | -5.80 | -6.43 | +0.64 | 1.00 | -5.90 | +0.10 | 1.47 | pass |
| rise | 3 | late | 215.77 | 221.40 | 230.05 | -3.8% | 5.63 | 6.26 | -0.64 | 1.00 | 5.82 | -0.19 | 1.45 | pass |
| rise | 4 | early | 277.30 | 270.68 | 283.24 | -4.4% | -6.62 | -7.40 | +0.78 | 1.11 | -6.96 | +0.34 | 1.74 | pass |
| rise | 4 | late | 277.30 | 283.69 | 297.07 | -4.5% | 6.40 | 7.30 | -0.90 | 1.09 | 6.87 | -0.47 | 1.72 | pass |
| rise | 5 | early | 338.82 | 331.42 | 348.49 | -4.9% | -7.41 | -8.13 | +0.73 | 1.22 | -7.67 | +0.26 | 1.92 | pass |
| rise | 5 | late | 338.82 | 345.96 | 363.76 | -4.9% | 7.14 | 7.89 | -0.75 | 1.18 | 7.60 | -0.46 | 1.90 | pass |
| rise | 6 | early | 400.35 | 392.18 | 413.61 | -5.2% | -8.17 | -8.65 | +0.48 | 1.30 | -8.50 | +0.33 | 2.13 | pass |
| rise | 6 | late | 400.35 | 408.20 | 430.37 | -5.2% | 7.86 | 8.37 | -0.51 | 1.26 | 8.26 | -0.40 | 2.06 | pass |
| rise | 7 | early | 461.87 | 452.95 | 478.83 | -5.4% | -8.92 | -8.95 | +0.03 | 1.34 | -9.24 | +0.32 | 2.31 | pass |
| rise | 7 | late | 461.87 | 470.43 | 497.07 | -5.4% | 8.56 | 8.68 | -0.13 | 1.30 | 8.99 | -0.44 | 2.25 | pass |
| rise | 8 | early | 520.43 | 510.83 | 541.24 | -5.6% | -9.60 | -9.66 | +0.06 | 1.45 | -9.91 | +0.31 | 2.48 | pass |
| rise | 8 | late | 520.43 | 529.62 | 560.62 | -5.5% | 9.19 | 9.18 | +0.00 | 1.38 | 9.48 | -0.29 | 2.37 | pass |
| fall | 1 | early | 98.63 | 94.62 | 95.17 | -0.6% | -4.01 | -3.91 | -0.09 | 1.00 | -3.45 | -0.56 | 1.00 | pass |
| fall | 1 | late | 98.63 | 102.71 | 102.01 | +0.7% | 4.08 | 3.80 | +0.28 | 1.00 | 3.39 | +0.69 | 1.00 | pass |
| fall | 2 | early | 167.03 | 162.13 | 164.28 | -1.3% | -4.90 | -5.14 | +0.23 | 1.00 | -4.89 | -0.02 | 1.22 | pass |
| fall | 2 | late | 167.03 | 172.07 | 174.05 | -1.1% | 5.04 | 5.20 | -0.16 | 1.00 | 4.88 | +0.16 | 1.22 | pass |
| fall | 3 | early | 235.26 | 229.49 | 233.37 | -1.7% | -5.77 | -6.00 | +0.23 | 1.00 | -6.34 | +0.57 | 1.58 | pass |
| fall | 3 | late | 235.26 | 241.21 | 246.00 | -1.9% | 5.95 | 6.08 | -0.13 | 1.00 | 6.29 | -0.34 | 1.57 | pass |
| fall | 4 | early | 303.48 | 296.90 | 302.95 | -2.0% | -6.58 | -6.83 | +0.25 | 1.02 | -7.29 | +0.71 | 1.82 | pass |
| fall | 4 | late | 303.48 | 310.30 | 317.28 | -2.2% | 6.82 | 7.10 | -0.28 | 1.06 | 7.04 | -0.22 | 1.76 | pass |
| fall | 5 | early | 371.70 | 364.34 | 372.58 | -2.2% | -7.36 | -7.71 | +0.35 | 1.16 | -8.20 | +0.84 | 2.05 | pass |
| fall | 5 | late | 371.70 | 379.35 | 388.77 | -2.4% | 7.65 | 7.99 | -0.34 | 1.20 | 7.99 | -0.34 | 2.00 | pass |
| fall | 6 | early | 439.92 | 431.80 | 442.23 | -2.4% | -8.11 | -8.24 | +0.13 | 1.24 | -9.09 | +0.98 | 2.27 | pass |
| fall | 6 | late | 439.92 | 448.37 | 460.26 | -2.6% | 8.46 | 8.68 | -0.22 | 1.30 | 8.95 | -0.49 | 2.24 | pass |
| fall | 7 | early | 508.14 | 499.29 | 512.02 | -2.5% | -8.84 | -8.98 | +0.14 | 1.35 | -9.84 | +0.99 | 2.46 | pass |
| fall | 7 | late | 508.14 | 517.38 | 531.47 | -2.7% | 9.24 | 9.57 | -0.33 | 1.44 | 9.62 | -0.37 | 2.40 | pass |
| fall | 8 | early | 573.66 | 564.14 | 579.11 | -2.6% | -9.51 | -9.56 | +0.04 | 1.43 | -10.57 | +1.05 | 2.64 | pass |
| fall | 8 | late | 573.66 | 583.63 | 599.96 | -2.7% | 9.97 | 10.14 | -0.17 | 1.52 | 10.28 | -0.31 | 2.57 | pass |

Inside the bound: whole path 32 of 32, variation part 32 of 32, check-seed variation part 32 of 32. Monte Carlo core-seconds: 0 for the written seed and nominal chain, 0 for the check seed (0 where the result cache served the run).

### 1.4 Seed-to-seed spread of the variation part

The sg13g2_nand4_1 chain was run under 5 base seeds (1000, 2000, 3000, 4000, 5000). For each depth, input edge and sense the variation part (mean plus or minus 3 sigma minus nominal) has a standard deviation across seeds, here over its mean. The median is 4.7% and the largest 8.1%, so the difference of two seeds has a standard deviation of about 6.7% (median). That spread is the basis of the 25% check-seed bound. A halved sigma moves the variation part by about half. As a score, the variation parts of the written seed (1000) and the check seed (5000) differ by a median of 4.2% and at most 13.5% over the 32 paths, against the spread above.

| input | sense | d1 | d2 | d3 | d4 | d5 | d6 | d7 | d8 |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| rise | early | 7.1% | 5.7% | 4.8% | 7.2% | 4.4% | 5.0% | 4.2% | 3.8% |
| rise | late | 5.8% | 4.1% | 2.4% | 4.0% | 4.2% | 5.2% | 4.2% | 5.4% |
| fall | early | 2.4% | 4.6% | 6.7% | 5.0% | 3.3% | 3.6% | 3.0% | 4.9% |
| fall | late | 4.6% | 4.5% | 5.4% | 6.0% | 4.2% | 5.4% | 6.6% | 8.1% |
