# Pin capacitance against driver slew and load

Run: `python3 scripts/capacitance_study.py --workers 4`, commit b6ce030959c6, started 2026-12-21 07:24 UTC, 4 workers on cores 4, 5, 6, 7, ngspice-45. 392 decks were simulated (2280 core-seconds).

## 1. Testbench

Each deck is the fan-out deck of vexarc.characterise.capacitance at typ_1p20V_25C. sg13g2_inv_1 drives 4 copies of the cell through the pin, with the other inputs at one sensitising assignment and a load on each copy's output. From the same input source, 40 further copies of the driver each drive one capacitor of 2 fF to 80 fF (0.5 fF to 20 fF per pin). Every sensitising assignment of every cell is run at the 7 kit slews and at 1 fF, 5 fF, 64.8 fF and 300 fF on the copies' outputs.

The delay match is the driver's 50% delay into the pins located on its delays into the capacitors by linear interpolation, divided by 4. The slew match does the same with the driver's output slew. The both-bounds interval is the range of pin capacitance over which the driver's delay and slew into 4 times that capacitance both lie within max(5%, 2 ps) of their values into the pins. The capacitor curves are interpolated linearly at 0.001 fF per pin for it. Edges are those at the driven pins, and every capacitance is per pin in fF. An interval marked * reaches an end of the sweep and may extend past it.

## 2. Match at 1 fF

The table gives the matched capacitances with 1 fF on each driven copy.

| cell | pin | edge | slew (ps) | delay match | slew match | both bounds |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | rise | 18.6 | 2.671 | 4.851 | none |
| sg13g2_inv_1 | A | fall | 18.6 | 2.571 | 4.235 | none |
| sg13g2_inv_1 | A | rise | 96.6 | 2.703 | 5.171 | none |
| sg13g2_inv_1 | A | fall | 96.6 | 2.609 | 4.670 | none |
| sg13g2_inv_1 | A | rise | 174 | 2.757 | 5.664 | none |
| sg13g2_inv_1 | A | fall | 174 | 2.658 | 5.540 | none |
| sg13g2_inv_1 | A | rise | 329.4 | 2.819 | 6.259 | none |
| sg13g2_inv_1 | A | fall | 329.4 | 2.716 | 6.626 | none |
| sg13g2_inv_1 | A | rise | 640.8 | 2.887 | 6.099 | none |
| sg13g2_inv_1 | A | fall | 640.8 | 2.782 | 6.705 | none |
| sg13g2_inv_1 | A | rise | 1263 | 2.968 | 5.959 | none |
| sg13g2_inv_1 | A | fall | 1263 | 2.879 | 6.562 | none |
| sg13g2_inv_1 | A | rise | 2507 | 3.077 | 5.886 | none |
| sg13g2_inv_1 | A | fall | 2507 | 3.025 | 6.426 | none |
| sg13g2_nand2_1 | A (B=1) | rise | 18.6 | 2.638 | 3.825 | none |
| sg13g2_nand2_1 | A (B=1) | fall | 18.6 | 2.502 | 3.662 | none |
| sg13g2_nand2_1 | A (B=1) | rise | 96.6 | 2.674 | 4.041 | none |
| sg13g2_nand2_1 | A (B=1) | fall | 96.6 | 2.563 | 4.012 | none |
| sg13g2_nand2_1 | A (B=1) | rise | 174 | 2.718 | 4.521 | none |
| sg13g2_nand2_1 | A (B=1) | fall | 174 | 2.625 | 4.979 | none |
| sg13g2_nand2_1 | A (B=1) | rise | 329.4 | 2.769 | 6.121 | none |
| sg13g2_nand2_1 | A (B=1) | fall | 329.4 | 2.692 | 6.443 | none |
| sg13g2_nand2_1 | A (B=1) | rise | 640.8 | 2.823 | 6.223 | none |
| sg13g2_nand2_1 | A (B=1) | fall | 640.8 | 2.766 | 6.784 | none |
| sg13g2_nand2_1 | A (B=1) | rise | 1263 | 2.883 | 6.037 | none |
| sg13g2_nand2_1 | A (B=1) | fall | 1263 | 2.862 | 6.663 | none |
| sg13g2_nand2_1 | A (B=1) | rise | 2507 | 2.969 | 5.972 | none |
| sg13g2_nand2_1 | A (B=1) | fall | 2507 | 3.000 | 6.506 | none |
| sg13g2_nand2_1 | B (A=1) | rise | 18.6 | 2.633 | 3.781 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 18.6 | 2.578 | 3.070 | none |
| sg13g2_nand2_1 | B (A=1) | rise | 96.6 | 2.659 | 4.020 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 96.6 | 2.612 | 3.268 | none |
| sg13g2_nand2_1 | B (A=1) | rise | 174 | 2.699 | 4.427 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 174 | 2.646 | 3.826 | none |
| sg13g2_nand2_1 | B (A=1) | rise | 329.4 | 2.761 | 5.392 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 329.4 | 2.688 | 4.725 | none |
| sg13g2_nand2_1 | B (A=1) | rise | 640.8 | 2.858 | 6.108 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 640.8 | 2.736 | 5.764 | none |
| sg13g2_nand2_1 | B (A=1) | rise | 1263 | 3.017 | 6.059 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 1263 | 2.802 | 5.910 | none |
| sg13g2_nand2_1 | B (A=1) | rise | 2507 | 3.244 | 5.982 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 2507 | 2.896 | 5.829 | none |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 18.6 | 2.622 | 2.752 | 2.59 to 2.83 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 18.6 | 2.422 | 3.210 | none |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 96.6 | 2.659 | 2.759 | 2.53 to 2.99 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 96.6 | 2.492 | 3.522 | none |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 174 | 2.693 | 2.884 | 2.50 to 3.02 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 174 | 2.561 | 4.248 | none |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 329.4 | 2.730 | 3.163 | 2.74 to 3.04 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 329.4 | 2.639 | 5.356 | none |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 640.8 | 2.768 | 3.760 | none |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 640.8 | 2.725 | 6.534 | none |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 1263 | 2.809 | 5.132 | none |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 1263 | 2.826 | 6.746 | none |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 2507 | 2.863 | 5.994 | none |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 2507 | 2.960 | 6.631 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 18.6 | 2.594 | 3.140 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 18.6 | 2.488 | 2.988 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 96.6 | 2.619 | 3.266 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 96.6 | 2.537 | 3.206 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 174 | 2.653 | 3.489 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 174 | 2.587 | 3.666 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 329.4 | 2.702 | 3.670 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 329.4 | 2.645 | 4.258 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 640.8 | 2.778 | 3.913 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 640.8 | 2.708 | 5.182 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 1263 | 2.901 | 4.384 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 1263 | 2.785 | 5.846 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 2507 | 3.114 | 5.619 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 2507 | 2.887 | 5.948 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 18.6 | 2.612 | 3.204 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 18.6 | 2.548 | 2.898 | 2.73 to 2.77 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 96.6 | 2.638 | 3.343 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 96.6 | 2.581 | 3.060 | 2.78 to 2.95 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 174 | 2.673 | 3.539 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 174 | 2.616 | 3.383 | 2.92 to 2.97 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 329.4 | 2.726 | 3.665 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 329.4 | 2.657 | 3.791 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 640.8 | 2.808 | 4.036 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 640.8 | 2.704 | 4.562 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 1263 | 2.945 | 4.648 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 1263 | 2.763 | 5.577 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 2507 | 3.153 | 5.586 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 2507 | 2.845 | 5.844 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 18.6 | 2.644 | 3.364 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 18.6 | 2.603 | 2.837 | 2.67 to 2.83 |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 96.6 | 2.669 | 3.537 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 96.6 | 2.624 | 2.960 | 2.68 to 2.99 |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 174 | 2.706 | 3.792 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 174 | 2.645 | 3.202 | 2.76 to 3.00 |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 329.4 | 2.764 | 3.956 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 329.4 | 2.672 | 3.521 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 640.8 | 2.857 | 4.190 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 640.8 | 2.705 | 4.141 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 1263 | 3.006 | 4.951 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 1263 | 2.751 | 5.281 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 2507 | 3.197 | 5.726 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 2507 | 2.817 | 5.729 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 18.6 | 2.391 | 2.740 | 2.58 to 2.59 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 18.6 | 2.324 | 2.482 | 2.31 to 2.55 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 96.6 | 2.429 | 2.835 | 2.60 to 2.76 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 96.6 | 2.383 | 2.534 | 2.25 to 2.73 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 174 | 2.471 | 3.066 | 2.67 to 2.78 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 174 | 2.426 | 2.677 | 2.30 to 2.76 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 329.4 | 2.518 | 3.389 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 329.4 | 2.468 | 2.920 | 2.48 to 2.78 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 640.8 | 2.572 | 4.073 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 640.8 | 2.512 | 3.402 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 1263 | 2.633 | 4.953 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 1263 | 2.565 | 4.148 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 2507 | 2.708 | 5.780 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 2507 | 2.628 | 4.459 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 18.6 | 2.354 | 2.900 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 18.6 | 2.345 | 2.454 | 2.29 to 2.57 |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 96.6 | 2.409 | 3.041 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 96.6 | 2.394 | 2.495 | 2.21 to 2.74 |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 174 | 2.461 | 3.386 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 174 | 2.431 | 2.590 | 2.22 to 2.76 |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 329.4 | 2.520 | 3.974 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 329.4 | 2.467 | 2.750 | 2.34 to 2.78 |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 640.8 | 2.586 | 4.475 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 640.8 | 2.505 | 3.058 | 2.61 to 2.81 |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 1263 | 2.659 | 4.599 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 1263 | 2.551 | 3.735 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 2507 | 2.749 | 5.496 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 2507 | 2.607 | 4.715 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 18.6 | 2.391 | 2.738 | 2.58 to 2.59 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 18.6 | 2.324 | 2.483 | 2.31 to 2.55 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 96.6 | 2.430 | 2.834 | 2.60 to 2.76 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 96.6 | 2.383 | 2.535 | 2.25 to 2.73 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 174 | 2.471 | 3.065 | 2.67 to 2.78 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 174 | 2.426 | 2.679 | 2.30 to 2.76 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 329.4 | 2.518 | 3.391 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 329.4 | 2.468 | 2.922 | 2.48 to 2.78 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 640.8 | 2.572 | 4.082 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 640.8 | 2.512 | 3.404 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 1263 | 2.633 | 4.958 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 1263 | 2.565 | 4.148 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 2507 | 2.708 | 5.781 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 2507 | 2.628 | 4.459 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 18.6 | 2.355 | 2.898 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 18.6 | 2.344 | 2.455 | 2.29 to 2.57 |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 96.6 | 2.409 | 3.039 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 96.6 | 2.394 | 2.496 | 2.21 to 2.74 |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 174 | 2.461 | 3.383 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 174 | 2.430 | 2.591 | 2.22 to 2.76 |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 329.4 | 2.520 | 3.971 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 329.4 | 2.467 | 2.750 | 2.34 to 2.78 |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 640.8 | 2.586 | 4.476 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 640.8 | 2.505 | 3.057 | 2.61 to 2.81 |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 1263 | 2.659 | 4.600 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 1263 | 2.551 | 3.733 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 2507 | 2.749 | 5.496 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 2507 | 2.607 | 4.712 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 18.6 | 4.550 | 7.007 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 18.6 | 4.412 | 5.934 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 96.6 | 4.554 | 7.155 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 96.6 | 4.417 | 6.145 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 174 | 4.598 | 7.603 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 174 | 4.468 | 6.622 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 329.4 | 4.695 | 8.572 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 329.4 | 4.552 | 7.977 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 640.8 | 4.839 | 9.370 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 640.8 | 4.684 | 9.260 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 1263 | 5.048 | 9.377 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 1263 | 4.884 | 9.815 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 2507 | 5.277 | 9.432 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 2507 | 5.138 | 9.904 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 18.6 | 4.530 | 5.886 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 18.6 | 4.416 | 5.309 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 96.6 | 4.532 | 5.989 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 96.6 | 4.420 | 5.447 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 174 | 4.567 | 6.261 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 174 | 4.462 | 5.769 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 329.4 | 4.637 | 6.940 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 329.4 | 4.525 | 6.586 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 640.8 | 4.723 | 7.379 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 640.8 | 4.611 | 7.191 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 1263 | 4.822 | 7.382 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 1263 | 4.719 | 7.685 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 2507 | 4.925 | 7.314 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 2507 | 4.839 | 7.755 | none |
| sg13g2_buf_8 | A | rise | 18.6 | 7.326 | 10.646 | none |
| sg13g2_buf_8 | A | fall | 18.6 | 6.978 | 9.768 | none |
| sg13g2_buf_8 | A | rise | 96.6 | 7.327 | 10.643 | none |
| sg13g2_buf_8 | A | fall | 96.6 | 6.979 | 9.838 | none |
| sg13g2_buf_8 | A | rise | 174 | 7.334 | 11.005 | none |
| sg13g2_buf_8 | A | fall | 174 | 6.995 | 10.338 | none |
| sg13g2_buf_8 | A | rise | 329.4 | 7.409 | 11.843 | none |
| sg13g2_buf_8 | A | fall | 329.4 | 7.071 | 11.518 | none |
| sg13g2_buf_8 | A | rise | 640.8 | 7.517 | 15.718 | none |
| sg13g2_buf_8 | A | fall | 640.8 | 7.171 | 13.123 | none |
| sg13g2_buf_8 | A | rise | 1263 | 7.652 | 15.993 | none |
| sg13g2_buf_8 | A | fall | 1263 | 7.299 | 17.460 | none |
| sg13g2_buf_8 | A | rise | 2507 | 7.821 | 15.447 | none |
| sg13g2_buf_8 | A | fall | 2507 | 7.479 | 17.307 | none |

