# ==============================================================================
# test_experiment.py  Four-NAND2 experiment figures and report
# ==============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from vexarc.characterise.aocv import ChainSetting
from vexarc.characterise.depth import ChainSamples
from vexarc.characterise.experiment import (AGREEMENT, CELL, STAGES, DepthTable, ExperimentError, SpiceStage,
                                            StageFigures, Study, TimedStage, combine, member_of, spice_stages,
                                            timed_stages)
from vexarc.logic.arcs import analyse
from vexarc.netlist.reader import read_cell
from vexarc.report.experiment import correlation_share, experiment_markdown, largest
from vexarc.sta.aocv import time_chain
from vexarc.sta.tools import Point, TimedPath

CASES     = Path(__file__).parent / "cases"
LIBRARY   = CASES / "experiment_chain.lib"
NS, PF    = 1e-9, 1e-12
SLEW      = 0.3             # ns, in the last slew interval, so the two stage delays differ
LOAD      = 0.0027          # pF, one pin of the next stage, inside the first load interval
TOLERANCE = 5e-15           # OpenSTA prints 1 fs, and a stage sigma is the root of a difference of squares

# the tables of tests/cases/experiment_chain.lib (ns)
SLEWS = (0.02, 0.1, 0.4)
LOADS = (0.001, 0.01, 0.05)
TABLES = {
    "cell_rise":       ((0.012, 0.036, 0.130), (0.021, 0.047, 0.146), (0.058, 0.086, 0.195)),
    "rise_transition": ((0.032, 0.062, 0.200), (0.044, 0.074, 0.212), (0.102, 0.126, 0.258)),
    "cell_fall":       ((0.010, 0.030, 0.110), (0.018, 0.040, 0.125), (0.050, 0.075, 0.170)),
    "fall_transition": ((0.030, 0.055, 0.170), (0.040, 0.065, 0.180), (0.090, 0.110, 0.220)),
    "sigma_rise":      ((0.0007, 0.0015, 0.0044), (0.0012, 0.0021, 0.0053), (0.0030, 0.0040, 0.0072)),
    "sigma_fall":      ((0.0010, 0.0022, 0.0061), (0.0016, 0.0030, 0.0072), (0.0041, 0.0055, 0.0098)),
}

# a depth table whose values differ at every edge, sense and depth
DERATES = {("rise", "late"):  [1.10 - 0.01 * depth for depth in range(8)],
           ("rise", "early"): [0.92 + 0.005 * depth for depth in range(8)],
           ("fall", "late"):  [1.40 - 0.03 * depth for depth in range(8)],
           ("fall", "early"): [0.75 + 0.02 * depth for depth in range(8)]}


def by_hand(name: str, slew: float, load: float) -> float:
    """Bilinear interpolation inside the grid (ns)."""
    row = 0 if slew <= SLEWS[1] else 1
    column = 0 if load <= LOADS[1] else 1
    across = (slew - SLEWS[row]) / (SLEWS[row + 1] - SLEWS[row])
    down = (load - LOADS[column]) / (LOADS[column + 1] - LOADS[column])
    values = TABLES[name]
    return ((1 - across) * (1 - down) * values[row][column] + (1 - across) * down * values[row][column + 1]
            + across * (1 - down) * values[row + 1][column] + across * down * values[row + 1][column + 1])


# ------------------------------------------------------------------------------
# OpenSTA against a hand calculation at two stages
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain")

    def run(table, mode):
        return time_chain(LIBRARY, CELL, "A", "Y", {"B": 1}, "negative_unate", 2, SLEW * NS, 0.0, table,
                          folder, NS, PF, mode, load_copy=True)

    return timed_stages(run(DERATES, "scalar"), run(None, "normal"), 2)


def stages_by_hand(launch: str) -> list:
    """(delay, sigma, output edge, input slew) of both stages for one chain input edge (ns)."""
    found, slew, into = [], SLEW, launch
    for _ in range(2):
        out = "fall" if into == "rise" else "rise"
        found.append((by_hand(f"cell_{out}", slew, LOAD), by_hand(f"sigma_{out}", slew, LOAD), out, slew))
        slew, into = by_hand(f"{out}_transition", slew, LOAD), out
    return found


