"""Free-running frequency step when the loop opens.

The band is chosen at the corner and the loop filter is preset at the vctrl
interpolated for 5.2 GHz, both capacitors at one voltage. benches/step.sp
then opens the hold switch and, one reference period later, disables the
pump, as the controller does. The step is the frequency over WINDOW after the
pump was disabled and the filter has settled, less the frequency over WINDOW
before the switch opened, both from one run at one step.

The oscillator starts from noise, and its start-up pushes charge from the
varactors into the filter, which moves vctrl by a few mV before it shares out
through the filter resistor. The hold opens at T_OPEN, late enough that this
drift adds well under 1 MHz; drift_before_mhz, the change across the halves of
the first window, shows what is left of it.
"""

import numpy as np

from hallock import bench, freq, preset

DECK = "benches/step.sp"
F_TARGET = 5.2e9
STEP = 3e-12
T_REF = 1 / 81.25e6
T_OPEN = 180e-9
WINDOW = 50e-9
SETTLE = 30e-9
STOP = T_OPEN + T_REF + SETTLE + WINDOW + 2e-9


def opening_edges(t, close, cp_en, vdd, period=T_REF):
    """Times of the hold opening and of the pump turning off, checked for the controller's order."""
    t_open = freq.edge(t, close, vdd / 2, rising=False)
    t_off = freq.edge(t, cp_en, vdd / 2, rising=False)
    if not 0.9 * period < t_off - t_open < 1.1 * period:
        raise ValueError(f"pump off {(t_off - t_open) * 1e9:.3f} ns after the hold opened, "
                         f"not one reference period ({period * 1e9:.3f} ns)")
    return t_open, t_off


def frequency_step(t, tank, t_open, t_off, window=WINDOW, settle=SETTLE):
    """(before, after) frequencies around the opening, in Hz."""
    before = freq.frequency(t, tank, t_open - window, t_open)
    after = freq.frequency(t, tank, t_off + settle, t_off + settle + window)
    return before, after


def mean_over(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples in [{start:.4g}, {stop:.4g}] s")
    return np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0])


def main():
    corner = bench.Corner()
    choice = preset.rough(corner, F_TARGET)
    params = {
        **preset.pins(choice.band),
        "vctrl_preset": f"{choice.vctrl:.6f}",
        "t_open": f"{T_OPEN * 1e9:g}n",
        "t_ref": f"{T_REF * 1e9:.6f}n",
        "tstep": f"{STEP * 1e12:g}p",
        "tstop": f"{STOP * 1e9:g}n",
        "tsave": f"{(T_OPEN - WINDOW - 1e-9) * 1e9:g}n",
    }
    _, folder = corner.run(DECK, "step", params)

    data = freq.load(folder / "tank.dat")
    t = data["time"]
    tank = data["v(tank_p)"] - data["v(tank_n)"]
    t_open, t_off = opening_edges(t, data["v(close)"], data["v(cp_en)"], corner.vdd)
    before, after = frequency_step(t, tank, t_open, t_off)
    early, late = (freq.frequency(t, tank, t_open - WINDOW + k * WINDOW / 2,
                                  t_open - WINDOW + (k + 1) * WINDOW / 2) for k in (0, 1))
    vctrl = data["v(vctrl)"]
    vctrl_step = (mean_over(t, vctrl, t_off + SETTLE, t_off + SETTLE + WINDOW)
                  - mean_over(t, vctrl, t_open - WINDOW, t_open))

    print(f"step: hold opened at {t_open * 1e9:.3f} ns, pump off at {t_off * 1e9:.3f} ns")
    print(f"step_mhz = {(after - before) / 1e6:.4f}")
    print(f"f_before_ghz = {before / 1e9:.6f}")
    print(f"f_after_ghz = {after / 1e9:.6f}")
    print(f"drift_before_mhz = {(late - early) / 1e6:.4f}")
    print(f"vctrl_step_mv = {vctrl_step * 1e3:.4f}")
    print(f"vctrl_preset = {choice.vctrl:.6f}")
    print(f"band = {choice.band}")


if __name__ == "__main__":
    main()
