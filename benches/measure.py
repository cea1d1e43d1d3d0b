# ==============================================================================
# measure.py: waveform figures of the canceller benches
# ==============================================================================
"""Reads ngspice wrdata files and takes the first and second droop, the edge
to half injection and the charge per wake, as the datasheet defines them.

Every function raises MeasureError when its input is missing, garbled or does
not hold the event it looks for, so a bench never prints a figure it did not
measure.
"""

import math


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Time and one list per name from a wrdata file of x y pairs."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path} holds fewer than two samples")

    time, columns = [], {name: [] for name in names}
    for number, words in enumerate(lines, start=1):
        if len(words) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, {2 * len(names)} expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a finite number")
        if time and values[0] <= time[-1]:
            raise MeasureError(f"{path}:{number}: time does not increase")
        time.append(values[0])
        for index, name in enumerate(names):
            columns[name].append(values[2 * index + 1])
    return time, columns


# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------

def _window(time, start, stop):
    if not start < stop:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside {time[0]:g} to {time[-1]:g}")


def _at(time, values, instant):
    for k in range(1, len(time)):
        if time[k] >= instant:
            share = (instant - time[k - 1]) / (time[k] - time[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def _points(time, values, start, stop):
    """Samples inside the window, with both ends interpolated."""
    _window(time, start, stop)
    inside = [(t, v) for t, v in zip(time, values) if start < t < stop]
    return [(start, _at(time, values, start))] + inside + [(stop, _at(time, values, stop))]


def integral(time, values, start, stop):
    points = _points(time, values, start, stop)
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def largest(time, values, start, stop):
    return max(v for _, v in _points(time, values, start, stop))


def smallest(time, values, start, stop):
    return min(v for _, v in _points(time, values, start, stop))


def crossing(time, values, level, rising=True, after=None):
    """First time after 'after' at which values cross level in the given sense."""
    for k in range(1, len(time)):
        if after is not None and time[k] <= after:
            continue
        low, high = values[k - 1], values[k]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return time[k - 1] + (level - low) / (high - low) * (time[k] - time[k - 1])
    sense = "rise" if rising else "fall"
    raise MeasureError(f"no {sense} through {level:g}" + (f" after {after:g}" if after is not None else ""))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

FIRST_DROOP_WINDOW = 12e-9
PRE_WAKE_WINDOW = 40e-9
STEADY_WINDOW = 50e-9
RAMP_END_SHARE = 0.02


def _excursion_point(time, rail, edge, stop):
    """Pre-wake mean, and the time and value of the largest excursion of
    either sign from it between the edge and stop."""
    level = mean(time, rail, edge - PRE_WAKE_WINDOW, edge)
    instant, value = max(_points(time, rail, edge, stop), key=lambda point: abs(point[1] - level))
    return level, instant, value


def first_droop_point(time, rail, edge):
    """Pre-wake mean, and the time and value of the largest excursion of
    either sign from it within 12 ns of the edge."""
    return _excursion_point(time, rail, edge, edge + FIRST_DROOP_WINDOW)


def first_droop(time, rail, edge):
    """Largest excursion of either sign from the pre-wake mean within 12 ns of the edge."""
    level, _, value = first_droop_point(time, rail, edge)
    return abs(value - level)


def excursion(time, rail, edge, stop):
    """Largest excursion of either sign from the pre-wake mean, from the edge to stop."""
    level, _, value = _excursion_point(time, rail, edge, stop)
    return abs(value - level)


def ramp_end(time, current, fall, share=RAMP_END_SHARE):
    """First time after the fall of inject at which the current is below the
    given share of its peak before the fall."""
    peak = largest(time, current, time[0], fall)
    if peak <= 0:
        raise MeasureError("no injection current before inject falls")
    return crossing(time, current, share * peak, rising=False, after=fall)


def second_droop(time, rail, fall):
    """Steady IR level (mean of the last 50 ns) less the lowest rail from the fall of inject."""
    steady = mean(time, rail, time[-1] - STEADY_WINDOW, time[-1])
    return steady - smallest(time, rail, fall, time[-1])


def edge_to_half(time, current, edge, fall):
    """Wake edge to 50% of the peak current, the peak taken before inject falls."""
    peak = largest(time, current, edge, fall)
    if peak <= 0:
        raise MeasureError("no injection current before inject falls")
    return crossing(time, current, peak / 2, rising=True, after=edge) - edge


def charge_above_idle(time, current, edge, stop):
    """Charge drawn from edge to stop, less the pre-wake mean current over that time."""
    idle = mean(time, current, edge - PRE_WAKE_WINDOW, edge)
    return integral(time, current, edge, stop) - idle * (stop - edge)
