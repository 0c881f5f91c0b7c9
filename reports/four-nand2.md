# Four-NAND2 chain experiment

Run: `vexarc experiment four-nand2 config/experiment.toml`, configuration experiment, commit 26c1f9164b3a, started 2026-12-21 19:01 UTC. Nothing in this report is gated.

This repeats the experiment of the statistical delay modelling paper (section 3, Fig. 2) on sg13g2_nand2_1: four gates in series, one input switching and the other at VDD, each stage loaded by the next and the last by one more copy. The paper drove the NMOS device nearest the output (section 4, Example 1). Here that is pin A, and pin B, nearest ground, is run as well to show the stack-position effect.

## 1. Set-up

The set-up of the paper and of this run are compared below.

| item | paper | this run |
|---|---|---|
| gate | NAND2 of Example 1, NMOS 12/3 um, PMOS 8/3 um (Fig. 2 gives no sizes of its own) | sg13g2_nand2_1, NMOS 740.00n/130.00n, PMOS 1.12u/130.00n |
| simulator | SPICE3 | ngspice 45 with the kit's PSP models |
| corner | not stated | typ_1p20V_25C, mos_tt nominal |
| variation | the process's statistical noise parameters | the kit's mismatch section (mos_tt_mismatch), drawn for each device on its own |
| samples | 100 | 100, seeds 8000 to 8099 |
| input edge | not stated | ramp of 96.6 ps (20% to 80%) |
| model under test | simplified delay formulas | the written NLDM and ocv_sigma tables in OpenSTA 3.1.0, and the AOCV depth table |

OpenSTA reads vexarc_typ_1p20V_25C.lib (configuration experiment, commit 673a2dcd5971, started 2026-12-21 18:52 UTC). The sum of stage sigmas adds the library sigma of every stage, as if the stages varied together. The root-sum-square is OpenSTA's path sigma in pocv normal mode, as if they varied apart. The AOCV prediction is the late minus the early derated arrival over six, with the table at the path's depth.

The AOCV table is the one that the AOCV stage fits for sg13g2_nand2_1: a chain of 8 through sg13g2_nand2_1_B_Y_A1 with 23.4 fF on every stage output, 200 samples from seed 1000 (209 core-seconds, 0 where the cache served the run). It is left out of every written library, as signoff/pending lists it: left out of the full configuration's library: variation part -3.79 ps against 3.55 ps at depth 3 (input fall, late, OpenSTA 19.88 ps against 23.67 ps; vexarc aocv config/full.toml at f8574f4); OpenSTA times the nominal chain 7.7% fast at depth 8 (project:unbuilt:driver_waveform)

## 2. Input on pin A

The chain is switched through pin A with B=1. Each deck integrates 0.56 ns an edge at a 2.0 ps maximum step, set from OpenSTA's nominal arrivals. ngspice took 74 core-seconds (0 where the result cache served the run).

The arrival of every stage output (50% of the input to 50% of the output) is given below. The OpenSTA error is taken against the nominal chain and against the Monte Carlo mean.

| input | stage | output | ngspice nominal (ps) | mean (ps) | sigma (ps) | OpenSTA (ps) | against nominal | against mean |
|---|---:|---|---:|---:|---:|---:|---:|---:|
| rise | 1 | fall | 63.35 | 63.20 | 1.92 | 63.77 | +0.6% | +0.9% |
| rise | 2 | rise | 100.74 | 100.61 | 2.15 | 99.95 | -0.8% | -0.6% |
| rise | 3 | fall | 143.33 | 143.18 | 2.48 | 138.18 | -3.6% | -3.5% |
| rise | 4 | rise | 180.06 | 179.97 | 2.68 | 169.72 | -5.7% | -5.7% |
| fall | 1 | rise | 53.94 | 53.83 | 1.13 | 54.27 | +0.6% | +0.8% |
| fall | 2 | fall | 97.71 | 97.71 | 1.60 | 97.36 | -0.4% | -0.4% |
| fall | 3 | rise | 134.51 | 134.54 | 2.08 | 129.11 | -4.0% | -4.0% |
| fall | 4 | fall | 177.08 | 177.13 | 2.37 | 166.71 | -5.9% | -5.9% |

The path sigma predicted by each method follows, with its error against the Monte Carlo sigma of the arrival. The last two columns apply the same sum and root-sum-square to the Monte Carlo's own stage sigmas.