## 3. Match at 5 fF

The table gives the matched capacitances with 5 fF on each driven copy.

| cell | pin | edge | slew (ps) | delay match | slew match | both bounds |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | rise | 18.6 | 2.684 | 3.611 | none |
| sg13g2_inv_1 | A | fall | 18.6 | 2.588 | 2.991 | none |
| sg13g2_inv_1 | A | rise | 96.6 | 2.715 | 3.801 | none |
| sg13g2_inv_1 | A | fall | 96.6 | 2.619 | 3.163 | 2.88 to 2.99 |
| sg13g2_inv_1 | A | rise | 174 | 2.747 | 4.196 | none |
| sg13g2_inv_1 | A | fall | 174 | 2.649 | 3.601 | none |
| sg13g2_inv_1 | A | rise | 329.4 | 2.786 | 5.415 | none |
| sg13g2_inv_1 | A | fall | 329.4 | 2.685 | 4.314 | none |
| sg13g2_inv_1 | A | rise | 640.8 | 2.830 | 6.201 | none |
| sg13g2_inv_1 | A | fall | 640.8 | 2.728 | 5.627 | none |
| sg13g2_inv_1 | A | rise | 1263 | 2.882 | 6.142 | none |
| sg13g2_inv_1 | A | fall | 1263 | 2.785 | 6.511 | none |
| sg13g2_inv_1 | A | rise | 2507 | 2.959 | 6.084 | none |
| sg13g2_inv_1 | A | fall | 2507 | 2.868 | 6.581 | none |
| sg13g2_nand2_1 | A (B=1) | rise | 18.6 | 2.661 | 2.911 | 2.75 to 2.87 |
| sg13g2_nand2_1 | A (B=1) | fall | 18.6 | 2.533 | 2.973 | none |
| sg13g2_nand2_1 | A (B=1) | rise | 96.6 | 2.692 | 2.966 | 2.72 to 3.04 |
| sg13g2_nand2_1 | A (B=1) | fall | 96.6 | 2.579 | 3.164 | 2.88 to 2.95 |
| sg13g2_nand2_1 | A (B=1) | rise | 174 | 2.721 | 3.144 | 2.75 to 3.06 |
| sg13g2_nand2_1 | A (B=1) | fall | 174 | 2.620 | 3.582 | none |
| sg13g2_nand2_1 | A (B=1) | rise | 329.4 | 2.755 | 3.542 | none |
| sg13g2_nand2_1 | A (B=1) | fall | 329.4 | 2.666 | 4.161 | none |
| sg13g2_nand2_1 | A (B=1) | rise | 640.8 | 2.793 | 4.334 | none |
| sg13g2_nand2_1 | A (B=1) | fall | 640.8 | 2.717 | 5.268 | none |
| sg13g2_nand2_1 | A (B=1) | rise | 1263 | 2.837 | 5.663 | none |
| sg13g2_nand2_1 | A (B=1) | fall | 1263 | 2.781 | 6.413 | none |
| sg13g2_nand2_1 | A (B=1) | rise | 2507 | 2.898 | 6.092 | none |
| sg13g2_nand2_1 | A (B=1) | fall | 2507 | 2.869 | 6.594 | none |
| sg13g2_nand2_1 | B (A=1) | rise | 18.6 | 2.652 | 3.510 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 18.6 | 2.597 | 2.866 | 2.70 to 2.82 |
| sg13g2_nand2_1 | B (A=1) | rise | 96.6 | 2.676 | 3.710 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 96.6 | 2.622 | 3.000 | 2.72 to 2.99 |
| sg13g2_nand2_1 | B (A=1) | rise | 174 | 2.711 | 4.020 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 174 | 2.646 | 3.284 | 2.84 to 3.00 |
| sg13g2_nand2_1 | B (A=1) | rise | 329.4 | 2.769 | 4.380 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 329.4 | 2.676 | 3.673 | none |
| sg13g2_nand2_1 | B (A=1) | rise | 640.8 | 2.862 | 4.748 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 640.8 | 2.711 | 4.365 | none |
| sg13g2_nand2_1 | B (A=1) | rise | 1263 | 3.017 | 5.440 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 1263 | 2.760 | 5.289 | none |
| sg13g2_nand2_1 | B (A=1) | rise | 2507 | 3.230 | 5.997 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 2507 | 2.829 | 5.844 | none |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 18.6 | 2.647 | 2.642 | 2.49 to 2.79 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 18.6 | 2.487 | 2.909 | none |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 96.6 | 2.678 | 2.624 | 2.39 to 2.85 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 96.6 | 2.528 | 3.115 | 2.84 to 2.89 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 174 | 2.701 | 2.663 | 2.38 to 3.03 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 174 | 2.573 | 3.495 | none |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 329.4 | 2.728 | 2.785 | 2.43 to 3.04 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 329.4 | 2.628 | 3.937 | none |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 640.8 | 2.755 | 3.005 | 2.60 to 3.04 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 640.8 | 2.689 | 4.734 | none |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 1263 | 2.787 | 3.454 | 2.98 to 3.05 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 1263 | 2.764 | 5.977 | none |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 2507 | 2.827 | 4.407 | none |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 2507 | 2.861 | 6.556 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 18.6 | 2.609 | 3.134 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 18.6 | 2.528 | 2.863 | 2.69 to 2.75 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 96.6 | 2.632 | 3.262 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 96.6 | 2.560 | 3.026 | 2.75 to 2.93 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 174 | 2.662 | 3.467 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 174 | 2.597 | 3.307 | 2.85 to 2.95 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 329.4 | 2.709 | 3.572 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 329.4 | 2.639 | 3.618 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 640.8 | 2.781 | 3.671 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 640.8 | 2.687 | 4.163 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 1263 | 2.903 | 3.874 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 1263 | 2.748 | 4.978 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 2507 | 3.113 | 4.266 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 2507 | 2.827 | 5.714 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 18.6 | 2.628 | 3.213 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 18.6 | 2.571 | 2.825 | 2.66 to 2.79 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 96.6 | 2.650 | 3.357 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 96.6 | 2.595 | 2.951 | 2.67 to 2.96 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 174 | 2.682 | 3.555 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 174 | 2.621 | 3.171 | 2.74 to 2.97 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 329.4 | 2.732 | 3.667 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 329.4 | 2.653 | 3.414 | 2.92 to 2.98 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 640.8 | 2.812 | 3.875 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 640.8 | 2.689 | 3.831 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 1263 | 2.947 | 4.136 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 1263 | 2.738 | 4.586 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 2507 | 3.153 | 4.609 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 2507 | 2.804 | 5.484 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 18.6 | 2.659 | 3.372 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 18.6 | 2.614 | 2.782 | 2.61 to 2.84 |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 96.6 | 2.681 | 3.550 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 96.6 | 2.630 | 2.877 | 2.60 to 3.00 |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 174 | 2.714 | 3.809 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 174 | 2.646 | 3.053 | 2.63 to 3.00 |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 329.4 | 2.770 | 3.974 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 329.4 | 2.668 | 3.265 | 2.79 to 3.00 |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 640.8 | 2.860 | 4.106 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 640.8 | 2.694 | 3.613 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 1263 | 3.007 | 4.423 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 1263 | 2.732 | 4.263 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 2507 | 3.197 | 4.998 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 2507 | 2.787 | 5.270 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 18.6 | 2.390 | 2.739 | 2.58 to 2.59 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 18.6 | 2.324 | 2.480 | 2.31 to 2.55 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 96.6 | 2.429 | 2.834 | 2.60 to 2.76 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 96.6 | 2.383 | 2.532 | 2.25 to 2.73 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 174 | 2.471 | 3.065 | 2.67 to 2.78 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 174 | 2.426 | 2.674 | 2.29 to 2.76 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 329.4 | 2.518 | 3.387 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 329.4 | 2.468 | 2.917 | 2.48 to 2.78 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 640.8 | 2.572 | 4.082 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 640.8 | 2.512 | 3.398 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 1263 | 2.633 | 5.275 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 1263 | 2.564 | 4.182 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 2507 | 2.708 | 5.652 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 2507 | 2.628 | 4.620 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 18.6 | 2.354 | 2.899 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 18.6 | 2.344 | 2.453 | 2.28 to 2.57 |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 96.6 | 2.408 | 3.039 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 96.6 | 2.394 | 2.493 | 2.21 to 2.74 |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 174 | 2.461 | 3.383 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 174 | 2.430 | 2.589 | 2.22 to 2.76 |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 329.4 | 2.520 | 3.968 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 329.4 | 2.467 | 2.748 | 2.34 to 2.78 |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 640.8 | 2.585 | 4.524 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 640.8 | 2.505 | 3.056 | 2.61 to 2.80 |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 1263 | 2.659 | 4.792 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 1263 | 2.551 | 3.738 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 2507 | 2.749 | 5.447 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 2507 | 2.607 | 5.012 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 18.6 | 2.391 | 2.738 | 2.58 to 2.59 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 18.6 | 2.323 | 2.481 | 2.31 to 2.55 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 96.6 | 2.430 | 2.833 | 2.60 to 2.76 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 96.6 | 2.383 | 2.533 | 2.25 to 2.73 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 174 | 2.471 | 3.064 | 2.67 to 2.78 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 174 | 2.425 | 2.676 | 2.30 to 2.76 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 329.4 | 2.518 | 3.390 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 329.4 | 2.468 | 2.919 | 2.48 to 2.78 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 640.8 | 2.572 | 4.091 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 640.8 | 2.512 | 3.399 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 1263 | 2.633 | 5.280 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 1263 | 2.564 | 4.182 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 2507 | 2.708 | 5.653 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 2507 | 2.628 | 4.618 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 18.6 | 2.354 | 2.897 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 18.6 | 2.344 | 2.454 | 2.29 to 2.57 |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 96.6 | 2.409 | 3.037 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 96.6 | 2.393 | 2.494 | 2.21 to 2.74 |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 174 | 2.461 | 3.381 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 174 | 2.430 | 2.590 | 2.22 to 2.76 |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 329.4 | 2.520 | 3.965 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 329.4 | 2.467 | 2.749 | 2.34 to 2.78 |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 640.8 | 2.585 | 4.525 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 640.8 | 2.504 | 3.056 | 2.61 to 2.80 |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 1263 | 2.659 | 4.792 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 1263 | 2.551 | 3.736 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 2507 | 2.748 | 5.447 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 2507 | 2.607 | 5.010 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 18.6 | 4.550 | 7.006 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 18.6 | 4.412 | 5.933 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 96.6 | 4.554 | 7.154 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 96.6 | 4.417 | 6.144 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 174 | 4.598 | 7.602 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 174 | 4.468 | 6.621 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 329.4 | 4.695 | 8.571 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 329.4 | 4.552 | 7.976 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 640.8 | 4.839 | 9.380 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 640.8 | 4.684 | 9.258 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 1263 | 5.048 | 9.442 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 1263 | 4.884 | 9.825 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 2507 | 5.277 | 9.421 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 2507 | 5.138 | 9.941 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 18.6 | 4.530 | 5.886 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 18.6 | 4.416 | 5.309 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 96.6 | 4.532 | 5.989 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 96.6 | 4.420 | 5.447 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 174 | 4.567 | 6.261 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 174 | 4.462 | 5.769 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 329.4 | 4.637 | 6.940 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 329.4 | 4.525 | 6.586 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 640.8 | 4.723 | 7.379 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 640.8 | 4.611 | 7.191 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 1263 | 4.822 | 7.382 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 1263 | 4.719 | 7.685 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 2507 | 4.925 | 7.313 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 2507 | 4.839 | 7.754 | none |
| sg13g2_buf_8 | A | rise | 18.6 | 7.326 | 10.860 | none |
| sg13g2_buf_8 | A | fall | 18.6 | 6.978 | 9.817 | none |
| sg13g2_buf_8 | A | rise | 96.6 | 7.327 | 10.857 | none |
| sg13g2_buf_8 | A | fall | 96.6 | 6.978 | 9.887 | none |
| sg13g2_buf_8 | A | rise | 174 | 7.334 | 11.234 | none |
| sg13g2_buf_8 | A | fall | 174 | 6.994 | 10.394 | none |
| sg13g2_buf_8 | A | rise | 329.4 | 7.409 | 12.075 | none |
| sg13g2_buf_8 | A | fall | 329.4 | 7.071 | 11.602 | none |
| sg13g2_buf_8 | A | rise | 640.8 | 7.517 | 15.605 | none |
| sg13g2_buf_8 | A | fall | 640.8 | 7.171 | 13.455 | none |
| sg13g2_buf_8 | A | rise | 1263 | 7.652 | 15.981 | none |
| sg13g2_buf_8 | A | fall | 1263 | 7.299 | 17.446 | none |
| sg13g2_buf_8 | A | rise | 2507 | 7.821 | 15.430 | none |
| sg13g2_buf_8 | A | fall | 2507 | 7.478 | 17.313 | none |

