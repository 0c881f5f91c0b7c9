# ==============================================================================
# fanout.py  Driver delay and slew into real pins and capacitors
# ==============================================================================

from vexarc.measure.edges import edge_entries, edge_figures, output_edge, thresholds


def fanout_request(plan, vdd: float, sense: str, header, receiver_sense: str) -> dict:
    """Thresholds, and per edge the driver's nodes and the first copy's output with its edge."""
    edges = []
    for entry, pins, references, receiver in zip(edge_entries(plan, sense), plan.pins, plan.references,
                                                 plan.receivers):
        edges.append({**entry, "pins": pins, "references": [[node, value] for node, value in references],
                      "receiver": receiver, "receiver_output": output_edge(entry["output"], receiver_sense)})
    return {"kind": "fanout", **thresholds(vdd, header), "edges": edges}


def measure_fanout(raw, request: dict) -> dict:
    time = raw["time"]
    results = []
    for copy, edge in enumerate(request["edges"]):
        vin, pins = raw[f"v(in{copy})"], raw[f"v({edge['pins']})"]
        entry = {"output": edge["output"], "pins": edge_figures(time, vin, pins, request, edge, "driver output")}

        # receiver stage: the driven pins to the first copy's output
        stage = {**edge, "input": edge["output"], "output": edge["receiver_output"]}
        entry["receiver"] = edge_figures(time, pins, raw[f"v({edge['receiver']})"], request, stage,
                                         "receiver output")["delay"]
        entry["references"] = [[value, edge_figures(time, vin, raw[f"v({node})"], request, edge, "driver output")]
                               for node, value in edge["references"]]
        results.append(entry)
    return {"edges": results}
