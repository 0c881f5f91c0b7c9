# Capacitance fit at typ_1p20V_25C

Run: `vexarc characterise config/full.toml`, configuration full, commit 73a5c4b5a234, started 2026-12-23 04:40 UTC.

Not run at typ_1p20V_25C: POCV sigma tables, left out by --no-sigma.

Not run at typ_1p20V_25C: AOCV depth derates, left out by --no-derates.

## 1. Method

Each chained pin edge starts from the fan-out check's model: its one value, or the narrowest range whose ends hold their points at 0.9 of the arc bound. 4 further candidates are spaced across the fan-out check's windows at 0.9 of the arc bound: a one value over the windows' overlap, a range's low end from its point's lower window edge up to the model's low end and its high end from the model's high end up to its point's upper window edge. Each value, and each end of a range beside the model's other end, is judged by the fan-out check, and one that fails is replaced by the model's.

Every pin is timed in OpenSTA on a trial library at each of the 25 pairs of rise and fall candidates, on the regime chain and the fan-out chain of every sensitising state, against the same ngspice runs as the checks. sg13g2_inv_1 A is fitted first, with every other pin at its model, because every regime chain passes through it. All other pins are then fitted at once, since each pin's chains read no other fitted pin. Early arrivals read only low ends and late arrivals only high ends, so a ranged edge may take its ends from different candidates. The chosen candidates give the least worst share of bound over the chains (the whole-path bound, 10%) and the fan-out check (its arc bound and spread). Shares within 0.01 count as a tie, which keeps the earlier candidate, the model first. A pin whose best candidates still leave a share above 1 keeps its fan-out model, because its cell is left out either way. The search is limited by count: two passes of 25 trial libraries, and a last library timed on the chosen values. The fan-out check then judges every fitted cell again.

## 2. Chosen values

The table gives each pin edge's delay-matched value at the middle kit slew and load, the fan-out model, the fitted value or range, and per pin the worst chain error before and after the fit, the least worst share over the chains and the fan-out check that the search found, and the fan-out check's worst use of its bound, as shares of their bounds (above 1 is a miss).

