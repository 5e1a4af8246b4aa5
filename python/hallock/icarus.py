"""Controller testbenches in Icarus, compiled with the RTL and run with vvp."""

import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "controller.sv"


class IcarusError(RuntimeError):
    pass


def run(testbench, folder, timeout=600):
    """Compile tb/<testbench>.sv with the controller, run it in folder and return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise IcarusError(f"{tool} not found")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / testbench
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(compiled),
                            str(ROOT / "tb" / f"{testbench}.sv"), str(RTL)],
                           capture_output=True, text=True, timeout=120)
    if built.returncode != 0:
        raise IcarusError(f"iverilog exited with {built.returncode}: {built.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise IcarusError(f"vvp exited with {result.returncode}: {result.stderr.strip()}")
    return result.stdout


def count(log, name):
    """The whole number that the testbench printed once as 'name = N'."""
    found = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise IcarusError(f"the testbench printed {name} {len(found)} times")
    return int(found[0])
