# Sigma grid study

Run: `python3 scripts/sigma_grid_study.py sg13g2_nand4_1/D sg13g2_buf_8/A sg13g2_mux2_1/S sg13g2_a221oi_1/A1 7`, commit c80ca9406c6f with the Monte Carlo deck of the next commit, started 2026-12-21 09:18 UTC, 400 ngspice processes, 6937 core-seconds on 7 workers. The tables were written again at 09:38 UTC from that run's cached results, with a column per table kind.

Each member ran 100 samples from seed 9000 at typ_1p20V_25C on the 7x7 kit grid, the centres of its cells and the centres of the 4x4 sigma grid. For each candidate grid and table kind the table gives the worst bilinear interpolation error over every simulated point off that grid and inside its range, as a share of the reseed bound (15% or 1 ps), and the point of the worst of the four.

## sg13g2_nand4_1_D_Y_A1B1C1

| candidate grid | points | cell_rise | cell_fall | rise_transition | fall_transition | worst at |
|---|---:|---:|---:|---:|---:|---|
| 4x4 (kit 1, 3, 5, 7) | 16 | 1.04 | 0.66 | 3.27 | 1.13 | rise_transition at 1885 ps, 144 fF (7.175 ps) |
| slews 1, 3, 5, 6, 7 | 20 | 0.77 | 0.66 | 2.34 | 1.23 | rise_transition at 1885 ps, 144 fF (7.175 ps) |
| slews 1, 3, 4, 5, 6, 7 | 24 | 0.77 | 0.67 | 2.34 | 1.23 | rise_transition at 1885 ps, 144 fF (7.175 ps) |
| slews 1 to 7 | 28 | 0.77 | 0.67 | 2.34 | 1.23 | rise_transition at 1885 ps, 144 fF (7.175 ps) |
| loads 1, 2, 3, 5, 7 | 20 | 1.04 | 0.50 | 3.27 | 0.83 | rise_transition at 1885 ps, 144 fF (7.175 ps) |
| slews 1, 3, 5, 6, 7, loads 1, 2, 3, 5, 7 | 25 | 0.77 | 0.50 | 2.34 | 0.86 | rise_transition at 1885 ps, 144 fF (7.175 ps) |
| slews 1, 3, 4, 5, 6, 7, loads 1, 2, 3, 5, 7 | 30 | 0.77 | 0.43 | 2.34 | 0.86 | rise_transition at 1885 ps, 144 fF (7.175 ps) |
| 7x7 kit grid | 49 | 0.42 | 0.43 | 1.57 | 0.86 | rise_transition at 1885 ps, 144 fF (7.175 ps) |

## sg13g2_buf_8_A_X_none

| candidate grid | points | cell_rise | cell_fall | rise_transition | fall_transition | worst at |
|---|---:|---:|---:|---:|---:|---|
| 4x4 (kit 1, 3, 5, 7) | 16 | 0.26 | 0.21 | 0.91 | 0.78 | rise_transition at 1885 ps, 12.2 fF (0.531 ps) |
| slews 1, 3, 5, 6, 7 | 20 | 0.26 | 0.17 | 0.74 | 0.68 | rise_transition at 1885 ps, 12.2 fF (0.531 ps) |
| slews 1, 3, 4, 5, 6, 7 | 24 | 0.26 | 0.17 | 0.74 | 0.68 | rise_transition at 1885 ps, 12.2 fF (0.531 ps) |
| slews 1 to 7 | 28 | 0.10 | 0.13 | 0.74 | 0.68 | rise_transition at 1885 ps, 12.2 fF (0.531 ps) |
| loads 1, 2, 3, 5, 7 | 20 | 0.26 | 0.21 | 0.79 | 0.66 | rise_transition at 1885 ps, 12.2 fF (0.531 ps) |
| slews 1, 3, 5, 6, 7, loads 1, 2, 3, 5, 7 | 25 | 0.26 | 0.17 | 0.69 | 0.61 | rise_transition at 1885 ps, 12.2 fF (0.531 ps) |
| slews 1, 3, 4, 5, 6, 7, loads 1, 2, 3, 5, 7 | 30 | 0.26 | 0.17 | 0.69 | 0.61 | rise_transition at 1885 ps, 12.2 fF (0.531 ps) |
| 7x7 kit grid | 49 | 0.08 | 0.09 | 0.69 | 0.61 | rise_transition at 1885 ps, 12.2 fF (0.531 ps) |

