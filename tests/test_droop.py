import math
import pathlib

import numpy as np
import pytest

from hallock import bench, freq
from hallock.command import droop as command
from hallock.post import droop

CASES = pathlib.Path(__file__).parent / "cases"
CARRIER = 5.2e9
STEP = 3e-12


def record(start, stop, dc, ripple=2e-9, jitter=0.2, seed=3):
    """Time points near STEP apart, a DC current under ripple at the carrier and twice it,
    as large as the varactors' static current swings over a cycle."""
    generator = np.random.default_rng(seed)
    steps = STEP * (1 + jitter * generator.uniform(-1, 1, int((stop - start) / STEP) + 1000))
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    t = t[: np.searchsorted(t, stop) + 1]
    v = (dc + ripple * np.sin(2 * np.pi * 2 * CARRIER * t + 0.7)
         + 0.3 * ripple * np.cos(2 * np.pi * CARRIER * t + 0.2))
    return t, v


def varactor_data(t, per_terminal):
    names = droop.varactor_vectors()
    return {"time": t, **{name: np.full_like(t, per_terminal) for name in names}}


# windowed mean

@pytest.mark.parametrize("dc", [5.0e-10, -5.0e-10, 1.0e-9])
def test_mean_under_ripple_at_the_carrier(dc):
    # window ends at arbitrary phases of the ripple
    t, v = record(0, 40e-9, dc)
    assert droop.hann_mean(t, v, 10.0123e-9, 37.77e-9) == pytest.approx(dc, abs=2e-12)


def test_mean_follows_a_step_inside_the_window():
    t, v = record(0, 40e-9, 0.0, ripple=0.0)
    v = np.where(t < 20e-9, 1e-9, 3e-9)
    # the hann window is symmetric, so a step at its centre weighs both levels equally
    assert droop.hann_mean(t, v, 10e-9, 30e-9) == pytest.approx(2e-9, rel=1e-2)


@pytest.mark.parametrize("start, stop", [(-1e-9, 10e-9), (5e-9, 41e-9), (20e-9, 10e-9)])
def test_mean_outside_the_record_fails(start, stop):
    t, v = record(0, 40e-9, 1e-9)
    with pytest.raises(ValueError):
        droop.hann_mean(t, v, start, stop)


def test_mean_of_too_few_points_fails():
    t, v = record(0, 40e-9, 1e-9)
    with pytest.raises(ValueError):
        droop.hann_mean(t, v, 10e-9, 10.1e-9)