| cell | pin | edge | matched fF | fan-out model fF | fitted fF | chain before | chain after | best | fan-out |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_nand4_1 | A | rise | 2.744 | 2.744 | 2.744 | 1.28 | 1.28 | 1.18 | 0.75 |
| sg13g2_nand4_1 | A | fall | 2.656 | 2.656 | 2.656 | 1.28 | 1.28 | 1.18 | 0.75 |
| sg13g2_nand4_1 | B | rise | 2.724 | 2.799 to 2.871 | 2.799 to 2.871 | 1.10 | 1.10 | 1.01 | 0.90 |
| sg13g2_nand4_1 | B | fall | 2.658 | 2.658 | 2.658 | 1.10 | 1.10 | 1.01 | 0.90 |
| sg13g2_nand4_1 | C | rise | 2.746 | 2.818 to 2.911 | 2.818 to 2.911 | 1.01 | 0.88 | 0.90 | 0.90 |
| sg13g2_nand4_1 | C | fall | 2.663 | 2.663 | 2.772 | 1.01 | 0.88 | 0.90 | 0.90 |
| sg13g2_nand4_1 | D | rise | 2.782 | 2.850 to 2.962 | 2.850 to 2.962 | 0.99 | 0.83 | 0.90 | 0.90 |
| sg13g2_nand4_1 | D | fall | 2.671 | 2.671 | 2.817 | 0.99 | 0.83 | 0.90 | 0.90 |
| sg13g2_a221oi_1 | A1 | rise | 2.756 | 2.756 | 2.756 | 1.60 | 1.60 | 1.36 | 0.86 |
| sg13g2_a221oi_1 | A1 | fall | 2.669 | 2.669 | 2.669 | 1.60 | 1.60 | 1.36 | 0.86 |
| sg13g2_a221oi_1 | A2 | rise | 2.776 | 2.857 to 2.982 | 2.857 to 2.982 | 1.89 | 1.89 | 1.89 | 0.90 |
| sg13g2_a221oi_1 | A2 | fall | 2.674 | 2.674 | 2.674 | 1.89 | 1.89 | 1.89 | 0.90 |
| sg13g2_a221oi_1 | B1 | rise | 2.745 | 2.745 | 2.745 | 2.03 | 2.03 | 1.83 | 0.90 |
| sg13g2_a221oi_1 | B1 | fall | 2.627 | 2.663 | 2.663 | 2.03 | 2.03 | 1.83 | 0.90 |
| sg13g2_a221oi_1 | B2 | rise | 2.769 | 2.792 to 2.983 | 2.792 to 2.983 | 2.34 | 2.34 | 2.34 | 0.90 |
| sg13g2_a221oi_1 | B2 | fall | 2.632 | 2.665 | 2.665 | 2.34 | 2.34 | 2.34 | 0.90 |
| sg13g2_a221oi_1 | C1 | rise | 2.764 | 2.736 | 2.736 | 4.97 | 4.97 | 4.86 | 0.90 |
| sg13g2_a221oi_1 | C1 | fall | 2.634 | 2.634 | 2.634 | 4.97 | 4.97 | 4.86 | 0.90 |
| sg13g2_mux2_1 | A0 | rise | 2.520 | 2.520 | 2.520 | 0.85 | 0.85 | 0.96 | 0.96 |
| sg13g2_mux2_1 | A0 | fall | 2.467 | 2.467 | 2.467 | 0.85 | 0.85 | 0.96 | 0.96 |
| sg13g2_mux2_1 | A1 | rise | 2.520 | 2.520 | 2.520 | 0.85 | 0.85 | 0.96 | 0.96 |
| sg13g2_mux2_1 | A1 | fall | 2.467 | 2.467 | 2.467 | 0.85 | 0.85 | 0.96 | 0.96 |
| sg13g2_mux2_1 | S | rise | 4.694 | 4.808 to 4.901 | 4.808 to 4.901 | 1.16 | 1.16 | 1.16 | 0.90 |
| sg13g2_mux2_1 | S | fall | 4.549 | 4.698 to 4.712 | 4.698 to 4.712 | 1.16 | 1.16 | 1.16 | 0.90 |
| sg13g2_nor3_2 | A | rise | 5.041 | 5.041 | 5.041 | 1.30 | 1.30 | 1.10 | 0.90 |
| sg13g2_nor3_2 | A | fall | 4.901 | 4.986 to 5.263 | 4.986 to 5.263 | 1.30 | 1.30 | 1.10 | 0.90 |
| sg13g2_nor3_2 | B | rise | 5.009 | 5.009 | 5.009 | 1.40 | 1.40 | 1.26 | 0.95 |
| sg13g2_nor3_2 | B | fall | 4.739 | 4.840 to 5.153 | 4.840 to 5.153 | 1.40 | 1.40 | 1.26 | 0.95 |
| sg13g2_nor3_2 | C | rise | 4.990 | 5.040 to 5.203 | 5.040 to 5.203 | 1.76 | 1.76 | 1.70 | 0.90 |
| sg13g2_nor3_2 | C | fall | 4.699 | 4.699 | 4.699 | 1.76 | 1.76 | 1.70 | 0.90 |
| sg13g2_buf_8 | A | rise | 7.428 | 7.428 | 7.428 | 1.26 | 1.26 | 1.03 | 0.71 |
| sg13g2_buf_8 | A | fall | 7.081 | 7.081 | 7.081 | 1.26 | 1.26 | 1.03 | 0.71 |
| sg13g2_inv_1 | A | rise | 2.783 | 2.783 | 2.783 | 1.89 | 1.89 | 1.68 | 0.70 |
| sg13g2_inv_1 | A | fall | 2.677 | 2.677 | 2.677 | 1.89 | 1.89 | 1.68 | 0.70 |
| sg13g2_nand2_1 | A | rise | 2.763 | 2.763 | 2.763 | 1.64 | 1.64 | 1.48 | 0.65 |
| sg13g2_nand2_1 | A | fall | 2.668 | 2.668 | 2.668 | 1.64 | 1.64 | 1.48 | 0.65 |
| sg13g2_nand2_1 | B | rise | 2.782 | 2.843 to 2.990 | 2.843 to 2.990 | 1.39 | 1.39 | 1.26 | 0.90 |
| sg13g2_nand2_1 | B | fall | 2.675 | 2.675 | 2.675 | 1.39 | 1.39 | 1.26 | 0.90 |
| sg13g2_nor2b_1 | A | rise | 2.764 | 2.764 | 2.764 | 1.58 | 1.58 | 1.50 | 0.85 |
| sg13g2_nor2b_1 | A | fall | 2.627 | 2.627 | 2.627 | 1.58 | 1.58 | 1.50 | 0.85 |
| sg13g2_nor2b_1 | B_N | rise | 2.073 | 2.073 | 2.134 | 1.07 | 0.95 | 0.95 | 0.90 |
| sg13g2_nor2b_1 | B_N | fall | 1.998 | 1.998 | 1.998 | 1.07 | 0.95 | 0.95 | 0.90 |

## 3. Worst chain point per pin

