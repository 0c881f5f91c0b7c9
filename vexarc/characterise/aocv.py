# ==============================================================================
# aocv.py  AOCV depth derates from chain Monte Carlo
# ==============================================================================

import hashlib
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vexarc.characterise.depth import (DEPTH, EDGES, SENSES, ChainSamples, DepthError, Fit, depth_points,
                                       derate_table, edge_parts, fit_derates)
from vexarc.characterise.nominal import kit_grid
from vexarc.characterise.pocv import (PocvError, deck_sections, member_from_json, member_json,
                                      require_mismatch)
from vexarc.measure.chain import chain_request, measure_chain
from vexarc.measure.edges import output_edge
from vexarc.measure.interpolate import bilinear
from vexarc.report.pending import corner_items
from vexarc.spice.deck import chain_deck, edge_scale, on_grid, ramp_scale
from vexarc.spice.runner import Job

SAMPLES          = 200
WRITTEN_SEED     = 1000
CHECK_SEED       = 5000
SPREAD_SEEDS     = (2000, 3000, 4000)
CHAIN_SLEW       = 1            # kit slew 2 (96.6 ps), the chain input edge
CHAIN_LOAD       = 1            # kit load 2 (23.4 fF), extra on every stage output
WINDOW_ARRIVAL   = 1.5          # window per edge: the edge, 1.5 times the last arrival, 3 last edges
WINDOW_RAMPS     = 3.0
STEP_SHARE       = 0.05         # maximum step: 5% of the fastest stage's kit ramp, within 2 to 10 ps
LEAST_STEP       = 2e-12
MOST_STEP        = 10e-12
WHOLE_PERCENT    = 10.0
VARIATION_PERCENT = 15.0
VARIATION_SECONDS = 1e-12
CHECK_PERCENT    = 25.0
CI_CHAIN         = "sg13g2_nand4_1"
DERATE_SOURCE    = ("mean plus or minus 3 sigma over nominal of an eight-stage chain of each cell through its "
                    "slowest arc, 200 samples of the kit's mismatch section ({section}), fitted against depth as "
                    "m plus or minus k sqrt((1 + (d - 1) rho) / d) per output edge")


class AocvError(Exception):
    pass


# ------------------------------------------------------------------------------
# Chain set-up
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class ChainSetting:
    member: object              # Member whose arc links the stages
    depth: int
    slew: float                 # chain input table slew (s)
    extra: float                # added on every stage output (F)
    window: float               # per input edge (s)
    step: float                 # maximum time step (s)
    load_copy: bool = False     # one more copy of the cell on the last stage output


def _lookup(result, member, kind: str, slew: float, load: float) -> float:
    measured = result.values.get(member, {})
    grid = result.grid
    try:
        table = [[measured[(s, l)][kind] for l in grid.loads] for s in grid.slews]
    except KeyError:
        raise AocvError(f"{member.label}: no nominal {kind} on the whole grid of {result.cell}") from None
    return bilinear(grid.slews, grid.loads, table, slew, load)


def slowest_member(result, slew: float, extra: float):
    """The member with the largest rise plus fall delay at the chain's operating point."""
    members = list(result.values)
    if not members:
        raise AocvError(f"{result.cell} has no measured members")
    totals = []
    for member in members:
        capacitance = result.capacitance[member.pin]
        load = extra + 0.5 * (capacitance["rise"] + capacitance["fall"])
        totals.append(_lookup(result, member, "cell_rise", slew, load)
                      + _lookup(result, member, "cell_fall", slew, load))
    return members[int(np.argmax(totals))]


def predicted_chain(result, member, depth: int, slew: float, extra: float) -> dict:
    """launch edge -> (arrival, transition) per stage from the member's nominal tables (s)."""
    predicted = {}
    for launch in EDGES:
        stages, arrival, into, ramp = [], 0.0, launch, slew
        for stage in range(depth):
            out = output_edge(into, member.sense)
            load = extra + (result.capacitance[member.pin][out] if stage < depth - 1 else 0.0)
            arrival += _lookup(result, member, f"cell_{out}", ramp, load)
            ramp = _lookup(result, member, f"{out}_transition", ramp, load)
            stages.append((arrival, ramp))
            into = out
        predicted[launch] = stages
    return predicted


def chain_setting(result, header, member=None, depth: int = DEPTH) -> ChainSetting:
    """The window and step of a cell's chain decks, set from its nominal tables, so every sample shares them."""
    kit = kit_grid(header)
    slew, extra = kit.slews[CHAIN_SLEW], kit.loads[CHAIN_LOAD]
    member = member or slowest_member(result, slew, extra)
    window, step = chain_window(slew, predicted_chain(result, member, depth, slew, extra), header)
    return ChainSetting(member, depth, slew, extra, window, step)


