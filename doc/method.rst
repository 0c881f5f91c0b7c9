==============
vexarc method
==============

1. Design
=========

vexarc reads the IHP SG13G2 standard-cell transistor netlists, finds the
timing arcs of each cell from its transistors alone, characterises them in
ngspice and writes NLDM Liberty. One configuration file drives a run
(``config/sample.toml`` for CI, ``config/full.toml`` for the six cells of
the specification with sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor2b_1). Data moves through
the stages below in one direction.

============  ==============================================  =====================================================
Stage         Reads                                           Writes
============  ==============================================  =====================================================
netlist       kit SPICE netlist                               devices and channel-connected components (CCCs)
arcs          CCCs                                            ``build/arcs/CELL.json`` (functions, senses, assignments, classes)
decks         arcs, corner, grid, kit header                  one ngspice deck per class member, load and block of slews
toggle        arcs, corner, kit header                        one deck per cell, a verdict per member and input edge
run           decks, kit ``.spiceinit``                       raw files in ``build/run/workerN``, measurements in ``build/cache``
tables        measurements                                    ``build/tables/CORNER/CELL.npz``, ``build/reports/nominal-CORNER.txt``
fit           fan-out points, chain decks, tables             fitted pin capacitance, trial libraries in ``build/fit/CORNER``, ``build/reports/capacitance-fit-CORNER.md``
sigma         nominal tables, kit mismatch section            POCV tables, ``build/tables/CORNER/pocv.json`` (member choice)
derates       nominal tables, kit mismatch section            AOCV depth derates, ``build/tables/CORNER/aocv.json``
checked       tables, sigma, derates, kit header, LEF         ``build/checked/CORNER/vexarc_CORNER.lib`` and ``.aocv``, every cell that passed
liberty       check library, pending list                     ``build/lib/CORNER/vexarc_CORNER.lib`` and ``.aocv`` without the left-out cells, ``build/record.json``
coverage      kit Liberty, check library, pending list        covered against total per kit timing group
pocv          check library, ``pocv.json``                    ``build/pocv/CORNER`` (OpenSTA runs), ``pocv.md``
paths         check library, designs of section 7             ``build/paths/CORNER/TOP`` (mapped netlist, SDF, logs), ``timed-paths.md``
report        signoff's ``report.json`` and reference csv     ``kit-error.md`` with its PNG histogram
============  ==============================================  =====================================================

The kit files below are read from ``$PDK_ROOT/ihp-sg13g2``. No table value
is taken from the kit Liberty.

==============  ================================================================  ========================================================================================
File            Path                                                              Use
==============  ================================================================  ========================================================================================
SPICE netlist   ``libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice``            arcs and simulation
CDL netlist     ``libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl``                read by the same parser and compared with the SPICE netlist in ``tests/test_netlist.py``
LEF             ``libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef``                cell area from ``SIZE``
kit Liberty     ``libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_CORNER.lib``         header conventions, the 7x7 index grid, kit timing groups for coverage
models          ``libs.tech/ngspice/models/cornerMOSlv.lib``                      device models, section ``mos_tt``, ``mos_ss`` or ``mos_ff``, and its ``_mismatch`` section for Monte Carlo
``.spiceinit``  ``libs.tech/ngspice/.spiceinit``                                  copied beside each deck
==============  ================================================================  ========================================================================================

A corner is named as the kit names its libraries, process, supply and
temperature (``fast_1p32V_m40C`` is ff at 1.32 V and -40 C, and
``typ_1p20V_125p1C`` is tt at 125.1 C). typ, slow and fast select the model
sections ``mos_tt``, ``mos_ss`` and ``mos_ff`` of ``cornerMOSlv.lib``, and
their ``_mismatch`` sections for Monte Carlo. Any other process word fails.
A temperature outside -40 C to 125 C still runs and is reported as a model
extrapolation on the console, in the run record, in the Liberty header
comment and in every report of the run. Only typ_1p20V_25C, slow_1p08V_125C
and fast_1p32V_m40C have a kit Liberty (``tests/test_corners.py``). A corner
without one takes its header conventions from the kit Liberty of the same
process and supply, and the two typical flight corners take those of
typ_1p20V_25C: the kit's three libraries differ in their header only in the
nominal process, voltage and temperature and the operating conditions'
name, which the writer takes from the corner, and the library's header
comment names the library whose conventions it follows. A corner with no
kit library at its process and supply is refused.

The kit's slow and fast corners, slow_1p08V_125C and fast_1p32V_m40C, are
not the delay extremes of the flight profile. With the kit's models,
lightly loaded arcs at 1.08 V are slower at -40 C than at 125 C
(temperature inversion), and some arcs at 1.32 V are faster at 125 C than
at -40 C, so neither library bounds every arc over -40 C to 125 C.

The nominal tables, pin capacitance, fan-out check, kit arc coverage and
timed paths run at every corner of a configuration. Its ``pocv_corners``,
``aocv_corners`` and ``chain_corners`` name the corners at which the POCV,
AOCV and chain stages (the capacitance fit and the regime and fan-out chain
gates) run, every corner by default. ``config/sample.toml`` runs them at
typ_1p20V_25C only, for CI's minutes (section 10.2), and
``config/full.toml`` runs POCV and AOCV at typ_1p20V_25C, slow_1p08V_125C
and fast_1p32V_m40C and the chains at all five corners. A stage not run at
a corner is said on the console, in the run record, in the header comment
of that corner's libraries and in every report. The kit's mismatch section
of each corner's process serves its Monte Carlo. A coverage, sigma or depth derate
row of ``signoff/pending`` holds at every corner, or at one corner when its
item ends in ``/CORNER``.

2. Arc discovery
================

The netlist reader accepts the kit's SPICE (X cards of ``sg13_lv_nmos`` and
``sg13_lv_pmos``) and CDL (M cards and ``*.PININFO``). A card of any other
model fails the cell that holds it. Devices are grouped into CCCs by
source-drain connectivity with VDD and VSS removed, and the CCCs are ordered
by gate dependence. A cell with feedback between CCCs is refused.

For each assignment of the cell inputs, the CCCs are evaluated at switch
level in that order. A net is 1 when on devices connect it to VDD, 0 when
they connect it to VSS and Z when neither conducts. A path from VDD to VSS
is an error, and so is an output that floats. The results form a truth
table over the cell inputs.

The function string names cell pins only. A truth table that is the parity
of two or more pins, or its complement, is written as an XOR, as the kit
writes it (sg13g2_xnor2_1 reads ``!(A^B)``). Otherwise the series-parallel
expression of the output CCC is taken from its pull-down network (or from
the pull-up network when the pull-down is not series-parallel). Each
internal net in it is replaced by the expression of the CCC that drives it,
so sg13g2_buf_8 reads ``A`` and sg13g2_mux2_1 reads ``(A0&!S)|(A1&S)``. The
expression is kept when its truth table equals the switch-level one, and the
minimal sum of products of that table is written otherwise.

An input has an arc to an output when the Boolean difference of the function
with respect to that input is not zero. Every side-input assignment that
makes it 1 is a member of the arc. A member is positive_unate when the output
follows the input and negative_unate otherwise, and a pin with both kinds is
non_unate. For each member and output edge the conducting path to the rail
is traced in the final state. The stack position is the place of the
switching device on that path, counted from the CCC output node, so the
device at the node is 1. It is taken for the pull-up and the pull-down
network of each CCC that the edge passes through. Members with equal sense
and equal positions form one class, following the statistical delay
modelling paper (section 4, Example 1), which drives the device nearest the
output and treats other stack positions apart.

A pin with one class gets one timing group with no ``when``. A pin with more
than one class gets a default group and one group per class. The ``when`` of
a class group is the minimal sum of products over the side pins that holds
for exactly the class's members. Every table of a group holds the slowest of
its members at each point, and the default group therefore holds the slowest
class. The arcs of the six cells of the plan and of the two cells that every
library carries are listed below. Positions are given as rise/fall for each
CCC on the way, output CCC last.

===============  =========================  =============================  ==========  =======  =======================
Cell             Function                   Pin, sense                     Class       Members  Positions (rise/fall)
===============  =========================  =============================  ==========  =======  =======================
sg13g2_inv_1     ``!A``                     A negative_unate               default     1        Y 1/1
sg13g2_nand2_1   ``!(A&B)``                 A, B negative_unate            default     1 each   Y 1/1, 1/2
sg13g2_nand4_1   ``!(A&B&C&D)``             A, B, C, D negative_unate      default     1 each   Y 1/1, 1/2, 1/3, 1/4
sg13g2_a221oi_1  ``!((A1&A2)|(B1&B2)|C1)``  A1, A2, B1, B2 negative_unate  default     3 each   Y 3/1, 3/2, 2/1, 2/2
sg13g2_a221oi_1                             C1 negative_unate              default     9        Y 1/1
sg13g2_mux2_1    ``(A0&!S)|(A1&S)``         A0, A1 positive_unate          default     2 each   net6 1/1, X 1/1
sg13g2_mux2_1                               S non_unate (positive)         ``!A0&A1``  1        Sb 1/1, net6 2/2, X 1/1
sg13g2_mux2_1                               S non_unate (negative)         ``A0&!A1``  1        Sb 1/1, net6 2/2, X 1/1
sg13g2_xnor2_1   ``!(A^B)``                 A non_unate (positive)         ``B``       1        net1 1/2, Y 1/1
sg13g2_xnor2_1                              A non_unate (negative)         ``!B``      1        Y 2/2
sg13g2_xnor2_1                              B non_unate (positive)         ``A``       1        net1 1/1, Y 1/1
sg13g2_xnor2_1                              B non_unate (negative)         ``!A``      1        Y 1/2
sg13g2_nor3_2    ``!(A|B|C)``               A, B, C negative_unate         default     1 each   Y 3/1, 2/1, 1/1
sg13g2_buf_8     ``A``                      A positive_unate               default     1        net1 1/1, X 1/1
===============  =========================  =============================  ==========  =======  =======================

The members of one class can still differ in delay, because a side input
that is off in one member and on in another changes the parallel devices
beside the path (sg13g2_a221oi_1 B1 and B2 beside A1 in the pull-up). The
spread between the fastest and slowest member of each class is written to
``build/reports/arcs-CORNER.txt``. The largest spreads come from
sg13g2_a221oi_1. In a run of the six cells with inv_1 and nand2_1 at
typ_1p20V_25C from the kit grid (commit d05de035ca93, a configuration
outside the repository, 6 workers), the nine members of C1 spread by 957 ps
(35.5%) in cell_rise and 1265 ps (34.4%) in rise_transition, and each
three-member class of A1, A2, B1 and B2 by 17.7% to 17.8% in cell_rise. The
slowest member has one device of each parallel pull-up pair on
(A1=1, A2=0, B1=1, B2=0 for C1). The default group holds that member, so a
faster side state is timed pessimistically.

2.1 Discovery checks
--------------------

A toggle deck is run for every cell at every corner before its tables. It
holds one cell copy per member, with the side inputs tied to the rails and
the pin driven up and then down by the input edge at the middle kit slew
(0.3294 ns), into the middle kit load (64.8 fF). For each input edge the
output must start within 10% of the supply of its rail and must then cross
10% and 90% of the supply in the expected direction within the edge's
window. A member that fails stops the run before any table is made.

The kit arc coverage check runs after the libraries are written, and alone
as ``vexarc coverage CONFIG``. For every kit timing group of every cell of
the configuration (related pin, sense and ``when``), its conditions are the
side assignments that satisfy its ``when`` and make the Boolean difference of
the kit function non-zero. A condition is covered when arc discovery, run
afresh from the netlist, finds it as a member of that pin with the kit's
sense, and when the written Liberty of the corner has a timing group of that
pin whose ``when`` holds for it and whose sense is the kit's or non_unate.
The check prints covered against total for every kit group and then the kit
arcs not fully covered. Such an arc fails the check unless
``signoff/pending`` holds a row ``project:coverage:CELL/PIN-OUTPUT`` with its
reason. A missing or unreadable library fails the check. The two typical
flight corners, which have no kit library, are compared with the typical
kit library, because the kit's arcs do not depend on the corner.

3. Simulation decks
===================

A nominal deck holds one class member, one load and the slews of one slew
band, so a refinement pass adds decks for its new points and earlier decks
keep their text. The bands are fixed, with upper bounds of 250, 900 and
2600 ps of table slew, and each deck stops after the window of its band's
upper bound. A slew therefore gets the same deck stop whichever pass adds
it and whichever slews share its deck, and a fast edge is no longer
integrated over the window of the slowest. Six bands (60 to 2600 ps) cost
more than three on the CI sample, because every deck also pays for its own
start, 0.13 core-seconds for a deck that only loads the kit models. The
cell subcircuit is written into the deck from the parsed netlist.
Each edge of the block drives a separate copy of the cell, with an input
source and load of its own, so that each edge starts from its DC operating
point. When edges followed each other in one transient, the internal nodes
of the nand4 stack held a charge that depended on the edges before.

The input is the edge of section 3.1, scaled in time so that its 20% to
80% time equals the table slew times the kit's slew derate of 1. Its PWL
points are written to a tenth of a femtosecond, and the window starts and
ends on whole picoseconds. Refined slews are still snapped so that a ramp of
the kit's convention (the slew divided by 0.6) would be whole picoseconds, as
the kit's own index slews are. The deck settings are listed below.

