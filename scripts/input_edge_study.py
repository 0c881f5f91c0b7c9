# ==============================================================================
# input_edge_study.py  Input edge shape chosen over real drivers
# ==============================================================================
"""Receiver delay driven by real cells against the same receiver driven from an
ideal source of the same 20-80% slew, for the straight ramp and candidate shapes.
Usage:

    python3 scripts/input_edge_study.py [--workers N] [--output PATH] [--build PATH]
"""

import argparse
import json
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vexarc.characterise.nominal import members
from vexarc.cli import discover
from vexarc.config import load as load_config
from vexarc.kit.header import read_header
from vexarc.kit.paths import corner as kit_corner
from vexarc.measure.stages import measure_stages, stage_request
from vexarc.spice.deck import Line, Stage, edge_thresholds, stage_deck
from vexarc.spice.edge import RAMP, EdgeShape
from vexarc.spice.runner import Job, Runner

ROOT = Path(__file__).resolve().parent.parent
PS   = 1e-12
FF   = 1e-15

CORNERS    = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
DRIVERS    = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_buf_8")
FIRST      = "sg13g2_inv_1"         # the stage before a lightly loaded driver
NETS       = (3, 6)                 # kit load indices of the driver's net (64.8 fF and 300 fF)
RECEIVER   = 1                      # kit load index on each receiver output (23.4 fF)
REGIMES    = ("heavy", "light")
DIRECTIONS = ("rise", "fall")

# Shares at which a driver's output is sampled, dense near the rails
SHARES = (0.005, 0.01, 0.02, 0.03, 0.05, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.925,
          0.95, 0.97, 0.98, 0.99, 0.995)
CUT    = 0.01                       # share at which a candidate leaves and reaches its rails
CUTS   = (0.02, 0.05)        # other cuts tried on the chosen shape


# ------------------------------------------------------------------------------
# Candidate shapes
# ------------------------------------------------------------------------------

def from_times(name: str, shares, times, cut: float) -> EdgeShape:
    """A shape from times at shares, kept from cut to 1 - cut and carried straight on to the rails."""
    shares, times = np.asarray(shares, dtype=float), np.asarray(times, dtype=float)
    low, high = 0.2, 0.8
    times = (times - np.interp(low, shares, times)) / (np.interp(high, shares, times) - np.interp(low, shares, times))
    kept = [(t, s) for s, t in zip(shares, times) if cut - 1e-12 <= s <= 1 - cut + 1e-12]
    if kept[0][1] > cut + 1e-12:
        kept.insert(0, (float(np.interp(cut, shares, times)), cut))
    if kept[-1][1] < 1 - cut - 1e-12:
        kept.append((float(np.interp(1 - cut, shares, times)), 1 - cut))
    (t0, s0), (t1, s1) = kept[0], kept[1]
    start = t0 - s0 * (t1 - t0) / (s1 - s0)
    (u0, r0), (u1, r1) = kept[-2], kept[-1]
    end = u1 + (1 - r1) * (u1 - u0) / (r1 - r0)
    points = [(start, 0.0)] + kept + [(end, 1.0)]
    return EdgeShape(name, tuple((round(t - start, 6), round(s, 6)) for t, s in points))


def exponential(weight: float, cut: float) -> EdgeShape:
    """RC charge, tail at the far rail, blended in time with the ramp."""
    shares = np.array(sorted(set(SHARES) | {cut, 1 - cut}))
    charge = -np.log(1 - shares)
    ramp = shares.copy()
    norm = lambda times: (times - np.interp(0.2, shares, times)) / (
        np.interp(0.8, shares, times) - np.interp(0.2, shares, times))
    times = weight * norm(charge) + (1 - weight) * norm(ramp)
    return from_times(f"exponential {weight:g}", shares, times, cut)


# ------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Setup:
    corner: str
    driver: str
    regime: str
    net: float                       # driver's net capacitor (F)
    slew: float                      # kit slew at the first source (s)