## 4. Match at 64.8 fF

The table gives the matched capacitances with 64.8 fF on each driven copy.

| cell | pin | edge | slew (ps) | delay match | slew match | both bounds |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | rise | 18.6 | 2.767 | 2.784 | 2.62 to 2.94 |
| sg13g2_inv_1 | A | fall | 18.6 | 2.654 | 2.718 | 2.55 to 2.88 |
| sg13g2_inv_1 | A | rise | 96.6 | 2.774 | 2.793 | 2.56 to 3.02 |
| sg13g2_inv_1 | A | fall | 96.6 | 2.662 | 2.775 | 2.50 to 3.04 |
| sg13g2_inv_1 | A | rise | 174 | 2.779 | 2.840 | 2.46 to 3.12 |
| sg13g2_inv_1 | A | fall | 174 | 2.668 | 2.857 | 2.45 to 3.02 |
| sg13g2_inv_1 | A | rise | 329.4 | 2.785 | 2.880 | 2.49 to 3.10 |
| sg13g2_inv_1 | A | fall | 329.4 | 2.678 | 2.902 | 2.47 to 3.01 |
| sg13g2_inv_1 | A | rise | 640.8 | 2.793 | 2.939 | 2.54 to 3.08 |
| sg13g2_inv_1 | A | fall | 640.8 | 2.687 | 2.957 | 2.52 to 3.00 |
| sg13g2_inv_1 | A | rise | 1263 | 2.804 | 3.058 | 2.65 to 3.07 |
| sg13g2_inv_1 | A | fall | 1263 | 2.704 | 3.051 | 2.59 to 2.99 |
| sg13g2_inv_1 | A | rise | 2507 | 2.820 | 3.261 | 2.80 to 3.07 |
| sg13g2_inv_1 | A | fall | 2507 | 2.728 | 3.212 | 2.72 to 3.01 |
| sg13g2_nand2_1 | A (B=1) | rise | 18.6 | 2.745 | 2.640 | 2.53 to 2.79 |
| sg13g2_nand2_1 | A (B=1) | fall | 18.6 | 2.637 | 2.725 | 2.56 to 2.86 |
| sg13g2_nand2_1 | A (B=1) | rise | 96.6 | 2.753 | 2.608 | 2.41 to 2.83 |
| sg13g2_nand2_1 | A (B=1) | fall | 96.6 | 2.647 | 2.789 | 2.52 to 3.02 |
| sg13g2_nand2_1 | A (B=1) | rise | 174 | 2.759 | 2.594 | 2.43 to 2.96 |
| sg13g2_nand2_1 | A (B=1) | fall | 174 | 2.656 | 2.875 | 2.47 to 3.01 |
| sg13g2_nand2_1 | A (B=1) | rise | 329.4 | 2.765 | 2.621 | 2.46 to 3.00 |
| sg13g2_nand2_1 | A (B=1) | fall | 329.4 | 2.668 | 2.918 | 2.48 to 3.00 |
| sg13g2_nand2_1 | A (B=1) | rise | 640.8 | 2.772 | 2.667 | 2.49 to 3.06 |
| sg13g2_nand2_1 | A (B=1) | fall | 640.8 | 2.680 | 2.968 | 2.53 to 2.99 |
| sg13g2_nand2_1 | A (B=1) | rise | 1263 | 2.781 | 2.734 | 2.52 to 3.05 |
| sg13g2_nand2_1 | A (B=1) | fall | 1263 | 2.700 | 3.060 | 2.60 to 2.99 |
| sg13g2_nand2_1 | A (B=1) | rise | 2507 | 2.793 | 2.852 | 2.55 to 3.04 |
| sg13g2_nand2_1 | A (B=1) | fall | 2507 | 2.726 | 3.217 | 2.72 to 3.01 |
| sg13g2_nand2_1 | B (A=1) | rise | 18.6 | 2.699 | 3.386 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 18.6 | 2.647 | 2.721 | 2.55 to 2.87 |
| sg13g2_nand2_1 | B (A=1) | rise | 96.6 | 2.711 | 3.562 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 96.6 | 2.657 | 2.775 | 2.50 to 3.03 |
| sg13g2_nand2_1 | B (A=1) | rise | 174 | 2.739 | 3.806 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 174 | 2.665 | 2.852 | 2.45 to 3.02 |
| sg13g2_nand2_1 | B (A=1) | rise | 329.4 | 2.789 | 3.913 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 329.4 | 2.675 | 2.894 | 2.46 to 3.01 |
| sg13g2_nand2_1 | B (A=1) | rise | 640.8 | 2.876 | 3.918 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 640.8 | 2.684 | 2.946 | 2.51 to 2.99 |
| sg13g2_nand2_1 | B (A=1) | rise | 1263 | 3.025 | 3.939 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 1263 | 2.702 | 3.035 | 2.58 to 2.99 |
| sg13g2_nand2_1 | B (A=1) | rise | 2507 | 3.218 | 3.999 | 3.46 to 3.50 |
| sg13g2_nand2_1 | B (A=1) | fall | 2507 | 2.725 | 3.187 | 2.70 to 3.00 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 18.6 | 2.725 | 2.552 | 2.51 to 2.70 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 18.6 | 2.619 | 2.720 | 2.55 to 2.84 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 96.6 | 2.735 | 2.494 | 2.39 to 2.71 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 96.6 | 2.631 | 2.786 | 2.51 to 3.00 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 174 | 2.740 | 2.442 | 2.42 to 2.80 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 174 | 2.642 | 2.875 | 2.47 to 2.99 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 329.4 | 2.745 | 2.454 | 2.44 to 2.82 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 329.4 | 2.657 | 2.922 | 2.48 to 2.99 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 640.8 | 2.750 | 2.470 | 2.47 to 2.84 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 640.8 | 2.670 | 2.972 | 2.53 to 2.98 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 1263 | 2.755 | 2.511 | 2.49 to 2.89 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 1263 | 2.693 | 3.063 | 2.60 to 2.98 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 2507 | 2.762 | 2.557 | 2.52 to 2.96 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 2507 | 2.722 | 3.217 | 2.72 to 3.00 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 18.6 | 2.651 | 3.134 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 18.6 | 2.612 | 2.745 | 2.58 to 2.84 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 96.6 | 2.665 | 3.257 | 3.01 to 3.02 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 96.6 | 2.627 | 2.810 | 2.54 to 3.00 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 174 | 2.688 | 3.440 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 174 | 2.642 | 2.893 | 2.48 to 2.99 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 329.4 | 2.728 | 3.475 | 3.01 to 3.04 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 329.4 | 2.659 | 2.926 | 2.49 to 2.99 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 640.8 | 2.795 | 3.457 | 3.00 to 3.09 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 640.8 | 2.672 | 2.967 | 2.53 to 2.98 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 1263 | 2.912 | 3.472 | 3.00 to 3.19 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 1263 | 2.694 | 3.050 | 2.59 to 2.98 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 2507 | 3.115 | 3.475 | 2.99 to 3.39 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 2507 | 2.721 | 3.195 | 2.70 to 3.00 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 18.6 | 2.669 | 3.228 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 18.6 | 2.620 | 2.742 | 2.57 to 2.84 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 96.6 | 2.683 | 3.371 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 96.6 | 2.634 | 2.802 | 2.53 to 3.00 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 174 | 2.707 | 3.569 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 174 | 2.649 | 2.878 | 2.47 to 3.00 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 329.4 | 2.751 | 3.666 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 329.4 | 2.664 | 2.909 | 2.47 to 2.99 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 640.8 | 2.825 | 3.737 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 640.8 | 2.676 | 2.948 | 2.51 to 2.98 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 1263 | 2.955 | 3.755 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 1263 | 2.696 | 3.027 | 2.57 to 2.99 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 2507 | 3.159 | 3.786 | 3.27 to 3.44 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 2507 | 2.720 | 3.166 | 2.68 to 3.00 |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 18.6 | 2.700 | 3.388 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 18.6 | 2.640 | 2.712 | 2.54 to 2.86 |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 96.6 | 2.712 | 3.564 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 96.6 | 2.651 | 2.761 | 2.49 to 3.02 |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 174 | 2.739 | 3.822 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 174 | 2.660 | 2.832 | 2.43 to 3.01 |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 329.4 | 2.788 | 3.991 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 329.4 | 2.671 | 2.871 | 2.44 to 3.00 |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 640.8 | 2.873 | 4.031 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 640.8 | 2.681 | 2.917 | 2.48 to 2.99 |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 1263 | 3.016 | 4.059 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 1263 | 2.698 | 2.996 | 2.55 to 2.99 |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 2507 | 3.201 | 4.097 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 2507 | 2.720 | 3.133 | 2.65 to 3.00 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 18.6 | 2.390 | 2.736 | 2.58 to 2.59 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 18.6 | 2.323 | 2.476 | 2.31 to 2.55 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 96.6 | 2.429 | 2.831 | 2.60 to 2.76 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 96.6 | 2.383 | 2.527 | 2.24 to 2.73 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 174 | 2.471 | 3.060 | 2.67 to 2.78 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 174 | 2.425 | 2.667 | 2.29 to 2.76 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 329.4 | 2.518 | 3.381 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 329.4 | 2.468 | 2.907 | 2.47 to 2.78 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 640.8 | 2.572 | 4.079 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 640.8 | 2.511 | 3.383 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 1263 | 2.633 | 5.698 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 1263 | 2.564 | 4.208 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 2507 | 2.708 | 5.809 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 2507 | 2.628 | 4.852 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 18.6 | 2.353 | 2.892 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 18.6 | 2.344 | 2.450 | 2.28 to 2.57 |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 96.6 | 2.408 | 3.032 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 96.6 | 2.394 | 2.490 | 2.21 to 2.74 |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 174 | 2.461 | 3.374 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 174 | 2.430 | 2.585 | 2.22 to 2.76 |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 329.4 | 2.519 | 3.951 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 329.4 | 2.467 | 2.743 | 2.34 to 2.78 |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 640.8 | 2.585 | 4.562 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 640.8 | 2.504 | 3.049 | 2.60 to 2.80 |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 1263 | 2.658 | 5.054 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 1263 | 2.550 | 3.733 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 2507 | 2.748 | 5.672 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 2507 | 2.607 | 5.484 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 18.6 | 2.390 | 2.735 | 2.58 to 2.59 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 18.6 | 2.323 | 2.477 | 2.31 to 2.55 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 96.6 | 2.429 | 2.830 | 2.60 to 2.76 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 96.6 | 2.383 | 2.528 | 2.25 to 2.73 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 174 | 2.471 | 3.060 | 2.67 to 2.78 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 174 | 2.425 | 2.669 | 2.29 to 2.76 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 329.4 | 2.518 | 3.383 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 329.4 | 2.468 | 2.909 | 2.47 to 2.78 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 640.8 | 2.572 | 4.089 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 640.8 | 2.511 | 3.384 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 1263 | 2.633 | 5.701 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 1263 | 2.564 | 4.208 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 2507 | 2.708 | 5.809 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 2507 | 2.628 | 4.849 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 18.6 | 2.353 | 2.890 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 18.6 | 2.344 | 2.451 | 2.28 to 2.57 |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 96.6 | 2.408 | 3.029 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 96.6 | 2.393 | 2.492 | 2.21 to 2.74 |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 174 | 2.461 | 3.371 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 174 | 2.430 | 2.586 | 2.22 to 2.76 |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 329.4 | 2.520 | 3.948 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 329.4 | 2.467 | 2.744 | 2.34 to 2.78 |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 640.8 | 2.585 | 4.563 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 640.8 | 2.504 | 3.049 | 2.60 to 2.80 |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 1263 | 2.658 | 5.054 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 1263 | 2.550 | 3.731 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 2507 | 2.748 | 5.673 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 2507 | 2.607 | 5.482 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 18.6 | 4.550 | 7.003 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 18.6 | 4.412 | 5.931 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 96.6 | 4.554 | 7.151 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 96.6 | 4.417 | 6.142 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 174 | 4.598 | 7.599 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 174 | 4.468 | 6.618 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 329.4 | 4.695 | 8.569 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 329.4 | 4.552 | 7.972 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 640.8 | 4.839 | 9.386 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 640.8 | 4.684 | 9.253 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 1263 | 5.048 | 9.508 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 1263 | 4.884 | 9.832 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 2507 | 5.277 | 9.481 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 2507 | 5.138 | 10.025 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 18.6 | 4.530 | 5.886 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 18.6 | 4.416 | 5.309 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 96.6 | 4.532 | 5.989 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 96.6 | 4.420 | 5.447 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 174 | 4.567 | 6.261 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 174 | 4.462 | 5.769 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 329.4 | 4.637 | 6.940 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 329.4 | 4.525 | 6.586 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 640.8 | 4.723 | 7.380 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 640.8 | 4.611 | 7.191 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 1263 | 4.822 | 7.383 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 1263 | 4.719 | 7.685 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 2507 | 4.925 | 7.311 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 2507 | 4.839 | 7.752 | none |
| sg13g2_buf_8 | A | rise | 18.6 | 7.325 | 11.887 | none |
| sg13g2_buf_8 | A | fall | 18.6 | 6.976 | 10.033 | none |
| sg13g2_buf_8 | A | rise | 96.6 | 7.326 | 11.883 | none |
| sg13g2_buf_8 | A | fall | 96.6 | 6.976 | 10.104 | none |
| sg13g2_buf_8 | A | rise | 174 | 7.333 | 12.307 | none |
| sg13g2_buf_8 | A | fall | 174 | 6.992 | 10.639 | none |
| sg13g2_buf_8 | A | rise | 329.4 | 7.408 | 13.301 | none |
| sg13g2_buf_8 | A | fall | 329.4 | 7.070 | 11.993 | none |
| sg13g2_buf_8 | A | rise | 640.8 | 7.516 | 15.013 | none |
| sg13g2_buf_8 | A | fall | 640.8 | 7.170 | 15.243 | none |
| sg13g2_buf_8 | A | rise | 1263 | 7.651 | 15.444 | none |
| sg13g2_buf_8 | A | fall | 1263 | 7.298 | 16.103 | none |
| sg13g2_buf_8 | A | rise | 2507 | 7.821 | 15.392 | none |
| sg13g2_buf_8 | A | fall | 2507 | 7.478 | 17.172 | none |

