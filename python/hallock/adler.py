"""Injection path sized from Adler's equation.

    python -m hallock.adler [--corner tt] [--amplitude 0.7] [--q-loaded 6.9]

Adler's equation for a weakly injected LC oscillator gives the one-sided lock
range as

    f_lock = f0 / (2 Q_L) * (I_inj / I_osc),   I_osc = A / R_p

(Popplewell, "Low-Power RFIC Design Techniques for Self-Powered Wireless CMOS
Circuits with Integrated Antennas", section 5.1). The script sizes the LNA and
the injection pair from the gm/ID tables, simulates the match, the LNA with its
real load and the injected current with ngspice, and prints the chain from the
source to the lock range. Tank amplitude and loaded Q are the budget's unless
given from a VCO run.
"""

import argparse
import math
import pathlib

from hallock import spice, tables

F0 = 5.2e9
P_DBM = -45.0
R_SOURCE = 100.0
TANK_C = 468e-15
COIL_L = 2.0e-9
COIL_Q = 10.0

LNA_CURRENT = 0.75e-3
LNA_GM = 10e-3
INJ_CURRENT = 0.25e-3
INJ_DENSITY = 10e-6
TANK_DC = 0.55

ROOT = pathlib.Path(__file__).resolve().parents[2]


def source_amplitude():
    """Open-circuit differential amplitude of the source at P_DBM into R_SOURCE."""
    power = 1e-3 * 10 ** (P_DBM / 10)
    return math.sqrt(8 * R_SOURCE * power)


def device_sizes(corner):
    nmos = tables.load("nmos", 0.13, corner=corner, vds=0.6)
    gm_id = LNA_GM / LNA_CURRENT
    lna = tables.at_gm_id(nmos, gm_id)
    inj = tables.at_density(nmos, INJ_DENSITY)
    return {
        "lna_gm_id": gm_id,
        "lna_width_um": LNA_CURRENT / lna["id_per_um"],
        "lna_cgg_ff": LNA_CURRENT / lna["id_per_um"] * lna["cgg_per_um"] * 1e15,
        "inj_width_um": INJ_CURRENT / INJ_DENSITY,
        "inj_gm_ms": INJ_CURRENT * inj["gm_id"] * 1e3,
    }


def chain_deck(corner, amplitude):
    core = ROOT / "cells" / "vco_core.spice"
    load = f"""xcore tank_p tank_n lo_p lo_n en vb_vco vdd 0 vco_core
ib_vco vb_vco 0 dc 100u
vtp tank_p 0 dc {TANK_DC}
vtn tank_n 0 dc {TANK_DC}""" if core.exists() else """* stand-in for the injection pair input, until cells/vco_core.spice exists
clp lo_p 0 40f
cln lo_n 0 40f"""
    include_core = f".include {core}" if core.exists() else ""
    return f"""injection chain at {corner}
{spice.header(corner)}
.include {ROOT}/cells/lna.spice
.include {ROOT}/models/match.spice
{include_core}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vmute mute 0 0
ib_lna 0 vb_lna dc 50u
vsp sp 0 dc 0 ac {amplitude / 2}
vsn sn 0 dc 0 ac {-amplitude / 2}
rsp sp src_p {R_SOURCE / 2}
rsn sn src_n {R_SOURCE / 2}
xmatch src_p src_n in_p in_n match
xlna in_p in_n lo_p lo_n mute en vb_lna vdd 0 lna
{load}
.control
ac lin 1 {F0} {F0}
let vgate = mag(v(in_p) - v(in_n))
let vout = mag(v(lo_p) - v(lo_n))
echo "vgate = $&vgate"
echo "vout = $&vout"
{"let iinj = mag(i(vtp) - i(vtn)) / 2" if core.exists() else "let iinj = 0"}
echo "iinj = $&iinj"
.endc
.end
"""


def simulate(corner, amplitude):
    log = spice.run(chain_deck(corner, amplitude), ROOT / "build" / "adler" / corner)
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("vgate", "vout", "iinj"):
            values[parts[0].strip()] = float(parts[1])
    if set(values) != {"vgate", "vout", "iinj"}:
        raise RuntimeError(f"chain run at {corner} printed {sorted(values)}")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=list(spice.CORNERS))
    parser.add_argument("--amplitude", type=float, default=0.7,
                        help="differential tank amplitude, V peak (budget 0.7 at tt)")
    parser.add_argument("--q-loaded", type=float, default=6.9,
                        help="loaded tank Q (budget 6.9)")
    args = parser.parse_args()

    sizes = device_sizes(args.corner)
    vs = source_amplitude()
    sim = simulate(args.corner, vs)
    r_p = args.q_loaded / (2 * math.pi * F0 * TANK_C)
    injected_v = sim["iinj"] * r_p
    ratio = injected_v / args.amplitude
    lock = F0 / (2 * args.q_loaded) * ratio / math.sqrt(max(1 - ratio**2, 1e-12))

    print(f"corner {args.corner}")
    print(f"lna gain pair: gm/ID {sizes['lna_gm_id']:.1f}, {sizes['lna_width_um']:.0f} um a side, "
          f"Cgg {sizes['lna_cgg_ff']:.0f} fF")
    print(f"injection pair: {sizes['inj_width_um']:.0f} um a side at 10 uA/um, "
          f"gm {sizes['inj_gm_ms']:.2f} mS a side (tables)")
    print(f"match series coil for the gate: {1e9 / ((2 * math.pi * F0) ** 2 * sizes['lna_cgg_ff'] * 1e-15):.2f} nH "
          f"(Cgg alone; the cell's value also tunes Miller and blocking capacitance)")
    print()
    print(f"{'stage':<34}{'value':>12}")
    print(f"{'source, open circuit, diff peak':<34}{vs * 1e3:>10.2f} mV")
    print(f"{'match gain, gate over Vs/2':<34}{sim['vgate'] / (vs / 2):>12.2f}")
    print(f"{'gate, diff peak':<34}{sim['vgate'] * 1e3:>10.2f} mV")
    print(f"{'lna gain with its real load':<34}{sim['vout'] / sim['vgate']:>12.2f}")
    print(f"{'lna output, diff peak':<34}{sim['vout'] * 1e3:>10.2f} mV")
    print(f"{'injected current, diff peak':<34}{sim['iinj'] * 1e6:>10.2f} uA")
    print(f"{'loaded tank resistance':<34}{r_p:>10.0f} ohm")
    print(f"{'injected voltage, diff peak':<34}{injected_v * 1e3:>10.2f} mV")
    print(f"{'tank amplitude, diff peak':<34}{args.amplitude * 1e3:>10.0f} mV")
    print(f"{'loaded Q':<34}{args.q_loaded:>12.2f}")
    print(f"{'lock range, one side (Adler)':<34}{lock / 1e6:>10.2f} MHz")


if __name__ == "__main__":
    main()
