"""Lock range at -45 dBm from a 100 ohm differential source.

The silicon's band is taken and vctrl is searched for 5.2 GHz at the runs'
step. A free-running run gives f_free, which must lie within FREE_TOLERANCE
of 5.2 GHz, then the carrier is applied at f_free and at f_free plus and
minus 5 MHz. Every run starts from the same seeded noise, which stops once
the oscillation has built up, and keeps one fixed step throughout. That step
is too coarse for an absolute frequency, but the bench only compares phases
of runs made alike. The free run is shorter, since the free-running frequency
settles well before its end, and the injected runs share one window, late
enough that their phases have settled. A side that locks gives Adler's range,
5 MHz over the sine of its phase against the phase at f_free; a side that
slips gives it from its beat, sqrt(5 MHz^2 - f_beat^2).

A short window cannot tell a locked side from one that slips slowly and is
caught where its phase moves least. Such a side reads below CONFIRM, so every
side that reads below it, or does not lock, is run again to LONG_STOP. A side
that completes a slip there gives its range from the beat. A side that was
locked and stays steady over the last LONG_WINDOW keeps its first range, and
one that locks only late is judged against a centre run of the same length.
A centre that is still pulling in at STOP sends both sides to LONG_STOP.
A side that slips so slowly that it neither completes a slip nor moves
LONG_DRIFT over LONG_WINDOW is still taken as locked, which needs its range
within about 0.3 MHz of the detuning.
"""

import math

import numpy as np

from hallock import adler, bench, freq, lock, noise, preset
from hallock.command.step import equal_steps

DECK = "benches/lockrange.sp"
F_TARGET = 5.2e9
DETUNING = 5e6
TOLERANCE = 2e6
FREE_TOLERANCE = 5e6
STEP = 5e-12
NOISE_STOP = 10e-9
FREE_STOP = 90e-9
STOP = 150e-9
WINDOW = 20e-9
LONG_STOP = 400e-9
LONG_WINDOW = 100e-9

# the free-running frequency settles to within 0.03 MHz by 70 ns at tt, and a
# locked phase then settles with a time constant near 25 ns, so the window starts
# at 130 ns; there a locked phase moves about 0.001 cycles over the window, and a
# side that slips at 5 MHz detuning stays under MAX_DRIFT only where its range
# reads below 5 MHz * 5 / 4.5, which CONFIRM covers
MAX_DRIFT = 0.01
CONFIRM = 5.6e6
LONG_DRIFT = 0.03


class Unsettled(RuntimeError):
    pass


def wrap(cycles):
    """A phase in cycles, into [-0.5, 0.5)."""
    return (cycles + 0.5) % 1.0 - 0.5


def locked_range(detuning, phase, centre):
    """Adler's one-sided range from the steady phase shift against the phase at f_free."""
    shift = abs(math.sin(2 * math.pi * wrap(phase - centre)))
    if shift == 0:
        raise ValueError(f"phase {phase!r} equals the centre phase: no shift to judge")
    return abs(detuning) / shift


def unlocked_range(detuning, beat):
    """Adler's one-sided range from the beat of a side that slips."""
    if not (math.isfinite(beat) and 0 <= beat <= abs(detuning)):
        raise ValueError(f"beat {beat!r} Hz outside 0 to the detuning {abs(detuning)!r} Hz")
    return math.sqrt(detuning**2 - beat**2)


