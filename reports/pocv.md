# POCV sigma gates

Run: `vexarc pocv config/full.toml`, configuration full, commit 2869999f0874+changes, started 2026-12-21 12:13 UTC. Verdict: pass.

These figures come from that run, whose tables and Monte Carlo decks were made with a straight input ramp. The full configuration's POCV Monte Carlo has not been run on the input edge shaped like a cell output (doc/method.rst, section 3.1), because the cores did not allow it within that issue; the flight-corners issue runs it again. The CI sample's POCV gates run on the new edge in every CI run.

## 1. typ_1p20V_25C

The sigma comes from the kit's mismatch section of the corner's process (mos_tt_mismatch), which draws delvto, factuo, w and l of every device. The global statistical section is not used, because the corners cover die-to-die variation. Transition sigma is not written, because its table misses the reseed bound between grid points. Each timing group's sigma is taken from 200 samples of its slowest member per output edge, regressed at each point on the drawn parameters in units of the kit's sigmas, with sigma squared equal to the explained variance plus the residual variance, on a grid of 6 slews by 5 loads. Early and late sigma are written equal. On sg13g2_nand4_1 D-Y the bilinear interpolation of transition sigma misses the reseed bound between points by up to 3.27 times on the 4x4 grid and 1.57 times on the whole 7x7 kit grid (reports/sigma-grid-study.md).

### 1.1 Reseed check

The check seed (5000 plus the sample number) is run at the 30 grid points and the 20 centres between them. At a centre the written value is the bilinear interpolation of the written table. The bound is 15% of the written value or 1 ps. The table gives the worst point per kind and the least R squared of the regression over the grid under each seed.

