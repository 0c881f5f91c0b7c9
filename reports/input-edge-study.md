# Input edge study

Run: `python3 scripts/input_edge_study.py` at commit f9479bd.

## 1. Set-up

A receiver is driven by a real cell, and again, alone, from an ideal source of the same 20-80% slew. The receivers are the 11 input pins of the CI sample, each through its first sensitising assignment, each with 23.4 fF on its output. The drivers are sg13g2_inv_1, sg13g2_nand2_1, sg13g2_buf_8, each through its first sensitising assignment. In the heavy regime the driver's own input is a ramp at the kit slew, and its output carries the receiver beside 64.8 fF or 300 fF. In the light regime a sg13g2_inv_1 driven by that ramp feeds the driver across the same capacitor, and the driver carries the receiver alone, so its slow input meets a light load. Every kit slew, both edges and the corners typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C are run, 252 decks of 22 lines, 3060 core-seconds.

The error of a shape is the receiver's delay from the ideal source (50% of the source to 50% of the receiver output) against its delay from the real driver (50% of the driver output to 50% of the receiver output), in percent.

The real drivers put 16.1 ps to 2811.1 ps slews on the receiver pins.

## 2. Candidate shapes

Each candidate is a rising edge, mirrored for the falling one, scaled so that its 20-80% span is the slew. Measured shapes are the median over the typical corner's lines of the driver output's time at each share, kept from 0.01 to 0.99 of the swing and carried straight on to the rails. The RC blend takes, share by share, the mean of the time of an RC charge (tail at the far rail) and that of the ramp.

The table gives each candidate's length from rail to rail in slews, its receiver delay error over every line of the study, and the core-seconds of its replay decks.

| shape | length (slews) | worst abs (%) | median abs (%) | worst signed (%) | core-seconds |
|---|---|---|---|---|---|
| ramp | 1.67 | 9.9 | 1.29 | -9.9 | 731 |
| exponential 0.5 | 2.74 | 17.0 | 3.65 | +17.0 | 2390 |
| median | 3.29 | 8.8 | 1.68 | -8.8 | 2509 |
| median heavy | 2.87 | 9.7 | 2.73 | +9.7 | 2658 |
| median light | 3.80 | 11.3 | 1.88 | -11.3 | 2708 |

## 3. Error by regime and corner

Worst and median absolute error, and the worst signed error, over the lines of each regime and corner, for every candidate and for the chosen one at the other cuts of section 6.

| shape | regime | corner | worst abs (%) | median abs (%) | worst signed (%) |
|---|---|---|---|---|---|
| ramp | heavy | typ_1p20V_25C | 9.4 | 2.23 | -9.4 |
| ramp | heavy | slow_1p08V_125C | 9.9 | 2.20 | -9.9 |
| ramp | heavy | fast_1p32V_m40C | 9.0 | 2.16 | -9.0 |
| ramp | light | typ_1p20V_25C | 5.0 | 0.94 | +5.0 |
| ramp | light | slow_1p08V_125C | 3.9 | 0.92 | +3.9 |
| ramp | light | fast_1p32V_m40C | 6.4 | 1.06 | +6.4 |
| exponential 0.5 | heavy | typ_1p20V_25C | 15.0 | 1.72 | +15.0 |
| exponential 0.5 | heavy | slow_1p08V_125C | 16.3 | 1.48 | +16.3 |
| exponential 0.5 | heavy | fast_1p32V_m40C | 14.1 | 2.08 | +14.1 |
| exponential 0.5 | light | typ_1p20V_25C | 16.9 | 5.25 | +16.9 |
| exponential 0.5 | light | slow_1p08V_125C | 17.0 | 5.50 | +17.0 |
| exponential 0.5 | light | fast_1p32V_m40C | 15.5 | 4.92 | +15.5 |
| median | heavy | typ_1p20V_25C | 8.7 | 2.65 | -8.7 |
| median | heavy | slow_1p08V_125C | 8.8 | 2.90 | -8.8 |
| median | heavy | fast_1p32V_m40C | 8.2 | 2.32 | -8.2 |
| median | light | typ_1p20V_25C | 6.2 | 0.97 | +6.2 |
| median | light | slow_1p08V_125C | 5.6 | 1.03 | +5.6 |
| median | light | fast_1p32V_m40C | 5.6 | 0.74 | +5.6 |
| median heavy | heavy | typ_1p20V_25C | 8.3 | 3.37 | +8.3 |
| median heavy | heavy | slow_1p08V_125C | 8.5 | 3.58 | +8.5 |
| median heavy | heavy | fast_1p32V_m40C | 7.6 | 2.94 | +7.6 |
| median heavy | light | typ_1p20V_25C | 9.7 | 1.95 | +9.7 |
| median heavy | light | slow_1p08V_125C | 9.4 | 2.19 | +9.4 |
| median heavy | light | fast_1p32V_m40C | 8.6 | 1.83 | +8.6 |
| median light | heavy | typ_1p20V_25C | 11.2 | 3.33 | -11.2 |
| median light | heavy | slow_1p08V_125C | 11.3 | 4.10 | -11.3 |
| median light | heavy | fast_1p32V_m40C | 10.5 | 2.46 | -10.5 |
| median light | light | typ_1p20V_25C | 5.9 | 0.80 | -5.9 |
| median light | light | slow_1p08V_125C | 5.7 | 0.73 | -5.7 |
| median light | light | fast_1p32V_m40C | 5.4 | 0.72 | -5.4 |
| median cut 0.02 | heavy | typ_1p20V_25C | 8.7 | 2.71 | -8.7 |
| median cut 0.02 | heavy | slow_1p08V_125C | 8.8 | 2.96 | -8.8 |
| median cut 0.02 | heavy | fast_1p32V_m40C | 8.2 | 2.36 | -8.2 |
| median cut 0.02 | light | typ_1p20V_25C | 6.2 | 0.85 | +6.2 |
| median cut 0.02 | light | slow_1p08V_125C | 5.6 | 0.94 | +5.6 |
| median cut 0.02 | light | fast_1p32V_m40C | 5.6 | 0.69 | +5.6 |
| median cut 0.05 | heavy | typ_1p20V_25C | 8.7 | 2.73 | -8.7 |
| median cut 0.05 | heavy | slow_1p08V_125C | 8.8 | 3.04 | -8.8 |
| median cut 0.05 | heavy | fast_1p32V_m40C | 8.2 | 2.36 | -8.2 |
| median cut 0.05 | light | typ_1p20V_25C | 6.0 | 0.72 | +6.0 |
| median cut 0.05 | light | slow_1p08V_125C | 5.4 | 0.63 | +5.4 |
| median cut 0.05 | light | fast_1p32V_m40C | 5.6 | 0.76 | +5.6 |

