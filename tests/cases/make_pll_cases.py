# This script generated the pll_*.data files in this folder (python tests/cases/make_pll_cases.py).
import pathlib

import numpy as np

HERE = pathlib.Path(__file__).parent
C_VCTRL = 1.0e-12
R_FILTER = 25e3
C1 = 12e-12
I_UP = 48e-6
I_DN = 52e-6
VDD = 1.2


def write(name, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(f"{column:<16}" for column in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


def admittance():
    f = np.logspace(4, 8, 81)
    s = 2j * np.pi * f
    y = s * C_VCTRL + s * C1 / (1 + s * R_FILTER * C1)
    write("pll_vctrl_ac.data", ("frequency", "y_re", "y_im"), (f, y.real, y.imag))


def level(t, start, stop):
    # a command held high from start to stop with 50 ps edges
    return VDD * np.clip(np.minimum((t - start) / 50e-12, (stop - t) / 50e-12 + 1), 0, 1)


def pump(name, sign=1, stop=40e-9):
    t = np.arange(0, stop + 1e-15, 20e-12)
    up = level(t, 2e-9, 5e-9)
    dn = level(t, 25e-9, 28e-9)
    current = sign * (I_UP * up / VDD - I_DN * dn / VDD)
    vctrl = 0.5 + np.cumsum(current) * 20e-12 / 1.0e-12 * 0.1
    write(name, ("time", "i(vpump)", "v(vctrl_pump)", "v(cp_out)", "v(up)", "v(dn)"),
          (t, current, vctrl, vctrl, up, dn))


def main():
    admittance()
    pump("pll_pump.data")
    pump("pll_pump_swapped.data", sign=-1)
    pump("pll_pump_short.data", stop=20e-9)


if __name__ == "__main__":
    main()
