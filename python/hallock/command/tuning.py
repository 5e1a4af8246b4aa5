"""Free-running tuning in the band of the corner's silicon.

A part's band is chosen once, so every corner of one silicon, its process and
capacitor corner, runs the band that hallock.band gives for it. Every band is
run at both ends of the control range at a coarse step, after the start-up
drift has settled, to show the end-point margins at this corner. The silicon's
band is then run again at a 1 ps step for the figures.
"""

from hallock import band, bench, preset

ENDS = (band.VCTRL_LOW, band.VCTRL_HIGH)
COARSE_STEP = 5e-12
COARSE_STOP = 26e-9
COARSE_WINDOW = 4e-9
FINE_STEP = 1e-12
FINE_STOP = 30e-9
FINE_WINDOW = 6e-9


def figures(code, ends, fine, amplitudes):
    """The printed figures from the coarse ends of every band and the fine ends of code."""
    if code not in ends:
        raise ValueError(f"band {code} was not run")
    f_low, f_high = fine
    return {
        "band": code,
        "best_band": band.choose(ends),
        "f_low_ghz": f_low / 1e9,
        "f_high_ghz": f_high / 1e9,
        "margin_mhz": band.margin(f_low, f_high) / 1e6,
        "amp_min_v": min(amplitudes),
        **{f"margin_band{other}_mhz": band.margin(*ends[other]) / 1e6 for other in sorted(ends)},
    }


def main():
    corner = bench.Corner()
    code = corner.band

    ends = {}
    for other in preset.CODES:
        ends[other] = tuple(
            preset.free_frequency(corner, f"coarse{other}_{vctrl:g}", other, vctrl,
                                  COARSE_STEP, COARSE_STOP, COARSE_WINDOW)
            for vctrl in ENDS)
        print(f"tuning: band {other} runs {ends[other][0] / 1e9:.4f} to {ends[other][1] / 1e9:.4f} GHz")

    fine, amplitudes = [], []
    for vctrl in ENDS:
        name = f"fine_{vctrl:g}"
        fine.append(preset.free_frequency(corner, name, code, vctrl, FINE_STEP, FINE_STOP,
                                          FINE_WINDOW))
        amplitudes.append(bench.tank_amplitude(corner.folder / name, FINE_STOP - FINE_WINDOW,
                                               FINE_STOP))

    for name, value in figures(code, ends, fine, amplitudes).items():
        print(f"{name} = {value:.6g}")
    bench.print_usage()


if __name__ == "__main__":
    main()
