import numpy as np
import pytest

from hallock import bench
from hallock.command import pushing, tuning

ENDS = {0: (5.00e9, 5.42e9), 1: (4.93e9, 5.35e9), 2: (4.82e9, 5.24e9), 3: (4.70e9, 5.12e9)}


def write_tank(folder, amplitude, start=0.0, stop=10e-9, f=5.2e9):
    folder.mkdir(parents=True, exist_ok=True)
    t = np.linspace(start, stop, 5001)
    half = amplitude / 2 * np.sin(2 * np.pi * f * t)
    rows = np.column_stack([t, 0.6 + half, 0.6 - half])
    np.savetxt(folder / "tank.dat", rows, fmt="% .10e", header="time v(tank_p) v(tank_n)", comments="")


# tuning

def test_tuning_figures_from_the_fine_runs():
    figures = tuning.figures(1, ENDS, (4.95e9, 5.36e9), (0.8, 0.9))
    assert figures["f_low_ghz"] == pytest.approx(4.95)
    assert figures["f_high_ghz"] == pytest.approx(5.36)
    assert figures["margin_mhz"] == pytest.approx(60)
    assert figures["band"] == 1
    assert figures["amp_min_v"] == pytest.approx(0.8)


def test_tuning_margins_of_every_band_and_the_best():
    figures = tuning.figures(1, ENDS, (4.95e9, 5.36e9), (0.8, 0.8))
    assert figures["best_band"] == 0
    assert figures["margin_band0_mhz"] == pytest.approx(100)
    assert figures["margin_band2_mhz"] == pytest.approx(-60)


@pytest.mark.parametrize("fine, margin", [((5.05e9, 5.45e9), 50), ((4.90e9, 5.32e9), 20)])
def test_tuning_margin_takes_the_nearer_end(fine, margin):
    assert tuning.figures(0, ENDS, fine, (0.8, 0.8))["margin_mhz"] == pytest.approx(margin)


def test_tuning_swapped_fine_ends_miss():
    assert tuning.figures(0, ENDS, (5.36e9, 4.95e9), (0.8, 0.8))["margin_mhz"] < 0


def test_tuning_band_not_run_fails():
    with pytest.raises(ValueError):
        tuning.figures(1, {0: ENDS[0]}, (4.95e9, 5.36e9), (0.8, 0.8))


# pushing

@pytest.mark.parametrize("f_minus, f_plus, signed", [(5.199e9, 5.2015e9, 50e6), (5.2015e9, 5.199e9, -50e6)])
def test_pushing_sign_and_size(f_minus, f_plus, signed):
    # 2.5 MHz across 50 mV
    assert pushing.pushing(f_minus, f_plus) == pytest.approx(signed, rel=1e-9)


def test_pushing_needs_a_supply_step():
    with pytest.raises(ValueError):
        pushing.pushing(5.2e9, 5.2e9, supply_step=0)


# tank amplitude

@pytest.mark.parametrize("amplitude", [0.3, 0.9])
def test_tank_amplitude_of_a_known_sine(tmp_path, amplitude):
    write_tank(tmp_path, amplitude)
    assert bench.tank_amplitude(tmp_path, 2e-9, 8e-9) == pytest.approx(amplitude, rel=1e-3)


def test_tank_amplitude_outside_the_record_fails(tmp_path):
    write_tank(tmp_path, 0.5)
    with pytest.raises(ValueError):
        bench.tank_amplitude(tmp_path, 20e-9, 30e-9)


def test_tank_amplitude_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        bench.tank_amplitude(tmp_path, 0, 1e-9)
