"""Control-voltage preset of the free-running VCO at a bench's own corner.

The band is the one that hallock.band gives for the corner's silicon, since a
part's band is chosen once. The control voltage is searched at the caller's
own step, because the integration lowers an LC oscillator's frequency by
about (w h)^2/12, and measured after the start-up drift has settled, so that
the result holds for the caller's deck at that step.
"""

import dataclasses
import math

from hallock import bench, noise

DECK = "benches/vco_free.sp"
CODES = (0, 1, 2, 3)

SEARCH_STOP = 40e-9
# the vco runs from the start of these runs and has built up well before this
NOISE_STOP = 20e-9
SEARCH_WINDOW = 10e-9
SEARCH_COUNT = 6
VCTRL_START = 0.55
VCTRL_SECOND = 0.05


class PresetError(RuntimeError):
    pass


@dataclasses.dataclass
class Preset:
    band: int
    vctrl: float
    frequency: float
    step: float


def pins(code):
    """band0 and band1 of a band code, band1 being the larger capacitor."""
    if code not in CODES:
        raise ValueError(f"band code {code!r} is not one of {CODES}")
    return {"band0": code & 1, "band1": code >> 1}


def free_frequency(corner, name, code, vctrl, step, stop, window, deck=DECK, params=None):
    """Free-running frequency over the last window of one run of deck."""
    values = {
        **(params or {}),
        **pins(code),
        "vctrl": f"{vctrl:.6f}",
        "tstep": f"{step * 1e12:g}p",
        "tstop": f"{stop * 1e9:g}n",
        "tsave": f"{max(stop - window - 1e-9, 0) * 1e9:g}n",
    }
    _, folder = corner.run(deck, name, values, extra=noise.tank_current(NOISE_STOP))
    return bench.tank_frequency(folder, stop - window, stop)


def secant(measure, target, first, second, tolerance, count, low=-math.inf, high=math.inf):
    """x with |measure(x) - target| <= tolerance, found in at most count calls of measure.

    Secant steps, kept inside the bracket once the error has changed sign and
    inside [low, high] always. Returns (x, measure(x)); raises PresetError when
    the count runs out, the error does not change with x, or a step leaves
    the range for a bound that was tried already.
    """
    if count < 2:
        raise ValueError("the secant needs at least two calls")
    if not tolerance > 0:
        raise ValueError(f"tolerance {tolerance!r} must be positive")
    if first == second:
        raise ValueError("the two starting points must differ")

    tried = []
    below = above = None

    def call(x):
        nonlocal below, above
        y = measure(x)
        if not math.isfinite(y):
            raise PresetError(f"measure gave {y!r} at {x!r}")
        error = y - target
        tried.append((x, y))
        if error < 0:
            below = x
        elif error > 0:
            above = x
        return error

    x_last, e_last = first, call(first)
    if abs(e_last) <= tolerance:
        return first, e_last + target
    x, e = second, call(second)
    while abs(e) > tolerance:
        if len(tried) >= count:
            best = min(tried, key=lambda point: abs(point[1] - target))
            raise PresetError(f"no convergence in {count} calls: best {best[1]!r} at {best[0]!r} "
                              f"for target {target!r}")
        if e == e_last:
            raise PresetError(f"measure gave {e + target!r} at both {x_last!r} and {x!r}")
        step = x - e * (x - x_last) / (e - e_last)
        if below is not None and above is not None:
            inner, outer = sorted((below, above))
            if not inner < step < outer:
                step = (inner + outer) / 2
        step = min(max(step, low), high)
        if any(step == point[0] for point in tried):
            raise PresetError(f"target {target!r} out of reach in [{low!r}, {high!r}]: "
                              f"step returns to {step!r}")
        x_last, e_last = x, e
        x, e = step, call(step)
    return x, e + target


def find_vctrl(corner, code, target, step, tolerance=1e6, count=SEARCH_COUNT,
               stop=SEARCH_STOP, window=SEARCH_WINDOW, deck=DECK, params=None):
    """Control voltage for target in band code, at the caller's step."""
    calls = 0

    def measure(vctrl):
        nonlocal calls
        calls += 1
        found = free_frequency(corner, f"search{calls}", code, vctrl, step, stop, window, deck, params)
        print(f"preset: search run {calls}, vctrl {vctrl:.5f} V gives {found / 1e9:.5f} GHz "
              f"({step * 1e12:g} ps step)")
        return found

    vctrl, found = secant(measure, target, VCTRL_START, VCTRL_START + VCTRL_SECOND, tolerance,
                          count, low=0.0, high=corner.vdd)
    print(f"preset: vctrl {vctrl:.5f} V within {abs(found - target) / 1e6:.3f} MHz "
          f"after {calls} runs")
    return vctrl, found


def search(corner, target, step, tolerance=1e6, count=SEARCH_COUNT, deck=DECK, params=None):
    """The silicon's band, then vctrl for target at step; a Preset."""
    code = corner.band
    print(f"preset: band {code} for process {corner.process} with {corner.capacitors} capacitors")
    vctrl, found = find_vctrl(corner, code, target, step, tolerance, count, deck=deck, params=params)
    return Preset(band=code, vctrl=vctrl, frequency=found, step=step)