@pytest.mark.parametrize("launch", ["rise", "fall"])
def test_path_sigma_by_hand(timed, launch):
    (first, first_sigma, first_edge, _), (second, second_sigma, second_edge, slew) = stages_by_hand(launch)
    stage = timed[launch, 2]
    assert stage.nominal == pytest.approx((first + second) * NS, abs=TOLERANCE)
    assert timed[launch, 1].table_sigma == pytest.approx(first_sigma * NS, abs=TOLERANCE)
    assert stage.table_sigma == pytest.approx(second_sigma * NS, abs=TOLERANCE)
    assert stage.table_rss == pytest.approx(math.hypot(first_sigma, second_sigma) * NS, abs=TOLERANCE)
    assert stage.table_sum == pytest.approx((first_sigma + second_sigma) * NS, abs=TOLERANCE)

    def derated(sense, edges=(first_edge, second_edge)):
        return DERATES[edges[0], sense][1] * first + DERATES[edges[1], sense][1] * second

    late, early = derated("late"), derated("early")
    assert stage.aocv_sigma == pytest.approx((late - early) / 6 * NS, abs=TOLERANCE)
    assert stage.aocv_mean == pytest.approx((late + early) / 2 * NS, abs=TOLERANCE)

    # a swapped edge, a swapped sense or a factor of 2 lies far outside the tolerance
    swapped = (derated("late", (second_edge, first_edge)) - derated("early", (second_edge, first_edge))) / 6
    assert abs(swapped * NS - stage.aocv_sigma) > 20 * TOLERANCE
    assert abs((early - late) / 6 * NS - stage.aocv_sigma) > 20 * TOLERANCE
    assert abs(2 * first_sigma * NS - timed[launch, 1].table_sigma) > 20 * TOLERANCE
    other = by_hand(f"sigma_{first_edge}", slew, LOAD)
    assert abs(other * NS - stage.table_sigma) > 20 * TOLERANCE


def test_load_copy_is_on_the_last_stage(tmp_path):
    found = time_chain(LIBRARY, CELL, "A", "Y", {"B": 1}, "negative_unate", 1, SLEW * NS, 0.0, None, tmp_path,
                       NS, PF, "scalar", load_copy=True)
    open_end = time_chain(LIBRARY, CELL, "A", "Y", {"B": 1}, "negative_unate", 1, SLEW * NS, 0.0, None,
                          tmp_path / "open", NS, PF, "scalar")
    assert found["nominal", 1, "rise", "late"].arrival == pytest.approx(by_hand("cell_fall", SLEW, LOAD) * NS,
                                                                        abs=TOLERANCE)
    assert open_end["nominal", 1, "rise", "late"].arrival < found["nominal", 1, "rise", "late"].arrival


def test_unknown_mode_fails(tmp_path):
    with pytest.raises(Exception, match="neither scalar nor normal"):
        time_chain(LIBRARY, CELL, "A", "Y", {"B": 1}, "negative_unate", 1, SLEW * NS, 0.0, None, tmp_path, NS, PF,
                   "statistical")


# ------------------------------------------------------------------------------
# OpenSTA figures from made-up paths
# ------------------------------------------------------------------------------

def path(arrival: float) -> TimedPath:
    return TimedPath("made up", [Point("n0", "rise", 0.0, 50e-12, "in"), Point("y1", "fall", arrival, 30e-12, "out")],
                     arrival)


def made_up(shifts: list, early_shifts: list | None = None, nominal_early: float = 0.0) -> tuple:
    """Scalar and normal runs of a chain whose path sigma at each stage is given (s)."""
    scalar, normal = {}, {("quantile",): 3.0}
    early_shifts = early_shifts or shifts
    for launch in ("rise", "fall"):
        for stage, (shift, early_shift) in enumerate(zip(shifts, early_shifts), start=1):
            arrival = 40e-12 * stage
            scalar["nominal", stage, launch, "late"] = path(arrival)
            scalar["nominal", stage, launch, "early"] = path(arrival + nominal_early)
            scalar["derated", stage, launch, "late"] = path(1.1 * arrival)
            scalar["derated", stage, launch, "early"] = path(0.9 * arrival)
            normal["nominal", stage, launch, "late"] = path(arrival + 3 * shift)
            normal["nominal", stage, launch, "early"] = path(arrival + nominal_early - 3 * early_shift)
    return scalar, normal