def receivers(cells: dict) -> list:
    """Every input pin of the configuration's cells, through its first sensitising assignment."""
    found = {}
    for name, (subckt, logic) in cells.items():
        for member in members(logic):
            found.setdefault((name, member.pin), (subckt, member))
    return list(found.values())


def stage(subckt, member, load: float) -> Stage:
    return Stage(subckt, member.pin, member.output, dict(member.side), member.sense, load)


def truth_job(setup: Setup, cells: dict, pins: list, corner, header, receiver_load: float) -> Job:
    driver_subckt, driver_logic = cells[setup.driver]
    driver = members(driver_logic)[0]
    first_subckt, first_logic = cells[FIRST]
    first = members(first_logic)[0]
    lines = []
    for subckt, member in pins:
        for direction in DIRECTIONS:
            if setup.regime == "heavy":
                chain = [stage(driver_subckt, driver, setup.net), stage(subckt, member, receiver_load)]
            else:
                chain = [stage(first_subckt, first, setup.net), stage(driver_subckt, driver, 0.0),
                         stage(subckt, member, receiver_load)]
            lines.append(Line(f"{member.label} {direction}", chain, setup.slew, direction, RAMP))
    deck, plans = stage_deck(lines, corner, header, f"edge study {setup.driver} {setup.regime}")
    pin_stage = 1 if setup.regime == "heavy" else 2
    request = stage_request(plans, corner.vdd, header, pin_stage, SHARES)
    name = (f"truth_{setup.corner}_{setup.driver}_{setup.regime}_{setup.net / FF:.4g}f_"
            f"{setup.slew / PS:.4g}p")
    job = Job(name, deck, request, measure_stages)
    job.setup, job.pin_stage = setup, pin_stage
    return job


def replay_job(setup: Setup, shape: EdgeShape, truth: list, pins: list, corner, header,
               receiver_load: float) -> Job:
    """truth: per line, (pin slew, pin edge) as the real driver gave them."""
    lines = []
    for (subckt, member), (slew, edge) in zip([pin for pin in pins for _ in DIRECTIONS], truth):
        lines.append(Line(f"{member.label} {edge}", [stage(subckt, member, receiver_load)], slew, edge, shape))
    deck, plans = stage_deck(lines, corner, header, f"edge study replay {shape.name}")
    request = stage_request(plans, corner.vdd, header)
    tag = shape.name.replace(" ", "_")
    name = (f"replay_{tag}_{setup.corner}_{setup.driver}_{setup.regime}_{setup.net / FF:.4g}f_"
            f"{setup.slew / PS:.4g}p")
    job = Job(name, deck, request, measure_stages)
    job.setup, job.shape = setup, shape
    return job


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def truth_figures(job, result: dict) -> list:
    """Per line: (pin slew, pin edge, receiver delay, shape times)."""
    figures = []
    for plan, line in zip(job.request["lines"], result["lines"]):
        pin = job.pin_stage - 1
        delay = line["arrivals"][pin + 1] - line["arrivals"][pin]
        figures.append((line["transitions"][pin], plan["outputs"][pin], delay, line["shape"]))
    return figures


def errors_of(replayed: dict, truths: dict) -> dict:
    """(setup, line) -> percent, replayed receiver delay against the real one."""
    found = {}
    for setup, result in replayed.items():
        for index, line in enumerate(result["lines"]):
            real = truths[setup][index][2]
            found[setup, index] = 100 * (line["arrivals"][0] - real) / real
    return found


def summary(values) -> tuple[float, float]:
    values = np.asarray(list(values))
    return float(np.max(np.abs(values))), float(np.median(np.abs(values)))