| timing group | kind | worst point | written (ps) | check (ps) | error (ps) | bound (ps) | least R² written | least R² check | verdict |
|---|---|---|---:|---:|---:|---:|---:|---:|---|
| sg13g2_nand4_1 A->Y | cell_rise | 485.4 ps, 73.5 fF (centre) | 7.643 | 7.038 | -0.605 | 1.146 | 0.9994 | 0.9995 | pass |
| sg13g2_nand4_1 A->Y | cell_fall | 252 ps, 12.2 fF (centre) | 5.223 | 4.734 | -0.489 | 1.000 | 0.9986 | 0.9979 | pass |
| sg13g2_nand4_1 B->Y | cell_rise | 485.4 ps, 73.5 fF (centre) | 7.716 | 7.131 | -0.586 | 1.157 | 0.9992 | 0.9993 | pass |
| sg13g2_nand4_1 B->Y | cell_fall | 252 ps, 12.2 fF (centre) | 5.646 | 5.139 | -0.507 | 1.000 | 0.9986 | 0.9979 | pass |
| sg13g2_nand4_1 C->Y | cell_rise | 485.4 ps, 73.5 fF (centre) | 7.834 | 7.240 | -0.594 | 1.175 | 0.9993 | 0.9994 | pass |
| sg13g2_nand4_1 C->Y | cell_fall | 252 ps, 12.2 fF (centre) | 5.920 | 5.423 | -0.497 | 1.000 | 0.9986 | 0.9979 | pass |
| sg13g2_nand4_1 D->Y | cell_rise | 485.4 ps, 73.5 fF (centre) | 7.898 | 7.393 | -0.505 | 1.185 | 0.9991 | 0.9992 | pass |
| sg13g2_nand4_1 D->Y | cell_fall | 252 ps, 12.2 fF (centre) | 6.068 | 5.656 | -0.412 | 1.000 | 0.9986 | 0.9979 | pass |
| sg13g2_a221oi_1 A1->Y | cell_rise | 951.6 ps, 73.5 fF (centre) | 14.085 | 13.512 | -0.573 | 2.113 | 0.9990 | 0.9990 | pass |
| sg13g2_a221oi_1 A1->Y | cell_fall | 1885 ps, 204 fF (centre) | 39.483 | 36.233 | -3.251 | 5.923 | 0.9987 | 0.9991 | pass |
| sg13g2_a221oi_1 A2->Y | cell_rise | 951.6 ps, 73.5 fF (centre) | 14.278 | 13.707 | -0.571 | 2.142 | 0.9984 | 0.9990 | pass |
| sg13g2_a221oi_1 A2->Y | cell_fall | 1885 ps, 204 fF (centre) | 39.491 | 36.801 | -2.690 | 5.924 | 0.9987 | 0.9991 | pass |
| sg13g2_a221oi_1 B1->Y | cell_rise | 951.6 ps, 73.5 fF (centre) | 13.675 | 13.097 | -0.578 | 2.051 | 0.9989 | 0.9983 | pass |
| sg13g2_a221oi_1 B1->Y | cell_fall | 1885 ps, 204 fF (centre) | 39.421 | 35.733 | -3.688 | 5.913 | 0.9984 | 0.9982 | pass |
| sg13g2_a221oi_1 B2->Y | cell_rise | 1885 ps, 12.2 fF (centre) | 15.887 | 15.198 | -0.689 | 2.383 | 0.9986 | 0.9990 | pass |
| sg13g2_a221oi_1 B2->Y | cell_fall | 1885 ps, 204 fF (centre) | 39.388 | 36.502 | -2.886 | 5.908 | 0.9984 | 0.9982 | pass |
| sg13g2_a221oi_1 C1->Y | cell_rise | 1885 ps, 12.2 fF (centre) | 16.738 | 15.994 | -0.744 | 2.511 | 0.9989 | 0.9990 | pass |
| sg13g2_a221oi_1 C1->Y | cell_fall | 485.4 ps, 73.5 fF (centre) | 9.876 | 8.923 | -0.953 | 1.481 | 0.9985 | 0.9986 | pass |
| sg13g2_mux2_1 A0->X | cell_rise | 96 ps, 12.2 fF (centre) | 2.831 | 2.488 | -0.343 | 1.000 | 0.9987 | 0.9990 | pass |
| sg13g2_mux2_1 A0->X | cell_fall | 1885 ps, 204 fF (centre) | 24.685 | 23.604 | -1.081 | 3.703 | 0.9985 | 0.9991 | pass |
| sg13g2_mux2_1 A1->X | cell_rise | 96 ps, 12.2 fF (centre) | 2.821 | 2.474 | -0.347 | 1.000 | 0.9990 | 0.9992 | pass |
| sg13g2_mux2_1 A1->X | cell_fall | 1885 ps, 204 fF (centre) | 24.642 | 23.630 | -1.011 | 3.696 | 0.9985 | 0.9991 | pass |
| sg13g2_mux2_1 S->X | cell_rise | 1885 ps, 204 fF (centre) | 25.490 | 24.411 | -1.079 | 3.824 | 0.9977 | 0.9974 | pass |
| sg13g2_mux2_1 S->X | cell_fall | 96 ps, 73.5 fF (centre) | 7.059 | 6.724 | -0.335 | 1.059 | 0.9985 | 0.9983 | pass |
| sg13g2_mux2_1 S->X when !A0&A1 | cell_rise | 96 ps, 12.2 fF (centre) | 2.936 | 2.668 | -0.269 | 1.000 | 0.9990 | 0.9992 | pass |
| sg13g2_mux2_1 S->X when !A0&A1 | cell_fall | 1885 ps, 204 fF (centre) | 23.652 | 22.653 | -0.999 | 3.548 | 0.9984 | 0.9988 | pass |
| sg13g2_mux2_1 S->X when A0&!A1 | cell_rise | 1885 ps, 204 fF (centre) | 25.490 | 24.411 | -1.079 | 3.824 | 0.9977 | 0.9974 | pass |
| sg13g2_mux2_1 S->X when A0&!A1 | cell_fall | 96 ps, 73.5 fF (centre) | 7.059 | 6.724 | -0.335 | 1.059 | 0.9985 | 0.9983 | pass |
| sg13g2_inv_1 A->Y | cell_rise | 485.4 ps, 73.5 fF (centre) | 7.489 | 6.832 | -0.658 | 1.123 | 0.9992 | 0.9990 | pass |
| sg13g2_inv_1 A->Y | cell_fall | 485.4 ps, 73.5 fF (centre) | 9.713 | 8.890 | -0.823 | 1.457 | 0.9989 | 0.9988 | pass |
| sg13g2_nand2_1 A->Y | cell_rise | 485.4 ps, 73.5 fF (centre) | 7.548 | 6.907 | -0.642 | 1.132 | 0.9994 | 0.9993 | pass |
| sg13g2_nand2_1 A->Y | cell_fall | 1885 ps, 204 fF (centre) | 38.603 | 35.117 | -3.486 | 5.790 | 0.9985 | 0.9987 | pass |
| sg13g2_nand2_1 B->Y | cell_rise | 485.4 ps, 73.5 fF (centre) | 7.608 | 7.012 | -0.596 | 1.141 | 0.9993 | 0.9992 | pass |
| sg13g2_nand2_1 B->Y | cell_fall | 1885 ps, 204 fF (centre) | 38.748 | 36.191 | -2.556 | 5.812 | 0.9985 | 0.9987 | pass |