## sg13g2_mux2_1_S_X_A00A11

| candidate grid | points | cell_rise | cell_fall | rise_transition | fall_transition | worst at |
|---|---:|---:|---:|---:|---:|---|
| 4x4 (kit 1, 3, 5, 7) | 16 | 0.36 | 0.48 | 1.16 | 0.81 | rise_transition at 2507 ps, 23.4 fF (1.834 ps) |
| slews 1, 3, 5, 6, 7 | 20 | 0.36 | 0.24 | 1.16 | 0.79 | rise_transition at 2507 ps, 23.4 fF (1.834 ps) |
| slews 1, 3, 4, 5, 6, 7 | 24 | 0.36 | 0.24 | 1.16 | 0.79 | rise_transition at 2507 ps, 23.4 fF (1.834 ps) |
| slews 1 to 7 | 28 | 0.20 | 0.24 | 1.16 | 0.79 | rise_transition at 2507 ps, 23.4 fF (1.834 ps) |
| loads 1, 2, 3, 5, 7 | 20 | 0.29 | 0.48 | 0.47 | 0.49 | fall_transition at 1885 ps, 12.2 fF (1.479 ps) |
| slews 1, 3, 5, 6, 7, loads 1, 2, 3, 5, 7 | 25 | 0.29 | 0.24 | 0.37 | 0.31 | rise_transition at 1885 ps, 12.2 fF (1.420 ps) |
| slews 1, 3, 4, 5, 6, 7, loads 1, 2, 3, 5, 7 | 30 | 0.26 | 0.24 | 0.37 | 0.31 | rise_transition at 1885 ps, 12.2 fF (1.420 ps) |
| 7x7 kit grid | 49 | 0.12 | 0.15 | 0.37 | 0.31 | rise_transition at 1885 ps, 12.2 fF (1.420 ps) |

## sg13g2_a221oi_1_A1_Y_A21B10B20C10

| candidate grid | points | cell_rise | cell_fall | rise_transition | fall_transition | worst at |
|---|---:|---:|---:|---:|---:|---|
| 4x4 (kit 1, 3, 5, 7) | 16 | 0.58 | 1.00 | 0.81 | 2.49 | fall_transition at 1263 ps, 64.8 fF (3.907 ps) |
| slews 1, 3, 5, 6, 7 | 20 | 0.41 | 1.00 | 0.63 | 1.90 | fall_transition at 2507 ps, 180 fF (11.748 ps) |
| slews 1, 3, 4, 5, 6, 7 | 24 | 0.41 | 0.74 | 0.63 | 1.90 | fall_transition at 2507 ps, 180 fF (11.748 ps) |
| slews 1 to 7 | 28 | 0.41 | 0.74 | 0.63 | 1.90 | fall_transition at 2507 ps, 180 fF (11.748 ps) |
| loads 1, 2, 3, 5, 7 | 20 | 0.58 | 0.92 | 0.81 | 2.49 | fall_transition at 1263 ps, 64.8 fF (3.907 ps) |
| slews 1, 3, 5, 6, 7, loads 1, 2, 3, 5, 7 | 25 | 0.41 | 0.92 | 0.54 | 1.90 | fall_transition at 2507 ps, 180 fF (11.748 ps) |
| slews 1, 3, 4, 5, 6, 7, loads 1, 2, 3, 5, 7 | 30 | 0.41 | 0.55 | 0.54 | 1.90 | fall_transition at 2507 ps, 180 fF (11.748 ps) |
| 7x7 kit grid | 49 | 0.27 | 0.48 | 0.36 | 1.05 | fall_transition at 1885 ps, 144 fF (10.183 ps) |