def worst_signed(values) -> float:
    values = list(values)
    return max(values, key=abs)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workers", type=int, default=0)
    parser.add_argument("--config", default=str(ROOT / "config/sample.toml"))
    parser.add_argument("--output", default=str(ROOT / "reports/input-edge-study.md"))
    parser.add_argument("--build", default=str(ROOT / "build/study/input-edge"))
    arguments = parser.parse_args(argv)

    config = load_config(Path(arguments.config))
    cells = discover(config)
    for name in set(DRIVERS) | {FIRST}:
        if name not in cells:
            raise SystemExit(f"error: {arguments.config} has no {name}, which the study drives from")
    pins = receivers(cells)
    runner = Runner(config.kit, Path(arguments.build), arguments.workers)

    # real drivers
    headers, corners, setups, jobs = {}, {}, [], []
    for name in CORNERS:
        corner = kit_corner(name)
        header = read_header(config.kit.liberty(corner.reference))
        corners[name], headers[name] = corner, header
        slews = [value * header.time_scale for value in header.delay_index_1]
        loads = [value * header.capacitance_scale for value in header.delay_index_2]
        for driver in DRIVERS:
            for regime in REGIMES:
                for net in NETS:
                    for slew in slews:
                        setup = Setup(name, driver, regime, loads[net], slew)
                        setups.append(setup)
                        jobs.append(truth_job(setup, cells, pins, corner, header, loads[RECEIVER]))
    results = runner.run(jobs, "real drivers")
    truths = {job.setup: truth_figures(job, results[job.name].result) for job in jobs}
    truth_seconds = sum(results[job.name].seconds for job in jobs)

    # candidates: the ramp, an RC blend and the median shapes of the typical corner
    typical = [figure for setup in setups if setup.corner == CORNERS[0] for figure in truths[setup]]
    by_regime = {regime: [figure for setup in setups if setup.corner == CORNERS[0] and setup.regime == regime
                          for figure in truths[setup]] for regime in REGIMES}
    candidates = [RAMP, exponential(0.5, CUT)]
    for label, figures in (("median", typical), ("median heavy", by_regime["heavy"]),
                           ("median light", by_regime["light"])):
        times = np.median(np.array([figure[3] for figure in figures]), axis=0)
        candidates.append(from_times(label, SHARES, times, CUT))

    def replay(shapes: list, label: str) -> dict:
        jobs = [replay_job(setup, shape, [(slew, edge) for slew, edge, _, _ in truths[setup]], pins,
                           corners[setup.corner], headers[setup.corner], truths_load[setup.corner])
                for shape in shapes for setup in setups]
        done = runner.run(jobs, label)
        found = {}
        for job in jobs:
            entry = found.setdefault(job.shape.name, {"results": {}, "seconds": 0.0})
            entry["results"][job.setup] = done[job.name].result
            entry["seconds"] += done[job.name].seconds
        return found

    truths_load = {name: headers[name].delay_index_2[RECEIVER] * headers[name].capacitance_scale for name in CORNERS}
    replays = replay(candidates, "candidates")
    errors = {name: errors_of(entry["results"], truths) for name, entry in replays.items()}
    lower, upper, derate = edge_thresholds(headers[CORNERS[0]])
    rank = lambda shape: (round(summary(errors[shape.name].values())[0], 1), shape.length(lower, upper, derate))
    chosen = min(candidates, key=rank)

    # the chosen shape at other cuts
    cut_shapes = []
    if chosen is not RAMP:
        for cut in CUTS:
            if chosen.name.startswith("exponential"):
                shape = exponential(float(chosen.name.split()[1]), cut)
            else:
                source = [figure for figure in (typical if chosen.name == "median" else
                                                by_regime[chosen.name.split()[1]])]
                times = np.median(np.array([figure[3] for figure in source]), axis=0)
                shape = from_times(chosen.name, SHARES, times, cut)
            cut_shapes.append((cut, EdgeShape(f"{chosen.name} cut {cut:g}", shape.points)))
        cut_replays = replay([shape for _, shape in cut_shapes], "cuts")
        for name, entry in cut_replays.items():
            errors[name] = errors_of(entry["results"], truths)
            replays[name] = entry
    final = min([chosen] + [shape for _, shape in cut_shapes], key=rank)

    text = report(setups, truths, candidates, errors, replays, chosen, cut_shapes, headers, truth_seconds,
                  len(pins), final)
    Path(arguments.output).write_text(text)
    found = Path(arguments.build) / "study.json"
    found.write_text(json.dumps({
        "final": {"name": final.name, "points": final.points},
        "lines": [{"corner": setup.corner, "driver": setup.driver, "regime": setup.regime, "net": setup.net,
                   "slew": setup.slew, "pin": pins[index // 2][1].label, "pin_slew": truths[setup][index][0],
                   "edge": truths[setup][index][1], "delay": truths[setup][index][2],
                   "errors": {name: values[setup, index] for name, values in errors.items()}}
                  for setup in setups for index in range(len(truths[setup]))]}, indent=1) + "\n")
    print(f"chosen: {final.name}; report {arguments.output}; every line in {found}")
    return 0


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def table(header: list, rows: list) -> list:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def report(setups, truths, candidates, errors, replays, chosen, cut_shapes, headers, truth_seconds,
           pin_count, final) -> str:
    header = headers[CORNERS[0]]
    lower, upper, derate = edge_thresholds(header)
    loads = [value * header.capacitance_scale for value in header.delay_index_2]
    lines = ["# Input edge study", "",
             f"Run: `python3 scripts/input_edge_study.py` at commit {commit()}.", "",
             "## 1. Set-up", "",
             f"A receiver is driven by a real cell, and again, alone, from an ideal source of the same 20-80% slew. "
             f"The receivers are the {pin_count} input pins of the CI sample, each through its first sensitising assignment, each with "
             f"{loads[RECEIVER] / FF:.4g} fF on its output. The drivers are {', '.join(DRIVERS)}, each through its "
             "first sensitising assignment. In the heavy regime the driver's own input is a ramp at the kit slew, and "
             f"its output carries the receiver beside {' or '.join(f'{loads[net] / FF:.4g} fF' for net in NETS)}. In "
             f"the light regime a {FIRST} driven by that ramp feeds the driver across the same capacitor, and the "
             "driver carries the receiver alone, so its slow input meets a light load. Every kit slew, both "
             f"edges and the corners {', '.join(CORNERS)} are run, {len(setups)} decks of {2 * pin_count} lines, "
             f"{truth_seconds:.0f} core-seconds.", "",
             "The error of a shape is the receiver's delay from the ideal source (50% of the source to 50% of the "
             "receiver output) against its delay from the real driver (50% of the driver output to 50% of the "
             "receiver output), in percent.", ""]

    # real drivers
    slews = [truths[setup][index][0] for setup in setups for index in range(len(truths[setup]))]
    lines += [f"The real drivers put {min(slews) / PS:.1f} ps to {max(slews) / PS:.1f} ps slews on the receiver pins.",
              ""]

    # candidates
    lines += ["## 2. Candidate shapes", "",
              "Each candidate is a rising edge, mirrored for the falling one, scaled so that its 20-80% span is the "
              f"slew. Measured shapes are the median over the typical corner's lines of the driver output's time at "
              f"each share, kept from {CUT:g} to {1 - CUT:g} of the swing and carried straight on to the rails. The "
              "RC blend takes, share by share, the mean of the time of an RC charge (tail at the far rail) and that "
              "of the ramp.",
              ""]
    rows = []
    for shape in candidates:
        worst, median = summary(errors[shape.name].values())
        length = shape.length(lower, upper, derate)
        rows.append([shape.name, f"{length:.2f}", f"{worst:.1f}", f"{median:.2f}",
                     f"{worst_signed(errors[shape.name].values()):+.1f}",
                     f"{replays[shape.name]['seconds']:.0f}"])
    lines += ["The table gives each candidate's length from rail to rail in slews, its receiver delay error over "
              "every line of the study, and the core-seconds of its replay decks.", ""]
    lines += table(["shape", "length (slews)", "worst abs (%)", "median abs (%)", "worst signed (%)",
                    "core-seconds"], rows)
    lines.append("")

    # per regime and corner
    lines += ["## 3. Error by regime and corner", "",
              "Worst and median absolute error, and the worst signed error, over the lines of each regime and corner, "
              "for every candidate and for the chosen one at the other cuts of section 6.",
              ""]
    shown = candidates + [shape for _, shape in cut_shapes]
    rows = []
    for shape in shown:
        for regime in REGIMES:
            for name in CORNERS:
                values = [value for (setup, _), value in errors[shape.name].items()
                          if setup.regime == regime and setup.corner == name]
                worst, median = summary(values)
                rows.append([shape.name, regime, name, f"{worst:.1f}", f"{median:.2f}",
                             f"{worst_signed(values):+.1f}"])
    lines += table(["shape", "regime", "corner", "worst abs (%)", "median abs (%)", "worst signed (%)"], rows)
    lines.append("")

    # by driver
    lines += ["## 4. Error by driver", "", "The same figures for each driver, over both regimes and every corner.", ""]
    rows = []
    for shape in shown:
        for driver in DRIVERS:
            values = [value for (setup, _), value in errors[shape.name].items() if setup.driver == driver]
            worst, median = summary(values)
            rows.append([shape.name, driver, f"{worst:.1f}", f"{median:.2f}", f"{worst_signed(values):+.1f}"])
    lines += table(["shape", "driver", "worst abs (%)", "median abs (%)", "worst signed (%)"], rows)
    lines.append("")

    # choice
    worst, median = summary(errors[chosen.name].values())
    ramp_worst, ramp_median = summary(errors[RAMP.name].values())
    lines += ["## 5. Choice", "",
              "The shape with the least worst error is chosen. Worst errors that round to the same tenth of a "
              "percent are taken as equal, and of those the shorter edge is taken, because a deck's cost grows "
              "with its edge.", ""]
    if chosen is RAMP:
        lines += [f"No candidate has a smaller worst error than the ramp ({ramp_worst:.1f}%), so the ramp stays.", ""]
    else:
        lines += [f"The candidate with the least worst error is {chosen.name}: {worst:.1f}% worst and {median:.2f}% "
                  f"median, against {ramp_worst:.1f}% and {ramp_median:.2f}% for the ramp.", ""]

    if cut_shapes:
        lines += ["## 6. Cut of the tails", "",
                  f"The chosen shape leaves its rail and reaches the far rail straight from {CUT:g} of the swing. The "
                  "table gives the same shape cut at other shares, its length, its error and the core-seconds of its "
                  "replay decks.", ""]
        rows = [[f"{CUT:g}", f"{chosen.length(lower, upper, derate):.2f}", f"{worst:.1f}", f"{median:.2f}",
                 f"{replays[chosen.name]['seconds']:.0f}"]]
        for cut, shape in cut_shapes:
            cut_worst, cut_median = summary(errors[shape.name].values())
            rows.append([f"{cut:g}", f"{shape.length(lower, upper, derate):.2f}", f"{cut_worst:.1f}",
                         f"{cut_median:.2f}", f"{replays[shape.name]['seconds']:.0f}"])
        lines += table(["cut (share)", "length (slews)", "worst abs (%)", "median abs (%)", "core-seconds"], rows)
        shifts = {}
        for cut, shape in cut_shapes:
            pairs = [(errors[shape.name][key], errors[chosen.name][key]) for key in errors[chosen.name]]
            shifts[cut] = max(abs(a - b) for a, b in pairs)
        lines += ["", f"Against the cut of {CUT:g}, the receiver delay moves by at most "
                  + ", ".join(f"{shifts[cut]:.2f}% at a cut of {cut:g}" for cut, _ in cut_shapes) + ".", ""]

    final_worst, final_median = summary(errors[final.name].values())
    lines += ["## 7. Edge", "",
              f"The edge of every deck is {final.name}, {final_worst:.1f}% worst and {final_median:.2f}% median over "
              f"the study's lines, {final.length(lower, upper, derate):.2f} slews from rail to rail. Its points, as "
              "(time, share) with the 20-80% span as the time unit, are:", "",
              "    " + ", ".join(f"({time:.6g}, {share:.6g})" for time, share in final.points), ""]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
