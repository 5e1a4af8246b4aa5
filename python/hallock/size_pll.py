"""Sizes of the prescaler, cml2cmos, PFD, charge pump and hold switch.

    python -m hallock.size_pll

Prints the numbers that the comments in cells/cml_div2.spice, cml2cmos.spice,
pfd.spice, cp.spice and hold.spice quote, from the gm/ID and FO4 tables.
"""

import math
import pathlib

import numpy as np

from hallock import spice, tables
from hallock.post import pll_stability

CORNERS = list(spice.CORNERS)
TABLES = pathlib.Path("build/tables")

# kit passives, fitted to ngspice runs of rppd and cap_cmim at tt
RPPD_SHEET = 260.0
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18

# prescaler
BIAS_UA = 25.0
STAGES_K = (11, 8, 6, 4)
STAGES_DATA = (2, 1, 1, 1)
STAGES_LATCH = (1, 2, 2, 2)
SWING = 0.5
PAIR_UM_PER_K = 0.625
COUPLING_F = 100e-15

# loop
ICP = 50e-6
R_FILTER = 25e3
C1 = 24e-12
C2 = 0.6e-12


def rppd(w_um, l_um):
    return RPPD_SHEET * l_um / (w_um + 0.012) + 70 / w_um


def rppd_length(w_um, ohms):
    return (ohms - 70 / w_um) * (w_um + 0.012) / RPPD_SHEET


def cmim(w_um, l_um):
    return CMIM_AREA * w_um * l_um + CMIM_EDGE * 2 * (w_um + l_um)


def cmim_side(farads):
    side = math.sqrt(farads / CMIM_AREA)
    for _ in range(5):
        side = math.sqrt((farads - CMIM_EDGE * 4 * side) / CMIM_AREA)
    return side


def fo4_ps(corner):
    data = np.genfromtxt(TABLES / f"fo4_{corner}.csv", delimiter=",", names=True)
    return float((data["fo4_fall_ps"] + data["fo4_rise_ps"]) / 2)


def trip_point(corner, ratio, length=0.26):
    """Input level at which an inverter's nmos and pmos carry equal current."""
    vdd = spice.CORNERS[corner]["vdd"]
    nmos = tables.load("nmos", length, corner=corner, vds=0.6, folder=TABLES)
    pmos = tables.load("pmos", length, corner=corner, vds=0.6, folder=TABLES)
    levels = np.linspace(0.2 * vdd, 0.8 * vdd, 601)
    i_n = np.interp(levels, nmos["vgs"], nmos["id_per_um"])
    i_p = ratio * np.interp(vdd - levels, pmos["vgs"], pmos["id_per_um"])
    return float(levels[np.argmin(np.abs(np.log(i_n / i_p)))]), vdd


def prescaler():
    print("cml_div2, per stage: tail k fingers of the 2u/0.5u diode")
    total = 0.0
    for k, data, latch in zip(STAGES_K, STAGES_DATA, STAGES_LATCH):
        latch_ua = BIAS_UA * k
        total += 2 * latch_ua
        pair = PAIR_UM_PER_K * k
        load = SWING / (latch_ua * 1e-6)
        print(f"  k={k:2d}: latch {latch_ua:5.0f} uA, clock pairs {pair:.2f} um, "
              f"data pairs {data * pair:.2f} um, latch pairs {latch * pair:.2f} um, "
              f"load {load:6.0f} ohm = rppd 1u x {rppd_length(1, load):.2f} um")
    print(f"  chain {total / 1000:.3f} mA nominal")

    density = BIAS_UA / 4 / PAIR_UM_PER_K
    print(f"  balanced clock: a device of width factor 1 carries {density:.1f} uA/um")
    for corner in CORNERS:
        table = tables.load("nmos", 0.13, corner=corner, vds=0.3, folder=TABLES)
        gains = []
        for factor in (1, 2):
            point = tables.at_density(table, density / factor * 1e-6)
            gains.append(f"x{factor}: gm/id {point['gm_id']:.1f}, gain {point['gm_id'] * SWING / 4:.2f}")
        print(f"  {corner:9s}: " + "; ".join(gains))

    side = cmim_side(COUPLING_F)
    clock_um = 2 * PAIR_UM_PER_K * STAGES_K[0]
    table = tables.at_density(tables.load("nmos", 0.13, corner="tt", vds=0.3, folder=TABLES), 10e-6)
    gate = clock_um * table["cgg_per_um"]
    series = COUPLING_F * gate / (COUPLING_F + gate)
    print(f"  tap: cap_cmim {side:.2f} um square ({cmim(side, side) * 1e15:.1f} fF), "
          f"{clock_um:.2f} um of clock gates ({gate * 1e15:.1f} fF), "
          f"{series * 1e15:.1f} fF a side, {series / 2 * 1e15:.1f} fF differential, "
          f"{COUPLING_F / (COUPLING_F + gate):.2f} of the tank swing at the gates")
    print(f"  tap bias rppd 0.5u x 20u = {rppd(0.5, 20) / 1e3:.1f} kohm, "
          f"common-mode sense 0.5u x 40u = {rppd(0.5, 40) / 1e3:.1f} kohm")


