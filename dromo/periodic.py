"""Cycle figures of a transient that is driven at one frequency: averages, swing, fundamental."""

import numpy

POINTS = 256   # resampling points a cycle


class WaveformError(ValueError):
    """A waveform that does not cover the cycles asked for, or holds a value that is not a number."""


def resample(time, values, period, cycles):
    """values on an even grid of POINTS a cycle over cycles whole cycles from 0, as (cycles, POINTS)."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise WaveformError("time and values must be one-dimensional and of one length")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise WaveformError("a waveform holds a value that is not a number")
    if numpy.any(numpy.diff(time) <= 0):
        raise WaveformError("time must rise")
    stop = cycles * period
    slack = period / POINTS / 2
    if time[0] > slack or time[-1] < stop - slack:
        raise WaveformError(f"the waveform covers {time[0]:.4g} to {time[-1]:.4g} s, not 0 to {stop:.4g} s")
    grid = (numpy.arange(cycles * POINTS) + 0.5) * (period / POINTS)
    return numpy.interp(grid, time, values).reshape(cycles, POINTS)


def cycle_means(time, values, period, cycles):
    """The mean of each whole cycle."""
    return resample(time, values, period, cycles).mean(axis=1)


def cycle_swings(time, values, period, cycles):
    """The peak-to-peak swing of each whole cycle."""
    grid = resample(time, values, period, cycles)
    return grid.max(axis=1) - grid.min(axis=1)


def cycle_phasors(time, values, period, cycles):
    """The fundamental of each whole cycle as a phasor against cos(w t): x(t) = Re(X exp(j w t))."""
    grid = resample(time, values, period, cycles)
    phase = 2 * numpy.pi * (numpy.arange(POINTS) + 0.5) / POINTS
    return 2 * (grid * numpy.exp(-1j * phase)).mean(axis=1)


def mean_and_noise(per_cycle):
    """The mean of per-cycle figures and the noise about their trend.

    A node that relaxes during the measured cycles moves its figure along a line; that is drift,
    not noise, so the noise is the scatter about a straight-line fit, as the standard error of
    the fit at the middle cycle. Fewer than three cycles leave no scatter and fail.
    """
    per_cycle = numpy.asarray(per_cycle)
    count = len(per_cycle)
    if count < 3:
        raise WaveformError("the noise about a trend needs three cycles or more")
    index = numpy.arange(count) - (count - 1) / 2
    slope = (per_cycle * index).sum() / (index * index).sum()
    scatter = per_cycle - per_cycle.mean() - slope * index
    spread = numpy.sqrt((numpy.abs(scatter) ** 2).sum() / (count - 2))
    return per_cycle.mean(), spread / numpy.sqrt(count)
