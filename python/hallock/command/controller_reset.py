"""Reset test of the controller in Icarus: every output known from reset on.

Compiles the start testbench with the RTL, runs it, and prints the count of
unknown outputs and of failed checks that the testbench reports.
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[3]
SOURCES = [ROOT / "tb" / "controller_start_tb.sv", ROOT / "rtl" / "controller.sv"]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "controller_reset"))
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"{tool} not found")

    compiled = folder / "controller_start_tb"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(compiled), *map(str, SOURCES)],
                   check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"vvp exited with {result.returncode}")

    for name in ("unknown_outputs", "failures"):
        found = re.findall(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
        if len(found) != 1:
            sys.exit(f"the testbench printed {name} {len(found)} times")
        print(f"{name} = {found[0]}")


if __name__ == "__main__":
    main()