======================  ==========================================================
Setting                 Value
======================  ==========================================================
title line              cell, pin, output, side inputs, load and corner
models                  ``.lib cornerMOSlv.lib mos_tt``
temperature             ``.temp 25``
options                 ``reltol=1e-3`` (trapezoidal)
supply                  ideal source through 1 mohm to the cell VDD
edge start              100 ps
settle window           (0.3 ns + 30 ps per fF of load) times 1.0 (tt), 2.0 (ss) or 0.8 (ff), after the edge
transient               ``.tran 1p``, to the window of the band's upper bound plus 100 ps
maximum step            2 ps, and 2 ps per 23.4 fF of load above 23.4 fF
saved vectors           ``v(inN)``, ``v(outN)``, ``i(vinN)`` per copy
======================  ==========================================================

The supply is fed through 1 mohm because with an ideal source ngspice 45
stopped at some ramp corners on "timestep too small" at ``vdd#branch``. In a
sweep over 85 decks with an ideal supply, 1 to 6 failed under various solver
options, and none of 72 run with the 1 mohm resistor failed.

The maximum step grows with the load because an output edge slows in
proportion to it, and a 2 ps step over a 300 fF window costs five times more
than it gains. It does not grow with the slew. A step of 1% of each edge's
own ramp gave the 2507 ps edge at 1 fF a transition error of +0.68% at
typ_1p20V_25C and +1.19% at fast_1p32V_m40C (design review, later finding
14), where the 2 ps step stays under 0.07%. ``reports/step-study.md``
compares these settings with a run at ``reltol=1e-5`` and a 0.5 ps step on
every edge of sg13g2_nand4_1 over the kit grid, in the same bands, and
gives their error and cost.

3.1 Input edge
--------------

A cell output reaches its 20% and 80% points at the same times as a ramp of
equal slew but spends longer near the rails, and the next stage sees that
tail. On a chain of sg13g2_inv_1 with 23.4 fF a stage and a 96.6 ps first
edge, the second stage takes 128.39 ps (chain input rising) and 132.55 ps
(falling) in ngspice, and 118.11 ps and 116.76 ps (-8.0% and -11.9%) when a
ramp of the same 20-80% slew drives it alone (design review, third review
finding 1). One edge shape therefore drives every cell input from an ideal
source: the nominal decks with their centre and refinement passes, the
Monte Carlo, chain, fan-out, capacitance match, toggle, regime, fan-out chain
and timed-path decks. A falling edge is the rising one mirrored, voltage for
voltage.

The shape is defined once, in ``vexarc/spice/edge.py``, as (time, share of
swing) points with the 20-80% span as the time unit. Every written Liberty
carries it as the library's ``normalized_driver_waveform``, one row of times
for each kit slew, and ``vexarc edge --write`` puts the same points into
``[models] waveform`` of both signoff configurations. signoff scales those
points so that their 20-80% span is the slew, as the decks do (read from
the deck that it writes under ``build/signoff``), so it drives each table
point with the edge that made it. ``tests/test_edge.py`` fails when the
committed Liberty sample, either signoff configuration or a deck's source
differs from the definition. The cache key holds the deck text, so it
follows the edge.

No one shape is right for every driver. An output that follows a fast input
into a heavy load has a long tail, and one that follows a slow input into a
light load is sharper than a ramp, while OpenSTA knows only the slew. The
shape was chosen by ``scripts/input_edge_study.py``. It drives the 11 input
pins of the CI sample, each with 23.4 fF on its output, from real
sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_buf_8 outputs at every kit slew, in
two regimes (the driver carrying the pin beside 64.8 fF or 300 fF, and the
driver fed across that net and carrying the pin alone), at both edges and at
typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C. Each candidate then
drives the same pin alone at the same 20-80% slew, and the candidate with
the least worst receiver delay error over all 5544 lines is taken, worst
errors within a tenth of a percent being taken as equal and the shorter edge
then preferred. The straight ramp is one of the candidates and would have
stayed had none done better.

The chosen edge is the median shape of the real driver outputs over the
study's lines at typ_1p20V_25C, kept from 5% to 95% of the swing and carried
straight on to the rails, 2.53 slews from rail to rail against 1.67 for a
ramp. Its worst error over the study is 8.8% and its median 1.52%, against
9.9% and 1.29% for the ramp. The ramp is up to 9.9% fast in the heavy regime
and up to 6.4% slow in the light one. The edge takes the heavy regime's
worst to 8.8% and leaves the light one's at 6.0%, so a cell-driven stage
keeps an error of several percent of either sign, and no one shape closes
both regimes. Cutting the same shape at 1% of the swing gives the same worst
error, moves the receiver delay by at most 1.55%, and makes the edge 3.29
slews long, with 12% more replay core-seconds (2509 against 2249). The
figures are those of ``reports/input-edge-study.md``, which names its run.
The points in ``vexarc/spice/edge.py`` were taken from an earlier run of
the same study code and differ from the report's in the sixth decimal.

On tables from the edge, OpenSTA times the second stage of the chain above
(``tests/cases/edge_three_inverters.sp``, written by hand and measured by
its own crossing search) 10.4% fast with its input rising and 6.3% with it
falling, where ramp-made tables give 11.9% and 8.0%. That is past the 2%
that ``tests/test_edge.py`` asks, so the case stands there as an expected
failure and on ``signoff/pending`` (``project:input_edge:second_stage``).
The chain checks judge the edge on whole paths instead. Every nominal chain
lies within the 10% gate at every depth (section 10.7), every written pin
and state of the full configuration meets the regime chain within 4.4%
(``vexarc regime config/full.toml`` at commit 7aa6e36), and the timed paths
lie within -5.6% to -1.7% (section 10.5). The fan-out chain finds the
limit of a light receiver load (section 4.4).

Each run is one ``ngspice -b`` process with PDK=ihp-sg13g2 and
OMP_NUM_THREADS=1. A pool of workers (``--workers``, by default every core
the process may use) runs one deck at a time each. Every worker owns a run
folder with the kit ``.spiceinit`` copied into it and is pinned to one
core, because ngspice 45 starts a second thread even with one OpenMP thread.
A non-zero exit, a log line that starts with "error" or "fatal", an aborted
simulation, an ignored instance line or a missing raw file fails the job and
the run, and the error names the deck and its log.

Measurements are cached under ``build/cache``. The key is the SHA-256 of the
deck text, the ``.spiceinit`` text, the ngspice version line, the content of
every model and OSDI file that the deck and ``.spiceinit`` reach, the
measurement request and the source of ``vexarc/measure``. A raw file is
deleted once it has been measured, and a failed job is not cached.

4. Measurement
==============

Every figure is taken from the raw files with NumPy, and no ``.measure``
line is used. A crossing is found by linear interpolation between the two
samples that bracket the threshold, inside the edge's window from the edge
start to the window end. The quantities are defined below.

=================  ===================================================================
Quantity           Definition
=================  ===================================================================
delay              input 50% crossing to output 50% crossing
transition         output 20% to 80% time, divided by the slew derate
=================  ===================================================================

The output must start within 5% of the supply of its starting rail and must
settle within 5% of the supply of its final rail by the window end. An edge
that does not, or that has no crossing, fails the job with the deck and log
named.

4.1 Pin capacitance
-------------------

A pin's capacitance is the capacitor that gives a driver the same delay as
the real pin does. sg13g2_inv_1 is the driver. In one deck it drives four
copies of the cell through the pin, with the other inputs at one
sensitising assignment and a capacitor on each copy's output, and from the
same input source it drives 16 capacitors of 4 fF to 96 fF in geometric
steps (a ratio of 1.236), each through its own copy of the driver. The
driver's 50% delay into the real pins is located on the delays into the
capacitors by linear interpolation, and a quarter of that capacitance is
the pin's delay-matched value at that point. A delay
outside the capacitor sweep, or a sweep whose delay does not grow with the
capacitance, fails the run.

The same deck is run at every kit slew, at every sensitising assignment of
every pin, and with 5 fF and with the middle kit load (64.8 fF) on each
copy's output: 14 decks a pin state. Each deck also records the first
copy's delay from the pins to its own output, which section 4.2 reports.
The rising edge at the pin gives ``rise_capacitance`` and the falling edge
``fall_capacitance``. A pin edge's one value is its largest delay-matched
value over the pin's assignments at the middle kit slew (0.3294 ns) and the
middle kit load.

The charge drawn over the whole edge, divided by the swing, was used
before. It counts the Miller charge that each load's output swing sends
back through its gate-drain overlap after the driver has passed its
threshold, so it gave sg13g2_inv_1 pin A 3.749 fF where the driver sees
2.785 fF (rise) and 2.678 fF (fall). The kit gives 2.92 fF and 2.82 fF.
``scripts/capacitance_study.py`` repeats the match on every sample cell at
the seven kit slews and at 1 fF, 5 fF, 64.8 fF and 300 fF on the copies' outputs,
and ``reports/capacitance-study.md`` holds its run. On sg13g2_inv_1 A the
delay-matched value stays within 2.571 fF to 3.077 fF over all of them,
while the capacitor that matches the driver's output slew moves from
2.704 fF to 6.705 fF. The driver's input slew moves the delay match more
than the load does, by up to 19.2% on one pin edge (sg13g2_nand2_1 B rise).

``tests/test_capacitance.py`` holds the one value to a second deck, written
by hand and measured by a crossing search of its own, in which the driver
sees four real pins and a capacitor of four matched pin capacitances. The
two delays must agree within 0.4%, and with rise and fall swapped they must
not.

4.2 Fan-out check and capacitance ranges
----------------------------------------

Every point of section 4.1 is a fan-out point: the driver's delay into the
four real pins is compared with its written tables, interpolated at the
sum of the four pins' written capacitance as OpenSTA does. The bound is the
arc bound, 5% or 2 ps. The one value of a pin edge that is neither ranged
nor fitted is set by the middle kit slew at the middle kit load alone, so
the other 13 points of each pin state are points that it never saw. A
range's ends and a fitted value are set from all 14 points and from the
chains (section 4.5), so for those pin edges the fan-out check and the
chains judge the runs that chose them. The timed paths of section 7, whose
designs and ngspice runs the fit never reads, are their unseen check.

A pin edge whose one value meets the bound at every point is written with
that value alone, unless the fit of section 4.5 moves it. A pin edge whose delay-matched value moves with the
driver's input slew or with the other inputs' state cannot. The effective
capacitance of a pin low in a stack grows as the driver's edge slows,
because the cell's output then swings while the pin is still moving and
its gate-drain overlap counts twice (sg13g2_nand2_1 B rise, 2.652 fF at
18.6 ps and 3.226 fF at 2.5074 ns). Such a pin edge is written with
``rise_capacitance_range`` or ``fall_capacitance_range`` as well, and
``rise_capacitance`` or ``fall_capacitance`` takes the range's upper end.
OpenSTA 3.1.0 applies the lower end in early analysis and the upper end in
late analysis. At each point the arc bound allows a window of one values.
The range is the narrowest that reaches every window at 0.9 of the bound:
its low end is the least of the windows' upper edges and its high end the
largest of their lower edges. Each end therefore holds the real case that
sets it at 4.5% of the delay (0.9 of the bound), which leaves half a point
for the Liberty's six digits and the second deck's tolerance. Where the
windows at 0.9 of the bound still meet, the one value is moved into them
and no range is written.

The range over every delay-matched value does not serve. It would put the
late delay 11.4% to 13.7% above ngspice at 18.6 ps on the six ranged pin
edges of the CI sample, and up to 16.5% on sg13g2_nor3_2 B fall, past any
class bound that the specification allows (twice the arc bound). The
narrowest range puts it at most 9.3% above (sg13g2_nor3_2 B fall) and the
early delay at most 7.5% below. ``vexarc fanout`` gives both figures per
ranged pin edge (``vexarc fanout config/full.toml`` at commit 7aa6e36).

For a ranged pin edge the check holds each analysis to the case it bounds.
At every point the real delay must lie between the early and the late
table delay, each widened by the arc bound. The low end must lie within the
arc bound of the real delay at the point where the early delay comes
closest to exceeding it, and the high end likewise where the late delay
comes closest to falling short. Elsewhere the late delay may lie above the
real one, and the early delay below it, by the range's spread. That spread
has one class bound for every ranged pin edge, 10%. It is the widest class
bound the specification allows, twice the arc bound, and its reason is the
capacitance that moves with a slew that the timer cannot see. The measured
spreads are given per pin edge in ``reports/capacitance.md``.

A pin edge that misses leaves its cell out of the written library, with the
miss listed on the console and in the header comment. ``vexarc fanout``
repeats the check on each written Liberty as read back by liberty-parser,
on the same decks, and CI fails when a written cell misses. It also fails
when a written range's upper end is not the pin edge's capacitance, and
when a range is written where the one value holds at every point.

