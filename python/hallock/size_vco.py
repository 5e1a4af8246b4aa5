"""Sizing of the VCO core, its tank and the bias block from the gm/ID tables.

    python -m hallock.size_vco [--tables build/tables] [--no-noise]

Prints each device's width from its current density, the tank capacitance
budget against 2.0 nH at 5.2 GHz, the start-up loop gain expected at every
corner, and the start-up noise current from a .noise run of coil and tank.
The comments in cells/vco_core.spice, cells/vco_tank.spice and
cells/bias.spice quote these numbers.
"""

import argparse
import math
import pathlib
import tempfile

import numpy as np

from hallock import spice, tables

F0 = 5.2e9
L_COIL = 2.0e-9
Q_COIL = 10.0
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")

# currents
TAIL = 2.0e-3
INJECTION = 0.25e-3
REPLICA = 25e-6
REFERENCE = 100e-6
PMOS_LEVEL = 0.16

# current densities, A per um
DENSITY = {
    "tail": 1.25e-6,
    "nmos_pair": 15.6e-6,
    "pmos_pair": 8.3e-6,
    "injection": 10e-6,
}
LENGTH = {"tail": 0.13, "nmos_pair": 0.13, "pmos_pair": 0.13, "injection": 0.13}
DEVICE = {"tail": "pmos", "nmos_pair": "nmos", "pmos_pair": "pmos", "injection": "nmos"}

# capacitor ratios
PMOS_COUPLING = 4.2     # coupling capacitor over the pmos gate capacitance
INJECTION_COUPLING = 200e-15
CMIM = 1.5e-15          # F per um2

# tank, differential fF
VARACTOR_SWING = 63.0
BAND_LSB = 21.6
TAP = 15.0
WIRING = 40.0
PLATES = 30.0


def tank_capacitance():
    """Differential capacitance that tunes L_COIL to F0."""
    return 1 / ((2 * math.pi * F0) ** 2 * L_COIL)


def coil_conductance():
    """Parallel loss of the coil at F0, differential."""
    return 1 / (Q_COIL * 2 * math.pi * F0 * L_COIL)


def point(name, corner, folder):
    table = tables.load(DEVICE[name], LENGTH[name], corner=corner, vds=0.6, folder=folder)
    return tables.at_density(table, DENSITY[name])


def widths():
    currents = {
        "tail": TAIL,
        "nmos_pair": (TAIL - 2 * INJECTION) / 2,
        "pmos_pair": TAIL / 2,
        "injection": INJECTION,
    }
    return {name: currents[name] / DENSITY[name] for name in currents}, currents


def pair_capacitance(op, width, coupled=False):
    """Differential capacitance of a cross-coupled pair of two devices, fF."""
    cgd = op["cgd_per_um"] * width
    cgs = (op["cgg_per_um"] - op["cgd_per_um"]) * width
    cjd = op["cjd_per_um"] * width
    if not coupled:
        return (2 * cgd + (cgs + cjd) / 2) * 1e15
    cc = PMOS_COUPLING * op["cgg_per_um"] * width
    gate = cc * cgs / (cc + cgs)
    k = cc / (cc + op["cgg_per_um"] * width)
    return (gate / 2 + cjd / 2 + cgd * (1 + k)) * 1e15


def loop_gain(corner, folder):
    w, currents = widths()
    n = point("nmos_pair", corner, folder)
    p = point("pmos_pair", corner, folder)
    i = point("injection", corner, folder)
    k = PMOS_COUPLING / (PMOS_COUPLING + 1)
    gm_n = n["gm_id"] * currents["nmos_pair"]
    gm_p = p["gm_id"] * currents["pmos_pair"]
    gds = (gm_n / n["gm_gds"] + gm_p / p["gm_gds"]
           + i["gm_id"] * INJECTION / i["gm_gds"])
    negative = (gm_n + k * gm_p) / 2 - gds / 2
    # tank loss other than the coil: varactors, band switches, bias resistors, tap
    load = coil_conductance() * 1.12
    return negative / load, negative, load