## 5. Match at 300 fF

The table gives the matched capacitances with 300 fF on each driven copy.

| cell | pin | edge | slew (ps) | delay match | slew match | both bounds |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | rise | 18.6 | 2.783 | 2.749 | 2.59 to 2.91 |
| sg13g2_inv_1 | A | fall | 18.6 | 2.667 | 2.704 | 2.54 to 2.87 |
| sg13g2_inv_1 | A | rise | 96.6 | 2.788 | 2.744 | 2.51 to 2.98 |
| sg13g2_inv_1 | A | fall | 96.6 | 2.673 | 2.749 | 2.48 to 3.02 |
| sg13g2_inv_1 | A | rise | 174 | 2.791 | 2.760 | 2.46 to 3.14 |
| sg13g2_inv_1 | A | fall | 174 | 2.677 | 2.806 | 2.41 to 3.03 |
| sg13g2_inv_1 | A | rise | 329.4 | 2.793 | 2.770 | 2.49 to 3.11 |
| sg13g2_inv_1 | A | fall | 329.4 | 2.683 | 2.823 | 2.40 to 3.02 |
| sg13g2_inv_1 | A | rise | 640.8 | 2.797 | 2.782 | 2.51 to 3.09 |
| sg13g2_inv_1 | A | fall | 640.8 | 2.687 | 2.832 | 2.41 to 3.00 |
| sg13g2_inv_1 | A | rise | 1263 | 2.801 | 2.801 | 2.54 to 3.07 |
| sg13g2_inv_1 | A | fall | 1263 | 2.698 | 2.848 | 2.42 to 2.99 |
| sg13g2_inv_1 | A | rise | 2507 | 2.805 | 2.845 | 2.56 to 3.05 |
| sg13g2_inv_1 | A | fall | 2507 | 2.712 | 2.865 | 2.44 to 2.99 |
| sg13g2_nand2_1 | A (B=1) | rise | 18.6 | 2.761 | 2.623 | 2.55 to 2.77 |
| sg13g2_nand2_1 | A (B=1) | fall | 18.6 | 2.654 | 2.710 | 2.54 to 2.88 |
| sg13g2_nand2_1 | A (B=1) | rise | 96.6 | 2.767 | 2.582 | 2.42 to 2.81 |
| sg13g2_nand2_1 | A (B=1) | fall | 96.6 | 2.662 | 2.758 | 2.49 to 3.03 |
| sg13g2_nand2_1 | A (B=1) | rise | 174 | 2.771 | 2.547 | 2.44 to 2.92 |
| sg13g2_nand2_1 | A (B=1) | fall | 174 | 2.669 | 2.816 | 2.42 to 3.02 |
| sg13g2_nand2_1 | A (B=1) | rise | 329.4 | 2.774 | 2.556 | 2.47 to 2.93 |
| sg13g2_nand2_1 | A (B=1) | fall | 329.4 | 2.677 | 2.830 | 2.41 to 3.01 |
| sg13g2_nand2_1 | A (B=1) | rise | 640.8 | 2.777 | 2.567 | 2.49 to 2.95 |
| sg13g2_nand2_1 | A (B=1) | fall | 640.8 | 2.683 | 2.838 | 2.41 to 2.99 |
| sg13g2_nand2_1 | A (B=1) | rise | 1263 | 2.780 | 2.586 | 2.52 to 2.97 |
| sg13g2_nand2_1 | A (B=1) | fall | 1263 | 2.696 | 2.852 | 2.42 to 2.99 |
| sg13g2_nand2_1 | A (B=1) | rise | 2507 | 2.782 | 2.600 | 2.54 to 3.00 |
| sg13g2_nand2_1 | A (B=1) | fall | 2507 | 2.711 | 2.869 | 2.44 to 2.99 |
| sg13g2_nand2_1 | B (A=1) | rise | 18.6 | 2.707 | 3.377 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 18.6 | 2.656 | 2.710 | 2.54 to 2.88 |
| sg13g2_nand2_1 | B (A=1) | rise | 96.6 | 2.719 | 3.550 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 96.6 | 2.665 | 2.755 | 2.48 to 3.02 |
| sg13g2_nand2_1 | B (A=1) | rise | 174 | 2.746 | 3.786 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 174 | 2.671 | 2.810 | 2.41 to 3.03 |
| sg13g2_nand2_1 | B (A=1) | rise | 329.4 | 2.796 | 3.875 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 329.4 | 2.679 | 2.824 | 2.40 to 3.01 |
| sg13g2_nand2_1 | B (A=1) | rise | 640.8 | 2.881 | 3.857 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 640.8 | 2.685 | 2.833 | 2.41 to 2.99 |
| sg13g2_nand2_1 | B (A=1) | rise | 1263 | 3.029 | 3.844 | none |
| sg13g2_nand2_1 | B (A=1) | fall | 1263 | 2.697 | 2.847 | 2.41 to 2.99 |
| sg13g2_nand2_1 | B (A=1) | rise | 2507 | 3.219 | 3.843 | 3.32 to 3.50 |
| sg13g2_nand2_1 | B (A=1) | fall | 2507 | 2.711 | 2.864 | 2.44 to 2.99 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 18.6 | 2.741 | 2.545 | 2.53 to 2.69 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 18.6 | 2.640 | 2.706 | 2.54 to 2.86 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 96.6 | 2.749 | 2.480 | 2.41 to 2.70 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 96.6 | 2.651 | 2.753 | 2.48 to 3.02 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 174 | 2.753 | 2.418 | 2.43 to 2.77 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 174 | 2.660 | 2.811 | 2.41 to 3.01 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 329.4 | 2.755 | 2.418 | 2.45 to 2.78 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 329.4 | 2.670 | 2.828 | 2.41 to 3.00 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 640.8 | 2.756 | 2.416 | 2.48 to 2.78 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 640.8 | 2.678 | 2.837 | 2.41 to 2.99 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 1263 | 2.755 | 2.427 | 2.49 to 2.80 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 1263 | 2.692 | 2.853 | 2.42 to 2.98 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | rise | 2507 | 2.754 | 2.419 | 2.51 to 2.81 |
| sg13g2_nand4_1 | A (B=1 C=1 D=1) | fall | 2507 | 2.708 | 2.870 | 2.44 to 2.99 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 18.6 | 2.659 | 3.135 | none |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 18.6 | 2.627 | 2.734 | 2.57 to 2.85 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 96.6 | 2.673 | 3.256 | 3.01 to 3.02 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 96.6 | 2.641 | 2.787 | 2.51 to 3.01 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 174 | 2.695 | 3.435 | 3.02 to 3.02 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 174 | 2.655 | 2.844 | 2.44 to 3.01 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 329.4 | 2.734 | 3.462 | 3.00 to 3.04 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 329.4 | 2.668 | 2.849 | 2.42 to 3.00 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 640.8 | 2.800 | 3.433 | 2.98 to 3.09 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 640.8 | 2.677 | 2.848 | 2.42 to 2.99 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 1263 | 2.917 | 3.430 | 2.96 to 3.20 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 1263 | 2.692 | 2.858 | 2.42 to 2.98 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | rise | 2507 | 3.118 | 3.404 | 2.93 to 3.40 |
| sg13g2_nand4_1 | B (A=1 C=1 D=1) | fall | 2507 | 2.708 | 2.871 | 2.44 to 2.99 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 18.6 | 2.677 | 3.231 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 18.6 | 2.628 | 2.734 | 2.57 to 2.85 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 96.6 | 2.690 | 3.372 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 96.6 | 2.643 | 2.785 | 2.51 to 3.01 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 174 | 2.714 | 3.569 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 174 | 2.656 | 2.841 | 2.44 to 3.01 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 329.4 | 2.758 | 3.663 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 329.4 | 2.669 | 2.845 | 2.42 to 3.00 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 640.8 | 2.831 | 3.721 | none |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 640.8 | 2.678 | 2.844 | 2.42 to 2.99 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 1263 | 2.960 | 3.716 | 3.23 to 3.25 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 1263 | 2.693 | 2.854 | 2.42 to 2.98 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | rise | 2507 | 3.162 | 3.709 | 3.20 to 3.44 |
| sg13g2_nand4_1 | C (A=1 B=1 D=1) | fall | 2507 | 2.708 | 2.867 | 2.44 to 2.99 |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 18.6 | 2.708 | 3.391 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 18.6 | 2.644 | 2.705 | 2.54 to 2.87 |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 96.6 | 2.719 | 3.565 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 96.6 | 2.655 | 2.747 | 2.48 to 3.02 |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 174 | 2.746 | 3.822 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 174 | 2.664 | 2.802 | 2.41 to 3.02 |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 329.4 | 2.795 | 3.990 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 329.4 | 2.674 | 2.817 | 2.40 to 3.00 |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 640.8 | 2.878 | 4.020 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 640.8 | 2.681 | 2.826 | 2.40 to 2.99 |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 1263 | 3.020 | 4.023 | none |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 1263 | 2.694 | 2.841 | 2.41 to 2.98 |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | rise | 2507 | 3.204 | 4.018 | 3.48 to 3.49 |
| sg13g2_nand4_1 | D (A=1 B=1 C=1) | fall | 2507 | 2.709 | 2.857 | 2.44 to 2.99 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 18.6 | 2.390 | 2.735 | 2.58 to 2.59 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 18.6 | 2.323 | 2.476 | 2.31 to 2.55 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 96.6 | 2.429 | 2.830 | 2.60 to 2.76 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 96.6 | 2.383 | 2.527 | 2.24 to 2.73 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 174 | 2.471 | 3.059 | 2.67 to 2.78 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 174 | 2.425 | 2.666 | 2.29 to 2.76 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 329.4 | 2.518 | 3.379 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 329.4 | 2.468 | 2.905 | 2.47 to 2.78 |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 640.8 | 2.572 | 4.076 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 640.8 | 2.511 | 3.379 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 1263 | 2.633 | 5.735 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 1263 | 2.564 | 4.209 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | rise | 2507 | 2.708 | 5.845 | none |
| sg13g2_mux2_1 | A0 (A1=0 S=0) | fall | 2507 | 2.627 | 4.887 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 18.6 | 2.353 | 2.890 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 18.6 | 2.344 | 2.450 | 2.28 to 2.57 |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 96.6 | 2.408 | 3.030 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 96.6 | 2.394 | 2.490 | 2.21 to 2.74 |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 174 | 2.461 | 3.371 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 174 | 2.430 | 2.584 | 2.21 to 2.76 |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 329.4 | 2.519 | 3.946 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 329.4 | 2.467 | 2.742 | 2.33 to 2.78 |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 640.8 | 2.585 | 4.565 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 640.8 | 2.504 | 3.047 | 2.60 to 2.80 |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 1263 | 2.658 | 5.088 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 1263 | 2.550 | 3.730 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | rise | 2507 | 2.748 | 5.714 | none |
| sg13g2_mux2_1 | A0 (A1=1 S=0) | fall | 2507 | 2.607 | 5.575 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 18.6 | 2.391 | 2.734 | 2.58 to 2.59 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 18.6 | 2.323 | 2.476 | 2.31 to 2.55 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 96.6 | 2.429 | 2.829 | 2.59 to 2.76 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 96.6 | 2.383 | 2.528 | 2.25 to 2.73 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 174 | 2.471 | 3.059 | 2.67 to 2.78 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 174 | 2.425 | 2.668 | 2.29 to 2.76 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 329.4 | 2.518 | 3.381 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 329.4 | 2.468 | 2.907 | 2.47 to 2.78 |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 640.8 | 2.572 | 4.086 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 640.8 | 2.511 | 3.380 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 1263 | 2.632 | 5.737 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 1263 | 2.564 | 4.209 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | rise | 2507 | 2.708 | 5.845 | none |
| sg13g2_mux2_1 | A1 (A0=0 S=1) | fall | 2507 | 2.627 | 4.884 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 18.6 | 2.354 | 2.888 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 18.6 | 2.344 | 2.451 | 2.28 to 2.57 |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 96.6 | 2.408 | 3.027 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 96.6 | 2.394 | 2.491 | 2.21 to 2.74 |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 174 | 2.461 | 3.368 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 174 | 2.430 | 2.585 | 2.22 to 2.76 |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 329.4 | 2.519 | 3.943 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 329.4 | 2.467 | 2.743 | 2.34 to 2.78 |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 640.8 | 2.585 | 4.566 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 640.8 | 2.504 | 3.047 | 2.60 to 2.80 |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 1263 | 2.658 | 5.087 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 1263 | 2.550 | 3.727 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | rise | 2507 | 2.748 | 5.714 | none |
| sg13g2_mux2_1 | A1 (A0=1 S=1) | fall | 2507 | 2.607 | 5.572 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 18.6 | 4.550 | 7.003 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 18.6 | 4.412 | 5.930 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 96.6 | 4.554 | 7.151 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 96.6 | 4.417 | 6.142 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 174 | 4.598 | 7.598 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 174 | 4.468 | 6.618 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 329.4 | 4.695 | 8.568 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 329.4 | 4.552 | 7.971 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 640.8 | 4.839 | 9.386 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 640.8 | 4.684 | 9.251 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 1263 | 5.048 | 9.515 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 1263 | 4.884 | 9.832 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | rise | 2507 | 5.277 | 9.491 | none |
| sg13g2_mux2_1 | S (A0=0 A1=1) | fall | 2507 | 5.138 | 10.036 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 18.6 | 4.530 | 5.886 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 18.6 | 4.416 | 5.309 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 96.6 | 4.532 | 5.989 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 96.6 | 4.420 | 5.447 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 174 | 4.567 | 6.261 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 174 | 4.462 | 5.769 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 329.4 | 4.637 | 6.940 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 329.4 | 4.525 | 6.586 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 640.8 | 4.723 | 7.380 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 640.8 | 4.611 | 7.191 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 1263 | 4.822 | 7.383 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 1263 | 4.719 | 7.685 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | rise | 2507 | 4.925 | 7.311 | none |
| sg13g2_mux2_1 | S (A0=1 A1=0) | fall | 2507 | 4.839 | 7.751 | none |
| sg13g2_buf_8 | A | rise | 18.6 | 7.324 | 12.217 | none |
| sg13g2_buf_8 | A | fall | 18.6 | 6.974 | 10.104 | none |
| sg13g2_buf_8 | A | rise | 96.6 | 7.325 | 12.213 | none |
| sg13g2_buf_8 | A | fall | 96.6 | 6.974 | 10.174 | none |
| sg13g2_buf_8 | A | rise | 174 | 7.332 | 12.649 | none |
| sg13g2_buf_8 | A | fall | 174 | 6.991 | 10.719 | none |
| sg13g2_buf_8 | A | rise | 329.4 | 7.407 | 13.693 | none |
| sg13g2_buf_8 | A | fall | 329.4 | 7.068 | 12.164 | none |
| sg13g2_buf_8 | A | rise | 640.8 | 7.515 | 15.439 | none |
| sg13g2_buf_8 | A | fall | 640.8 | 7.168 | 16.228 | none |
| sg13g2_buf_8 | A | rise | 1263 | 7.651 | 15.532 | none |
| sg13g2_buf_8 | A | fall | 1263 | 7.297 | 16.965 | none |
| sg13g2_buf_8 | A | rise | 2507 | 7.820 | 15.159 | none |
| sg13g2_buf_8 | A | fall | 2507 | 7.476 | 16.739 | none |