def converter():
    print("cml2cmos")
    side = 11.5
    feedback = 1360 * 29 / 0.5
    print(f"  coupling {cmim(side, side) * 1e15:.0f} fF, feedback rhigh {feedback / 1e3:.0f} kohm, "
          f"self-bias time constant about {feedback * cmim(side, side) / 2.5 * 1e9:.1f} ns")
    for corner in CORNERS:
        level, vdd = trip_point(corner, 2.2 / 0.5)
        print(f"  {corner:9s}: p/n 4.4 trip point {level:.3f} V, {level / vdd:.3f} of vdd")


def detector():
    print("pfd reset pulse: gate delays of the flip-flops and the reset nands, no rc")
    typical = fo4_ps("tt")
    for corner in CORNERS:
        print(f"  {corner:9s}: fo4 {fo4_ps(corner):.1f} ps, {fo4_ps(corner) / typical:.2f} of tt")
    print("  the pulse follows the fo4 spread, so it is widest at the slow corners")


def pump():
    print("charge pump mirrors")
    for device, length, finger_um, fingers, current in (("nmos", 1.0, 3.0, 5, 25e-6),
                                                         ("pmos", 0.5, 2.5, 6, 30e-6)):
        density = current / (finger_um * fingers)
        for corner in ("tt", "slow_cold"):
            table = tables.at_density(tables.load(device, length, corner=corner, vds=0.3,
                                                  folder=TABLES), density)
            print(f"  {device} {finger_um}u/{length}u x{fingers} at {density * 1e6:.2f} uA/um, "
                  f"{corner}: gm/id {table['gm_id']:.1f}, vdsat about "
                  f"{2 / table['gm_id']:.3f} V, vgs {table['vgs']:.3f} V")


def loop():
    print("hold and loop filter")
    print(f"  r: rppd 1u x {rppd_length(1, R_FILTER):.1f} um for {R_FILTER / 1e3:.0f} kohm")
    print(f"  c1: cap_cmim {cmim_side(C1):.1f} um square, c2: {cmim_side(C2):.1f} um square")
    f = np.logspace(4, 8, 200)
    for c_var in (0.25e-12, 0.5e-12):
        for kvco in (0.4e9, 0.8e9):
            y = pll_stability.filter_admittance(f, C2 + c_var, R_FILTER, C1)
            phase_margin, crossover = pll_stability.margin(f, 1 / y, ICP, kvco)
            print(f"  varactors {c_var * 1e12:.2f} pF, kvco {kvco / 1e9:.1f} GHz/V: "
                  f"margin {phase_margin:.1f} deg at {crossover / 1e6:.2f} MHz")


def main():
    prescaler()
    converter()
    detector()
    pump()
    loop()


if __name__ == "__main__":
    main()
