"""Frequency from the zero crossings of a simulated waveform.

Benches write their waveforms with ngspice's wrdata after `set wr_singlescale`
and `set wr_vecnames`, so a file holds one line of vector names and then rows
of numbers, the first column being time. Pass the differential waveform,
v(tank_p) - v(tank_n), so that common-mode movement cannot add crossings.
"""

import pathlib

import numpy as np

MIN_ROWS = 4


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty")

    names = lines[0]
    if any(_is_number(name) for name in names):
        raise ValueError(f"{path}: first line holds no vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in {names}")
    rows = lines[1:]
    if len(rows) < MIN_ROWS:
        raise ValueError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} needed")

    data = np.empty((len(rows), len(names)))
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, {len(names)} names")
        try:
            data[number - 2] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {fields}") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: value not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: {names[0]} not increasing")

    return {name: data[:, column] for column, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(t, v, rising=True):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("t and v must be 1-d arrays of one length")
    before, after = v[:-1], v[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = v[index] / (v[index] - v[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def window(t, v, start, stop, minimum=3):
    """Rising crossings inside [start, stop], which the data must cover."""
    t = np.asarray(t, dtype=float)
    if not start < stop:
        raise ValueError(f"empty window [{start}, {stop}]")
    if len(t) < 2 or t[0] > start or t[-1] < stop:
        span = f"[{t[0]:.4g}, {t[-1]:.4g}]" if len(t) else "nothing"
        raise ValueError(f"data covers {span} s, window is [{start:.4g}, {stop:.4g}] s")
    times = crossings(t, v)
    times = times[(times >= start) & (times <= stop)]
    if len(times) < minimum:
        raise ValueError(f"{len(times)} rising crossings in [{start:.4g}, {stop:.4g}] s, "
                         f"at least {minimum} needed")
    return times


def frequency(t, v, start, stop):
    times = window(t, v, start, stop)
    return (len(times) - 1) / (times[-1] - times[0])


def track(t, v):
    times = crossings(t, v)
    if len(times) < 2:
        raise ValueError(f"{len(times)} rising crossings, at least 2 needed")
    return (times[:-1] + times[1:]) / 2, 1 / np.diff(times)


def edge(t, v, threshold, rising):
    """Time of the first crossing of threshold in the given direction, interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > threshold
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if len(index) == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} edge through {threshold} V")
    i = index[0]
    fraction = (threshold - v[i]) / (v[i + 1] - v[i])
    return t[i] + fraction * (t[i + 1] - t[i])
