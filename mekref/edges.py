"""Edge measurements on simulated waveforms.

Every bench that reports a frequency, period, duty cycle or span takes it
from here, so the definitions are the same everywhere.
"""

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise MeasurementError("time and value must be vectors of one length")
    if t.size < 2:
        raise MeasurementError("waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds a value that is not a number")
    # ngspice repeats a time point at breakpoints, so equal times are kept
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time goes backwards")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated.

    A rising crossing is counted where a sample below level is followed by
    one at or above it, so a flat sample exactly at level gives one edge.
    """
    t, v = _checked(t, v)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge!r}")

    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(edges, start=None, stop=None):
    edges = np.asarray(edges, dtype=float)
    keep = np.ones(edges.size, dtype=bool)
    if start is not None:
        keep &= edges >= start
    if stop is not None:
        keep &= edges <= stop
    return edges[keep]


def periods(edges, least=1):
    """Periods between successive edges; fails with fewer than least."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < least + 1:
        raise MeasurementError(
            f"{edges.size} edges give fewer than {least} whole periods")
    result = np.diff(edges)
    if np.any(result <= 0):
        raise MeasurementError("edges are not in time order")
    return result


def frequency(edges, least=1):
    """Mean frequency over the whole periods between the first and last edge."""
    edges = np.asarray(edges, dtype=float)
    count = periods(edges, least).size
    return count / (edges[-1] - edges[0])


def duty_pct(rising, falling, least=1):
    """High time as a share of the period, over whole periods.

    Each period runs from one rising edge to the next, and its high time
    ends at the one falling edge inside it.
    """
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    period = periods(rising, least)

    highs = []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > begin) & (falling < end)]
        if inside.size != 1:
            raise MeasurementError(
                f"period at {begin:.6g} s holds {inside.size} falling edges")
        highs.append(inside[0] - begin)

    return 100.0 * np.sum(highs) / np.sum(period)


def _positive(values, what):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasurementError(f"a {what} needs two values or more")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError(f"a {what} needs positive finite values")
    return values


def span_pct(values):
    """Peak-to-peak spread of positive values, as a share of their mean."""
    values = _positive(values, "span")
    return 100.0 * (values.max() - values.min()) / values.mean()


def deviation_pct(values):
    """Largest deviation of values from their mean, as a share of the mean."""
    values = _positive(values, "deviation")
    mean = values.mean()
    return 100.0 * np.max(np.abs(values - mean)) / mean


def grouped_frequencies(edges, marks):
    """Mean frequency over each interval between two marks.

    Used for the frequency averaged over each converter period: marks are
    the clk10 edges and edges the output clock's. Interval k runs from the
    first edge at or after mark k to the first edge at or after mark k+1,
    so it holds whole output periods only.
    """
    edges = np.asarray(edges, dtype=float)
    marks = np.asarray(marks, dtype=float)
    periods(marks)
    periods(edges)
    if marks[-1] > edges[-1]:
        raise MeasurementError("the last mark falls after the last edge")

    first = np.searchsorted(edges, marks, side="left")
    result = []
    for begin, end in zip(first[:-1], first[1:]):
        if end - begin < 1:
            raise MeasurementError("an interval between marks holds no period")
        result.append((end - begin) / (edges[end] - edges[begin]))
    return np.array(result)


def time_average(time, value, start, stop):
    """Mean of a waveform over [start, stop], trapezoidal in time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasurementError("too few samples to average")
    time, value = time[keep], value[keep]
    area = np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time))
    return area / (time[-1] - time[0])


def read_wrdata(path, names, single_scale=False):
    """Columns of an ngspice wrdata file as a dict of arrays.

    wrdata writes a time column before every vector, so a file of n
    vectors has 2n columns; with wr_singlescale it has one time column and
    n + 1 in all. With wr_vecnames its first line names the vectors. Fails
    if the count does not match the layout asked for.
    """
    try:
        skip = 0
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                if line.strip() and not line.lstrip().startswith("#"):
                    skip = number if line.split()[0] == "time" else 0
                    break
        data = np.loadtxt(path, ndmin=2, skiprows=skip)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2:
        raise MeasurementError(f"{path} holds fewer than two rows")
    stride = 1 if single_scale else 2
    expected = len(names) + 1 if single_scale else 2 * len(names)
    if data.shape[1] != expected:
        raise MeasurementError(
            f"{path} has {data.shape[1]} columns, expected {expected}")
    result = {"time": data[:, 0]}
    for index, name in enumerate(names):
        result[name] = data[:, stride * index + 1]
    return result
