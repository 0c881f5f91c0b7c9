# ==============================================================================
# chain.py  Arrivals at every stage of a cell chain
# ==============================================================================

from vexarc.measure.crossing import MeasureError
from vexarc.measure.edges import edge_figures, output_edge, thresholds


def chain_request(plan, vdd: float, sense: str, header) -> dict:
    """plan: the deck's Chain; sense of the chained arc sets each stage's output edge."""
    edges = []
    for edge in plan.edges:
        outputs, level = [], edge.direction
        for _ in plan.nodes:
            level = output_edge(level, sense)
            outputs.append(level)
        edges.append({"slew": edge.slew, "input": edge.direction, "start": edge.start, "stop": edge.stop,
                      "outputs": outputs})
    return {"kind": "chain", **thresholds(vdd, header), "nodes": list(plan.nodes), "edges": edges}


def measure_chain(raw, request: dict) -> dict:
    """Arrival from the chain input's threshold to each stage output's, and each stage's transition."""
    time = raw["time"]
    launch = raw["v(n0)"]
    figures = []
    for edge in request["edges"]:
        if len(edge["outputs"]) != len(request["nodes"]):
            raise MeasureError(f"{len(edge['outputs'])} output edges for {len(request['nodes'])} stages")
        arrivals, transitions = [], []
        for node, output in zip(request["nodes"], edge["outputs"]):
            if f"v({node})" not in raw:
                raise MeasureError(f"the raw file holds no v({node})")
            window = {"slew": edge["slew"], "input": edge["input"], "output": output,
                      "start": edge["start"], "stop": edge["stop"]}
            try:
                found = edge_figures(time, launch, raw[f"v({node})"], request, window, f"stage output {node}")
            except MeasureError as error:
                raise MeasureError(f"stage output {node}, input {edge['input']}: {error}") from None
            arrivals.append(found["delay"])
            transitions.append(found["transition"])
        figures.append({"input": edge["input"], "arrivals": arrivals, "transitions": transitions})
    return {"edges": figures}