def test_mean_with_a_value_not_finite_fails():
    t, v = record(0, 40e-9, 1e-9)
    v[len(v) // 2] = np.nan
    with pytest.raises(ValueError):
        droop.hann_mean(t, v, 5e-9, 35e-9)


# varactor currents

def test_varactor_current_is_the_sum_out_of_both_channels():
    t = np.linspace(0, 1e-9, 11)
    # each terminal reports 60 pA into the device, so 240 pA leave the node
    current = droop.varactor_current(varactor_data(t, 60e-12))
    assert current == pytest.approx(np.full(11, -240e-12))


def test_varactor_current_with_a_vector_missing_fails():
    t = np.linspace(0, 1e-9, 11)
    data = varactor_data(t, 60e-12)
    del data[droop.varactor_vectors()[3]]
    with pytest.raises(ValueError):
        droop.varactor_current(data)


# operating point

def test_operating_point_of_a_deck_log():
    point = droop.operating_point(bench.figures((CASES / "droop_op.log").read_text()))
    assert point["hold_op_a"] == pytest.approx(927.87e-12, rel=1e-4)
    assert point["c_node_f"] == pytest.approx(22.632e-12, rel=1e-4)


@pytest.mark.parametrize("case", ["droop_op_short.log", "droop_op_garbled.log", "droop_op_swapped.log"])
def test_operating_point_of_a_bad_log_fails(case):
    with pytest.raises(ValueError):
        droop.operating_point(bench.figures((CASES / case).read_text()))


def test_operating_point_with_the_tank_larger_than_the_node_fails():
    figures = bench.figures((CASES / "droop_op.log").read_text())
    figures["c_tank_f"], figures["c_node_f"] = figures["c_node_f"], figures["c_tank_f"]
    with pytest.raises(ValueError):
        droop.operating_point(figures)


# rate and hold time

@pytest.mark.parametrize("current, rate", [(1.4358e-9, 63.44), (-1.4358e-9, -63.44)])
def test_droop_rate_keeps_the_sign(current, rate):
    assert droop.droop_rate(current, 22.632e-12) == pytest.approx(rate, rel=1e-3)


@pytest.mark.parametrize("capacitance, current", [(0.0, 1e-9), (-1e-12, 1e-9), (1e-12, math.nan)])
def test_droop_rate_of_a_bad_input_fails(capacitance, current):
    with pytest.raises(ValueError):
        droop.droop_rate(current, capacitance)


@pytest.mark.parametrize("rate", [63.44, -63.44])
def test_hold_time_either_way(rate):
    # 1.074 MHz/mV against 63.44 mV/ms: 1 MHz in 14.68 us
    assert droop.hold_time(rate, 1.074e9, 1e6) == pytest.approx(14.68e-6, rel=1e-3)


@pytest.mark.parametrize("rate, gain", [(0.0, 1e9), (63.0, 0.0), (63.0, -1e9), (math.nan, 1e9)])
def test_hold_time_of_a_bad_input_fails(rate, gain):
    with pytest.raises(ValueError):
        droop.hold_time(rate, gain)


# frequency through the trapezoidal rule

def trapezoidal_tank(f, step, count=4000):
    """Capacitor voltage of a lossless LC tank integrated with the trapezoidal rule."""
    w = 2 * np.pi * f
    a = np.array([[0.0, 1.0], [-w * w, 0.0]])
    unit = np.eye(2)
    update = np.linalg.solve(unit - step / 2 * a, unit + step / 2 * a)
    state = np.array([0.0, w])
    values = np.empty(count)
    for index in range(count):
        values[index] = state[0]
        state = update @ state
    return np.arange(count) * step, values


def test_physical_frequency_undoes_the_trapezoidal_warping():
    t, v = trapezoidal_tank(CARRIER, STEP)
    simulated = freq.frequency(t, v, 1e-9, t[-1])
    assert CARRIER - simulated > 3e6
    assert droop.physical_frequency(simulated, STEP) == pytest.approx(CARRIER, abs=0.1e6)


@pytest.mark.parametrize("simulated, step", [(5.2e9, 0.0), (-5.2e9, 3e-12), (2e11, 3e-12)])
def test_physical_frequency_of_a_bad_input_fails(simulated, step):
    with pytest.raises(ValueError):
        droop.physical_frequency(simulated, step)


def tank_steps(stop=40e-9):
    # equal steps, and a shorter last one onto the stop time, as the deck's breakpoint gives
    return np.append(np.arange(0, int(stop / STEP) + 1) * STEP, stop)


def test_free_frequency_of_the_command():
    t = tank_steps()
    half = 0.35 * np.sin(2 * np.pi * 5.19e9 * t + 0.3)
    data = {"time": t, "v(tank_p)": 0.6 + half, "v(tank_n)": 0.6 - half}
    expected = math.tan(math.pi * 5.19e9 * STEP) / (math.pi * STEP)
    assert command.free_frequency(data) == pytest.approx(expected, abs=0.05e6)


def test_free_frequency_with_uneven_steps_fails():
    t = tank_steps()
    t[-2000:-2:2] += STEP / 3
    half = 0.35 * np.sin(2 * np.pi * 5.19e9 * t)
    with pytest.raises(ValueError):
        command.free_frequency({"time": t, "v(tank_p)": 0.6 + half, "v(tank_n)": 0.6 - half})


# one droop run

def test_measure_adds_the_hold_to_the_varactors():
    log = (CASES / "droop_op.log").read_text()
    t, _ = record(40e-9, 80e-9, 0.0)
    # 127 pA into each terminal: 508 pA out of the channels into vctrl
    data = varactor_data(t, -127e-12)
    found = command.measure(log, data)
    assert found["tank_a"] == pytest.approx(508e-12, rel=1e-6)
    assert found["total_a"] == pytest.approx(927.87e-12 + 508e-12, rel=1e-4)
    assert found["rate"] == pytest.approx((927.87e-12 + 508e-12) / 22.632e-12, rel=1e-4)


def test_measure_of_a_record_too_short_fails():
    log = (CASES / "droop_op.log").read_text()
    t, _ = record(60e-9, 80e-9, 0.0)
    with pytest.raises(ValueError):
        command.measure(log, varactor_data(t, -127e-12))


# the command's checks

def fake_command(monkeypatch, rates):
    """Runs main with every simulation replaced: the search lands at once, and each droop
    run gives the next rate of rates, in V/s."""
    monkeypatch.setattr(bench, "Corner", lambda: type("Corner", (), {
        "band": 2, "process": "ff", "capacitors": "bcs", "vdd": 1.32})())
    monkeypatch.setattr(command, "search", lambda corner, code: (0.425, 5.2e9))
    monkeypatch.setattr(command, "gain", lambda corner, code, vctrl: 1.0e9)
    monkeypatch.setattr(command, "run", lambda *args: ("", None))
    sequence = iter(rates)
    monkeypatch.setattr(command, "measure", lambda log, data: {
        "rate": next(sequence), "hold_op_a": 0.0, "tank_a": 0.0, "tank_op_a": 0.0,
        "pump_op_a": 0.0, "cp_out_op_v": 0.0, "c_node_f": 1e-12, "c_tank_f": 1e-13})
    monkeypatch.setattr(bench, "print_usage", lambda: None)


def test_command_prints_the_tightest_tolerance(monkeypatch, capsys):
    fake_command(monkeypatch, [70.0, 63.5, 63.4])
    command.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["droop_mv_per_ms_reltol_1e3"]) == pytest.approx(70.0)
    assert float(figures["droop_mv_per_ms"]) == pytest.approx(63.4)
    # 1 MHz at 1 MHz/mV and 63.4 mV/ms
    assert float(figures["hold_time_us"]) == pytest.approx(15.77, rel=1e-3)


def test_command_prints_the_magnitude_of_a_falling_droop(monkeypatch, capsys):
    fake_command(monkeypatch, [-70.0, -63.5, -63.4])
    command.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["droop_mv_per_ms"]) == pytest.approx(63.4)
    assert float(figures["droop_signed_mv_per_ms"]) == pytest.approx(-63.4)


@pytest.mark.parametrize("rates", [[70.0, 63.4, 70.0], [70.0, 70.0, 63.4]])
def test_command_fails_when_the_tightest_tolerances_disagree(monkeypatch, capsys, rates):
    fake_command(monkeypatch, rates)
    with pytest.raises(SystemExit):
        command.main()
    assert "droop_mv_per_ms =" not in capsys.readouterr().out
