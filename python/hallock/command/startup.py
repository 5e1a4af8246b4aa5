"""Start-up of the VCO core in the band of the corner's process.

benches/startup.sp first sweeps the admittance of the tank node over every
band and control voltage of the grid for the loop gain. It then enables the
core from the receiver's en pin through the bias block, in the silicon's band
with vctrl at VCTRL, the middle of the control range.

The tank starts from the seeded noise current of hallock.noise. It runs until
40 ns after the en edge, so that any start-up that meets its row builds up
under noise, and then stops, so that the settled window at the end of the
record takes no breakpoints from it.
"""

import sys

from hallock import band, bench, noise, preset
from hallock.post import startup

DECK = "benches/startup.sp"
VCTRL = (band.VCTRL_LOW + band.VCTRL_HIGH) / 2
EN_EDGE = 2e-9
NOISE_STOP = EN_EDGE + 40e-9


def main():
    corner = bench.Corner()
    code = corner.band
    params = {**preset.pins(code), "vctrl_enable": f"{VCTRL:.4f}"}
    _, folder = corner.run(DECK, "startup", params, extra=noise.tank_current(NOISE_STOP))

    for name, value in startup.figures(folder, corner.vdd).items():
        print(f"{name} = {value:.6g}")
    print(f"band = {code}")
    print(f"vctrl_v = {VCTRL:.4f}")
    bench.print_usage()


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"startup: {error}")
