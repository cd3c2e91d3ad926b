"""Waveform figures that a deck's own measures cannot give."""
import math

import numpy as np


class MeasureError(ValueError):
    """The waveform cannot give the figure asked for."""


def load(path, columns):
    """Read an ngspice wrdata file: time, value pairs, one pair per saved vector."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if raw.shape[0] < 2 or raw.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns and two rows or more, found {raw.shape}")
    if not np.all(np.isfinite(raw)):
        raise MeasureError(f"{path}: a value is not finite")
    time = raw[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [raw[:, 2 * index + 1] for index in range(columns)]


def _check_span(time, start, stop):
    if not start < stop:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start} to {stop} lies outside the run ({time[0]} to {time[-1]})")


def uniform(time, value, step):
    """Resample onto an even grid (linear), so that averages weigh time and not points."""
    grid = np.arange(time[0], time[-1] + step / 2, step)
    return grid, np.interp(grid, time, value)


def mean(time, value, start, stop):
    """Time average over [start, stop]."""
    _check_span(time, start, stop)
    grid = np.linspace(start, stop, 4001)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def period_average(time, value, period, step=None):
    """Running mean over one switching period, centred on each point of the even grid that it returns."""
    step = step or period / 50
    grid, even = uniform(time, value, step)
    width = max(1, int(round(period / step)))
    if width > len(even):
        raise MeasureError("the run is shorter than one period")
    kernel = np.ones(width) / width
    averaged = np.convolve(even, kernel, mode="valid")
    return grid[width // 2:width // 2 + len(averaged)], averaged


def settle_time(time, value, event, band, final_span):
    """Time from event until value stays within band of its final mean (the mean over the last final_span).

    A value still outside the band at the end of the run has not settled, and no time is returned for it:
    the whole run would only be a lower bound, which must not pass a maximum."""
    if event >= time[-1] - final_span:
        raise MeasureError(f"event at {event} leaves no final span in the run")
    if band <= 0:
        raise MeasureError("band must be positive")
    final = mean(time, value, time[-1] - final_span, time[-1])
    after = time >= event
    outside = np.abs(value[after] - final) > band
    if not outside.any():
        return 0.0, final
    last = np.nonzero(outside)[0][-1]
    times = time[after]
    if last == len(times) - 1:
        raise MeasureError("the value is still outside the band at the end of the run")
    # Interpolate the last exit from the band
    t0, t1 = times[last], times[last + 1]
    e0, e1 = abs(value[after][last] - final) - band, abs(value[after][last + 1] - final) - band
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return float(crossing - event), final


def settle_to(time, value, event, target, band, hold):
    """Time from event until value stays within band of a given target, and has stayed there for at least
    hold before the run ends; a value outside the band later than that has not settled."""
    if band <= 0 or hold <= 0:
        raise MeasureError("band and hold must be positive")
    if event >= time[-1] - hold:
        raise MeasureError(f"event at {event} leaves no hold span in the run")
    after = time >= event
    times, values = time[after], value[after]
    outside = np.abs(values - target) > band
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(times) - 1 or times[last] > time[-1] - hold:
        raise MeasureError(f"the value is outside {target} +- {band} within {hold} of the end of the run")
    t0, t1 = times[last], times[last + 1]
    e0, e1 = abs(values[last] - target) - band, abs(values[last + 1] - target) - band
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return float(crossing - event)


def undershoot(time, value, event, before_span):
    """Mean over before_span ending at event, less the lowest value after the event."""
    if event - before_span < time[0] or event >= time[-1]:
        raise MeasureError("no span before the event, or nothing after it")
    before = mean(time, value, event - before_span, event)
    return float(before - value[time >= event].min()), before


def excursion(time, value, start, stop, nominal):
    """Largest distance from nominal within [start, stop], with its sign."""
    _check_span(time, start, stop)
    inside = (time >= start) & (time <= stop)
    deviation = value[inside] - nominal
    worst = int(np.argmax(np.abs(deviation)))
    return float(deviation[worst])


def drift(time, value, start, stop, span):
    """Mean over the last span of the window less the mean over its first span."""
    return mean(time, value, stop - span, stop) - mean(time, value, start, start + span)


def finite(name, number):
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def crossings(time, value, level, rising):
    """Times, interpolated, at which value passes level upward (rising) or downward.

    level is a number or an array as long as value, such as half of a logic supply."""
    above = value - level
    if rising:
        index = np.nonzero((above[:-1] <= 0) & (above[1:] > 0))[0]
    else:
        index = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    before, after = above[index], above[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def pulses(time, value, level):
    """Rise and fall times of every high pulse that both starts and ends inside the run."""
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    if len(rises):
        falls = falls[falls > rises[0]]
    count = min(len(rises), len(falls))
    return rises[:count], falls[:count]


def on_times(time, value, level, start, stop):
    """Widths of the high pulses that rise at or after start and fall at or before stop."""
    _check_span(time, start, stop)
    rises, falls = pulses(time, value, level)
    inside = (rises >= start) & (falls <= stop)
    return falls[inside] - rises[inside]


def pulses_per_period(time, value, level, edges):
    """Rising edges of value in each interval between consecutive edges (a period's start and end)."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasureError("fewer than two edges give no period")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("the edges do not run forward")
    rises = crossings(time, value, level, True)
    return np.diff(np.searchsorted(rises, edges))


def turn_off_time(time, signals, start, stop, threshold):
    """Time from start until every signal's magnitude stays at or under threshold up to stop.

    A signal still over it at stop has not turned off, and no time is returned for it."""
    _check_span(time, start, stop)
    inside = (time >= start) & (time <= stop)
    times = time[inside]
    over = np.zeros(len(times), dtype=bool)
    for signal in signals:
        over |= np.abs(signal[inside]) > threshold
    if not over.any():
        return 0.0
    last = np.nonzero(over)[0][-1]
    if last == len(times) - 1:
        raise MeasureError("a signal is still over the threshold at the end of the span")
    return float(times[last + 1] - start)
