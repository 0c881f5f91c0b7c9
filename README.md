# vexarc

vexarc reads the IHP SG13G2 standard-cell transistor netlists, finds every timing arc from the transistors alone and writes Liberty models for a space-flight sign-off flow. Every number in a written library comes from the project's own ngspice runs on the kit's SPICE netlist. The kit's Liberty is read only for its header conventions (units, thresholds, slew derate, index grid) and, in tests, for its function strings.

The method is described in doc/method.rst, and the review findings that shaped it in doc/design_review.rst.

## 1. Set-up and use

Two commands set up a fresh machine and run. The first runs the main job on the CI sample (config/sample.toml) and writes build/checked/CORNER/vexarc_CORNER.lib, the check library of every cell that passed its nominal and fan-out checks, and build/lib/CORNER/vexarc_CORNER.lib, the released library, which leaves out the cells that signoff/pending lists as missing a chain check. The second passes the tests.

Every cell of both configurations misses the fan-out chain's light line at present, so both released libraries hold no cell (signoff/pending, project:left_out:chain and project:mapping rows). The check libraries hold every cell that passed its nominal and fan-out checks, and signoff and every gate judge them. At slow_1p08V_125C and fast_1p32V_m40C the check libraries fail the 10% whole-path bound on paths whose nets carry several receiver pins, as at typ_1p20V_25C and for the reason that the project:left_out:chain rows give, and the chain gates have not run at those corners to measure it. At fast_1p32V_m40C sg13g2_nand2_1 and sg13g2_nand4_1 miss the fan-out check on their inputs far from the output and are left out there, and sg13g2_nor2b_1, which holds it, is the two-input gate that ABC maps with at that corner.

    make run
    make test

Both call scripts/setup.sh, which installs the Python packages with pip and any missing system tool from Debian's packages. The tools below are needed.

| tool | use |
|---|---|
| ngspice 45 | every simulation, in batch mode, with PDK=ihp-sg13g2 and the kit's .spiceinit beside each deck |
| ihp-sg13g2 0.3.0 under $PDK_ROOT | netlists, LEF, device models and the reference Liberty |
| OpenSTA (`sta`) | reads every written Liberty in the tests, times the mapped adder and writes and reads back its SDF, applies the written sigma tables in pocv normal mode, and plays the written depth derates back on each cell chain with `set_timing_derate` |
| Yosys with ABC | maps the two-bit adder and the 4-by-4 multiplier of tests/cases onto every check library (`vexarc paths`) |
| `signoff` | the project's sign-off; see section 3 |

The Python packages are numpy, scipy, networkx, lark, liberty-parser, matplotlib (the PNG plot of the error histogram) and pytest, all served by PyPI.

The set-up uses `python3` on the PATH, or the interpreter that PYTHON names, as in `make test PYTHON=python3.13`. Where that interpreter is externally managed, as Debian's own python3 is, the set-up makes an environment of the project's own in .venv with `python3 -m venv`, installing python3-venv first if it is missing, and installs the packages there. `make run`, `make test`, `make samples` and the vexarc steps of .ci/run then run on .venv/bin/python, and `bash scripts/python` prints the interpreter in use. scripts/check-setup.sh sets up a fresh clone of HEAD with the system's python3 in an empty environment and runs the tests there, and CI runs it after its tests.

## 2. Commands

