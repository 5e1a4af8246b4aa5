import math

import numpy as np
import pytest

from hallock import band, bench, freq, lock, preset
from hallock.command import lockrange, step

MHZ = 1e6


def tuning(vctrl):
    """A varactor-like tuning curve, rising and bending over, in Hz."""
    return 5.0e9 + 0.45e9 * math.tanh(2.2 * (vctrl - 0.3))


def counted(function):
    calls = []

    def measure(x):
        calls.append(x)
        return function(x)

    return measure, calls


# secant search

def test_secant_solves_a_line_in_one_step():
    measure, calls = counted(lambda x: 2e9 + 1e9 * x)
    x, y = preset.secant(measure, 2.55e9, 0.2, 0.3, tolerance=1e3, count=4)
    assert x == pytest.approx(0.55, abs=1e-9)
    assert y == pytest.approx(2.55e9, abs=1e3)
    assert len(calls) == 3


@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
def test_secant_on_a_bent_curve_in_both_orders(first, second):
    measure, calls = counted(tuning)
    target = 5.2e9
    x, y = preset.secant(measure, target, first, second, tolerance=1 * MHZ, count=8)
    assert abs(y - target) <= 1 * MHZ
    assert abs(tuning(x) - target) <= 1 * MHZ
    expected = 0.3 + math.atanh(0.2 / 0.45) / 2.2
    assert x == pytest.approx(expected, abs=2e-3)
    assert len(calls) <= 8


def test_secant_on_a_falling_curve():
    measure, _ = counted(lambda x: tuning(1.0 - x))
    x, y = preset.secant(measure, 5.2e9, 0.4, 0.6, tolerance=1 * MHZ, count=8)
    assert abs(tuning(1.0 - x) - 5.2e9) <= 1 * MHZ


def test_secant_returns_a_starting_point_already_in_tolerance():
    measure, calls = counted(tuning)
    x0 = 0.3 + math.atanh(0.2 / 0.45) / 2.2
    x, _ = preset.secant(measure, 5.2e9, x0, 0.6, tolerance=1 * MHZ, count=4)
    assert x == x0 and len(calls) == 1


def test_secant_fails_when_the_count_runs_out():
    measure, calls = counted(tuning)
    with pytest.raises(preset.PresetError, match="no convergence"):
        preset.secant(measure, 5.2e9, 0.0, 1.2, tolerance=1e3, count=3)
    assert len(calls) == 3


def test_secant_fails_for_a_target_out_of_range():
    # the curve tops out near 5.45 GHz, so 5.6 GHz pins the step to the upper bound
    measure, calls = counted(tuning)
    with pytest.raises(preset.PresetError, match="out of reach"):
        preset.secant(measure, 5.6e9, 0.5, 0.7, tolerance=1 * MHZ, count=10, low=0.0, high=1.2)
    assert max(calls) <= 1.2


def test_secant_fails_on_a_flat_or_broken_measure():
    with pytest.raises(preset.PresetError):
        preset.secant(lambda x: 5.1e9, 5.2e9, 0.3, 0.5, tolerance=1 * MHZ, count=5)
    with pytest.raises(preset.PresetError):
        preset.secant(lambda x: math.nan, 5.2e9, 0.3, 0.5, tolerance=1 * MHZ, count=5)


def test_secant_rejects_bad_settings():
    with pytest.raises(ValueError):
        preset.secant(tuning, 5.2e9, 0.3, 0.3, tolerance=1 * MHZ, count=5)
    with pytest.raises(ValueError):
        preset.secant(tuning, 5.2e9, 0.3, 0.5, tolerance=0, count=5)
    with pytest.raises(ValueError):
        preset.secant(tuning, 5.2e9, 0.3, 0.5, tolerance=1 * MHZ, count=1)


# band pins and interpolation

def test_pins_of_each_code():
    assert preset.pins(0) == {"band0": 0, "band1": 0}
    assert preset.pins(1) == {"band0": 1, "band1": 0}
    assert preset.pins(2) == {"band0": 0, "band1": 1}
    assert preset.pins(3) == {"band0": 1, "band1": 1}
    with pytest.raises(ValueError):
        preset.pins(4)