1700 of 1700 points are inside the bound.

### 1.2 OpenSTA gate

OpenSTA reads the written Liberty, times the arc as a one-cell path in pocv normal mode at 2507 ps, 300 fF with the member's side inputs tied, and the delay sigma it applies ((arrival minus nominal) over the quantile of 3) is compared with the plain sample standard deviation of the check run's raw delays there. With the side inputs tied, OpenSTA applies the timing group that they select, whose table at an edge is that of the same member as the default group's. The bound is 15%, and the plain sigma of 200 samples has a relative standard error of 5.0%.

| timing group | kind | sense | OpenSTA (ps) | plain (ps) | error | verdict |
|---|---|---|---:|---:|---:|---|
| sg13g2_nand4_1 A->Y | cell_rise | early | 31.314 | 30.600 | +2.3% | pass |
| sg13g2_nand4_1 A->Y | cell_rise | late | 31.314 | 30.600 | +2.3% | pass |
| sg13g2_nand4_1 A->Y | cell_fall | early | 66.613 | 61.303 | +8.7% | pass |
| sg13g2_nand4_1 A->Y | cell_fall | late | 66.613 | 61.303 | +8.7% | pass |
| sg13g2_nand4_1 B->Y | cell_rise | early | 31.376 | 30.438 | +3.1% | pass |
| sg13g2_nand4_1 B->Y | cell_rise | late | 31.375 | 30.438 | +3.1% | pass |
| sg13g2_nand4_1 B->Y | cell_fall | early | 64.330 | 57.173 | +12.5% | pass |
| sg13g2_nand4_1 B->Y | cell_fall | late | 64.330 | 57.173 | +12.5% | pass |
| sg13g2_nand4_1 C->Y | cell_rise | early | 31.473 | 28.520 | +10.4% | pass |
| sg13g2_nand4_1 C->Y | cell_rise | late | 31.473 | 28.520 | +10.4% | pass |
| sg13g2_nand4_1 C->Y | cell_fall | early | 63.553 | 59.963 | +6.0% | pass |
| sg13g2_nand4_1 C->Y | cell_fall | late | 63.553 | 59.963 | +6.0% | pass |
| sg13g2_nand4_1 D->Y | cell_rise | early | 31.464 | 30.599 | +2.8% | pass |
| sg13g2_nand4_1 D->Y | cell_rise | late | 31.464 | 30.599 | +2.8% | pass |
| sg13g2_nand4_1 D->Y | cell_fall | early | 63.453 | 59.665 | +6.3% | pass |
| sg13g2_nand4_1 D->Y | cell_fall | late | 63.453 | 59.665 | +6.3% | pass |
| sg13g2_a221oi_1 A1->Y | cell_rise | early | 45.672 | 47.179 | -3.2% | pass |
| sg13g2_a221oi_1 A1->Y | cell_rise | late | 45.672 | 47.179 | -3.2% | pass |
| sg13g2_a221oi_1 A1->Y | cell_fall | early | 50.502 | 51.185 | -1.3% | pass |
| sg13g2_a221oi_1 A1->Y | cell_fall | late | 50.502 | 51.185 | -1.3% | pass |
| sg13g2_a221oi_1 A2->Y | cell_rise | early | 45.917 | 44.144 | +4.0% | pass |
| sg13g2_a221oi_1 A2->Y | cell_rise | late | 45.917 | 44.144 | +4.0% | pass |
| sg13g2_a221oi_1 A2->Y | cell_fall | early | 50.565 | 50.730 | -0.3% | pass |
| sg13g2_a221oi_1 A2->Y | cell_fall | late | 50.565 | 50.730 | -0.3% | pass |
| sg13g2_a221oi_1 B1->Y | cell_rise | early | 45.439 | 41.669 | +9.0% | pass |
| sg13g2_a221oi_1 B1->Y | cell_rise | late | 45.439 | 41.669 | +9.0% | pass |
| sg13g2_a221oi_1 B1->Y | cell_fall | early | 50.399 | 51.698 | -2.5% | pass |
| sg13g2_a221oi_1 B1->Y | cell_fall | late | 50.399 | 51.698 | -2.5% | pass |
| sg13g2_a221oi_1 B2->Y | cell_rise | early | 45.738 | 47.255 | -3.2% | pass |
| sg13g2_a221oi_1 B2->Y | cell_rise | late | 45.737 | 47.255 | -3.2% | pass |
| sg13g2_a221oi_1 B2->Y | cell_fall | early | 50.405 | 48.318 | +4.3% | pass |
| sg13g2_a221oi_1 B2->Y | cell_fall | late | 50.405 | 48.318 | +4.3% | pass |
| sg13g2_a221oi_1 C1->Y | cell_rise | early | 47.479 | 49.265 | -3.6% | pass |
| sg13g2_a221oi_1 C1->Y | cell_rise | late | 47.479 | 49.265 | -3.6% | pass |
| sg13g2_a221oi_1 C1->Y | cell_fall | early | 45.358 | 47.205 | -3.9% | pass |
| sg13g2_a221oi_1 C1->Y | cell_fall | late | 45.358 | 47.205 | -3.9% | pass |
| sg13g2_mux2_1 A0->X | cell_rise | early | 40.235 | 39.245 | +2.5% | pass |
| sg13g2_mux2_1 A0->X | cell_rise | late | 40.235 | 39.245 | +2.5% | pass |
| sg13g2_mux2_1 A0->X | cell_fall | early | 33.106 | 33.437 | -1.0% | pass |
| sg13g2_mux2_1 A0->X | cell_fall | late | 33.106 | 33.437 | -1.0% | pass |
| sg13g2_mux2_1 A1->X | cell_rise | early | 40.110 | 39.785 | +0.8% | pass |
| sg13g2_mux2_1 A1->X | cell_rise | late | 40.110 | 39.785 | +0.8% | pass |
| sg13g2_mux2_1 A1->X | cell_fall | early | 33.058 | 30.679 | +7.8% | pass |
| sg13g2_mux2_1 A1->X | cell_fall | late | 33.058 | 30.679 | +7.8% | pass |
| sg13g2_mux2_1 S->X | cell_rise | early | 34.132 | 31.640 | +7.9% | pass |
| sg13g2_mux2_1 S->X | cell_rise | late | 34.132 | 31.640 | +7.9% | pass |
| sg13g2_mux2_1 S->X | cell_fall | early | 42.346 | 42.464 | -0.3% | pass |
| sg13g2_mux2_1 S->X | cell_fall | late | 42.346 | 42.464 | -0.3% | pass |
| sg13g2_mux2_1 S->X when !A0&A1 | cell_rise | early | 41.267 | 38.248 | +7.9% | pass |
| sg13g2_mux2_1 S->X when !A0&A1 | cell_rise | late | 41.267 | 38.248 | +7.9% | pass |
| sg13g2_mux2_1 S->X when !A0&A1 | cell_fall | early | 31.683 | 30.866 | +2.6% | pass |
| sg13g2_mux2_1 S->X when !A0&A1 | cell_fall | late | 31.682 | 30.866 | +2.6% | pass |
| sg13g2_mux2_1 S->X when A0&!A1 | cell_rise | early | 34.132 | 31.640 | +7.9% | pass |
| sg13g2_mux2_1 S->X when A0&!A1 | cell_rise | late | 34.132 | 31.640 | +7.9% | pass |
| sg13g2_mux2_1 S->X when A0&!A1 | cell_fall | early | 42.346 | 42.464 | -0.3% | pass |
| sg13g2_mux2_1 S->X when A0&!A1 | cell_fall | late | 42.346 | 42.464 | -0.3% | pass |
| sg13g2_inv_1 A->Y | cell_rise | early | 31.168 | 30.288 | +2.9% | pass |
| sg13g2_inv_1 A->Y | cell_rise | late | 31.168 | 30.288 | +2.9% | pass |
| sg13g2_inv_1 A->Y | cell_fall | early | 45.086 | 43.418 | +3.8% | pass |
| sg13g2_inv_1 A->Y | cell_fall | late | 45.086 | 43.418 | +3.8% | pass |
| sg13g2_nand2_1 A->Y | cell_rise | early | 31.227 | 30.638 | +1.9% | pass |
| sg13g2_nand2_1 A->Y | cell_rise | late | 31.226 | 30.638 | +1.9% | pass |
| sg13g2_nand2_1 A->Y | cell_fall | early | 49.234 | 50.120 | -1.8% | pass |
| sg13g2_nand2_1 A->Y | cell_fall | late | 49.234 | 50.120 | -1.8% | pass |
| sg13g2_nand2_1 B->Y | cell_rise | early | 31.266 | 30.521 | +2.4% | pass |
| sg13g2_nand2_1 B->Y | cell_rise | late | 31.266 | 30.521 | +2.4% | pass |
| sg13g2_nand2_1 B->Y | cell_fall | early | 49.603 | 47.734 | +3.9% | pass |
| sg13g2_nand2_1 B->Y | cell_fall | late | 49.603 | 47.734 | +3.9% | pass |

