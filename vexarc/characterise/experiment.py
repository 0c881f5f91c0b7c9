# ==============================================================================
# experiment.py  Four-NAND2 chain of the statistical delay paper
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from vexarc.characterise.aocv import (SAMPLES as AOCV_SAMPLES, WRITTEN_SEED as AOCV_SEED, ChainSetting,
                                      chain_setting, chain_window, fitted, run_chains)
from vexarc.characterise.depth import EDGES, QUANTILE, ChainSamples, DepthError, depth_points, stage_delays
from vexarc.characterise.nominal import kit_grid, members

CELL       = "sg13g2_nand2_1"
OUTPUT     = "Y"
STAGES     = 4
SAMPLES    = 100            # the paper's sample count
SEED       = 8000           # apart from the library's seeds, so no chain sample repeats a table's draws
PINS       = ("A", "B")     # A drives the NMOS nearest the output, as in the paper; B the one nearest ground
CHAIN_SLEW = 1              # kit slew 2 (96.6 ps), the chain input edge
AGREEMENT  = 2e-15          # OpenSTA prints 1 fs; early and late shifts of one path must agree to this (s)


class ExperimentError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figures per stage
# ------------------------------------------------------------------------------

@dataclass
class SpiceStage:
    end: str                    # output edge of this stage
    nominal: float              # nominal models (s)
    mean: float                 # Monte Carlo mean of the arrival at the stage output (s)
    sigma: float                # Monte Carlo sigma of that arrival (s)
    stage_sigma: float          # Monte Carlo sigma of this stage's own delay (s)
    stage_sum: float            # sum of the stage sigmas up to here (s)
    stage_rss: float            # root-sum-square of them (s)


@dataclass
class TimedStage:
    nominal: float              # OpenSTA arrival, scalar mode (s)
    table_sigma: float          # this stage's library sigma as OpenSTA applies it (s)
    table_sum: float            # sum of the library stage sigmas up to here (s)
    table_rss: float            # path sigma of OpenSTA's pocv normal mode (s)
    aocv_mean: float            # midpoint of the late and early derated arrivals (s)
    aocv_sigma: float           # late minus early derated arrival over 2 x 3 (s)


@dataclass
class StageFigures:
    launch: str                 # chain input edge
    stage: int
    spice: SpiceStage
    sta: TimedStage

    @property
    def nominal_error(self) -> float:
        return self.sta.nominal / self.spice.nominal - 1.0

    @property
    def mean_error(self) -> float:
        return self.sta.nominal / self.spice.mean - 1.0

    def sigma_error(self, predicted: float) -> float:
        return predicted / self.spice.sigma - 1.0

    @property
    def stage_sigma_error(self) -> float:
        return self.sta.table_sigma / self.spice.stage_sigma - 1.0


def spice_stages(nominal: ChainSamples, run: ChainSamples) -> dict:
    """(launch, stage) -> SpiceStage from the nominal chain and its Monte Carlo."""
    try:
        points = depth_points(nominal, run)
    except DepthError as error:
        raise ExperimentError(str(error)) from None
    stages = {}
    for launch in EDGES:
        own = stage_delays(run.arrivals[launch]).std(axis=0, ddof=1)
        for point in (point for point in points if point.launch == launch):
            if not point.sigma > 0 or not own[point.depth - 1] > 0:
                raise ExperimentError(f"no spread across samples at stage {point.depth} for the input {launch}")
            stages[launch, point.depth] = SpiceStage(point.end, point.nominal, point.mean, point.sigma,
                                                     float(own[point.depth - 1]), point.stage_sum, point.stage_rss)
    return stages


def _arrival(timed: dict, key: tuple, mode: str) -> float:
    if key not in timed:
        raise ExperimentError(f"OpenSTA's {mode} run holds no path {' '.join(map(str, key))}")
    return timed[key].arrival


def _shift(scalar: dict, normal: dict, key: tuple) -> float:
    """Path sigma that normal mode adds to one scalar arrival, the same in both senses (s)."""
    quantile = normal["quantile",]
    late = (_arrival(normal, (*key, "late"), "normal") - _arrival(scalar, (*key, "late"), "scalar")) / quantile
    early = (_arrival(scalar, (*key, "early"), "scalar") - _arrival(normal, (*key, "early"), "normal")) / quantile
    if abs(late - early) > AGREEMENT:
        raise ExperimentError(f"OpenSTA's normal mode moved the late and early arrivals of {key} by different "
                              f"sigmas ({late * 1e12:.4f} and {early * 1e12:.4f} ps)")
    return 0.5 * (late + early)


