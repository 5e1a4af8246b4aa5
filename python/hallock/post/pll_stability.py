"""Phase margin of the closed loop from the runs of hallock.command.pll_stability.

The open-loop gain is Icp Z(s) Kvco / (N s) exp(-s T_ref / 2): the pump current
into the filter's measured impedance at vctrl, the VCO gain in Hz/V at the
locking control voltage, the divide-by-64, and the PFD's half-period lag. The
margin is the smaller of the two taken with the up and the down current.
"""

import math
import pathlib

import numpy as np

from hallock import freq

DIVIDE = 64
F_REF = 81.25e6
UP_WINDOW = (3.5e-9, 5e-9)
DN_WINDOW = (26.5e-9, 28e-9)
# the fit only reports the parts; it stops at 5 MHz, twice the crossover, because the
# varactors' channels, near threshold at a low locking vctrl, add a loss above that which the
# model leaves out (2.1 to 2.8% at 10 MHz at the slow corners with best-case capacitors)
FIT_MAX_HZ = 5e6
FIT_TOLERANCE = 0.02


def open_loop(f, z, icp, kvco, divide=DIVIDE, f_ref=F_REF):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * np.asarray(z) * kvco / (divide * s) * np.exp(-s / (2 * f_ref))


def margin(f, z, icp, kvco, divide=DIVIDE, f_ref=F_REF, points_per_decade=2000):
    """(phase margin in degrees, crossover in Hz) of the loop through impedance z(f)."""
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.ndim != 1 or f.shape != z.shape or len(f) < 3 or np.any(np.diff(f) <= 0):
        raise ValueError("impedance needs at least 3 points at rising frequencies")
    if icp <= 0 or kvco <= 0:
        raise ValueError(f"pump current {icp} A and vco gain {kvco} Hz/V must be positive")

    log_f = np.log10(f)
    fine = np.linspace(log_f[0], log_f[-1], int((log_f[-1] - log_f[0]) * points_per_decade) + 2)
    magnitude = np.interp(fine, log_f, np.log(np.abs(z)))
    phase = np.interp(fine, log_f, np.unwrap(np.angle(z)))
    f_fine = 10 ** fine
    gain = open_loop(f_fine, np.exp(magnitude + 1j * phase), icp, kvco, divide, f_ref)

    above = np.abs(gain) >= 1
    falling = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falling) != 1 or np.any(~above[:falling[0] + 1]):
        raise ValueError(f"gain must cross unity once, falling, inside "
                         f"{f[0]:.3g} to {f[-1]:.3g} Hz")
    index = falling[0]
    low, high = np.log(np.abs(gain[index])), np.log(np.abs(gain[index + 1]))
    share = low / (low - high)
    crossover = 10 ** (fine[index] + share * (fine[index + 1] - fine[index]))
    angle = np.unwrap(np.angle(gain))
    at_crossover = angle[index] + share * (angle[index + 1] - angle[index])
    return 180 + np.degrees(at_crossover), crossover


def filter_admittance(f, c_vctrl, r, c1):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return s * c_vctrl + s * c1 / (1 + s * r * c1)