def chain_window(slew: float, predicted: dict, header) -> tuple[float, float]:
    """Window per input edge and maximum step of a chain deck (s).

    predicted: launch edge -> (arrival, transition) at every stage output (s).
    The window holds whole input edges, and the step follows the kit's ramp convention.
    """
    scale, ramp = edge_scale(header), ramp_scale(header)
    last_arrival = max(stages[-1][0] for stages in predicted.values())
    last_slew = max(stages[-1][1] for stages in predicted.values())
    window = slew * scale + WINDOW_ARRIVAL * last_arrival + WINDOW_RAMPS * last_slew * scale
    window = on_grid(math.ceil(window / 10e-12) * 10e-12)
    fastest = min(transition for stages in predicted.values() for _, transition in stages)
    step = min(MOST_STEP, max(LEAST_STEP, STEP_SHARE * fastest * ramp))
    return window, round(step / 1e-13) * 1e-13


# ------------------------------------------------------------------------------
# Chain jobs
# ------------------------------------------------------------------------------

def chain_job(setting: ChainSetting, subckt, corner, header, seed) -> Job:
    """seed None gives the nominal chain."""
    member = setting.member
    deck, plan = chain_deck(subckt, member.pin, member.output, dict(member.side), setting.depth, setting.extra,
                            setting.slew, setting.window, setting.step, corner, header, seed, setting.load_copy)
    if seed is None:
        sections = deck_sections(deck)
        if sections != [corner.section]:
            raise AocvError(f"nominal chain deck names {sections}, not {corner.section}")
    else:
        try:
            require_mismatch(deck)
        except PocvError as error:
            raise AocvError(str(error)) from None
    request = chain_request(plan, corner.vdd, member.sense, header)
    digest = hashlib.sha256(deck.encode()).hexdigest()[:10]
    job = Job(f"chain_{member.label}_{'nominal' if seed is None else seed}_{digest}", deck, request, measure_chain)
    job.setting, job.seed = setting, seed
    return job


@dataclass
class ChainRun:
    setting: ChainSetting
    seed: object                # base seed, or None for the nominal chain
    samples: ChainSamples
    core_seconds: float = 0.0


def collect(setting: ChainSetting, jobs: list, results: dict, base_seed) -> ChainRun:
    if not jobs:
        raise AocvError(f"{setting.member.label}: no chain decks")
    arrivals, outputs, seconds = {launch: [] for launch in EDGES}, {}, 0.0
    for job in jobs:
        outcome = results[job.name]
        seconds += outcome.seconds
        found = outcome.result["edges"]
        if [edge["input"] for edge in found] != list(EDGES):
            raise AocvError(f"{job.name}: chain edges {[edge['input'] for edge in found]}, not rise then fall")
        for edge, asked in zip(found, job.request["edges"]):
            if len(edge["arrivals"]) != setting.depth:
                raise AocvError(f"{job.name}: {len(edge['arrivals'])} arrivals for {setting.depth} stages")
            arrivals[edge["input"]].append(edge["arrivals"])
            outputs[edge["input"]] = list(asked["outputs"])
    samples = ChainSamples({launch: np.array(values) for launch, values in arrivals.items()}, outputs)
    return ChainRun(setting, base_seed, samples, seconds)


def run_chains(runner, corner, header, subckts: dict, settings: dict, base_seed, label: str,
               samples: int = SAMPLES) -> dict:
    """cell -> ChainRun, every cell's decks in one pool; base_seed None runs the nominal chain once."""
    jobs = []
    for cell, setting in settings.items():
        seeds = [None] if base_seed is None else [base_seed + number for number in range(samples)]
        jobs += [chain_job(setting, subckts[cell], corner, header, seed) for seed in seeds]
        for job in jobs[-len(seeds):]:
            job.cell = cell
    results = runner.run(jobs, label)
    return {cell: collect(setting, [job for job in jobs if job.cell == cell], results, base_seed)
            for cell, setting in settings.items()}


# ------------------------------------------------------------------------------
# Written derates
# ------------------------------------------------------------------------------

@dataclass
class CellDerates:
    cell: str
    setting: ChainSetting
    points: list                # DepthPoint per launch edge and depth, written seed
    fit: Fit
    table: dict                 # (output edge, sense) -> derates at depths 1 to DEPTH
    core_seconds: float = 0.0