def test_every_corner_and_crossing_has_a_band():
    for silicon in (("tt", "typ"), ("ss", "wcs"), ("ff", "bcs"), ("ss", "bcs"), ("ff", "wcs")):
        assert band.for_silicon(*silicon) in preset.CODES


def test_unknown_silicon_fails():
    with pytest.raises(ValueError):
        band.for_silicon("sf", "typ")
    with pytest.raises(ValueError):
        band.for_silicon("ss", "nokit")


HEADER = """* corner
.lib /kit/models/cornerMOSlv.lib mos_ff
.lib /kit/models/cornerRES.lib res_bcs
.lib /kit/models/cornerCAP.lib cap_bcs
.temp 0
"""


def test_capacitor_corner_read_from_the_header():
    assert bench.capacitor_corner(HEADER) == "bcs"
    assert bench.capacitor_corner(HEADER.replace("cap_bcs", "cap_wcs")) == "wcs"
    assert bench.capacitor_corner(HEADER.replace("cap_bcs", "cap_typ_mismatch")) == "typ"


def test_header_without_one_capacitor_corner_fails():
    with pytest.raises(SystemExit):
        bench.capacitor_corner(HEADER.replace("cornerCAP", "cornerDIO"))
    with pytest.raises(SystemExit):
        bench.capacitor_corner(HEADER + ".lib /kit/models/cornerCAP.lib cap_typ\n")


# lock-range arithmetic

@pytest.mark.parametrize("phase, centre", [(0.25 + 1 / 12, 0.25), (-0.49, 0.51 - 1 / 12),
                                           (0.1, 0.1 + 1 / 12)])
def test_locked_side_from_its_phase_shift(phase, centre):
    # a shift of 30 degrees at 5 MHz detuning means a 10 MHz range
    assert lockrange.locked_range(5 * MHZ, phase, centre) == pytest.approx(10 * MHZ, rel=1e-6)
    assert lockrange.locked_range(-5 * MHZ, phase, centre) == pytest.approx(10 * MHZ, rel=1e-6)


def test_locked_side_at_the_edge_of_lock():
    assert lockrange.locked_range(5 * MHZ, 0.35, 0.1) == pytest.approx(5 * MHZ)


def test_locked_side_without_a_shift_fails():
    with pytest.raises(ValueError):
        lockrange.locked_range(5 * MHZ, 0.2, 0.2)


def test_unlocked_side_from_its_beat():
    assert lockrange.unlocked_range(5 * MHZ, 3 * MHZ) == pytest.approx(4 * MHZ)
    assert lockrange.unlocked_range(-5 * MHZ, 4 * MHZ) == pytest.approx(3 * MHZ)
    assert lockrange.unlocked_range(5 * MHZ, 5 * MHZ) == 0


@pytest.mark.parametrize("beat", [5.5 * MHZ, -1 * MHZ, math.nan])
def test_unlocked_side_with_an_impossible_beat_fails(beat):
    with pytest.raises(ValueError):
        lockrange.unlocked_range(5 * MHZ, beat)


def adler_phase(detuning, lock_range, stop=1.2e-6, step=0.05e-9, start=0.0):
    """Phase in cycles of an oscillator against its carrier, from Adler's equation."""
    def rate(phase):
        return detuning - lock_range * math.sin(2 * math.pi * phase)

    t = np.arange(0, stop, step)
    phase = np.empty_like(t)
    phase[0] = start
    for k in range(1, len(t)):
        p = phase[k - 1]
        k1 = rate(p)
        k2 = rate(p + step * k1 / 2)
        k3 = rate(p + step * k2 / 2)
        k4 = rate(p + step * k3)
        phase[k] = p + step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    return t, phase


@pytest.mark.parametrize("detuning", [5 * MHZ, -5 * MHZ])
def test_beat_of_a_slipping_side_in_both_directions(detuning):
    t, phase = adler_phase(detuning, 3 * MHZ)
    beat = lockrange.beat_frequency(t, phase)
    assert beat == pytest.approx(4 * MHZ, rel=2e-3)
    assert lockrange.unlocked_range(detuning, beat) == pytest.approx(3 * MHZ, rel=5e-3)


