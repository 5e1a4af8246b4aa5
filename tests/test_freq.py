import pathlib

import numpy as np
import pytest

from hallock import freq

CASES = pathlib.Path(__file__).parent / "cases"
F_SINE = 5.2e9
F_LOW = 5.1e9
F_HIGH = 5.3e9
STEP_AT = 4e-9


def differential(name):
    data = freq.load(CASES / name)
    return data["time"], data["v(tank_p)"] - data["v(tank_n)"]


def test_load_names_and_columns():
    data = freq.load(CASES / "sine_5g2.data")
    assert list(data) == ["time", "v(tank_p)", "v(tank_n)"]
    assert len(data["time"]) > 1000
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(8e-9)


def test_sine_frequency():
    t, v = differential("sine_5g2.data")
    assert freq.frequency(t, v, 0.5e-9, 7.5e-9) == pytest.approx(F_SINE, rel=1e-4)


def test_swapped_polarity():
    t, v = differential("sine_5g2.data")
    assert freq.frequency(t, -v, 0.5e-9, 7.5e-9) == pytest.approx(F_SINE, rel=1e-4)

    # -v rises where v falls, half a period after each rising crossing of v
    rising = freq.crossings(t, v)
    swapped = freq.crossings(t, -v)
    assert np.array_equal(swapped, freq.crossings(t, v, rising=False))
    shift = swapped[1:6] - rising[1:6]
    assert np.allclose(shift, 0.5 / F_SINE, rtol=1e-3)


@pytest.mark.parametrize("name, before, after", [
    ("step_up.data", F_LOW, F_HIGH),
    ("step_down.data", F_HIGH, F_LOW),
])
def test_frequency_step(name, before, after):
    t, v = differential(name)
    first = freq.frequency(t, v, 0.5e-9, 3.5e-9)
    second = freq.frequency(t, v, 4.5e-9, 7.5e-9)
    assert first == pytest.approx(before, rel=1e-4)
    assert second == pytest.approx(after, rel=1e-4)

    middle, f = freq.track(t, v)
    assert np.allclose(f[middle < STEP_AT - 0.3e-9], before, rtol=1e-3)
    assert np.allclose(f[middle > STEP_AT + 0.3e-9], after, rtol=1e-3)


def test_truncated_waveform_fails():
    t, v = differential("truncated_5g2.data")
    assert freq.frequency(t, v, 0.5e-9, 5.5e-9) == pytest.approx(F_SINE, rel=1e-4)
    with pytest.raises(ValueError, match="covers"):
        freq.frequency(t, v, 0.5e-9, 7.5e-9)
    with pytest.raises(ValueError, match="covers"):
        freq.frequency(t[t > 1e-9], v[t > 1e-9], 0.5e-9, 3.5e-9)


def test_too_few_crossings_fail():
    t, v = differential("sine_5g2.data")
    with pytest.raises(ValueError, match="crossings"):
        freq.frequency(t, v, 1e-9, 1.3e-9)
    with pytest.raises(ValueError, match="crossings"):
        freq.frequency(t, np.full_like(t, 0.2), 0.5e-9, 7.5e-9)
    with pytest.raises(ValueError):
        freq.frequency(t, v, 3e-9, 2e-9)
    with pytest.raises(ValueError):
        freq.track(t, np.full_like(t, -0.2))


def test_missing_file_fails():
    with pytest.raises(ValueError, match="no such file"):
        freq.load(CASES / "absent.data")


@pytest.mark.parametrize("name, message", [
    ("garbled.data", "not a number"),
    ("ragged.data", "fields"),
    ("short.data", "rows"),
    ("backwards.data", "not increasing"),
    ("unnamed.data", "names"),
    ("empty.data", "empty"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(ValueError, match=message):
        freq.load(CASES / name)
