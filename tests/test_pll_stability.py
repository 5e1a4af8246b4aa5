import math
import pathlib

import numpy as np
import pytest

from hallock.post import pll_stability as pll

CASES = pathlib.Path(__file__).parent / "cases"
C_VCTRL = 1.0e-12
R_FILTER = 25e3
C1 = 12e-12
T_REF = 1 / 81.25e6


def ideal_margin(crossover):
    # type-2 loop with one extra pole and half a reference period of delay
    omega = 2 * math.pi * crossover
    series = C1 * C_VCTRL / (C1 + C_VCTRL)
    return math.degrees(math.atan(omega * R_FILTER * C1) - math.atan(omega * R_FILTER * series)
                        - omega * T_REF / 2)


def ideal_impedance(f):
    return 1 / pll.filter_admittance(f, C_VCTRL, R_FILTER, C1)


def test_margin_matches_closed_form():
    f = np.logspace(4, 8, 81)
    margin, crossover = pll.margin(f, ideal_impedance(f), 50e-6, 0.6e9)
    assert margin == pytest.approx(ideal_margin(crossover), abs=0.05)
    gain = pll.open_loop(crossover, ideal_impedance(np.array([crossover])), 50e-6, 0.6e9)
    assert abs(gain[0]) == pytest.approx(1, rel=1e-3)
    assert 1.0e6 < crossover < 3.0e6


def test_crossover_solves_unity_gain():
    # |G| = Icp |Z| Kvco / (64 * 2 pi f), solved here by bisection on the filter's own formula
    def excess(f):
        return 50e-6 * abs(ideal_impedance(np.array([f]))[0]) * 0.6e9 / (64 * 2 * math.pi * f) - 1

    low, high = 1e5, 1e7
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    f = np.logspace(4, 8, 81)
    _, crossover = pll.margin(f, ideal_impedance(f), 50e-6, 0.6e9)
    assert crossover == pytest.approx(low, rel=2e-3)


def test_crossover_follows_loop_gain():
    # between the zero and the pole |G| falls as 1/f, so twice the current nearly doubles it
    f = np.logspace(4, 8, 81)
    _, single = pll.margin(f, ideal_impedance(f), 25e-6, 0.6e9)
    _, double = pll.margin(f, ideal_impedance(f), 50e-6, 0.6e9)
    assert double / single == pytest.approx(2, rel=0.15)


def test_delay_costs_margin():
    f = np.logspace(4, 8, 81)
    with_lag, crossover = pll.margin(f, ideal_impedance(f), 50e-6, 0.6e9)
    without, _ = pll.margin(f, ideal_impedance(f), 50e-6, 0.6e9, f_ref=1e15)
    assert without - with_lag == pytest.approx(math.degrees(math.pi * crossover * T_REF), abs=0.05)


def test_no_crossing_fails():
    f = np.logspace(4, 8, 81)
    with pytest.raises(ValueError):
        pll.margin(f, ideal_impedance(f), 1e-12, 0.6e9)


def test_negative_gain_fails():
    f = np.logspace(4, 8, 81)
    with pytest.raises(ValueError):
        pll.margin(f, ideal_impedance(f), -50e-6, 0.6e9)


def test_filter_fit_recovers_parts():
    f, y = pll.load_admittance(CASES / "pll_vctrl_ac.data")
    c_vctrl, r, c1 = pll.fit_filter(f, y)
    assert c_vctrl == pytest.approx(C_VCTRL, rel=1e-3)
    assert r == pytest.approx(R_FILTER, rel=1e-3)
    assert c1 == pytest.approx(C1, rel=1e-3)


def test_filter_fit_rejects_a_plain_capacitor():
    f = np.logspace(4, 8, 81)
    with pytest.raises(ValueError):
        pll.fit_filter(f, 2j * np.pi * f * 1e-12)


def test_filter_fit_stops_below_the_varactor_channel_loss():
    # varactors of 0.6 pF behind a 500 ohm channel beside c2 of 0.6 pF
    f = np.logspace(4, 8, 81)
    s = 2j * np.pi * f
    y = s * 0.6e-12 + s * 0.6e-12 / (1 + s * 500 * 0.6e-12) + pll.filter_admittance(f, 0, R_FILTER, C1)
    c_vctrl, r, c1 = pll.fit_filter(f, y)
    assert c_vctrl == pytest.approx(1.2e-12, rel=0.01)
    assert r == pytest.approx(R_FILTER, rel=0.01)
    assert c1 == pytest.approx(C1, rel=1e-3)
    with pytest.raises(ValueError):
        pll.fit_filter(f, y, f_max=30e6)


