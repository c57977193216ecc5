"""Measurements on simulated waveforms: phasors, admittance, step rises, settling and best codes."""

import math

import numpy as np


class MeasureError(ValueError):
    """The waveform cannot give the figure asked for."""


def _checked(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 8:
        raise MeasureError("a waveform needs matching time and value arrays of at least 8 points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("the time axis does not increase")
    return times, values


def phasor(times, values, frequency, periods=None):
    """Complex amplitude of the component at frequency, over a whole number of periods that end at the last point.

    The waveform is resampled on an even grid, so ngspice's uneven time steps do no harm.
    """
    times, values = _checked(times, values)
    period = 1 / frequency
    count = int((times[-1] - times[0]) // period) if periods is None else periods
    if count < 1 or count * period > times[-1] - times[0] + 1e-15:
        raise MeasureError(f"the waveform is shorter than {max(count, 1)} periods")
    points = 64 * count
    grid = times[-1] - count * period + np.arange(points) * (count * period / points)
    samples = np.interp(grid, times, values)
    return 2 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def admittance(times, voltage, current, frequency, periods=None):
    """Y = I / V at one frequency, from a voltage across a port and the current into it."""
    volts = phasor(times, voltage, frequency, periods)
    if abs(volts) == 0:
        raise MeasureError("the voltage has no component at that frequency")
    return phasor(times, current, frequency, periods) / volts


def capacitance(value, frequency):
    """Shunt capacitance of an admittance."""
    return value.imag / (2 * math.pi * frequency)


def step_rises(times, storage, edges, delay=0.0):
    """Rise of storage over each step, from each edge plus delay to the next edge."""
    times, storage = _checked(times, storage)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("at least two increasing step edges are needed")
    if edges[0] + delay < times[0] or edges[-1] > times[-1]:
        raise MeasureError("a step edge lies outside the waveform")
    starts = np.interp(edges[:-1] + delay, times, storage)
    ends = np.interp(edges[1:], times, storage)
    return ends - starts


def window_rises(times, storage, starts, ends):
    """Rise of storage over each window, from starts[i] to ends[i]."""
    times, storage = _checked(times, storage)
    starts, ends = np.asarray(starts, dtype=float), np.asarray(ends, dtype=float)
    if starts.ndim != 1 or starts.shape != ends.shape or starts.size < 1:
        raise MeasureError("each window needs one start and one end")
    if np.any(ends <= starts):
        raise MeasureError("a window ends before it starts")
    if starts.min() < times[0] or ends.max() > times[-1]:
        raise MeasureError("a window lies outside the waveform")
    return np.interp(ends, times, storage) - np.interp(starts, times, storage)


def first_crossings(times, values, level, after, falling=False):
    """The first instant after each of the times in after at which values crosses level, by interpolation.

    level may be a number or an array with one entry a time point (a level that follows storage).
    """
    times, values = _checked(times, values)
    level = np.broadcast_to(np.asarray(level, dtype=float), times.shape)
    above = values > level
    passed = (above[:-1] & ~above[1:]) if falling else (~above[:-1] & above[1:])
    indices = np.flatnonzero(passed)
    found = []
    for start in np.asarray(after, dtype=float):
        later = indices[times[indices + 1] > start]
        if not later.size:
            raise MeasureError(f"the waveform does not cross its level after {start:.4g} s")
        index = later[0]
        before, beyond = values[index] - level[index], values[index + 1] - level[index + 1]
        share = before / (before - beyond)
        found.append(max(start, times[index] + share * (times[index + 1] - times[index])))
    return np.array(found)


def settle_steps(codes, best, window=2):
    """Steps until the code stays within window codes of best for the rest of the record.

    codes[0] is the code before the first step. The record must end settled for the count to mean anything,
    so a record whose last code is outside the window gives the number of steps plus one.
    """
    codes = list(codes)
    if not codes:
        raise MeasureError("no codes were logged")
    if any(not isinstance(code, (int, np.integer)) for code in codes):
        raise MeasureError("codes must be whole numbers")
    outside = [index for index, code in enumerate(codes) if abs(code - best) > window]
    if not outside:
        return 0
    return outside[-1] + 1


def best_code(currents):
    """(code, current) of the largest current in a {code: current} table."""
    if not currents:
        raise MeasureError("no code was simulated")
    for code, current in currents.items():
        if not isinstance(current, float) or not math.isfinite(current):
            raise MeasureError(f"code {code} has no finite current")
    code = max(currents, key=lambda key: (currents[key], -key))
    return code, currents[code]


def resonance_code(needed, at_zero, step, codes=64):
    """Fractional code at which the bank reaches the capacitance needed."""
    if step <= 0:
        raise MeasureError("the bank step must be positive")
    return (needed - at_zero) / step


def apparent_rises(rises, storage, banks, codes, previous_code):
    """Each step's rise less the rise of a quiet step at the same storage voltage in the same bank.

    rises[i], storage[i] and banks[i] (0 or 1) belong to step i, which runs at codes[i]; previous_code ran before
    step 0. A held step whose code also held on the step before carries no switching charge, so a line
    a + b x storage + c x bank fitted to those steps is the rise with nothing switching, and what a step's rise
    departs from it is the charge that its code change (or what a code change left) put inside the window. The
    storage term takes out what depends on storage itself, the load and any shunt current. Returns the apparent
    rises, the mask of the quiet steps that made the fit, and the fitted slope b.
    """
    rises, storage, banks = (np.asarray(values, dtype=float) for values in (rises, storage, banks))
    codes = list(codes)
    if not (rises.ndim == 1 and rises.shape == storage.shape == banks.shape and len(codes) == rises.size):
        raise MeasureError("rises, storage voltages, banks and codes must have one entry a step")
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(storage))):
        raise MeasureError("a rise or a storage voltage is not finite")
    if not np.all((banks == 0) | (banks == 1)):
        raise MeasureError("a bank must be 0 or 1")
    if any(not isinstance(code, (int, np.integer)) for code in [previous_code, *codes]):
        raise MeasureError("codes must be whole numbers")
    before = [previous_code, *codes[:-1]]
    earlier = [None, previous_code, *codes[:-2]]
    quiet = np.array([code == last == first for code, last, first in zip(codes, before, earlier)])
    for bank in (0, 1):
        if np.count_nonzero(quiet & (banks == bank)) < 2:
            raise MeasureError(f"bank {bank} has fewer than two steps held after a held step to fit the quiet rise")
    design = np.column_stack([np.ones(rises.size), storage, banks])
    if np.linalg.matrix_rank(design[quiet]) < 3:
        raise MeasureError("the quiet steps do not span storage voltage and both banks")
    fit, *_ = np.linalg.lstsq(design[quiet], rises[quiet], rcond=None)
    return rises - design @ fit, quiet, float(fit[1])
