# ==============================================================================
# path.py  Arrivals along a timed path
# ==============================================================================

from vexarc.measure.crossing import crossings
from vexarc.measure.edges import edge_figures


def hazards(raw, request: dict) -> list:
    """Path nodes that cross their threshold more than once inside the path's window."""
    time = raw["time"]
    found = []
    for point in request["points"]:
        level = request["output_threshold"][point["output"]] / 100 * request["vdd"]
        times = crossings(time, raw[f"v({point['node']})"], level, request["start"], request["stop"])
        if len(times) > 1:
            found.append({"pin": point["pin"], "crossings": len(times), "times": times})
    return found


def measure_path(raw, request: dict) -> dict:
    """Arrival and transition of every path node after the launch, from the launch input's 50% point.

    A node that crosses its threshold more than once glitches under this assignment, and its first
    crossing belongs to no timed path, so such a deck gives its hazards and no arrivals. A node that
    never crosses fails the measurement.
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