def test_beat_needs_a_whole_slip():
    t, phase = adler_phase(5 * MHZ, 3 * MHZ, stop=150e-9)
    with pytest.raises(ValueError):
        lockrange.beat_frequency(t, phase)
    with pytest.raises(ValueError):
        lockrange.beat_frequency(t[:1], phase[:1])


def test_judge_tells_locked_from_slipping():
    # locked at 5 MHz inside an 8 MHz range: the phase settles at asin(5/8) from the centre
    t, phase = adler_phase(5 * MHZ, 8 * MHZ, stop=400e-9)
    late = t > 300e-9
    found, state, shift = lockrange.judge(t[late], phase[late], 0.0, 5 * MHZ)
    assert state == "locked"
    assert shift == pytest.approx(math.asin(5 / 8) / (2 * math.pi), abs=1e-4)
    assert found == pytest.approx(8 * MHZ, rel=1e-3)

    t, phase = adler_phase(-5 * MHZ, 2 * MHZ)
    found, state, _ = lockrange.judge(t, phase, 0.0, -5 * MHZ)
    assert state == "slipping"
    assert found == pytest.approx(2 * MHZ, rel=1e-2)


def test_judge_refuses_a_phase_still_on_its_way():
    t, phase = adler_phase(5 * MHZ, 5.5 * MHZ, stop=60e-9, start=-0.2)
    with pytest.raises(lockrange.Unsettled):
        lockrange.judge(t[t > 40e-9], phase[t > 40e-9], 0.0, 5 * MHZ)


@pytest.mark.parametrize("plus, minus", [(6 * MHZ, 8 * MHZ), (8 * MHZ, 6 * MHZ)])
def test_smaller_side_in_both_orders(plus, minus):
    assert lockrange.smaller_side(plus, minus) == 6 * MHZ


def test_locked_range_from_waveforms():
    # tanks locked to their carriers, the detuned one 30 degrees late
    f_free = 5.2e9
    t = np.arange(0, 61e-9, 1e-12)
    centre_wave = np.sin(2 * np.pi * f_free * t - 0.7)
    f_carrier = f_free + 5 * MHZ
    side_wave = np.sin(2 * np.pi * f_carrier * t - 0.7 - np.pi / 6)
    centre = np.mean(lock.phase_against(t, centre_wave, f_free, 40e-9, 60e-9))
    phase = lock.phase_against(t, side_wave, f_carrier, 40e-9, 60e-9)
    times = freq.window(t, side_wave, 40e-9, 60e-9)
    found, state, shift = lockrange.judge(times, phase, centre, 5 * MHZ)
    assert state == "locked"
    assert shift == pytest.approx(1 / 12, abs=1e-4)
    assert found == pytest.approx(10 * MHZ, rel=1e-3)


def test_slow_slip_in_a_short_window_is_sent_for_confirmation():
    # 4.9 MHz against 5 MHz slips once a microsecond and lingers near a quarter cycle
    t, phase = adler_phase(5 * MHZ, 4.9 * MHZ, stop=300e-9)
    for start in np.arange(0, 280e-9, 20e-9):
        part = (t >= start) & (t <= start + 20e-9)
        try:
            found, state, _ = lockrange.judge(t[part], phase[part], 0.0, 5 * MHZ)
        except lockrange.Unsettled:
            continue
        assert state == "locked" and found < lockrange.CONFIRM


def test_long_judge_uses_the_last_window():
    t, phase = adler_phase(-5 * MHZ, 6 * MHZ, stop=400e-9, start=0.3)
    found, state, shift = lockrange.judge(t, phase, 0.0, -5 * MHZ, final=300e-9)
    assert state == "locked"
    assert shift == pytest.approx(-math.asin(5 / 6) / (2 * math.pi), abs=2e-3)
    assert found == pytest.approx(6 * MHZ, rel=1e-2)
    with pytest.raises(lockrange.Unsettled):
        lockrange.judge(t, phase, 0.0, -5 * MHZ)


def test_shift_signs_follow_the_detuning():
    lockrange.check_shifts({"plus": 0.1, "minus": -0.09})
    with pytest.raises(ValueError):
        lockrange.check_shifts({"plus": -0.1, "minus": 0.09})
    with pytest.raises(ValueError):
        lockrange.check_shifts({"plus": 0.1, "minus": 0.09})