## 6. One capacitance over the slews at 64.8 fF

For each pin and edge at 64.8 fF, the table intersects the intervals over every kit slew and every sensitising assignment of the pin. The method value is the delay match at 329.4 ps, the largest over the pin's assignments, as vexarc.characterise.flow computes it.

| cell | pin | edge | delay match over slews | delay bound at every slew | both bounds at every slew | method value | method value meets delay |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | rise | 2.767 to 2.820 | 2.57 to 2.98 | 2.80 to 2.94 | 2.785 | yes |
| sg13g2_inv_1 | A | fall | 2.654 to 2.728 | 2.45 to 2.88 | 2.72 to 2.88 | 2.678 | yes |
| sg13g2_nand2_1 | A | rise | 2.745 to 2.793 | 2.55 to 2.96 | 2.55 to 2.79 | 2.765 | yes |
| sg13g2_nand2_1 | A | fall | 2.637 to 2.726 | 2.45 to 2.86 | 2.72 to 2.86 | 2.668 | yes |
| sg13g2_nand2_1 | B | rise | 2.699 to 3.218 | none | none | 2.789 | no |
| sg13g2_nand2_1 | B | fall | 2.647 to 2.725 | 2.45 to 2.87 | 2.70 to 2.87 | 2.675 | yes |
| sg13g2_nand4_1 | A | rise | 2.725 to 2.762 | 2.52 to 2.94 | 2.52 to 2.70 | 2.745 | yes |
| sg13g2_nand4_1 | A | fall | 2.619 to 2.722 | 2.45 to 2.84 | 2.72 to 2.84 | 2.657 | yes |
| sg13g2_nand4_1 | B | rise | 2.651 to 3.115 | 2.85 to 2.86 | none | 2.728 | no |
| sg13g2_nand4_1 | B | fall | 2.612 to 2.721 | 2.45 to 2.84 | 2.70 to 2.84 | 2.659 | yes |
| sg13g2_nand4_1 | C | rise | 2.669 to 3.159 | none | none | 2.751 | no |
| sg13g2_nand4_1 | C | fall | 2.620 to 2.720 | 2.45 to 2.84 | 2.68 to 2.84 | 2.664 | yes |
| sg13g2_nand4_1 | D | rise | 2.700 to 3.201 | none | none | 2.788 | no |
| sg13g2_nand4_1 | D | fall | 2.640 to 2.720 | 2.45 to 2.86 | 2.65 to 2.86 | 2.671 | yes |
| sg13g2_mux2_1 | A0 | rise | 2.353 to 2.748 | 2.51 to 2.55 | none | 2.519 | yes |
| sg13g2_mux2_1 | A0 | fall | 2.323 to 2.628 | 2.37 to 2.55 | none | 2.468 | yes |
| sg13g2_mux2_1 | A1 | rise | 2.353 to 2.748 | 2.51 to 2.55 | none | 2.520 | yes |
| sg13g2_mux2_1 | A1 | fall | 2.323 to 2.628 | 2.37 to 2.55 | none | 2.468 | yes |
| sg13g2_mux2_1 | S | rise | 4.530 to 5.277 | 4.82 to 4.84 | none | 4.695 | no |
| sg13g2_mux2_1 | S | fall | 4.412 to 5.138 | 4.64 to 4.73 | none | 4.552 | no |
| sg13g2_buf_8 | A | rise | 7.325 to 7.821 | 7.14 to 7.77 | none | 7.408 | yes |
| sg13g2_buf_8 | A | fall | 6.976 to 7.478 | 6.76 to 7.42 | none | 7.070 | yes |

