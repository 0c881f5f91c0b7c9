# ==============================================================================
# fanout.py  Driver delay and slew into real pins and capacitors
# ==============================================================================

from vexarc.measure.edges import edge_entries, edge_figures, thresholds


def fanout_request(plan, vdd: float, sense: str, header) -> dict:
    """Measurement request of a fan-out deck: thresholds, and per edge the driver's nodes."""
    edges = [{**entry, "pins": pins, "references": [[node, value] for node, value in references]}
             for entry, pins, references in zip(edge_entries(plan, sense), plan.pins, plan.references)]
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
