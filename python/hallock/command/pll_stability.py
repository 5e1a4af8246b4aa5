"""Phase margin of the loop at the corner's own locking control voltage.

The silicon's band is taken and vctrl is searched for 5.2 GHz at STEP, after
the start-up drift has settled. At STEP the gear integration reads the tank
about 13 MHz below a 1 ps run at tt, so with the corners' gains of 0.9 to
1.1 GHz/V the vctrl found lies 12 to 15 mV above the locking point. The VCO
gain is therefore the slope from one free-running run GAIN_SPAN below the
vctrl found up to the search's last run, which was run alike, and the
locking point is taken as the middle of that span.

benches/pll_stability.sp then holds the pump's commands into the loop filter
preset at the locking point, and sweeps the admittance at vctrl with the
tank's varactors on it at the same voltage.
"""

import sys

from hallock import bench, preset
from hallock.post import pll_stability as loop

DECK = "benches/pll_stability.sp"
F_TARGET = 5.2e9
STEP = 3e-12
TOLERANCE = 5e6
GAIN_SPAN = 0.028


def main():
    corner = bench.Corner()
    choice = preset.search(corner, F_TARGET, STEP, tolerance=TOLERANCE)

    levels = (choice.vctrl - GAIN_SPAN, choice.vctrl)
    found = (preset.free_frequency(corner, "gain", choice.band, levels[0], STEP,
                                   preset.SEARCH_STOP, preset.SEARCH_WINDOW),
             choice.frequency)
    kvco = loop.vco_gain(levels, found)
    lock = sum(levels) / 2

    params = {**preset.pins(choice.band), "vctrl_lock": f"{lock:.6f}"}
    _, folder = corner.run(DECK, "loop", params)
    figures = loop.loop_figures(folder, kvco)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.5g}")
    print(f"vctrl_lock_v = {lock:.5f}")
    print(f"vctrl_found_v = {choice.vctrl:.5f}")
    print(f"f_found_ghz = {choice.frequency / 1e9:.6f}")
    print(f"f_gain_ghz = {found[0] / 1e9:.6f}")
    print(f"band = {choice.band}")
    bench.print_usage()


if __name__ == "__main__":
    try:
        main()
    except (ValueError, preset.PresetError) as error:
        sys.exit(f"pll_stability: {error}")
