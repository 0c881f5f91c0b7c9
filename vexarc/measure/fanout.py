# ==============================================================================
# fanout.py  Driver delay and slew into real pins and capacitors
# ==============================================================================

from vexarc.measure.edges import edge_figures, thresholds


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


def measure_fanout(raw, request: dict) -> dict:
    time = raw["time"]
    results = []
    for copy, edge in enumerate(request["edges"]):
        vin = raw[f"v(in{copy})"]
        entry = {"output": edge["output"],
                 "pins": edge_figures(time, vin, raw[f"v({edge['pins']})"], request, edge, "driver output")}
        entry["references"] = [[value, edge_figures(time, vin, raw[f"v({node})"], request, edge, "driver output")]
                               for node, value in edge["references"]]
        results.append(entry)
    return {"edges": results}
