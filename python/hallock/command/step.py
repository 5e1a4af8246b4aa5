"""Free-running frequency step when the loop opens.

The silicon's band is taken and the loop filter is preset, both capacitors at
one voltage, so that the free-running VCO sits within TOLERANCE of 5.2 GHz.
benches/step.sp then opens the hold switch and, half a reference period later,
disables the pump, as the controller does. The step is the frequency over
WINDOW after the pump was disabled and the filter has settled, less the
frequency over WINDOW before the switch opened, both from one run with one
fixed step.

Start-up has its own rows, so only the first run of a sample starts from
rest, with a current kick that leaves the tank near its amplitude. Every
later run starts from the node voltages of the run before it, taken at one
instant of the oscillation, with the filter moved to the next control
voltage. The bias loops then carry little start-up drift into the windows,
and the hold can open a few nanoseconds after the start. What drift is left
shows in drift_before_mhz.

The control voltage is searched in this deck, not in benches/vco_free.sp.
Each mismatch sample draws its devices in netlist order, so another deck is
another sample, and its free-running frequency lay 40 MHz away at tt.
"""

import numpy as np

from hallock import bench, freq, preset

DECK = "benches/step.sp"
F_TARGET = 5.2e9
TOLERANCE = 2e6
# the figures of the VCO benches are taken within 5 MHz of 5.2 GHz; the run before the opening
# sits up to 2.5 MHz below the search's last run at tt
BEFORE_TOLERANCE = 5e6
STEP = 6e-12
T_REF = 1 / 81.25e6
# the controller opens the hold on a falling reference edge and disables the pump on the
# rising edge after it
PUMP_OFF = T_REF / 2

# search runs: the first from rest, the others from the state of the run before
VCTRL_START = 0.48
KICK = 10e-3
FIRST_STOP = 40e-9
NEXT_STOP = 9e-9
SEARCH_WINDOW = 7e-9
SEARCH_COUNT = 5
GAIN = 1.0e9

# step run; the bias loops settle from rest with a time constant near 12 ns at tt and
# 16 ns at slow_hot, so the window before the opening starts some 70 ns after the
# first run's start, and ends GUARD ahead of the hold's edge, since the controller's
# edges are breakpoints and the steps that follow them are shorter
LEAD = 15e-9
WINDOW = 20e-9
GUARD = 0.5e-9
SETTLE = 30e-9
T_OPEN = LEAD + WINDOW + GUARD
STOP = T_OPEN + PUMP_OFF + SETTLE + WINDOW + 1e-9

# nodes that a snapshot treats apart
COIL = "xcoil.loss"
FILTER = "xhold.c1_top"
PUMP = "cp_out"
ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2}


# netlist nodes