| input | stage | sigma (ps) | sum of stage sigmas (ps) | error | root-sum-square (OpenSTA pocv) (ps) | error | AOCV table (ps) | error | ngspice sum (ps) | ngspice root-sum-square (ps) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| rise | 1 | 1.92 | 1.88 | -2.1% | 1.88 | -2.1% | 1.45 | -24.2% | 1.92 | 1.92 |
| rise | 2 | 2.15 | 2.60 | +21.0% | 2.01 | -6.5% | 1.67 | -22.4% | 2.55 | 2.02 |
| rise | 3 | 2.48 | 3.50 | +41.2% | 2.20 | -11.1% | 1.97 | -20.7% | 3.50 | 2.23 |
| rise | 4 | 2.68 | 4.14 | +54.5% | 2.29 | -14.3% | 2.16 | -19.3% | 4.38 | 2.40 |
| fall | 1 | 1.13 | 1.14 | +0.9% | 1.14 | +0.9% | 1.21 | +6.9% | 1.13 | 1.13 |
| fall | 2 | 1.60 | 2.22 | +38.6% | 1.57 | -2.0% | 1.62 | +1.1% | 2.21 | 1.56 |
| fall | 3 | 2.08 | 2.86 | +37.3% | 1.70 | -18.6% | 1.82 | -12.7% | 3.08 | 1.79 |
| fall | 4 | 2.37 | 3.74 | +57.7% | 1.91 | -19.4% | 2.12 | -10.5% | 4.21 | 2.12 |

Each stage on its own is compared below: the sigma of its own delay in the Monte Carlo, and the sigma that OpenSTA takes from the written ocv_sigma table at the stage's slew and load.

| input | stage | output | ngspice stage sigma (ps) | table sigma (ps) | error | stage sigma over stage delay |
|---|---:|---|---:|---:|---:|---:|
| rise | 1 | fall | 1.92 | 1.88 | -2.1% | 3.0% |
| rise | 2 | rise | 0.63 | 0.73 | +14.5% | 1.7% |
| rise | 3 | fall | 0.94 | 0.90 | -5.0% | 2.2% |
| rise | 4 | rise | 0.89 | 0.64 | -28.0% | 2.4% |
| fall | 1 | rise | 1.13 | 1.14 | +0.9% | 2.1% |
| fall | 2 | fall | 1.07 | 1.08 | +0.2% | 2.5% |
| fall | 3 | rise | 0.88 | 0.64 | -26.5% | 2.4% |
| fall | 4 | fall | 1.13 | 0.87 | -22.7% | 2.7% |

## 3. Input on pin B

The chain is switched through pin B with A=1. Each deck integrates 0.60 ns an edge at a 2.1 ps maximum step, set from OpenSTA's nominal arrivals. ngspice took 74 core-seconds (0 where the result cache served the run).

The arrival of every stage output (50% of the input to 50% of the output) is given below. The OpenSTA error is taken against the nominal chain and against the Monte Carlo mean.

| input | stage | output | ngspice nominal (ps) | mean (ps) | sigma (ps) | OpenSTA (ps) | against nominal | against mean |
|---|---:|---|---:|---:|---:|---:|---:|---:|
| rise | 1 | fall | 69.35 | 69.52 | 1.70 | 69.66 | +0.4% | +0.2% |
| rise | 2 | rise | 110.36 | 110.70 | 1.98 | 107.60 | -2.5% | -2.8% |
| rise | 3 | fall | 160.50 | 160.95 | 2.27 | 152.72 | -4.9% | -5.1% |
| rise | 4 | rise | 201.31 | 201.87 | 2.66 | 188.31 | -6.5% | -6.7% |
| fall | 1 | rise | 60.87 | 60.72 | 1.12 | 61.29 | +0.7% | +0.9% |
| fall | 2 | fall | 109.69 | 109.73 | 1.54 | 111.15 | +1.3% | +1.3% |
| fall | 3 | rise | 150.57 | 150.71 | 1.95 | 146.82 | -2.5% | -2.6% |
| fall | 4 | fall | 198.77 | 198.91 | 2.26 | 191.81 | -3.5% | -3.6% |

The path sigma predicted by each method follows, with its error against the Monte Carlo sigma of the arrival. The last two columns apply the same sum and root-sum-square to the Monte Carlo's own stage sigmas.

| input | stage | sigma (ps) | sum of stage sigmas (ps) | error | root-sum-square (OpenSTA pocv) (ps) | error | AOCV table (ps) | error | ngspice sum (ps) | ngspice root-sum-square (ps) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| rise | 1 | 1.70 | 2.13 | +24.9% | 2.13 | +24.9% | 1.59 | -6.9% | 1.70 | 1.70 |
| rise | 2 | 1.98 | 2.95 | +49.1% | 2.28 | +15.3% | 1.80 | -9.2% | 2.47 | 1.87 |
| rise | 3 | 2.27 | 3.98 | +75.3% | 2.50 | +10.3% | 2.17 | -4.2% | 3.59 | 2.18 |
| rise | 4 | 2.66 | 4.76 | +78.8% | 2.62 | -1.5% | 2.40 | -9.8% | 4.57 | 2.39 |
| fall | 1 | 1.12 | 1.27 | +13.6% | 1.27 | +13.6% | 1.37 | +22.0% | 1.12 | 1.12 |
| fall | 2 | 1.54 | 2.49 | +61.6% | 1.76 | +14.3% | 1.85 | +19.8% | 2.18 | 1.54 |
| fall | 3 | 1.95 | 3.28 | +67.6% | 1.93 | -1.3% | 2.07 | +5.9% | 3.19 | 1.84 |
| fall | 4 | 2.26 | 4.30 | +90.5% | 2.18 | -3.2% | 2.44 | +8.1% | 4.32 | 2.16 |

