"""Droop of vctrl with the loop open, the VCO oscillating on the hold and the pump parked.

vctrl is searched for 5.2 GHz in benches/droop.sp itself, with the
trapezoidal step's frequency warping taken out, and the VCO gain is taken
from runs GAIN_STEP either side. The deck then runs at each tolerance of
RELTOLS, and each run gives the droop from the static currents into the node
(hallock.post.droop). The figure is that of the tightest tolerance, and the
bench fails unless the two tightest agree within CONVERGENCE.
"""

from hallock import bench, freq, noise, preset
from hallock.command.step import equal_steps
from hallock.post import droop

DECK = "benches/droop.sp"
F_TARGET = 5.2e9
TOLERANCE = 1e6
STEP = 3e-12

# search and gain runs
SEARCH_RELTOL = "1e-3"
SEARCH_STOP = 40e-9
SEARCH_WINDOW = 10e-9
SEARCH_COUNT = 6
VCTRL_START = 0.45
VCTRL_SECOND = 0.40
GAIN_STEP = 0.01

# the oscillation has built up well before the noise ends
NOISE_STOP = 20e-9

# droop runs; the varactor gates settle with a time constant near 5 ns after start-up, so the
# window starts 50 ns in
RELTOLS = ("1e-3", "1e-4", "1e-5")
DROOP_STOP = 80e-9
DROOP_WINDOW = 30e-9
CONVERGENCE = 0.01

# a hold lasts until the free-running frequency has moved this far
SHIFT = 1e6


def options(reltol):
    return f"method=trap trtol=30 reltol={reltol}"


def run(corner, name, code, vctrl, stop, save, reltol):
    params = {
        **preset.pins(code),
        "vctrl": f"{vctrl:.6f}",
        "tstep": f"{STEP * 1e12:g}p",
        "tstop": f"{stop * 1e9:g}n",
        "tsave": f"{max(stop - save - 1e-9, 0) * 1e9:g}n",
        "options": options(reltol),
    }
    log, folder = corner.run(DECK, name, params, extra=noise.tank_current(NOISE_STOP))
    return log, freq.load(folder / "droop.dat")


def free_frequency(data, stop=SEARCH_STOP, window=SEARCH_WINDOW):
    """Free-running frequency over the last window, with the step's warping taken out."""
    t = data["time"]
    equal_steps(t, stop - window, stop, STEP)
    simulated = freq.frequency(t, data["v(tank_p)"] - data["v(tank_n)"], stop - window, stop)
    return droop.physical_frequency(simulated, STEP)


def search(corner, code):
    calls = 0

    def measure(vctrl):
        nonlocal calls
        calls += 1
        _, data = run(corner, f"search{calls}", code, vctrl, SEARCH_STOP, SEARCH_WINDOW, SEARCH_RELTOL)
        found = free_frequency(data)
        print(f"droop: search run {calls}, vctrl {vctrl:.5f} V gives {found / 1e9:.5f} GHz")
        return found

    return preset.secant(measure, F_TARGET, VCTRL_START, VCTRL_SECOND, TOLERANCE, SEARCH_COUNT,
                         low=0.0, high=corner.vdd)


def gain(corner, code, vctrl, step=GAIN_STEP):
    """VCO gain in Hz/V from runs step below and above vctrl."""
    found = {}
    for name, sign in (("minus", -1), ("plus", 1)):
        _, data = run(corner, f"gain_{name}", code, vctrl + sign * step, SEARCH_STOP,
                      SEARCH_WINDOW, SEARCH_RELTOL)
        found[name] = free_frequency(data)
    return (found["plus"] - found["minus"]) / (2 * step)


def measure(log, data, stop=DROOP_STOP, window=DROOP_WINDOW):
    """Currents into vctrl, the node's capacitance and the droop of one run; a dict."""
    point = droop.operating_point(bench.figures(log))
    tank = droop.hann_mean(data["time"], droop.varactor_current(data), stop - window, stop)
    total = point["hold_op_a"] + tank
    return {
        **point,
        "tank_a": tank,
        "total_a": total,
        "rate": droop.droop_rate(total, point["c_node_f"]),
    }


def label(reltol):
    return reltol.replace("-", "").replace("+", "")


def main():
    corner = bench.Corner()
    code = corner.band
    print(f"droop: band {code} for process {corner.process} with {corner.capacitors} capacitors")
    vctrl, found = search(corner, code)
    vco_gain = gain(corner, code, vctrl)

    results = {}
    for reltol in RELTOLS:
        log, data = run(corner, f"droop_{label(reltol)}", code, vctrl, DROOP_STOP, DROOP_WINDOW, reltol)
        results[reltol] = measure(log, data)
        print(f"droop_mv_per_ms_reltol_{label(reltol)} = {abs(results[reltol]['rate']):.4g}")

    tight, tightest = (results[reltol] for reltol in RELTOLS[-2:])
    moved = droop.spread(tight["rate"], tightest["rate"])
    print(f"droop_spread_pct = {moved * 100:.3g}")
    if moved > CONVERGENCE:
        raise SystemExit(f"droop: the figure moved {moved:.1%} from reltol {RELTOLS[-2]} to "
                         f"{RELTOLS[-1]}, more than {CONVERGENCE:.0%}")

    rate = tightest["rate"]
    print(f"droop_mv_per_ms = {abs(rate):.4g}")
    print(f"droop_signed_mv_per_ms = {rate:.4g}")
    print(f"hold_time_us = {droop.hold_time(rate, vco_gain, SHIFT) * 1e6:.4g}")
    print(f"hold_pa = {tightest['hold_op_a'] * 1e12:.4g}")
    print(f"tank_pa = {tightest['tank_a'] * 1e12:.4g}")
    print(f"tank_op_pa = {tightest['tank_op_a'] * 1e12:.4g}")
    print(f"pump_pa = {tightest['pump_op_a'] * 1e12:.4g}")
    print(f"cp_out_v = {tightest['cp_out_op_v']:.4f}")
    print(f"c_node_pf = {tightest['c_node_f'] * 1e12:.4f}")
    print(f"c_tank_pf = {tightest['c_tank_f'] * 1e12:.4f}")
    print(f"gain_mhz_per_mv = {vco_gain / 1e9:.4g}")
    print(f"vctrl_v = {vctrl:.5f}")
    print(f"f_free_ghz = {found / 1e9:.6f}")
    print(f"band = {code}")
    bench.print_usage()


if __name__ == "__main__":
    main()
