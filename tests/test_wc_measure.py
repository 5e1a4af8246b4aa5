import numpy as np
import pytest

from hallock.command import wc

DT = 5e-12
T_SYM0 = 400e-9
VDD = 1.2
GAIN = 1e9


def fsk(offsets, start=T_SYM0, lead=T_SYM0):
    """Tank waveform: the carrier until start, then one offset (Hz) a symbol, phase-continuous."""
    t = np.arange(0, start + len(offsets) * wc.SYMBOL + 10e-9, DT)
    f = np.full_like(t, wc.F_CARRIER)
    for k, offset in enumerate(offsets):
        inside = (t >= start + k * wc.SYMBOL) & (t < start + (k + 1) * wc.SYMBOL)
        f[inside] += offset
    phase = np.cumsum(f) * DT
    return t, 0.6 * np.sin(2 * np.pi * phase)


def logic(t, falls_at):
    return np.where(t < falls_at, VDD, 0.0)


def record(t, tank, open_at=200e-9, pump_at=212e-9, unmute_at=300e-9, current=1e-3, close_at=100e-9,
           plate=(0.45, 0.45), sag=0.0):
    # the hold closes at close_at and opens at open_at; C1's plate moves linearly between them
    closed = (t >= close_at) & (t < open_at)
    moving = np.clip((t - close_at) / (open_at - close_at), 0, 1)
    return {
        "time": t,
        "v(tank_p)": tank / 2,
        "v(tank_n)": -tank / 2,
        "v(x1.close_a)": np.where(closed, VDD, 0.0),
        "v(x1.xhold.c1_top)": plate[0] + (plate[1] - plate[0]) * moving,
        "v(x1.vctrl)": plate[0] + (plate[1] - plate[0]) * moving - np.where(t >= open_at, sag, 0.0),
        "v(x1.cp_en_a)": logic(t, pump_at),
        "v(x1.mute_a)": logic(t, unmute_at),
        "v(vdd)": np.full_like(t, VDD),
        "i(vdd)": np.full_like(t, -current),
    }


def test_symbols_on_frequency_give_no_error():
    t, tank = fsk([1e6, -1e6, 1e6, -1e6])
    errors = wc.symbol_errors(t, tank, T_SYM0)
    assert np.allclose(errors, 0, atol=2e3)


def test_error_sign_and_size():
    t, tank = fsk([1e6, -1.2e6, 1e6, -1e6])
    errors = wc.symbol_errors(t, tank, T_SYM0)
    assert errors[1] == pytest.approx(-0.2e6, abs=5e3)
    assert abs(errors[0]) < 5e3


def test_swapped_symbols_are_a_full_miss():
    # a receiver that followed the opposite symbol is 2 MHz off, not 0
    t, tank = fsk([-1e6, 1e6, -1e6, 1e6])
    errors = wc.symbol_errors(t, tank, T_SYM0)
    assert np.allclose(np.abs(errors), 2e6, rtol=1e-2)


@pytest.mark.parametrize("errors, expected", [([0.1, -0.3, 0.2], -0.3), ([-0.3, 0.1, 0.2], -0.3),
                                              ([0.25, -0.1], 0.25), ([-0.1, 0.25], 0.25)])
def test_worst_in_both_orders(errors, expected):
    assert wc.worst(errors) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        wc.worst([])