def test_free_run_must_sit_at_the_target():
    lockrange.check_free(5.2e9 + 4.9 * MHZ)
    lockrange.check_free(5.2e9 - 4.9 * MHZ)
    for f_free in (5.2e9 + 5.1 * MHZ, 5.2e9 - 5.1 * MHZ, math.nan):
        with pytest.raises(ValueError):
            lockrange.check_free(f_free)


# loop-opening step

def opening(step_hz, cp_delay=step.PUMP_OFF, stop=step.STOP, dt=2e-12, drift_hz_per_s=0.0):
    """A tank that moves by step_hz at the hold opening, with the controller's two edges."""
    t = np.arange(0, stop + dt / 2, dt)
    f = np.where(t < step.T_OPEN, 5.2e9, 5.2e9 + step_hz) + drift_hz_per_s * t
    phase = np.concatenate(([0.0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(t))))
    tank = 0.7 * np.sin(2 * np.pi * phase)

    def falling(at):
        return np.clip(1.2 * (1 - (t - at) / 50e-12), 0, 1.2)

    return t, tank, falling(step.T_OPEN), falling(step.T_OPEN + cp_delay)


@pytest.mark.parametrize("step_hz", [1.5 * MHZ, -1.5 * MHZ])
def test_frequency_step_in_both_directions(step_hz):
    t, tank, close, cp_en = opening(step_hz)
    t_open, t_off = step.opening_edges(t, close, cp_en, 1.2)
    assert t_open == pytest.approx(step.T_OPEN + 25e-12, abs=1e-12)
    before, after = step.frequency_step(t, tank, t_open, t_off)
    assert before == pytest.approx(5.2e9, abs=0.05 * MHZ)
    assert after - before == pytest.approx(step_hz, abs=0.1 * MHZ)


@pytest.mark.parametrize("step_hz", [0.05 * MHZ, -0.05 * MHZ])
def test_a_small_step_keeps_its_size_and_sign(step_hz):
    # half, twice or minus 50 kHz each lies 25 kHz or more from the step
    t, tank, close, cp_en = opening(step_hz)
    t_open, t_off = step.opening_edges(t, close, cp_en, 1.2)
    before, after = step.frequency_step(t, tank, t_open, t_off)
    assert after - before == pytest.approx(step_hz, abs=5e3)


def test_windows_clear_the_start_and_the_edges():
    t_open = step.T_OPEN + 0.2e-9
    t_off = t_open + step.PUMP_OFF
    ahead, behind = step.windows(t_open, t_off)
    assert ahead[0] >= step.LEAD
    assert ahead[1] == pytest.approx(t_open - step.GUARD)
    assert ahead[1] - ahead[0] == pytest.approx(step.WINDOW)
    assert behind[0] == pytest.approx(t_off + step.SETTLE)
    assert behind[1] < step.STOP


def test_drift_before_shows_a_ramp():
    # 10 kHz/ns across halves 10 ns apart
    t, tank, close, cp_en = opening(0.0, drift_hz_per_s=1e13)
    t_open, t_off = step.opening_edges(t, close, cp_en, 1.2)
    ahead, _ = step.windows(t_open, t_off)
    assert step.drift(t, tank, ahead) == pytest.approx(0.1 * MHZ, rel=0.02)
    t, tank, close, cp_en = opening(0.0)
    assert abs(step.drift(t, tank, ahead)) < 1e3


def test_edges_out_of_order_fail():
    t, tank, close, cp_en = opening(1 * MHZ)
    with pytest.raises(ValueError):
        step.opening_edges(t, cp_en, close, 1.2)
    t, tank, close, cp_en = opening(1 * MHZ, cp_delay=step.T_REF)
    with pytest.raises(ValueError):
        step.opening_edges(t, close, cp_en, 1.2)


def test_step_needs_the_whole_after_window():
    t, tank, close, cp_en = opening(1 * MHZ)
    t_open, t_off = step.opening_edges(t, close, cp_en, 1.2)
    short = t < t_off + step.SETTLE + step.WINDOW / 2
    with pytest.raises(ValueError):
        step.frequency_step(t[short], tank[short], t_open, t_off)