| command | what it does |
|---|---|
| `vexarc arcs CONFIG` | reads each cell, writes build/arcs/CELL.json and prints its functions, senses and classes |
| `vexarc toggle CONFIG` | one ngspice deck per cell and corner that toggles every discovered member |
| `vexarc characterise CONFIG` | toggles, nominal NLDM tables with the centre pass and refinement, delay-matched pin capacitance, or a capacitance range where one value cannot serve, with its fan-out check, the fit of every `chains` pin's capacitance inside the fan-out check's windows to the regime and fan-out chains (build/reports/capacitance-fit-CORNER.md), a check library of every cell that passed (build/checked/CORNER/vexarc_CORNER.lib, not released), POCV sigma tables from mismatch Monte Carlo on the timing groups that the configuration's `pocv` key names, AOCV depth derates from an eight-stage chain Monte Carlo of each cell that its `aocv` key names (Liberty ocv_derate groups and build/lib/CORNER/vexarc_CORNER.aocv), Liberty without the cells that signoff/pending leaves out, kit arc coverage |
| `vexarc coverage CONFIG` | kit timing groups against fresh arc discovery and the check library of each corner, with the kit arcs not found |
| `vexarc run CONFIG` | every stage of a configuration |
| `vexarc fanout CONFIG` | reads each check library back and compares sg13g2_inv_1's delay into four copies of every pin, at every kit slew and state with 5 fF and with 64.8 fF on each copy, with its tables at the summed written capacitance (the early and late end of a pin written with a capacitance range, each held to the case it bounds); reports the driver's slew into the pins and the receiver stage with their sign, without a bound; writes build/reports/capacitance.md, or `--out PATH`, and fails on a miss |
| `vexarc regime CONFIG` | times the configuration's `chains` pins (every state of each) on each check library, so a left-out cell is still timed: the input edge reaches the pin from sg13g2_inv_1 beside a 64.8 fF or 300 fF net, and from a second sg13g2_inv_1 that drives the pin alone after that net, at every kit slew; OpenSTA's early and late arrival at every stage must lie within 10% of ngspice. Writes build/reports/regime.md, or `--out PATH`, and fails on a miss whose cell has no project:left_out:regime/CELL row and on a row whose cell meets the bound at every pin |
| `vexarc fanout-chain CONFIG` | times the same `chains` pins (every state of each) on each check library in a tree of four levels: sg13g2_inv_1 drives four copies of the pin, and one copy of each level drives four more, while the other copies, and every copy of the last level, carry 5 fF in one line and 64.8 fF in the other, at every kit slew but the middle one. OpenSTA's early and late arrival at the driver's output and at every level's output along the main path must lie within 10% of ngspice. Writes build/reports/fanout-chain.md, or `--out PATH`, and fails on a miss whose cell has no project:left_out:chain/CELL row and on a row whose cell meets the bound at every pin |
| `vexarc edge [--write]` | prints the input edge of every deck, and with `--write` sets it as `[models] waveform` in signoff/sample.toml and signoff/vexarc.toml |
| `vexarc paths CONFIG` | maps a design onto each check library with Yosys and ABC, times it in OpenSTA with an SDF round trip, and simulates in ngspice the slowest true path of each report: the design's named path and its worst path, each ending rising and falling. `--design FILE --top NAME` (repeatable) names the designs, tests/cases/adder2.v and adder2 by default, and `--pair FROM TO` a named path of one design. An assignment under which a path node crosses its threshold more than once is refused as a hazard and the next one is tried. Writes build/reports/timed-paths.md, or `--out PATH`, and fails on a warning, a design or report it cannot read, a report with no clean true path among its first 10000, or an arrival at any path cell more than 10% from ngspice. It also fails where the released library lacks an inverter, a buffer or a two-input AND, NAND, OR or NOR cell without a project:mapping:CONFIG/CORNER row, or has all three with one. A check library that lacks one of them needs a project:mapping:CONFIG/CORNER/checked row, and no design is then mapped and no path timed at its corner, which the console and the report say |
| `vexarc pocv CONFIG` | the POCV gates of each check library: the reseed check under seed 5000 at the 30 sigma grid points and 20 centres, and at 2507 ps and 300 fF the delay sigma that OpenSTA applies in pocv normal mode against the plain sigma of the check run's raw delays; writes build/reports/pocv.md, or `--out PATH`, and fails on any miss. `--spread` adds three seeds on sg13g2_nand4_1 D-Y for the seed-to-seed spread |
| `vexarc aocv CONFIG` | the AOCV gates of each check library: the AOCV file and the Liberty ocv_derate groups must agree value for value, and OpenSTA times each chain with the file's derates at every depth, edge and sense against the check-seed chain Monte Carlo (whole path, 10%), the written seed's (variation part, 15% or 1 ps) and the check seed's (variation part, 25% or 1 ps); writes build/reports/aocv.md, or `--out PATH`, and fails on any miss. `--spread` adds three seeds on the sg13g2_nand4_1 chain |
| `vexarc experiment four-nand2 [CONFIG]` | the four-NAND2 chain experiment of the statistical delay modelling paper on sg13g2_nand2_1, switched through pin A and through pin B, from config/experiment.toml by default: ngspice nominal and 100-sample mismatch Monte Carlo (seeds from 8000) of each chain, OpenSTA's nominal arrival and pocv path sigma on the written library, the sum of the stage sigmas, and the AOCV stage's depth table of the cell played back in OpenSTA; writes build/reports/four-nand2.md, or `--out PATH`, and gates nothing |
| `vexarc report CONFIG --signoff NAME` | error against the kit tables and fresh ngspice from build/signoff/NAME, written to build/reports/kit-error.md with a PNG histogram beside it, or to `--out PATH` |

