"""Tuning figures from benches/tuning.sp.

The deck runs every band at both ends of the control range at a 3 ps step,
picks the band by the end-point margins and runs that band again at 1 ps. The
band is chosen again here from the coarse waveforms; the deck's choice stands
only where its margin is within TIE of the best, because both were measured
alike and a closer call than that is a tie.
"""

import os
import pathlib
import sys

import numpy as np

from hallock import band, freq

CODES = (0, 1, 2, 3)
ENDS = ("0.25", "0.85")
COARSE_WINDOW = (14e-9, 18e-9)
FINE_WINDOW = (24e-9, 30e-9)
TIE = 2e6


def differential(path):
    data = freq.load(path)
    return data["time"], data["v(tank_p)"] - data["v(tank_n)"]


def measure(path, window):
    t, v = differential(path)
    start, stop = window
    inside = (t >= start) & (t <= stop)
    return freq.frequency(t, v, start, stop), float(np.max(np.abs(v[inside])))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    ends = {}
    for code in CODES:
        ends[code] = tuple(measure(folder / f"coarse{code}_{end}.dat", COARSE_WINDOW)[0]
                           for end in ENDS)
    best = band.choose(ends)
    chosen = band.deck_choice(folder)
    if chosen not in ends:
        raise ValueError(f"deck chose band {chosen}")
    if band.margin(*ends[chosen]) < band.margin(*ends[best]) - TIE:
        raise ValueError(f"deck chose band {chosen}, the coarse waveforms band {best}")

    f_low, amp_low = measure(folder / "fine_0.25.dat", FINE_WINDOW)
    f_high, amp_high = measure(folder / "fine_0.85.dat", FINE_WINDOW)

    print(f"band = {chosen}")
    print(f"f_low_ghz = {f_low / 1e9:.5f}")
    print(f"f_high_ghz = {f_high / 1e9:.5f}")
    print(f"margin_mhz = {band.margin(f_low, f_high) / 1e6:.2f}")
    print(f"amp_min_v = {min(amp_low, amp_high):.4f}")
    for code in CODES:
        for end, f in zip(ENDS, ends[code]):
            print(f"f_band{code}_{end.replace('.', 'v')}_ghz = {f / 1e9:.5f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"tuning: {error}")
