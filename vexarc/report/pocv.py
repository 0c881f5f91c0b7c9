# ==============================================================================
# pocv.py  POCV gate report
# ==============================================================================

import numpy as np

from vexarc.characterise.pocv import (CHECK_SEED, KIND_EDGE, RESEED_PERCENT, RESEED_SECONDS, SAMPLES, SIGMA_KINDS,
                                      SOURCE, STA_PERCENT, gate_point, seed_spread)
from vexarc.report.record import gate_opening

PLAIN_ERROR = 1 / np.sqrt(2 * (SAMPLES - 1))        # relative standard error of a plain sigma


def _ps(value: float) -> str:
    return f"{value * 1e12:.3f}"


def _point(slew: float, load: float) -> str:
    return f"{slew * 1e12:.4g} ps, {load * 1e15:.4g} fF"


def worst_reseed(points: list):
    return max(points, key=lambda point: abs(point.error) / point.bound)


def least_r_squared(run, grid, kind: str) -> float:
    return min(run.estimate(slew, load, kind).r_squared for slew, load in grid.points())


# ------------------------------------------------------------------------------
# Console
# ------------------------------------------------------------------------------

def pocv_lines(check) -> list:
    lines = [f"reseed check: {SAMPLES} samples from seed {CHECK_SEED} at {len(check.grid.points())} grid points "
             f"and {len(check.centre.points())} centres, bound {RESEED_PERCENT:g}% of the written value or "
             f"{RESEED_SECONDS * 1e12:g} ps",
             f"{'timing group':<36}{'kind':<17}{'worst point':<24}{'written ps':>11}{'check ps':>10}"
             f"{'error ps':>10}{'bound ps':>10}"]
    for group in check.groups:
        for kind in SIGMA_KINDS:
            worst = worst_reseed([point for point in group.reseed if point.kind == kind])
            where = _point(worst.slew, worst.load) + (" c" if worst.centre else "")
            verdict = "  past the bound" if worst.fails else ""
            lines.append(f"{group.label:<36}{kind:<17}{where:<24}{_ps(worst.written):>11}{_ps(worst.check):>10}"
                         f"{worst.error * 1e12:>+10.3f}{_ps(worst.bound):>10}{verdict}")
    slew, load = gate_point(check.grid)
    lines.append(f"OpenSTA gate at {_point(slew, load)}: applied sigma against the plain sigma of the check run, "
                 f"bound {STA_PERCENT:g}%")
    for group in check.groups:
        for point in group.sta:
            verdict = "  past the bound" if point.fails else ""
            lines.append(f"{group.label:<36}{point.kind:<17}{point.sense:<7}"
                         f"{_ps(point.applied):>10}{_ps(point.plain):>10}{100 * point.error:>+8.1f}%{verdict}")
    return lines


# ------------------------------------------------------------------------------
# Markdown
# ------------------------------------------------------------------------------