def fit_filter(f, y, f_max=FIT_MAX_HZ):
    """(c_vctrl, r, c1) of y = s c_vctrl + s c1 / (1 + s r c1), fitted below f_max."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    keep = f <= f_max
    f, y = f[keep], y[keep]
    if len(f) < 6:
        raise ValueError(f"{len(f)} admittance points below {f_max:.3g} Hz, at least 6 needed")
    omega = 2 * np.pi * f
    c_total = y[0].imag / omega[0]
    r = 1 / y[-1].real if y[-1].real > 0 else -1
    c_vctrl = y[-1].imag / omega[-1]
    if not (c_total > c_vctrl > 0 and r > 0):
        raise ValueError("admittance is not that of a series rc beside a capacitance")

    params = np.log([c_vctrl, r, c_total - c_vctrl])
    for _ in range(50):
        model = filter_admittance(f, *np.exp(params))
        residual = np.concatenate([((y - model) / np.abs(y)).real, ((y - model) / np.abs(y)).imag])
        jacobian = np.empty((len(residual), 3))
        for k in range(3):
            step = np.zeros(3)
            step[k] = 1e-6
            moved = filter_admittance(f, *np.exp(params + step))
            change = (moved - model) / np.abs(y)
            jacobian[:, k] = -np.concatenate([change.real, change.imag]) / 1e-6
        update = np.linalg.lstsq(jacobian, -residual, rcond=None)[0]
        params = params + np.clip(update, -1, 1)
        if np.max(np.abs(update)) < 1e-9:
            break
    fitted = np.exp(params)
    error = np.max(np.abs(y - filter_admittance(f, *fitted)) / np.abs(y))
    if error > FIT_TOLERANCE:
        raise ValueError(f"filter fit misses the admittance by {100 * error:.1f}%")
    return tuple(fitted)


def load_admittance(path):
    data = freq.load(path)
    for name in ("y_re", "y_im"):
        if name not in data:
            raise ValueError(f"{path}: no {name}")
    return data[next(iter(data))], data["y_re"] + 1j * data["y_im"]


def pump_currents(path, up_window=UP_WINDOW, dn_window=DN_WINDOW):
    """(up current, down current, mean vctrl) from the held-command run, both positive."""
    data = freq.load(path)
    t = data["time"]
    current, vctrl = data["i(vpump)"], data["v(vctrl_pump)"]
    up, dn = data["v(up)"], data["v(dn)"]
    high = max(np.max(up), np.max(dn)) / 2
    results = []
    for (start, stop), on, off in ((up_window, up, dn), (dn_window, dn, up)):
        inside = (t >= start) & (t <= stop)
        if t[0] > start or t[-1] < stop or np.count_nonzero(inside) < 3:
            raise ValueError(f"{path}: data does not cover [{start:.3g}, {stop:.3g}] s")
        if np.any(on[inside] < high) or np.any(off[inside] > high):
            raise ValueError(f"{path}: commands not held over [{start:.3g}, {stop:.3g}] s")
        results.append(np.mean(current[inside]))
    i_up, i_dn = results[0], -results[1]
    if i_up <= 0 or i_dn <= 0:
        raise ValueError(f"{path}: up {i_up:.3g} A and down {i_dn:.3g} A have the wrong sign")
    inside = ((t >= up_window[0]) & (t <= up_window[1])) | ((t >= dn_window[0]) & (t <= dn_window[1]))
    return i_up, i_dn, float(np.mean(vctrl[inside]))


def worst_margin(f, z, currents, kvco):
    """Smallest margin over the given pump currents: (margin, crossover, current)."""
    results = [margin(f, z, icp, kvco) + (icp,) for icp in currents]
    return min(results, key=lambda result: result[0])


def vco_gain(levels, frequencies):
    """Slope in Hz/V between two free-running runs at the control voltages levels."""
    (v_low, v_high), (f_low, f_high) = levels, frequencies
    values = (v_low, v_high, f_low, f_high)
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"levels {levels!r} and frequencies {frequencies!r} must be finite")
    if v_low == v_high:
        raise ValueError(f"both runs at {v_low!r} V give no slope")
    kvco = (f_high - f_low) / (v_high - v_low)
    if kvco <= 0:
        raise ValueError(f"vco gain {kvco / 1e9:.4f} GHz/V is not positive")
    return kvco


def loop_figures(folder, kvco):
    """Margin and filter figures from pump.dat and vctrl_ac.dat in folder, at VCO gain kvco."""
    folder = pathlib.Path(folder)
    i_up, i_dn, vctrl_mean = pump_currents(folder / "pump.dat")
    f, y = load_admittance(folder / "vctrl_ac.dat")
    c_vctrl, r, c1 = fit_filter(f, y)
    phase_margin, crossover, icp = worst_margin(f, 1 / y, (i_up, i_dn), kvco)
    return {
        "phase_margin_deg": phase_margin,
        "crossover_mhz": crossover / 1e6,
        "icp_ua": icp * 1e6,
        "icp_up_ua": i_up * 1e6,
        "icp_dn_ua": i_dn * 1e6,
        "pump_vctrl_v": vctrl_mean,
        "c_vctrl_pf": c_vctrl * 1e12,
        "r_filter_kohm": r / 1e3,
        "c1_pf": c1 * 1e12,
    }