### 1.3 Seed-to-seed spread

The estimator was run on sg13g2_nand4_1_D_Y_A1B1C1 at the 30 grid points under 5 base seeds (1000, 2000, 3000, 4000, 5000). The table gives the standard deviation across seeds over the mean, as the median and the largest over the grid points, for the regression sigma and for the plain sample sigma of the same samples. This spread is the basis of the 15% reseed bound.

| kind | regression median | regression largest | plain median | plain largest |
|---|---:|---:|---:|---:|
| cell_rise | 0.25% | 0.27% | 3.45% | 5.70% |
| cell_fall | 0.37% | 0.54% | 4.62% | 6.78% |

### 1.4 Monte Carlo cost

Core-seconds of ngspice per member and seed. The written seed's figure is that of the run that wrote the tables, and a run that was served from the result cache shows as cached.

| member | written seed | check seed |
|---|---:|---:|
| sg13g2_nand4_1_A_Y_B1C1D1 | cached | cached |
| sg13g2_nand4_1_B_Y_A1C1D1 | cached | cached |
| sg13g2_nand4_1_C_Y_A1B1D1 | cached | cached |
| sg13g2_nand4_1_D_Y_A1B1C1 | cached | cached |
| sg13g2_a221oi_1_A1_Y_A21B11B20C10 | cached | cached |
| sg13g2_a221oi_1_A1_Y_A21B10B20C10 | cached | cached |
| sg13g2_a221oi_1_A2_Y_A11B11B20C10 | cached | cached |
| sg13g2_a221oi_1_A2_Y_A11B10B20C10 | cached | cached |
| sg13g2_a221oi_1_B1_Y_A11A20B21C10 | cached | cached |
| sg13g2_a221oi_1_B2_Y_A11A20B11C10 | cached | cached |
| sg13g2_a221oi_1_C1_Y_A11A20B11B20 | cached | cached |
| sg13g2_mux2_1_A0_X_A10S0 | cached | cached |
| sg13g2_mux2_1_A1_X_A00S1 | cached | cached |
| sg13g2_mux2_1_S_X_A01A10 | cached | cached |
| sg13g2_mux2_1_S_X_A00A11 | cached | cached |
| sg13g2_inv_1_A_Y_none | cached | cached |
| sg13g2_nand2_1_A_Y_B1 | cached | cached |
| sg13g2_nand2_1_B_Y_A1 | cached | cached |
