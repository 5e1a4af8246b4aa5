"""Start-up figures from the runs of hallock.command.startup.

Loop gain: at each band and control voltage of the grid, the resonance is
where the susceptance of the whole tank node crosses zero, and the loop gain
there is the negative conductance of the core over the conductance of
everything else on the node (coil, tank, prescaler tap, injection path). The
row takes the worst point whose resonance lies in the specified range.

Enable: the envelope is the largest |v(tank_p) - v(tank_n)| between
successive zero crossings; t90 runs from the receiver's en pin rising
through half the supply to the first envelope point at 90% of the settled
amplitude, which is the median envelope over the last SETTLED seconds.
"""

import pathlib

import numpy as np

from hallock import freq

CODES = (0, 1, 2, 3)
CONTROLS = ("0.25", "0.35", "0.45", "0.55", "0.65", "0.75", "0.85")
F_MIN, F_MAX = 5.1e9, 5.3e9
SETTLED = 8e-9
MIN_AMPLITUDE = 0.05


def resonance(path):
    """(f0, loop gain, core conductance, load conductance, core capacitance), or None
    where the node does not resonate inside the sweep."""
    data = freq.load(path)
    f = data["frequency"]
    b_total = data["b_total"]
    # signbit puts an exact zero on the positive side, so it ends one interval only
    negative = np.signbit(b_total)
    index = np.nonzero(negative[:-1] != negative[1:])[0]
    if len(index) == 0:
        return None
    if len(index) > 1:
        raise ValueError(f"{path}: {len(index)} resonances in the sweep")
    i = index[0]
    share = b_total[i] / (b_total[i] - b_total[i + 1])
    f0 = f[i] + share * (f[i + 1] - f[i])

    def at(name):
        return data[name][i] + share * (data[name][i + 1] - data[name][i])

    g_core = at("g_core")
    g_load = at("g_total") - g_core
    if g_load <= 0:
        raise ValueError(f"{path}: load conductance {g_load:.3g} S is not a loss")
    c_core = at("b_core") / (2 * np.pi * f0)
    return f0, -g_core / g_load, g_core, g_load, c_core


def loop_gain(folder):
    points = []
    for code in CODES:
        for control in CONTROLS:
            found = resonance(folder / f"ac{code}_{control}.dat")
            if found and F_MIN <= found[0] <= F_MAX:
                points.append((found[1], code, control) + found)
    if not points:
        raise ValueError(f"no grid point resonates between {F_MIN / 1e9} and {F_MAX / 1e9} GHz")
    return min(points)


def envelope(t, v):
    """Peak of |v| over each half cycle, at the time of that peak."""
    sign = np.signbit(v)
    edges = np.nonzero(sign[:-1] != sign[1:])[0] + 1
    times, peaks = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        k = start + int(np.argmax(np.abs(v[start:stop])))
        times.append(t[k])
        peaks.append(abs(v[k]))
    return np.array(times), np.array(peaks)


def enable_time(folder, vdd):
    data = freq.load(folder / "enable.dat")
    t = data["time"]
    rises = freq.crossings(t, data["v(en_pin)"] - vdd / 2, rising=True)
    if len(rises) != 1:
        raise ValueError(f"en crosses half the supply upward {len(rises)} times")
    times, peaks = envelope(t, data["v(tank_p)"] - data["v(tank_n)"])
    late = times >= t[-1] - SETTLED
    if late.sum() < 10:
        raise ValueError("too few cycles in the settled window")
    settled = float(np.median(peaks[late]))
    if settled < MIN_AMPLITUDE:
        raise ValueError(f"settled amplitude {settled:.3g} V: the oscillator did not start")
    # a core that already runs while powered down has no start-up to time
    before = times < rises[0]
    if before.any() and np.max(peaks[before]) > 0.1 * settled:
        raise ValueError("the tank oscillates before en rises")
    reached = np.nonzero((peaks >= 0.9 * settled) & (times > rises[0]))[0]
    if len(reached) == 0:
        raise ValueError("the amplitude never reaches 90% of its settled value after en rises")
    return times[reached[0]] - rises[0], settled


def settled_frequency(folder):
    """Frequency over the last SETTLED seconds of enable.dat, at the run's own step."""
    data = freq.load(pathlib.Path(folder) / "enable.dat")
    t = data["time"]
    return freq.frequency(t, data["v(tank_p)"] - data["v(tank_n)"], t[-1] - SETTLED, t[-1])


def figures(folder, vdd):
    """The printed figures from the grid's ac files and enable.dat in folder."""
    folder = pathlib.Path(folder)
    loop, code, control, f0, _, g_core, g_load, c_core = loop_gain(folder)
    t90, settled = enable_time(folder, vdd)
    return {
        "loop_gain_db": 20 * np.log10(loop),
        "loop_band": code,
        "loop_vctrl_v": float(control),
        "loop_f0_ghz": f0 / 1e9,
        "g_core_ms": g_core * 1e3,
        "g_load_ms": g_load * 1e3,
        "c_core_ff": c_core * 1e15,
        "t90_ns": t90 * 1e9,
        "amp_settled_v": settled,
        "f_settled_ghz": settled_frequency(folder) / 1e9,
    }