def test_measure_whole_record():
    t, tank = fsk([1e6, -1e6, 1.3e6, -1e6])
    figures = wc.measure(record(t, tank, current=2e-3), T_SYM0, VDD, GAIN)
    assert figures["symbol_error_mhz"] == pytest.approx(0.3, abs=0.01)
    assert figures["power_mw"] == pytest.approx(2.4, rel=1e-6)
    assert figures["open_error_mhz"] == pytest.approx(0.0, abs=0.01)
    assert figures["t_unmute_ns"] == pytest.approx(300, abs=0.01)
    assert figures["t_close_ns"] == pytest.approx(100, abs=0.01)
    assert figures["pull_in_mhz"] == pytest.approx(0.0, abs=1e-6)
    assert figures["vctrl_offset_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("sag, raw, settled", [(2e-3, -0.5e6, 1.5e6), (-2e-3, 0.5e6, -1.5e6)])
def test_open_error_settles_vctrl_on_the_plate(sag, raw, settled):
    # vctrl sits sag below the plate once the hold opens, at GAIN a free-running error of
    # GAIN * sag that the settled figure takes back
    t, tank = fsk([1e6, -1e6, 1e6, -1e6])
    t_guard = (t > 215e-9) & (t < 300e-9)
    phase = np.cumsum(np.where(t_guard, wc.F_CARRIER + raw, wc.F_CARRIER)) * DT
    tank_guard = np.where(t < T_SYM0, 0.6 * np.sin(2 * np.pi * phase), tank)
    figures = wc.measure(record(t, tank_guard, sag=sag), T_SYM0, VDD, GAIN)
    assert figures["vctrl_offset_mv"] == pytest.approx(-sag * 1e3, abs=1e-3)
    assert figures["open_error_raw_mhz"] == pytest.approx(raw / 1e6, abs=0.02)
    assert figures["open_error_mhz"] == pytest.approx(settled / 1e6, abs=0.02)


@pytest.mark.parametrize("plate, expected", [((0.45, 0.454), 4.0), ((0.454, 0.45), -4.0)])
def test_pull_in_sign_and_size(plate, expected):
    # the plate moves between the closing and the opening; the unsettled plate before the
    # closing must not count
    t, tank = fsk([1e6, -1e6, 1e6, -1e6])
    data = record(t, tank, plate=plate)
    data["v(x1.xhold.c1_top)"] = np.where(t < 90e-9, 0.3, data["v(x1.xhold.c1_top)"])
    figures = wc.measure(data, T_SYM0, VDD, GAIN)
    assert figures["pull_in_mhz"] == pytest.approx(expected, abs=0.01)


def test_undefined_start_is_ignored():
    # the bridges hold the logic outputs at mid-supply or above for the first steps
    t, tank = fsk([1e6, -1e6, 1e6, -1e6])
    data = record(t, tank)
    start = t < 1e-9
    for name in ("v(x1.close_a)", "v(x1.cp_en_a)", "v(x1.mute_a)"):
        data[name] = np.where(start, VDD, data[name])
    figures = wc.measure(data, T_SYM0, VDD, GAIN)
    assert figures["t_close_ns"] == pytest.approx(100, abs=0.01)
    assert figures["t_open_ns"] == pytest.approx(200, abs=0.01)
    assert figures["t_unmute_ns"] == pytest.approx(300, abs=0.01)


def test_hold_never_closed_fails():
    t, tank = fsk([1e6, -1e6, 1e6, -1e6])
    data = record(t, tank)
    data["v(x1.close_a)"] = logic(t, 200e-9)
    with pytest.raises(ValueError, match="never closed"):
        wc.measure(data, T_SYM0, VDD, GAIN)


def test_open_error_sign():
    t, tank = fsk([1e6, -1e6, 1e6, -1e6])
    t_guard = (t > 215e-9) & (t < 300e-9)
    slow = np.cumsum(np.where(t_guard, wc.F_CARRIER - 0.5e6, wc.F_CARRIER)) * DT
    tank_guard = np.where(t < T_SYM0, 0.6 * np.sin(2 * np.pi * slow), tank)
    figures = wc.measure(record(t, tank_guard), T_SYM0, VDD, GAIN)
    assert figures["open_error_mhz"] == pytest.approx(-0.5, abs=0.02)


def test_late_unmute_fails():
    t, tank = fsk([1e6, -1e6, 1e6, -1e6])
    with pytest.raises(ValueError, match="late"):
        wc.measure(record(t, tank, unmute_at=T_SYM0 + 10e-9), T_SYM0, VDD, GAIN)


def test_missing_edge_fails():
    t, tank = fsk([1e6, -1e6, 1e6, -1e6])
    data = record(t, tank)
    data["v(x1.mute_a)"] = np.full_like(t, VDD)
    with pytest.raises(ValueError, match="edge"):
        wc.measure(data, T_SYM0, VDD, GAIN)


def test_truncated_record_fails():
    t, tank = fsk([1e6, -1e6, 1e6, -1e6])
    keep = t < T_SYM0 + 3.5 * wc.SYMBOL
    data = {name: values[keep] for name, values in record(t, tank).items()}
    with pytest.raises(ValueError):
        wc.measure(data, T_SYM0, VDD, GAIN)
