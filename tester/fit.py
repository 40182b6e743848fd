import math
from dataclasses import dataclass

import numpy as np

ITERATIONS = 200
TOLERANCE = 1e-12
FLOOR = 1e-300

_erfc = np.vectorize(math.erfc, otypes=[float])


class FitError(Exception):
    pass


@dataclass
class Trip:
    centre: float
    sigma: float
    iterations: int


def normal_cdf(eta):
    return 0.5 * _erfc(-np.asarray(eta, dtype=float) / math.sqrt(2))


def normal_pdf(eta):
    return np.exp(-0.5 * np.square(eta)) / math.sqrt(2 * math.pi)


def _log_likelihood(eta, counts, conversions):
    above, below = normal_cdf(eta), normal_cdf(-eta)
    return float(np.sum(counts * np.log(np.maximum(above, FLOOR)) + (conversions - counts) * np.log(np.maximum(below, FLOOR))))


def _crossing(tvt, fraction, level):
    index = int(np.argmax(fraction >= level))
    if index == 0:
        return tvt[0]
    low, high = fraction[index - 1], fraction[index]
    return tvt[index - 1] + (level - low) / (high - low) * (tvt[index] - tvt[index - 1])


def fit_flag(tvt, counts, conversions, label="flag"):
    """Trip point and sigma of one flag by a binomial maximum-likelihood fit of a normal CDF to its counts."""
    order = np.argsort(tvt, kind="stable")
    tvt = np.asarray(tvt, dtype=float)[order]
    counts = np.asarray(counts, dtype=float)[order]
    fraction = counts / conversions

    if not (fraction.min() < 0.5 < fraction.max()):
        raise FitError(f"{label}: counts never cross half of {conversions} (from {int(counts.min())} to {int(counts.max())}), so there is no trip point in the scanned TVT range")
    if np.sum((tvt - tvt.mean()) * (fraction - fraction.mean())) <= 0:
        raise FitError(f"{label}: the count falls as TVT rises, where a flag's count must rise")
    partial = np.count_nonzero((counts > 0) & (counts < conversions))
    if partial < 2:
        raise FitError(f"{label}: only {partial} step(s) with a count between 0 and {conversions}, so sigma is not resolved; scan TVT in finer steps")

    # starting point from the running maximum, because a noisy count can dip back across a level
    running = np.maximum.accumulate(fraction)
    centre = _crossing(tvt, running, 0.5)
    spread = (_crossing(tvt, running, 0.84) - _crossing(tvt, running, 0.16)) / 2
    spacing = np.diff(np.unique(tvt))
    sigma = max(spread, spacing.min() / 2 if spacing.size else 1e-6, 1e-9)

    # probit regression on a scaled axis, fisher scoring with step halving
    scale = max(float(tvt.max() - tvt.min()), 1e-12)
    x = (tvt - centre) / scale
    offset, slope = 0.0, scale / sigma
    best = _log_likelihood(offset + slope * x, counts, conversions)
    for iteration in range(1, ITERATIONS + 1):
        eta = offset + slope * x
        above, below = np.maximum(normal_cdf(eta), FLOOR), np.maximum(normal_cdf(-eta), FLOOR)
        density = np.maximum(normal_pdf(eta), FLOOR)
        weight = conversions * density**2 / (above * below)
        score = conversions * density * (fraction - above) / (above * below)
        gradient = np.array([np.sum(score), np.sum(score * x)])
        information = np.array([[np.sum(weight), np.sum(weight * x)], [np.sum(weight * x), np.sum(weight * x * x)]])
        try:
            change = np.linalg.solve(information, gradient)
        except np.linalg.LinAlgError:
            raise FitError(f"{label}: the fit is singular at step {iteration}") from None

        for _ in range(60):
            trial = _log_likelihood(offset + change[0] + (slope + change[1]) * x, counts, conversions)
            if trial >= best - 1e-12 * abs(best):
                break
            change /= 2
        else:
            raise FitError(f"{label}: the fit found no better point at step {iteration}")
        offset, slope, best = offset + change[0], slope + change[1], trial
        if abs(change[0]) < TOLERANCE * (1 + abs(offset)) and abs(change[1]) < TOLERANCE * (1 + abs(slope)):
            break
    else:
        raise FitError(f"{label}: the fit did not converge in {ITERATIONS} steps")

    if slope <= 0:
        raise FitError(f"{label}: the fitted count falls as TVT rises (slope {slope / scale:.4g} per unit), where a flag's count must rise")
    return Trip(centre=float(centre - offset * scale / slope), sigma=float(scale / slope), iterations=iteration)


def fit_scan(scan):
    trips = []
    for flag in range(scan.counts.shape[1]):
        trips.append(fit_flag(scan.tvt, scan.counts[:, flag], scan.conversions, f"{scan.path}: flag {flag}"))
    return trips