def test_stage_sigma_from_path_variances():
    found = timed_stages(*made_up([3e-12, 5e-12]), 2)
    assert found["rise", 1].table_sigma == pytest.approx(3e-12)
    assert found["rise", 2].table_sigma == pytest.approx(4e-12)
    assert found["rise", 2].table_sum == pytest.approx(7e-12)
    assert found["rise", 2].table_rss == pytest.approx(5e-12)
    assert found["rise", 2].aocv_sigma == pytest.approx((88e-12 - 72e-12) / 6)
    assert found["rise", 2].aocv_mean == pytest.approx(80e-12)


def test_early_and_late_shift_just_inside_and_just_past():
    inside = AGREEMENT * 0.9
    timed_stages(*made_up([3e-12, 5e-12], [3e-12 + inside, 5e-12]), 2)
    with pytest.raises(ExperimentError, match="different sigmas"):
        timed_stages(*made_up([3e-12, 5e-12], [3e-12 + AGREEMENT * 1.1, 5e-12]), 2)


def test_scalar_early_and_late_must_agree():
    with pytest.raises(ExperimentError, match="scalar mode"):
        timed_stages(*made_up([3e-12, 5e-12], nominal_early=3 * AGREEMENT), 2)


def test_falling_path_sigma_fails():
    with pytest.raises(ExperimentError, match="falls"):
        timed_stages(*made_up([5e-12, 3e-12]), 2)


def test_missing_path_fails():
    scalar, normal = made_up([3e-12, 5e-12])
    del normal["nominal", 2, "fall", "late"]
    with pytest.raises(ExperimentError, match="normal run holds no path nominal 2 fall late"):
        timed_stages(scalar, normal, 2)
    scalar, normal = made_up([3e-12, 5e-12])
    del scalar["derated", 1, "rise", "early"]
    with pytest.raises(ExperimentError, match="scalar run holds no path derated 1 rise early"):
        timed_stages(scalar, normal, 2)


# ------------------------------------------------------------------------------
# ngspice figures
# ------------------------------------------------------------------------------

def chains(run: np.ndarray) -> tuple:
    outputs = {"rise": ["fall", "rise"], "fall": ["rise", "fall"]}
    nominal = ChainSamples({launch: run.mean(axis=0, keepdims=True) for launch in outputs}, outputs)
    return nominal, ChainSamples({launch: run for launch in outputs}, outputs)


def test_stage_sigma_of_its_own_delay():
    first = np.array([10.0, 12.0, 14.0, 16.0]) * 1e-12
    second = np.array([5.0, 5.0, 8.0, 6.0]) * 1e-12
    found = spice_stages(*chains(np.stack([first, first + second], axis=1)))
    assert found["rise", 1].stage_sigma == pytest.approx(np.std(first, ddof=1))
    assert found["rise", 2].stage_sigma == pytest.approx(np.std(second, ddof=1))
    assert found["rise", 2].sigma == pytest.approx(np.std(first + second, ddof=1))
    assert found["fall", 2].end == "fall"


def test_stage_without_spread_fails():
    first = np.array([10.0, 12.0, 14.0, 16.0])
    with pytest.raises(ExperimentError, match="no spread"):
        spice_stages(*chains(np.stack([first, first + 5.0], axis=1)))


def test_arrival_not_finite_fails():
    run = np.array([[10.0, 15.0], [12.0, np.nan], [14.0, 20.0], [16.0, 23.0]]) * 1e-12
    with pytest.raises(ExperimentError, match="not finite"):
        spice_stages(*chains(run))


def test_member_of_each_pin(kit_files):
    logic = analyse(read_cell(kit_files.spice_netlist, CELL))
    assert dict(member_of(logic, "A").side) == {"B": 1}
    assert dict(member_of(logic, "B").side) == {"A": 1}
    with pytest.raises(ExperimentError):
        member_of(logic, "C")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def figures(pin_scale: float = 1.0) -> list:
    found = []
    for launch in ("rise", "fall"):
        for stage in range(1, STAGES + 1):
            spice = SpiceStage("fall" if (stage % 2) == (launch == "rise") else "rise", 40e-12 * stage * pin_scale,
                               41e-12 * stage * pin_scale, 1e-12 * math.sqrt(stage) * 1.1, 1e-12, 1e-12 * stage,
                               1e-12 * math.sqrt(stage))
            sta = TimedStage(38e-12 * stage * pin_scale, 0.9e-12, 0.9e-12 * stage, 0.9e-12 * math.sqrt(stage),
                             40e-12 * stage, 1.2e-12 * math.sqrt(stage))
            found.append(StageFigures(launch, stage, spice, sta))
    return found