The table gives the worst chain point of each pin on the fan-out models and on the fitted library.

| cell | pin | before | after |
|---|---|---|---|
| sg13g2_nand4_1 | A | -12.8% early, sg13g2_nand4_1_A_Y_B1C1D1 5 fF fall at 18.6 ps, level 4 | -12.8% early, sg13g2_nand4_1_A_Y_B1C1D1 5 fF fall at 18.6 ps, level 4 |
| sg13g2_nand4_1 | B | -11.0% early, sg13g2_nand4_1_B_Y_A1C1D1 5 fF fall at 18.6 ps, level 4 | -11.0% early, sg13g2_nand4_1_B_Y_A1C1D1 5 fF fall at 18.6 ps, level 4 |
| sg13g2_nand4_1 | C | -10.1% early, sg13g2_nand4_1_C_Y_A1B1D1 5 fF fall at 18.6 ps, level 4 | -8.8% early, sg13g2_nand4_1_C_Y_A1B1D1 5 fF rise at 18.6 ps, level 4 |
| sg13g2_nand4_1 | D | -9.9% early, sg13g2_nand4_1_D_Y_A1B1C1 5 fF fall at 18.6 ps, level 4 | -8.3% early, sg13g2_nand4_1_D_Y_A1B1C1 5 fF rise at 18.6 ps, level 4 |
| sg13g2_a221oi_1 | A1 | +16.0% early, sg13g2_a221oi_1_A1_Y_A21B10B20C10 64.8 fF rise at 18.6 ps, level 1 | +16.0% early, sg13g2_a221oi_1_A1_Y_A21B10B20C10 64.8 fF rise at 18.6 ps, level 1 |
| sg13g2_a221oi_1 | A2 | +18.9% late, sg13g2_a221oi_1_A2_Y_A11B10B20C10 64.8 fF rise at 18.6 ps, level 1 | +18.9% late, sg13g2_a221oi_1_A2_Y_A11B10B20C10 64.8 fF rise at 18.6 ps, level 1 |
| sg13g2_a221oi_1 | B1 | +20.3% early, sg13g2_a221oi_1_B1_Y_A10A20B21C10 64.8 fF rise at 18.6 ps, level 1 | +20.3% early, sg13g2_a221oi_1_B1_Y_A10A20B21C10 64.8 fF rise at 18.6 ps, level 1 |
| sg13g2_a221oi_1 | B2 | +23.4% late, sg13g2_a221oi_1_B2_Y_A10A20B11C10 64.8 fF rise at 18.6 ps, level 1 | +23.4% late, sg13g2_a221oi_1_B2_Y_A10A20B11C10 64.8 fF rise at 18.6 ps, level 1 |
| sg13g2_a221oi_1 | C1 | +49.7% early, sg13g2_a221oi_1_C1_Y_A10A20B10B20 64.8 fF rise at 18.6 ps, level 1 | +49.7% early, sg13g2_a221oi_1_C1_Y_A10A20B10B20 64.8 fF rise at 18.6 ps, level 1 |
| sg13g2_mux2_1 | A0 | -8.5% early, sg13g2_mux2_1_A0_X_A10S0 5 fF fall at 18.6 ps, level 4 | -8.5% early, sg13g2_mux2_1_A0_X_A10S0 5 fF fall at 18.6 ps, level 4 |
| sg13g2_mux2_1 | A1 | -8.5% early, sg13g2_mux2_1_A1_X_A00S1 5 fF fall at 18.6 ps, level 4 | -8.5% early, sg13g2_mux2_1_A1_X_A00S1 5 fF fall at 18.6 ps, level 4 |
| sg13g2_mux2_1 | S | -11.6% early, sg13g2_mux2_1_S_X_A00A11 5 fF fall at 18.6 ps, level 4 | -11.6% early, sg13g2_mux2_1_S_X_A00A11 5 fF fall at 18.6 ps, level 4 |
| sg13g2_nor3_2 | A | -13.0% early, sg13g2_nor3_2_A_Y_B0C0 5 fF fall at 18.6 ps, level 3 | -13.0% early, sg13g2_nor3_2_A_Y_B0C0 5 fF fall at 18.6 ps, level 3 |
| sg13g2_nor3_2 | B | -14.0% early, sg13g2_nor3_2_B_Y_A0C0 5 fF fall at 18.6 ps, level 3 | -14.0% early, sg13g2_nor3_2_B_Y_A0C0 5 fF fall at 18.6 ps, level 3 |
| sg13g2_nor3_2 | C | -17.6% early, sg13g2_nor3_2_C_Y_A0B0 5 fF fall at 18.6 ps, level 3 | -17.6% early, sg13g2_nor3_2_C_Y_A0B0 5 fF fall at 18.6 ps, level 3 |
| sg13g2_buf_8 | A | -12.6% early, sg13g2_buf_8_A_X_none 64.8 fF fall at 18.6 ps, level 1 | -12.6% early, sg13g2_buf_8_A_X_none 64.8 fF fall at 18.6 ps, level 1 |
| sg13g2_inv_1 | A | -18.9% early, sg13g2_inv_1_A_Y_none 5 fF fall at 18.6 ps, level 4 | -18.9% early, sg13g2_inv_1_A_Y_none 5 fF fall at 18.6 ps, level 4 |
| sg13g2_nand2_1 | A | -16.4% early, sg13g2_nand2_1_A_Y_B1 5 fF fall at 18.6 ps, level 4 | -16.4% early, sg13g2_nand2_1_A_Y_B1 5 fF fall at 18.6 ps, level 4 |
| sg13g2_nand2_1 | B | -13.9% early, sg13g2_nand2_1_B_Y_A1 5 fF rise at 18.6 ps, level 4 | -13.9% early, sg13g2_nand2_1_B_Y_A1 5 fF rise at 18.6 ps, level 4 |
| sg13g2_nor2b_1 | A | -15.8% early, sg13g2_nor2b_1_A_Y_B_N1 5 fF fall at 18.6 ps, level 4 | -15.8% early, sg13g2_nor2b_1_A_Y_B_N1 5 fF fall at 18.6 ps, level 4 |
| sg13g2_nor2b_1 | B_N | -10.7% early, sg13g2_nor2b_1_B_N_Y_A0 5 fF fall at 18.6 ps, level 4 | -9.5% early, sg13g2_nor2b_1_B_N_Y_A0 5 fF fall at 18.6 ps, level 4 |