## 7. One capacitance over the slews the method does not use, at 5 fF and 64.8 fF

For each pin and edge, the table intersects the intervals over every kit slew but the method's 329.4 ps and every sensitising assignment of the pin, with the delay held to max(5%, 2 ps) and the slew to 10%, and gives the slew error at the method value as table minus ngspice over ngspice.

| cell | pin | edge | load | delay bound | slew within 10% | both | slew error at method value (%) |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | rise | 5 fF | 2.71 to 2.89 | none | none | -25.5 to -16.1 |
| sg13g2_inv_1 | A | rise | 64.8 fF | 2.57 to 2.98 | 2.46 to 3.10 | 2.57 to 2.98 | -5.2 to +0.0 |
| sg13g2_inv_1 | A | fall | 5 fF | 2.58 to 2.81 | none | none | -25.5 to -8.5 |
| sg13g2_inv_1 | A | fall | 64.8 fF | 2.45 to 2.88 | 2.41 to 3.03 | 2.45 to 2.88 | -5.4 to -1.3 |
| sg13g2_nand2_1 | A | rise | 5 fF | 2.65 to 2.87 | none | none | -24.5 to -4.2 |
| sg13g2_nand2_1 | A | rise | 64.8 fF | 2.55 to 2.96 | 2.33 to 2.95 | 2.55 to 2.95 | -1.0 to +4.1 |
| sg13g2_nand2_1 | A | fall | 5 fF | 2.58 to 2.76 | none | none | -25.3 to -8.7 |
| sg13g2_nand2_1 | A | fall | 64.8 fF | 2.45 to 2.86 | 2.41 to 3.04 | 2.45 to 2.86 | -5.6 to -1.8 |
| sg13g2_nand2_1 | B | rise | 5 fF | none | none | none | -23.8 to -14.2 |
| sg13g2_nand2_1 | B | rise | 64.8 fF | none | 3.05 to 3.77 | none | -15.7 to -11.6 |
| sg13g2_nand2_1 | B | fall | 5 fF | 2.54 to 2.82 | none | none | -22.2 to -5.8 |
| sg13g2_nand2_1 | B | fall | 64.8 fF | 2.45 to 2.87 | 2.41 to 3.03 | 2.45 to 2.87 | -5.2 to -1.5 |
| sg13g2_nand4_1 | A | rise | 5 fF | 2.58 to 2.86 | none | none | -15.2 to +3.3 |
| sg13g2_nand4_1 | A | rise | 64.8 fF | 2.52 to 2.94 | 2.25 to 2.85 | 2.52 to 2.85 | +2.3 to +6.5 |
| sg13g2_nand4_1 | A | fall | 5 fF | 2.58 to 2.71 | none | none | -25.3 to -7.6 |
| sg13g2_nand4_1 | A | fall | 64.8 fF | 2.45 to 2.84 | 2.41 to 3.03 | 2.45 to 2.84 | -5.7 to -2.0 |
| sg13g2_nand4_1 | B | rise | 5 fF | none | 3.16 to 3.49 | none | -14.4 to -8.9 |
| sg13g2_nand4_1 | B | rise | 64.8 fF | 2.85 to 2.86 | 2.78 to 3.49 | 2.85 to 2.86 | -11.4 to -7.9 |
| sg13g2_nand4_1 | B | fall | 5 fF | 2.54 to 2.75 | none | none | -21.7 to -6.2 |
| sg13g2_nand4_1 | B | fall | 64.8 fF | 2.45 to 2.84 | 2.43 to 3.06 | 2.45 to 2.84 | -5.5 to -2.7 |
| sg13g2_nand4_1 | C | rise | 5 fF | none | 3.43 to 3.58 | none | -16.5 to -9.6 |
| sg13g2_nand4_1 | C | rise | 64.8 fF | none | 2.86 to 3.59 | none | -13.1 to -9.8 |
| sg13g2_nand4_1 | C | fall | 5 fF | 2.52 to 2.79 | none | none | -20.6 to -5.0 |
| sg13g2_nand4_1 | C | fall | 64.8 fF | 2.45 to 2.84 | 2.43 to 3.06 | 2.45 to 2.84 | -5.2 to -2.5 |
| sg13g2_nand4_1 | D | rise | 5 fF | none | 3.73 to 3.75 | none | -18.5 to -12.0 |
| sg13g2_nand4_1 | D | rise | 64.8 fF | none | 3.05 to 3.77 | none | -15.7 to -12.1 |
| sg13g2_nand4_1 | D | fall | 5 fF | 2.50 to 2.84 | none | none | -19.4 to -3.5 |
| sg13g2_nand4_1 | D | fall | 64.8 fF | 2.45 to 2.86 | 2.40 to 3.02 | 2.45 to 2.86 | -4.8 to -1.3 |
| sg13g2_mux2_1 | A0 | rise | 5 fF | 2.51 to 2.55 | none | none | -24.7 to -6.7 |
| sg13g2_mux2_1 | A0 | rise | 64.8 fF | 2.51 to 2.55 | none | none | -25.7 to -6.6 |
| sg13g2_mux2_1 | A0 | fall | 5 fF | 2.37 to 2.55 | none | none | -19.9 to +0.5 |
| sg13g2_mux2_1 | A0 | fall | 64.8 fF | 2.37 to 2.55 | none | none | -22.4 to +0.6 |
| sg13g2_mux2_1 | A1 | rise | 5 fF | 2.51 to 2.55 | none | none | -24.7 to -6.7 |
| sg13g2_mux2_1 | A1 | rise | 64.8 fF | 2.51 to 2.55 | none | none | -25.7 to -6.6 |
| sg13g2_mux2_1 | A1 | fall | 5 fF | 2.37 to 2.55 | none | none | -19.9 to +0.5 |
| sg13g2_mux2_1 | A1 | fall | 64.8 fF | 2.37 to 2.55 | none | none | -22.4 to +0.6 |
| sg13g2_mux2_1 | S | rise | 5 fF | 4.82 to 4.84 | none | none | -31.1 to -15.3 |
| sg13g2_mux2_1 | S | rise | 64.8 fF | 4.82 to 4.84 | none | none | -31.1 to -15.2 |
| sg13g2_mux2_1 | S | fall | 5 fF | 4.64 to 4.73 | none | none | -23.3 to -11.4 |
| sg13g2_mux2_1 | S | fall | 64.8 fF | 4.64 to 4.73 | none | none | -23.6 to -11.4 |
| sg13g2_buf_8 | A | rise | 5 fF | 7.14 to 7.77 | none | none | -30.6 to -24.9 |
| sg13g2_buf_8 | A | rise | 64.8 fF | 7.14 to 7.77 | 11.86 to 13.11 | none | -36.4 to -24.9 |
| sg13g2_buf_8 | A | fall | 5 fF | 6.76 to 7.42 | none | none | -27.2 to -20.7 |
| sg13g2_buf_8 | A | fall | 64.8 fF | 6.76 to 7.42 | none | none | -28.4 to -24.4 |