Two figures at the same points carry no bound and are reported with their
sign: the driver's table slew at the late capacitance against its slew
into the real pins, and the first copy's table delay at that slew and its
own load against its delay from the pins in ngspice (the receiver stage
on its own). OpenSTA 3.1.0 applies one capacitance per pin edge and
analysis to the driver's delay and slew alike, and holds receiver
capacitance constant in every delay calculator. It reads
``receiver_capacitance1`` and ``receiver_capacitance2`` but none of its
delay calculators applies them: a library whose second capacitance is ten
times its first gives the same delay and slew under ``dmp_ceff_elmore``,
``dmp_ceff_two_pole``, ``lumped_cap``, ``arnoldi``, ``prima`` and
``ccs_ceff``. The capacitor that matches the driver's slew into real pins
is up to twice the one that matches its delay, and with 5 fF on each copy
no sample pin edge has one value that holds both (capacitance study), so
no value or range can bound both figures. Their effect on timing is gated
by the two chain checks at every level and in both analyses (sections 4.3
and 4.4). Results are given in section 10.

4.3 Regime chain
----------------

The regime chain times each pin after a real driver in both regimes of
section 3.1, at every kit slew and both edges, as a path. Each line starts
at the input edge. In the heavy line sg13g2_inv_1 carries the pin beside a
net capacitor of 64.8 fF or 300 fF. In the light line sg13g2_inv_1 drives
that net and a second sg13g2_inv_1, which carries the pin alone. The pin's
cell has 23.4 fF on its output and its other inputs at the member's state.
One deck (``vexarc/spice/templates/stages.sp``) holds the eight lines of one
pin state and slew. OpenSTA times the same lines on the written library
(``vexarc/sta/templates/regime.tcl``), each stage output a port with its
capacitor set by ``set_load``, and its early (min) and late (max) arrival at
every stage output must lie within 10% of ngspice, the whole-path bound.

``vexarc regime CONFIG`` runs the check on the configuration's ``chains``
pins, each at every sensitising state. CI runs sg13g2_inv_1 A,
sg13g2_nand2_1 B, sg13g2_nand4_1 D, sg13g2_nor2b_1 A and sg13g2_buf_8 A, one
pin of each sample cell (the stacked pins among them), at typ_1p20V_25C,
and the full configuration every written pin at every corner. A cell with a pin that misses
is left out of the library. The build reads the
``project:left_out:regime/CELL`` rows of ``signoff/pending``, each with its
measured error, and writes no such cell.

``tests/test_regime.py`` holds the bound just inside and just past in both
analyses and signs, the worst point in both orders, the line decks, stage
arrivals on made-up waveforms, missing arrivals and nodes, and OpenSTA on a
hand-written library (``tests/cases/regime_inverter.lib``, unequal rise and
fall pin capacitance) against arrivals worked by hand.

4.4 Fan-out chain
-----------------

The fan-out chain times each pin in a tree in which every net carries four
copies of the pin. sg13g2_inv_1, fed by the input edge, drives four copies
of the pin (level 1). The first copy of each level drives four copies at the
next level, to a depth of four levels. The other three copies of each level
carry the line's capacitor on their output, and at level 4 all four copies
carry it. The side inputs of every copy are at the member's state. The two
lines are listed below.

=====  ========================================================
Line   Capacitor on each copy off the main path and at level 4
=====  ========================================================
light  5 fF
heavy  64.8 fF (the middle kit load)
=====  ========================================================

Each line is run at every kit slew except the middle one (0.3294 ns), which
the pin capacitance match uses, with the source rising and falling. One deck
(``vexarc/spice/templates/fanout_chain.sp``) holds the four lines of one pin
state and slew. OpenSTA times the same trees on the written library
(``vexarc/sta/templates/fanout_chain.tcl``). Every copy is in its netlist,
with ``set_load`` on the port of each capacitor, so each net carries the pin
load that the deck has. OpenSTA 3.1.0 applies ``rise_capacitance_range`` and
``fall_capacitance_range`` where a pin has them, the upper end in late
analysis and the lower end in early, so the library is read as written.
The early (min) and late (max) arrival at the driver's output and at the
output of every level along the main path (the copy that drives the next
level, and one loaded copy at level 4) must each lie within 10% of ngspice.

A stage deck gives each stage the settle window of section 3 for its
capacitor plus 5 fF for every pin on its output net, so a net of four pins
is allowed 20 fF. The window was checked by a one-off run on one state of each
CI pin, with windows long enough to see every node settle (on the library
built at e09e9b6, a script not kept in the project). At 18.6 ps the
last node of a line came within 1% of its rail at most 2.38 ns after the
edge start (sg13g2_nand4_1 D, heavy line, source rising), where the window
is 6.04 ns. At 2507.4 ps it took at most 6.30 ns, where the window is
12.33 ns. The settle check of section 4 fails a deck whose node has not
settled.

``vexarc fanout-chain CONFIG`` runs the check on the same ``chains`` pins
as the regime chain, each at every sensitising state, so CI runs the five
sample pins of section 4.3.

A cell with a pin that misses is left out of the released library, as for
the regime chain, through a ``project:left_out:chain/CELL`` row on
``signoff/pending`` with the pin, line, level and measured error (section
4.5). The light line is the hard one. OpenSTA gives the pins of every level
the driver's table slew, which is faster than the real slew into them on
every pin edge (section 4.2): by up to 38.6% at typ_1p20V_25C, on
sg13g2_nor3_2 C rising at 18.6 ps with 5 fF on each copy, and by up to
41.5% over the five corners, on the same pin edge at typ_1p20V_m40C
(``vexarc fanout config/full.toml`` at 7a170ca, ``reports/capacitance.md``).
Each receiver stage follows that slew, so the arrival runs early by level 3
or 4. A receiver capacitance applied before and after the delay threshold,
as CCS ``receiver_capacitance1`` and ``receiver_capacitance2`` give it,
would close these misses in a timer that applies it.

``tests/test_fanout_chain.py`` holds the bound just inside and just past in
both analyses and signs, the worst point in both orders, a miss without its
row and a row without its miss, the deck netlist,
garbled and missing vectors, a missing OpenSTA report and OpenSTA on a
hand-written library (``tests/cases/fanout_chain_cells.lib``, unequal rise
and fall pin capacitance and a ``rise_capacitance_range`` on
sg13g2_nand2_1 B) against arrivals worked by hand. The flow's deck for
sg13g2_inv_1 A at 96.6 ps must also agree within 0.5% at every level with a
deck written by hand (``tests/cases/fanout_chain_inverter.sp``) and measured
by its own crossing search, and the other source edge and twice the
capacitor must not.

4.5 Capacitance fit
-------------------

The fan-out check of section 4.2 allows each pin edge a window of values,
and the chains of sections 4.3 and 4.4 can prefer another value inside it.
Before the library is written, every pin that the configuration's
``chains`` key names is therefore fitted to the chains. Its rise and fall
models move inside the fan-out check's windows to the least worst error
over the fan-out check, the regime chain and the fan-out chain together.
A pin that no chain runs keeps its fan-out model, so the CI sample fits
one pin of each cell and the full configuration every pin.

Each pin edge gets five candidates. The first is the fan-out model. A one
value then takes four values spaced across the overlap of its points'
windows at 0.9 of the arc bound. A range stays a range: its low end takes
four values from the lower window edge of the point that sets it up to the
model's low end, and its high end four values from the model's high end up
to the upper window edge of its own point. Every candidate is judged by
the fan-out check, a range's ends each alone beside the model's other end,
because each gate of a range reads one end. A value or end that fails is
replaced by the model's.

OpenSTA times each pin on a trial library at each of the 25 pairs of rise
and fall candidates, on both chains at every state and against the same
ngspice runs as the checks. Early arrivals read only the low ends and late
arrivals only the high ends, so a ranged edge may take its low end from one
candidate and its high end from another, while a one value serves both
analyses. The choice minimises the largest share of bound over the chains
(10%) and the fan-out check (the arc bound, and for a range its spread).
Shares within 0.01 of each other count as a tie, which keeps the earlier
candidate, so the fan-out model stands where nothing does clearly better.
Where even the best candidates leave a share above 1, the pin keeps its
fan-out model. Its cell is left out either way, and a value moved only to
shrink a miss would model the pin worse on every other net.

sg13g2_inv_1 A is fitted first with every other pin at its model, because
every regime chain passes through it. All other pins are then fitted at
once, since each pin's chains read no other fitted pin. The search is
limited by count: 25 trial libraries for each pass, and one more on the
chosen values, whose chain errors are reported. The fan-out check then
judges every fitted cell again on the chosen values, and a miss fails the
build. ``vexarc characterise`` writes the fit's table to
``build/reports/capacitance-fit-CORNER.md``.

A cell with a pin that still misses a chain is left out of the released
library through a ``project:left_out:chain/CELL`` row (fan-out chain) or a
``project:left_out:regime/CELL`` row (regime chain) on ``signoff/pending``,
with the pin, line, level and measured error. Each check fails on a miss
whose cell has no row, and on a row whose cell meets the bound at every pin
once every pin of it has run. A row of a cell with a pin that the
configuration does not run stands, with a note, so a cell that the full
configuration leaves out is left out of the CI sample too. The check
library of section 6 keeps every left-out cell, so its chains still run and
its row goes when its miss does.

``tests/test_fit.py`` holds the candidates against windows worked by hand
(a one value, a range, and a case with no room), the fan-out and chain
shares by hand, the choice in both orders, a ranged edge whose ends
come from different candidates, a one value that must serve both
analyses, the fan-out check outweighing the chains, a tie just inside and
just past 0.01 in both orders, a best share just inside and just past 1, a
candidate just inside and just past the fan-out bound, missing timings and
a truncated OpenSTA report.

5. Grid and refinement
======================

A cell starts from the kit's ``TIMING_DELAY_7x7ds1`` grid (18.6 ps to
2.5074 ns by 1 fF to 300 fF), or from ``config/grids/CELL.toml`` when that
file is present. A stored grid must keep all kit points. Each class member
is simulated at each grid point.

The centre pass simulates the centre of each grid cell and compares it with
bilinear interpolation of the four corners, which is what OpenSTA does. The
threshold is half the arc bound, max(2.5% of the simulated value, 1 ps).

For each failing centre the four edge midpoints of its grid cell are
simulated too, for every member of the failing timing group. The error of
linear interpolation at the two midpoints along the slew axis, and at the two
along the load axis, tells which axis the centre's error lies along. An axis
is split when one of its edge errors passes the threshold, or when its edge
error is the larger of the two. When that axis is already full, the split
falls back to the other axis. An estimate from the grid values alone does not
serve, because a quadratic through three grid points that span a kink blames
the wrong axis. In the six-cell run at commit d05de035ca93 it put three slew
points between 1.263 and 2.507 ns in sg13g2_nand4_1, sg13g2_inv_1 and
sg13g2_nand2_1, where removing any one of them cost only 0.2 of the
threshold, and the slew axes of sg13g2_xnor2_1 and sg13g2_nor3_2 were full
before their last misses could be split.

A failing interval wants ceil(sqrt(2 error/threshold)) geometric parts.
Interpolation error falls with the square of the spacing, and the factor of
2 aims each split at half the threshold, because near a kink (an input slew
close to the output slew) the error falls more slowly. Every failing interval
on an axis first gets one point, worst first, and the further parts are then
handed out in turns, worst first, until the axis holds 13 points. Refinement
stops after 3 passes or at 13 points on both axes, and a centre pass follows
each refinement.

A table that is still past the threshold after the last centre pass is not
written. Its cell is left out of the library, and the miss is listed with
its error on the console and in the library's header comment.
``--write-grids`` stores each refined grid in ``config/grids``.

The default timing group of an arc holds the slowest member at each point,
taken separately for each of the four tables.

6. Liberty
==========

Two libraries are written per corner. The check library,
``build/checked/CORNER/vexarc_CORNER.lib``, holds every cell that passed its
nominal tables and its fan-out check, with its sigma tables and depth
derates. signoff, the kit arc coverage and every gate of the project judge
it. The released library, ``build/lib/CORNER/vexarc_CORNER.lib``, is the
check library less the cells that ``signoff/pending`` leaves out by a
``project:left_out:regime`` or ``project:left_out:chain`` row. Its cell
groups are copied unchanged, and the build fails unless every released
cell group, and every library attribute and group other than the
templates and ``ocv_derate`` groups of the cells left out, equals the
check library's (``vexarc/liberty/release.py``). A verdict on the check
library therefore holds for every cell that is released. The header comment
of each names the command, the configuration, the commit and the start
time, and the check library's says that it is not released. The values below are written
in the library header, taken from the kit header unless the corner is named
as the source.

============================================  ==============================  ========================
Attribute                                     Value at typ_1p20V_25C          Source
============================================  ==============================  ========================
``time_unit``, ``capacitive_load_unit``       1ns, (1, pf)                    kit
``voltage_unit``, ``current_unit``            1V, 1uA                         kit
``leakage_power_unit``                        1pW                             kit
``pulling_resistance_unit``                   1kohm                           kit
``input_threshold_pct_rise``, ``_fall``       50, 50                          kit
``output_threshold_pct_rise``, ``_fall``      50, 50                          kit
``slew_lower_threshold_pct_rise``, ``_fall``  20, 20                          kit
``slew_upper_threshold_pct_rise``, ``_fall``  80, 80                          kit
``slew_derate_from_library``                  1                               kit
``nom_process``                               1                               kit
``nom_temperature``, ``nom_voltage``          25, 1.2                         corner
``operating_conditions``                      typ_1p20V_25C (1, 25 C, 1.2 V)  corner, process from kit
``default_max_transition``                    2.5074                          kit
``default_max_capacitance``                   0.3                             kit
============================================  ==============================  ========================

