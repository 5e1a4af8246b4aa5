import math

import numpy as np
import pytest

from hallock.post import startup

STEP = 2e-12
COMMON = 0.6
VDD = 1.2
TANK = ("time", "v(tank_p)", "v(tank_n)")


def write(path, names, columns):
    np.savetxt(path, np.column_stack(columns), fmt="% .10e", header=" ".join(names), comments="")


def sine(path, f, amplitude, start, stop):
    t = np.linspace(start, stop, round((stop - start) / STEP) + 1)
    half = amplitude / 2 * np.sin(2 * np.pi * f * t + 0.4)
    write(path, TANK, [t, COMMON + half, COMMON - half])


# start-up: loop gain

C_TANK = 470e-15
G_LOAD = 2e-3
C_CORE = 150e-15
SWEEP = np.linspace(4.6e9, 5.8e9, 61)


def ac_file(path, f0, loop, g_load=G_LOAD, f=SWEEP):
    # parallel tank resonating at f0; the load rises with frequency, the core is a flat -loop g_load
    w = 2 * np.pi * f
    inductance = 1 / ((2 * np.pi * f0) ** 2 * C_TANK)
    g_core = np.full_like(f, -loop * g_load)
    g_total = g_load * f / f0 + g_core
    write(path, ("frequency", "g_total", "b_total", "g_core", "b_core"),
          [f, g_total, w * C_TANK - 1 / (w * inductance), g_core, w * C_CORE])


def test_resonance_known_tank(tmp_path):
    ac_file(tmp_path / "ac.dat", 5.213e9, 3.0)
    f0, loop, g_core, g_load, c_core = startup.resonance(tmp_path / "ac.dat")
    assert f0 == pytest.approx(5.213e9, rel=1e-4)
    assert loop == pytest.approx(3.0, rel=1e-3)
    assert g_core == pytest.approx(-6e-3, rel=1e-3)
    assert g_load == pytest.approx(2e-3, rel=1e-3)
    assert c_core == pytest.approx(C_CORE, rel=1e-6)


def test_resonance_outside_sweep_is_none(tmp_path):
    ac_file(tmp_path / "ac.dat", 6.5e9, 3.0)
    assert startup.resonance(tmp_path / "ac.dat") is None


def test_two_resonances_fail(tmp_path):
    f = SWEEP
    write(tmp_path / "ac.dat", ("frequency", "g_total", "b_total", "g_core", "b_core"),
          [f, np.full_like(f, -2e-3), 1e-3 * np.sin(2 * np.pi * (f - 4.9e9) / 0.8e9),
           np.full_like(f, -4e-3), 2 * np.pi * f * C_CORE])
    with pytest.raises(ValueError, match="resonances"):
        startup.resonance(tmp_path / "ac.dat")


def test_resonance_on_a_sweep_point(tmp_path):
    f = SWEEP
    b_total = 2e-12 * (f - 5.1e9)
    b_total[25] = 0.0
    write(tmp_path / "ac.dat", ("frequency", "g_total", "b_total", "g_core", "b_core"),
          [f, np.full_like(f, -4e-3), b_total, np.full_like(f, -6e-3), 2 * np.pi * f * C_CORE])
    f0, loop = startup.resonance(tmp_path / "ac.dat")[:2]
    assert f0 == pytest.approx(5.1e9, rel=1e-6)
    assert loop == pytest.approx(3.0, rel=1e-6)


def test_lossless_load_fails(tmp_path):
    # a core that reads as all of the node's conductance leaves no loss to divide by
    ac_file(tmp_path / "ac.dat", 5.2e9, 3.0, g_load=0.0)
    with pytest.raises(ValueError, match="not a loss"):
        startup.resonance(tmp_path / "ac.dat")


