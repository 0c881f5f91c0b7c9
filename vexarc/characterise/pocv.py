# ==============================================================================
# pocv.py  POCV sigma tables from mismatch Monte Carlo
# ==============================================================================

import hashlib
import json
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from vexarc.characterise.nominal import Grid, Member, centre_grid, kit_grid
from vexarc.characterise.sigma import SigmaError, check_draws, estimate, standardise
from vexarc.kit.mismatch import Mismatch
from vexarc.measure.interpolate import bilinear
from vexarc.measure.sample import measure_sample, sample_request
from vexarc.report.pending import corner_items
from vexarc.spice.deck import (MISMATCH_PARAMETERS, SAMPLE_RAW, device_params, device_path, montecarlo_deck,
                               ramp_scale)
from vexarc.spice.runner import Job
from vexarc.sta.pocv import applied_sigma

SAMPLES        = 200
WRITTEN_SEED   = 1000
CHECK_SEED     = 5000
SPREAD_SEEDS   = (2000, 3000, 4000)
SIGMA_SLEWS    = (0, 2, 3, 4, 5, 6)     # kit slews 1, 3, 4, 5, 6 and 7 (indices into the kit grid)
SIGMA_LOADS    = (0, 1, 2, 4, 6)        # kit loads 1, 2, 3, 5 and 7
SIGMA_KINDS    = ("cell_rise", "cell_fall")
RESEED_PERCENT = 15.0
RESEED_SECONDS = 1e-12
STA_PERCENT    = 15.0
CI_ARC         = ("sg13g2_nand4_1", "D", "Y")
SOURCE         = ("from the kit's mismatch section of the corner's process ({section}), which draws delvto, "
                  "factuo, w and l of every device. The global statistical section is not used, because the "
                  "corners cover die-to-die variation. Transition sigma is not written, because its table misses "
                  "the reseed bound between grid points")

KIND_EDGE = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}


class PocvError(Exception):
    pass


# ------------------------------------------------------------------------------
# Grid and members
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class SigmaGrid:
    slews: tuple
    loads: tuple

    def points(self) -> list:
        return [(slew, load) for slew in self.slews for load in self.loads]


def sigma_grid(header) -> SigmaGrid:
    kit = kit_grid(header)
    return SigmaGrid(tuple(kit.slews[i] for i in SIGMA_SLEWS), tuple(kit.loads[i] for i in SIGMA_LOADS))


def centres(grid: SigmaGrid, header) -> SigmaGrid:
    """The points midway between the grid's, on the PWL time grid as the nominal centres are."""
    centre = centre_grid(Grid(list(grid.slews), list(grid.loads)), ramp_scale(header))
    return SigmaGrid(tuple(centre.slews), tuple(centre.loads))


def gate_point(grid: SigmaGrid) -> tuple:
    """The slowest slew and largest load, where sigma is tens of picoseconds."""
    return grid.slews[-1], grid.loads[-1]


def written_runs(grid: SigmaGrid) -> list:
    return [(load, list(grid.slews)) for load in grid.loads]


def check_runs(grid: SigmaGrid, centre: SigmaGrid) -> list:
    return written_runs(grid) + [(load, list(centre.slews)) for load in centre.loads]


LEFT_OUT = "project:left_out:sigma/"


def left_out_pins(rows: list, corner: str) -> set:
    """CELL/PIN of every pending row that leaves a pin's sigma tables out at a corner, with its measured
    error; a row project:left_out:sigma/CELL/PIN holds at every corner, and CELL/PIN/CORNER at one."""
    return set(corner_items(rows, LEFT_OUT, corner))


def selected_groups(results: dict, entries: list, left_out: set = frozenset()) -> list:
    """(cell, group) of every written timing group that the configuration's pocv entries name.

    A pin whose sigma stands on the pending list as left out is not written.
    """
    chosen, matched = [], set()
    for cell, result in results.items():
        for group in result.groups:
            if f"{cell}/{group.pin}" in left_out:
                continue
            for entry in entries:
                if entry == "*" or entry == f"{cell}/{group.pin}":
                    chosen.append((cell, group))
                    matched.add(entry)
                    break
    unmatched = [entry for entry in entries if entry not in matched]
    if unmatched:
        raise PocvError(f"pocv entries {unmatched} name no timing group of a written cell")
    return chosen