Each stage on its own is compared below: the sigma of its own delay in the Monte Carlo, and the sigma that OpenSTA takes from the written ocv_sigma table at the stage's slew and load.

| input | stage | output | ngspice stage sigma (ps) | table sigma (ps) | error | stage sigma over stage delay |
|---|---:|---|---:|---:|---:|---:|
| rise | 1 | fall | 1.70 | 2.13 | +24.9% | 2.5% |
| rise | 2 | rise | 0.77 | 0.82 | +7.4% | 1.9% |
| rise | 3 | fall | 1.12 | 1.03 | -8.6% | 2.2% |
| rise | 4 | rise | 0.97 | 0.78 | -19.8% | 2.4% |
| fall | 1 | rise | 1.12 | 1.27 | +13.6% | 1.8% |
| fall | 2 | fall | 1.06 | 1.22 | +15.3% | 2.2% |
| fall | 3 | rise | 1.01 | 0.78 | -22.4% | 2.5% |
| fall | 4 | fall | 1.14 | 1.02 | -10.3% | 2.4% |

## 4. Beside the paper

The paper's figures and this run's are set side by side below. Each figure of this run is the larger of the two input edges, with its sign, at the end of the four-stage path, except the sigma error of one gate, which is the largest over every stage.

| figure | paper | pin A | pin B |
|---|---|---:|---:|
| nominal path delay error | about 4% (simplified formulas) | -5.9% | -6.5% |
| mean path delay error | similar to the nominal error | -5.9% | -6.7% |
| path sigma error, sum of stage sigmas | about 30% (simplified formulas) | +57.7% | +90.5% |
| path sigma error, root-sum-square (OpenSTA pocv) | about 30% (simplified formulas) | -19.4% | -3.2% |
| path sigma error, AOCV table | about 30% (simplified formulas) | -19.3% | -9.8% |
| sigma error of one gate alone | about 5% | -28.0% | +24.9% |
| sigma over delay of one gate | 5.7% (Table 1, NAND2 into 1 pF) | 2.6% | 2.1% |

## 5. What comes from the process and what from the method

These differences come from the process and the 0.13 um devices, not from the method:

- The first gate's sigma is 1.8% to 3.0% of its delay, against 5.7% for the paper's NAND2 into 1 pF. That share is set by the devices and their variation model (here the kit's mismatch section for minimum-size devices, there the paper's statistical model of 3 um devices), and no delay model changes it.
- The stages switch in tens of picoseconds, and a stage's own sigma is about 1 ps, so a fixed 1 ps is a large share of one stage here, where the paper's stages took nanoseconds.
- The mismatch section draws every device on its own and shares no variation between gates. The Monte Carlo's path sigma at stage 4 therefore lies 4% to 14% of the way from the root-sum-square of its own stage sigmas to their sum. Stages can only correlate through their coupling, the edge that each stage hands to the next and the input of each stage that loads the one before. Variation shared between gates, as a global process shift is, would move the path sigma toward the sum.
- The stack position is a property of the cell, and the slower path end is 180.06 ps through pin A and 201.31 ps through pin B.

These come from the method:

- Sum of stage sigmas: +54.5% to +90.5% on the path sigma at stage 4. It assumes that the stages vary together, which the mismatch section does not do, so it overstates the path sigma.
- Root-sum-square (OpenSTA pocv): -19.4% to -1.5% on the path sigma at stage 4. It carries the error of the library sigma of each stage, which was made on one gate driven by a ramp while a stage here is driven by the gate before it, and it leaves out the small correlation above.
- AOCV table: -19.3% to +8.1% on the path sigma at stage 4. It was fitted on a chain through the cell's slowest arc with 23.4 fF on every stage, not on this chain's pin and load.
- Nominal delay: -6.5% to -3.5% at stage 4. The tables were made from a ramp, and a cell driven by a cell output is timed fast (design review, later finding 13), which the first stage, driven by a ramp, does not show.

With 100 samples a plain sigma has a relative standard error of about 7%, so two sigmas of one population differ by under about 20% in about 19 draws of 20. The paper's figures of about 5% (Table 1) and 7% (Example 2), from the same sample count, are within that noise, and so are the smaller errors here. The paper's 30% came from its simplified formulas, an error of method of the same kind as the ones listed above.
