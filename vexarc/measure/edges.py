# ==============================================================================
# edges.py  Delay and slew per edge
# ==============================================================================

import numpy as np

from vexarc.measure.crossing import MeasureError, crossing, transition

SETTLED = 0.05


def output_edge(direction: str, sense: str) -> str:
    if sense == "positive_unate":
        return direction
    return "fall" if direction == "rise" else "rise"


def edge_entries(plan, sense: str) -> list:
    """Slew, input and output edge and window of every edge of a schedule."""
    return [{"slew": edge.slew, "input": edge.direction, "output": output_edge(edge.direction, sense),
             "start": edge.start, "stop": edge.stop} for edge in plan.edges]


def edge_request(plan, vdd: float, sense: str, header) -> dict:
    """Measurement request of a nominal deck: thresholds, edges and windows."""
    return {"kind": "nominal", **thresholds(vdd, header), "edges": edge_entries(plan, sense)}


def thresholds(vdd: float, header) -> dict:
    """The library's delay and slew thresholds, as a measurement request carries them."""
    return {
        "vdd": vdd,
        "input_threshold": {"rise": header.input_threshold["rise"], "fall": header.input_threshold["fall"]},
        "output_threshold": {"rise": header.output_threshold["rise"], "fall": header.output_threshold["fall"]},
        "slew_low": {"rise": header.slew_lower["rise"], "fall": header.slew_lower["fall"]},
        "slew_high": {"rise": header.slew_upper["rise"], "fall": header.slew_upper["fall"]},
        "slew_derate": header.slew_derate,
        "settled": SETTLED,
    }


def edge_figures(time, vin, vout, request: dict, edge: dict, name: str = "output") -> dict:
    """Delay and slew of one edge, whose output must start and end at its rails inside the window."""
    vdd = request["vdd"]
    start, stop = edge["start"], edge["stop"]
    into, out = edge["input"], edge["output"]

    # output must sit at its starting rail
    before = float(np.interp(start, time, vout))
    rail = 0.0 if out == "rise" else vdd
    if abs(before - rail) > request["settled"] * vdd:
        raise MeasureError(f"{name} at {before:.4g} V, not at its {rail:g} V rail, "
                           f"when the {into} edge of slew {edge['slew']:.4g} s starts at {start:.4g} s")

    input_time = crossing(time, vin, request["input_threshold"][into] / 100 * vdd, into, start, stop)
    output_time = crossing(time, vout, request["output_threshold"][out] / 100 * vdd, out, start, stop)
    low = request["slew_low"][out] / 100 * vdd
    high = request["slew_high"][out] / 100 * vdd
    slew = transition(time, vout, low, high, out, start, stop)

    # the output must also settle inside its own window
    after = float(np.interp(stop, time, vout))
    final = vdd if out == "rise" else 0.0
    if abs(after - final) > request["settled"] * vdd:
        raise MeasureError(f"{name} at {after:.4g} V, not settled to {final:g} V "
                           f"by the window end {stop:.4g} s (slew {edge['slew']:.4g} s)")
    return {"delay": output_time - input_time, "transition": slew / request["slew_derate"]}


def measure_edges(raw, request: dict) -> dict:
    time = raw["time"]
    results = [edge_figures(time, raw[f"v(in{copy})"], raw[f"v(out{copy})"], request, edge)
               for copy, edge in enumerate(request["edges"])]
    return {"edges": results}