def statements(text):
    """Netlist lines with continuations joined, comments and control sections dropped."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.strip()
        lower = line.lower()
        if lower.startswith(".control"):
            control = True
        if control:
            control = not lower.startswith(".endc")
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def circuit(text):
    """(subcircuits, top) of a netlist. A subcircuit maps its name to (ports, elements),
    and an element is (name, kind, nodes, subcircuit); kit subcircuits stay leaves."""
    subcircuits, top, body = {}, [], None
    for line in statements(text):
        words = line.lower().split()
        kind = words[0][0]
        if words[0] == ".subckt":
            body = []
            subcircuits[words[1]] = ([w for w in words[2:] if "=" not in w], body)
        elif words[0] == ".ends":
            body = None
        elif kind == "x":
            nodes = [w for w in words[1:] if "=" not in w]
            (top if body is None else body).append((words[0], kind, nodes[:-1], nodes[-1]))
        elif kind in ELEMENT_NODES:
            nodes = words[1:1 + ELEMENT_NODES[kind]]
            (top if body is None else body).append((words[0], kind, nodes, None))
    return subcircuits, top


def held_nodes(text):
    """Nodes whose voltages a run can start from, by their flattened names, in a
    netlist without its title line.

    Nodes on an ideal voltage source are left out, and so is the second node
    of every inductor: an inductor is a short in the operating point, so two
    held ends would set its current from the difference of two rounded
    voltages.
    """
    subcircuits, top = circuit(text)
    nodes, left_out = set(), {"0"}

    def visit(elements, prefix, ports):
        for name, kind, pins, model in elements:
            outer = [ports[pin] if pin in ports else pin if pin == "0" else prefix + pin
                     for pin in pins]
            nodes.update(outer)
            if kind == "v":
                left_out.update(outer)
            elif kind == "l":
                left_out.add(outer[1])
            elif kind == "x" and model in subcircuits:
                inner, body = subcircuits[model]
                if len(inner) != len(outer):
                    raise ValueError(f"{name}: {len(outer)} nodes for the {len(inner)} ports of {model}")
                visit(body, f"{prefix}{name}.", dict(zip(inner, outer)))

    visit(top, "", {})
    return sorted(nodes - left_out)


# a run's state

def last_zero(t, v):
    """Time of the last zero crossing of v, either way."""
    times = np.concatenate((freq.crossings(t, v), freq.crossings(t, v, rising=False)))
    if len(times) == 0:
        raise ValueError("no zero crossing")
    return float(times.max())


def last_cycles(t, tank, before, count=4):
    """Start and end of the last count whole tank cycles before the time before."""
    times = freq.crossings(t, tank)
    times = times[times <= before]
    if len(times) < count + 1:
        raise ValueError(f"{len(times)} rising crossings before {before!r} s, {count + 1} needed")
    return times[-count - 1], times[-1]


def mean_over(t, v, start, stop):
    """Mean of v over exactly [start, stop], the ends interpolated."""
    inside = (t > start) & (t < stop)
    if not start < stop or t[0] > start or t[-1] < stop:
        raise ValueError(f"no samples cover [{start:.4g}, {stop:.4g}] s")
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return np.trapezoid(values, times) / (stop - start)


def cubic(t, v, at):
    """v at time at, by the cubic through the four samples around it; a straight line
    between samples 6 ps apart misses a node that ripples at twice the carrier by
    tenths of a millivolt."""
    index = int(np.clip(np.searchsorted(t, at) - 2, 0, len(t) - 4))
    times, values = t[index:index + 4], v[index:index + 4]
    result = 0.0
    for k in range(4):
        others = np.delete(times, k)
        result += values[k] * np.prod((at - others) / (times[k] - others))
    return float(result)


def snapshot(data, nodes, vctrl=None):
    """Node voltages to start the next run from, taken where the coil's own voltage
    crosses zero, so that the held tank sets the coil's current through its loss.

    C1 is set to the mean of the control voltage, so that both capacitors start
    at one voltage. Given vctrl, the control node and the pump output behind the
    closed hold move there with their ripple. Moving the control node leaves the
    varactors' charge off its mean for the new voltage, which pushes the node by
    up to a tenth of the move in the first nanoseconds, so a run that must not
    drift keeps the control node where it was."""
    t = data["time"]
    at = last_zero(t, data["v(tank_p)"] - data[f"v({COIL})"])
    values = {node: cubic(t, data[f"v({node})"], at) for node in nodes}
    start, stop = last_cycles(t, data["v(tank_p)"] - data["v(tank_n)"], at)
    mean = mean_over(t, data["v(vctrl)"], start, stop)
    if vctrl is not None:
        for node in ("vctrl", PUMP):
            values[node] += vctrl - mean
        mean = vctrl
    values[FILTER] = mean
    return values


def initial_conditions(values, per_line=6):
    items = [f"v({node})={value:.7g}" for node, value in values.items()]
    return [("+ " if first else ".ic ") + " ".join(items[first:first + per_line])
            for first in range(0, len(items), per_line)]


def saved(nodes, per_line=8):
    """Lines that write the held nodes and the coil's inner node to state.dat."""
    names = [f"v({node})" for node in [*nodes, COIL]]
    lines = [("+ " if first else ".save ") + " ".join(names[first:first + per_line])
             for first in range(0, len(names), per_line)]
    return lines + [".control", "wrdata state.dat " + " ".join(names), ".endc"]


# search

def next_vctrl(points, target=F_TARGET, gain=GAIN):
    """Control voltage for target from the (vctrl, frequency) points measured so far:
    along the assumed gain from one point, then by secant through the last two."""
    v_last, f_last = points[-1]
    slope = gain
    if len(points) > 1:
        v_before, f_before = points[-2]
        if v_last == v_before or f_last == f_before:
            raise preset.PresetError(f"no slope between {points[-2]} and {points[-1]}")
        slope = (f_last - f_before) / (v_last - v_before)
    if not slope > 0:
        raise preset.PresetError(f"frequency falls with control voltage: {points[-2:]}")
    return v_last + (target - f_last) / slope


def search(corner, code, nodes):
    """The state of a run whose free-running frequency lies within TOLERANCE of F_TARGET."""
    pins = preset.pins(code)
    vctrl, data, points = VCTRL_START, None, []
    for count in range(1, SEARCH_COUNT + 1):
        cold = data is None
        stop = FIRST_STOP if cold else NEXT_STOP
        params = {**pins, "vctrl_preset": f"{vctrl:.6f}", "t_open": "1u",
                  "t_pump_off": f"{PUMP_OFF * 1e9:.6f}n", "tstep": f"{STEP * 1e12:g}p",
                  "tstop": f"{stop * 1e9:g}n", "tsave": f"{(stop - SEARCH_WINDOW - 0.5e-9) * 1e9:g}n"}
        extra = saved(nodes)
        if cold:
            params["ikick"] = f"{KICK:g}"
        else:
            extra += initial_conditions(snapshot(data, nodes, vctrl))
        _, folder = corner.run(DECK, f"search{count}", params, extra=extra)

        data = freq.load(folder / "state.dat")
        t = data["time"]
        equal_steps(t, stop - SEARCH_WINDOW, stop)
        times = freq.window(t, data["v(tank_p)"] - data["v(tank_n)"], stop - SEARCH_WINDOW, stop)
        found = (len(times) - 1) / (times[-1] - times[0])
        mean = mean_over(t, data["v(vctrl)"], times[0], times[-1])
        points.append((mean, found))
        print(f"step: search run {count}, vctrl {mean:.5f} V gives {found / 1e9:.5f} GHz")
        if abs(found - F_TARGET) <= TOLERANCE:
            return data
        vctrl = next_vctrl(points)
        if not 0 < vctrl < corner.vdd:
            raise preset.PresetError(f"{F_TARGET / 1e9:g} GHz needs vctrl {vctrl:.3f} V, outside the supply")
    raise preset.PresetError(f"not within {TOLERANCE / 1e6:g} MHz of {F_TARGET / 1e9:g} GHz "
                             f"after {SEARCH_COUNT} runs: {points}")


