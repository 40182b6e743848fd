"""Measurements behind the model's parameters and its checks."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def finite(values, name):
    values = np.asarray(values, float)
    if values.size == 0 or not np.isfinite(values).all():
        raise MeasureError(f"{name}: empty or not a finite number")
    return values


def attenuation(steps, rises, counts, node_units=25):
    """Least-squares attenuation of one node from band steps.

    A step of s volts on a band with c units on the node raises it by a c s / node_units.
    """
    steps, rises, counts = (finite(values, "attenuation") for values in (steps, rises, counts))
    if not steps.shape == rises.shape == counts.shape:
        raise MeasureError("attenuation: steps, rises and unit counts differ in length")
    drive = counts * steps / node_units
    if not (drive != 0).any():
        raise MeasureError("attenuation: no step reached the node")
    return float(drive @ rises / (drive @ drive))


def crossings(times, values, level, rising=True):
    """Times where values cross level in one direction, linearly interpolated."""
    times, values = finite(times, "crossings"), finite(values, "crossings")
    if times.shape != values.shape or len(times) < 2:
        raise MeasureError("crossings: times and values differ in length")
    above = values > level
    found = np.flatnonzero(above[1:] != above[:-1])
    found = found[above[found + 1]] if rising else found[~above[found + 1]]
    fraction = (level - values[found]) / (values[found + 1] - values[found])
    return times[found] + fraction * (times[found + 1] - times[found])


def regeneration(differences, delays, reference=2e-3):
    """Fit delay = t_ref + tau ln(reference / |difference|), return (tau, t_ref)."""
    differences, delays = finite(differences, "regeneration"), finite(delays, "regeneration")
    if differences.shape != delays.shape or len(differences) < 3:
        raise MeasureError("regeneration: needs three or more points of difference and delay")
    if (differences == 0).any():
        raise MeasureError("regeneration: a zero difference has no decision time")
    spread = np.log(reference / np.abs(differences))
    if np.ptp(spread) < 1:
        raise MeasureError("regeneration: the differences span less than a factor of e")
    tau, at_reference = np.polyfit(spread, delays, 1)
    if tau <= 0:
        raise MeasureError(f"regeneration: the delay falls with a smaller input (tau {tau:.3g})")
    return float(tau), float(at_reference)


def integrated_noise(frequencies, density, window):
    """RMS of a noise density (V/sqrt(Hz), one-sided) integrated for window seconds.

    Integrating for T weights the spectrum by sinc^2(pi f T), so a white density S gives S^2 / (2 T).
    """
    frequencies, density = finite(frequencies, "noise"), finite(density, "noise")
    if frequencies.shape != density.shape or len(frequencies) < 2:
        raise MeasureError("noise: frequencies and density differ in length")
    if (np.diff(frequencies) <= 0).any() or frequencies[0] < 0:
        raise MeasureError("noise: the frequencies are not rising from zero up")
    if (density < 0).any():
        raise MeasureError("noise: a negative density")
    if window <= 0:
        raise MeasureError("noise: the window must be positive")
    weight = np.sinc(frequencies * window) ** 2
    power = np.trapezoid(density ** 2 * weight, frequencies)
    return math.sqrt(power)


def bisection(trials, decisions, bracket):
    """Replay a bisection that tries only midpoints, from +/- bracket, and return its final interval.

    A decision of 1 puts the threshold below the trial. An interval that still touches an end of the
    bracket means the threshold may lie beyond it.
    """
    trials = finite(trials, "bisection")
    decisions = np.asarray(decisions, float)
    if trials.shape != decisions.shape:
        raise MeasureError("bisection: trials and decisions differ in length")
    if not set(np.unique(decisions)) <= {0.0, 1.0}:
        raise MeasureError("bisection: a decision is neither 0 nor 1")
    low, high = -bracket, bracket
    for trial, decided in zip(trials, decisions):
        if not math.isclose(trial, (low + high) / 2, abs_tol=1e-9 * bracket):
            raise MeasureError(f"bisection: tried {trial}, but the bisection asks for {(low + high) / 2}")
        low, high = (low, trial) if decided else (trial, high)
    if math.isclose(low, -bracket) or math.isclose(high, bracket):
        raise MeasureError(f"bisection: the threshold lies at or beyond the bracket of +/-{bracket}")
    return low, high


def threshold_gap(model, transistor):
    """Largest difference between two sets of thresholds, flag by flag."""
    model, transistor = finite(model, "thresholds"), finite(transistor, "thresholds")
    if model.shape != transistor.shape:
        raise MeasureError("thresholds: the model and the transistors have different flag counts")
    return float(np.abs(model - transistor).max())


def error_rate(margins, errors, edges):
    """Flag errors over flags in each margin bin; bins are [low, high) and the last one is closed."""
    margins, errors, edges = finite(margins, "error rate"), np.asarray(errors), finite(edges, "error rate")
    if margins.shape != errors.shape:
        raise MeasureError("error rate: margins and errors differ in length")
    if not set(np.unique(errors)) <= {0, 1}:
        raise MeasureError("error rate: an error flag is neither 0 nor 1")
    if (margins < 0).any() or (np.diff(edges) <= 0).any():
        raise MeasureError("error rate: negative margin or bin edges not rising")
    index = np.searchsorted(edges, margins, side="right") - 1
    index[margins == edges[-1]] = len(edges) - 2
    inside = (index >= 0) & (index < len(edges) - 1)
    counts = np.bincount(index[inside], minlength=len(edges) - 1)
    wrong = np.bincount(index[inside], weights=errors[inside].astype(float), minlength=len(edges) - 1)
    with np.errstate(invalid="ignore", divide="ignore"):
        rates = np.where(counts > 0, wrong / np.maximum(counts, 1), np.nan)
    return counts, wrong.astype(int), rates
