"""Whole-circuit run at one corner.

The silicon's band is taken and the free-running search of hallock.preset
finds the control voltage that puts the VCO PRESET_OFFSET away from
64 x 81.25 MHz at the run's own step, above at some corners and below at
others; benches/wc.sp then lets the co-simulated controller pull the loop in,
lock it, open it and unmute the LNA, and four 250 ns symbols alternate at
plus and minus 1 MHz under supply ripple.

The opening error is the settled free-running frequency after the opening,
less 64 x 81.25 MHz: the frequency over one ripple period after the pump's
disable, before the unmute, less the VCO gain times the mean of vctrl less
C1's plate over that period. At the deck's reltol of 5e-3 the Newton
tolerance on the varactors' charge acts as 60 to 100 nA out of vctrl, which
holds vctrl 1.3 to 2.7 mV below the plate through R once the detector stops,
where the real leakage (doc/droop.rst) holds it within 0.1 mV
(doc/failures/wc_opening_error.md). The raw frequency is printed beside it.

The pull-in is the move of C1's plate from the first closing of the hold to
its opening, in MHz at the VCO gain of the search deck. C1 is read rather
than vctrl, since the varactors' start-up kick moves vctrl alone.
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
# the opening error is read over one period of the bench's supply ripple, whose 1 ns edges swing
# the frequency by about 10 MHz
RIPPLE_PERIOD = 50e-9
# free-running offset of the preset, by corner; another corner takes the first
PRESET_OFFSET = {"tt": 4e6, "slow_hot": -4e6, "slow_cold": 4e6, "fast_cold": -4e6}
# 64 periods: at 32 the plate still lags the locking vctrl by up to 2 MHz at tt
SETTLE_CODE = 1
GAIN_STEP = 10e-3
# the hold opens near 1.16 us and the LNA is unmuted 8 reference periods later
T_SYM0 = 1300e-9
# the core is enabled when pd falls with en, at 10 ns
NOISE_START = 0
NOISE_STOP = 70e-9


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


def last_edge(t, v, threshold, rising, name):
    """The last crossing of threshold in the given direction; the record starts with the
    bridges' outputs undefined, so the first edges of a logic signal mean nothing."""
    found = freq.crossings(t, v - threshold, rising=rising)
    if len(found) == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} edge of {name}")
    return found[-1]


def measure(data, t_sym0, vdd, gain):
    t = data["time"]
    tank = data["v(tank_p)"] - data["v(tank_n)"]
    half = vdd / 2
    close = data["v(x1.close_a)"]
    t_open = last_edge(t, close, half, False, "close")
    closings = freq.crossings(t, close - half, rising=True)
    closings = closings[closings < t_open]
    if len(closings) == 0:
        raise ValueError(f"the hold never closed before it opened at {t_open:.4g} s")
    t_close = closings[-1]
    t_pump_off = last_edge(t, data["v(x1.cp_en_a)"], half, False, "cp_en")
    t_unmute = last_edge(t, data["v(x1.mute_a)"], half, False, "mute")
    t_free = t_pump_off + GUARD_SETTLE
    if not t_open < t_pump_off < t_free + RIPPLE_PERIOD < t_unmute < t_sym0:
        raise ValueError(f"sequence out of order or late: open {t_open:.4g}, pump off {t_pump_off:.4g}, "
                         f"unmute {t_unmute:.4g}, first symbol {t_sym0:.4g} s")

    errors = symbol_errors(t, tank, t_sym0)
    open_raw = freq.frequency(t, tank, t_free, t_free + RIPPLE_PERIOD) - F_CARRIER
    plate = data["v(x1.xhold.c1_top)"]
    pull_in = gain * (np.interp(t_open, t, plate) - np.interp(t_close, t, plate))
    window = (t >= t_free) & (t <= t_free + RIPPLE_PERIOD)
    offset = data["v(x1.vctrl)"][window] - plate[window]
    vctrl_offset = np.trapezoid(offset, t[window]) / (t[window][-1] - t[window][0])
    open_error = open_raw - gain * vctrl_offset

    receiving = t >= t_sym0
    power = np.trapezoid(data["v(vdd)"][receiving] * -data["i(vdd)"][receiving], t[receiving])
    power /= t[receiving][-1] - t[receiving][0]

    return {
        "symbol_error_mhz": abs(worst(errors)) / 1e6,
        "power_mw": power * 1e3,
        "open_error_mhz": open_error / 1e6,
        "open_error_raw_mhz": open_raw / 1e6,
        "pull_in_mhz": pull_in / 1e6,
        "vctrl_offset_mv": vctrl_offset * 1e3,
        "t_close_ns": t_close * 1e9,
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
    offset = PRESET_OFFSET.get(corner.name, PRESET_OFFSET["tt"])
    search_params = {"options": OPTIONS}
    choice = preset.search(corner, F_CARRIER + offset, STEP, params=search_params)
    above = preset.free_frequency(corner, "gain", choice.band, choice.vctrl + GAIN_STEP, STEP,
                                  preset.SEARCH_STOP, preset.SEARCH_WINDOW, params=search_params)
    gain = (above - choice.frequency) / GAIN_STEP
    if not gain > 0:
        raise SystemExit(f"wc: VCO gain {gain!r} Hz/V from the search deck is not positive")
    t_sym0 = T_SYM0
    params = {
        "band0": choice.band & 1,
        "band1": choice.band >> 1,
        "vctrl_preset": f"{choice.vctrl:.6f}",
        "settle_low": SETTLE_CODE & 1,
        "settle_high": SETTLE_CODE >> 1,
        "tstep": f"{STEP * 1e12:g}p",
        "t_sym0": f"{t_sym0 * 1e9:g}n",
        "options": OPTIONS,
    }
    log, folder = corner.run("benches/wc.sp", "wc", params,
                             extra=noise.tank_current(NOISE_STOP, start=NOISE_START))
    figures = measure(freq.load(folder / "wc.dat"), t_sym0, corner.vdd, gain)

    print(f"band = {choice.band}")
    print(f"vctrl_preset = {choice.vctrl:.6f}")
    print(f"preset_error_mhz = {(choice.frequency - F_CARRIER) / 1e6:.4f}")
    print(f"settle_code = {SETTLE_CODE}")
    print(f"vco_gain_ghz_per_v = {gain / 1e9:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    bench.print_usage()


if __name__ == "__main__":
    main()