`python3 scripts/step_study.py CELL` compares the deck integration settings with a tight reference run on one cell and writes the table of reports/step-study.md. `python3 scripts/capacitance_study.py` matches the pin capacitance of every sample cell at every kit slew and three loads on the driven copies, by delay and by slew, and writes reports/capacitance-study.md. `python3 scripts/input_edge_study.py` drives every pin of the CI sample from real sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_buf_8 outputs at every kit slew, in two regimes and at three corners, replays each candidate input edge at the same slew, and writes reports/input-edge-study.md. `python3 scripts/sigma_grid_study.py CELL/PIN ...` runs the mismatch Monte Carlo of one member per pin on the whole kit grid and gives the interpolation error of candidate sigma grids, as in reports/sigma-grid-study.md.

`--workers N` sets the number of ngspice workers (default: every core the process may use). `--write-grids` writes to config/grids the grid of each cell that had none there or was refined further, at the one corner that `--corner` names, `--kit-grid` starts from the kit's grid instead of config/grids, `--no-sigma` writes no POCV sigma tables, `--no-derates` no depth derates and `--no-fit` keeps the fan-out check's pin models without their fit to the chains (the doubled-length fault's build uses all three, since signoff judges only its nominal tables, and the high pin capacitance fault's build the first two). A configuration's `pocv_corners`, `aocv_corners` and `chain_corners` name the corners at which the POCV, AOCV and chain stages and their gates run, every corner by default; the nominal tables, pin capacitance, fan-out check, coverage and timed paths run at every corner. A stage that does not run at a corner is said on the console, in the run record, in the header comment of that corner's libraries and in every report of the run. Results are cached in build/cache, keyed by the deck, the .spiceinit, every model file they reach, the measurement request and the source of the measurement module that the job runs, with the measurement modules that it imports.

Corners are named as the kit names its libraries: typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C, which have a kit Liberty, and typ_1p20V_m40C and typ_1p20V_125C, which take their header conventions from the kit Liberty of the same process and supply and have no kit tables to compare with. A temperature outside -40 C to 125 C still runs, and is reported as a model extrapolation on the console, in the run record, in the Liberty header comment and in every report.

Configurations are kept in config/. config/sample.toml is the CI sample (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nand4_1, sg13g2_nor2b_1 and sg13g2_buf_8) at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C, with POCV, AOCV and the chains at typ_1p20V_25C only, and builds into build/. config/full.toml holds the six cells of the specification with sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor2b_1 at the five flight-profile corners, with POCV and AOCV at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C, and builds into build/full:

    make run CONFIG=config/full.toml
    signoff run signoff/vexarc.toml

`vexarc report config/full.toml --signoff vexarc --out reports/kit-error.md` then writes the committed error report against the kit tables, `vexarc fanout config/full.toml --out reports/capacitance.md` the committed pin capacitance report, `vexarc regime config/full.toml --out reports/regime.md` and `vexarc fanout-chain config/full.toml --out reports/fanout-chain.md` the committed chain reports, `vexarc paths config/full.toml --design tests/cases/adder2.v --top adder2 --design tests/cases/mult4.v --top mult4 --out reports/timed-paths.md` the committed timed-path report, `vexarc pocv config/full.toml --spread --out reports/pocv.md` the committed POCV report and `vexarc aocv config/full.toml --spread --out reports/aocv.md` the committed AOCV report. The build of config/full.toml writes the capacitance fit to build/full/reports/capacitance-fit-typ_1p20V_25C.md, committed as reports/capacitance-fit.md, and `vexarc characterise config/next_sizes.toml` fits the kit's next sizes of the sample's inverter, buffer and NAND2 (reports/capacitance-fit-next-sizes.md). `python3 scripts/chain_step_study.py config/full.toml > reports/chain-step-study.md` checks the chain decks' maximum step against a 0.5 ps reference. reports/full holds the run's nominal, arc and fan-out summaries, and reports/ those of the last CI sample run, each naming its run.

