"""Hand runs of ngspice on the SG13G2 models, outside signoff."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# the corners of the specification, as the locked limits name them
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, rc="typ"),
    "slow_hot": dict(process="ss", vdd=1.08, temp=85, rc="wcs"),
    "slow_cold": dict(process="ss", vdd=1.08, temp=0, rc="wcs"),
    "fast_cold": dict(process="ff", vdd=1.32, temp=0, rc="bcs"),
}


def header(corner):
    c = CORNERS[corner]
    rc = c["rc"]
    lines = [
        f"* {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerRES.lib res_{rc}",
        f".lib {MODELS}/cornerCAP.lib cap_{rc}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    # 15 digits, because at 10 the femtosecond steps after a breakpoint print as repeated times
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=15"]
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        lines.append(f"osdi {OSDI}/{name}.osdi")
    return "\n".join(lines) + "\n"


# time points of every run in this process whose deck printed them (rusage tranpoints)
TIME_POINTS = {"runs": 0, "points": 0}


def run(deck, folder, name="run", timeout=3600):
    """Run one deck in batch mode in its own folder and return the log text.

    A run that ngspice ends with an error, or whose log holds an error line,
    raises, so that no figure is taken from it.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    # ngspice lower-cases the d_cosim path, so the project root must be lower case
    (folder / f"{name}.sp").write_text(deck.replace("$ROOT", str(ROOT)))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", f"{name}.sp"],
        cwd=folder, env=env, capture_output=True, text=True, timeout=timeout,
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {bad[:3] or result.returncode}")
    for points in re.findall(r"^Transient timepoints = (\d+)", log, re.MULTILINE):
        TIME_POINTS["runs"] += 1
        TIME_POINTS["points"] += int(points)
    return log