def beat_frequency(t, phase):
    """Slip rate over the whole cycles of a phase (in cycles) that runs away."""
    t = np.asarray(t, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if t.shape != phase.shape or t.ndim != 1 or len(t) < 2:
        raise ValueError("t and phase must be 1-d arrays of one length, two or more")
    change = phase[-1] - phase[0]
    cycles = math.floor(abs(change))
    if cycles < 1:
        raise ValueError(f"the phase moved {change:+.3f} cycles, less than one whole slip")
    travelled = (phase - phase[0]) * math.copysign(1.0, change)
    index = int(np.argmax(travelled >= cycles))
    fraction = (cycles - travelled[index - 1]) / (travelled[index] - travelled[index - 1])
    reached = t[index - 1] + fraction * (t[index] - t[index - 1])
    return cycles / (reached - t[0])


def is_steady(phase, max_drift=MAX_DRIFT):
    return bool(np.max(phase) - np.min(phase) < max_drift)


def judge(times, phase, centre, detuning, final=None, max_drift=MAX_DRIFT):
    """(range in Hz, 'locked' or 'slipping', phase shift in cycles) of one side.

    A whole slip over the run means slipping. Otherwise the phase from final
    on (the whole run when final is None) must be steady, and gives the range
    against the centre phase.
    """
    times = np.asarray(times, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if abs(phase[-1] - phase[0]) >= 1:
        return unlocked_range(detuning, beat_frequency(times, phase)), "slipping", math.nan
    late = phase if final is None else phase[times >= final]
    if len(late) < 3:
        raise ValueError(f"{len(late)} crossings after {final!r} s")
    if not is_steady(late, max_drift):
        raise Unsettled(f"phase moved {np.ptp(late):.3f} cycles over the window without a whole slip")
    shift = wrap(float(np.mean(late)) - centre)
    return locked_range(detuning, float(np.mean(late)), centre), "locked", shift


def smaller_side(plus, minus):
    return min(plus, minus)


def check_free(f_free, target=F_TARGET, tolerance=FREE_TOLERANCE):
    """The lock range is specified at 5.2 GHz, so a free run away from it voids the bench."""
    if not abs(f_free - target) <= tolerance:
        raise ValueError(f"free-running {f_free / 1e9:.5f} GHz is not within "
                         f"{tolerance / 1e6:g} MHz of {target / 1e9:g} GHz")


def check_shifts(shifts):
    """Adler moves the phase one way for a carrier above f_free and the other way below."""
    plus, minus = shifts.get("plus", math.nan), shifts.get("minus", math.nan)
    if plus <= 0 or minus >= 0:
        raise ValueError(f"phase shifts {plus:+.4f} (plus) and {minus:+.4f} (minus) cycles "
                         f"do not follow the detuning")


class Runs:
    def __init__(self, corner, settings, f_free):
        self.corner = corner
        self.settings = settings
        self.f_free = f_free
        self.vs = adler.source_amplitude()

    def phase(self, name, detuning, start, stop):
        f_carrier = self.f_free + detuning
        params = {**self.settings, "vs": f"{self.vs:.6g}", "frf": f"{f_carrier:.1f}",
                  "tstop": f"{stop * 1e9:g}n"}
        _, folder = self.corner.run(DECK, name, params, extra=noise.tank_current(NOISE_STOP))
        data = freq.load(folder / "tank.dat")
        t = data["time"]
        equal_steps(t, start, stop, STEP)
        v = data["v(tank_p)"] - data["v(tank_n)"]
        return freq.window(t, v, start, stop), lock.phase_against(t, v, f_carrier, start, stop)

    def centre(self, name, start, stop, max_drift=MAX_DRIFT):
        _, phase = self.phase(name, 0.0, start, stop)
        if not is_steady(phase, max_drift):
            raise Unsettled(f"{name}: no lock at f_free, phase moved {np.ptp(phase):.3f} cycles")
        print(f"lockrange: {name} locked at f_free, phase {np.mean(phase):+.4f} cycles")
        return float(np.mean(phase))


def confirm_or_rerun(runs, names, sides, ranges, shifts, start):
    """Long runs of the sides in names; a locked side that stays locked keeps its first range."""
    final = LONG_STOP - LONG_WINDOW
    centre = None
    for name in names:
        times, phase = runs.phase(f"{name}_long", sides[name], start, LONG_STOP)
        if abs(phase[-1] - phase[0]) >= 1:
            ranges[name] = unlocked_range(sides[name], beat_frequency(times, phase))
            shifts[name] = math.nan
            print(f"lockrange: {name} side slips by {LONG_STOP * 1e9:g} ns, {ranges[name] / 1e6:.3f} MHz")
            continue
        late = phase[times >= final]
        if not is_steady(late, LONG_DRIFT):
            raise SystemExit(f"{name} side unsettled at {LONG_STOP * 1e9:g} ns: phase moved "
                             f"{np.ptp(late):.3f} cycles over the last {LONG_WINDOW * 1e9:g} ns "
                             f"without a whole slip")
        if name in ranges:
            print(f"lockrange: {name} side stays locked to {LONG_STOP * 1e9:g} ns")
            continue
        if centre is None:
            try:
                centre = runs.centre("centre_long", final, LONG_STOP, LONG_DRIFT)
            except Unsettled as reason:
                raise SystemExit(f"lockrange: {reason}") from None
        ranges[name], _, shifts[name] = judge(times[times >= final], late, centre, sides[name],
                                              max_drift=LONG_DRIFT)
        print(f"lockrange: {name} side locked by {LONG_STOP * 1e9:g} ns, {ranges[name] / 1e6:.3f} MHz")


def main():
    corner = bench.Corner()
    start = STOP - WINDOW
    choice = preset.search(corner, F_TARGET, STEP, tolerance=TOLERANCE)
    settings = {**preset.pins(choice.band), "vctrl": f"{choice.vctrl:.6f}",
                "tstep": f"{STEP * 1e12:g}p", "tsave": f"{(start - 1e-9) * 1e9:g}n"}

    free_start = FREE_STOP - WINDOW
    free = {**settings, "vs": 0, "tstop": f"{FREE_STOP * 1e9:g}n",
            "tsave": f"{(free_start - 1e-9) * 1e9:g}n"}
    _, folder = corner.run(DECK, "free", free, extra=noise.tank_current(NOISE_STOP))
    data = freq.load(folder / "tank.dat")
    equal_steps(data["time"], free_start, FREE_STOP, STEP)
    f_free = freq.frequency(data["time"], data["v(tank_p)"] - data["v(tank_n)"], free_start, FREE_STOP)
    print(f"lockrange: free-running {f_free / 1e9:.5f} GHz over {free_start * 1e9:g} to "
          f"{FREE_STOP * 1e9:g} ns")
    try:
        check_free(f_free)
    except ValueError as reason:
        raise SystemExit(f"lockrange: {reason}") from None

    runs = Runs(corner, settings, f_free)
    sides = {"plus": DETUNING, "minus": -DETUNING}
    ranges, shifts, again = {}, {}, []
    try:
        centre = runs.centre("centre", start, STOP)
    except Unsettled as reason:
        # a centre still pulling in at STOP leaves nothing to judge the short sides against
        print(f"lockrange: centre unsettled at {STOP * 1e9:g} ns ({reason}), both sides run long")
        again, sides_short = list(sides), {}
    else:
        sides_short = sides
    for name, detuning in sides_short.items():
        times, phase = runs.phase(name, detuning, start, STOP)
        try:
            ranges[name], state, shifts[name] = judge(times, phase, centre, detuning)
        except Unsettled as reason:
            print(f"lockrange: {name} side unsettled at {STOP * 1e9:g} ns ({reason})")
            again.append(name)
            continue
        print(f"lockrange: {name} side {state}, {ranges[name] / 1e6:.3f} MHz")
        if state != "locked" or ranges[name] < CONFIRM:
            again.append(name)

    if again:
        confirm_or_rerun(runs, again, sides, ranges, shifts, start)

    locked = {name: shift for name, shift in shifts.items() if not math.isnan(shift)}
    if len(locked) == 2:
        check_shifts(locked)

    print(f"lock_mhz = {smaller_side(ranges['plus'], ranges['minus']) / 1e6:.4f}")
    print(f"lock_plus_mhz = {ranges['plus'] / 1e6:.4f}")
    print(f"lock_minus_mhz = {ranges['minus'] / 1e6:.4f}")
    print(f"f_free_ghz = {f_free / 1e9:.6f}")
    print(f"band = {choice.band}")
    bench.print_usage()


if __name__ == "__main__":
    main()