def grid(folder, special):
    """Every point at loop gain 6 and 5.207 GHz except those in special, {(code, control): (f0, loop)}."""
    for code in startup.CODES:
        for control in startup.CONTROLS:
            f0, loop = special.get((code, control), (5.207e9, 6.0))
            ac_file(folder / f"ac{code}_{control}.dat", f0, loop)


@pytest.mark.parametrize("worst, other", [((0, "0.35"), (3, "0.75")), ((3, "0.75"), (0, "0.35"))])
def test_loop_gain_takes_the_worst_point_in_range(tmp_path, worst, other):
    # weaker points at 5.03 and 5.37 GHz lie outside the range and one grid point does not resonate
    grid(tmp_path, {worst: (5.25e9, 3.5), other: (5.15e9, 4.5), (1, "0.25"): (5.03e9, 2.0),
                    (2, "0.85"): (5.37e9, 1.5), (2, "0.55"): (6.5e9, 1.0)})
    loop, code, control, f0 = startup.loop_gain(tmp_path)[:4]
    assert loop == pytest.approx(3.5, rel=1e-3)
    assert (code, control) == worst
    assert f0 == pytest.approx(5.25e9, rel=1e-4)


def test_loop_gain_with_nothing_in_range_fails(tmp_path):
    grid(tmp_path, {(code, control): (5.45e9, 6.0)
                    for code in startup.CODES for control in startup.CONTROLS})
    with pytest.raises(ValueError, match="no grid point"):
        startup.loop_gain(tmp_path)


def test_loop_gain_missing_point_fails(tmp_path):
    grid(tmp_path, {})
    (tmp_path / "ac2_0.65.dat").unlink()
    with pytest.raises(ValueError, match="no such file"):
        startup.loop_gain(tmp_path)


# start-up: enable

EN_RISE = (2e-9, 3e-9)
RAMP = (4e-9, 14e-9)
SETTLED = 0.8
FLOOR = 1e-3


def enable_file(path, en_rise=EN_RISE, ramp=RAMP, settled=SETTLED, stop=40e-9, step=1e-12):
    # en rises linearly over en_rise; the amplitude rises linearly from FLOOR over ramp
    t = np.linspace(0, stop, round(stop / step) + 1)
    en = VDD * np.clip((t - en_rise[0]) / (en_rise[1] - en_rise[0]), 0, 1)
    rise = np.clip((t - ramp[0]) / (ramp[1] - ramp[0]), 0, 1)
    amplitude = FLOOR + (settled - FLOOR) * rise
    half = amplitude / 2 * np.sin(2 * np.pi * 5.2e9 * t + 0.4)
    write(path, TANK + ("v(en_pin)",), [t, COMMON + half, COMMON - half, en])


def expected_t90(en_rise=EN_RISE, ramp=RAMP, settled=SETTLED):
    reached = ramp[0] + (ramp[1] - ramp[0]) * (0.9 * settled - FLOOR) / (settled - FLOOR)
    return reached - (en_rise[0] + en_rise[1]) / 2


def test_envelope_of_a_known_sine():
    t = np.linspace(0, 4e-9, 4001)
    times, peaks = startup.envelope(t, 0.3 * np.sin(2 * np.pi * 1e9 * t + 0.4))
    assert len(peaks) == 7
    assert np.allclose(peaks, 0.3, rtol=1e-4)
    assert np.allclose(np.diff(times), 0.5e-9, atol=2e-12)


@pytest.mark.parametrize("en_rise, ramp", [(EN_RISE, RAMP), ((5e-9, 5.2e-9), (6e-9, 26e-9))])
def test_enable_time_known_ramp(tmp_path, en_rise, ramp):
    enable_file(tmp_path / "enable.dat", en_rise=en_rise, ramp=ramp)
    t90, settled = startup.enable_time(tmp_path, VDD)
    assert t90 == pytest.approx(expected_t90(en_rise, ramp), abs=0.1e-9)
    assert settled == pytest.approx(SETTLED, rel=1e-3)