def slowest_members(group, values: dict, grid: SigmaGrid) -> dict:
    """Per output edge, the member whose delay summed over the sigma grid is largest."""
    chosen = {}
    for edge in ("rise", "fall"):
        kind = f"cell_{edge}"
        totals = []
        for member in group.members:
            measured = values.get(member, {})
            missing = [point for point in grid.points() if point not in measured]
            if missing:
                raise PocvError(f"{member.label}: no nominal {kind} at {len(missing)} sigma grid points")
            totals.append(sum(measured[point][kind] for point in grid.points()))
        if not totals:
            raise PocvError(f"{group.label} has no members")
        chosen[edge] = group.members[int(np.argmax(totals))]
    return chosen


# ------------------------------------------------------------------------------
# Monte Carlo jobs
# ------------------------------------------------------------------------------

def draw_names(subckt) -> list:
    return [f"{device_path(device)[1]}_{parameter}" for device in subckt.devices for parameter in MISMATCH_PARAMETERS]


def deck_sections(deck: str) -> list:
    """The model section of every .lib line of a deck."""
    return [line.split()[2] for line in deck.splitlines() if line.lower().startswith(".lib ") and len(line.split()) >= 3]


def require_mismatch(deck: str) -> None:
    """A Monte Carlo deck must take its models from a _mismatch section, or every sample is the same."""
    sections = deck_sections(deck)
    if not sections or not all(section.lower().endswith("_mismatch") for section in sections):
        raise PocvError(f"Monte Carlo deck names {sections or 'no'} model sections, not a _mismatch section")


def sample_jobs(member: Member, subckt, runs: list, corner, header, base_seed: int,
                samples: int = SAMPLES) -> list:
    names = draw_names(subckt)
    jobs = []
    for number in range(samples):
        seed = base_seed + number
        deck, plans = montecarlo_deck(subckt, member.pin, member.output, dict(member.side), runs, corner, header,
                                      seed, number)
        require_mismatch(deck)
        request = sample_request(plans, corner.vdd, member.sense, header, names)
        digest = hashlib.sha256(deck.encode()).hexdigest()[:10]
        job = Job(f"mc_{member.label}_{seed}_{digest}", deck, request, measure_sample, written=SAMPLE_RAW)
        job.member, job.seed = member, base_seed
        jobs.append(job)
    return jobs


# ------------------------------------------------------------------------------
# Estimates
# ------------------------------------------------------------------------------

@dataclass
class MonteCarlo:
    member: Member
    seed: int                   # base seed
    values: dict                # (slew, load, kind) -> array over samples (s)
    standard: np.ndarray        # samples x terms, draws in kit sigmas
    names: list
    core_seconds: float = 0.0
    estimates: dict = field(default_factory=dict)

    def estimate(self, slew: float, load: float, kind: str):
        key = (slew, load, kind)
        if key not in self.values:
            raise PocvError(f"{self.member.label} (seed {self.seed}): no samples at {slew * 1e12:.4g} ps, "
                            f"{load * 1e15:.4g} fF for {kind}")
        if key not in self.estimates:
            try:
                self.estimates[key] = estimate(self.standard, self.values[key])
            except SigmaError as error:
                raise PocvError(f"{self.member.label} (seed {self.seed}) {kind} at {slew * 1e12:.4g} ps, "
                                f"{load * 1e15:.4g} fF: {error}") from None
        return self.estimates[key]

    def plain(self, slew: float, load: float, kind: str) -> float:
        return float(np.std(self.values[(slew, load, kind)], ddof=1))


def collect(member: Member, subckt, mismatch: Mismatch, jobs: list, results: dict) -> MonteCarlo:
    """Values per point and kind, and the standardised draws, over every sample job of one member and seed."""
    if not jobs:
        raise PocvError(f"{member.label}: no samples")
    names = draw_names(subckt)
    devices = {device_path(device)[1]: replace(device, params=device_params(subckt, device))
               for device in subckt.devices}
    nominal = np.array([mismatch.nominal(devices[name.rsplit("_", 1)[0]], name.rsplit("_", 1)[1]) for name in names])
    sigma = np.array([mismatch.sigma(devices[name.rsplit("_", 1)[0]], name.rsplit("_", 1)[1]) for name in names])

    values, draws, seconds = {}, [], 0.0
    for job in jobs:
        outcome = results[job.name]
        seconds += outcome.seconds
        for run, figures in zip(job.request["runs"], outcome.result["runs"]):
            for edge, figure in zip(run["edges"], figures):
                output = edge["output"]
                for kind, value in ((f"cell_{output}", figure["delay"]), (f"{output}_transition",
                                                                          figure["transition"])):
                    values.setdefault((edge["slew"], run["load"], kind), []).append(value)
        draws.append([outcome.result["draws"][name] for name in names])

    standard = standardise(np.array(draws), nominal, sigma)
    try:
        check_draws(standard, names)
    except SigmaError as error:
        raise PocvError(f"{member.label} (seed {jobs[0].seed}): {error}") from None
    counts = {len(samples) for samples in values.values()}
    if counts != {len(jobs)}:
        raise PocvError(f"{member.label}: points hold {sorted(counts)} samples for {len(jobs)} decks")
    return MonteCarlo(member, jobs[0].seed, {key: np.array(samples) for key, samples in values.items()},
                      standard, names, seconds)


