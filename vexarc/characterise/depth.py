# ==============================================================================
# depth.py  Depth derate statistics, fit and table
# ==============================================================================

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

DEPTH    = 8                    # deepest chain stage, and the last depth of the table
QUANTILE = 3.0                  # sigmas on either side of the mean
EDGES    = ("rise", "fall")
SENSES   = ("early", "late")
SIGN     = {"early": -1.0, "late": 1.0}
LEAST_RHO = -1.0 / (DEPTH - 1)  # below it the path variance at depth 8 would be negative


class DepthError(Exception):
    pass


# ------------------------------------------------------------------------------
# Chain statistics
# ------------------------------------------------------------------------------

@dataclass
class ChainSamples:
    """Arrivals at every stage output for each chain input edge, one row a sample (s)."""
    arrivals: dict              # launch edge -> array samples x depth
    outputs: dict               # launch edge -> output edge of each stage

    def depth(self) -> int:
        depths = {values.shape[1] for values in self.arrivals.values()}
        if len(depths) != 1:
            raise DepthError(f"launch edges hold {sorted(depths)} stages")
        return depths.pop()


def stage_delays(arrivals: np.ndarray) -> np.ndarray:
    """Delay of each stage, samples x depth, from the arrivals at every stage output."""
    return np.diff(np.concatenate([np.zeros((arrivals.shape[0], 1)), arrivals], axis=1), axis=1)


@dataclass
class DepthPoint:
    launch: str                 # chain input edge
    depth: int
    end: str                    # output edge of the last stage
    nominal: float              # nominal models (s)
    mean: float                 # over samples (s)
    sigma: float                # sample standard deviation of the path delay (s)
    stage_sum: float            # sum of the stage sigmas up to this depth (s)
    stage_rss: float            # root-sum-square of the stage sigmas (s)
    samples: int

    def bound(self, sense: str) -> float:
        """Mean plus or minus three sigma (s)."""
        return self.mean + SIGN[sense] * QUANTILE * self.sigma

    def derate(self, sense: str) -> float:
        return self.bound(sense) / self.nominal


def depth_points(nominal: ChainSamples, run: ChainSamples) -> list:
    """Path statistics at every depth and launch edge; every depth must hold every sample."""
    depth = nominal.depth()
    if run.depth() != depth:
        raise DepthError(f"the Monte Carlo holds {run.depth()} stages, the nominal chain {depth}")
    points = []
    for launch in EDGES:
        if launch not in run.arrivals or launch not in nominal.arrivals:
            raise DepthError(f"no chain arrivals for the input {launch}")
        values = run.arrivals[launch]
        if values.shape[0] < 3:
            raise DepthError(f"{values.shape[0]} samples cannot give a sigma")
        if not np.all(np.isfinite(values)):
            raise DepthError(f"the Monte Carlo holds arrivals that are not finite for the input {launch}")
        stages = stage_delays(values).std(axis=0, ddof=1)
        for index in range(depth):
            points.append(DepthPoint(launch, index + 1, run.outputs[launch][index],
                                     float(nominal.arrivals[launch][0, index]), float(values[:, index].mean()),
                                     float(values[:, index].std(ddof=1)), float(stages[:index + 1].sum()),
                                     float(np.sqrt((stages[:index + 1] ** 2).sum())), values.shape[0]))
    return points


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def shape(depth, rho: float):
    """Path sigma over path delay against depth, relative to depth 1, for stages correlated by rho."""
    depth = np.asarray(depth, dtype=float)
    return np.sqrt((1 + (depth - 1) * rho) / depth)


@dataclass
class EdgeFit:
    edge: str                   # output edge of the cell arcs the derate applies to
    m: float
    k: float
    rho: float

    def derate(self, depth, sense: str):
        return self.m + SIGN[sense] * self.k * shape(depth, self.rho)


@dataclass
class Fit:
    edges: dict                 # output edge -> EdgeFit
    rms: float                  # root-mean-square residual over every path, in path sigmas
    worst: float                # largest residual in path sigmas