def test_equal_steps_inside_the_windows_only():
    t = np.arange(0, 10e-9, step.STEP)
    step.equal_steps(t, 1e-9, 9e-9)
    t[round(5e-9 / step.STEP)] += 1e-12
    with pytest.raises(ValueError):
        step.equal_steps(t, 1e-9, 9e-9)
    step.equal_steps(t, 6e-9, 9e-9)
    with pytest.raises(ValueError):
        step.equal_steps(t, 9.999e-9, 10.5e-9)


def test_equal_steps_leave_out_the_landing_on_the_stop_time():
    t = np.append(np.arange(0, 10e-9, step.STEP), 9.998e-9)
    step.equal_steps(t, 1e-9, 10e-9)


def test_next_vctrl_along_the_gain_then_by_secant():
    assert step.next_vctrl([(0.55, 5.3e9)]) == pytest.approx(0.55 - 0.1e9 / step.GAIN)
    line = [(0.3, 4.75e9 + 0.3e9), (0.6, 4.75e9 + 0.6e9)]
    assert step.next_vctrl(line) == pytest.approx(0.45)
    with pytest.raises(preset.PresetError):
        step.next_vctrl([(0.5, 5.2e9), (0.6, 5.1e9)])
    with pytest.raises(preset.PresetError):
        step.next_vctrl([(0.5, 5.1e9), (0.5, 5.1e9)])


NETLIST = """\
.subckt inner a b vss
r1 a mid 1k
c1 mid vss 1p
.ends inner
.subckt outer p n vss
xi p q vss inner
l1 q r 1n
r2 r n 1k
.ends outer
v1 top 0 1
x1 top out 0 outer
xm out g 0 0 sg13_lv_nmos w=1u
+ l=0.13u
.control
run
.endc
"""


def test_held_nodes_of_a_flattened_netlist():
    # the source's node and the inductor's second node are left out
    assert step.held_nodes(NETLIST) == ["g", "out", "x1.q", "x1.xi.mid"]


def test_held_nodes_refuse_a_short_instance():
    with pytest.raises(ValueError):
        step.held_nodes(NETLIST.replace("x1 top out 0 outer", "x1 top out outer"))


def tank_state(f=5.2e9, stop=2e-9, dt=1e-12):
    t = np.arange(0, stop + dt / 2, dt)
    w = 2 * np.pi * f * t
    data = {
        "time": t,
        "v(tank_p)": 0.5 + 0.2 * np.sin(w),
        "v(tank_n)": 0.5 - 0.2 * np.sin(w),
        "v(vctrl)": 0.45 + 0.02 * np.cos(2 * w),
        "v(cp_out)": 0.451 + 0.02 * np.cos(2 * w),
        "v(xhold.c1_top)": np.full_like(t, 0.44),
        "v(xcore.gate_p1)": 0.15 + 0.3 * np.sin(w + 1),
    }
    data[f"v({step.COIL})"] = data["v(tank_p)"] - 0.05 * np.cos(w)
    return data


def test_snapshot_at_the_last_zero_of_the_coil_voltage():
    data = tank_state()
    nodes = ["tank_p", "tank_n", "vctrl", "cp_out", "xhold.c1_top", "xcore.gate_p1"]
    values = step.snapshot(data, nodes, 0.47)
    t = data["time"]
    # the coil's voltage, 0.05 cos(w t), last crosses zero at w t = pi / 2 + k pi
    w = 2 * np.pi * 5.2e9
    at = (np.pi / 2 + np.floor((w * t[-1] - np.pi / 2) / np.pi) * np.pi) / w
    assert values["xcore.gate_p1"] == pytest.approx(0.15 + 0.3 * np.sin(w * at + 1), abs=1e-4)
    assert values["tank_p"] - values["tank_n"] == pytest.approx(0.4 * np.sin(w * at), abs=1e-4)
    assert values["xhold.c1_top"] == 0.47
    assert values["vctrl"] == pytest.approx(0.47 + 0.02 * np.cos(2 * w * at), abs=2e-4)
    assert values["cp_out"] - values["vctrl"] == pytest.approx(0.001, abs=1e-6)


