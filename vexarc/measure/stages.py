# ==============================================================================
# stages.py  Arrivals along lines of stages, and edge shapes
# ==============================================================================

import numpy as np

from vexarc.measure.crossing import MeasureError, _waveform
from vexarc.measure.edges import edge_figures, thresholds


def stage_request(plans: list, vdd: float, header, shape_stage: int = 0, shares: tuple = ()) -> dict:
    """plans: the deck's LinePlans; shape_stage > 0 also samples that stage output at the given shares."""
    lines = [{"label": plan.label, "source": plan.source, "nodes": list(plan.nodes), "outputs": list(plan.outputs),
              "slew": plan.edge.slew, "input": plan.edge.direction, "start": plan.edge.start, "stop": plan.edge.stop}
             for plan in plans]
    return {"kind": "stages", **thresholds(vdd, header), "lines": lines, "shape_stage": shape_stage,
            "shares": list(shares)}


def shape_times(time, value, direction: str, vdd: float, shares, start: float, stop: float) -> list:
    """Time of each share of the swing from the edge's 50% point, falling edges mirrored.

    Shares below one half are the last crossing before the 50% point and the
    others the first after it, so a small bump near a rail is not taken as the edge.
    """
    time = np.asarray(time, dtype=float)
    share = np.asarray(value, dtype=float) / vdd
    if direction == "fall":
        share = 1.0 - share
    inside = (time >= start) & (time <= stop)
    time, share = time[inside], share[inside]
    above = np.flatnonzero(share >= 0.5)
    if above.size == 0 or above[0] == 0:
        raise MeasureError(f"no {direction} 50% crossing in [{start:g}, {stop:g}]")
    middle = int(above[0])
    half = time[middle - 1] + (0.5 - share[middle - 1]) * (time[middle] - time[middle - 1]) / (
        share[middle] - share[middle - 1])
    found = []
    for target in shares:
        if target < 0.5:
            below = np.flatnonzero(share[:middle] < target)
            if below.size == 0:
                raise MeasureError(f"the {direction} edge never lies below share {target:g}")
            j = int(below[-1])
        else:
            reached = np.flatnonzero(share[middle:] >= target)
            if reached.size == 0:
                raise MeasureError(f"the {direction} edge never reaches share {target:g}")
            j = middle + int(reached[0]) - 1
        t0, t1, s0, s1 = time[j], time[j + 1], share[j], share[j + 1]
        found.append(float(t0 + (target - s0) * (t1 - t0) / (s1 - s0)) - half)
    return found


def measure_stages(raw, request: dict) -> dict:
    """Arrival from each line's source threshold to every stage output's, and each stage's transition."""
    time = raw["time"]
    figures = []
    for line in request["lines"]:
        for node in [line["source"]] + line["nodes"]:
            if f"v({node})" not in raw:
                raise MeasureError(f"the raw file holds no v({node})")
            _waveform(time, raw[f"v({node})"], f"v({node})")
        launch = raw[f"v({line['source']})"]
        arrivals, transitions = [], []
        for node, output in zip(line["nodes"], line["outputs"]):
            window = {"slew": line["slew"], "input": line["input"], "output": output,
                      "start": line["start"], "stop": line["stop"]}
            try:
                found = edge_figures(time, launch, raw[f"v({node})"], request, window, f"{line['label']} {node}")
            except MeasureError as error:
                raise MeasureError(f"{line['label']} {node}: {error}") from None
            arrivals.append(found["delay"])
            transitions.append(found["transition"])
        entry = {"label": line["label"], "arrivals": arrivals, "transitions": transitions}
        stage = request["shape_stage"]
        if stage:
            node = line["nodes"][stage - 1]
            entry["shape"] = shape_times(time, raw[f"v({node})"], line["outputs"][stage - 1], request["vdd"],
                                         request["shares"], line["start"], line["stop"])
        figures.append(entry)
    return {"lines": figures}
