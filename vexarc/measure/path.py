# ==============================================================================
# path.py  Arrivals along a timed path
# ==============================================================================

from vexarc.measure.edges import edge_figures


def measure_path(raw, request: dict) -> dict:
    """Arrival and transition of every path node after the launch, from the launch input's 50% point."""
    time = raw["time"]
    launch = raw[f"v({request['launch']})"]
    points = []
    for point in request["points"]:
        edge = {"slew": request["slew"], "input": request["input"], "output": point["output"],
                "start": request["start"], "stop": request["stop"]}
        figures = edge_figures(time, launch, raw[f"v({point['node']})"], request, edge, point["pin"])
        points.append({"pin": point["pin"], "arrival": figures["delay"], "transition": figures["transition"]})
    return {"points": points}
