"""Supply pushing of the free-running VCO at 5.2 GHz.

The silicon's band is taken and vctrl is searched for 5.2 GHz at the run's
step, after the start-up drift has settled. The supply then runs 25 mV below
and above its corner value with equal steps, so that the integration error is
common to both runs.
"""

from hallock import bench, preset

F_TARGET = 5.2e9
TOLERANCE = 5e6
STEP = 3e-12
STOP = 40e-9
WINDOW = 10e-9
SUPPLY_STEP = 0.05


def pushing(f_minus, f_plus, supply_step=SUPPLY_STEP):
    """Signed pushing in Hz/V from the runs below and above the corner's supply."""
    if not supply_step > 0:
        raise ValueError(f"supply step {supply_step!r} must be positive")
    return (f_plus - f_minus) / supply_step


def main():
    corner = bench.Corner()
    choice = preset.search(corner, F_TARGET, STEP, tolerance=TOLERANCE)

    found, amplitudes = {}, {}
    for name, sign in (("minus", -1), ("plus", 1)):
        offset = {"dvdd": f"{sign * SUPPLY_STEP / 2:g}"}
        found[name] = preset.free_frequency(corner, name, choice.band, choice.vctrl, STEP, STOP,
                                            WINDOW, params=offset)
        amplitudes[name] = bench.tank_amplitude(corner.folder / name, STOP - WINDOW, STOP)
    push = pushing(found["minus"], found["plus"])

    print(f"push_mhz_per_v = {abs(push) / 1e6:.4g}")
    print(f"push_signed_mhz_per_v = {push / 1e6:.4g}")
    print(f"band = {choice.band}")
    print(f"vctrl_v = {choice.vctrl:.5f}")
    print(f"f_free_ghz = {(found['plus'] + found['minus']) / 2e9:.6f}")
    print(f"amp_v = {(amplitudes['plus'] + amplitudes['minus']) / 2:.4f}")
    bench.print_usage()


if __name__ == "__main__":
    main()
