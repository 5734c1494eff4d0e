"""Waveforms that ngspice writes with wrdata, and the figures taken from their crossings."""

from pathlib import Path

import numpy


class WaveformError(ValueError):
    pass


class NotSettled(WaveformError):
    pass


def read(path, columns=None):
    """Time and each vector's values from a wrdata file.

    wrdata repeats the time column before every vector, so only the first is kept."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform file")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable waveform ({error})") from None
    if table.shape[0] < 2 or table.shape[1] < 2 or table.shape[1] % 2:
        raise WaveformError(f"{path}: expected pairs of time and value columns, found {table.shape[1]} columns in {table.shape[0]} rows")
    if not numpy.all(numpy.isfinite(table)):
        raise WaveformError(f"{path}: the waveform holds a value that is not a number")
    time = table[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    # ngspice repeats a time point where it cuts the step at a breakpoint; the last row stands
    kept = numpy.append(numpy.diff(time) > 0, True)
    table, time = table[kept], time[kept]
    if len(time) < 2:
        raise WaveformError(f"{path}: fewer than two distinct time points")
    values = [table[:, index] for index in range(1, table.shape[1], 2)]
    if columns is not None and len(values) != columns:
        raise WaveformError(f"{path}: expected {columns} vectors, found {len(values)}")
    return time, values


def window(time, value, start=None, stop=None):
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    kept = numpy.ones(time.shape, bool)
    if start is not None:
        kept &= time >= start
    if stop is not None:
        kept &= time <= stop
    if kept.sum() < 2:
        raise WaveformError(f"no samples between {start} and {stop} s")
    return time[kept], value[kept]


def crossings(time, value, level=0.0, rising=True):
    """Times where the value crosses the level in one direction, linearly interpolated."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float) - level
    before, after = value[:-1], value[1:]
    if rising:
        found = numpy.nonzero((before < 0) & (after >= 0))[0]
    else:
        found = numpy.nonzero((before > 0) & (after <= 0))[0]
    share = before[found] / (before[found] - after[found])
    return time[found] + share * (time[found + 1] - time[found])


def frequency(time, value, start=None, stop=None, periods=100, level=0.0, first=False):
    """Mean frequency over whole periods between rising crossings, at least the given number of them.

    With first, exactly that number of periods from the first crossing after start."""
    times = crossings(*window(time, value, start, stop), level)
    if len(times) < periods + 1:
        raise WaveformError(f"only {max(len(times) - 1, 0)} whole periods between {start} and {stop} s, {periods} needed")
    if first:
        times = times[:periods + 1]
    return (len(times) - 1) / (times[-1] - times[0])


def last_windows(time, value, start, periods=50, level=0.0):
    """Frequencies of the last two windows of whole periods after start, the earlier one first.

    Each window spans the given number of periods between interpolated rising crossings, and
    the two share the crossing between them."""
    times = crossings(*window(time, value, start), level)
    if len(times) < 2 * periods + 1:
        raise WaveformError(f"only {max(len(times) - 1, 0)} whole periods after {start:g} s, {2 * periods} needed for two windows")
    times = times[-(2 * periods + 1):]
    return periods / (times[periods] - times[0]), periods / (times[-1] - times[periods])


def amplitude(time, value, start=None, stop=None):
    """Half the peak-to-peak value."""
    part = window(time, value, start, stop)[1]
    return (part.max() - part.min()) / 2


def first_crossing(time, value, level, start=None, rising=True):
    times = crossings(*window(time, value, start), level, rising)
    if not len(times):
        raise WaveformError(f"the signal never crosses {level:g}" + (f" after {start:g} s" if start is not None else ""))
    return times[0]


def envelope_reaches(time, value, level, start=None):
    """First time after start that a peak of the signal's magnitude reaches the level.

    Peaks are the samples where the magnitude stops rising, so one peak per half cycle of a
    signal centred on zero."""
    time, value = window(time, value, start)
    size = numpy.abs(value)
    peaks = numpy.nonzero((size[1:-1] >= size[:-2]) & (size[1:-1] > size[2:]))[0] + 1
    reached = peaks[size[peaks] >= level]
    if not len(reached):
        raise WaveformError(f"the envelope never reaches {level:g}")
    return time[reached[0]]


def peaks(time, value):
    """Times and values of the local maxima, each refined by a parabola through it and its two neighbours."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    found = numpy.nonzero((value[1:-1] >= value[:-2]) & (value[1:-1] > value[2:]))[0] + 1
    t0, t1, t2 = time[found - 1], time[found], time[found + 1]
    y0, y1, y2 = value[found - 1], value[found], value[found + 1]
    slope_left, slope_right = (y1 - y0) / (t1 - t0), (y2 - y1) / (t2 - t1)
    curvature = (slope_right - slope_left) / (t2 - t0)
    # vertex of y = y1 + slope_left (t - t1) + curvature (t - t0)(t - t1), kept within the three samples
    with numpy.errstate(divide="ignore", invalid="ignore"):
        vertex = (t0 + t1) / 2 - slope_left / (2 * curvature)
    vertex = numpy.where(curvature < 0, numpy.clip(vertex, t0, t2), t1)
    height = y1 + slope_left * (vertex - t1) + curvature * (vertex - t0) * (vertex - t1)
    return vertex, numpy.maximum(height, y1)


def envelope(time, value, start=None, stop=None):
    """Half the peak-to-peak value cycle by cycle: each interpolated maximum with the minimum
    interpolated at its time. Returns the maxima's times and the envelope there."""
    time, value = window(time, value, start, stop)
    high_time, high = peaks(time, value)
    low_time, low = peaks(time, -value)
    if len(high_time) < 3 or len(low_time) < 3:
        raise WaveformError("too few cycles for an envelope")
    kept = (high_time >= low_time[0]) & (high_time <= low_time[-1])
    return high_time[kept], (high[kept] + numpy.interp(high_time[kept], low_time, low)) / 2


def settling_time(times, envelope, final, band=0.02):
    """Time from which the envelope stays within the band (a share of final) round the final amplitude.

    The crossing into the band after the last sample outside it is interpolated. An envelope
    that is outside the band at its last sample has not settled, and gives no time."""
    times, envelope = numpy.asarray(times, float), numpy.asarray(envelope, float)
    if final <= 0 or len(times) < 2:
        raise WaveformError("need a positive final amplitude and at least two envelope points")
    error = numpy.abs(envelope - final) - band * final
    outside = numpy.nonzero(error > 0)[0]
    if not len(outside):
        return times[0]
    last = outside[-1]
    if last == len(times) - 1:
        raise NotSettled(f"the envelope is still {100 * abs(envelope[-1] / final - 1):.3g} % off its final amplitude at {times[-1]:.4g} s")
    share = error[last] / (error[last] - error[last + 1])
    return times[last] + share * (times[last + 1] - times[last])