def timed_stages(scalar: dict, normal: dict, depth: int) -> dict:
    """(launch, stage) -> TimedStage from OpenSTA's scalar run (with derates) and its normal mode run.

    Normal mode adds the stage variances along a path, so each stage's own sigma is
    the root of the difference of the path variances at its output and its input.
    """
    stages = {}
    for launch in EDGES:
        before, total = 0.0, 0.0
        for stage in range(1, depth + 1):
            key = ("nominal", stage, launch)
            nominal = _arrival(scalar, (*key, "late"), "scalar")
            if abs(nominal - _arrival(scalar, (*key, "early"), "scalar")) > AGREEMENT:
                raise ExperimentError(f"scalar mode gave different late and early arrivals at stage {stage} "
                                      f"for the input {launch}")
            rss = _shift(scalar, normal, key)
            variance = rss ** 2 - before ** 2
            if variance < 0:
                raise ExperimentError(f"OpenSTA's path sigma falls from {before * 1e12:.4f} to {rss * 1e12:.4f} ps "
                                      f"at stage {stage} for the input {launch}")
            own = float(np.sqrt(variance))
            total += own
            late = _arrival(scalar, ("derated", stage, launch, "late"), "scalar")
            early = _arrival(scalar, ("derated", stage, launch, "early"), "scalar")
            stages[launch, stage] = TimedStage(nominal, own, total, rss, 0.5 * (late + early),
                                               (late - early) / (2 * QUANTILE))
            before = rss
    return stages


def combine(spice: dict, sta: dict, depth: int) -> list:
    figures = []
    for launch in EDGES:
        for stage in range(1, depth + 1):
            for name, found in (("ngspice", spice), ("OpenSTA", sta)):
                if (launch, stage) not in found:
                    raise ExperimentError(f"{name} gave no figures at stage {stage} for the input {launch}")
            figures.append(StageFigures(launch, stage, spice[launch, stage], sta[launch, stage]))
    return figures


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Study:
    pin: str
    side: dict
    setting: ChainSetting
    figures: list               # StageFigures per input edge and stage
    core_seconds: float


@dataclass
class DepthTable:
    setting: ChainSetting       # the AOCV stage's chain of the cell
    table: dict                 # (output edge, sense) -> derates at depths 1 to 8
    samples: int
    seed: int
    core_seconds: float


def member_of(logic, pin: str):
    found = [member for member in members(logic) if member.pin == pin and member.output == OUTPUT]
    if len(found) != 1:
        raise ExperimentError(f"{logic.cell} {pin}-{OUTPUT} has {len(found)} sensitising assignments, not one")
    return found[0]


def depth_table(runner, corner, header, subckt, result) -> DepthTable:
    """The derates that the AOCV stage fits for the cell, from its own chain and seed."""
    setting = chain_setting(result, header)
    nominal = run_chains(runner, corner, header, {CELL: subckt}, {CELL: setting}, None,
                         f"ngspice {corner.name} AOCV nominal chain of {CELL}")[CELL]
    run = run_chains(runner, corner, header, {CELL: subckt}, {CELL: setting}, AOCV_SEED,
                     f"ngspice {corner.name} AOCV chain Monte Carlo of {CELL}", AOCV_SAMPLES)[CELL]
    derates = fitted(CELL, setting, nominal, run)
    return DepthTable(setting, derates.table, AOCV_SAMPLES, AOCV_SEED, derates.core_seconds)


def run_study(runner, corner, header, subckt, logic, pin: str, time_chain, table: dict) -> Study:
    """One pin's four-stage chain: OpenSTA first, whose arrivals set the deck window, then ngspice.

    time_chain(member, table, mode) gives OpenSTA's paths of the chain on the written library.
    """
    member = member_of(logic, pin)
    scalar = time_chain(member, table, "scalar")
    normal = time_chain(member, None, "normal")
    slew = kit_grid(header).slews[CHAIN_SLEW]
    predicted = {launch: [(scalar["nominal", stage, launch, "late"].arrival,
                           scalar["nominal", stage, launch, "late"].end.slew) for stage in range(1, STAGES + 1)]
                 for launch in EDGES}
    if any(transition is None for stages in predicted.values() for _, transition in stages):
        raise ExperimentError(f"OpenSTA printed no slew at a stage output of the {pin} chain")
    window, step = chain_window(slew, predicted, header)
    setting = ChainSetting(member, STAGES, slew, 0.0, window, step, load_copy=True)

    label = f"{CELL}/{pin}"
    nominal = run_chains(runner, corner, header, {label: subckt}, {label: setting}, None,
                         f"ngspice {corner.name} four-stage {label} nominal")[label]
    run = run_chains(runner, corner, header, {label: subckt}, {label: setting}, SEED,
                     f"ngspice {corner.name} four-stage {label} Monte Carlo", SAMPLES)[label]
    figures = combine(spice_stages(nominal.samples, run.samples), timed_stages(scalar, normal, STAGES), STAGES)
    return Study(pin, dict(member.side), setting, figures, nominal.core_seconds + run.core_seconds)