def fitted(cell: str, setting: ChainSetting, nominal: ChainRun, run: ChainRun) -> CellDerates:
    try:
        points = depth_points(nominal.samples, run.samples)
        fit = fit_derates(points, edge_parts(nominal.samples))
    except DepthError as error:
        raise AocvError(f"{cell} (seed {run.seed}): {error}") from None
    return CellDerates(cell, setting, points, fit, derate_table(fit), run.core_seconds + nominal.core_seconds)


LEFT_OUT = "project:left_out:aocv/"


def left_out_cells(rows: list, corner: str) -> dict:
    """CELL -> reason of every pending row that leaves a cell's depth derates out at a corner, with its
    measured error; a row project:left_out:aocv/CELL holds at every corner, and CELL/CORNER at one."""
    return corner_items(rows, LEFT_OUT, corner)


def selected_cells(results: dict, entries: list, left_out=()) -> list:
    """Written cells that the configuration's aocv entries name; a named cell must be written and not left out."""
    named = [cell for cell in entries if cell != "*"]
    missing = [cell for cell in named if cell not in results]
    if missing:
        raise AocvError(f"aocv entries {missing} name no written cell (left out of the library, or not configured)")
    dropped = [cell for cell in named if cell in left_out]
    if dropped:
        raise AocvError(f"aocv entries {dropped} name cells whose derates signoff/pending leaves out")
    chosen = list(results) if "*" in entries else named
    return [cell for cell in results if cell in chosen and cell not in left_out]


def setting_json(setting: ChainSetting) -> dict:
    return {"member": member_json(setting.member), "depth": setting.depth, "slew": setting.slew,
            "extra": setting.extra, "window": setting.window, "step": setting.step}


def setting_from_json(data: dict) -> ChainSetting:
    return ChainSetting(member_from_json(data["member"]), int(data["depth"]), float(data["slew"]),
                        float(data["extra"]), float(data["window"]), float(data["step"]))


def table_json(table: dict) -> dict:
    return {f"{edge}/{sense}": list(values) for (edge, sense), values in table.items()}


def write_derates(runner, corner, header, subckts: dict, results: dict, entries: list, record_path: Path,
                  left_out: dict = None, log=print) -> dict:
    """cell -> CellDerates of every selected written cell; each result gets its table as .derates.

    left_out: cell -> reason, from the pending list; such a cell's chain is not run.
    """
    cells = selected_cells(results, entries, left_out or {})
    left_out = {cell: reason for cell, reason in (left_out or {}).items() if cell in results and "*" in entries}
    for cell in sorted(left_out):
        log(f"  AOCV at {corner.name}: depth derates of {cell} left out, as signoff/pending lists it")
    settings = {cell: chain_setting(results[cell], header) for cell in cells}
    for cell, setting in settings.items():
        log(f"  AOCV at {corner.name}: {cell} chain of {setting.depth} through {setting.member.label}, "
            f"window {setting.window * 1e9:.2f} ns an edge, step {setting.step * 1e12:.1f} ps")
    nominal = run_chains(runner, corner, header, subckts, settings, None, f"ngspice {corner.name} AOCV nominal chains")
    chains = f"{len(cells)} chain" + ("" if len(cells) == 1 else "s")
    log(f"  AOCV at {corner.name}: {chains}, {SAMPLES} samples each from seed {WRITTEN_SEED}, "
        f"{corner.mismatch_section}")
    runs = run_chains(runner, corner, header, subckts, settings, WRITTEN_SEED,
                      f"ngspice {corner.name} AOCV chain Monte Carlo")

    derates = {}
    for cell in cells:
        derates[cell] = fitted(cell, settings[cell], nominal[cell], runs[cell])
        results[cell].derates = derates[cell].table

    record = {"corner": corner.name, "section": corner.mismatch_section, "samples": SAMPLES, "seed": WRITTEN_SEED,
              "left_out": left_out,
              "cells": [{"cell": cell, "setting": setting_json(item.setting),
                         "fit": {edge: {"m": value.m, "k": value.k, "rho": value.rho}
                                 for edge, value in item.fit.edges.items()},
                         "rms": item.fit.rms, "worst": item.fit.worst, "table": table_json(item.table),
                         "core_seconds": item.core_seconds}
                        for cell, item in derates.items()]}
    record_path.parent.mkdir(parents=True, exist_ok=True)
    record_path.write_text(json.dumps(record, indent=2) + "\n")
    return derates


def read_record(path: Path) -> dict:
    path = Path(path)
    if not path.exists():
        raise AocvError(f"{path} does not exist; the AOCV stage of vexarc run writes it")
    try:
        record = json.loads(path.read_text())
        for cell in record["cells"]:
            cell["setting"] = setting_from_json(cell["setting"])
    except (ValueError, KeyError, TypeError) as error:
        raise AocvError(f"{path} could not be read: {error}") from None
    return record


