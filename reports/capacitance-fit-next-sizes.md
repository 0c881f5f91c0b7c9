# Capacitance fit at typ_1p20V_25C

Run: `vexarc characterise config/next_sizes.toml`, configuration next_sizes, commit fec04515578d, started 2026-12-22 19:24 UTC.

## 1. Method

Each chained pin edge starts from the fan-out check's model: its one value, or the narrowest range whose ends hold their points at 0.9 of the arc bound. 4 further candidates are spaced across the fan-out check's windows at 0.9 of the arc bound: a one value over the windows' overlap, a range's low end from its point's lower window edge up to the model's low end and its high end from the model's high end up to its point's upper window edge. Each value, and each end of a range beside the model's other end, is judged by the fan-out check, and one that fails is replaced by the model's.

Every pin is timed in OpenSTA on a trial library at each of the 25 pairs of rise and fall candidates, on the regime chain and the fan-out chain of every sensitising state, against the same ngspice runs as the checks. sg13g2_inv_1 A is fitted first, with every other pin at its model, because every regime chain passes through it. All other pins are then fitted at once, since each pin's chains read no other fitted pin. Early arrivals read only low ends and late arrivals only high ends, so a ranged edge may take its ends from different candidates. The chosen candidates give the least worst share of bound over the chains (the whole-path bound, 10%) and the fan-out check (its arc bound and spread). Shares within 0.01 count as a tie, which keeps the earlier candidate, the model first. A pin whose best candidates still leave a share above 1 keeps its fan-out model, because its cell is left out either way. The search is limited by count: two passes of 25 trial libraries, and a last library timed on the chosen values. The fan-out check then judges every fitted cell again.

## 2. Chosen values

The table gives each pin edge's delay-matched value at the middle kit slew and load, the fan-out model, the fitted value or range, and per pin the worst chain error before and after the fit, the least worst share over the chains and the fan-out check that the search found, and the fan-out check's worst use of its bound, as shares of their bounds (above 1 is a miss).

| cell | pin | edge | matched fF | fan-out model fF | fitted fF | chain before | chain after | best | fan-out |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_1 | A | rise | 2.783 | 2.783 | 2.783 | 1.89 | 1.89 | 1.68 | 0.70 |
| sg13g2_inv_1 | A | fall | 2.677 | 2.677 | 2.677 | 1.89 | 1.89 | 1.68 | 0.70 |
| sg13g2_inv_2 | A | rise | 5.057 | 5.122 | 5.122 | 2.05 | 2.05 | 1.82 | 0.90 |
| sg13g2_inv_2 | A | fall | 4.844 | 4.903 | 4.903 | 2.05 | 2.05 | 1.82 | 0.90 |
| sg13g2_inv_4 | A | rise | 9.659 | 9.925 | 9.925 | 2.11 | 2.11 | 2.01 | 0.90 |
| sg13g2_inv_4 | A | fall | 9.216 | 9.570 | 9.570 | 2.11 | 2.11 | 2.01 | 0.90 |
| sg13g2_buf_1 | A | rise | 2.072 | 2.072 | 2.072 | 1.19 | 1.19 | 1.08 | 0.81 |
| sg13g2_buf_1 | A | fall | 1.998 | 1.998 | 1.998 | 1.19 | 1.19 | 1.08 | 0.81 |
| sg13g2_buf_2 | A | rise | 2.450 | 2.450 | 2.450 | 1.13 | 1.13 | 1.02 | 0.67 |
| sg13g2_buf_2 | A | fall | 2.346 | 2.346 | 2.346 | 1.13 | 1.13 | 1.02 | 0.67 |
| sg13g2_buf_4 | A | rise | 3.500 | 3.500 | 3.650 | 1.09 | 0.90 | 0.90 | 0.90 |
| sg13g2_buf_4 | A | fall | 3.139 | 3.139 | 3.205 | 1.09 | 0.90 | 0.90 | 0.90 |
| sg13g2_nand2_2 | A | rise | 4.977 | 4.977 | 4.977 | 1.80 | 1.80 | 1.61 | 0.90 |
| sg13g2_nand2_2 | A | fall | 4.755 | 4.848 | 4.848 | 1.80 | 1.80 | 1.61 | 0.90 |
| sg13g2_nand2_2 | B | rise | 5.108 | 5.194 to 5.421 | 5.194 to 5.421 | 1.51 | 1.51 | 1.37 | 0.90 |
| sg13g2_nand2_2 | B | fall | 4.769 | 4.769 | 4.769 | 1.51 | 1.51 | 1.37 | 0.90 |

