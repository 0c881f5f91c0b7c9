# ==============================================================================
# fanout.py  Driver delay and slew into real pins and capacitors
# ==============================================================================

import numpy as np

from vexarc.measure.crossing import MeasureError, crossing, transition
from vexarc.measure.edges import thresholds


def fanout_request(plan, vdd: float, sense: str, header) -> dict:
    """Measurement request of a fan-out deck: thresholds, and per edge the driver's nodes."""
    edges = []
    for edge, pins, references in zip(plan.edges, plan.pins, plan.references):
        follows = sense == "positive_unate"
        output = edge.direction if follows else ("fall" if edge.direction == "rise" else "rise")
        edges.append({"slew": edge.slew, "input": edge.direction, "output": output,
                      "start": edge.start, "stop": edge.stop,
                      "pins": pins, "references": [[node, value] for node, value in references]})
    return {"kind": "fanout", **thresholds(vdd, header), "edges": edges}


def _driven(time, vin, vout, request: dict, edge: dict) -> dict:
    vdd = request["vdd"]
    start, stop, into, out = edge["start"], edge["stop"], edge["input"], edge["output"]
    final = vdd if out == "rise" else 0.0
    for when, level in ((start, vdd - final), (stop, final)):
        value = float(np.interp(when, time, vout))
        if abs(value - level) > request["settled"] * vdd:
            raise MeasureError(f"driver output at {value:.4g} V at {when:.4g} s, not at its {level:g} V rail "
                               f"(input {into}, slew {edge['slew']:.4g} s)")

    launch = crossing(time, vin, request["input_threshold"][into] / 100 * vdd, into, start, stop)
    capture = crossing(time, vout, request["output_threshold"][out] / 100 * vdd, out, start, stop)
    low = request["slew_low"][out] / 100 * vdd
    high = request["slew_high"][out] / 100 * vdd
    slew = transition(time, vout, low, high, out, start, stop)
    return {"delay": capture - launch, "transition": slew / request["slew_derate"]}


def measure_fanout(raw, request: dict) -> dict:
    time = raw["time"]
    results = []
    for copy, edge in enumerate(request["edges"]):
        vin = raw[f"v(in{copy})"]
        entry = {"output": edge["output"], "pins": _driven(time, vin, raw[f"v({edge['pins']})"], request, edge)}
        entry["references"] = [[value, _driven(time, vin, raw[f"v({node})"], request, edge)]
                               for node, value in edge["references"]]
        results.append(entry)
    return {"edges": results}
