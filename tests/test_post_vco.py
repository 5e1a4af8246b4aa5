import math

import numpy as np
import pytest

from hallock import band
from hallock.post import pushing, startup, tuning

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


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# tuning

def tuning_run(folder, ends, chosen, fine=(5.05e9, 5.36e9), amplitudes=(0.5, 0.5)):
    for code, pair in ends.items():
        for end, f in zip(tuning.ENDS, pair):
            sine(folder / f"coarse{code}_{end}.dat", f, 0.5, 13.5e-9, 18.5e-9)
    for end, f, amplitude in zip(tuning.ENDS, fine, amplitudes):
        sine(folder / f"fine_{end}.dat", f, amplitude, 23.5e-9, 30.5e-9)
    (folder / "choice.txt").write_text(f"chosen {chosen}\n")


# band 2 leaves 60 MHz, band 1 59 MHz, band 3 40 MHz, band 0 misses
TUNING_ENDS = {0: (5.25e9, 5.60e9), 1: (4.90e9, 5.359e9), 2: (5.04e9, 5.38e9), 3: (4.95e9, 5.34e9)}


def test_tuning_figures(tmp_path, monkeypatch, capsys):
    tuning_run(tmp_path, TUNING_ENDS, 2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tuning.main()
    figures = printed(capsys)
    assert figures["band"] == 2
    assert figures["f_low_ghz"] == pytest.approx(5.05, abs=2e-5)
    assert figures["f_high_ghz"] == pytest.approx(5.36, abs=2e-5)
    assert figures["margin_mhz"] == pytest.approx(50, abs=0.05)
    assert figures["amp_min_v"] == pytest.approx(0.5, rel=1e-3)
    for code, (f_low, f_high) in TUNING_ENDS.items():
        assert figures[f"f_band{code}_0v25_ghz"] == pytest.approx(f_low / 1e9, abs=2e-5)
        assert figures[f"f_band{code}_0v85_ghz"] == pytest.approx(f_high / 1e9, abs=2e-5)


@pytest.mark.parametrize("amplitudes", [(0.42, 0.61), (0.61, 0.42)])
def test_tuning_amplitude_is_the_smaller_end(tmp_path, monkeypatch, capsys, amplitudes):
    tuning_run(tmp_path, TUNING_ENDS, 2, amplitudes=amplitudes)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tuning.main()
    assert printed(capsys)["amp_min_v"] == pytest.approx(0.42, rel=1e-3)


@pytest.mark.parametrize("fine, expected", [((5.07e9, 5.40e9), 30), ((5.02e9, 5.32e9), 20)])
def test_tuning_margin_takes_the_nearer_end(tmp_path, monkeypatch, capsys, fine, expected):
    tuning_run(tmp_path, TUNING_ENDS, 2, fine=fine)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tuning.main()
    assert printed(capsys)["margin_mhz"] == pytest.approx(expected, abs=0.05)


def test_tuning_swapped_ends_miss(tmp_path, monkeypatch, capsys):
    # a band tuned the wrong way round leaves no margin at all
    tuning_run(tmp_path, TUNING_ENDS, 2, fine=(5.36e9, 5.05e9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tuning.main()
    assert printed(capsys)["margin_mhz"] == pytest.approx(-260, abs=0.05)


def test_tuning_choice_within_tie_stands(tmp_path, monkeypatch, capsys):
    tuning_run(tmp_path, TUNING_ENDS, 1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tuning.main()
    assert printed(capsys)["band"] == 1


@pytest.mark.parametrize("ends, chosen", [(TUNING_ENDS, 3),
                                           ({code: TUNING_ENDS[3 - code] for code in range(4)}, 0)])
def test_tuning_worse_choice_fails(tmp_path, monkeypatch, ends, chosen):
    # the deck's band leaves 40 MHz against 60 MHz, with the best band 2 in one order and 1 in the other
    assert band.choose(ends) in (1, 2)
    tuning_run(tmp_path, ends, chosen)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="coarse waveforms band"):
        tuning.main()


@pytest.mark.parametrize("text", ["chosen 7\n", "chosen\n", "picked 2\n", "chosen 2 3\n", ""])
def test_tuning_bad_choice_fails(tmp_path, monkeypatch, text):
    tuning_run(tmp_path, TUNING_ENDS, 2)
    (tmp_path / "choice.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        tuning.main()


@pytest.mark.parametrize("name", ["choice.txt", "coarse3_0.85.dat", "fine_0.25.dat"])
def test_tuning_missing_file_fails(tmp_path, monkeypatch, name):
    tuning_run(tmp_path, TUNING_ENDS, 2)
    (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        tuning.main()


def test_tuning_short_fine_run_fails(tmp_path, monkeypatch):
    tuning_run(tmp_path, TUNING_ENDS, 2)
    sine(tmp_path / "fine_0.85.dat", 5.36e9, 0.5, 23.5e-9, 28e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="covers"):
        tuning.main()


def test_tuning_garbled_waveform_fails(tmp_path, monkeypatch):
    tuning_run(tmp_path, TUNING_ENDS, 2)
    path = tmp_path / "coarse1_0.25.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="not a number"):
        tuning.main()


# pushing

def pushing_run(folder, f_minus, f_plus, amplitudes=(0.5, 0.5), chosen=2, vctrl="vctrl 5.3e-01"):
    for code, pair in TUNING_ENDS.items():
        for end, f in zip(pushing.ENDS, pair):
            sine(folder / f"coarse{code}_{end}.dat", f, 0.5, 5.5e-9, 10e-9)
    sine(folder / "minus.dat", f_minus, amplitudes[0], 23.5e-9, 30e-9)
    sine(folder / "plus.dat", f_plus, amplitudes[1], 23.5e-9, 30e-9)
    (folder / "choice.txt").write_text(f"chosen {chosen}\n")
    (folder / "vctrl.txt").write_text(vctrl + "\n")


@pytest.mark.parametrize("f_minus, f_plus, signed", [(5.199e9, 5.2015e9, 50), (5.2015e9, 5.199e9, -50)])
def test_pushing_sign_and_size(tmp_path, monkeypatch, capsys, f_minus, f_plus, signed):
    # 2.5 MHz across 50 mV
    pushing_run(tmp_path, f_minus, f_plus)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    pushing.main()
    figures = printed(capsys)
    assert figures["push_signed_mhz_per_v"] == pytest.approx(signed, abs=0.05)
    assert figures["push_mhz_per_v"] == pytest.approx(50, abs=0.05)
    assert figures["f_free_ghz"] == pytest.approx(5.20025, abs=2e-5)
    assert figures["band"] == 2
    assert figures["vctrl_v"] == pytest.approx(0.53)


@pytest.mark.parametrize("amplitudes", [(0.4, 0.6), (0.6, 0.4)])
def test_pushing_amplitude_is_the_mean(tmp_path, monkeypatch, capsys, amplitudes):
    pushing_run(tmp_path, 5.2e9, 5.2e9, amplitudes=amplitudes)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    pushing.main()
    figures = printed(capsys)
    assert figures["amp_v"] == pytest.approx(0.5, rel=1e-3)
    assert figures["push_mhz_per_v"] == pytest.approx(0, abs=0.05)


def test_pushing_worse_choice_fails(tmp_path, monkeypatch):
    pushing_run(tmp_path, 5.2e9, 5.2e9, chosen=3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="coarse waveforms band"):
        pushing.main()


@pytest.mark.parametrize("name, text", [("vctrl.txt", "vctrl\n"), ("vctrl.txt", "chosen 0.53\n"),
                                        ("vctrl.txt", "vctrl 0.5x\n"), ("choice.txt", "chosen 9\n"),
                                        ("choice.txt", "vctrl 2\n")])
def test_pushing_bad_text_fails(tmp_path, monkeypatch, name, text):
    pushing_run(tmp_path, 5.2e9, 5.2e9)
    (tmp_path / name).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        pushing.main()


@pytest.mark.parametrize("name", ["vctrl.txt", "choice.txt", "minus.dat", "plus.dat", "coarse0_0.25.dat"])
def test_pushing_missing_file_fails(tmp_path, monkeypatch, name):
    pushing_run(tmp_path, 5.2e9, 5.2e9)
    (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        pushing.main()


def test_pushing_stopped_oscillator_fails(tmp_path, monkeypatch):
    pushing_run(tmp_path, 5.2e9, 5.2e9)
    t = np.linspace(23.5e-9, 30e-9, 3251)
    write(tmp_path / "plus.dat", TANK, [t, np.full_like(t, COMMON), np.full_like(t, COMMON)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="crossings"):
        pushing.main()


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

PD_FALL = (2e-9, 3e-9)
RAMP = (4e-9, 14e-9)
SETTLED = 0.8
FLOOR = 1e-3


def enable_file(path, pd_fall=PD_FALL, ramp=RAMP, settled=SETTLED, stop=40e-9, step=1e-12):
    # pd falls linearly over pd_fall; the amplitude rises linearly from FLOOR over ramp
    t = np.linspace(0, stop, round(stop / step) + 1)
    pd = VDD * np.clip((pd_fall[1] - t) / (pd_fall[1] - pd_fall[0]), 0, 1)
    rise = np.clip((t - ramp[0]) / (ramp[1] - ramp[0]), 0, 1)
    amplitude = FLOOR + (settled - FLOOR) * rise
    half = amplitude / 2 * np.sin(2 * np.pi * 5.2e9 * t + 0.4)
    write(path, TANK + ("v(pd)",), [t, COMMON + half, COMMON - half, pd])


def expected_t90(pd_fall=PD_FALL, ramp=RAMP, settled=SETTLED):
    reached = ramp[0] + (ramp[1] - ramp[0]) * (0.9 * settled - FLOOR) / (settled - FLOOR)
    return reached - (pd_fall[0] + pd_fall[1]) / 2


def test_envelope_of_a_known_sine():
    t = np.linspace(0, 4e-9, 4001)
    times, peaks = startup.envelope(t, 0.3 * np.sin(2 * np.pi * 1e9 * t + 0.4))
    assert len(peaks) == 7
    assert np.allclose(peaks, 0.3, rtol=1e-4)
    assert np.allclose(np.diff(times), 0.5e-9, atol=2e-12)


@pytest.mark.parametrize("pd_fall, ramp", [(PD_FALL, RAMP), ((5e-9, 5.2e-9), (6e-9, 26e-9))])
def test_enable_time_known_ramp(tmp_path, pd_fall, ramp):
    enable_file(tmp_path / "enable.dat", pd_fall=pd_fall, ramp=ramp)
    t90, settled = startup.enable_time(tmp_path, VDD)
    assert t90 == pytest.approx(expected_t90(pd_fall, ramp), abs=0.1e-9)
    assert settled == pytest.approx(SETTLED, rel=1e-3)


def test_enable_time_from_half_supply(tmp_path):
    # a supply read as twice its value puts the threshold above pd and no edge is found
    enable_file(tmp_path / "enable.dat")
    with pytest.raises(ValueError, match="0 times"):
        startup.enable_time(tmp_path, 2 * VDD)


def test_rising_pd_fails(tmp_path):
    enable_file(tmp_path / "enable.dat")
    data = np.loadtxt(tmp_path / "enable.dat", skiprows=1)
    data[:, 3] = VDD - data[:, 3]
    write(tmp_path / "enable.dat", TANK + ("v(pd)",), data.T)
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
    write(tmp_path / "enable.dat", TANK + ("v(pd)",), data.T)
    with pytest.raises(ValueError, match="too few cycles"):
        startup.enable_time(tmp_path, VDD)


def test_enable_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        startup.enable_time(tmp_path, VDD)


def test_oscillation_before_enable_fails(tmp_path):
    enable_file(tmp_path / "enable.dat", pd_fall=(10e-9, 11e-9), ramp=(0.5e-9, 1.5e-9))
    with pytest.raises(ValueError):
        startup.enable_time(tmp_path, VDD)


def test_enable_after_the_record_settles_fails(tmp_path):
    enable_file(tmp_path / "enable.dat", pd_fall=(39.96e-9, 39.98e-9), ramp=(0.5e-9, 1.5e-9))
    with pytest.raises(ValueError):
        startup.enable_time(tmp_path, VDD)


def test_startup_figures(tmp_path, monkeypatch, capsys):
    grid(tmp_path, {(2, "0.45"): (5.185e9, 3.5), (1, "0.25"): (5.03e9, 2.0)})
    enable_file(tmp_path / "enable.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    startup.main()
    figures = printed(capsys)
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(3.5), abs=0.01)
    assert figures["loop_band"] == 2
    assert figures["loop_vctrl_v"] == 0.45
    assert figures["loop_f0_ghz"] == pytest.approx(5.185, abs=2e-4)
    assert figures["g_core_ms"] == pytest.approx(-7.0, abs=0.01)
    assert figures["g_load_ms"] == pytest.approx(2.0, abs=0.001)
    assert figures["c_core_ff"] == pytest.approx(150, abs=0.1)
    assert figures["t90_ns"] == pytest.approx(expected_t90() * 1e9, abs=0.1)
    assert figures["amp_settled_v"] == pytest.approx(SETTLED, rel=1e-3)


def test_startup_without_supply_fails(tmp_path, monkeypatch):
    grid(tmp_path, {})
    enable_file(tmp_path / "enable.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(KeyError):
        startup.main()