def edge_parts(nominal: ChainSamples) -> dict:
    """(launch, depth) -> {output edge: nominal delay of the stages with that output edge} (s)."""
    parts = {}
    for launch in EDGES:
        stages = stage_delays(nominal.arrivals[launch])[0]
        for index in range(len(stages)):
            split = {edge: 0.0 for edge in EDGES}
            for stage in range(index + 1):
                split[nominal.outputs[launch][stage]] += float(stages[stage])
            parts[launch, index + 1] = split
    return parts


def fit_derates(points: list, parts: dict) -> Fit:
    """m and k per output edge and one rho, fitted by least squares on every path's mean plus and minus 3 sigma.

    Each stage of a path is derated by the table of its own output edge at the
    path's depth, as an STA tool applies a depth table, so a path of an
    inverting chain mixes the rise and the fall table. Such a path holds its
    rise and its fall stages in nearly fixed shares at every depth, so only
    depth 1 tells the two edges apart, and a rho of their own would trade one
    against the other. The stages of a path share one rho.

    Each residual is divided by the path sigma at its depth, to which the
    standard error of mean plus or minus 3 sigma is proportional. Taken
    relative to the nominal path delay instead, the deep paths outweighed the
    shallow ones, and on sg13g2_a221oi_1 the fit missed its own Monte Carlo
    by 1.2 times the variation-part bound.
    """
    if not points:
        raise DepthError("no depth points to fit")
    flat = [point for point in points if not point.sigma > 0]
    if flat:
        raise DepthError(f"no spread across samples at depth {flat[0].depth} for the input {flat[0].launch}")
    used = {edge for split in parts.values() for edge, value in split.items() if value > 0}
    edges = [edge for edge in EDGES if edge in used]

    def model(parameters, point, sense):
        rho, total = parameters[-1], 0.0
        for position, edge in enumerate(edges):
            m, k = parameters[2 * position:2 * position + 2]
            total += (m + SIGN[sense] * k * shape(point.depth, rho)) * parts[point.launch, point.depth][edge]
        return total

    def residuals(parameters):
        return np.array([(model(parameters, point, sense) - point.bound(sense)) / point.sigma
                         for point in points for sense in SENSES])

    start = []
    for edge in edges:
        ratios = [point.mean / point.nominal for point in points if point.end == edge] or [1.0]
        spreads = [QUANTILE * point.sigma / point.nominal for point in points if point.end == edge and point.depth == 1]
        start += [float(np.mean(ratios)), float(np.mean(spreads or [0.05]))]
    start.append(0.0)
    lower = [-np.inf, 0.0] * len(edges) + [LEAST_RHO]
    upper = [np.inf, np.inf] * len(edges) + [1.0]
    solution = least_squares(residuals, start, bounds=(lower, upper), x_scale="jac", xtol=1e-12, ftol=1e-12)
    if not solution.success:
        raise DepthError(f"the depth fit did not converge: {solution.message}")
    rho = float(solution.x[-1])
    found = {edge: EdgeFit(edge, float(solution.x[2 * position]), float(solution.x[2 * position + 1]), rho)
             for position, edge in enumerate(edges)}
    left = residuals(solution.x)
    return Fit(found, float(np.sqrt(np.mean(left ** 2))), float(np.max(np.abs(left))))


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def derate_table(fit: Fit) -> dict:
    """(output edge, sense) -> derate at depths 1 to DEPTH, as written."""
    table = {}
    for edge, edge_fit in fit.edges.items():
        for sense in SENSES:
            table[edge, sense] = [float(edge_fit.derate(depth, sense)) for depth in range(1, DEPTH + 1)]
    return table


def derate_at(values: list, depth: int) -> tuple:
    """The table value at a path depth, and whether the depth lies past the table and holds its last value."""
    if len(values) != DEPTH:
        raise DepthError(f"a depth table holds {DEPTH} values, not {len(values)}")
    if isinstance(depth, bool) or not isinstance(depth, (int, np.integer)) or depth < 1:
        raise DepthError(f"path depth {depth!r} is not a whole number of stages from 1")
    if depth > DEPTH:
        return values[-1], True
    return values[depth - 1], False
