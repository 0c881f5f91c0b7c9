# ==============================================================================
# toggle.py  Output toggle verdicts per cell copy
# ==============================================================================

import numpy as np

from vexarc.measure.crossing import MeasureError, _waveform, crossing

RAIL = 0.10                     # share of the supply
LOW  = 0.10
HIGH = 0.90


def toggle_request(plan, vdd: float) -> dict:
    copies = []
    for toggle in plan:
        edges = [{"input": edge.direction, "output": toggle.response[edge.direction],
                  "start": edge.start, "stop": edge.stop} for edge in toggle.edges]
        copies.append({"label": toggle.label, "edges": edges})
    return {"kind": "toggle", "vdd": vdd, "rail": RAIL, "low": LOW, "high": HIGH, "copies": copies}


def _vector(raw, name: str) -> tuple[np.ndarray, np.ndarray]:
    for needed in ("time", name):
        if needed not in raw:
            raise MeasureError(f"raw data has no vector {needed}")
    return _waveform(raw["time"], raw[name], name)


def _verdict(time, vout, edge: dict, request: dict) -> dict:
    vdd = request["vdd"]
    out, start, stop = edge["output"], edge["start"], edge["stop"]
    verdict = {"input": edge["input"], "output": out, "passed": False, "low": None, "high": None, "reason": ""}

    rail = 0.0 if out == "rise" else vdd
    before = float(np.interp(start, time, vout))
    if abs(before - rail) > request["rail"] * vdd:
        verdict["reason"] = f"output at {before:.3g} V, not near its {rail:g} V rail, at {start:.4g} s"
        return verdict

    # A missing crossing fails the toggle rather than raising. Broken
    # waveforms were already rejected by _vector.
    try:
        for key in ("low", "high") if out == "rise" else ("high", "low"):
            verdict[key] = crossing(time, vout, request[key] * vdd, out, start, stop)
    except MeasureError as error:
        verdict["reason"] = str(error)
        return verdict
    verdict["passed"] = True
    return verdict


def measure_toggle(raw, request: dict) -> dict:
    copies = []
    for copy, item in enumerate(request["copies"]):
        time, vout = _vector(raw, f"v(out{copy})")
        last = max(edge["stop"] for edge in item["edges"])
        if time[-1] < last:
            raise MeasureError(f"samples end at {time[-1]:.4g} s, before the window of "
                               f"{item['label']} ends at {last:.4g} s")
        copies.append({"label": item["label"],
                       "edges": [_verdict(time, vout, edge, request) for edge in item["edges"]]})
    return {"copies": copies}