The library also holds ``delay_model : table_lookup``, a
``default_operating_conditions`` that names the corner, ``voltage_map (VDD,
1.2)`` and ``voltage_map (VSS, 0)``. Each cell has ``pg_pin`` groups for VDD
(primary_power) and VSS (primary_ground), and each signal pin names them as ``related_power_pin``
and ``related_ground_pin``. The area is the width times the height of the
cell's LEF ``SIZE``. An input pin carries ``rise_capacitance``,
``fall_capacitance`` and ``capacitance`` as their mean, and
``rise_capacitance_range`` or ``fall_capacitance_range`` on a pin edge that
one value cannot serve (section 4.2). An output pin
carries its function and a ``max_capacitance`` equal to the largest load of
the grid.

Each cell has one ``lu_table_template`` (``delay_CELL``) on
``input_net_transition`` by ``total_output_net_capacitance``, holding its
refined grid. Each arc is written as a ``combinational`` timing group with
``related_pin``, ``timing_sense``, ``cell_rise``, ``rise_transition``,
``cell_fall`` and ``fall_transition``, and a class group also carries its
``when`` (section 2).

7. Mapping and timed paths
==========================

Every check library maps and times the project's designs, and the slowest
true paths of each design are simulated in ngspice on the kit's transistor
netlists. ABC needs an inverter, a buffer and a two-input gate to cover its
AND nodes with: a two-input cell whose function is true, or false, on one of
its four assignments (AND, NAND, OR, NOR and their forms with an inverted
input). With inverters, buffers and sg13g2_mux2_1 alone yosys-abc stops on
an assertion in its ``&nf`` mapper. The released library is checked for the
three. One that lacks any must stand on ``signoff/pending`` as
``project:mapping:CONFIG/CORNER``, and a row whose library holds all three
fails. A check library that lacks one, because the cells it needs are left
out on listed misses, must stand there as
``project:mapping:CONFIG/CORNER/checked``; no design is then mapped and no
path timed at that corner, which the console and the report say, and a row
whose check library holds all three fails. This is the case of the sample's
check library at fast_1p32V_m40C (section 10.4).
``vexarc paths CONFIG`` does this at each corner of a configuration and
writes ``build/reports/timed-paths.md``, or ``--out PATH``. ``--design FILE
--top NAME``, repeatable, names the designs, and ``--pair FROM TO`` names a
path of a single design. The designs are listed below.

====================  ======  =================================  ============  =============================================================================
File                  Top     Ports                              Named path    Form
====================  ======  =================================  ============  =============================================================================
tests/cases/adder2.v  adder2  a0, a1, b0, b1, cin; s0, s1, cout  cin to cout   two-bit adder of the statistical delay modelling paper (section 4, Example 2)
tests/cases/mult4.v   mult4   a[3:0], b[3:0]; p[7:0]             a[0] to p[7]  4-by-4 array multiplier of full- and half-adder modules
====================  ======  =================================  ============  =============================================================================

The adder is the default. The multiplier has bused ports, and flattening
its adder modules leaves escaped wire names such as ``\u_r1_b0.sum``, so it
exercises what a user's design holds.

Yosys maps a design with ``vexarc/sta/templates/map.ys``, which runs
``synth -flatten -noabc`` and then ``abc -liberty`` on the written library.
A library without a single-input buffer and inverter is refused before Yosys
runs, because ABC needs both, and so is a design that defines no module of
the top's name. The ABC script leaves out ``scorr``, which prints a warning
on a combinational network. The mapped netlist is read back with its
vectors, bit-selects, part-selects, concatenations and escaped names. Bits
are named as the design names them (``p[7]``), and nets joined by
assignments take one name, a port's where the group holds one. A netlist
with no output port, no cell, an unparsed statement or assignments of
unequal widths fails with its own error.

OpenSTA (``vexarc/sta/templates/time.tcl``) reads the library and the mapped
netlist, reports the paths, writes SDF, reads it back and reports the same
paths again. Every path listed before the read-back must come back with the
same arrival at every point, within 10 fs since the SDF is written to 1 fs.
Paths are matched by their start, end, edges and the pins they pass, not by
their place in the list, because paths of equal arrival come back in another
order. Two exceptions hold. A report cut at its count may cut differently
at its fastest arrival, and either side may move by 10 fs, so paths within
20 fs of it are not matched. SDF
holds one IOPATH delay per output edge and condition, so for a pin on which
the cell's function is not unate (sg13g2_mux2_1 S) both input edges come
back with the larger delay, and paths through such a pin are not compared.
Every conditional timing group is written with an ``sdf_cond`` beside its
``when``, so that its COND entry in the SDF stays apart from the default
group's. Any output line of Yosys, ABC or OpenSTA that begins with a warning
or an error fails the design, and so does a non-zero exit. Yosys runs
quietly, which keeps ABC's messages off its console, so its full log is
read as well. The settings are listed below.

==============  ====================================================================
Setting         Value
==============  ====================================================================
input slew      middle kit slew (0.3294 ns) on every input
output load     middle kit load (64.8 fF) on every output
reports         the named path and any input to any output, each ending rising and falling
listed paths    10000 per report, slowest first; the search fails past them
assignments     2 static, then 1 dynamic, per path
decks           12 per report; the search fails past them
side inputs     20 at most per path, varied in every assignment
bound           10% of the ngspice arrival at every cell output of the path
==============  ====================================================================

For each report the slowest listed path that some input assignment
sensitises is simulated. The mapped netlist is evaluated with the library's
functions for the launch input at both levels, under every assignment of
the other inputs at once, each net a bit vector with one bit per assignment.
A design of more than 21 inputs varies for each path only those that reach
the path's cells and holds the rest low, and a path reached by more than 20
besides its launch input stops the search with its own error.
An assignment that moves every path net with the path's edge and holds every
other input of every path cell still sensitises the path statically, and
the first two in counting order of the sorted input names are tried in that
order. Then comes the first assignment that moves every path net without
holding the side inputs, as on a path through both halves of a NAND2 XOR,
which the report marks dynamic. A listed path that no assignment moves is
false, and the report counts it and names the first five. On the
multiplier most listed paths are false (section 10.5), which sets the
listed count.

The deck (``vexarc/spice/templates/path.sp``) holds every cell of the mapped
netlist, so every net carries its real pins. SPICE folds case and reads
brackets as syntax, so each net becomes a node of lower-case letters,
digits and underscores, and two nets that would share one are refused. The
launch input is the input edge at the OpenSTA slew, the side inputs are held
at their rails and every output carries the OpenSTA load. The window runs
from the edge start to twice OpenSTA's arrival plus the settle time of the
output load, and every node on the path must start and settle at its rails
inside it.

Zero-delay sensitisation cannot see a glitch. Where the side input of a
stage is held statically but reaches it through reconvergent logic of
unequal delay, it can pulse, and the path nodes after it cross their
threshold three times. The first crossing belongs to no timed path. Where
the output load is heavy, the pulse can instead hold the next node back, so
that it crosses once but late (tests/cases/path_hazard.v at the middle kit
slew and load reads 647 ps in ngspice against 420 ps in OpenSTA). Every path
node must therefore cross its threshold exactly once inside the window, and
under a static assignment every other input of a path cell must stay within
10% of the supply of where it starts. A path node must also not cross
before its predecessor on the path has begun its own edge (its arrival
less its transition), because the edge then reached it by another path. At
typ_1p20V_125C a dynamic assignment of the multiplier's worst falling path
let p[6] fall at 694.82 ps against OpenSTA's 2020.42 ps along the listed 26
stages. A deck that breaks any of these rules is a
hazard, gives no arrivals and is neither a pass nor a miss. Its assignment is refused and the next one is
tried, and a path with none left is named in the report with its hazards,
and the next listed path is taken. The arrival at each cell output of the
path is taken from the launch input's 50% point. The error is OpenSTA minus
ngspice, over ngspice, so a positive error is pessimistic, and every cell
output must agree within 10%.

