# ==============================================================================
# aocv.py  AOCV depth derate report
# ==============================================================================

import numpy as np

from vexarc.characterise.aocv import (CHECK_PERCENT, CHECK_SEED, DERATE_SOURCE, SAMPLES, VARIATION_PERCENT,
                                      VARIATION_SECONDS, WHOLE_PERCENT, WRITTEN_SEED, variation_spread)
from vexarc.characterise.depth import DEPTH, EDGES, SENSES
from vexarc.report.record import gate_opening

GATES = (("nominal chain", "nominal_fails"), ("whole path", "whole_fails"), ("variation part", "variation_fails"),
         ("check-seed variation part", "check_fails"))


def _ps(value: float) -> str:
    return f"{value * 1e12:.2f}"


def _where(point) -> str:
    return f"{point.cell} depth {point.depth}, input {point.launch} (output {point.end}), {point.sense}"


def worst(points: list, gate: str):
    """The point with the largest error against its bound for one gate."""
    if gate == "nominal chain":
        return max(points, key=lambda point: abs(point.nominal_error))
    if gate == "whole path":
        return max(points, key=lambda point: abs(point.whole_error) / (WHOLE_PERCENT / 100))
    if gate == "variation part":
        return max(points, key=lambda point: abs(point.variation_error) / point.variation_bound)
    return max(points, key=lambda point: abs(point.check_error) / point.check_bound)


def miss_line(gate: str, point) -> str:
    if gate == "nominal chain":
        return (f"nominal chain miss: {_where(point)}: OpenSTA {_ps(point.sta_nominal)} ps without derates against "
                f"{_ps(point.spice_nominal)} ps, {100 * point.nominal_error:+.1f}% against {WHOLE_PERCENT:g}%")
    if gate == "whole path":
        return (f"whole path miss: {_where(point)}: OpenSTA {_ps(point.sta_derated)} ps against "
                f"{_ps(point.check)} ps, {100 * point.whole_error:+.1f}% against {WHOLE_PERCENT:g}%")
    if gate == "variation part":
        return (f"variation part miss: {_where(point)}: OpenSTA {_ps(point.variation)} ps against "
                f"{_ps(point.fitted_variation)} ps, error {point.variation_error * 1e12:+.2f} ps against "
                f"{_ps(point.variation_bound)} ps")
    return (f"check-seed variation part miss: {_where(point)}: OpenSTA {_ps(point.variation)} ps against "
            f"{_ps(point.check_variation)} ps, error {point.check_error * 1e12:+.2f} ps against "
            f"{_ps(point.check_bound)} ps")


def seed_score(spread: dict) -> list:
    """Per path and sense, the written seed's variation part over the check seed's, less 1, in size."""
    first = {(point.launch, point.depth): point for point in spread[WRITTEN_SEED]}
    other = {(point.launch, point.depth): point for point in spread[CHECK_SEED]}
    return [abs((first[key].bound(sense) - first[key].nominal) / (other[key].bound(sense) - other[key].nominal) - 1)
            for key in first for sense in SENSES]


# ------------------------------------------------------------------------------
# Console
# ------------------------------------------------------------------------------

def aocv_lines(check) -> list:
    lines = [f"playback: {SAMPLES} samples from seed {CHECK_SEED} for the whole path ({WHOLE_PERCENT:g}%) and the "
             f"check-seed variation part ({CHECK_PERCENT:g}% or {VARIATION_SECONDS * 1e12:g} ps), the written seed "
             f"for the variation part ({VARIATION_PERCENT:g}% or {VARIATION_SECONDS * 1e12:g} ps)"]
    for cell in check.cells:
        fits = ", ".join(f"{edge} m {fit.m:.4f} k {fit.k:.4f} rho {fit.rho:+.3f}"
                         for edge, fit in cell.fitted.fit.edges.items())
        lines.append(f"{cell.cell} through {cell.setting.member.label}: {fits}, rms residual "
                     f"{cell.fitted.fit.rms:.3f} path sigmas")
        for gate, _ in GATES:
            point = worst(cell.playback, gate)
            error = {"nominal chain": f"{100 * point.nominal_error:+.1f}%",
                     "whole path": f"{100 * point.whole_error:+.1f}%",
                     "variation part": f"{point.variation_error * 1e12:+.2f} ps of {_ps(point.variation_bound)}",
                     "check-seed variation part": f"{point.check_error * 1e12:+.2f} ps of {_ps(point.check_bound)}"}
            lines.append(f"  worst {gate}: {_where(point)}, {error[gate]}")
    for gate, point in check.failures:
        lines.append(miss_line(gate, point))
    return lines


