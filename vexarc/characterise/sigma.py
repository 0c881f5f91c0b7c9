# ==============================================================================
# sigma.py  Mismatch sigma by regression on the drawn parameters
# ==============================================================================

from dataclasses import dataclass

import numpy as np


class SigmaError(Exception):
    pass


SPARE_SAMPLES = 10              # least samples beyond the regression's terms
LEAST_SPREAD  = 1e-6            # relative spread below which a point has none
DRAW_ERRORS   = 6.0             # standard errors a standardised draw's mean or spread may be off


@dataclass
class Estimate:
    sigma: float                # from the regression (s)
    plain: float                # sample standard deviation of the values (s)
    mean: float
    explained: float            # variance of the fitted part under the kit's sigmas (s^2)
    residual: float             # residual variance (s^2)
    r_squared: float
    samples: int
    terms: int


def standardise(draws: np.ndarray, nominal: np.ndarray, sigma: np.ndarray) -> np.ndarray:
    """Draws (samples x parameters) in units of the kit's sigma about the kit's mean."""
    draws = np.asarray(draws, dtype=float)
    sigma = np.asarray(sigma, dtype=float)
    if draws.ndim != 2 or draws.shape[1] != sigma.size or np.shape(nominal) != sigma.shape:
        raise SigmaError(f"draws of shape {draws.shape} do not match {sigma.size} parameters")
    if np.any(sigma <= 0) or not np.all(np.isfinite(sigma)):
        raise SigmaError("every kit sigma must be positive and finite")
    return (draws - nominal) / sigma


def check_draws(standard: np.ndarray, names: list) -> None:
    """Each standardised parameter must look like a unit normal, or the sigmas read from the kit are wrong."""
    samples = standard.shape[0]
    if samples < 2:
        raise SigmaError(f"{samples} samples cannot show a spread")
    mean_bound = DRAW_ERRORS / np.sqrt(samples)
    spread_bound = DRAW_ERRORS / np.sqrt(2 * (samples - 1))
    means = standard.mean(axis=0)
    spreads = standard.std(axis=0, ddof=1)
    for name, mean, spread in zip(names, means, spreads):
        if abs(mean) > mean_bound or abs(spread - 1) > spread_bound:
            raise SigmaError(f"draw {name} has mean {mean:.3f} and spread {spread:.3f} in kit sigmas over "
                             f"{samples} samples, past {mean_bound:.3f} and 1 +- {spread_bound:.3f}")


def estimate(standard: np.ndarray, values: np.ndarray) -> Estimate:
    """Sigma squared is the fitted part's variance under unit-variance draws plus the residual variance.

    The squared coefficients of a least-squares fit overstate the fitted
    variance by the residual variance times the trace of (Z'Z)^-1, so that
    share is taken off to keep the estimate unbiased.
    """
    standard = np.asarray(standard, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or standard.ndim != 2 or standard.shape[0] != values.size:
        raise SigmaError(f"{values.size} values for draws of shape {standard.shape}")
    samples, terms = standard.shape
    if samples == 0 or terms == 0:
        raise SigmaError("no draws to regress on")
    if samples < terms + 1 + SPARE_SAMPLES:
        raise SigmaError(f"{samples} samples cannot fit {terms} terms (at least {terms + 1 + SPARE_SAMPLES})")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(standard)):
        raise SigmaError("values or draws hold NaN or infinite entries")

    mean = float(values.mean())
    plain = float(values.std(ddof=1))
    if plain <= LEAST_SPREAD * abs(mean) or plain == 0.0:
        raise SigmaError(f"no spread across {samples} samples (sigma {plain:.3g} s about {mean:.4g} s)")

    centred = standard - standard.mean(axis=0)
    target = values - mean
    coefficients, _, rank, _ = np.linalg.lstsq(centred, target, rcond=None)
    if rank < terms:
        raise SigmaError(f"draws have rank {rank} for {terms} terms")
    residuals = target - centred @ coefficients
    residual = float(residuals @ residuals / (samples - terms - 1))
    inflation = float(np.trace(np.linalg.inv(centred.T @ centred)))
    explained = max(float(coefficients @ coefficients) - residual * inflation, 0.0)
    total = float(target @ target)
    return Estimate(sigma=float(np.sqrt(explained + residual)), plain=plain, mean=mean, explained=explained,
                    residual=residual, r_squared=1.0 - float(residuals @ residuals) / total,
                    samples=samples, terms=terms)