# ------------------------------------------------------------------------------
# Playback gates
# ------------------------------------------------------------------------------

def variation_bound(value: float, percent: float) -> float:
    return max(percent / 100 * abs(value), VARIATION_SECONDS)


@dataclass
class PlaybackPoint:
    cell: str
    depth: int
    launch: str                 # chain input edge
    end: str                    # output edge of the last stage
    sense: str
    sta_nominal: float          # OpenSTA arrival without derates (s)
    sta_derated: float          # with the AOCV table at this depth (s)
    spice_nominal: float        # nominal chain (s)
    fitted: float               # mean plus or minus 3 sigma, written seed (s)
    check: float                # mean plus or minus 3 sigma, check seed (s)

    @property
    def nominal_error(self) -> float:
        return self.sta_nominal / self.spice_nominal - 1.0

    @property
    def nominal_fails(self) -> bool:
        return abs(self.nominal_error) > WHOLE_PERCENT / 100

    @property
    def whole_error(self) -> float:
        return self.sta_derated / self.check - 1.0

    @property
    def whole_fails(self) -> bool:
        return abs(self.whole_error) > WHOLE_PERCENT / 100

    @property
    def variation(self) -> float:
        return self.sta_derated - self.sta_nominal

    @property
    def fitted_variation(self) -> float:
        return self.fitted - self.spice_nominal

    @property
    def variation_error(self) -> float:
        return self.variation - self.fitted_variation

    @property
    def variation_bound(self) -> float:
        return variation_bound(self.fitted_variation, VARIATION_PERCENT)

    @property
    def variation_fails(self) -> bool:
        return abs(self.variation_error) > self.variation_bound

    @property
    def check_variation(self) -> float:
        return self.check - self.spice_nominal

    @property
    def check_error(self) -> float:
        return self.variation - self.check_variation

    @property
    def check_bound(self) -> float:
        return variation_bound(self.check_variation, CHECK_PERCENT)

    @property
    def check_fails(self) -> bool:
        return abs(self.check_error) > self.check_bound


def playback_points(cell: str, arrivals: dict, fitted_points: list, check_points: list) -> list:
    """arrivals: (depth, launch, sense) -> (nominal, derated) OpenSTA arrivals (s)."""
    by_fit = {(point.launch, point.depth): point for point in fitted_points}
    by_check = {(point.launch, point.depth): point for point in check_points}
    points = []
    for launch in EDGES:
        for depth in range(1, DEPTH + 1):
            if (launch, depth) not in by_fit or (launch, depth) not in by_check:
                raise AocvError(f"{cell}: no Monte Carlo path at depth {depth} for the input {launch}")
            fit, check = by_fit[launch, depth], by_check[launch, depth]
            for sense in SENSES:
                if (depth, launch, sense) not in arrivals:
                    raise AocvError(f"{cell}: OpenSTA gave no {sense} arrival at depth {depth} for the input {launch}")
                sta_nominal, sta_derated = arrivals[depth, launch, sense]
                points.append(PlaybackPoint(cell, depth, launch, fit.end, sense, sta_nominal, sta_derated,
                                            fit.nominal, fit.bound(sense), check.bound(sense)))
    return points


@dataclass
class CellCheck:
    cell: str
    setting: ChainSetting
    table: dict                 # (output edge, sense) -> derates read back from the AOCV file
    fitted: CellDerates         # written seed, fitted again from the cache
    check_points: list          # DepthPoint per launch edge and depth, check seed
    playback: list = field(default_factory=list)
    check_seconds: float = 0.0


@dataclass
class AocvCheck:
    corner: str
    section: str
    cells: list
    spread: dict = field(default_factory=dict)       # base seed -> DepthPoint list of the CI chain
    left_out: dict = field(default_factory=dict)     # cell -> pending reason, derates not written

    @property
    def failures(self) -> list:
        return [(gate, point) for cell in self.cells for point in cell.playback
                for gate, fails in (("nominal chain", point.nominal_fails), ("whole path", point.whole_fails),
                                    ("variation part", point.variation_fails),
                                    ("check-seed variation part", point.check_fails)) if fails]