@pytest.fixture(scope="module")
def report_inputs(kit_files, typical):
    subckt = read_cell(kit_files.spice_netlist, CELL)
    logic = analyse(subckt)
    studies = [Study(pin, {"B" if pin == "A" else "A": 1},
                     ChainSetting(member_of(logic, pin), STAGES, 96.6e-12, 0.0, 0.56e-9, 2e-12, True),
                     figures(scale), 60.0) for pin, scale in (("A", 1.0), ("B", 1.1))]
    derates = DepthTable(ChainSetting(member_of(logic, "B"), 8, 96.6e-12, 23.4e-15, 2.86e-9, 9.6e-12), {}, 200,
                         1000, 170.0)
    record = {"command": "made up", "configuration": "test", "commit": "none", "started": "now"}
    return record, typical, subckt, studies, derates


def markdown(inputs, left_out="left out: made up") -> str:
    record, typical, subckt, studies, derates = inputs
    return experiment_markdown(record, typical, "made_up.lib", "made-up run", subckt, studies, derates, left_out)


def test_report_holds_both_pins_and_the_paper(report_inputs):
    text = markdown(report_inputs)
    assert "## 2. Input on pin A" in text and "## 3. Input on pin B" in text
    assert "| nominal path delay error | about 4% (simplified formulas) | -5.0% | -5.0% |" in text
    assert "left out of every written library, as signoff/pending lists it: left out: made up" in text
    assert "| sigma over delay of one gate | 5.7% (Table 1, NAND2 into 1 pF) | 2.5% | 2.3% |" in text


def test_report_with_a_stage_sigma_missing_fails(report_inputs):
    record, typical, subckt, studies, derates = report_inputs
    broken = Study(studies[0].pin, studies[0].side, studies[0].setting, figures(), 60.0)
    broken.figures[5].spice.sigma = None
    with pytest.raises(ExperimentError, match="sigma missing or not finite"):
        markdown((record, typical, subckt, [broken, studies[1]], derates))


def test_report_with_a_stage_missing_fails(report_inputs):
    record, typical, subckt, studies, derates = report_inputs
    broken = Study(studies[0].pin, studies[0].side, studies[0].setting, figures()[:-1], 60.0)
    with pytest.raises(ExperimentError, match="0 figure sets at stage 4 for the input fall"):
        markdown((record, typical, subckt, [broken, studies[1]], derates))


def test_report_with_a_stage_sigma_not_finite_fails(report_inputs):
    record, typical, subckt, studies, derates = report_inputs
    broken = Study(studies[0].pin, studies[0].side, studies[0].setting, figures(), 60.0)
    broken.figures[2].sta.table_rss = float("nan")
    with pytest.raises(ExperimentError, match="table_rss missing or not finite"):
        markdown((record, typical, subckt, [broken, studies[1]], derates))


def test_largest_keeps_the_sign_in_both_orders():
    assert largest([-0.3, 0.2]) == -0.3
    assert largest([0.2, -0.3]) == -0.3
    assert largest([0.3, -0.2]) == 0.3
    assert largest([-0.2, 0.3]) == 0.3
    with pytest.raises(ExperimentError):
        largest([])


def test_correlation_share_by_hand():
    assert correlation_share(SpiceStage("rise", 1.0, 1.0, 3.0, 1.0, 6.0, 2.0)) == pytest.approx(0.25)
    with pytest.raises(ExperimentError):
        correlation_share(SpiceStage("rise", 1.0, 1.0, 3.0, 1.0, 2.0, 2.0))


def test_combine_needs_every_stage():
    spice = {(launch, stage): None for launch in ("rise", "fall") for stage in (1, 2)}
    sta = dict(spice)
    del sta["fall", 2]
    with pytest.raises(ExperimentError, match="OpenSTA gave no figures at stage 2 for the input fall"):
        combine(spice, sta, 2)
