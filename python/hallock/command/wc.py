"""Whole-circuit run at one corner.

The silicon's band is taken and the free-running search of hallock.preset
finds the control voltage for 64 x 81.25 MHz at the run's own step;
benches/wc.sp then lets the co-simulated controller lock the loop, open it
and unmute the LNA, and four 250 ns symbols alternate at plus and minus
1 MHz under supply ripple.
"""

import numpy as np

from hallock import bench, freq, noise

F_CARRIER = 64 * 81.25e6
F_DEVIATION = 1e6
SYMBOL = 250e-9
LAST = 150e-9
SYMBOLS = (1, -1, 1, -1)
# the whole-circuit deck's integration, which the free-running search shares
# With code models present ngspice holds trtol at 1, so reltol sets the truncation error.
# The free-running search gets trtol 1 as well, so that both decks take the same steps
# and see one numerical tank frequency.
STEP = 10e-12
OPTIONS = "method=trap reltol=5e-3 trtol=1 klu"
GUARD_SETTLE = 5e-9
# lock is declared near 0.79 us and the LNA unmuted 8 reference periods later
T_SYM0 = 1000e-9
# the core is enabled when pd falls, about 50 ns after en
NOISE_START = 40e-9
NOISE_STOP = 110e-9


def symbol_errors(t, tank, start, symbols=SYMBOLS, carrier=F_CARRIER, deviation=F_DEVIATION):
    """Mean frequency over the last 150 ns of each symbol, less the symbol's frequency."""
    errors = []
    for k, sign in enumerate(symbols):
        end = start + (k + 1) * SYMBOL
        measured = freq.frequency(t, tank, end - LAST, end)
        errors.append(measured - (carrier + sign * deviation))
    return errors


def worst(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise ValueError("no symbol measured")
    return max(errors, key=abs)


def measure(data, t_sym0, vdd):
    t = data["time"]
    tank = data["v(tank_p)"] - data["v(tank_n)"]
    half = vdd / 2
    t_open = freq.edge(t, data["v(x1.close_a)"], half, rising=False)
    t_pump_off = freq.edge(t, data["v(x1.cp_en_a)"], half, rising=False)
    t_unmute = freq.edge(t, data["v(x1.mute_a)"], half, rising=False)
    if not t_open < t_pump_off < t_unmute < t_sym0:
        raise ValueError(f"sequence out of order or late: open {t_open:.4g}, pump off {t_pump_off:.4g}, "
                         f"unmute {t_unmute:.4g}, first symbol {t_sym0:.4g} s")

    errors = symbol_errors(t, tank, t_sym0)
    open_error = freq.frequency(t, tank, t_pump_off + GUARD_SETTLE, t_unmute) - F_CARRIER

    receiving = t >= t_sym0
    power = np.trapezoid(data["v(vdd)"][receiving] * -data["i(vdd)"][receiving], t[receiving])
    power /= t[receiving][-1] - t[receiving][0]

    return {
        "symbol_error_mhz": abs(worst(errors)) / 1e6,
        "power_mw": power * 1e3,
        "open_error_mhz": open_error / 1e6,
        "t_open_ns": t_open * 1e9,
        "t_unmute_ns": t_unmute * 1e9,
        **{f"symbol{k}_error_mhz": error / 1e6 for k, error in enumerate(errors)},
    }


def main():
    from hallock import preset

    corner = bench.Corner()
    # vctrl is held by the search deck's source: left floating, it still carried the
    # start-up kick of the varactors' charge at the search window and put the preset
    # 12 to 25 mV below the locking vctrl
    choice = preset.search(corner, F_CARRIER, STEP, params={"options": OPTIONS})
    t_sym0 = T_SYM0
    params = {
        "band0": choice.band & 1,
        "band1": choice.band >> 1,
        "vctrl_preset": f"{choice.vctrl:.6f}",
        "tstep": f"{STEP * 1e12:g}p",
        "t_sym0": f"{t_sym0 * 1e9:g}n",
        "options": OPTIONS,
    }
    log, folder = corner.run("benches/wc.sp", "wc", params,
                             extra=noise.tank_current(NOISE_STOP, start=NOISE_START))
    figures = measure(freq.load(folder / "wc.dat"), t_sym0, corner.vdd)

    print(f"band = {choice.band}")
    print(f"vctrl_preset = {choice.vctrl:.6f}")
    print(f"preset_error_mhz = {(choice.frequency - F_CARRIER) / 1e6:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    bench.print_usage()


if __name__ == "__main__":
    main()
