import numpy as np
import pytest

from hallock import lock

F_REF = 5.2e9
STOP = 150e-9


def sine(f, phase=0.0, step=1e-12):
    t = np.arange(0, STOP + step / 2, step)
    return t, 0.7 * np.sin(2 * np.pi * f * t + phase)


@pytest.mark.parametrize("phase", [0.0, 1.0, -2.5, 3.1])
def test_fixed_phase_is_locked(phase):
    t, v = sine(F_REF, phase)
    assert lock.is_locked(t, v, F_REF, 5e-9, STOP)
    assert lock.drift(t, v, F_REF, 5e-9, STOP) < 1e-3


@pytest.mark.parametrize("offset", [1e6, -1e6])
def test_one_megahertz_off_slips(offset):
    t, v = sine(F_REF + offset, 0.4)
    assert not lock.is_locked(t, v, F_REF, 0, STOP)

    # a faster waveform crosses earlier every cycle, so its phase falls
    phase = lock.phase_against(t, v, F_REF, 0, STOP)
    change = phase[-1] - phase[0]
    assert np.sign(change) == -np.sign(offset)
    assert abs(change) == pytest.approx(abs(offset) / F_REF * len(phase), rel=0.02)


def test_phase_crosses_half_cycle_without_jump():
    # starts near the wrap point so that the unwrapping is exercised
    t, v = sine(F_REF + 1e6, -np.pi + 0.05)
    phase = lock.phase_against(t, v, F_REF, 0, STOP)
    assert np.max(np.abs(np.diff(phase))) < 1e-3


def test_short_or_truncated_window_fails():
    t, v = sine(F_REF)
    with pytest.raises(ValueError):
        lock.is_locked(t, v, F_REF, 10e-9, 10.3e-9)
    with pytest.raises(ValueError):
        lock.is_locked(t, v, F_REF, 100e-9, 200e-9)