## 8. Rise and fall swapped on sg13g2_inv_1

The driver's delay is read on its capacitor curve at 329.4 ps and 64.8 fF, at 4 times the pin's own delay match for the edge and at 4 times the match of the other edge.

| edge | own match (fF) | other match (fF) | delay own (ps) | delay swapped (ps) | change (%) |
|---|---|---|---|---|---|
| rise | 2.785 | 2.678 | 147.38 | 144.82 | -1.74 |
| fall | 2.678 | 2.785 | 140.45 | 142.73 | +1.62 |

Swapping the two capacitances changes the driver's delay by -1.74% on the rising edge and +1.62% on the falling edge.

## 9. Findings

Over the kit slews at 64.8 fF the delay match of one pin edge spans up to 19.2% (sg13g2_nand2_1 B rise, 2.699 fF to 3.218 fF), while from 1 fF to 300 fF on the driven copies it moves by at most 11.5% at equal slew (sg13g2_inv_1 A fall at 2507 ps, 2.712 fF to 3.025 fF). At 64.8 fF, 19 of 22 pin edges have one capacitance that meets the delay bound at every slew and the method value does so on 16, but only 10 have one that also meets the slew bound. The slew match is 0.89 to 2.30 times the delay match at 64.8 fF, and no capacitance meets both bounds at 162 of 196 points at 1 fF, 146 of 196 points at 5 fF, 95 of 196 points at 64.8 fF and 92 of 196 at 300 fF. Over the six slews the method does not use, 0 of 22 pin edges have one capacitance that meets the delay bound and the 10% slew bound at 5 fF and 11 at 64.8 fF, and at 5 fF the method value gives slew errors from -31.1% to +3.3%.

