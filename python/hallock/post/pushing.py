"""Supply pushing from benches/pushing.sp.

The deck picks the band as the tuning bench does, finds the control voltage
for 5.2 GHz, and runs the supply 25 mV below and above its corner value with
equal steps, so that the integration error is common to both runs.
"""

import os
import pathlib
import sys

import numpy as np

from hallock import band, freq

CODES = (0, 1, 2, 3)
ENDS = ("0.25", "0.85")
COARSE_WINDOW = (6e-9, 10e-9)
WINDOW = (24e-9, 30e-9)
SUPPLY_STEP = 0.05
TIE = 5e6


def measure(path, window):
    data = freq.load(path)
    t, v = data["time"], data["v(tank_p)"] - data["v(tank_n)"]
    start, stop = window
    inside = (t >= start) & (t <= stop)
    return freq.frequency(t, v, start, stop), float(np.max(np.abs(v[inside])))


def read_value(path, key):
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    fields = path.read_text().split()
    if len(fields) != 2 or fields[0] != key:
        raise ValueError(f"{path}: unreadable {fields}")
    return float(fields[1])


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    ends = {code: tuple(measure(folder / f"coarse{code}_{end}.dat", COARSE_WINDOW)[0]
                        for end in ENDS)
            for code in CODES}
    best = band.choose(ends)
    chosen = int(read_value(folder / "choice.txt", "chosen"))
    if chosen not in ends:
        raise ValueError(f"deck chose band {chosen}")
    if band.margin(*ends[chosen]) < band.margin(*ends[best]) - TIE:
        raise ValueError(f"deck chose band {chosen}, the coarse waveforms band {best}")
    vctrl = read_value(folder / "vctrl.txt", "vctrl")

    f_minus, amp_minus = measure(folder / "minus.dat", WINDOW)
    f_plus, amp_plus = measure(folder / "plus.dat", WINDOW)
    push = (f_plus - f_minus) / SUPPLY_STEP

    print(f"push_mhz_per_v = {abs(push) / 1e6:.2f}")
    print(f"push_signed_mhz_per_v = {push / 1e6:.2f}")
    print(f"band = {chosen}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"f_free_ghz = {(f_plus + f_minus) / 2e9:.5f}")
    print(f"amp_v = {(amp_plus + amp_minus) / 2:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"pushing: {error}")