## 4. Misses

These pins still miss a chain after the fit, so their cells stand on signoff/pending as left out:

- sg13g2_nand4_1 A: -12.8% early, sg13g2_nand4_1_A_Y_B1C1D1 5 fF fall at 18.6 ps, level 4
- sg13g2_nand4_1 B: -11.0% early, sg13g2_nand4_1_B_Y_A1C1D1 5 fF fall at 18.6 ps, level 4
- sg13g2_a221oi_1 A1: +16.0% early, sg13g2_a221oi_1_A1_Y_A21B10B20C10 64.8 fF rise at 18.6 ps, level 1
- sg13g2_a221oi_1 A2: +18.9% late, sg13g2_a221oi_1_A2_Y_A11B10B20C10 64.8 fF rise at 18.6 ps, level 1
- sg13g2_a221oi_1 B1: +20.3% early, sg13g2_a221oi_1_B1_Y_A10A20B21C10 64.8 fF rise at 18.6 ps, level 1
- sg13g2_a221oi_1 B2: +23.4% late, sg13g2_a221oi_1_B2_Y_A10A20B11C10 64.8 fF rise at 18.6 ps, level 1
- sg13g2_a221oi_1 C1: +49.7% early, sg13g2_a221oi_1_C1_Y_A10A20B10B20 64.8 fF rise at 18.6 ps, level 1
- sg13g2_mux2_1 S: -11.6% early, sg13g2_mux2_1_S_X_A00A11 5 fF fall at 18.6 ps, level 4
- sg13g2_nor3_2 A: -13.0% early, sg13g2_nor3_2_A_Y_B0C0 5 fF fall at 18.6 ps, level 3
- sg13g2_nor3_2 B: -14.0% early, sg13g2_nor3_2_B_Y_A0C0 5 fF fall at 18.6 ps, level 3
- sg13g2_nor3_2 C: -17.6% early, sg13g2_nor3_2_C_Y_A0B0 5 fF fall at 18.6 ps, level 3
- sg13g2_buf_8 A: -12.6% early, sg13g2_buf_8_A_X_none 64.8 fF fall at 18.6 ps, level 1
- sg13g2_inv_1 A: -18.9% early, sg13g2_inv_1_A_Y_none 5 fF fall at 18.6 ps, level 4
- sg13g2_nand2_1 A: -16.4% early, sg13g2_nand2_1_A_Y_B1 5 fF fall at 18.6 ps, level 4
- sg13g2_nand2_1 B: -13.9% early, sg13g2_nand2_1_B_Y_A1 5 fF rise at 18.6 ps, level 4
- sg13g2_nor2b_1 A: -15.8% early, sg13g2_nor2b_1_A_Y_B_N1 5 fF fall at 18.6 ps, level 4