## 4. Error by driver

The same figures for each driver, over both regimes and every corner.

| shape | driver | worst abs (%) | median abs (%) | worst signed (%) |
|---|---|---|---|---|
| ramp | sg13g2_inv_1 | 9.2 | 1.19 | +9.2 |
| ramp | sg13g2_nand2_1 | 8.3 | 1.38 | +8.3 |
| ramp | sg13g2_buf_8 | 9.9 | 1.28 | -9.9 |
| exponential 0.5 | sg13g2_inv_1 | 17.0 | 4.18 | +17.0 |
| exponential 0.5 | sg13g2_nand2_1 | 16.9 | 3.84 | +16.9 |
| exponential 0.5 | sg13g2_buf_8 | 15.0 | 3.27 | +15.0 |
| median | sg13g2_inv_1 | 7.9 | 2.38 | -7.9 |
| median | sg13g2_nand2_1 | 7.9 | 1.84 | -7.9 |
| median | sg13g2_buf_8 | 8.8 | 0.90 | -8.8 |
| median heavy | sg13g2_inv_1 | 9.7 | 3.59 | +9.7 |
| median heavy | sg13g2_nand2_1 | 9.3 | 3.62 | +9.3 |
| median heavy | sg13g2_buf_8 | 8.3 | 1.47 | +8.3 |
| median light | sg13g2_inv_1 | 10.5 | 2.42 | -10.5 |
| median light | sg13g2_nand2_1 | 10.5 | 2.06 | -10.5 |
| median light | sg13g2_buf_8 | 11.3 | 0.95 | -11.3 |
| median cut 0.02 | sg13g2_inv_1 | 7.9 | 2.30 | -7.9 |
| median cut 0.02 | sg13g2_nand2_1 | 7.9 | 1.71 | -7.9 |
| median cut 0.02 | sg13g2_buf_8 | 8.8 | 0.85 | -8.8 |
| median cut 0.05 | sg13g2_inv_1 | 7.9 | 2.01 | -7.9 |
| median cut 0.05 | sg13g2_nand2_1 | 7.9 | 1.66 | -7.9 |
| median cut 0.05 | sg13g2_buf_8 | 8.8 | 0.79 | -8.8 |

## 5. Choice

The shape with the least worst error is chosen. Worst errors that round to the same tenth of a percent are taken as equal, and of those the shorter edge is taken, because a deck's cost grows with its edge.

The candidate with the least worst error is median: 8.8% worst and 1.68% median, against 9.9% and 1.29% for the ramp.

## 6. Cut of the tails

The chosen shape leaves its rail and reaches the far rail straight from 0.01 of the swing. The table gives the same shape cut at other shares, its length, its error and the core-seconds of its replay decks.

| cut (share) | length (slews) | worst abs (%) | median abs (%) | core-seconds |
|---|---|---|---|---|
| 0.01 | 3.29 | 8.8 | 1.68 | 2509 |
| 0.02 | 2.79 | 8.8 | 1.60 | 2667 |
| 0.05 | 2.53 | 8.8 | 1.52 | 2249 |

Against the cut of 0.01, the receiver delay moves by at most 0.52% at a cut of 0.02, 1.55% at a cut of 0.05.

## 7. Edge

The edge of every deck is median cut 0.05, 8.8% worst and 1.52% median over the study's lines, 2.53 slews from rail to rail. Its points, as (time, share) with the 20-80% span as the time unit, are:

    (0, 0), (0.315906, 0.05), (0.473858, 0.075), (0.57606, 0.1), (0.745731, 0.15), (0.874371, 0.2), (1.06947, 0.3), (1.23696, 0.4), (1.4026, 0.5), (1.56532, 0.6), (1.71878, 0.7), (1.87437, 0.8), (1.96377, 0.85), (2.08964, 0.9), (2.17461, 0.925), (2.29152, 0.95), (2.52534, 1)