# measurement

def opening_edges(t, close, cp_en, vdd, delay=PUMP_OFF):
    """Times of the hold opening and of the pump turning off, checked for the controller's order."""
    t_open = freq.edge(t, close, vdd / 2, rising=False)
    t_off = freq.edge(t, cp_en, vdd / 2, rising=False)
    if not 0.9 * delay < t_off - t_open < 1.1 * delay:
        raise ValueError(f"pump off {(t_off - t_open) * 1e9:.3f} ns after the hold opened, "
                         f"not half a reference period ({delay * 1e9:.3f} ns)")
    return t_open, t_off


def windows(t_open, t_off, window=WINDOW, guard=GUARD, settle=SETTLE):
    """The (start, stop) spans before and after the opening."""
    return (t_open - guard - window, t_open - guard), (t_off + settle, t_off + settle + window)


def frequency_step(t, tank, t_open, t_off, window=WINDOW, guard=GUARD, settle=SETTLE):
    """(before, after) frequencies around the opening, in Hz."""
    spans = windows(t_open, t_off, window, guard, settle)
    return tuple(freq.frequency(t, tank, *span) for span in spans)


def drift(t, tank, span):
    """Frequency over the second half of span less that over the first half, in Hz."""
    start, stop = span
    middle = (start + stop) / 2
    return freq.frequency(t, tank, middle, stop) - freq.frequency(t, tank, start, middle)


def equal_steps(t, start, stop, step=STEP):
    """Fail unless every time step inside [start, stop] is step; the last step of a run,
    which lands on its stop time, is left out."""
    inside = t[(t >= start) & (t <= stop)]
    if t[-1] <= stop:
        inside = inside[:-1]
    if len(inside) < 2:
        raise ValueError(f"no time steps in [{start:.4g}, {stop:.4g}] s")
    worst = float(np.max(np.abs(np.diff(inside) / step - 1)))
    if worst > 1e-3:
        raise ValueError(f"time steps in [{start:.4g}, {stop:.4g}] s differ from {step:g} s "
                         f"by up to {worst:.1%}")


def main():
    corner = bench.Corner()
    code = corner.band
    print(f"step: band {code} for process {corner.process} with {corner.capacitors} capacitors")
    _, deck = corner.compose(DECK).split("\n", 1)
    nodes = held_nodes(deck + corner.netlist.read_text())
    start = snapshot(search(corner, code, nodes), nodes)
    vctrl = start[FILTER]

    params = {
        **preset.pins(code),
        "vctrl_preset": f"{vctrl:.6f}",
        "t_open": f"{T_OPEN * 1e9:g}n",
        "t_pump_off": f"{PUMP_OFF * 1e9:.6f}n",
        "tstep": f"{STEP * 1e12:g}p",
        "tstop": f"{STOP * 1e9:g}n",
        "tsave": f"{(LEAD - 1e-9) * 1e9:g}n",
    }
    _, folder = corner.run(DECK, "step", params, extra=initial_conditions(start))

    data = freq.load(folder / "tank.dat")
    t = data["time"]
    tank = data["v(tank_p)"] - data["v(tank_n)"]
    t_open, t_off = opening_edges(t, data["v(close)"], data["v(cp_en)"], corner.vdd)
    ahead, behind = windows(t_open, t_off)
    for span in (ahead, behind):
        equal_steps(t, *span)
    before, after = frequency_step(t, tank, t_open, t_off)
    if abs(before - F_TARGET) > BEFORE_TOLERANCE:
        raise SystemExit(f"step: {before / 1e9:.5f} GHz before the opening, not within "
                         f"{BEFORE_TOLERANCE / 1e6:g} MHz of {F_TARGET / 1e9:g} GHz")
    vctrl_wave = data["v(vctrl)"]
    vctrl_step = mean_over(t, vctrl_wave, *behind) - mean_over(t, vctrl_wave, *ahead)

    print(f"step: hold opened at {t_open * 1e9:.3f} ns, pump off at {t_off * 1e9:.3f} ns")
    print(f"step_mhz = {(after - before) / 1e6:.4f}")
    print(f"f_before_ghz = {before / 1e9:.6f}")
    print(f"f_after_ghz = {after / 1e9:.6f}")
    print(f"drift_before_mhz = {drift(t, tank, ahead) / 1e6:.4f}")
    print(f"vctrl_step_mv = {vctrl_step * 1e3:.4f}")
    print(f"vctrl_preset = {vctrl:.6f}")
    print(f"band = {code}")
    bench.print_usage()


if __name__ == "__main__":
    main()