def group_tables(chosen: dict, runs: dict, grid: SigmaGrid) -> dict:
    """kind -> sigma table [slew][load] (s), each kind from the member slowest in its output edge."""
    tables = {}
    for kind in SIGMA_KINDS:
        run = runs[chosen[KIND_EDGE[kind]]]
        tables[kind] = np.array([[run.estimate(slew, load, kind).sigma for load in grid.loads]
                                 for slew in grid.slews])
    return tables


# ------------------------------------------------------------------------------
# Written tables
# ------------------------------------------------------------------------------

def run_members(runner, corner, header, subckts: dict, mismatch: Mismatch, members: list, runs: list,
                base_seed: int, label: str, samples: int = SAMPLES) -> dict:
    """member -> MonteCarlo of one seed, all members in one pool."""
    jobs = []
    for member in members:
        jobs += sample_jobs(member, subckts[member.cell], runs, corner, header, base_seed, samples)
    results = runner.run(jobs, label)
    return {member: collect(member, subckts[member.cell], mismatch,
                            [job for job in jobs if job.member == member], results)
            for member in members}


def member_json(member: Member) -> dict:
    return {"cell": member.cell, "pin": member.pin, "output": member.output, "sense": member.sense,
            "side": [list(pair) for pair in member.side], "arc": member.arc, "klass": member.klass}


def member_from_json(data: dict) -> Member:
    return Member(data["cell"], data["pin"], data["output"], data["sense"],
                  tuple((name, value) for name, value in data["side"]), data["arc"], data["klass"])


def write_sigma(runner, corner, header, subckts: dict, mismatch: Mismatch, results: dict, entries: list,
                record_path: Path, left_out: set = frozenset(), log=print) -> dict:
    """Sigma tables on every selected written timing group; returns the member choice written to record_path."""
    grid = sigma_grid(header)
    selected = selected_groups(results, entries, left_out)
    for pin in sorted(left_out):
        log(f"  POCV at {corner.name}: sigma of {pin} left out, as signoff/pending lists it")
    chosen = {id(group): slowest_members(group, results[cell].values, grid) for cell, group in selected}
    members = list(dict.fromkeys(member for picks in chosen.values() for member in picks.values()))
    log(f"  POCV at {corner.name}: {len(selected)} timing groups, {len(members)} members, {SAMPLES} samples "
        f"each from seed {WRITTEN_SEED}, {corner.mismatch_section}")
    runs = run_members(runner, corner, header, subckts, mismatch, members, written_runs(grid), WRITTEN_SEED,
                       f"ngspice {corner.name} POCV Monte Carlo")

    groups = []
    for cell, group in selected:
        picks = chosen[id(group)]
        group.sigma = group_tables(picks, runs, grid)
        group.sigma_grid = grid
        groups.append({"cell": cell, "pin": group.pin, "output": group.output, "when": group.when,
                       "label": group.label, "members": {edge: member_json(member) for edge, member in picks.items()}})
    record = {"corner": corner.name, "section": corner.mismatch_section, "samples": SAMPLES,
              "seed": WRITTEN_SEED, "slews": list(grid.slews), "loads": list(grid.loads), "groups": groups,
              "core_seconds": {member.label: runs[member].core_seconds for member in members}}
    record_path.parent.mkdir(parents=True, exist_ok=True)
    record_path.write_text(json.dumps(record, indent=2) + "\n")
    return record


