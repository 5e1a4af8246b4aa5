"""Injection lock judged from the phase of a waveform against a reference."""

import numpy as np

from hallock import freq


def phase_against(t, v, f_ref, start, stop):
    """Unwrapped phase in cycles of the rising crossings inside [start, stop].

    Each crossing time is taken in cycles of f_ref, less its nearest whole
    cycle. A waveform faster than f_ref crosses earlier each cycle, so its
    phase falls; a slower one rises.
    """
    cycles = freq.window(t, v, start, stop) * f_ref
    return np.unwrap(cycles - np.round(cycles), period=1.0)


def drift(t, v, f_ref, start, stop):
    phase = phase_against(t, v, f_ref, start, stop)
    return phase.max() - phase.min()


def is_locked(t, v, f_ref, start, stop, max_drift=0.05):
    return bool(drift(t, v, f_ref, start, stop) < max_drift)