@pytest.mark.parametrize("name", ["garbled.data", "empty.data", "no_such_file.data"])
def test_bad_admittance_file_fails(name):
    with pytest.raises(ValueError):
        pll.load_admittance(CASES / name)


def test_pump_currents():
    i_up, i_dn, vctrl = pll.pump_currents(CASES / "pll_pump.data")
    assert i_up == pytest.approx(48e-6, rel=1e-3)
    assert i_dn == pytest.approx(52e-6, rel=1e-3)
    assert 0.4 < vctrl < 0.7


@pytest.mark.parametrize("name", ["pll_pump_swapped.data", "pll_pump_short.data",
                                  "garbled.data", "no_such_file.data"])
def test_bad_pump_file_fails(name):
    with pytest.raises(ValueError):
        pll.pump_currents(CASES / name)


@pytest.mark.parametrize("currents", [(40e-6, 60e-6), (60e-6, 40e-6)])
def test_worst_margin_in_either_order(currents):
    f = np.logspace(4, 8, 81)
    z = ideal_impedance(f)
    margin, crossover, icp = pll.worst_margin(f, z, currents, 0.8e9)
    each = [pll.margin(f, z, current, 0.8e9)[0] for current in currents]
    assert margin == pytest.approx(min(each))
    assert icp == currents[int(np.argmin(each))]


@pytest.mark.parametrize("levels, frequencies", [((0.475, 0.525), (5.1825e9, 5.2175e9)),
                                                 ((0.525, 0.475), (5.2175e9, 5.1825e9))])
def test_vco_gain_in_either_order(levels, frequencies):
    assert pll.vco_gain(levels, frequencies) == pytest.approx(0.7e9, rel=1e-9)


@pytest.mark.parametrize("levels, frequencies", [((0.5, 0.5), (5.19e9, 5.21e9)),
                                                 ((0.475, 0.525), (5.21e9, 5.19e9)),
                                                 ((0.475, 0.525), (5.2e9, 5.2e9)),
                                                 ((0.475, math.nan), (5.19e9, 5.21e9)),
                                                 ((0.475, 0.525), (5.19e9, math.inf))])
def test_vco_gain_without_a_rising_slope_fails(levels, frequencies):
    with pytest.raises(ValueError):
        pll.vco_gain(levels, frequencies)


def loop_folder(folder, pump="pll_pump.data", admittance="pll_vctrl_ac.data"):
    for case, name in ((pump, "pump.dat"), (admittance, "vctrl_ac.dat")):
        if case is not None:
            (folder / name).write_text((CASES / case).read_text())
    return folder


def test_loop_figures_from_known_runs(tmp_path):
    figures = pll.loop_figures(loop_folder(tmp_path), 0.6e9)
    f = np.logspace(4, 8, 81)
    # the larger down current gives the smaller margin here
    up, _ = pll.margin(f, ideal_impedance(f), 48e-6, 0.6e9)
    down, crossover = pll.margin(f, ideal_impedance(f), 52e-6, 0.6e9)
    assert down < up
    assert figures["phase_margin_deg"] == pytest.approx(down, abs=0.05)
    assert figures["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=2e-3)
    assert figures["icp_ua"] == pytest.approx(52, rel=1e-3)
    assert figures["icp_up_ua"] == pytest.approx(48, rel=1e-3)
    assert figures["icp_dn_ua"] == pytest.approx(52, rel=1e-3)
    assert figures["c_vctrl_pf"] == pytest.approx(1.0, rel=1e-3)
    assert figures["r_filter_kohm"] == pytest.approx(25, rel=1e-3)
    assert figures["c1_pf"] == pytest.approx(12, rel=1e-3)


@pytest.mark.parametrize("pump, admittance", [(None, "pll_vctrl_ac.data"), ("pll_pump.data", None),
                                              ("garbled.data", "pll_vctrl_ac.data"),
                                              ("pll_pump.data", "garbled.data"),
                                              ("pll_pump_swapped.data", "pll_vctrl_ac.data")])
def test_loop_figures_from_bad_runs_fail(tmp_path, pump, admittance):
    with pytest.raises(ValueError):
        pll.loop_figures(loop_folder(tmp_path, pump, admittance), 0.6e9)