config/experiment.toml holds sg13g2_nand2_1 with sigma tables on both pins, and the inverter and buffer that ABC needs, and builds into build/experiment. The committed experiment report comes from it:

    make run CONFIG=config/experiment.toml
    python3 -m vexarc.cli experiment four-nand2 --out reports/four-nand2.md

Every configuration starts from the refined grids in config/grids, which `vexarc characterise config/full.toml --kit-grid --write-grids` regenerates. The Liberty samples in liberty/ are the CI sample's released library at typ_1p20V_25C and, in liberty/checked/, its check library. `make samples` rebuilds both from config/sample.toml and copies them there, and signoff compares them with every CI build.

## 3. Sign-off

`signoff` is a tool that the project needs. It is installed on the machine, not part of this repository, and it judges the check libraries, of which each released library is a subset, cell group for cell group unchanged (the build checks this as it writes them): reading by OpenSTA and Yosys, logic, delays and slews against fresh ngspice runs on and between grid points, and the median error against the kit's tables. The project configures it in signoff/sample.toml (the CI sample) and signoff/vexarc.toml (the full configuration), each with its limits file, and CI runs the sample whole:

    signoff run signoff/sample.toml

The written pin capacitance is the capacitor that gives sg13g2_inv_1 its delay into four real pins, not signoff's charge over the whole edge, so both configurations set `[models] differs` for capacitance and signoff prints that item without comparing it. `vexarc fanout` checks the value instead. Both also set `[models] waveform` to the input edge of every deck, written there by `vexarc edge --write`, so signoff drives each table point with the edge that made it. Every written Liberty carries the same edge as its normalized_driver_waveform.

signoff also plants each patch of tests/faults (deliberate test bugs) in a copy of the project, as its `[[fault]]` entries say, and the named check must fail there on the named arc. The dropped nand4 D assignment must fail the kit arc coverage on sg13g2_nand4_1 D-Y, the doubled length of nand4's output-side NMOS, after its build remakes the sample Liberty on the copied cache, must fail signoff's arcs item of sg13g2_nand4_1 A-Y (on its rise slew between points), pin capacitances written 35% high must fail `vexarc fanout` on the delay of sg13g2_inv_1 into its own pin, and a depth derate whose variation part grows linearly with depth must fail the variation-part gate of `vexarc aocv` on the sg13g2_nand4_1 chain at depth 8. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which lists every figure not yet met and every part of the specification not yet built, each with its reason. CI prints that list with `python3 -m vexarc.report.pending signoff/pending` (on the interpreter of section 1), which fails on a row of an accuracy check: signoff's arcs, reference, gate, pocv and aocv, and the project's fanout, fanout_chain, regime and paths, whose limits are the specification's. It also fails on a row of a check that it does not know. A cell whose model misses one of these checks is left out of the written library through a project:left_out: row with its measured error instead, and its check still runs on it.

## 4. CI

.ci/run runs `make test` and scripts/check-setup.sh, builds config/sample.toml from an empty build folder (nominal tables, fan-out check, capacitance fit, POCV and AOCV, check and released libraries), runs `vexarc fanout config/sample.toml`, `vexarc regime config/sample.toml`, `vexarc fanout-chain config/sample.toml`, `vexarc paths config/sample.toml` on the adder and the multiplier, `vexarc pocv config/sample.toml`, `vexarc aocv config/sample.toml` and `signoff run signoff/sample.toml`, writes the kit error report of that run to build/reports/kit-error.md and prints signoff/pending. It prints the minutes of every step and fails when a step fails. The pending list step fails on a row of an accuracy check, so a chain miss that has no project:left_out row fails the chain step, and one listed as an accuracy row fails the last step.
