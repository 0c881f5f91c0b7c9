# ==============================================================================
# edge.py  Input edge shape of every deck that drives a cell input
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np


class EdgeError(Exception):
    pass


@dataclass(frozen=True)
class EdgeShape:
    """A rising edge as (time, share of swing) points; the falling edge is its mirror.

    Time is in any unit. Every user scales it so that the span between the
    slew thresholds equals the table slew times slew_derate_from_library,
    as signoff does with `[models] waveform`.
    """
    name: str
    points: tuple

    def __post_init__(self):
        points = _checked(self.name, self.points)
        object.__setattr__(self, "points", points)

    @property
    def times(self) -> np.ndarray:
        return np.array([time for time, _ in self.points])

    @property
    def shares(self) -> np.ndarray:
        return np.array([share for _, share in self.points])

    def time_at(self, share: float) -> float:
        if not 0.0 <= share <= 1.0:
            raise EdgeError(f"{self.name}: share {share:g} lies outside the swing")
        return float(np.interp(share, self.shares, self.times))

    def unit(self, slew: float, lower: float, upper: float, derate: float = 1.0) -> float:
        """Seconds per shape time unit for a table slew; lower and upper are the slew thresholds as shares."""
        if not slew > 0:
            raise EdgeError(f"{self.name}: slew {slew:g} s is not positive")
        if not 0.0 < lower < upper < 1.0:
            raise EdgeError(f"{self.name}: slew thresholds {lower:g} and {upper:g} are not inside the swing in order")
        return slew * derate / (self.time_at(upper) - self.time_at(lower))

    def length(self, lower: float, upper: float, derate: float = 1.0) -> float:
        """Whole edge, rail to rail, in table slews."""
        return self.unit(1.0, lower, upper, derate) * (self.times[-1] - self.times[0])

    def scaled(self, slew: float, lower: float, upper: float, derate: float = 1.0) -> list:
        """(seconds from the edge start, share) of the rising edge at a table slew."""
        unit = self.unit(slew, lower, upper, derate)
        start = self.points[0][0]
        return [((time - start) * unit, share) for time, share in self.points]

    def stretched(self, start: float, length: float, direction: str, vdd: float) -> list:
        """(time, voltage) of one edge of the given length from start; a falling edge mirrors the rising one."""
        if direction not in ("rise", "fall"):
            raise EdgeError(f"edge direction must be 'rise' or 'fall', not {direction!r}")
        times, shares = self.times, self.shares
        unit = length / (times[-1] - times[0])
        levels = shares if direction == "rise" else 1.0 - shares
        return [(start + (time - times[0]) * unit, level * vdd) for time, level in zip(times, levels)]

    def voltages(self, start: float, slew: float, direction: str, vdd: float, lower: float, upper: float,
                 derate: float = 1.0) -> list:
        """(time, voltage) of one edge at a table slew from start."""
        return self.stretched(start, slew * self.length(lower, upper, derate), direction, vdd)


def _checked(name: str, points) -> tuple:
    try:
        pairs = [(float(time), float(share)) for time, share in points]
    except (TypeError, ValueError):
        raise EdgeError(f"{name}: the edge must be (time, share) pairs of numbers, not {points!r}") from None
    if len(pairs) < 2:
        raise EdgeError(f"{name}: an edge needs at least two points, not {len(pairs)}")
    if not all(math.isfinite(time) and math.isfinite(share) for time, share in pairs):
        raise EdgeError(f"{name}: the edge holds a number that is not finite")
    if pairs[0][1] != 0.0 or pairs[-1][1] != 1.0:
        raise EdgeError(f"{name}: the edge runs from share {pairs[0][1]:g} to {pairs[-1][1]:g}, "
                        "not from 0 to 1")
    for (time, share), (after, next_share) in zip(pairs, pairs[1:]):
        if not after > time:
            raise EdgeError(f"{name}: time does not grow after {time:g}")
        if not next_share > share:
            raise EdgeError(f"{name}: the edge is not monotonic after share {share:g} at time {time:g}")
    return tuple(pairs)


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

RAMP = EdgeShape("ramp", ((0.0, 0.0), (5 / 3, 1.0)))

# The edge of every deck, the Liberty header and both signoff configurations:
# the median shape of real cell outputs over the input edge study's lines at
# typ_1p20V_25C, kept from 5% to 95% of the swing and carried straight on to
# the rails (reports/input-edge-study.md). Time is in 20-80% spans.
EDGE = EdgeShape("median cell output, cut at 5%", (
    (0.0,      0.0),
    (0.315906, 0.05),
    (0.473859, 0.075),
    (0.57606,  0.1),
    (0.745731, 0.15),
    (0.874372, 0.2),
    (1.069473, 0.3),
    (1.236957, 0.4),
    (1.402602, 0.5),
    (1.565318, 0.6),
    (1.718777, 0.7),
    (1.874372, 0.8),
    (1.963772, 0.85),
    (2.089643, 0.9),
    (2.174609, 0.925),
    (2.291519, 0.95),
    (2.525339, 1.0),
))


# ------------------------------------------------------------------------------
# Signoff configuration
# ------------------------------------------------------------------------------

WAVEFORM_MARK = "# Input edge of every deck, written by vexarc edge --write from vexarc/spice/edge.py; do not edit."


def waveform_line(shape: EdgeShape = EDGE) -> str:
    return "waveform = [" + ", ".join(f"[{time:.8g}, {share:.8g}]" for time, share in shape.points) + "]"


def with_waveform(text: str, shape: EdgeShape = EDGE) -> str:
    """A signoff configuration's text with its [models] waveform set to the shape."""
    lines = text.splitlines()
    kept = [line for line in lines if line != WAVEFORM_MARK and not line.startswith("waveform = ")]
    if kept.count("[models]") != 1:
        raise EdgeError("the signoff configuration must have exactly one [models] table")
    at = kept.index("[models]") + 1
    kept[at:at] = [WAVEFORM_MARK, waveform_line(shape)]
    return "\n".join(kept) + "\n"
