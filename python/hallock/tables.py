"""gm/ID and gate-delay tables of the sg13_lv devices, made with ngspice.

    python -m hallock.tables [--out build/tables] [--corner tt ...]

Writes one CSV a device, length and corner: gm/ID, current density, output
conductance and capacitances per um of width against Vgs at a fixed Vds, and one
CSV a corner of fan-out-of-4 inverter delay. The sizing scripts read these files.
"""

import argparse
import pathlib

import numpy as np

from hallock import spice

WIDTH_UM = 10.0
LENGTHS_UM = (0.13, 0.26, 0.5, 1.0)
VDS = (0.3, 0.6)
FIELDS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cjd", "fug", "vth")


def gmid_deck(device, length, vds, corner):
    instance = "n.xm.nsg13_lv_nmos" if device == "nmos" else "n.xm.nsg13_lv_pmos"
    sign = 1 if device == "nmos" else -1
    saves = " ".join(f"@{instance}[{f}]" for f in FIELDS)
    return f"""gm/ID table {device} l={length}u vds={vds}
{spice.header(corner)}
xm d g s 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u
vd d 0 {sign * vds}
vg g 0 0
vs s 0 0
.control
save {saves}
dc vg 0 {sign * 1.2} {sign * 0.005}
wrdata table.dat {saves}
.endc
.end
"""


def gmid_table(device, length, vds, corner, work):
    folder = pathlib.Path(work) / f"{device}_{length}_{vds}_{corner}"
    spice.run(gmid_deck(device, length, vds, corner), folder)
    raw = np.loadtxt(folder / "table.dat")
    vgs = np.abs(raw[:, 0])
    columns = {"vgs": vgs}
    for index, name in enumerate(FIELDS):
        columns[name] = np.abs(raw[:, 2 * index + 1])
    width = WIDTH_UM
    out = {
        "vgs": vgs,
        "id_per_um": columns["ids"] / width,
        "gm_id": columns["gm"] / np.maximum(columns["ids"], 1e-15),
        "gm_gds": columns["gm"] / np.maximum(columns["gds"], 1e-15),
        "cgg_per_um": (columns["cgg"] + columns["cgsol"] + columns["cgdol"]) / width,
        "cgd_per_um": columns["cgdol"] / width,
        "cjd_per_um": columns["cjd"] / width,
        "ft": columns["fug"],
        "vth": columns["vth"],
    }
    return out


def delay_deck(corner):
    half = spice.CORNERS[corner]["vdd"] / 2
    return f"""fan-out-of-4 inverter delay
{spice.header(corner)}
.subckt inv a y vdd vss wn=1u
xp y a vdd vdd sg13_lv_pmos w={{2*wn}} l=0.13u
xn y a vss vss sg13_lv_nmos w={{wn}} l=0.13u
.ends
vdd vdd 0 {{vdd}}
vin in 0 pulse(0 {{vdd}} 100p 20p 20p 1n 2n)
x1 in a vdd 0 inv wn=1u
x2 a b vdd 0 inv wn=4u
x3 b c vdd 0 inv wn=16u
x4 c d vdd 0 inv wn=64u
.tran 1p 3n
.control
run
meas tran tphl trig v(a) val={half} rise=1 targ v(b) val={half} fall=1
meas tran tplh trig v(a) val={half} fall=1 targ v(b) val={half} rise=1
echo "fo4_ps = $&tphl $&tplh" > delay.txt
.endc
.end
"""


def delay_table(corner, work):
    folder = pathlib.Path(work) / f"fo4_{corner}"
    spice.run(delay_deck(corner), folder)
    text = (folder / "delay.txt").read_text().split("=")[1].split()
    fall, rise = (float(value) * 1e12 for value in text)
    return {"fo4_fall_ps": fall, "fo4_rise_ps": rise}


def write_csv(path, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path, data, delimiter=",", header=",".join(names), comments="", fmt="%.6g")


def load(device, length, corner="tt", vds=0.6, folder="build/tables"):
    path = pathlib.Path(folder) / f"{device}_l{length}_vds{vds}_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path}: run python -m hallock.tables first")
    data = np.genfromtxt(path, delimiter=",", names=True)
    return {name: data[name] for name in data.dtype.names}


def at_gm_id(table, gm_id):
    """Interpolate every column at one gm/ID, on the strong-inversion side."""
    order = np.argsort(table["gm_id"])
    valid = table["vgs"][order] > 0.2
    x = table["gm_id"][order][valid]
    return {name: float(np.interp(gm_id, x, values[order][valid])) for name, values in table.items()}


def at_density(table, id_per_um):
    order = np.argsort(table["id_per_um"])
    x = table["id_per_um"][order]
    return {name: float(np.interp(id_per_um, x, values[order])) for name, values in table.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corner", nargs="*", default=list(spice.CORNERS))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    work = out / "runs"
    out.mkdir(parents=True, exist_ok=True)
    for corner in args.corner:
        for device in ("nmos", "pmos"):
            for length in LENGTHS_UM:
                for vds in VDS:
                    table = gmid_table(device, length, vds, corner, work)
                    write_csv(out / f"{device}_l{length}_vds{vds}_{corner}.csv", table)
        delays = delay_table(corner, work)
        write_csv(out / f"fo4_{corner}.csv", {k: np.array([v]) for k, v in delays.items()})
        print(f"{corner}: fo4 fall {delays['fo4_fall_ps']:.1f} ps, rise {delays['fo4_rise_ps']:.1f} ps")


if __name__ == "__main__":
    main()