@pytest.mark.parametrize("scale", [0.5, 2])
def test_enable_time_from_half_supply(tmp_path, scale):
    # a supply read as half or twice its value moves the threshold on the en ramp
    enable_file(tmp_path / "enable.dat")
    t90, _ = startup.enable_time(tmp_path, scale * VDD)
    assert abs(t90 - expected_t90()) > 0.2e-9


def test_falling_en_fails(tmp_path):
    enable_file(tmp_path / "enable.dat")
    data = np.loadtxt(tmp_path / "enable.dat", skiprows=1)
    data[:, 3] = VDD - data[:, 3]
    write(tmp_path / "enable.dat", TANK + ("v(en_pin)",), data.T)
    with pytest.raises(ValueError, match="0 times"):
        startup.enable_time(tmp_path, VDD)


def test_dead_oscillator_fails(tmp_path):
    enable_file(tmp_path / "enable.dat", settled=0.02)
    with pytest.raises(ValueError, match="did not start"):
        startup.enable_time(tmp_path, VDD)


def test_flat_tank_fails(tmp_path):
    enable_file(tmp_path / "enable.dat")
    data = np.loadtxt(tmp_path / "enable.dat", skiprows=1)
    data[:, 1:3] = COMMON
    write(tmp_path / "enable.dat", TANK + ("v(en_pin)",), data.T)
    with pytest.raises(ValueError, match="too few cycles"):
        startup.enable_time(tmp_path, VDD)


def test_enable_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        startup.enable_time(tmp_path, VDD)


def test_oscillation_before_enable_fails(tmp_path):
    enable_file(tmp_path / "enable.dat", en_rise=(10e-9, 11e-9), ramp=(0.5e-9, 1.5e-9))
    with pytest.raises(ValueError):
        startup.enable_time(tmp_path, VDD)


def test_enable_after_the_record_settles_fails(tmp_path):
    enable_file(tmp_path / "enable.dat", en_rise=(39.96e-9, 39.98e-9), ramp=(0.5e-9, 1.5e-9))
    with pytest.raises(ValueError):
        startup.enable_time(tmp_path, VDD)


def test_startup_figures(tmp_path):
    grid(tmp_path, {(2, "0.45"): (5.185e9, 3.5), (1, "0.25"): (5.03e9, 2.0)})
    enable_file(tmp_path / "enable.dat")
    figures = startup.figures(tmp_path, VDD)
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(3.5), abs=0.01)
    assert figures["loop_band"] == 2
    assert figures["loop_vctrl_v"] == 0.45
    assert figures["loop_f0_ghz"] == pytest.approx(5.185, abs=2e-4)
    assert figures["g_core_ms"] == pytest.approx(-7.0, abs=0.01)
    assert figures["g_load_ms"] == pytest.approx(2.0, abs=0.001)
    assert figures["c_core_ff"] == pytest.approx(150, abs=0.1)
    assert figures["t90_ns"] == pytest.approx(expected_t90() * 1e9, abs=0.1)
    assert figures["amp_settled_v"] == pytest.approx(SETTLED, rel=1e-3)
    assert figures["f_settled_ghz"] == pytest.approx(5.2, abs=1e-4)


def test_settled_frequency_of_a_known_sine(tmp_path):
    sine(tmp_path / "enable.dat", 5.137e9, 0.6, 0, 20e-9)
    assert startup.settled_frequency(tmp_path) == pytest.approx(5.137e9, rel=1e-5)


@pytest.mark.parametrize("name", ["garbled", "missing"])
def test_startup_figures_without_a_good_enable_run_fail(tmp_path, name):
    grid(tmp_path, {})
    if name == "garbled":
        (tmp_path / "enable.dat").write_text("time v(tank_p) v(tank_n) v(en_pin)\n0 0.6 0.6 x\n")
    with pytest.raises(ValueError):
        startup.figures(tmp_path, VDD)
