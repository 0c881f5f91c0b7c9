# ==============================================================================
# fit.py  Capacitance fit report
# ==============================================================================

from vexarc.characterise.capacitance import EDGES, END_SHARE, written_text
from vexarc.characterise.chains import BOUND_PERCENT
from vexarc.characterise.fit import CANDIDATES, TIE
from vexarc.report.record import corner_notes


def _point_text(point) -> str:
    sense, error = point.worst
    return f"{error:+.1f}% {sense}, {point.text()}"


def fit_lines(fits: list) -> list:
    lines = [f"{'cell':<18}{'pin':<5}{'edge':<6}{'matched fF':>12}{'fan-out model fF':>20}{'fitted fF':>20}"
             f"{'chain before':>14}{'chain after':>13}{'best':>7}{'fan-out':>9}"]
    for fit in fits:
        for edge in EDGES:
            lines.append(f"{fit.cell:<18}{fit.pin:<5}{edge:<6}{fit.matched[edge] * 1e15:>12.3f}"
                         f"{written_text(fit.model[edge]):>20}{written_text(fit.chosen[edge]):>20}"
                         f"{fit.before:>14.2f}{fit.after:>13.2f}{fit.best:>7.2f}{fit.fanout:>9.2f}"
                         f"{'  miss' if fit.after > 1 else ''}")
    return lines


def fit_markdown(record: dict, corner: str, fits: list) -> str:
    out = [f"# Capacitance fit at {corner}", "",
           f"Run: `{record['command']}`, configuration {record['configuration']}, commit {record['commit']}, "
           f"started {record['started']}.", ""] + corner_notes(record) + [
           "## 1. Method", "",
           "Each chained pin edge starts from the fan-out check's model: its one value, or the narrowest range "
           f"whose ends hold their points at {END_SHARE:g} of the arc bound. {CANDIDATES - 1} further candidates "
           f"are spaced across the fan-out check's windows at {END_SHARE:g} of the arc bound: a one value over the "
           "windows' overlap, a range's low end from its point's lower window edge up to the model's low end and "
           "its high end from the model's high end up to its point's upper window edge. Each value, and each "
           "end of a range beside the model's other end, is judged by the fan-out check, and one that fails is "
           "replaced by the model's.",
           "",
           f"Every pin is timed in OpenSTA on a trial library at each of the {CANDIDATES * CANDIDATES} pairs of rise "
           "and fall candidates, on the regime chain and the fan-out chain of every sensitising state, against "
           "the same ngspice runs as the checks. sg13g2_inv_1 A is fitted first, with every other pin at its "
           "model, because every regime chain passes through it. All other pins are then fitted at once, since "
           "each pin's chains read no other fitted pin. Early arrivals read only low ends and late arrivals only "
           "high ends, so a ranged edge may take its ends from different candidates. The chosen candidates give "
           f"the least worst share of bound over the chains (the whole-path bound, {BOUND_PERCENT:g}%) and the "
           f"fan-out check (its arc bound and spread). Shares within {TIE:g} count as a tie, which keeps the "
           "earlier candidate, the model first. A pin whose best candidates still leave a share above 1 keeps "
           "its fan-out model, because its cell is left out either way. The search is limited by count: two "
           f"passes of {CANDIDATES * CANDIDATES} trial libraries, and a last library timed on the chosen "
           "values. The fan-out check then judges every fitted cell again.", "",
           "## 2. Chosen values", "",
           "The table gives each pin edge's delay-matched value at the middle kit slew and load, the fan-out "
           "model, the fitted value or range, and per pin the worst chain error before and after the fit, the "
           "least worst share over the chains and the fan-out check that the search found, and the fan-out "
           "check's worst use of its bound, as shares of their bounds (above 1 is a miss).", "",
           "| cell | pin | edge | matched fF | fan-out model fF | fitted fF | chain before | chain after | best | "
           "fan-out |",
           "|---|---|---|---:|---:|---:|---:|---:|---:|---:|"]
    for fit in fits:
        for edge in EDGES:
            out.append(f"| {fit.cell} | {fit.pin} | {edge} | {fit.matched[edge] * 1e15:.3f} | "
                       f"{written_text(fit.model[edge])} | {written_text(fit.chosen[edge])} | {fit.before:.2f} | "
                       f"{fit.after:.2f} | {fit.best:.2f} | {fit.fanout:.2f} |")
    out += ["", "## 3. Worst chain point per pin", "",
            "The table gives the worst chain point of each pin on the fan-out models and on the fitted library.",
            "", "| cell | pin | before | after |", "|---|---|---|---|"]
    for fit in fits:
        out.append(f"| {fit.cell} | {fit.pin} | {_point_text(fit.before_point)} | {_point_text(fit.after_point)} |")
    misses = [fit for fit in fits if fit.after > 1]
    out += ["", "## 4. Misses", ""]
    if misses:
        out.append("These pins still miss a chain after the fit, so their cells stand on signoff/pending as "
                   "left out:")
        out.append("")
        out += [f"- {fit.cell} {fit.pin}: {_point_text(fit.after_point)}" for fit in misses]
    else:
        out.append("Every fitted pin meets both chains.")
    return "\n".join(out) + "\n"