def read_choice(path: Path) -> dict:
    path = Path(path)
    if not path.exists():
        raise PocvError(f"{path} does not exist; the POCV stage of vexarc run writes it")
    try:
        record = json.loads(path.read_text())
        for group in record["groups"]:
            group["members"] = {edge: member_from_json(data) for edge, data in group["members"].items()}
        record["grid"] = SigmaGrid(tuple(record["slews"]), tuple(record["loads"]))
    except (ValueError, KeyError, TypeError) as error:
        raise PocvError(f"{path} could not be read: {error}") from None
    return record


# ------------------------------------------------------------------------------
# Reseed check
# ------------------------------------------------------------------------------

def reseed_bound(written: float) -> float:
    return max(RESEED_PERCENT / 100 * abs(written), RESEED_SECONDS)


@dataclass
class ReseedPoint:
    label: str
    kind: str
    slew: float
    load: float
    centre: bool
    written: float              # from the written Liberty, interpolated at a centre (s)
    check: float                # regression sigma under the check seed (s)

    @property
    def error(self) -> float:
        return self.check - self.written

    @property
    def bound(self) -> float:
        return reseed_bound(self.written)

    @property
    def fails(self) -> bool:
        return abs(self.error) > self.bound


def reseed_points(label: str, written: dict, grid: SigmaGrid, centre: SigmaGrid, chosen: dict,
                  runs: dict) -> list:
    """written: kind -> table [slew][load] read back from the Liberty."""
    points = []
    for kind in SIGMA_KINDS:
        if kind not in written:
            raise PocvError(f"{label}: the written library has no {kind} sigma table")
        run = runs[chosen[KIND_EDGE[kind]]]
        for at, is_centre in ((grid, False), (centre, True)):
            for slew in at.slews:
                for load in at.loads:
                    value = bilinear(grid.slews, grid.loads, written[kind], slew, load)
                    points.append(ReseedPoint(label, kind, slew, load, is_centre, value,
                                              run.estimate(slew, load, kind).sigma))
    return points


# ------------------------------------------------------------------------------
# OpenSTA gate
# ------------------------------------------------------------------------------

@dataclass
class StaPoint:
    label: str
    kind: str
    sense: str                  # early or late
    applied: float              # sigma OpenSTA applies (s)
    plain: float                # sample standard deviation of the check run's raw values (s)
    samples: int

    @property
    def error(self) -> float:
        return self.applied / self.plain - 1.0

    @property
    def fails(self) -> bool:
        return abs(self.error) > STA_PERCENT / 100


def sta_points(label: str, applied: dict, chosen: dict, runs: dict, grid: SigmaGrid) -> list:
    """applied: (kind, sense) -> the sigma OpenSTA applied at the gate point, as an object with .sigma (s)."""
    slew, load = gate_point(grid)
    points = []
    for kind in SIGMA_KINDS:
        run = runs[chosen[KIND_EDGE[kind]]]
        for sense in ("early", "late"):
            if (kind, sense) not in applied:
                raise PocvError(f"{label}: OpenSTA gave no {sense} {kind} sigma")
            samples = run.values[(slew, load, kind)]
            points.append(StaPoint(label, kind, sense, applied[(kind, sense)].sigma, run.plain(slew, load, kind),
                                   len(samples)))
    return points


# ------------------------------------------------------------------------------
# Gates of a written library
# ------------------------------------------------------------------------------

@dataclass
class GroupCheck:
    label: str
    cell: str
    pin: str
    output: str
    when: str
    members: dict               # edge -> Member
    written: dict               # kind -> table read back from the Liberty (s)
    reseed: list = field(default_factory=list)
    sta: list = field(default_factory=list)


@dataclass
class PocvCheck:
    corner: str
    section: str
    grid: SigmaGrid
    centre: SigmaGrid
    groups: list
    written_runs: dict          # member -> MonteCarlo, written seed
    check_runs: dict            # member -> MonteCarlo, check seed
    spread_runs: dict = field(default_factory=dict)     # base seed -> MonteCarlo of the CI arc
    written_seconds: dict = field(default_factory=dict)  # member label -> core-seconds of the run that wrote

    @property
    def failures(self) -> list:
        return ([point for group in self.groups for point in group.reseed if point.fails]
                + [point for group in self.groups for point in group.sta if point.fails])


def written_tables(label: str, key: tuple, sigma: dict) -> dict:
    """kind -> table of one timing group read back from the Liberty, early and late being one value."""
    if key not in sigma:
        raise PocvError(f"{label}: the written library has no sigma tables for this timing group")
    entry = sigma[key]
    tables = {}
    for kind in SIGMA_KINDS:
        if kind not in entry:
            raise PocvError(f"{label}: the written library has no {kind} sigma table")
        early, late = entry[kind]["early"], entry[kind]["late"]
        if not np.array_equal(early, late):
            raise PocvError(f"{label}: early and late {kind} sigma differ in the written library")
        tables[kind] = late
    return tables