def noise_current():
    """Current noise density that coil and tank put across the tank at F0, A/rtHz."""
    root = pathlib.Path(__file__).resolve().parents[2]
    cells = (root / "cells" / "vco_tank.spice").read_text()
    coil = (root / "models" / "coil.spice").read_text()
    deck = f"""tank noise
{spice.header("tt")}
{cells}
{coil}
vbias vbias 0 0.80
vctrl vctrl 0 0.55
vband0 band0 0 {{vdd}}
vband1 band1 0 0
xtank tank_p tank_n vctrl band0 band1 vbias 0 vco_tank
xcoil tank_p tank_n coil
iin tank_n tank_p dc 0 ac 1
.control
noise v(tank_p,tank_n) iin lin 3 {F0 * 0.99} {F0 * 1.01}
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        spice.run(deck, folder)
        data = np.loadtxt(pathlib.Path(folder) / "noise.dat")
    return float(data[1, 1])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--no-noise", action="store_true")
    args = parser.parse_args()

    w, currents = widths()
    print("devices at tt")
    for name in ("tail", "nmos_pair", "pmos_pair", "injection"):
        op = point(name, "tt", args.tables)
        gm = op["gm_id"] * currents[name]
        print(f"  {name:10s} {DEVICE[name]} l={LENGTH[name]}u  {currents[name] * 1e3:.3f} mA "
              f"at {DENSITY[name] * 1e6:.1f} uA/um: w = {w[name]:.0f} um, vgs {op['vgs']:.3f} V, "
              f"gm/id {op['gm_id']:.1f}, gm {gm * 1e3:.2f} mS")
    print(f"  replica    {REPLICA * 1e6:.0f} uA at the tail density: w = {REPLICA / DENSITY['tail']:.1f} um, "
          f"injection replica diode w = {w['injection'] * REPLICA / INJECTION:.1f} um, "
          f"return mirror 1:{REFERENCE / REPLICA:.0f} into {REFERENCE * 1e6:.0f} uA")
    op = point("pmos_pair", "tt", args.tables)
    cc = PMOS_COUPLING * op["cgg_per_um"] * w["pmos_pair"]
    print(f"  pmos coupling {cc * 1e15:.0f} fF ({math.sqrt(cc / CMIM):.1f} um square)")
    op = point("injection", "tt", args.tables)
    cn = op["cgd_per_um"] * w["injection"]
    print(f"  injection coupling {INJECTION_COUPLING * 1e15:.0f} fF, neutralising {cn * 1e15:.1f} fF "
          f"({math.sqrt(cn / CMIM):.1f} um square)")

    print("headroom at slow_cold, 1.08 V")
    n = point("nmos_pair", "slow_cold", args.tables)
    p = point("pmos_pair", "slow_cold", args.tables)
    common = PMOS_LEVEL + p["vgs"]
    print(f"  tank {n['vgs']:.3f} V, pmos source {common:.3f} V, pmos vsd {common - n['vgs']:.3f} V, "
          f"tail vsd {1.08 - common:.3f} V")

    total = tank_capacitance() * 1e15
    n = point("nmos_pair", "tt", args.tables)
    p = point("pmos_pair", "tt", args.tables)
    i = point("injection", "tt", args.tables)
    pairs = pair_capacitance(n, w["nmos_pair"]) + pair_capacitance(p, w["pmos_pair"], coupled=True)
    injection = 2 * i["cgd_per_um"] * w["injection"] * 1e15 + i["cjd_per_um"] * w["injection"] * 1e15 / 2
    parts = {
        "cross-coupled pairs": pairs,
        "varactors at mid-range": 80.0,
        "band bank at code 1 or 2": 1.5 * BAND_LSB + 12.0,
        "injection drains and neutralisation": injection,
        "prescaler tap": TAP,
        "coupling capacitor plates": PLATES,
        "wiring": WIRING,
    }
    fixed = total - sum(parts.values())
    print(f"tank budget, differential, for {L_COIL * 1e9:.1f} nH at {F0 / 1e9:.1f} GHz: {total:.0f} fF")
    for name, value in parts.items():
        print(f"  {name:38s} {value:6.1f} fF")
    print(f"  {'fixed cap_cmim, the remainder':38s} {fixed:6.1f} fF")
    print("  the pairs' estimate counts each overlap at its full swing; the fixed capacitor in")
    print("  cells/vco_tank.spice is trimmed from the start-up bench's .ac instead (c_core_ff)")
    print(f"  varactor swing {VARACTOR_SWING:.0f} fF is {F0 * VARACTOR_SWING / total / 2 / 1e6:.0f} MHz, "
          f"band step {BAND_LSB:.1f} fF is {F0 * BAND_LSB / total / 2 / 1e6:.0f} MHz")

    print(f"start-up loop gain (coil {coil_conductance() * 1e3:.2f} mS, other tank loss 12%)")
    for corner in CORNERS:
        gain, negative, load = loop_gain(corner, args.tables)
        print(f"  {corner:10s} {20 * math.log10(gain):5.1f} dB  ({negative * 1e3:.2f} mS against {load * 1e3:.2f} mS)")

    if not args.no_noise:
        density = noise_current()
        sigma = density / math.sqrt(2 * 10e-12)
        print(f"start-up noise: {density * 1e12:.2f} pA/rtHz across the tank at {F0 / 1e9:.1f} GHz, "
              f"trrandom sigma {sigma * 1e6:.2f} uA held 10 ps")


if __name__ == "__main__":
    main()