def test_snapshot_without_a_move_only_levels_the_filter():
    data = tank_state()
    nodes = ["vctrl", "cp_out", "xhold.c1_top"]
    values = step.snapshot(data, nodes)
    t = data["time"]
    w = 2 * np.pi * 5.2e9
    at = (np.pi / 2 + np.floor((w * t[-1] - np.pi / 2) / np.pi) * np.pi) / w
    assert values["vctrl"] == pytest.approx(0.45 + 0.02 * np.cos(2 * w * at), abs=2e-4)
    assert values["xhold.c1_top"] == pytest.approx(0.45, abs=2e-4)


def test_cubic_follows_a_ripple_between_samples():
    t = np.arange(0, 1e-9, step.STEP)
    ripple = 0.02 * np.cos(2 * np.pi * 10.4e9 * t)
    # half-way between two samples near a peak, where a straight line misses the ripple by
    # 0.38 mV at a 6 ps step and the cubic by 11 uV
    at = 64.5 * step.STEP
    exact = 0.02 * np.cos(2 * np.pi * 10.4e9 * at)
    assert abs(np.interp(at, t, ripple) - exact) > 1e-4
    assert step.cubic(t, ripple, at) == pytest.approx(exact, abs=2e-5)
    assert step.cubic(t, 1 + 2 * t + 3e18 * t**2 - 4e27 * t**3, 0.4e-9) == pytest.approx(
        1 + 0.8e-9 + 3e18 * 0.16e-18 - 4e27 * 0.064e-27)


def test_mean_over_an_exact_span():
    t = np.arange(0, 2e-9, step.STEP)
    ripple = 0.45 + 0.02 * np.cos(2 * np.pi * 10.4e9 * t + 0.3)
    period = 1 / 10.4e9
    start = 0.2123e-9
    assert step.mean_over(t, ripple, start, start + 4 * period) == pytest.approx(0.45, abs=1e-5)
    with pytest.raises(ValueError):
        step.mean_over(t, ripple, 1.9e-9, 2.5e-9)


def test_initial_conditions_hold_every_node():
    lines = step.initial_conditions({f"n{k}": k / 10 for k in range(14)})
    assert lines[0].startswith(".ic ") and all(line.startswith("+ ") for line in lines[1:])
    assert " ".join(lines).count("v(n") == 14
    assert "v(n13)=1.3" in lines[-1]


class FakeCorner:
    """Runs the step deck's search on a tuning curve in place of ngspice."""

    vdd = 1.2

    def __init__(self, folder):
        self.folder = folder
        self.runs = []

    def run(self, deck, name, params, extra=()):
        text = " ".join(extra)
        held = [float(word.split("=")[1]) for word in text.split() if word.startswith("v(xhold.c1_top)=")]
        vctrl = held[0] if held else float(params["vctrl_preset"])
        self.runs.append((name, vctrl, "ikick" in params))
        stop = float(params["tstop"].rstrip("n")) * 1e-9
        data = tank_state(f=tuning(vctrl), stop=stop, dt=step.STEP)
        data["v(vctrl)"] += vctrl - 0.45
        names = list(data)
        folder = self.folder / name
        folder.mkdir()
        np.savetxt(folder / "state.dat", np.column_stack([data[n] for n in names]),
                   header=" ".join(names), comments="")
        return "", folder


def test_search_starts_from_rest_once_and_lands_within_tolerance(tmp_path):
    corner = FakeCorner(tmp_path)
    nodes = ["tank_p", "tank_n", "vctrl", "cp_out", "xhold.c1_top", "xcore.gate_p1"]
    data = step.search(corner, 1, nodes)
    vctrl = corner.runs[-1][1]
    assert abs(tuning(vctrl) - 5.2e9) <= step.TOLERANCE
    assert [kick for _, _, kick in corner.runs] == [True] + [False] * (len(corner.runs) - 1)
    assert 2 <= len(corner.runs) <= step.SEARCH_COUNT
    assert step.snapshot(data, nodes)[step.FILTER] == pytest.approx(vctrl, abs=1e-4)


def test_search_fails_for_a_target_out_of_reach(tmp_path, monkeypatch):
    monkeypatch.setattr(step, "F_TARGET", 5.6e9)
    with pytest.raises(preset.PresetError):
        step.search(FakeCorner(tmp_path), 1, ["tank_p", "tank_n", "vctrl", "cp_out", "xhold.c1_top"])