A cell whose model misses this gate at one corner stands on
``signoff/pending`` as ``project:left_out:paths/CELL/CORNER`` with its
error. The released library of that corner leaves it out, and the designs
are mapped there without it (ABC's ``-dont_use``), which the console and the
report say. A row must name its corner, and a cell that the configuration
holds must be in that corner's check library. The rows of cells that a
configuration does not hold are another configuration's. sg13g2_xnor2_1 stands so at slow_1p08V_125C and
typ_1p20V_m40C, where it passes its fan-out check: each of its timing groups
holds the slowest state of its other input, and the adder's worst paths
through it were 12.7% to 14.2% pessimistic at a cell output (section 10.5).

``tests/test_paths.py`` simulates a three-gate path with this deck and with a
deck written by hand cell by cell (``tests/cases/path_three_gate.sp``),
measured by a crossing search of its own. The two arrivals must agree within
0.5%, and the arrival of the opposite launch edge must not. It also runs
``tests/cases/path_hazard.v``, a netlist whose statically held side input
pulses while the launch input rises, through OpenSTA and ngspice. The first
static assignment must be refused, at 96.6 ps and 5 fF with the path's
output crossing three times and at the middle kit slew and load with the
side input leaving its rail, and the second taken. With the side input held
by a constant the path must be passed over.

8. POCV sigma
=============

The POCV tables of a timing group come from Monte Carlo runs of its slowest
member under the kit's mismatch section of the corner's process
(``mos_tt_mismatch`` at typ_1p20V_25C). That section draws the threshold
shift (delvto), the mobility factor (factuo), the width and the length of
every device, each per device with the kit's sigmas. The global statistical
section is not used, because the corners cover die-to-die variation. The
Liberty header comment states this choice. The configuration's ``pocv`` key
names the timing groups (``"CELL/PIN"`` or ``"*"``), and the settings are
listed below.

==================  ==========================================================================
Setting             Value
==================  ==========================================================================
samples             200 per member and seed
seeds               ``.option seed`` = base seed + sample number (0 to 199)
base seed           1000 for the written tables, 5000 for the check
sigma grid          kit slews 1, 3, 4, 5, 6, 7 by kit loads 1, 2, 3, 5, 7 (18.6 ps to 2.507 ns, 1 fF to 300 fF)
member              per output edge, the member whose delay summed over the sigma grid is largest
written tables      ``ocv_sigma_cell_rise`` and ``ocv_sigma_cell_fall`` on template ``sigma_6x5``,
                    sigma_type early and late
==================  ==========================================================================

The grid was first the kit's slews and loads 1, 3, 5 and 7. On that grid the
reseed check of sg13g2_nand4_1 D-Y failed between points, where a written
value is interpolated, while the two seeds agreed within 1.4% at every grid
point. ``scripts/sigma_grid_study.py`` then ran four members on the whole
7x7 kit grid and the centres of its cells, and ``reports/sigma-grid-study.md``
gives the worst interpolation error of candidate grids against the reseed
bound. For delay sigma the grid above keeps every studied member within 0.77
of the bound (sg13g2_nand4_1 D-Y cell_rise), where the 4x4 grid reached 1.04
(sg13g2_nand4_1) and 1.00 (sg13g2_a221oi_1 A1 cell_fall). Transition sigma
bends sharply where a slow input ramp sets the output slew, and even the
7x7 kit grid misses by 1.57 times the bound on sg13g2_nand4_1 D-Y
rise_transition at 1885 ps and 144 fF, so transition sigma is not written.
It stands on ``signoff/pending`` with that error, and OpenSTA applies no
slew variation.

8.1 Monte Carlo deck
--------------------

One sample is one deck (``vexarc/spice/templates/montecarlo.sp``), and one
cell copy in it takes every edge at every load, so that one draw of mismatch
serves the whole table. A control section runs one transient for each load
and slew, setting the load capacitor and the input waveform with ``alter``,
and each transient holds a rising and then a falling input edge in windows
of their own. Each transient keeps the maximum step that the nominal deck
gives that slew and load (section 3), which a single transient over all
slews could not do, and each plot is destroyed once it is written, because
ngspice slows with every plot that it holds. On sg13g2_nand4_1 D-Y at
typ_1p20V_25C one deck of the 4x4 grid took 4.6 core-seconds with one
transient per load and 2.1 with one per load and slew and each plot
destroyed, in one-off runs of one deck pinned to one core during
development. The deck then writes the drawn delvto, factuo, w and l of
every device, read from the instance parameters of the kit's PSP devices
(for example ``@n.xdut.xn3.nsg13_lv_nmos[delvto]``), into the same raw file
as a last plot.

A deck that names no ``_mismatch`` model section fails the stage before it
runs, because every sample of it would be the same.

8.2 Estimator
-------------

Each drawn parameter is standardised by the kit's mismatch sigma: delvto
and factuo by their coefficient over the square root of the device area
(m·l·w in square micrometres), and w and l by their own coefficients. The
coefficients and the form of each ``agauss`` expression are read from the
kit's files, and any other expression stops the stage. Over the 200 samples
each standardised parameter must have a mean and a spread within six
standard errors of 0 and 1, which a sigma read wrong by a factor of 2 fails.

At each point the delay is regressed on the standardised draws by least
squares. Sigma squared is the variance that the fit explains
under unit-variance draws plus the residual variance, with the residual
share that the squared coefficients carry (the residual variance times the
trace of the inverse normal matrix) taken off. Because the draws' own sample
spread does not enter, two seeds give nearly the same sigma where the
plain sample standard deviation, with its relative standard error of 5% at
200 samples, would differ by about 7%. A point with no spread across its
samples fails the stage, and so does a regression with fewer than eleven
samples beyond its terms. No smoothing across the table is applied, and
early and late sigma are written equal.

8.3 Gates
---------

``vexarc pocv CONFIG`` runs the gates of each written library. The reseed
check runs the member again under the check seed at the 30 grid points and
at the 20 centres between them. The two sigmas must agree within 15% of the
written value or 1 ps, whichever is larger. The written value is read back
from the Liberty, and at a centre it is the bilinear interpolation of the
written table, as OpenSTA would look it up.

Because that check shares the estimator, a second gate is independent of
it. At 2507 ps and 300 fF OpenSTA reads the written Liberty and times the arc
as a one-cell path in pocv normal mode (``vexarc/sta/templates/pocv.tcl``),
with the member's side inputs tied to their levels. The delay sigma that it
applies, the arrival minus the nominal arrival over the quantile of 3, must
lie within 15% of the plain sample standard deviation of the check run's raw
delays at that point, per output edge and for both the early (minimum) and
late (maximum) path. With the side inputs tied, OpenSTA applies the timing
group that they select (on sg13g2_mux2_1 S a ``when`` group rather than the
default one), and that group's table at the edge is that of the same member.

``tests/test_pocv.py`` holds the estimator on synthetic samples with known
sensitivities and residual, and each gate just inside and just past its
bounds in both orders. ``tests/test_sta_pocv.py`` compares the sigma that
OpenSTA applies on a hand-written library with a bilinear interpolation
done by hand, off the grid in both axes and in the last interval, where a
factor of 2, a rise and fall swap or an early and late swap would show.

9. AOCV depth derates
=====================

Each cell named by the configuration's ``aocv`` key (``"CELL"`` or ``"*"``)
gets one chain of eight copies. Stage k drives the switching pin of stage
k + 1 through the cell's slowest member, the one with the largest rise plus
fall delay at the chain's operating point, and its side inputs are tied to
that member's levels. Every stage output carries 23.4 fF (kit load 2) on top
of the next stage's pin, and the chain input is the input edge at the kit's
second slew (96.6 ps). One Monte Carlo sample is one deck
(``vexarc/spice/templates/chain.sp``) in which the chain input rises and
then falls, each edge in a window of its own, and the 50% arrival at every
stage output gives the path delays of depths 1 to 8 for both input edges.
The settings are listed below.

==================  ==========================================================================
Setting             Value
==================  ==========================================================================
samples             200 per cell and seed, one deck each, ``.option seed`` = base seed + sample number
base seed           1000 for the written table, 5000 for the check, 2000, 3000 and 4000 for the spread
models              ``mos_tt_mismatch`` for the samples, ``mos_tt`` for the nominal chain
window              per edge: the input edge, 1.5 times the last stage's arrival and 3 input edges
                    at its output slew, from the cell's nominal tables, rounded up to 10 ps
maximum step        5% of the fastest stage output slew over 0.6 from the nominal tables, within 2 to 10 ps
written table       depths 1 to 8 per output edge and sense, in the AOCV file and as Liberty
                    ``ocv_derate`` groups on template ``aocv_depth_8``
==================  ==========================================================================

The window and the step come from the cell's nominal tables, so that the
nominal chain and every sample share one deck text but for the seed. The
falling input edge starts while the internal stack nodes still settle from
the rising one: on sg13g2_nand4_1 D-Y the fall-launched arrival at depth 8
moved by 8.4 ps (0.4%) between a 13.8 ns and a 3.7 ns window, with every
arrival of the rising edge unchanged. The nominal chain and the samples
therefore share one window. The step was set from a development run of the
same chain with a 3.7 ns window, nominal and seed 1000, each deck pinned to
one core, against a 0.5 ps step: at 10 ps no arrival moved by more than
0.7 ps (0.03%) and the sample's shift from nominal by no more than
0.04 ps, at 1.6 core-seconds a deck against 19.4. ``scripts/chain_step_study.py`` repeats this on every chain of a
configuration, and ``reports/chain-step-study.md`` gives the result.

9.1 Derates and fit
-------------------

For each depth d and input edge the late derate is the mean plus 3 sigma of
the path delay over the nominal chain's, and the early derate the mean less
3 sigma over it, where sigma is the plain sample standard deviation. An STA
tool derates each cell arc of a path by the table of the arc's own output
edge at the path's depth, so a path of an inverting chain mixes the rise and
the fall table. The fit follows that use. With D_e(d) = m_e ± k_e·sqrt((1 +
(d - 1)·rho)/d) for output edge e, the derated path is the sum over its
stages of D_e(d) times the stage's nominal delay, and m_e, k_e and rho are
fitted by least squares on the 32 values (eight depths, two input edges, two
senses), each residual divided by the path sigma at its depth, to which the
standard error of mean ± 3 sigma is proportional. The stages of a path share
one rho, because an inverting chain holds its rise and fall stages in nearly
fixed shares at every depth and only depth 1 tells the edges apart. Fitted
with a rho of its own per edge, the full configuration's sg13g2_inv_1 had a
rho of 0.955 for rise and -0.114 for fall, so its rise derate barely fell
with depth. With residuals taken relative to the nominal path delay, the
deep paths outweighed the shallow ones, and the fit missed the Monte Carlo
it was fitted on by 1.20 times the variation-part bound on sg13g2_a221oi_1
and 1.17 times on sg13g2_mux2_1, where the weighting by path sigma gives
0.84 and 0.87 (written seed of the full configuration, before OpenSTA). The report prints, per depth, the path sigma beside the sum and
the root-sum-square of the stage sigmas, each stage's sigma being that of
its own delay.

The table is written for depths 1 to 8. A path deeper than 8 takes the
depth-8 value, and ``derate_at`` in ``vexarc/characterise/depth.py`` reports
the hold. A depth below 1 is an error.

9.2 AOCV file
-------------

The AOCV file ``build/lib/CORNER/vexarc_CORNER.aocv`` holds one entry per
cell, output edge and sense, each with the lines ``version: 1.0``,
``object_type: lib_cell``, ``rf_type``, ``delay_type: cell``,
``derate_type``, ``path_type: clock data``, ``object_spec:
LIBRARY/CELL``, ``depth: 1 2 3 4 5 6 7 8``, an empty ``distance:`` and
``table:`` with eight values to six decimals. Leading ``#`` lines name the
run and the source. ``rf_type`` is the edge at the cell arc's output. The
Liberty holds the same values as library-level ``ocv_derate`` groups with
``path_type : clock_and_data``, one per cell, which the cell names as its
``ocv_derate_group``. OpenSTA 3.1.0 reads these groups without a warning but
applies none of them.

9.3 Playback and gates
----------------------

``vexarc aocv CONFIG`` runs the gates of each written library. The AOCV
file and the Liberty ``ocv_derate`` groups are read back, and every value of
the Liberty must equal the file's entry for the same cell, edge, sense and
depth. OpenSTA then times each chain (``vexarc/sta/templates/aocv.tcl``),
its stage outputs being output ports that carry the 23.4 fF, once without
derates and once per depth with ``set_timing_derate -cell_delay`` set to
that depth's four table values read from the AOCV file. OpenSTA keys a cell
delay derate by the edge at the arc's input (its ``Search::timingDerate``
takes the arc's from-edge for cell delays), so on an inverting cell the
fall table is set as the ``-rise`` derate. The gates below are applied at
every depth, input edge and sense.

==========================  =======================================================================  ================
Gate                        Compared with                                                            Bound
==========================  =======================================================================  ================
nominal chain               OpenSTA arrival without derates against the nominal chain in ngspice     10%
whole path                  derated OpenSTA arrival against mean ± 3 sigma of the check seed          10%
variation part              derated minus nominal OpenSTA arrival against mean ± 3 sigma minus the    15% or 1 ps
                            nominal chain, written seed
check-seed variation part   the same against the check seed                                           25% or 1 ps
==========================  =======================================================================  ================

The nominal-chain gate holds the nominal tables to a path of cells that
drive cells, which the tables alone never see. Ramp-made tables were 1.6% to
10.3% fast at depth 8 on the six chain cells of the full configuration
(design review, later finding 13).

The whole-path gate alone cannot tell a good table from none, because the
whole late derate is a few percent. The variation-part gate fails a missing
table, a factor of 2, a derate that grows with depth and a table that sums
stage sigmas, but it compares the table with the run it was fitted on. The
check-seed gate catches a sigma that the fitted run or its statistics got
wrong: a halved sigma moves the variation part by about half. Its bound
rests on the seed-to-seed spread of the variation part measured on the
sg13g2_nand4_1 chain (section 10.7).

A cell whose derates miss a gate is left out of the written library. The
AOCV stage reads the ``project:left_out:aocv/CELL`` rows of
``signoff/pending``, each with its measured error, and runs no chain for
such a cell.

``tests/test_aocv.py`` holds the fit on synthetic depth data with known m,
k and rho, the depth lookup at 0 and past 8, the AOCV writer and reader on
a table whose edges, senses and depths all differ, each gate just inside
and just past its bounds in both orders, a missing depth, and the OpenSTA
playback on a hand-written library (``tests/cases/aocv_inverter.lib``)
against arrivals worked by hand, where an edge swap would show.
``tests/test_chain.py`` holds the chain deck and the stage arrivals on
made-up waveforms.

9.4 Four-NAND2 experiment
-------------------------

``vexarc experiment four-nand2`` repeats the experiment of the statistical
delay modelling paper (section 3, Fig. 2) on sg13g2_nand2_1. Four copies are
chained through one pin with the other pin at VDD. Each stage is loaded by
the next, and the last by one more copy, whose output is left open. Pin A
drives the NMOS device nearest the output, as the paper did (section 4,
Example 1), and pin B, nearest ground, is run as well. The chain deck is the
AOCV chain deck with no added load. The settings are listed below.

==================  ==========================================================================
Setting             Value
==================  ==========================================================================
configuration       ``config/experiment.toml``: sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_buf_8
                    at typ_1p20V_25C, with sigma tables on both pins of sg13g2_nand2_1
samples             100 per pin (the paper's count), seeds 8000 to 8099, ``mos_tt_mismatch``
chain input         the input edge at the kit's second slew (96.6 ps), rising then falling
window and step     the AOCV chain's rule, from OpenSTA's nominal arrivals and slews
==================  ==========================================================================

The seeds lie apart from the library's own, so that no stage repeats a
draw that made its sigma table. OpenSTA times the chain on the written
library in scalar mode, once without derates and once per depth with the
AOCV table of sg13g2_nand2_1, and in pocv normal mode. Three path sigmas are
predicted at every stage. The sum adds the library sigma of every stage.
The root-sum-square is OpenSTA's path sigma in normal mode, and each
stage's own library sigma is the root of the difference of the path
variances at its output and its input. The AOCV prediction is the late
minus the early derated arrival over six. The AOCV table is the one that
the AOCV stage fits for the cell from its own chain and seed, because the
written libraries leave it out (``signoff/pending``). Nothing is gated on
the result.

In the run of ``reports/four-nand2.md`` (commit 26c1f91, on the library of
commit 673a2dc) OpenSTA's nominal arrival at stage 4 is 3.5% to 6.5% short
of ngspice, against about 4% for the paper's simplified formulas. OpenSTA's
pocv path sigma lies within -19.4% to -1.5% of the Monte Carlo and the AOCV
table within -19.3% to +8.1%, while the sum of stage sigmas overstates it by
54.5% to 90.5%. The Monte Carlo's own path sigma lies 4% to 14% of the way
from the root-sum-square of its stage sigmas to their sum, because the
kit's mismatch section shares no variation between gates. A plain sigma
from 100 samples has a relative standard error of about 7%.

``tests/test_experiment.py`` compares the sum, the root-sum-square, the
stage sigma and the AOCV prediction at two stages with a hand calculation
on ``tests/cases/experiment_chain.lib``, where a factor of 2, a swapped
edge or a swapped sense would show, and checks the report generator on a
made-up result set with a stage or a sigma missing.

10. Results
===========

10.1 Full configuration
-----------------------

The table below is from ``vexarc run config/full.toml --kit-grid
--write-grids --no-sigma`` at commit 1bdfdac46b0d on 2026-12-22, outside CI,
on six workers, the first run on the input edge of section 3.1. It started
from the kit grid, refined it to the grids now in ``config/grids``, and took
24.5 minutes of nominal tables and 10,655 core-seconds in all (6537 ngspice
processes, 2241 of the core-seconds for the written seed's chain Monte
Carlo). Every member of the eight cells toggled, and every centre met half
the arc bound after at most two refinement passes. The POCV Monte Carlo of
the full configuration was not run on the new edge (section 10.6).

================  =====  ======  =================  ============
Cell              Grid   Passes  ngspice processes  Core-seconds
================  =====  ======  =================  ============
sg13g2_nand4_1    11x10  2       533                787
sg13g2_a221oi_1   12x10  2       2757               4831
sg13g2_mux2_1     8x9    2       522                1028
sg13g2_xnor2_1    10x11  2       494                825
sg13g2_nor3_2     13x10  2       454                499
sg13g2_buf_8      8x7    1       60                 39
sg13g2_inv_1      13x12  2       174                104
sg13g2_nand2_1    13x11  2       329                279
================  =====  ======  =================  ============

The run was repeated from its cache at commit 7aa6e36 (``vexarc run
config/full.toml --kit-grid --no-sigma``), with the fan-out check at every
kit slew and both loads and the capacitance ranges of section 4.2. Its new
decks had been run once before on the same tree: 588 pin capacitance and
fan-out decks (2203 core-seconds, 6.2 minutes on six workers), the chain
Monte Carlo of sg13g2_nor3_2 (421 core-seconds), 102 fan-out chain decks
(2155 core-seconds) and 119 regime chain decks (549 core-seconds).

sg13g2_nor3_2 is back in the library. Its pins A and B falling and C rising
are written with ranges, whose late spread is at most 9.3%. sg13g2_xnor2_1
stays out: its pin B rising needs a range whose late delay is 11.0% above
ngspice at 18.6 ps, past the class bound (section 10.4). The regime chain
row of sg13g2_a221oi_1 still leaves that cell out. Each of its timing
groups holds the slowest state of its class, and the fastest state of C1
(A1, A2, B1 and B2 low) was timed 24.0% slow in both analyses (``vexarc
regime config/full.toml`` at commit e09e9b6). Every other written pin and
state met the regime chain at 7aa6e36. The depth derates of sg13g2_nor3_2
miss the variation-part gate (-2.97 ps against 2.50 ps at depth 3) and are
left out, as those of sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_mux2_1 are.
The fan-out chain and the capacitance fit of section 4.5 leave every
cell of the configuration out of the released library (section 10.8).

signoff 1.6c judged the library of 7aa6e36 as listed below (``signoff run
signoff/vexarc.toml`` with ``[models] waveform`` set to the edge).

==========  =========================================================================
Check       Result
==========  =========================================================================
arcs        128 of 128 items passed; the capacitance items are printed and not compared (``[models] differs``)
reference   median error against the kit tables 3.74% (bound 25%, plain netlists) over 6752 entries, sg13g2_buf_8 furthest at 9.9%
logic       6 of 6 items passed
liberty     22 of 28 items passed, the failures being sg13g2_a221oi_1 and sg13g2_xnor2_1, left out, and the four corners not built yet, all on ``signoff/pending``
verdict     SIGNOFF OPEN
==========  =========================================================================

The median moved from 3.26% on the six-cell build of commit cf7d2ae, which
held sg13g2_a221oi_1 and not sg13g2_nor3_2, to 3.74%, because the cell set
changed. Pin capacitance does not enter signoff's reference figure.
``reports/kit-error.md`` holds the histograms, the median per arc and the
before-and-after table, and ``reports/kit-error.png`` plots them.

The full configuration, with sg13g2_nor2b_1, was then built at all five
flight-profile corners. The nominal tables of the eight earlier cells at the
four new corners come from ``vexarc characterise config/full.toml`` at
commit 950fe5a (six workers, with ``--no-sigma --no-derates --no-fit``),
and sg13g2_nor2b_1 at those corners from the same command at 73a5c4b. The
typical library, with the capacitance fit and sg13g2_nor2b_1, was written by
``vexarc characterise config/full.toml --no-sigma --no-derates`` at 73a5c4b.
The libraries of the four new corners were written again from the cache at
7a170ca, which ``reports/full`` and the reports below name, and ``signoff
run signoff/vexarc.toml``, ``vexarc fanout``, ``vexarc paths`` with both
designs and ``vexarc report`` ran on them. The table below gives each
corner's figures. The core-seconds are those of the nominal tables and the
pin capacitance and fan-out decks of the eight earlier cells and of
sg13g2_nor2b_1, except sg13g2_nor2b_1 at slow_1p08V_125C, whose decks ran in
a run that was stopped during its fit and printed no count.

================  ===============  ===========  ==========  ===================  ============
Corner            Check library    signoff      Kit median  Worst path cell      Core-seconds
================  ===============  ===========  ==========  ===================  ============
typ_1p20V_25C     8 of 9 cells     184 of 184   3.394%      +6.0% (adder)        earlier runs
slow_1p08V_125C   9 of 9 cells     232 of 232   2.217%      -7.1% (multiplier)   5943
fast_1p32V_m40C   4 of 9 cells     72 of 72     2.408%      +7.5% (adder)        5821
typ_1p20V_m40C    9 of 9 cells     232 of 232   none        +5.9% (adder)        5855
typ_1p20V_125C    5 of 9 cells     104 of 104   none        +6.3% (adder)        5074
================  ===============  ===========  ==========  ===================  ============

The signoff column gives its arcs items passed of total, and the worst path
cell the largest error at any cell output of the checked paths. signoff's
verdict was SIGNOFF OPEN, every failure being a cell left out on a listed
miss: sg13g2_xnor2_1 at typ_1p20V_25C, sg13g2_nand2_1, sg13g2_nand4_1,
sg13g2_a221oi_1, sg13g2_xnor2_1 and sg13g2_nor3_2 at fast_1p32V_m40C, and
sg13g2_a221oi_1, sg13g2_xnor2_1, sg13g2_nor3_2 and sg13g2_nand2_1 at
typ_1p20V_125C, each on its fan-out check (section 10.4). The designs are
mapped without sg13g2_xnor2_1 at slow_1p08V_125C and typ_1p20V_m40C
(section 7). The two typical flight corners have no kit library, so no kit
median is given there, and the kit error report says so. The POCV sigma and
AOCV derates at slow_1p08V_125C and fast_1p32V_m40C, and the chains at the
four new corners, are not built yet (section 11).

10.2 CI sample
--------------

The table below is from ``vexarc run config/sample.toml`` inside ``.ci/run``
on a clean clone of main at commit 239194fb3fa7, on 2026-12-21, pinned to
two cores (``taskset -c 0,1``) with an empty HOME and an empty build folder,
while a run of the full configuration used six of the other cores. The
sample build took 13.0 minutes (331 ngspice processes, 1508
core-seconds), the fan-out check and the timed paths 0.1 minutes each,
signoff 5.1 minutes (300 seconds of them for the three faults) and the
whole CI run 18.9 minutes.

===============  =====  ==================  =================  ============
Cell             Grid   Refinement passes   ngspice processes  Core-seconds
===============  =====  ==================  =================  ============
sg13g2_inv_1     13x12  0                   28                 56
sg13g2_nand2_1   13x11  0                   52                 198
sg13g2_nand4_1   13x10  0                   96                 672
sg13g2_mux2_1    7x9    0                   132                554
sg13g2_buf_8     7x7    0                   18                 23
===============  =====  ==================  =================  ============

The POCV stage came later. In the CI run at commit 2869999, pinned to
cores 0 and 1 while the full configuration's POCV check ran on cores 1 to
7, the sample build took 26.0 minutes, ``vexarc pocv`` 17.1 minutes and
signoff 16.3 minutes (972 seconds of them for the faults, whose
doubled-length build then still ran its own Monte Carlo), 60.3 minutes in
all. That fault's build has since written no sigma tables.

The AOCV stage came next. In the CI run at commit d623b80 on a clean clone,
pinned to cores 0 and 1 with an empty HOME and the other cores mostly idle,
the steps took the minutes below, 47.1 in all. The chain Monte Carlo of the
written seed took 3.0 minutes of the sample build (356 core-seconds), and
that of the check seed 355 core-seconds.

===============================  =======
Step                             Minutes
===============================  =======
tests                            0.5
sample build                     23.9
fan-out check                    0.1
timed paths                      0.1
POCV gates                       13.7
AOCV gates                       3.1
signoff, four faults in 328 s    5.6
kit error report                 0.1
===============================  =======

signoff 1.6c judged the build of commit d623b80 as listed below.

==========  =========================================================================
Check       Result
==========  =========================================================================
arcs        104 of 104 items passed; the capacitance items are printed and not compared (``[models] differs``)
reference   median error against the kit tables 3.22% (bound 25%, plain netlists)
logic       5 of 5 items passed
liberty     19 of 21 items passed, the two failures on ``signoff/pending`` (not built yet)
rebuilt     1 of 1, ``liberty/vexarc_typ_1p20V_25C.lib`` against the library just built
faults      4 of 4 caught (the dropped nand4 D assignment by the coverage check on sg13g2_nand4_1 D-Y, the doubled output-side NMOS length by the arcs item of sg13g2_nand4_1 A-Y rise slew between grid points, the high pin capacitance by ``vexarc fanout`` on sg13g2_inv_1 A, the linear depth derate by the variation-part gate of ``vexarc aocv`` on the sg13g2_nand4_1 chain at depth 8)
verdict     SIGNOFF OPEN
==========  =========================================================================

The slew-band decks came next. In the CI run at commit 98f805c on a clean
clone, pinned to cores 0 and 1 with an empty HOME and the other cores idle,
the steps took the minutes below, 36.0 in all. The sample build held 8.5
minutes of nominal decks (grid 3.8, centres 3.5, pin capacitance 0.5, fan-out
check 0.7), 6.4 of POCV Monte Carlo and 2.4 of AOCV chain Monte Carlo.
signoff passed 104 of 104 arcs items, the kit median error was 3.22%, and
every fault was caught, as at d623b80.

The projection for the three corners that the sample limits name adds the
nominal tables, the fan-out check, the timed paths and signoff's arcs items
at slow_1p08V_125C and fast_1p32V_m40C. The POCV and AOCV arcs and the
faults stay at typ_1p20V_25C. A trial characterisation of the sample at the
two corners (commit 5d8f2ff, six workers) took 1.23 times the nominal
core-seconds of typ_1p20V_25C at slow_1p08V_125C and 1.11 times at
fast_1p32V_m40C.

===============================  ==================  ====================
Step                             Minutes at 98f805c  Three corners
===============================  ==================  ====================
tests                            0.6                 0.6
sample build, nominal tables     8.5                 28.4
sample build, the rest            9.1                 9.1
fan-out check                    0.1                 0.3
timed paths                      0.1                 0.3
POCV gates                       11.1                11.1
AOCV gates                       2.6                 2.6
signoff, four faults in 224 s    3.9                 4.1
kit error report                 0.1                 0.1
total                            36.0                56.6
===============================  ==================  ====================

The rest of the sample build is mostly the two Monte Carlo runs. The
projection stayed under 60 minutes, by 3.4, before the input edge.

The input edge came next. In the CI run at commit f9479bd on a clean clone,
pinned to cores 0 and 1 with an empty HOME while the input edge study and
signoff's run of the full configuration used the other six cores, the steps
took the minutes below, 43.3 in all. The POCV CI arc moved to
sg13g2_nand2_1 B for this run (``config/sample.toml``), because the edge
makes every deck longer. Its written seed took 698 core-seconds and its
gates 10.6 minutes, where sg13g2_nand4_1 D took 808 core-seconds and 11.1
minutes on ramp-made decks. The nominal tables took 12.2 minutes (1434
core-seconds with the pin capacitance and fan-out decks), 1.4 times the 8.5
minutes at 98f805c. signoff passed 104 of 104 arcs items with ``[models]
waveform`` set to the edge and caught every fault, and the regime chain of
the five CI pins took 1.8 minutes.

================================  ==================  ====================
Step                              Minutes at f9479bd  Three corners
================================  ==================  ====================
tests                             0.7                 0.7
sample build, nominal tables      12.2                40.7
sample build, the rest            9.7                 9.7
fan-out check                     0.1                 0.3
regime chain                      1.8                 6.0
timed paths                       0.2                 0.7
POCV gates                        10.6                10.6
AOCV gates                        3.5                 3.5
signoff, four faults in 270 s     4.6                 5.0
kit error report                  0.1                 0.1
total                             43.3                77.3
================================  ==================  ====================

The three-corner column scales the nominal tables, the fan-out check, the
regime chain and the timed paths by the trial's 1.23 and 1.11 of section
10.2 above. It passes 60 minutes by 17.3, and the nominal tables at the two
extra corners (28.5 minutes) are the step that must shrink. sg13g2_mux2_1
and sg13g2_nand4_1 take 1191 of the sample's 1434 nominal core-seconds, so
the levers are the sample's cell set and the settle windows, which run
0.3 ns plus 30 ps per fF past the end of every edge. The flight-corners
issue must choose one, with its measured minutes.

The fan-out check at every kit slew and both loads and the fan-out chain
came next. In the CI run at commit 7aa6e36 on a clean clone, pinned to
cores 0 and 1 with an empty HOME while the full configuration's checks ran
on the other cores, the steps took the minutes below, 52.5 in all. The
sample build's nominal tables took 15.2 minutes, of which the 196 pin
capacitance and fan-out decks (14 a pin state) took 533 core-seconds,
against 154 for the 70 decks of the check at two slews. signoff passed 104
of 104 arcs items, the kit median error was 3.23%, and every fault was
caught.

================================  ==================  ====================
Step                              Minutes at 7aa6e36  Three corners
================================  ==================  ====================
tests                             1.7                 1.7
sample build, nominal tables      15.2                50.8
sample build, the rest            9.4                 9.4
fan-out check                     0.1                 0.3
regime chain                      1.5                 5.0
fan-out chain                     4.9                 16.4
timed paths                       0.1                 0.3
POCV gates                        10.3                10.3
AOCV gates                        3.2                 3.2
signoff, four faults in 355 s     6.0                 6.5
kit error report                  0.1                 0.1
total                             52.5                104.0
================================  ==================  ====================

The three-corner column scales the nominal tables and the three fan-out
and chain checks as section 10.2 did above. It passes 60 minutes by 44.0.
The flight-corners issue must run the chain checks and the pin capacitance
decks at the typical corner only, or on fewer CI pins, besides shrinking the
nominal tables, and state its measured minutes.

With the capacitance fit, the check library and the leave-out of section
10.8, CI on a clean clone of main at commit 9fb2061, pinned to cores 0 and 1
with an empty HOME, took the minutes below, 43.9 in all, while other runs
used the other cores. The fit runs the regime and fan-out chain decks inside
the sample build, with 324 OpenSTA runs on five pins, so the two chain steps
after it read their decks from the cache. signoff's fault builds run the fit
again, and the nand4 length fault simulates the sg13g2_nand4_1 chain decks
anew, which took the faults from 355 to 555 seconds. signoff passed 104 of
104 arcs items on the check library, the kit median error was 3.23%, every
fault was caught, and the pending list step passed with no accuracy row.

================================  ==================
Step                              Minutes at 9fb2061
================================  ==================
tests                             1.2
sample build, with the fit        22.4
fan-out check                     0.1
regime chain                      0.1
fan-out chain                     0.1
timed paths                       0.1
POCV gates                        8.1
AOCV gates                        2.6
signoff, four faults in 555 s     9.3
kit error report                  0.0
total                             43.9
================================  ==================

With the timed paths on both designs and the set-up check (scripts/check-setup.sh),
CI on a clean clone of main at commit 48dc09e, pinned to cores 0 and 1 with
an empty HOME, took the minutes below, 43.8 in all, while other runs used
the other cores. The timed paths step lists 10000 paths a report for the
multiplier and simulates its four paths and two refused assignments.
signoff passed 104 of 104 arcs items on the check library, the kit median
error was 3.234%, every fault was caught in 481 seconds, and the pending list
step passed with 29 rows and no accuracy row.

========================================  ==================
Step                                      Minutes at 48dc09e
========================================  ==================
tests                                     1.1
set-up with the system python3            1.5
sample build, with the fit                21.8
fan-out check                             0.1
regime chain                              0.1
fan-out chain                             0.1
timed paths, adder and multiplier         1.0
POCV gates                                7.9
AOCV gates                                2.2
signoff, four faults in 481 s             8.1
kit error report                          0.0
total                                     43.8
========================================  ==================

The flight corners came next. CI on a clean clone at commit 950fe5a, pinned
to cores 0 and 1 with an empty HOME while the full configuration ran on six
other cores, built the sample of that time, with sg13g2_mux2_1, at its three
corners in 53.9 minutes (6138 core-seconds, of which 1877 at
slow_1p08V_125C and 1515 at fast_1p32V_m40C). sg13g2_mux2_1 then left the
CI sample for the full configuration, sg13g2_nor2b_1 joined it (section
10.4), the POCV CI arc moved to sg13g2_inv_1 A (431 core-seconds for the
written seed against 635 for sg13g2_nand2_1 B), and the fault builds stopped
writing what their checks do not read. CI on a clean clone at commit
73a5c4b, pinned and loaded the same way, then took the minutes below, 53.4
in all. The sample build ran 3883 core-seconds: 852 for the typical
nominal tables and pin capacitance, 1041 at slow_1p08V_125C, 1005 at
fast_1p32V_m40C, 267 for the chains and 712 for the POCV and AOCV Monte
Carlo. signoff passed 192 of 192 arcs items (80 at typ_1p20V_25C, 80 at
slow_1p08V_125C and 32 at fast_1p32V_m40C), the kit median errors were
3.901%, 3.038% and 3.824%, every fault was caught in 310 seconds and 6 of 6
rebuilt samples matched. Its verdict was SIGNOFF OPEN on the two cells left
out at fast_1p32V_m40C, and the pending list step passed with 49 rows and no
accuracy row.

========================================  ==================
Step                                      Minutes at 73a5c4b
========================================  ==================
tests                                     1.3
set-up with the system python3            1.5
sample build, three corners               33.6
fan-out check                             0.1
regime chain                              0.1
fan-out chain                             0.1
timed paths, three corners                2.5
POCV gates                                6.4
AOCV gates                                2.6
signoff, four faults in 310 s             5.3
kit error report                          0.0
total                                     53.4
========================================  ==================

10.3 Planted faults
-------------------

Each fault is a patch under ``tests/faults`` that signoff applies to a copy
of the project, as the ``[[fault]]`` entries of ``signoff/sample.toml`` say.
The table below lists them.

=============================  ============================================================  ===================================================
Fault                          Change                                                        Caught by
=============================  ============================================================  ===================================================
nand4_dropped_stack_position   drops the assignments deeper than the third stack place       ``vexarc coverage``, sg13g2_nand4_1 D-Y not covered
nand4_long_output_nmos         doubles the length of XN0 (gate A, next to Y) in every deck   signoff arcs, sg13g2_nand4_1 A-Y rise slew between grid points
pin_capacitance_high           writes every pin capacitance 35% high                         ``vexarc fanout``, sg13g2_inv_1 A fall delay at 96.6 ps
linear_depth_derate            writes each derate's distance from m growing linearly with    ``vexarc aocv``, variation part of the sg13g2_nand4_1
                               depth, a tenth of its depth-1 value a stage                   chain at depth 8
=============================  ============================================================  ===================================================

The builds of the second, third and fourth faults rerun ``vexarc
characterise config/sample.toml`` on the copied cache. For the second only
the decks with sg13g2_nand4_1 run again, and for the third and fourth none,
because their patches change only what is written from the results. The
fourth fault's playback takes both chain Monte Carlo runs from the cache
of the AOCV step that CI runs before signoff. The 35% of the third is about how far the
whole-edge charge was above the delay-matched value on sg13g2_inv_1 A. The longer device moves the A-Y tables by up to
-41% (cell_fall) and +71% (cell_rise) at 2507 ps and 1 fF, but by only
-2.7% and -3.2% at the two A-Y fall points that signoff draws, because the
SG13G2 lv NMOS keeps 86% of its saturation current at twice the length.

10.4 Pin capacitance
--------------------

``vexarc fanout config/full.toml`` at commit 7aa6e36, on the library of
the run in section 10.1, checked 28 pin edges of the six written cells at
every kit slew, state and both loads. The table below summarises it.
``reports/capacitance.md`` now holds the same check at a1560d7 on the check
library of section 10.8, which adds sg13g2_a221oi_1 and the fitted fall
values of sg13g2_nand4_1 C and D, each at 0.90 of its bound.

====================================  ==================================================
Figure                                Result
====================================  ==================================================
one value                             19 pin edges, worst -4.8% (sg13g2_mux2_1 A0 rise at 2.5074 ns), all within 5% or 2 ps
capacitance range                     9 pin edges (sg13g2_nand2_1 B rise, sg13g2_nand4_1 B, C and D rise, sg13g2_mux2_1 S both edges, sg13g2_nor3_2 A and B fall and C rise), late spread 4.7% to 9.3%, early spread 4.6% to 7.5%, each end at 4.5% of its point
range over every match                would have put the late delay 11.4% to 16.5% above ngspice on the same 9
slew into the pins                    fast on every pin edge, by 13.0% to 38.6% at its worst point (no bound)
receiver stage                        fast on every pin edge, by 6.8% to 25.1% at its worst point (no bound)
====================================  ==================================================

The written single-width inputs lie between 2.467 fF (sg13g2_mux2_1 A0
fall) and 2.990 fF (the upper end of sg13g2_nand2_1 B rise). sg13g2_xnor2_1
stays out. Its pin B rising has no one value, and the narrowest range,
4.399 fF to 4.772 fF, puts the late delay 11.0% above ngspice at 18.6 ps
with A high, past the class bound. The two states of A move the pin's
delay-matched capacitance by 14%, which a receiver capacitance that follows
the state of A would carry, and OpenSTA 3.1.0 applies none.

At slow_1p08V_125C and fast_1p32V_m40C the sample's pins were checked by
``vexarc run config/sample.toml`` at commit 20d8366 (the tables of a trial
on the same decks at 48b5571, six workers). At slow_1p08V_125C every pin
edge holds, the worst being sg13g2_nand2_1 B rise at -4.8% (0.96 of its
bound, 2507 ps). At fast_1p32V_m40C sg13g2_nand2_1 and sg13g2_nand4_1 are
left out, as the table below gives. The delay-matched capacitance of a stack input far from the
output grows with the driver's slew, and at this corner by more than a
range can hold.

=====================  ==================================  =========================================================
Pin edge               Delay-matched span (fF)             Narrowest range and its worst point
=====================  ==================================  =========================================================
sg13g2_nand2_1 B rise  2.810 (18.6 ps) to 3.635 (2507 ps)  3.064 to 3.398 fF, late +12.3% at 18.6 ps and 5 fF (1.23)
sg13g2_nand4_1 B rise  2.740 to 3.478                      2.993 to 3.251 fF, late +10.9% at 18.6 ps (1.09)
sg13g2_nand4_1 C rise  2.767 to 3.487                      3.020 to 3.259 fF, late +10.4% at 18.6 ps (1.04)
sg13g2_nand4_1 D rise  2.817 to 3.539                      3.070 to 3.310 fF, late +10.3% at 18.6 ps (1.03)
=====================  ==================================  =========================================================

The kit's sg13g2_nor2_1, sg13g2_nand2_2 and sg13g2_and2_1 were tried at the
same corner (``vexarc characterise config/fast_two_input.toml --kit-grid``)
and miss the same check on one pin each: nor2_1 A fall at 1.18 of the
bound, nand2_2 B rise at 1.06 and and2_1 B rise at 1.31. The sample's check
library at fast_1p32V_m40C therefore holds sg13g2_inv_1, sg13g2_buf_8 and
sg13g2_mux2_1, which ABC cannot map, and no path is timed there (section 7).
A receiver capacitance indexed by the driver's slew would carry the effect,
and OpenSTA 3.1.0 applies none.

10.5 Timed paths
----------------

The tables below give the arrival at the end of each checked path at
typ_1p20V_25C, as OpenSTA and ngspice give it, the error at the end and the
error at the path cell furthest from ngspice (OpenSTA minus ngspice, over
ngspice). The CI sample figures are from ``vexarc paths config/sample.toml``
with both designs in the CI run at commit 48dc09e of section 10.2, on the
sample check library, where ABC mapped the adder onto 10 sg13g2_inv_1 and 14
sg13g2_nand2_1 and the multiplier onto 24 sg13g2_inv_1, 72 sg13g2_nand2_1,
11 sg13g2_nand4_1 and 1 sg13g2_mux2_1 (108 cells). The full configuration
figures are from ``vexarc paths config/full.toml`` with both designs at
48dc09e (``reports/timed-paths.md``) on the check library of ``vexarc run
config/full.toml --no-sigma --no-derates`` at the same commit. There ABC
mapped the adder onto 11 sg13g2_inv_1, 13 sg13g2_nand2_1 and 1
sg13g2_a221oi_1, and the multiplier onto 110 cells (26 sg13g2_inv_1, 70
sg13g2_nand2_1, 11 sg13g2_nand4_1, 2 sg13g2_a221oi_1 and 1 sg13g2_mux2_1),
so their paths differ from the sample's. Both released libraries hold no
cell at present, and ABC cannot map them (section 10.8).

The adder's paths are listed first.

==========  ===================  ======  ==============  ==============  ================  ======================  ==============
Path        Sample from, to      Stages  Sample OpenSTA  Sample ngspice  Sample end/worst  Full from, to (stages)  Full end/worst
==========  ===================  ======  ==============  ==============  ================  ======================  ==============
carry_rise  cin rise, cout rise  4       476.64 ps       504.88 ps       -5.6%/-5.6%       cin, cout (4)           -4.6%/-4.6%
carry_fall  cin fall, cout fall  4       547.05 ps       570.26 ps       -4.1%/-4.1%       cin, cout (4)           -2.8%/-2.8%
worst_rise  b0 rise, s1 rise     10      666.95 ps       678.65 ps       -1.7%/-2.9%       b0 fall, s1 rise (9)    -2.0%/-3.4%
worst_fall  b0 fall, cout fall   8       698.82 ps       714.93 ps       -2.3%/-3.1%       b0 fall, cout fall (8)  -1.5%/-3.4%
==========  ===================  ======  ==============  ==============  ================  ======================  ==============

The multiplier's paths follow.

==========  ====================  ======  ==============  ==============  ================  ======================  ==============
Path        Sample from, to       Stages  Sample OpenSTA  Sample ngspice  Sample end/worst  Full from, to (stages)  Full end/worst
==========  ====================  ======  ==============  ==============  ================  ======================  ==============
carry_rise  a[0] rise, p[7] rise  8       785.25 ps       831.55 ps       -5.6%/-5.6%       a[0], p[7] (8)          -5.2%/-5.7%
carry_fall  a[0] fall, p[7] fall  8       768.57 ps       809.65 ps       -5.1%/-5.7%       a[0], p[7] (8)          -3.3%/-3.3%
worst_rise  b[0] rise, p[5] rise  18      1535.43 ps      1591.91 ps      -3.5%/-3.6%       b[0], p[5] (16)         -4.9%/-5.1%
worst_fall  b[0] rise, p[4] fall  16      1455.58 ps      1524.46 ps      -4.5%/-4.9%       b[0], p[4] (16)         -4.0%/-4.4%
==========  ====================  ======  ==============  ==============  ================  ======================  ==============

Every adder path was sensitised statically, the carry paths with one
operand 0 and the other 3, as in the paper's own run. Every error is
optimistic, as the cell-driven stages of section 3.1 and the receivers' slew
of section 4.2 give. On the multiplier most listed paths are false. In the
full configuration 242 of the 243 paths OpenSTA lists from a[0] to p[7]
have no sensitising assignment, and 1397 and 1676 paths listed above the
checked worst paths ending rising and falling have none. The sample's multiplier paths
ending falling, and both of the full configuration's worst paths, are
sensitised dynamically. Hazards stood in the way of the worst paths. On the
sample, a[0] rising to p[5] rising (dynamic) made nine nodes cross their
threshold three times, and a[0] rising to p[4] falling (static) made
_197_/Y cross five times with three held side inputs leaving their rails.
In the full configuration four such assignments were refused on the worst
rising path before b[0] to p[5] ran clean. Of the 10000 paths listed ending
rising and falling in the full configuration, 17 and 36 pass sg13g2_mux2_1 S
and were not compared across the SDF round trip (section 7).

10.6 POCV sigma
---------------

The figures of the full configuration in this section come from runs with
ramp-made decks. Its POCV Monte Carlo has not been run on the input edge of
section 3.1, because the cores did not allow it within that change, and
``reports/pocv.md`` says so. The flight-corners issue runs it again. Its
tables come from ``vexarc run config/full.toml`` at commit 79c54eb, outside
CI, on six workers. Its written-seed Monte Carlo
ran 3800 decks of 19 members (200 each) in 18,761 core-seconds, 4.9
core-seconds a deck of 30 transients. ``vexarc pocv config/full.toml
--spread`` at commit 2869999 then ran the check seed and the three spread
seeds, and found one miss of the OpenSTA gate: on sg13g2_buf_8 A-X OpenSTA
applied 14.03 ps of cell_fall sigma at 2507 ps and 300 fF against a plain
sample sigma of 11.58 ps, +21.2%. The regression under the check seed gave
14.05 ps there, and the check seed's draws carry 0.68 of unit variance along
that delay's sensitivities, so its plain sigma lies 3.5 standard errors
low. The bound stands, so the sigma of sg13g2_buf_8 A is left out of the
full library and stands on ``signoff/pending``
(``project:left_out:sigma/sg13g2_buf_8/A``), which the POCV stage reads.
The library was then written again from the cache with 17 timing groups of
18 members, and the same command passed every gate. ``reports/pocv.md``
holds that run, and its figures are listed below.

============================  ====================================================================
Figure                        Value
============================  ====================================================================
reseed check                  1700 of 1700 points inside the bound, worst 0.64 of it
                              (sg13g2_a221oi_1 C1-Y cell_fall at the centre 485.4 ps, 73.5 fF)
OpenSTA gate                  68 of 68 within 15%, worst +12.5% (sg13g2_nand4_1 B-Y cell_fall)
least R squared               0.9977 (written seed), 0.9974 (check seed), over every grid point
seed spread, regression       0.25% (cell_rise) and 0.37% (cell_fall) median, 0.54% largest
seed spread, plain sigma      3.45% and 4.62% median, 6.78% largest
============================  ====================================================================

The seed spread is the standard deviation over five base seeds (1000 to
5000) on sg13g2_nand4_1 D-Y at the 30 grid points, over the mean. The
regression's spread is about a tenth of the plain sigma's, and the 15%
reseed bound lies some 30 of its standard deviations out, so only an error
of the table, not a seed, can reach it. In the CI run at commit 2869999 the
CI arc (sg13g2_nand4_1 D-Y) took 808 core-seconds for the written seed and
1514 for the check seed, its worst reseed point was 0.505 ps against
1.185 ps (cell_rise at the centre 485.4 ps, 73.5 fF), and OpenSTA applied
sigma 2.8% (rise) and 6.3% (fall) above the plain sample sigma. The CI arc
is now sg13g2_nand2_1 B (section 10.2). In the CI run at commit f9479bd, on
the input edge, its worst reseed point was 0.679 ps against 2.091 ps
(cell_fall at the centre 951.6 ps, 12.2 fF), and OpenSTA applied sigma 2.6%
(rise) and 4.1% (fall) above the plain sample sigma. With the flight corners
the CI arc moved to sg13g2_inv_1 A (section 10.2).

10.7 AOCV depth derates
-----------------------

The full configuration's chains were run on the input edge by ``vexarc run
config/full.toml`` at commit 1bdfdac (six workers), whose written seed took
2241 core-seconds for the six chains in 1200 decks. ``vexarc aocv
config/full.toml`` at commit e09e9b6 played back all six chains, and
sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_mux2_1 missed a variation-part
gate, as they did on ramp-made tables. Their derates stay out of the
library and stand on ``signoff/pending`` with the new errors, and ``vexarc
aocv config/full.toml --out reports/aocv.md`` passed on the three that are
written. The fit, the worst nominal-chain and whole-path errors, and the
worst point of each variation gate (its error over its bound) are listed
below, from the run at e09e9b6.

===============  =========  =========  =====  =============  ==========  ===============  ================
Cell             k rise     k fall     rho    Nominal chain  Whole path  Variation part   Check seed
===============  =========  =========  =====  =============  ==========  ===============  ================
sg13g2_nand4_1   0.0689     0.0612     0.055  -4.2%          -4.2%       0.63             0.88
sg13g2_a221oi_1  0.0480     0.0830     0.044  -3.8%          -4.0%       0.94             0.76
sg13g2_buf_8     0.0467     0.0441     0.028  -4.8%          -4.8%       0.69             0.67
sg13g2_mux2_1    0.0452     0.0596     0.063  -2.0%          -2.0%       0.78             1.05 (left out)
sg13g2_inv_1     0.0603     0.0781     0.150  -7.9%          -8.2%       1.29 (left out)  0.83
sg13g2_nand2_1   0.0664     0.0686     0.091  -6.2%          -6.2%       1.01 (left out)  0.83
===============  =========  =========  =====  =============  ==========  ===============  ================

On ramp-made tables (commit f8574f4) the nominal chains were 1.6%
(sg13g2_mux2_1) to 10.3% (sg13g2_inv_1) fast at depth 8 and the
sg13g2_inv_1 whole path -10.6%. The input edge brings every chain within
the 10% gates, but the variation part, which the nominal tables do not set,
still misses on the same three cells. sg13g2_a221oi_1 is written with its
derates in the run above and then left out of the library by its regime
chain (section 10.1).

sg13g2_nor3_2, back in the library at commit 7aa6e36, was played back on
the build of the tree committed as 3f79344. Its fit is k 0.0423 (rise) and
0.0585 (fall) with rho 0.096, its nominal chain and whole path are -4.5% at
depth 7, and its variation part misses at 1.19 of the bound (-2.97 ps
against 2.50 ps at depth 3, input rising, late), so its derates are left
out as well. ``vexarc aocv config/full.toml`` at 7aa6e36 passes on the two
cells whose derates are written, sg13g2_nand4_1 and sg13g2_buf_8
(``reports/aocv.md``).

Path sigma is far from the sum of the stage sigmas, as the statistical
delay modelling paper found (section 3), and a little above their
root-sum-square, because the stages are correlated by about rho. At depth 8
the path sigma, the sum and the root-sum-square are given below (written
seed, rising input, run at e09e9b6).

===============  ================  ===========  ===================
Cell             Path sigma (ps)   Sum (ps)     Root-sum-square (ps)
===============  ================  ===========  ===================
sg13g2_nand4_1   20.82             48.06        17.12
sg13g2_a221oi_1  21.42             58.10        21.16
sg13g2_mux2_1    14.31             33.53        11.97
sg13g2_buf_8     3.18              8.06         2.88
sg13g2_inv_1     11.46             25.19        9.02
sg13g2_nand2_1   13.79             31.69        11.32
===============  ================  ===========  ===================

Every whole-path error is negative and grows with depth, because OpenSTA
still times each cell-driven stage a few percent fast (section 3.1). On the
sg13g2_nand4_1 chain under five seeds (ramp-made tables, commit 3585659)
the variation part had a seed-to-seed spread of 4.7% (median) and 8.1% (largest), and the
written and check seeds differed by 4.2% (median) and 13.5% (largest).
The chain step study (``reports/chain-step-study.md``, commit 161a489)
found no arrival more than 0.08% and no shift from nominal more than
0.24 ps from a 0.5 ps step.

10.8 Capacitance fit and the fan-out chain
------------------------------------------

``vexarc run config/full.toml --no-sigma --no-derates`` at commit 249af33,
from the cache of the same tree's earlier runs, fitted the 19 written pins
with 2052 OpenSTA runs (``reports/capacitance-fit.md``). The chain checks
of ``reports/regime.md`` and ``reports/fanout-chain.md`` ran on its check
library at a1560d7. The table gives the worst share of the
10% bound over both chains per pin on the fan-out models, the least worst
share over the chains and the fan-out check that the search found (the
fan-out check sets it for sg13g2_mux2_1 A0 and A1), and the chain share on
the written values. Only sg13g2_nand4_1 C and D moved, and every
other pin kept its fan-out model, because no candidate closed it.

================  ==========  ======================  ======================  ======================
Cell              Pins        Before                  Best                    Written
================  ==========  ======================  ======================  ======================
sg13g2_inv_1      A           1.89                    1.68                    1.89
sg13g2_nand2_1    A, B        1.64, 1.39              1.48, 1.26              1.64, 1.39
sg13g2_nand4_1    A, B, C, D  1.28, 1.10, 1.01, 0.99  1.18, 1.01, 0.90, 0.90  1.28, 1.10, 0.88, 0.83
sg13g2_mux2_1     A0, A1, S   0.85, 0.85, 1.16        0.96, 0.96, 1.16        0.85, 0.85, 1.16
sg13g2_nor3_2     A, B, C     1.30, 1.40, 1.76        1.10, 1.26, 1.70        1.30, 1.40, 1.76
sg13g2_buf_8      A           1.26                    1.03                    1.26
sg13g2_a221oi_1   A1 to C1    1.60 to 4.97            1.36 to 4.86            1.60 to 4.97
================  ==========  ======================  ======================  ======================

Every cell has a pin that misses the fan-out chain, and sg13g2_a221oi_1
misses the regime chain as well, so every cell of both configurations
stands under
``project:left_out:chain`` and both released libraries hold no cell. The
check libraries hold them all, and the gates and signoff judge those. The
CI sample fits one pin of each cell: sg13g2_nand4_1 D moves from 0.99 to
0.83 and the others keep their models, with the figures above. The worst
lines are at the fastest kit slew, 18.6 ps, in the 5 fF line, where
sg13g2_inv_1 A runs 16.6 ps (22%) fast in one stage, from level 1 to level
2, against 74.7 ps in ngspice. The regime chain stays within 4.4% on the
same cells (section 3.1), and the two designs' timed paths within 6.0% at
every path cell at typ_1p20V_25C (sections 10.1 and 10.5).

``vexarc characterise config/next_sizes.toml`` at fec0451 tried the kit's
next sizes (``reports/capacitance-fit-next-sizes.md``). sg13g2_inv_2 and
sg13g2_inv_4 A (best 1.82 and 2.01), sg13g2_nand2_2 A and B (1.61 and
1.37), sg13g2_buf_1 A (1.08) and sg13g2_buf_2 A (1.02) miss as well.
sg13g2_buf_4 A meets both chains at 0.90, but without an inverter ABC still
cannot map a released library.

11. Parts not built yet
=======================

The full configuration's nominal tables, fan-out check and libraries are
built at all five flight-profile corners, and the CI sample at its three.
The POCV sigma and AOCV derates of the full configuration at
slow_1p08V_125C and fast_1p32V_m40C, and the typical corner's POCV Monte
Carlo on the input edge of section 3.1, are not built yet, and stand on
``signoff/pending`` (``project:unbuilt:flight_corners``), as do the
capacitance fit and the chain gates of the full configuration at the four
new corners. At slow_1p08V_125C and fast_1p32V_m40C the check libraries
fail the whole-path bound of 10% on paths whose nets carry several receiver
pins, as at typ_1p20V_25C, and the chain gates have not run there to
measure it. A receiver model that would give each pin the real slew of its
driver, which the fan-out chain misses of ``project:left_out:chain`` need,
is not built either, and until a timer applies one the released libraries
hold no cell.