## 3. Worst chain point per pin

The table gives the worst chain point of each pin on the fan-out models and on the fitted library.

| cell | pin | before | after |
|---|---|---|---|
| sg13g2_inv_1 | A | -18.9% early, sg13g2_inv_1_A_Y_none 5 fF fall at 18.6 ps, level 4 | -18.9% early, sg13g2_inv_1_A_Y_none 5 fF fall at 18.6 ps, level 4 |
| sg13g2_inv_2 | A | -20.5% early, sg13g2_inv_2_A_Y_none 5 fF fall at 18.6 ps, level 4 | -20.5% early, sg13g2_inv_2_A_Y_none 5 fF fall at 18.6 ps, level 4 |
| sg13g2_inv_4 | A | -21.1% early, sg13g2_inv_4_A_Y_none 5 fF fall at 18.6 ps, level 3 | -21.1% early, sg13g2_inv_4_A_Y_none 5 fF fall at 18.6 ps, level 3 |
| sg13g2_buf_1 | A | -11.9% early, sg13g2_buf_1_A_X_none 5 fF fall at 18.6 ps, level 4 | -11.9% early, sg13g2_buf_1_A_X_none 5 fF fall at 18.6 ps, level 4 |
| sg13g2_buf_2 | A | -11.3% early, sg13g2_buf_2_A_X_none 5 fF fall at 18.6 ps, level 4 | -11.3% early, sg13g2_buf_2_A_X_none 5 fF fall at 18.6 ps, level 4 |
| sg13g2_buf_4 | A | -10.9% early, sg13g2_buf_4_A_X_none 64.8 fF fall at 18.6 ps, level 1 | -9.0% early, sg13g2_buf_4_A_X_none 64.8 fF rise at 18.6 ps, level 1 |
| sg13g2_nand2_2 | A | -18.0% early, sg13g2_nand2_2_A_Y_B1 5 fF fall at 18.6 ps, level 4 | -18.0% early, sg13g2_nand2_2_A_Y_B1 5 fF fall at 18.6 ps, level 4 |
| sg13g2_nand2_2 | B | -15.1% early, sg13g2_nand2_2_B_Y_A1 5 fF fall at 18.6 ps, level 4 | -15.1% early, sg13g2_nand2_2_B_Y_A1 5 fF fall at 18.6 ps, level 4 |

## 4. Misses

These pins still miss a chain after the fit, so their cells stand on signoff/pending as left out:

- sg13g2_inv_1 A: -18.9% early, sg13g2_inv_1_A_Y_none 5 fF fall at 18.6 ps, level 4
- sg13g2_inv_2 A: -20.5% early, sg13g2_inv_2_A_Y_none 5 fF fall at 18.6 ps, level 4
- sg13g2_inv_4 A: -21.1% early, sg13g2_inv_4_A_Y_none 5 fF fall at 18.6 ps, level 3
- sg13g2_buf_1 A: -11.9% early, sg13g2_buf_1_A_X_none 5 fF fall at 18.6 ps, level 4
- sg13g2_buf_2 A: -11.3% early, sg13g2_buf_2_A_X_none 5 fF fall at 18.6 ps, level 4
- sg13g2_nand2_2 A: -18.0% early, sg13g2_nand2_2_A_Y_B1 5 fF fall at 18.6 ps, level 4
- sg13g2_nand2_2 B: -15.1% early, sg13g2_nand2_2_B_Y_A1 5 fF fall at 18.6 ps, level 4
