# ==============================================================================
# path.py  Arrivals along a timed path
# ==============================================================================

import math

import numpy as np

from vexarc.measure.crossing import MeasureError, _waveform, _window
from vexarc.measure.edges import edge_figures


def crossings(time, value, level, start=None, stop=None) -> list:
    """Times of every crossing of level, either way, inside the window; a touch counts as two."""
    time, value = _waveform(time, value)
    low, high = _window(time, start, stop)
    level = float(level)
    if math.isnan(level):
        raise MeasureError("crossing level is NaN")

    above = value >= level
    edges = np.flatnonzero(above[:-1] != above[1:])
    t0, t1 = time[edges], time[edges + 1]
    v0, v1 = value[edges], value[edges + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return [float(t) for t in times if low <= t <= high]


HELD = 0.1                  # share of the supply a held side input may move


def hazards(raw, request: dict) -> list:
    """Path nodes that cross their threshold more than once inside the path's window, and held side
    inputs of path cells that move more than HELD of the supply from where they start."""
    time = np.asarray(raw["time"], dtype=np.float64)
    start, stop = request["start"], request["stop"]
    found = []
    for point in request["points"]:
        level = request["output_threshold"][point["output"]] / 100 * request["vdd"]
        times = crossings(time, raw[f"v({point['node']})"], level, start, stop)
        if len(times) > 1:
            found.append({"pin": point["pin"], "crossings": len(times), "times": times})
    inside = (time >= start) & (time <= stop)
    for item in request.get("held", []):
        value = np.asarray(raw[f"v({item['node']})"], dtype=np.float64)
        swing = float(np.max(np.abs(value[inside] - np.interp(start, time, value))))
        if swing > HELD * request["vdd"]:
            found.append({"pin": item["pin"], "swing": swing})
    return found


def measure_path(raw, request: dict) -> dict:
    """Arrival and transition of every path node after the launch, from the launch input's 50% point.

    A node that crosses its threshold more than once glitches under this assignment, and its first
    crossing belongs to no timed path. A held side input that pulses can also hold a node back so that
    it crosses once but late. Such a deck gives its hazards and no arrivals. A node that never crosses
    fails the measurement.
    """
    found = hazards(raw, request)
    if found:
        return {"points": [], "hazards": found}

    time = raw["time"]
    launch = raw[f"v({request['launch']})"]
    points = []
    for point in request["points"]:
        edge = {"slew": request["slew"], "input": request["input"], "output": point["output"],
                "start": request["start"], "stop": request["stop"]}
        figures = edge_figures(time, launch, raw[f"v({point['node']})"], request, edge, point["pin"])
        points.append({"pin": point["pin"], "arrival": figures["delay"], "transition": figures["transition"]})
    return {"points": points, "hazards": []}
