"""Droop of the held control voltage from the currents that leave its node.

A floating vctrl cannot be integrated to 10 uV/us next to a 5.2 GHz tank:
the integration's charge error on the varactors is larger than the leakage.
benches/droop.sp therefore holds vctrl through a resistor and reads the
static (conductive) currents into the node. The hold's devices see only the
DC of vctrl and its ripple, so their current is taken at the operating
point. The varactors carry the RF on their gates, so their static terminal
currents are averaged over the transient. The droop is their sum over the
capacitance of the whole node.
"""

import math

import numpy as np

VARACTORS = ("xmv1", "xmv2")
TERMINALS = ("ide", "ise")

# names that the deck prints at its operating point and ac analysis
OPERATING_POINT = ("hold_op_a", "tank_op_a", "tank_static_op_a", "pump_op_a", "vctrl_op_v",
                   "cp_out_op_v", "c_node_f", "c_tank_f")
# the device's current report must agree with the tank's ammeter at the operating point
AGREEMENT = 0.01
AGREEMENT_FLOOR = 1e-13


def varactor_vectors():
    return [f"@n.xtank.{device}.nsg13_lv_nmos[{terminal}]"
            for device in VARACTORS for terminal in TERMINALS]


def varactor_current(data):
    """Static current from both varactors' channels into vctrl at each time point, in A.

    Drain and source are both vctrl, so the device's report of the current into each
    terminal needs no orientation; the sum is negated to give the current out of them."""
    names = varactor_vectors()
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the transient record")
    return -sum(np.asarray(data[name], dtype=float) for name in names)


def hann_mean(t, v, start, stop, minimum=100):
    """Mean of v over [start, stop] under a Hann window.

    Each time step is weighted at its midpoint and takes the trapezoid of its
    ends, so irregular steps count by their length. The window's sidelobes
    keep the ripple at the carrier and its harmonics out of the mean whatever
    phase the ends fall on."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("t and v must be 1-d arrays of one length")
    if not start < stop:
        raise ValueError(f"empty window [{start!r}, {stop!r}]")
    if len(t) < 2 or t[0] > start or t[-1] < stop:
        raise ValueError(f"record does not cover [{start:.4g}, {stop:.4g}] s")
    inside = (t >= start) & (t <= stop)
    times, values = t[inside], v[inside]
    if len(times) < minimum:
        raise ValueError(f"{len(times)} points in [{start:.4g}, {stop:.4g}] s, at least {minimum} needed")
    if not np.all(np.isfinite(values)):
        raise ValueError("value not finite in the window")
    steps = np.diff(times)
    if np.any(steps <= 0):
        raise ValueError("time not increasing")
    middle = (times[1:] + times[:-1]) / 2
    weights = np.sin(np.pi * (middle - start) / (stop - start)) ** 2 * steps
    return float(np.sum(weights * (values[1:] + values[:-1]) / 2) / np.sum(weights))


def operating_point(figures):
    """The deck's operating-point and ac figures, checked; a dict of floats."""
    missing = [name for name in OPERATING_POINT if name not in figures]
    if missing:
        raise ValueError(f"deck printed no {', '.join(missing)}")
    found = {name: float(figures[name]) for name in OPERATING_POINT}
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"{', '.join(bad)} not finite")
    if not found["c_node_f"] > 0 or not found["c_tank_f"] > 0:
        raise ValueError(f"capacitance of the node {found['c_node_f']!r} F and of the tank "
                         f"{found['c_tank_f']!r} F must be positive")
    if not found["c_tank_f"] < found["c_node_f"]:
        raise ValueError("the tank's capacitance exceeds the node's")
    ammeter, report = found["tank_op_a"], found["tank_static_op_a"]
    if abs(report - ammeter) > AGREEMENT * abs(ammeter) + AGREEMENT_FLOOR:
        raise ValueError(f"varactors report {report:.4g} A into vctrl, the tank's ammeter "
                         f"{ammeter:.4g} A")
    return found


def droop_rate(current, capacitance):
    """Rate of vctrl in V/s (numerically mV/ms) for a current into the node, in A."""
    if not capacitance > 0:
        raise ValueError(f"capacitance {capacitance!r} F must be positive")
    if not math.isfinite(current):
        raise ValueError(f"current {current!r} A not finite")
    return current / capacitance


def hold_time(rate, gain, shift=1e6):
    """Time in s for a droop of rate V/s to move the free-running frequency by shift Hz
    at a VCO gain of gain Hz/V."""
    if not gain > 0:
        raise ValueError(f"VCO gain {gain!r} Hz/V must be positive")
    if not shift > 0:
        raise ValueError(f"frequency shift {shift!r} Hz must be positive")
    if not math.isfinite(rate) or rate == 0:
        raise ValueError(f"droop {rate!r} V/s gives no hold time")
    return shift / (gain * abs(rate))


def physical_frequency(simulated, step):
    """Frequency of a linear LC tank whose trapezoidal simulation at a fixed step runs at
    simulated Hz; the rule maps w to (2/h) atan(w h/2)."""
    if not step > 0 or not simulated > 0:
        raise ValueError(f"frequency {simulated!r} Hz and step {step!r} s must be positive")
    half = math.pi * simulated * step
    if not half < math.pi / 2:
        raise ValueError(f"{simulated!r} Hz is beyond the step's Nyquist rate")
    return math.tan(half) / (math.pi * step)


def spread(first, second):
    """Relative difference of two figures, against the second."""
    if second == 0:
        raise ValueError("figure is zero")
    return abs(first - second) / abs(second)