def require_recorded(sigma: dict, choice: dict) -> None:
    """Every timing group with sigma tables in the Liberty must be one that the POCV stage wrote and records."""
    recorded = {(group["cell"], group["pin"], group["output"], group["when"]) for group in choice["groups"]}
    unrecorded = sorted(set(sigma) - recorded)
    if unrecorded:
        shown = ", ".join(f"{cell} {pin}->{output}" + (f" when {when}" if when else "")
                          for cell, pin, output, when in unrecorded)
        raise PocvError(f"the written library has sigma tables that the POCV record does not hold: {shown}")


def check_library(runner, corner, header, subckts: dict, mismatch: Mismatch, choice: dict, sigma: dict,
                  library: Path, folder: Path, spread: bool = False, applied=applied_sigma) -> PocvCheck:
    """The reseed check and the OpenSTA gate on every timing group that the POCV stage wrote.

    sigma: read_sigma of the written Liberty.
    """
    require_recorded(sigma, choice)
    grid = choice["grid"]
    if grid != sigma_grid(header):
        raise PocvError(f"the POCV record's grid is not the sigma grid of {corner.name}")
    centre = centres(grid, header)
    members = list(dict.fromkeys(member for group in choice["groups"] for member in group["members"].values()))
    written = run_members(runner, corner, header, subckts, mismatch, members, written_runs(grid), choice["seed"],
                          f"ngspice {corner.name} POCV written seed")
    check = run_members(runner, corner, header, subckts, mismatch, members, check_runs(grid, centre), CHECK_SEED,
                        f"ngspice {corner.name} POCV check seed")
    result = PocvCheck(corner.name, choice["section"], grid, centre, [], written, check,
                       written_seconds=dict(choice.get("core_seconds", {})))

    slew, load = gate_point(grid)
    timed = {}
    for entry in choice["groups"]:
        label, picks = entry["label"], entry["members"]
        key = (entry["cell"], entry["pin"], entry["output"], entry["when"])
        group = GroupCheck(label, entry["cell"], entry["pin"], entry["output"], entry["when"], picks,
                           written_tables(label, key, sigma))
        group.reseed = reseed_points(label, group.written, grid, centre, picks, check)

        # OpenSTA sees the side inputs of each edge's member as constants
        found = {}
        for edge, member in picks.items():
            if member not in timed:
                timed[member] = applied(library, member.cell, member.pin, member.output, dict(member.side), slew,
                                        load, folder / member.label, header.time_scale, header.capacitance_scale)
            found.update({key: value for key, value in timed[member].items() if key[0] == f"cell_{edge}"})

        group.sta = sta_points(label, found, picks, check, grid)
        result.groups.append(group)

    if spread:
        member = next((member for member in members if (member.cell, member.pin, member.output) == CI_ARC), None)
        if member is None:
            raise PocvError(f"the seed spread runs on {' '.join(CI_ARC)}, which the POCV record does not hold")
        result.spread_runs = {choice["seed"]: written[member], CHECK_SEED: check[member]}
        for seed in SPREAD_SEEDS:
            result.spread_runs[seed] = run_members(runner, corner, header, subckts, mismatch, [member],
                                                   written_runs(grid), seed,
                                                   f"ngspice {corner.name} POCV spread seed {seed}")[member]
    return result


@dataclass
class Spread:
    kind: str
    regression: list            # per grid point, standard deviation over seeds over the mean (share)
    plain: list


def seed_spread(runs: dict, grid: SigmaGrid) -> list:
    """Seed-to-seed spread of the regression sigma and of the plain sigma, per kind over the grid points."""
    if len(runs) < 3:
        raise PocvError(f"a seed spread needs at least three seeds, got {len(runs)}")
    spreads = []
    for kind in SIGMA_KINDS:
        regression, plain = [], []
        for slew, load in grid.points():
            values = np.array([run.estimate(slew, load, kind).sigma for run in runs.values()])
            plains = np.array([run.plain(slew, load, kind) for run in runs.values()])
            regression.append(float(values.std(ddof=1) / values.mean()))
            plain.append(float(plains.std(ddof=1) / plains.mean()))
        spreads.append(Spread(kind, regression, plain))
    return spreads
