# This script generated the .data files in this folder (python tests/cases/make_waveforms.py).
import pathlib

import numpy as np

HERE = pathlib.Path(__file__).parent
F_LOW = 5.1e9
F_HIGH = 5.3e9
F_SINE = 5.2e9
STEP_AT = 4e-9
STOP = 8e-9
AMPLITUDE = 0.35
COMMON = 0.5


def time_grid(seed):
    # uneven steps from 2 to 8 ps, as a transient with a variable step writes them
    steps = np.random.default_rng(seed).uniform(2e-12, 8e-12, size=4000)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < STOP], STOP)


def write(name, t, phase, names=("time", "v(tank_p)", "v(tank_n)")):
    half = AMPLITUDE * np.sin(phase)
    rows = np.column_stack([t, COMMON + half, COMMON - half])
    lines = [" ".join(f"{column:<16}" for column in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


def stepped(t, first, second):
    # phase stays continuous through the step
    return 2 * np.pi * np.where(t < STEP_AT, first * t, first * STEP_AT + second * (t - STEP_AT))


def main():
    t = time_grid(1)
    phase = 2 * np.pi * F_SINE * t + 0.3
    write("sine_5g2.data", t, phase)
    write("truncated_5g2.data", t[t < 6e-9], phase[t < 6e-9])

    t = time_grid(2)
    write("step_up.data", t, stepped(t, F_LOW, F_HIGH))
    t = time_grid(3)
    write("step_down.data", t, stepped(t, F_HIGH, F_LOW))

    header = "time             v(tank_p)        v(tank_n)\n"
    rows = [f" {k * 5e-12:.8e}  5.00000000e-01  5.00000000e-01\n" for k in range(8)]
    (HERE / "garbled.data").write_text(header + "".join(rows[:4]) + " 2.0e-11  5.0e-01  5.O0e-01\n"
                                       + "".join(rows[5:]))
    (HERE / "ragged.data").write_text(header + "".join(rows[:5]) + " 2.5e-11  5.0e-01\n"
                                      + "".join(rows[6:]))
    (HERE / "short.data").write_text(header + "".join(rows[:2]))
    (HERE / "backwards.data").write_text(header + "".join(rows[:3]) + rows[1] + "".join(rows[4:]))
    (HERE / "unnamed.data").write_text("".join(rows))
    (HERE / "empty.data").write_text("")


if __name__ == "__main__":
    main()
