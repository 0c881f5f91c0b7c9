# ==============================================================================
# sample.py  Delays, slews and draws of one Monte Carlo sample
# ==============================================================================

import math

from vexarc.measure.crossing import MeasureError
from vexarc.measure.edges import edge_entries, edge_figures, thresholds


def sample_request(plans: list, vdd: float, sense: str, header, draws: list) -> dict:
    """plans: (load, Schedule) per transient, in deck order; draws: the vector names of the draws plot."""
    runs = [{"load": load, "edges": edge_entries(plan, sense)} for load, plan in plans]
    return {"kind": "montecarlo", **thresholds(vdd, header), "runs": runs, "draws": list(draws)}


def measure_sample(plots: list, request: dict) -> dict:
    """One transient plot per run, then one plot of single drawn values."""
    runs = request["runs"]
    if len(plots) != len(runs) + 1:
        raise MeasureError(f"{len(plots)} plots for {len(runs)} transients and one plot of draws")

    figures = []
    for number, (plot, run) in enumerate(zip(plots, runs)):
        if "time" not in plot:
            raise MeasureError(f"plot {number + 1} ({plot.plotname}) is not a transient")
        time = plot["time"]
        figures.append([edge_figures(time, plot["v(in)"], plot["v(out)"], request, edge,
                                     f"output at {run['load']:.4g} F")
                        for edge in run["edges"]])

    table = plots[-1]
    if table.points != 1:
        raise MeasureError(f"the plot of draws holds {table.points} points, not one")
    draws = {}
    for name in request["draws"]:
        value = float(table[name][0])
        if not math.isfinite(value):
            raise MeasureError(f"draw {name} is not finite")
        draws[name] = value
    return {"runs": figures, "draws": draws}