def same_tables(library_name: str, aocv: dict, liberty: dict, cells: list) -> None:
    """Every cell's AOCV file entry must equal its Liberty ocv_derate group, value for value."""
    extra = sorted(set(aocv) - set(cells)) + sorted(set(liberty) - set(cells))
    if extra:
        raise AocvError(f"depth tables for {sorted(set(extra))}, which the AOCV record does not hold")
    for cell in cells:
        if cell not in aocv:
            raise AocvError(f"the AOCV file of {library_name} has no table for {cell}")
        if cell not in liberty:
            raise AocvError(f"the Liberty {library_name} has no ocv_derate group for {cell}")
        if set(aocv[cell]) != set(liberty[cell]):
            raise AocvError(f"{cell}: the AOCV file holds {sorted(aocv[cell])}, the Liberty {sorted(liberty[cell])}")
        for key in sorted(aocv[cell]):
            if list(aocv[cell][key]) != list(liberty[cell][key]):
                raise AocvError(f"{cell} {key[0]} {key[1]}: the Liberty ocv_derate values "
                                f"{liberty[cell][key]} differ from the AOCV file's {aocv[cell][key]}")


def check_library(runner, corner, header, subckts: dict, record: dict, aocv: dict, liberty: dict,
                  library: Path, folder: Path, play, spread: bool = False) -> AocvCheck:
    """Both playback gates and the check-seed gate on every chain that the AOCV stage wrote.

    aocv: cell -> (edge, sense) -> values, read back from the AOCV file; liberty: the same from
    the Liberty ocv_derate groups; play: the OpenSTA playback of one chain.
    """
    cells = [entry["cell"] for entry in record["cells"]]
    same_tables(library.stem, aocv, liberty, cells)
    settings = {entry["cell"]: entry["setting"] for entry in record["cells"]}
    for cell, setting in settings.items():
        if setting.extra != kit_grid(header).loads[CHAIN_LOAD] or setting.slew != kit_grid(header).slews[CHAIN_SLEW]:
            raise AocvError(f"{cell}: the AOCV record's chain is not at the kit's second slew and load")

    nominal = run_chains(runner, corner, header, subckts, settings, None, f"ngspice {corner.name} AOCV nominal chains")
    written = run_chains(runner, corner, header, subckts, settings, record["seed"],
                         f"ngspice {corner.name} AOCV written seed")
    check = run_chains(runner, corner, header, subckts, settings, CHECK_SEED,
                       f"ngspice {corner.name} AOCV check seed")
    result = AocvCheck(corner.name, record["section"], [], left_out=dict(record.get("left_out", {})))
    for cell, setting in settings.items():
        derates = fitted(cell, setting, nominal[cell], written[cell])
        try:
            check_points = depth_points(nominal[cell].samples, check[cell].samples)
        except DepthError as error:
            raise AocvError(f"{cell} (seed {CHECK_SEED}): {error}") from None
        entry = CellCheck(cell, setting, aocv[cell], derates, check_points, check_seconds=check[cell].core_seconds)
        arrivals = play(library, setting, aocv[cell], folder / cell)
        entry.playback = playback_points(cell, arrivals, derates.points, check_points)
        result.cells.append(entry)

    if spread:
        if CI_CHAIN not in settings:
            raise AocvError(f"the seed spread runs on the {CI_CHAIN} chain, which the AOCV record does not hold")
        chosen = {CI_CHAIN: settings[CI_CHAIN]}
        result.spread = {record["seed"]: next(cell.fitted.points for cell in result.cells if cell.cell == CI_CHAIN),
                         CHECK_SEED: next(cell.check_points for cell in result.cells if cell.cell == CI_CHAIN)}
        for seed in SPREAD_SEEDS:
            run = run_chains(runner, corner, header, subckts, chosen, seed,
                             f"ngspice {corner.name} AOCV spread seed {seed}")[CI_CHAIN]
            result.spread[seed] = depth_points(nominal[CI_CHAIN].samples, run.samples)
    return result


@dataclass
class VariationSpread:
    launch: str
    depth: int
    sense: str
    values: list                # variation part per seed (s)

    @property
    def relative(self) -> float:
        """Standard deviation over seeds over the mean's size."""
        values = np.array(self.values)
        return float(values.std(ddof=1) / abs(values.mean()))


def variation_spread(spread: dict) -> list:
    """Seed-to-seed spread of mean plus or minus 3 sigma minus nominal, per launch edge, depth and sense."""
    if len(spread) < 3:
        raise AocvError(f"a seed spread needs at least three seeds, got {len(spread)}")
    keyed = [{(point.launch, point.depth): point for point in points} for points in spread.values()]
    found = []
    for launch in EDGES:
        for depth in range(1, DEPTH + 1):
            for sense in SENSES:
                values = []
                for points in keyed:
                    if (launch, depth) not in points:
                        raise AocvError(f"a spread seed has no path at depth {depth} for the input {launch}")
                    point = points[launch, depth]
                    values.append(point.bound(sense) - point.nominal)
                found.append(VariationSpread(launch, depth, sense, values))
    return found