# ------------------------------------------------------------------------------
# Markdown
# ------------------------------------------------------------------------------

def aocv_markdown(record: dict, checks: list, passed: bool) -> str:
    out = gate_opening("AOCV depth derates", record, bool(checks), passed)
    if not checks:
        return "\n".join(out)

    for number, check in enumerate(checks, start=1):
        out += [f"## {number}. {check.corner}", "",
                f"Each derate is the {DERATE_SOURCE.format(section=check.section)}. The table applies to a cell "
                f"arc by the edge at the arc's output. OpenSTA keys a cell delay derate by the edge at the arc's "
                f"input, so the playback sets an inverting cell's fall table as its -rise derate.", ""]
        if check.left_out:
            out += ["These cells' derates are left out of the written library, as signoff/pending lists them:", ""]
            out += [f"- {cell}: {reason}" for cell, reason in sorted(check.left_out.items())]
            out.append("")
        section = 0
        for cell in check.cells:
            section += 1
            setting, fit = cell.setting, cell.fitted.fit
            out += [f"### {number}.{section} {cell.cell}", "",
                    f"The chain runs through {setting.member.label} ({setting.member.sense}), with "
                    f"{setting.extra * 1e15:.4g} fF on every stage output, a {setting.slew * 1e12:.4g} ps input "
                    f"edge, a window of {setting.window * 1e9:.2f} ns an edge and a {setting.step * 1e12:.1f} ps "
                    f"maximum step. The fit per output edge is given below with its residuals over all "
                    f"{len(cell.fitted.points) * len(SENSES)} paths, in path sigmas.", "",
                    "| output edge | m | k | rho | rms residual | largest residual |",
                    "|---|---:|---:|---:|---:|---:|"]
            for edge, value in fit.edges.items():
                out.append(f"| {edge} | {value.m:.5f} | {value.k:.5f} | {value.rho:+.4f} | {fit.rms:.3f} | "
                           f"{fit.worst:.3f} |")
            out += ["", "The written table, read back from the AOCV file, is the following.", "",
                    "| output edge | sense | " + " | ".join(f"d{depth}" for depth in range(1, DEPTH + 1)) + " |",
                    "|---|---|" + "---:|" * DEPTH]
            for edge in EDGES:
                for sense in SENSES:
                    out.append(f"| {edge} | {sense} | "
                               + " | ".join(f"{value:.4f}" for value in cell.table[edge, sense]) + " |")
            out += ["", "The path statistics of the written seed follow. Path sigma is set beside the sum and "
                    "the root-sum-square of the stage sigmas, each stage's sigma being that of its own delay.", "",
                    "| input | depth | output | nominal (ps) | mean (ps) | sigma (ps) | sum of stage sigmas (ps) | "
                    "root-sum-square (ps) | late derate | early derate |",
                    "|---|---:|---|---:|---:|---:|---:|---:|---:|---:|"]
            for point in cell.fitted.points:
                out.append(f"| {point.launch} | {point.depth} | {point.end} | {_ps(point.nominal)} | "
                           f"{_ps(point.mean)} | {_ps(point.sigma)} | {_ps(point.stage_sum)} | "
                           f"{_ps(point.stage_rss)} | {point.derate('late'):.4f} | {point.derate('early'):.4f} |")
            out += ["", f"Each gate is applied at every depth, input edge and sense. Nominal chain: the OpenSTA "
                    f"arrival without derates against the nominal chain in ngspice, within {WHOLE_PERCENT:g}%. "
                    f"Whole path: the derated "
                    f"OpenSTA arrival against mean plus or minus 3 sigma of the check seed ({CHECK_SEED}), within "
                    f"{WHOLE_PERCENT:g}%. Variation part: derated minus nominal OpenSTA arrival against mean plus or "
                    f"minus 3 sigma minus the nominal chain, within {VARIATION_PERCENT:g}% or "
                    f"{VARIATION_SECONDS * 1e12:g} ps, on the written seed and, within {CHECK_PERCENT:g}% or "
                    f"{VARIATION_SECONDS * 1e12:g} ps, on the check seed.", "",
                    "| input | depth | sense | OpenSTA nominal (ps) | ngspice nominal (ps) | nominal | "
                    "OpenSTA derated (ps) | check (ps) | whole | "
                    "OpenSTA variation (ps) | written (ps) | error (ps) | bound (ps) | check (ps) | error (ps) | "
                    "bound (ps) | verdict |",
                    "|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|"]
            for point in cell.playback:
                verdict = "fail" if (point.nominal_fails or point.whole_fails or point.variation_fails
                                     or point.check_fails) else "pass"
                out.append(f"| {point.launch} | {point.depth} | {point.sense} | {_ps(point.sta_nominal)} | "
                           f"{_ps(point.spice_nominal)} | {100 * point.nominal_error:+.1f}% | "
                           f"{_ps(point.sta_derated)} | {_ps(point.check)} | {100 * point.whole_error:+.1f}% | "
                           f"{_ps(point.variation)} | {_ps(point.fitted_variation)} | "
                           f"{point.variation_error * 1e12:+.2f} | {_ps(point.variation_bound)} | "
                           f"{_ps(point.check_variation)} | {point.check_error * 1e12:+.2f} | "
                           f"{_ps(point.check_bound)} | {verdict} |")
            counts = ", ".join(f"{gate} {sum(not getattr(point, name) for point in cell.playback)} of "
                               f"{len(cell.playback)}" for gate, name in GATES)
            seconds = cell.fitted.core_seconds
            out += ["", f"Inside the bound: {counts}. Monte Carlo core-seconds: "
                    f"{seconds:.0f} for the written seed and nominal chain, "
                    f"{cell.check_seconds:.0f} for the check seed (0 where the result cache served the run).", ""]

        out += [f"### {number}.{section + 1} Seed-to-seed spread of the variation part", ""]
        if check.spread:
            seeds = ", ".join(str(seed) for seed in sorted(check.spread))
            spreads = variation_spread(check.spread)
            relative = np.array([spread.relative for spread in spreads])
            score = seed_score(check.spread)
            out += [f"The sg13g2_nand4_1 chain was run under {len(check.spread)} base seeds ({seeds}). For each "
                    f"depth, input edge and sense the variation part (mean plus or minus 3 sigma minus nominal) "
                    f"has a standard deviation across seeds, here over its mean. The median is "
                    f"{100 * np.median(relative):.1f}% and the largest {100 * relative.max():.1f}%, so the "
                    f"difference of two seeds has a standard deviation of about "
                    f"{100 * np.sqrt(2) * np.median(relative):.1f}% (median). That spread is the basis of the "
                    f"{CHECK_PERCENT:g}% check-seed bound. A halved sigma moves the variation part by about half. "
                    f"As a score, the variation parts of the written seed ({WRITTEN_SEED}) and the check seed "
                    f"({CHECK_SEED}) differ by a median of {100 * np.median(score):.1f}% and at most "
                    f"{100 * max(score):.1f}% over the {len(score)} paths, against the spread above.",
                    "", "| input | sense | " + " | ".join(f"d{depth}" for depth in range(1, DEPTH + 1)) + " |",
                    "|---|---|" + "---:|" * DEPTH]
            for launch in EDGES:
                for sense in SENSES:
                    row = [spread for spread in spreads if spread.launch == launch and spread.sense == sense]
                    out.append(f"| {launch} | {sense} | "
                               + " | ".join(f"{100 * spread.relative:.1f}%" for spread in row) + " |")
            out.append("")
        else:
            out += ["Not run: the seed-to-seed spread takes `vexarc aocv --spread`, which this run was not given.",
                    ""]
    return "\n".join(out)
