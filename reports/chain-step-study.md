ngspice typ_1p20V_25C chain step study sg13g2_nand4_1: 0 of 6 jobs, 0 s elapsed
ngspice typ_1p20V_25C chain step study sg13g2_nand4_1: 6 of 6 jobs, 28 s elapsed
ngspice typ_1p20V_25C chain step study sg13g2_a221oi_1: 0 of 6 jobs, 0 s elapsed
ngspice typ_1p20V_25C chain step study sg13g2_a221oi_1: 0 of 6 jobs, 30 s elapsed
ngspice typ_1p20V_25C chain step study sg13g2_a221oi_1: 6 of 6 jobs, 41 s elapsed
ngspice typ_1p20V_25C chain step study sg13g2_mux2_1: 0 of 6 jobs, 0 s elapsed
ngspice typ_1p20V_25C chain step study sg13g2_mux2_1: 6 of 6 jobs, 28 s elapsed
ngspice typ_1p20V_25C chain step study sg13g2_buf_8: 0 of 6 jobs, 0 s elapsed
ngspice typ_1p20V_25C chain step study sg13g2_buf_8: 6 of 6 jobs, 4 s elapsed
ngspice typ_1p20V_25C chain step study sg13g2_inv_1: 0 of 6 jobs, 0 s elapsed
ngspice typ_1p20V_25C chain step study sg13g2_inv_1: 6 of 6 jobs, 4 s elapsed
ngspice typ_1p20V_25C chain step study sg13g2_nand2_1: 0 of 6 jobs, 0 s elapsed
ngspice typ_1p20V_25C chain step study sg13g2_nand2_1: 6 of 6 jobs, 9 s elapsed
# Chain deck step study

Run: `python3 scripts/chain_step_study.py config/full.toml`, configuration full, commit 161a4890272b, started 2026-12-21 14:02 UTC.

Each chain of the AOCV record was run with its nominal models and under the first five seeds of the written Monte Carlo (1000 to 1004), at its written maximum step and at 0.5 ps. The arrival error is the largest over every stage output, input edge and deck. The shift error is the largest error of a sample's arrival less the nominal arrival, which is what the derates are made of.

## typ_1p20V_25C

| cell | step (ps) | window (ns) | largest arrival error (ps) | relative | largest shift error (ps) | core-seconds at the step | at 0.5 ps |
|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_nand4_1 | 10.0 | 4.99 | +0.752 | +0.035% | 0.055 | cached | 160 |
| sg13g2_a221oi_1 | 10.0 | 6.12 | +0.769 | +0.027% | 0.042 | cached | 235 |
| sg13g2_mux2_1 | 7.2 | 3.53 | +1.484 | +0.077% | 0.060 | cached | 157 |
| sg13g2_buf_8 | 2.0 | 1.13 | +0.142 | +0.026% | 0.006 | cached | 24 |
| sg13g2_inv_1 | 6.5 | 2.08 | -0.367 | -0.040% | 0.243 | cached | 20 |
| sg13g2_nand2_1 | 9.6 | 2.86 | +0.316 | +0.022% | 0.022 | cached | 44 |