def pocv_markdown(record: dict, checks: list, passed: bool) -> str:
    out = gate_opening("POCV sigma gates", record, bool(checks), passed)
    if not checks:
        return "\n".join(out)

    for number, check in enumerate(checks, start=1):
        slew, load = gate_point(check.grid)
        out += [f"## {number}. {check.corner}", "",
                f"The sigma comes {SOURCE.format(section=check.section)}. Each timing group's sigma is taken "
                f"from {SAMPLES} samples of its slowest member per output edge, regressed at each point on the "
                f"drawn parameters in units of the kit's sigmas, with sigma squared equal to the explained "
                f"variance plus the residual variance, on a grid of {len(check.grid.slews)} slews by "
                f"{len(check.grid.loads)} loads. Early and late sigma are written equal. On sg13g2_nand4_1 D-Y "
                f"the bilinear interpolation of transition sigma misses the reseed bound between points by up to "
                f"3.27 times on the 4x4 grid and 1.57 times on the whole 7x7 kit grid "
                f"(reports/sigma-grid-study.md).", "",
                f"### {number}.1 Reseed check", "",
                f"The check seed ({CHECK_SEED} plus the sample number) is run at the {len(check.grid.points())} "
                f"grid points and the {len(check.centre.points())} centres between them. At a centre the written "
                f"value is the bilinear interpolation of the written table. The bound is {RESEED_PERCENT:g}% of "
                f"the written value or {RESEED_SECONDS * 1e12:g} ps. The table gives the worst point per kind and "
                f"the least R squared of the regression over the grid under each seed.", "",
                "| timing group | kind | worst point | written (ps) | check (ps) | error (ps) | bound (ps) | "
                "least R² written | least R² check | verdict |",
                "|---|---|---|---:|---:|---:|---:|---:|---:|---|"]
        for group in check.groups:
            for kind in SIGMA_KINDS:
                worst = worst_reseed([point for point in group.reseed if point.kind == kind])
                member = group.members[KIND_EDGE[kind]]
                where = _point(worst.slew, worst.load) + (" (centre)" if worst.centre else "")
                out.append(f"| {group.label} | {kind} | {where} | {_ps(worst.written)} | {_ps(worst.check)} | "
                           f"{worst.error * 1e12:+.3f} | {_ps(worst.bound)} | "
                           f"{least_r_squared(check.written_runs[member], check.grid, kind):.4f} | "
                           f"{least_r_squared(check.check_runs[member], check.grid, kind):.4f} | "
                           f"{'fail' if worst.fails else 'pass'} |")
        total = sum(len(group.reseed) for group in check.groups)
        failed = sum(point.fails for group in check.groups for point in group.reseed)
        out += ["", f"{total - failed} of {total} points are inside the bound.", ""]

        out += [f"### {number}.2 OpenSTA gate", "",
                f"OpenSTA reads the written Liberty, times the arc as a one-cell path in pocv normal mode at "
                f"{_point(slew, load)} with the member's side inputs tied, and the delay sigma it applies "
                f"((arrival minus nominal) over the quantile of 3) is compared with the plain sample standard "
                f"deviation of the check run's raw delays there. With the side inputs tied, OpenSTA applies the "
                f"timing group that they select, whose table at an edge is that of the same member as the default "
                f"group's. The bound is {STA_PERCENT:g}%, and the plain sigma of {SAMPLES} "
                f"samples has a relative standard error of {100 * PLAIN_ERROR:.1f}%.", "",
                "| timing group | kind | sense | OpenSTA (ps) | plain (ps) | error | verdict |",
                "|---|---|---|---:|---:|---:|---|"]
        for group in check.groups:
            for point in group.sta:
                out.append(f"| {group.label} | {point.kind} | {point.sense} | {_ps(point.applied)} | "
                           f"{_ps(point.plain)} | {100 * point.error:+.1f}% | {'fail' if point.fails else 'pass'} |")
        out.append("")

        out += [f"### {number}.3 Seed-to-seed spread", ""]
        if check.spread_runs:
            seeds = ", ".join(str(seed) for seed in sorted(check.spread_runs))
            member = next(iter(check.spread_runs.values())).member
            out += [f"The estimator was run on {member.label} at the {len(check.grid.points())} grid points under "
                    f"{len(check.spread_runs)} base seeds ({seeds}). The table gives the standard deviation across "
                    f"seeds over the mean, as the median and the largest over the grid points, for the regression "
                    f"sigma and for the plain sample sigma of the same samples. This spread is the basis of the "
                    f"{RESEED_PERCENT:g}% reseed bound.", "",
                    "| kind | regression median | regression largest | plain median | plain largest |",
                    "|---|---:|---:|---:|---:|"]
            for spread in seed_spread(check.spread_runs, check.grid):
                out.append(f"| {spread.kind} | {100 * np.median(spread.regression):.2f}% | "
                           f"{100 * max(spread.regression):.2f}% | {100 * np.median(spread.plain):.2f}% | "
                           f"{100 * max(spread.plain):.2f}% |")
            out.append("")
        else:
            out += ["Not run: the seed-to-seed spread takes `vexarc pocv --spread`, which this run was not given.",
                    ""]

        out += [f"### {number}.4 Monte Carlo cost", "",
                "Core-seconds of ngspice per member and seed. The written seed's figure is that of the run that "
                "wrote the tables, and a run that was served from the result cache shows as cached.", "",
                "| member | written seed | check seed |", "|---|---:|---:|"]

        def shown(value: float) -> str:
            return f"{value:.0f}" if value > 0 else "cached"
        for member, run in check.written_runs.items():
            written = run.core_seconds or check.written_seconds.get(member.label, 0.0)
            out.append(f"| {member.label} | {shown(written)} | {shown(check.check_runs[member].core_seconds)} |")
        out.append("")
    return "\n".join(out)
