# =============================================================================
# periods.py           crossings, periods and ring-to-window ratio
# =============================================================================
"""Edge and period extraction from ngspice ``wrdata`` files.

A ``wrdata`` file holds one (time, value) column pair per saved vector. With
``set wr_vecnames`` its first line names the columns, and lines starting with
``#`` are comments. Anything else that does not parse is an error, because a
half-written file must never turn into a short count.
"""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is missing, truncated or garbled."""


# -----------------------------------------------------------------------------
# File reading
# -----------------------------------------------------------------------------

def read_wrdata(path, names=None):
    """Return {name: (time, value)} from an ngspice wrdata file.

    Without a header the vectors are named by position ("0", "1", ...), or by
    ``names`` when given.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")

    header = None
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                if header is None and not rows:
                    header = fields
                    continue
                raise WaveformError(f"{path}:{number}: garbled line {text[:60]!r}") from None
            if not line.endswith("\n"):
                raise WaveformError(f"{path}:{number}: file ends inside a line (truncated)")
            if len(rows[-1]) != len(rows[0]):
                raise WaveformError(f"{path}:{number}: {len(rows[-1])} columns where "
                                    f"{len(rows[0])} were expected (truncated)")

    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if data.shape[1] % 2:
        raise WaveformError(f"{path}: odd number of columns, expected time and value pairs")

    count = data.shape[1] // 2
    if header is not None:
        labels = header[1::2] if len(header) == 2 * count else header[-count:]
    elif names is not None:
        labels = list(names)
    else:
        labels = [str(index) for index in range(count)]
    if len(labels) != count:
        raise WaveformError(f"{path}: {count} vectors but {len(labels)} names")

    waves = {}
    for index, label in enumerate(labels):
        time = data[:, 2 * index]
        if np.any(np.diff(time) < 0):
            raise WaveformError(f"{path}: time of vector {label} runs backwards")
        waves[label] = (time, data[:, 2 * index + 1])
    return waves


# -----------------------------------------------------------------------------
# Crossings and periods
# -----------------------------------------------------------------------------

def crossings(time, value, level, direction="rise"):
    """Times at which value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal arrays of two or more points")

    above = value >= level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")

    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(time, value, level):
    """Rising-edge to rising-edge periods."""
    edges = crossings(time, value, level)
    if edges.size < 2:
        raise WaveformError(f"fewer than two rising crossings of {level}")
    return np.diff(edges)


def edges_between(time, value, level, start, stop):
    """Number of rising crossings in the interval (start, stop]."""
    if stop <= start:
        raise ValueError(f"interval ends at {stop} before it starts at {start}")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"interval ({start}, {stop}) reaches outside the waveform "
                            f"({time[0]}, {time[-1]})")
    edges = crossings(time, value, level)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def mean_period(time, value, level):
    return float(np.mean(periods(time, value, level)))


def ring_window_ratio(ring_time, ring_value, ring_level, ramp_starts, ramp_stops):
    """Mean ramp length over mean ring period.

    Ramps are given by their release and trip times, in any order of length.
    Only ring periods that fall wholly inside the ramps are averaged.
    """
    starts = np.asarray(ramp_starts, dtype=float)
    stops = np.asarray(ramp_stops, dtype=float)
    if starts.size == 0 or starts.shape != stops.shape:
        raise WaveformError("ramp starts and stops must be equal, non-empty lists")
    lengths = stops - starts
    if np.any(lengths <= 0):
        raise WaveformError("a ramp stops before it starts")

    edges = crossings(ring_time, ring_value, ring_level)
    inside = (edges >= starts.min()) & (edges <= stops.max())
    if np.count_nonzero(inside) < 2:
        raise WaveformError("fewer than two ring edges inside the ramps")
    ring_period = float(np.mean(np.diff(edges[inside])))
    return float(np.mean(lengths)) / ring_period


# -----------------------------------------------------------------------------
# Settled ring
# -----------------------------------------------------------------------------

class Unsettled(WaveformError):
    """Ring periods that still drift or scatter."""


def settled_period(time, value, level, count=20, halves=1e-4, spread=0.01):
    """Mean of the last `count` periods, with the first and last edge used.

    The means of the two halves must agree within `halves` and every period
    must lie within `spread` of the mean, both relative, or Unsettled is
    raised. Too few periods are a WaveformError of their own.
    """
    if count < 2 or count % 2:
        raise ValueError(f"count must be an even number of at least 2, not {count}")
    edges = crossings(time, value, level)
    if edges.size < count + 1:
        raise WaveformError(f"{max(edges.size - 1, 0)} periods where {count} were needed")
    edges = edges[-(count + 1):]
    last = np.diff(edges)
    mean = float(np.mean(last))
    drift = abs(np.mean(last[count // 2:]) - np.mean(last[:count // 2])) / mean
    if drift > halves:
        raise Unsettled(f"the halves of the last {count} periods differ by {drift:.2e}, more than {halves:g}")
    scatter = float(np.max(np.abs(last - mean))) / mean
    if scatter > spread:
        raise Unsettled(f"a period lies {scatter:.2e} from the mean of the last {count}, more than {spread:g}")
    return mean, float(edges[0]), float(edges[-1])


def window_mean(time, value, start, stop):
    """Time average of a waveform over (start, stop), trapezoidal."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if stop <= start:
        raise ValueError(f"interval ends at {stop} before it starts at {start}")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"interval ({start}, {stop}) reaches outside the waveform ({time[0]}, {time[-1]})")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2.0 / (stop - start))
